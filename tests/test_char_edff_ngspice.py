from pathlib import Path

import pytest

from figures import close
from rift import tools
from rift.char import deck, edff, flop, measure, plan, subckt_ports, tables

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "char_edff_draft.spice"
PS = 1e-12
TT = deck.Corner("tt", "tt", 1.8, 25.0)
INFO = {"cell": "rs_edff_1", "kind": "edff", "inputs": ["CLK", "D"], "outputs": ["Q", "ERR"], "function": {"Q": "D"},
        "clock": "CLK", "error": "ERR", "stored": ("S", "Q"), "ports": subckt_ports(NETLIST, "rs_edff_1"),
        "width": 22.08, "height": 3.33, "area": 73.5264}
# the middle of the constraint grid, and the table point that the Verilog model carries
MIDDLE = 1
POINT = "s2l2"


@pytest.fixture(scope="module")
def committed():
    return tables.load(CASES / "char_edff_result_tt.json")


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    job = edff.plan_jobs(INFO, TT, tmp_path_factory.mktemp("edff"))[0]
    flop.prepare(job, NETLIST, edff.deck_lines(job))
    with flop.Session(job, options=edff.SESSION_OPTIONS) as opened:
        yield opened


def ramp(column):
    return plan.ramp(edff.CONSTRAINT_SLEWS[column] * 1e-9)


def test_delay_line_rises_late_and_falls_early(session, committed):
    rising, falling = edff.delay_line(session, edff.CONSTRAINT_SLEWS[MIDDLE])
    assert rising == close(committed["delay_line"]["rise"][MIDDLE], abs=2 * PS)
    assert falling == close(committed["delay_line"]["fall"][MIDDLE], abs=2 * PS)
    assert falling < rising / 1.5


@pytest.mark.parametrize("rising", [True, False])
def test_d_just_inside_the_hold_raises_err_and_just_past_it_does_not(session, committed, rising):
    hold = next(found for found in committed["constraints"] if found["type"] == "hold_rising")
    value = hold["rise_constraint" if rising else "fall_constraint"][MIDDLE][MIDDLE]
    before = 0 if rising else 1
    inside = edff.error_pulse(session, before, ramp(MIDDLE), ramp(MIDDLE), value - 3 * PS, 1.5e-9)
    past = edff.error_pulse(session, before, ramp(MIDDLE), ramp(MIDDLE), value + 3 * PS, 1.5e-9)
    assert inside == (True, True)
    assert past == (False, True)


def test_error_at_the_closing_edge_needs_the_whole_high_width(session, committed):
    # the fastest D has the latest hold, so its error arrives last
    hold = next(found for found in committed["constraints"] if found["type"] == "hold_rising")
    value = hold["rise_constraint"][0][MIDDLE]
    early = value - edff.offset(value)
    width = committed["min_pulse_width"]["high"][MIDDLE]
    latched, _ = edff.error_pulse(session, 0, ramp(MIDDLE), ramp(0), early, width)
    short, _ = edff.error_pulse(session, 0, ramp(MIDDLE), ramp(0), early, edff.SHORT * width)
    assert latched and not short


def test_data_on_time_at_the_low_width_leaves_err_low(session, committed):
    hold = next(found for found in committed["constraints"] if found["type"] == "hold_rising")
    value = hold["rise_constraint"][0][MIDDLE]
    late = value + edff.offset(value)
    rising = committed["delay_line"]["rise"][MIDDLE]
    high = late + ramp(MIDDLE) + flop.PULSE_GAP
    assert edff.on_time(session, 0, ramp(MIDDLE), ramp(0), late, high, committed["min_pulse_width"]["low"][MIDDLE],
                        rising + ramp(MIDDLE) + flop.PULSE_GAP)


# CLK to ERR against a plain deck read by ngspice's own meas

def plain_deck(vdd, ramp, delay, load):
    """CLK rises at 1 ns, D rises 0.3 Td later, CLK falls at 3 ns, D falls 100 ps later, CLK rises at 5 ns."""
    ports = " ".join(deck.node(port) for port in INFO["ports"])
    lines = ["* rs_edff_1: CLK to ERR by hand", deck.models("tt"), '.include "cell.spice"', ".temp 25", deck.OPTIONS,
             f"xdut {ports} rs_edff_1", "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {vdd}", f"vvpwr vpwr 0 {vdd}"]
    clock = [(0, 0), (1e-9 - ramp / 2, 0), (1e-9 + ramp / 2, vdd), (3e-9 - ramp / 2, vdd), (3e-9 + ramp / 2, 0),
             (5e-9 - ramp / 2, 0), (5e-9 + ramp / 2, vdd)]
    arrival = 1e-9 + 0.3 * delay
    data = [(0, 0), (arrival - 5e-12, 0), (arrival + 5e-12, vdd), (3.1e-9 - 5e-12, vdd), (3.1e-9 + 5e-12, 0)]
    for name, points in (("vclk clk", clock), ("vd d", data)):
        lines.append(f"{name} 0 pwl(" + " ".join(f"{at:.6g} {volts:g}" for at, volts in points) + ")")
    # meas prints its delay with the trigger and target after it, print the delay alone
    lines += [f"cload q 0 {flop.CONSTRAINT_LOAD * 1e-12:g}", f"cerr err 0 {load:g}",
              f".ic v(xdut.l)={vdd} v(xdut.s)={vdd}", ".control", "tran 1p 7n",
              f"meas tran rise_delay trig v(clk) val={vdd / 2} rise=1 targ v(err) val={vdd / 2} rise=1",
              f"meas tran fall_delay trig v(clk) val={vdd / 2} rise=2 targ v(err) val={vdd / 2} fall=1",
              "print rise_delay", "print fall_delay", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def test_clock_to_err_agrees_with_a_plain_deck(session, tmp_path):
    point = next(point for point in plan.grid() if point.name == POINT)
    slew = plan.SLEWS[int(POINT[1])]
    lines = {slew: edff.delay_line(session, slew)}
    [(rise, fall)] = edff.clock_to_err(session, lines, [point]).values()

    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    (tmp_path / "cell.spice").write_text(NETLIST.read_text())
    (tmp_path / "plain.sp").write_text(plain_deck(1.8, point.ramp, lines[slew][0], point.load))
    assert tools.run_logged(["ngspice", "-b", "plain.sp"], tmp_path, tmp_path / "plain.log") > 0
    values = measure.printed((tmp_path / "plain.log").read_text(), "plain.log")
    [by_hand_rise], [by_hand_fall] = values["rise_delay"], values["fall_delay"]
    # within 5 % or 2 ps, as signoff judges an arc
    for found, by_hand in ((rise.delay, by_hand_rise), (fall.delay, by_hand_fall)):
        assert abs(found - by_hand) <= max(0.05 * by_hand, 2 * PS), (found, by_hand)
