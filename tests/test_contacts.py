import itertools
import math

import pytest

from figures import close
from rift import devices, netlist, place, router
from rift import rules as rule_table
from rift.geometry import Layout, Rect, box
from rift.views import readme


def grid_of(rules, path, rows, widths=None, tmp_path=None):
    if widths:
        text = path.read_text()
        for device, width in widths.items():
            line = next(line for line in text.splitlines() if line.startswith(device + " "))
            words = [f"w={width}" if word.startswith("w=") else word for word in line.split()]
            text = text.replace(line, " ".join(words))
        path = tmp_path / path.name
        path.write_text(text)
    schematic = netlist.read(path, rules)
    placement = place.place(schematic, {"rows": rows}, rules)
    layout = devices.template(rules, schematic.name, placement.sites)
    devices.implants(layout, rules)
    terminals = devices.transistors(layout, placement, rules)
    return router.RoutingGrid(rules, layout, terminals)


# heights from the drawn diffusion

def test_full_fingers_take_the_heights_the_readme_states(rules, cases):
    grid = grid_of(rules, cases / "gen_twin.spice", {"n": "XN1 XN2", "p": "XP1 XP2"})
    assert set(grid.heights.values()) == {1.225, 1.71}
    assert rule_table.full_heights(rules) == (1.225, 1.71)
    assert "y = 1.225 and 1.71 um beside full fingers" in readme.template_table(rules)


def test_full_heights_by_hand(rules):
    drc, bands = rules.drc, rules.bands
    low, high = rule_table.full_heights(rules)
    assert low - drc.licon_size / 2 - bands.ndiff[1] == close(drc.poly_licon_diff_space, abs=1e-9)
    assert bands.pdiff[0] - high - drc.licon_size / 2 == close(drc.poly_licon_pdiff_space, abs=1e-9)


@pytest.mark.parametrize("rows, narrow, beside_wide", [
    ("XN1 XN2 XN3", 6, 4),
    ("XN3 XN2 XN1", 2, 4),
], ids=["wide on the left", "wide on the right"])
def test_narrow_finger_takes_what_the_rule_gives_in_both_orders(rules, cases, rows, narrow, beside_wide):
    grid = grid_of(rules, cases / "gen_chain.spice", {"n": rows, "p": rows.replace("N", "P")})
    # alone among 0.595 um fingers the contact sits 0.19 um above their 0.895 um top
    assert grid.heights[narrow, "n"] == close(0.895 + 0.19 + 0.085, abs=1e-9)
    # beside the 0.65 um finger its diffusion, which stops 0.155 um from the narrow gate's centre, is
    # 0.07 um aside of the licon, so the licon clears it by sqrt(0.19^2 - 0.07^2) = 0.1766 um up
    assert grid.heights[beside_wide, "n"] == close(0.95 + 0.085 + 0.18, abs=1e-9)
    assert 0.95 + 0.085 + math.sqrt(0.19 ** 2 - 0.07 ** 2) == close(1.2117, abs=1e-4)
    assert {grid.heights[column, "p"] for column in (2, 4, 6)} == {1.71}


def test_contact_height_sits_exactly_on_the_spacing(rules):
    drc = rules.drc
    diff = Rect(0.0, 0.30, 1.0, 0.80)
    assert devices.contact_height(rules, [(diff, "n")], 0.5, "n") == close(0.80 + 0.19 + 0.085, abs=1e-9)
    # a diffusion 5 nm higher pushes the contact one grid step up
    higher = Rect(0.0, 0.30, 1.0, 0.805)
    assert devices.contact_height(rules, [(higher, "n")], 0.5, "n") == close(1.08, abs=1e-9)
    pdiff = Rect(0.0, 2.2, 1.0, 3.03)
    assert devices.contact_height(rules, [(pdiff, "p")], 0.5, "p") == close(2.2 - 0.235 - 0.085, abs=1e-9)
    assert drc.poly_licon_pdiff_space == 0.235


@pytest.mark.parametrize("order", [0, 1])
def test_contact_height_takes_the_nearer_diffusion_in_either_order(rules, order):
    tall, short = Rect(0.0, 0.30, 0.4, 0.95), Rect(0.4, 0.30, 1.0, 0.80)
    shapes = [(tall, "n"), (short, "n")]
    if order:
        shapes.reverse()
    # the taller diffusion ends 0.085 um left of the licon at x = 0.57, so it holds the contact up by
    # sqrt(0.19^2 - 0.085^2) = 0.170 um, against 0.19 um over the lower one
    y = devices.contact_height(rules, shapes, 0.57, "n")
    assert y == close(0.95 + 0.085 + 0.17, abs=1e-9)
    assert box(0.57, y, 0.17).gap(tall) >= 0.19 - 1e-9 > box(0.57, y - 0.005, 0.17).gap(tall)


def test_contact_height_with_no_room_is_none(rules):
    shapes = [(Rect(0.0, 0.30, 1.0, 1.60), "n"), (Rect(0.0, 1.70, 1.0, 3.03), "p")]
    assert devices.contact_height(rules, shapes, 0.5, "n") is None
    assert devices.contact_height(rules, shapes, 0.5, "p") is None


def test_contact_height_refuses_a_garbled_shape(rules):
    with pytest.raises(AttributeError):
        devices.contact_height(rules, [(None, "n")], 0.5, "n")


# two split columns side by side

SPLIT_ROWS = {"n": "XN1 XN2", "p": "XP1 XP2"}


def joint(grid, keys):
    """The pairs among keys that cannot be used together, and the keys blocked on their own."""
    blocked = [key for key in keys if grid.resources[key].blocked]
    clash = [(a, b) for a, b in itertools.combinations(keys, 2)
             if b in grid.resources[a].conflicts or a in grid.resources[b].conflicts]
    return blocked, clash


def split_contacts(grid):
    keys = []
    for column in (2, 4):
        keys.append(("gvia", column, "n", "along", "t", grid.contact_row["n"]))
        keys.append(("gcon", column, "p", "along", "t", grid.contact_row["p"]))
    return keys


def test_two_split_columns_side_by_side_each_take_both_contacts(rules, cases):
    grid = grid_of(rules, cases / "gen_split.spice", SPLIT_ROWS)
    assert devices.split_fingers(rules) == (0.625, 0.965)
    assert [grid.heights[column, side] for column in (2, 4) for side in "np"] == [1.2, 1.745, 1.2, 1.745]
    assert joint(grid, split_contacts(grid)) == ([], [])


@pytest.mark.parametrize("widths, blocked", [
    ({"XN1": 0.63, "XN2": 0.63}, [("gvia", 2, "n", "along", "t", 3), ("gvia", 4, "n", "along", "t", 3)]),
    ({"XP1": 0.97, "XP2": 0.97}, [("gcon", 2, "p", "along", "t", 4), ("gcon", 4, "p", "along", "t", 4)]),
], ids=["nfet 5 nm wider", "pfet 5 nm wider"])
def test_split_columns_5_nm_closer_are_refused(rules, cases, tmp_path, widths, blocked):
    grid = grid_of(rules, cases / "gen_split.spice", SPLIT_ROWS, widths, tmp_path)
    assert grid.heights[2, "p"] - grid.heights[2, "n"] == close(0.54, abs=1e-9)
    # the wider finger's diffusion contact takes one more licon, whose li1 comes too near the pad
    assert joint(grid, split_contacts(grid)) == (blocked, [])


def test_pads_along_one_column_5_nm_too_close_clash(rules, cases):
    grid = grid_of(rules, cases / "gen_split.spice", SPLIT_ROWS)
    low, high = grid.heights[2, "n"], grid.heights[2, "p"]
    along = rule_table.pad_pitch(rules, True)
    half = rules.drc.licon_size / 2 + rules.drc.licon_poly_enclosure_end
    reach = rules.drc.licon_size / 2 + rules.drc.licon_poly_enclosure
    pad = lambda y: Rect(-reach, y - half, reach, y + half)
    assert high - low == close(along + 0.005, abs=1e-9)
    assert pad(low).gap(pad(low + along)) == close(rules.drc.poly_space, abs=1e-9)
    assert pad(low).gap(pad(low + along - 0.005)) < rules.drc.poly_space - 1e-9


def test_split_fingers_by_hand(rules):
    # 0.54 um between the heights: 0.17 um licon, 0.08 um poly at both ends and 0.21 um poly space
    assert rule_table.pad_pitch(rules, True) == close(0.17 + 2 * 0.08 + 0.21, abs=1e-9)
    assert rule_table.pad_pitch(rules, False) == close(0.17 + 2 * 0.05 + 0.21, abs=1e-9)
    # a 0.625 um nfet takes one licon a contact, centred on the grid at 0.61 um, whose li1 ends 0.165 um
    # higher, 0.26 um under the pad from 1.035 um; at 0.63 um a second licon lifts it to 0.95 um
    assert devices.strip_end(rules, "n", 0.625) == close(0.61 + 0.165, abs=1e-9)
    assert devices.strip_end(rules, "n", 0.63) == close(0.95, abs=1e-9)
    # a 0.965 um pfet takes two licons, the lower centred on the grid at 2.38 um; at 0.97 um a third
    # licon at 2.205 um brings the li1 down to 2.04 um, 0.135 um over a pad that reaches 1.905 um
    assert devices.strip_end(rules, "p", 0.965) == close(2.38 - 0.165, abs=1e-9)
    assert devices.strip_end(rules, "p", 0.97) == close(2.205 - 0.165, abs=1e-9)


# npc

def cell_with(rules, *shapes, width=0.96):
    layout = Layout("npc", width, rules.site.height)
    for layer, rect in shapes:
        layout.add(layer, rect)
    return layout


def test_npc_follows_full_fingers(rules, cases):
    grid = grid_of(rules, cases / "gen_twin.spice", {"n": "XN1 XN2", "p": "XP1 XP2"})
    pieces = devices.npc_band(rules, grid.layout)
    assert [(p.x0, p.x1) for p in pieces] == [(0.0, 0.72), (0.72, grid.layout.width)]
    # 0.09 um over the 0.95 um ndiff top and under the 2.03 um pdiff bottom
    for piece in pieces:
        assert (piece.y0, piece.y1) == (close(1.04, abs=1e-9), close(1.94, abs=1e-9))


@pytest.mark.parametrize("order", [0, 1])
def test_npc_keeps_off_the_higher_of_two_gates_in_either_order(rules, order):
    gates = [("poly", Rect(0.405, 0.2, 0.555, 1.08)), ("diff", Rect(0.2, 0.3, 0.9, 0.95)),
             ("diff", Rect(0.2, 0.3, 0.9, 0.80))]
    if order:
        gates[1], gates[2] = gates[2], gates[1]
    pieces = devices.npc_band(rules, cell_with(rules, *gates))
    assert pieces[0].y0 == close(0.95 + rules.drc.npc_gate_space, abs=1e-9)


def test_npc_enclosure_limit(rules):
    pieces = [Rect(0.0, 1.0, 0.72, 2.0), Rect(0.72, 1.0, 1.44, 2.0)]
    inside = box(0.72, 1.185, 0.17)
    past = box(0.72, 1.18, 0.17)
    assert devices.unenclosed(rules, pieces, [inside]) == []
    assert devices.unenclosed(rules, pieces, [past]) == [past]
    # a piece that stops short of one side leaves the licon open there too
    assert devices.unenclosed(rules, [Rect(0.0, 1.0, 0.72, 2.0), Rect(0.72, 1.1, 1.44, 2.0)], [inside]) == [inside]
    assert devices.unenclosed(rules, [], [inside]) == [inside]


def test_router_offers_no_contact_that_npc_cannot_enclose(rules, cases):
    grid = grid_of(rules, cases / "gen_tgx.spice", {"n": ". XN1 XN2 .", "p": ". XP1 XP2 ."})
    pieces = devices.npc_band(rules, grid.layout)
    loose = [key for key, resource in grid.resources.items()
             if any(layer == "pcon" for layer, _ in resource.shapes)
             and devices.unenclosed(rules, pieces, [rect for layer, rect in resource.shapes if layer == "pcon"])]
    # a head from an empty gate column reaches over the next column's diffusion contact, where npc keeps
    # 0.09 um from that column's gate and so stops 5 nm short of 0.1 um under the licon
    assert ("hcon", 3, "n", 2, "w", 3) in loose and ("hcon", 7, "n", 8, "t", 3) in loose
    assert all(grid.resources[key].blocked for key in loose)
