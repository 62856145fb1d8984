import copy
import importlib.util
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from figures import close
from rift import cell
from rift.geometry import Rect, box
from rift.views import gds

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("tap_bench", ROOT / "benches" / "tap.py")
tap = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tap)

CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}

# typical values of the kit's combined models, for the hand calculation
KIT = {"rcp": 600.0, "rcn": 182.0, "rcl1": 9.3, "li1_sheet": 12.3}


def header(folder, corner):
    # the corner's section of the kit's combined library, inlined because ngspice takes
    # about 8 s over .lib of the whole file and under 1 s over the section's includes
    vdd, temp = CORNERS[corner]
    combined = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech" / "combined"
    text = (combined / "sky130.lib.spice").read_text()
    section = text.split(f"\n.lib {corner}\n")[1].split(f"\n.endl {corner}")[0]
    lines = []
    for line in section.splitlines():
        words = line.split()
        if words and words[0] == ".include":
            line = f'.include "{combined / words[1]}"'
        lines.append(line)
    lines += [f".temp {temp}", f".param vdd={vdd}", ""]
    path = folder / f"header_{corner}.spice"
    path.write_text("\n".join(lines))
    return path


@pytest.fixture(scope="module")
def drawn(rules):
    return cell.generate("rs_tap_1", rules)


def write(layout, rules, path, change=None):
    layout = copy.deepcopy(layout)
    if change:
        change(layout)
    return gds.write(layout, rules, path)


def measure(path, rules, folder, corner="tt"):
    return tap.measure(path, "rs_tap_1", header(folder, corner), CASES / "tap_extracted.spice",
                       folder / f"run_{corner}", rules)


def ties(path, rules):
    shapes, labels = tap.read_layout(path, "rs_tap_1", rules)
    return {tie.kind.name: tie for tie in tap.find_ties(shapes, labels, rules)}


def tap_rect(layout, net):
    return layout.rects("tap", net)[0]


def licons(layout, net):
    return sorted(layout.rects("licon", net), key=lambda r: r.y0)


def replace(layout, layer, old, new):
    layout.shapes[layer] = [(new if rect == old else rect, net) for rect, net in layout.shapes[layer]]


def drop(layout, layer, net):
    layout.shapes[layer] = [(rect, n) for rect, n in layout.shapes[layer] if n != net]


def spec_limits(folder=ROOT / "signoff"):
    rows = []
    for name in ("rift.limits.toml", "rift.toml"):
        rows += tomllib.loads((folder / name).read_text()).get("spec", [])
    limits = {row["figure"]: row["max"] for row in rows if "max" in row}
    for figure in ("tap.substrate_ohm", "tap.well_ohm"):
        assert figure in limits, f"no [[spec]] row with a max for {figure}"
    return limits


# drawn tap

def test_ties_of_the_drawn_tap(drawn, rules, tmp_path):
    found = ties(write(drawn, rules, tmp_path / "tap.gds"), rules)
    for name, rail in (("substrate", "VGND"), ("well", "VPWR")):
        assert len(found[name].contacts) == 2
        assert len(found[name].mcons) == 1
        assert found[name].kind.rail == rail
        assert found[name].column == close(rules.site.width / 2, abs=1e-9)


def test_hand_calculation_at_tt(drawn, rules, tmp_path):
    path = write(drawn, rules, tmp_path / "tap.gds")
    found = ties(path, rules)
    _, figures = measure(path, rules, tmp_path)
    for name, contact in (("substrate", KIT["rcp"]), ("well", KIT["rcn"])):
        tie = found[name]
        rail = tie.mcons[0][1]
        run = min(abs(y - rail) for _, y in tie.contacts)
        hand = contact / len(tie.contacts) + KIT["li1_sheet"] * run / rules.drc.li1_width + KIT["rcl1"]
        assert figures[f"{name}_ohm"] == close(hand, rel=0.05)
        assert figures[f"{name}_ohm"] != close(hand * 1.1, rel=0.05)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_working_tap_meets_the_limits_with_margin(drawn, rules, tmp_path, corner):
    limits = spec_limits()
    _, figures = measure(write(drawn, rules, tmp_path / "tap.gds"), rules, tmp_path, corner)
    for name in ("substrate", "well"):
        assert figures[f"{name}_ohm"] < limits[f"tap.{name}_ohm"] / 1.5


def test_tap_without_contacts_fails_both_limits(drawn, rules, tmp_path):
    limits = spec_limits()

    def change(layout):
        drop(layout, "licon", "VGND")
        drop(layout, "licon", "VPWR")

    path = write(drawn, rules, tmp_path / "open.gds", change)
    found, figures = measure(path, rules, tmp_path)
    assert all(not tie.contacts for tie in found)
    for name in ("substrate", "well"):
        assert figures[f"{name}_ohm"] > 1e9 > limits[f"tap.{name}_ohm"]


def test_ptap_with_one_contact_fails_the_substrate_limit(drawn, rules, tmp_path):
    limits = spec_limits()
    for keep in ("low", "high"):
        def change(layout):
            low, high = licons(layout, "VGND")
            gone = high if keep == "low" else low
            layout.shapes["licon"] = [(r, n) for r, n in layout.shapes["licon"] if r != gone]

        path = write(drawn, rules, tmp_path / f"one_{keep}.gds", change)
        _, figures = measure(path, rules, tmp_path)
        assert figures["substrate_ohm"] > limits["tap.substrate_ohm"]


# geometry limits

@pytest.mark.parametrize("offset, count", [(-0.005, 2), (0.005, 1)])
def test_licon_centre_just_inside_or_outside_the_tap(drawn, rules, tmp_path, offset, count):
    def change(layout):
        top = tap_rect(layout, "VGND").y1
        high = licons(layout, "VGND")[-1]
        moved = box((high.x0 + high.x1) / 2, top + offset, high.width)
        replace(layout, "licon", high, moved)

    found = ties(write(drawn, rules, tmp_path / "moved.gds", change), rules)
    assert len(found["substrate"].contacts) == count


@pytest.mark.parametrize("offset, count", [(-0.005, 1), (0.005, 0)])
def test_mcon_just_on_or_off_the_contact_column(drawn, rules, tmp_path, offset, count):
    def change(layout):
        mcon = layout.rects("mcon", "VGND")[0]
        column = rules.site.width / 2
        moved = Rect(column + offset, mcon.y0, column + offset + mcon.width, mcon.y1)
        replace(layout, "mcon", mcon, moved)

    found = ties(write(drawn, rules, tmp_path / "mcon.gds", change), rules)
    assert len(found["substrate"].mcons) == count


def test_li1_cut_by_one_grid_step_opens_the_tie(drawn, rules, tmp_path):
    def change(layout):
        strip = [r for r in layout.rects("li1", "VGND") if r.height > rules.rails.li1_width][0]
        cut = rules.rails.li1_width / 2 + 0.1
        replace(layout, "li1", strip, Rect(strip.x0, cut + rules.grid, strip.x1, strip.y1))
        layout.add("li1", Rect(strip.x0, strip.y0, strip.x1, cut), "VGND")

    path = write(drawn, rules, tmp_path / "cut.gds", change)
    _, figures = measure(path, rules, tmp_path)
    assert figures["substrate_ohm"] > 1e9
    assert figures["well_ohm"] < 1e3


def test_pieces_follow_the_width_and_stop_at_a_gap():
    rail = np.array([(0, -0.085), (0.48, -0.085), (0.48, 0.085), (0, 0.085)])
    strip = np.array([(0.155, 0), (0.325, 0), (0.325, 1.0), (0.155, 1.0)])
    for polygons in ([rail, strip], [strip, rail]):
        found = tap.pieces(polygons, 0.24, 0.0, 0.5)
        assert len(found) == 2
        for piece, expected in zip(found, [(0.085, 0.48), (0.415, 0.17)]):
            assert [close(value, abs=1e-9) for value in expected] == list(piece)
    short = np.array([(0.155, 0.2), (0.325, 0.2), (0.325, 1.0), (0.155, 1.0)])
    assert tap.pieces([rail, short], 0.24, 0.0, 0.5) is None


def test_span_picks_the_interval_under_the_column_in_either_order():
    left = np.array([(0, 0), (0.2, 0), (0.2, 1), (0, 1)])
    right = np.array([(0.3, 0), (0.9, 0), (0.9, 1), (0.3, 1)])
    for polygons in ([left, right], [right, left]):
        assert tap.span(polygons, 0.5, 1, 0.1) == close(0.2, abs=1e-9)
        assert tap.span(polygons, 0.5, 1, 0.5) == close(0.6, abs=1e-9)
        assert tap.span(polygons, 0.5, 1, 0.25) == 0.0


def test_contacts_read_the_same_in_either_polygon_order(drawn, rules, tmp_path):
    shapes, labels = tap.read_layout(write(drawn, rules, tmp_path / "tap.gds"), "rs_tap_1", rules)
    forward = tap.find_ties(shapes, labels, rules)
    backward = tap.find_ties({k: v[::-1] for k, v in shapes.items()}, labels[::-1], rules)
    for one, other in zip(forward, backward):
        assert one.contacts == other.contacts and one.mcons == other.mcons


def test_slanted_li1_is_refused():
    triangle = np.array([(0, 0), (1, 0), (0, 1)])
    with pytest.raises(tap.BenchError, match="slanted"):
        tap.span([triangle], 0.5, 1, 0.2)


# missing and garbled inputs

def test_ntap_outside_the_nwell_is_refused(drawn, rules, tmp_path):
    def change(layout):
        layout.shapes["nwell"] = []

    with pytest.raises(tap.BenchError, match="well tap"):
        ties(write(drawn, rules, tmp_path / "nowell.gds", change), rules)


def test_missing_tap_is_refused(drawn, rules, tmp_path):
    def change(layout):
        layout.shapes["tap"] = [(r, n) for r, n in layout.shapes["tap"] if n != "VPWR"]

    with pytest.raises(tap.BenchError, match="no well tap"):
        ties(write(drawn, rules, tmp_path / "notap.gds", change), rules)


def test_missing_or_garbled_layout_is_refused(drawn, rules, tmp_path):
    with pytest.raises(tap.BenchError, match="not found"):
        tap.read_layout(tmp_path / "none.gds", "rs_tap_1", rules)
    with pytest.raises(tap.BenchError, match="could not be read"):
        tap.read_layout(CASES / "tap_garbled_layout.txt", "rs_tap_1", rules)
    with pytest.raises(tap.BenchError, match="no cell"):
        tap.read_layout(write(drawn, rules, tmp_path / "tap.gds"), "rs_tap_2", rules)


def test_netlist_without_a_rail_port_is_refused():
    assert tap.subckt_ports(CASES / "tap_extracted.spice", "rs_tap_1") == ["VGND", "VPWR"]
    with pytest.raises(tap.BenchError, match="VPWR"):
        tap.subckt_ports(CASES / "tap_no_vpwr.spice", "rs_tap_1")
    with pytest.raises(tap.BenchError, match="no subcircuit"):
        tap.subckt_ports(CASES / "tap_extracted.spice", "rs_tap_2")


@pytest.mark.parametrize("text, message", [
    ("substrate_ohm = 3.451e+02\n", "well_ohm"),
    ("substrate_ohm = 3.451e+02\nwell_ohm = 1.3q2e+02\n", "1.3q2e"),
    ("substrate_ohm = 3.451e+02\nwell_ohm = nan\n", "nan"),
    ("substrate_ohm = -3.451e+02\nwell_ohm = 1.362e+02\n", "no resistance"),
    ("substrate_ohm = 3.451e+02\nwell_ohm = 1.362e+02\nwell_ohm = 1.362e+02\n", "2 times"),
    ("Error: unknown model mrcp\nsubstrate_ohm = 3.451e+02\nwell_ohm = 1.362e+02\n", "unknown model"),
])
def test_garbled_ngspice_output_is_refused(text, message):
    with pytest.raises(tap.BenchError, match=message):
        tap.read_figures(text, ["substrate_ohm", "well_ohm"])


def test_figures_read_from_clean_output():
    text = "substrate_ohm = 3.451300e+02\nwell_ohm = 1.361780e+02\n"
    assert tap.read_figures(text, ["substrate_ohm", "well_ohm"]) == {"substrate_ohm": 345.13, "well_ohm": 136.178}


def test_command_fails_without_its_environment(drawn, rules, tmp_path, monkeypatch, capsys):
    path = write(drawn, rules, tmp_path / "tap.gds")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert tap.main([str(path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_command_fails_when_the_simulation_fails(drawn, rules, tmp_path, monkeypatch, capsys):
    path = write(drawn, rules, tmp_path / "tap.gds")
    models = tmp_path / "nomodels.spice"
    models.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(models))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "tap_extracted.spice"))
    assert tap.main([str(path)]) == 1
    assert "_ohm =" not in capsys.readouterr().out


def test_command_prints_both_figures(drawn, rules, tmp_path, monkeypatch, capsys):
    path = write(drawn, rules, tmp_path / "tap.gds")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path, "tt")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "tap_extracted.spice"))
    assert tap.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["substrate_ohm", "well_ohm"]
