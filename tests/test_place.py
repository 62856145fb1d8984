import pytest

from rift import netlist, place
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
