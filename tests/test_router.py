import itertools

import pytest

from rift import cell, devices, netlist, place, router
from rift.geometry import Rect


@pytest.fixture(scope="module")
def inverter(rules):
    return cell.generate("rs_inv_1", rules)


def li1(layout, *nets):
    return [rect for rect, net in layout.shapes["li1"] if net in nets]


def test_inverter_routes_every_net(inverter):
    result = inverter.info["router"]
    assert result.misses == []
    assert set(result.routes) == {"A", "Y", "VGND", "VPWR"}


def test_input_li1_keeps_clear_of_output_and_rails(inverter, rules):
    inputs = li1(inverter, "A")
    others = li1(inverter, "Y", "VGND", "VPWR")
    assert inputs and others
    for a, b in itertools.product(inputs, others):
        assert a.gap(b) >= rules.drc.li1_space - 1e-9, (a, b)


def test_input_contact_is_off_the_output_column(inverter, rules):
    contacts = [rect for rect, net in inverter.shapes["licon"] if net == "A"]
    assert len(contacts) == 1
    contact = contacts[0]
    beside = [rect for rect in li1(inverter, "Y") if rect.y0 < contact.y1 and contact.y0 < rect.y1]
    assert beside, "Y should run through the channel at the contact's height"
    for rect in beside:
        assert rect.x1 <= contact.x0 or contact.x1 <= rect.x0, rect
        centres = abs((rect.x0 + rect.x1) / 2 - (contact.x0 + contact.x1) / 2)
        assert centres >= rules.drc.li1_width + rules.drc.li1_space - 1e-9


@pytest.mark.parametrize("net", ["A", "Y"])
def test_signal_pins_keep_two_access_points(inverter, rules, net):
    result = inverter.info["router"]
    points = router.access_points(result.grid, result.routes, net)
    assert len(points) >= rules.pin_grid.min_points == 2


def draw(rules, schematic, rows, wall=None):
    schematic = netlist.read(schematic, rules)
    placement = place.place(schematic, {"rows": rows}, rules)
    layout = devices.template(rules, schematic.name, placement.sites)
    devices.implants(layout, rules)
    terminals = devices.transistors(layout, placement, rules)
    if wall:
        for layer in ("li1", "met1"):
            layout.add(layer, wall, "W")
    strips = li1(layout, "Y")
    return layout, strips, router.route_cell(layout, terminals, rules, schematic.signal_ports())


def test_blocked_net_goes_on_the_miss_list(rules):
    inverter = (rules, cell.CELLS / "rs_inv_1.spice", {"n": "XMN", "p": "XMP"})
    layout, strips, result = draw(*inverter)
    assert result.misses == []
    assert len(li1(layout, "Y")) > len(strips) == 2

    # a foreign li1 and met1 bar across the channel cuts Y's n and p contacts apart
    wall = Rect(0, 1.45, layout.width, 1.51)
    layout, strips, result = draw(*inverter, wall)
    assert ("Y", "no path") in result.misses
    assert "Y" not in result.routes
    assert li1(layout, "Y") == strips
    assert not [rect for layer in ("met1", "mcon") for rect, net in layout.shapes[layer] if net == "Y"]


def test_unequal_neighbours_apart_route(rules, cases):
    rows = {"n": ". XN1 . XN2", "p": ". XP1 . XP2"}
    assert draw(rules, cases / "gen_buf.spice", rows)[2].misses == []


@pytest.mark.parametrize("rows", [{"n": ". XN1 XN2", "p": ". XP1 XP2"},
                                  {"n": "XN2 XN1 .", "p": "XP2 XP1 ."}])
def test_unequal_neighbours_route(rules, cases, rows):
    assert draw(rules, cases / "gen_buf.spice", rows)[2].misses == []
