import pytest

from rift import devices, netlist, place
from rift.netlist import Device
from rift.place import PlacementError

ROWS = {"n": "XN1 XN2 . XN3", "p": "XP1 XP2 . XP3"}


@pytest.fixture(scope="module")
def schematic(rules, cases):
    return netlist.read(cases / "gen_place.spice", rules)


def widths(kind, w, rules):
    device = Device("XM", kind, "", "Y", "A", "VGND", "VNB", w, 0.15)
    return [finger.w for finger in place.fold(device, rules)]


@pytest.mark.parametrize("kind, w, expected", [
    ("p", 1.00, [1.00]),
    ("p", 1.01, [0.505, 0.505]),
    ("p", 0.42, [0.42]),
    ("n", 0.65, [0.65]),
    ("n", 0.84, [0.42, 0.42]),
    ("n", 1.30, [0.65, 0.65]),
])
def test_fold_into_equal_fingers(rules, kind, w, expected):
    assert widths(kind, w, rules) == expected


@pytest.mark.parametrize("kind, w, message", [
    ("n", 0.66, "w=0.66 folds into 2 fingers of 0.33, under the 0.42 um finger minimum"),
    ("n", 0.83, "w=0.83 folds into 2 fingers of 0.415, under"),
    ("n", 0.41, "w=0.41 folds into 1 fingers of 0.41, under"),
    ("p", 0.41, "w=0.41 folds into 1 fingers of 0.41, under"),
    ("p", 1.005, "w=1.005 does not split into 2 fingers on the 0.005 um grid"),
])
def test_fold_refuses(rules, kind, w, message):
    with pytest.raises(PlacementError, match=f"device XM: {message}"):
        widths(kind, w, rules)


def test_folded_fingers_share_diffusion(schematic, rules):
    result = place.place(schematic, {"rows": ROWS}, rules)
    islands = result.row("p")
    assert [[(f.device, f.index, f.gate) for f in island.fingers] for island in islands] == [
        [("XP1", 0, 1), ("XP1", 1, 2), ("XP2", 0, 3)], [("XP3", 0, 5)]]
    assert [c.net for c in islands[0].contacts] in (["Y", "VPWR"] * 2, ["VPWR", "Y"] * 2)
    assert result.sites == 6


@pytest.mark.parametrize("n_row", ["XN1 XN2 . XN3", "XN2 XN1 . XN3"])
def test_orientation_shares_the_middle_net(schematic, rules, n_row):
    result = place.place(schematic, {"rows": {"n": n_row, "p": ROWS["p"]}}, rules)
    first = result.row("n")[0]
    assert len(first.fingers) == 2
    assert first.fingers[0].right == first.fingers[1].left == "M"


@pytest.mark.parametrize("rows, sites, expected", [
    ({"n": "XN1 XN2 . . . XN3", "p": ROWS["p"]}, 0, 7),
    ({"n": ROWS["n"], "p": "XP1 XP2 . . . XP3"}, 0, 8),
    (ROWS, 2, 6),
    (ROWS, 9, 9),
])
def test_sites_follow_the_longer_row(schematic, rules, rows, sites, expected):
    assert place.place(schematic, {"rows": rows, "sites": sites}, rules).sites == expected


@pytest.mark.parametrize("rows, message", [
    ({"n": "XN1 XN2 . XN9", "p": ROWS["p"]}, "recipe names XN9, which is not in the schematic"),
    ({"n": "XN1 XN2", "p": ROWS["p"]}, "recipe leaves out XN3"),
    ({"n": ROWS["n"]}, "recipe leaves out XP1, XP2, XP3"),
    ({"n": "XN1 XN2 . XN3 . XN1", "p": ROWS["p"]}, "recipe places XN1 twice"),
    ({"n": ROWS["n"], "p": "XP1 XP2 . XP3 . XN3"}, "XN3 is not a pfet but sits in the p row"),
    ({"n": "XN1 XN2 . XN3 XP3", "p": "XP1 XP2"}, "XP3 is not a nfet but sits in the n row"),
    ({"n": ROWS["n"], "p": ROWS["p"], "x": "XN1"}, "recipe rows must be 'n' and 'p'"),
    ({"n": "XN1 XN2 XN3", "p": ROWS["p"]},
     "XN2 and XN3 share no net in the n row; put a '.' between them in the recipe"),
    ({"n": ROWS["n"], "p": "XP1 XP2 XP3"}, "XP2 and XP3 share no net in the p row; put a '.'"),
])
def test_bad_recipe_fails(schematic, rules, rows, message):
    with pytest.raises(PlacementError, match=f"^gen_place: {message}"):
        place.place(schematic, {"rows": rows}, rules)


# the contact of a single-use inner series node is left out

def series(n1=0.65, n2=0.65, ports=(), extra=()):
    """A NAND2 whose n row is XN1 (Y, A, N1) then XN2 (N1, B, VGND); N1 is the inner node."""
    devices_ = [Device("XN1", "n", "", "Y", "A", "N1", "VNB", n1, 0.15),
                Device("XN2", "n", "", "N1", "B", "VGND", "VNB", n2, 0.15),
                Device("XP1", "p", "", "Y", "A", "VPWR", "VPB", 1.0, 0.15),
                Device("XP2", "p", "", "Y", "B", "VPWR", "VPB", 1.0, 0.15)]
    devices_ += list(extra)
    return netlist.Netlist("gen_series", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", *ports], devices_)


SERIES_ROWS = {"n": "XN1 XN2", "p": "XP1 XP2"}
# a device placed apart from the pair, so that N1 becomes a gate net or gets a second contact
GATE_USE = Device("XN3", "n", "", "Z", "N1", "VGND", "VNB", 0.42, 0.15)
SECOND_CONTACT = Device("XN3", "n", "", "N1", "C", "VGND", "VNB", 0.42, 0.15)
APART_ROWS = {"n": "XN1 XN2 . XN3", "p": "XP1 XP2"}


def inner(placement):
    island = placement.row("n")[0]
    assert [c.net for c in island.contacts] == ["Y", "N1", "VGND"]
    return island.contacts[1]


def drawn(rules, placement):
    layout = devices.template(rules, placement.cell, placement.sites)
    terminals = devices.transistors(layout, placement, rules)
    return layout, terminals


@pytest.fixture(scope="module")
def dropped(rules):
    placement = place.place(series(), {"rows": SERIES_ROWS}, rules)
    return placement, *drawn(rules, placement)


def test_single_use_inner_node_loses_its_contact(dropped):
    placement, _, _ = dropped
    assert inner(placement).drawn is False
    # every other contact stays, in both rows
    others = [c for island in placement.islands for c in island.contacts if c is not inner(placement)]
    assert others and all(c.drawn for c in others)


def test_dropped_contact_draws_no_licon_and_no_terminal(dropped, rules):
    placement, layout, terminals = dropped
    contact = inner(placement)
    x = devices.contact_x(rules, contact)
    low, high = devices.diff_band(rules, "n", 0.65)
    licons = [r for r, _ in layout.shapes["licon"] if r.x0 < x < r.x1 and r.y1 > low and r.y0 < high]
    assert licons == []
    assert not [r for r, net in layout.shapes["li1"] if net == "N1"]
    assert not [t for t in terminals if t.net == "N1"]
    # the n row's other contacts still have their licons
    for other in (placement.row("n")[0].contacts[0], placement.row("n")[0].contacts[2]):
        ox = devices.contact_x(rules, other)
        assert [r for r, net in layout.shapes["licon"] if net == other.net and r.x0 < ox < r.x1]


def test_diffusion_still_spans_the_dropped_column(dropped, rules):
    placement, layout, _ = dropped
    x = devices.contact_x(rules, inner(placement))
    low, high = devices.diff_band(rules, "n", 0.65)
    diff = [r for r, _ in layout.shapes["diff"] if r.y0 <= low + 1e-9 and high - 1e-9 <= r.y1]
    # the column centre and the whole stretch between the two gates are diffusion, with no slit
    gates = [r for r, net in layout.shapes["poly"] if net in ("A", "B")]
    left = max(r.x1 for r in gates if r.x1 < x)
    right = min(r.x0 for r in gates if r.x0 > x)
    assert any(r.x0 <= x <= r.x1 for r in diff)
    pieces = sorted((max(r.x0, left), min(r.x1, right)) for r in diff if r.x1 > left and r.x0 < right)
    reach = left
    for x0, x1 in pieces:
        assert x0 <= reach + 1e-9, (pieces, reach)
        reach = max(reach, x1)
    assert reach >= right - 1e-9


@pytest.mark.parametrize("schematic, rows", [
    (series(ports=("N1",)), SERIES_ROWS),
    (series(extra=[GATE_USE]), APART_ROWS),
    (series(extra=[SECOND_CONTACT]), APART_ROWS),
    (series(n1=0.65, n2=0.52), SERIES_ROWS),
    (series(n1=0.52, n2=0.65), SERIES_ROWS),
], ids=["port", "gate net", "two contacts", "wider left", "wider right"])
def test_inner_contact_stays(rules, schematic, rows):
    placement = place.place(schematic, {"rows": rows}, rules)
    contact = inner(placement)
    assert contact.drawn is True
    layout, terminals = drawn(rules, placement)
    x = devices.contact_x(rules, contact)
    assert [r for r, net in layout.shapes["licon"] if net == "N1" and r.x0 < x < r.x1]
    assert [t for t in terminals if t.net == "N1" and t.column == 2 * contact.column + 1]


def test_end_contacts_are_never_dropped(rules):
    # Q sits on one contact only, is no port and no gate, but ends the island, so it keeps its contact
    devices_ = [Device("XN1", "n", "", "Q", "A", "N1", "VNB", 0.65, 0.15)] + series().devices[1:]
    schematic = netlist.Netlist("gen_series", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], devices_)
    placement = place.place(schematic, {"rows": SERIES_ROWS}, rules)
    contacts = placement.row("n")[0].contacts
    assert [c.net for c in contacts] == ["Q", "N1", "VGND"]
    assert [c.drawn for c in contacts] == [True, False, True]
