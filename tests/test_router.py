import itertools
from pathlib import Path

import pytest

from figures import close
from rift import cell, devices, netlist, place, router
from rift.geometry import Rect, gaps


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


# poly contacts at two heights, split gate columns, the conflict model

ROUTER_CASES = Path(__file__).resolve().parent / "cases" / "router"


def contacts_of(grid, route, column, side):
    """Contacts of one gate on the column itself (gcon) or on a head into the contact column beside it."""
    keys = route.resources
    found = [k for k in keys if k[0] in ("gcon", "gvia") and k[1] == column and k[2] == side]
    for key in keys:
        if key[0] == "head" and key[1] == column and key[3] == side:
            found += [k for k in keys if k[0] == "hcon" and k[1] == column + key[2] and k[2] == side
                      and k[3] == column]
    return found


def split_columns(grid):
    gates = {}
    for net, terminals in grid.terminals.items():
        for terminal in terminals:
            if terminal[0] == "gate":
                gates[terminal[2], terminal[1]] = net
    return {column: (gates[column, "n"], gates[column, "p"]) for column, _ in gates
            if (column, "p") in gates and (column, "n") in gates and gates[column, "n"] != gates[column, "p"]}


@pytest.fixture(scope="module")
def nand3(rules):
    return cell.generate("rt_nand3", rules, ROUTER_CASES)


def test_three_input_chain_contacts_every_gate(nand3):
    result = nand3.info["router"]
    assert result.misses == []
    grid = result.grid
    gate_columns = {}
    for net in ("A", "B", "C"):
        columns = {t[2] for t in grid.terminals[net] if t[0] == "gate"}
        assert len(columns) == 1, (net, columns)
        gate_columns[net] = columns.pop()
        assert any(k[0] in router.CONTACTS for k in result.routes[net].resources), net
    # the middle gate has a gate on either side; its contact sits on its own column or beside it
    assert sorted(gate_columns.values()) == [2, 4, 6] and gate_columns["B"] == 4
    route = result.routes["B"]
    assert [k for k in route.resources if k[0] in router.CONTACTS]
    assert contacts_of(grid, route, 4, "n") + contacts_of(grid, route, 4, "p")
    # every contact of B is B's alone and shows up in the drawn layout as licon of B
    licons = [rect for rect, net in nand3.shapes["licon"] if net == "B"]
    assert len(licons) == sum(1 for k in route.resources if k[0] in router.CONTACTS)
    # the chain's inner nodes have no contact, which leaves their columns to the gates' contacts
    contacts = nand3.info["placement"].row("n")[0].contacts
    assert [(c.net, c.drawn) for c in contacts][1:3] == [("N1", False), ("N2", False)]
    assert not [rect for rect, net in nand3.shapes["licon"] if net in ("N1", "N2")]


@pytest.fixture(scope="module")
def crossed(rules, cases):
    return cell.generate("gen_tgx", rules, cases)


def test_crossed_transmission_gates_route(crossed):
    result = crossed.info["router"]
    assert result.misses == []
    assert set(result.routes) >= {"A0", "A1", "S", "SN", "X"}
    grid = result.grid
    split = split_columns(grid)
    # two split columns side by side, each the other's reverse
    assert len(split) == 2
    first, second = sorted(split)
    assert second - first == 2
    assert split[first] == split[second][::-1] and set(split[first]) == {"S", "SN"}
    for column, (n_net, p_net) in split.items():
        assert ("gate", column, "n") in result.routes[n_net].resources
        assert ("gate", column, "p") in result.routes[p_net].resources
    for net in ("S", "SN"):
        assert len([k for k in result.routes[net].resources if k[0] in router.CONTACTS]) >= 2, net


# same-net poly under poly.2 in the conflict model

TWIN_ROWS = {"n": "XN1 XN2", "p": "XP1 XP2"}
HEAD = ("head", 2, 1, "n", "t")     # gate 2's head reaching right into the contact column
PARTNER = ("pnode", 4, "n")         # the node of the neighbouring gate of the same net


def twin_grid(rules, cases, extra=()):
    schematic = netlist.read(cases / "gen_twin.spice", rules)
    placement = place.place(schematic, {"rows": TWIN_ROWS}, rules)
    layout = devices.template(rules, schematic.name, placement.sites)
    devices.implants(layout, rules)
    terminals = devices.transistors(layout, placement, rules)
    for layer, rect, net in extra:
        layout.add(layer, rect, net)
    return router.RoutingGrid(rules, layout, terminals)


@pytest.fixture(scope="module")
def twin(rules, cases):
    return twin_grid(rules, cases)


def poly_of(grid, key):
    return [rect for layer, rect in grid.resources[key].shapes if layer == "poly"]


def test_twin_gates_share_one_net_on_neighbouring_columns(twin):
    gates = {(t[2], t[1]) for t in twin.terminals["A"] if t[0] == "gate"}
    assert gates == {(2, "n"), (2, "p"), (4, "n"), (4, "p")}


def test_same_net_poly_closer_than_poly_space_is_near(twin, rules):
    head, partner = twin.resources[HEAD], twin.resources[PARTNER]
    gap = min(a.gap(b) for a in poly_of(twin, HEAD) for b in poly_of(twin, PARTNER))
    assert 0 < gap < rules.drc.poly_space
    assert not head.blocked and not partner.blocked
    assert head.owner in (None, "A") and partner.owner in (None, "A")
    assert PARTNER in head.near and HEAD in partner.near
    assert head.near[PARTNER] == partner.near[HEAD]
    assert head.near[PARTNER], "the pair should have at least one bridge"
    assert PARTNER not in head.hard and PARTNER in head.conflicts


def test_legal_refuses_the_pair_without_a_bridge(twin):
    walker = router.Router(twin, ["A"])
    bridges = sorted(twin.resources[HEAD].near[PARTNER], key=repr)
    assert not walker._legal("A", HEAD, {PARTNER})
    assert walker._legal("A", HEAD, set())
    for bridge in bridges:
        assert walker._legal("A", HEAD, {PARTNER, bridge}), bridge
    # a resource that joins only one of them is no bridge
    assert ("polyv", 2) not in bridges
    assert not walker._legal("A", HEAD, {PARTNER, ("polyv", 2)})


def test_violations_report_the_pair_in_a_finished_tree(twin):
    walker = router.Router(twin, ["A"])
    found = walker.violations("A", {HEAD, PARTNER})
    assert any(set(pair) == {HEAD, PARTNER} for pair in found), found
    bridge = sorted(twin.resources[HEAD].near[PARTNER], key=repr)[0]
    found = walker.violations("A", {HEAD, PARTNER, bridge})
    assert not any(set(pair) == {HEAD, PARTNER} for pair in found), found


def test_spacing_faults_find_the_poly_layer(twin, rules):
    route = router.Route("A", {HEAD, PARTNER}, "")
    assert "poly" in router.spacing_faults(twin, route)
    # among the gaps is the one between the head's side and the neighbour's node
    head, = poly_of(twin, HEAD)
    node, = poly_of(twin, PARTNER)
    found = gaps(router.net_shapes(twin, route)["poly"], rules.drc.poly_space)
    assert any(a[0] == "right" and a[1] == close(head.x1, abs=1e-9) and b[1] == close(node.x0, abs=1e-9)
               and b[2] <= node.y0 + 1e-9 and node.y1 - 1e-9 <= b[3] for a, b in found), found
    # with the neighbour's own head and stub the gate's poly closes into one shape with no gap
    whole = router.Route("A", {HEAD, PARTNER, ("head", 4, -1, "n", "t"), ("stub", 4, "n")}, "")
    assert router.spacing_faults(twin, whole) == []
    assert router.Router(twin, ["A"]).violations("A", whole.resources) == []


def test_same_net_poly_at_exactly_poly_space_is_not_near(twin, rules, cases):
    space = rules.drc.poly_space
    step = rules.grid
    n_node = poly_of(twin, ("pnode", 4, "n"))[0]
    p_node = poly_of(twin, ("pnode", 4, "p"))[0]
    # drawn poly of A to the right of each node, one at the spacing, one a grid step closer
    at = Rect(round(n_node.x1 + space, 6), n_node.y0, round(n_node.x1 + space + 0.15, 6), n_node.y1)
    under = Rect(round(p_node.x1 + space - step, 6), p_node.y0, round(p_node.x1 + space - step + 0.15, 6), p_node.y1)
    grid = twin_grid(rules, cases, [("poly", at, "A"), ("poly", under, "A")])
    fixed = {poly_of(grid, key)[0]: key for key in grid.fixed["A"] if poly_of(grid, key)}
    assert at in fixed and under in fixed
    assert n_node.gap(at) == close(space, abs=1e-9)
    assert fixed[at] not in grid.resources[("pnode", 4, "n")].near
    assert fixed[under] in grid.resources[("pnode", 4, "p")].near


@pytest.mark.parametrize("counts, chosen", [
    ([3, 1, 2, 2], 1),
    ([1, 3, 2, 2], 0),
    ([2, 2, 3, 2], 0),
    ([3, 2, 2, 1], 3),
])
def test_attempt_that_missed_least_stands(twin, monkeypatch, counts, chosen):
    walker = router.Router(twin, ["A"])
    script = iter(counts)

    def channel_phase():
        walker.routes["A"] = router.Route("A", set(), "channel")
        return []

    def judge():
        walker.misses = [(f"N{index}", "scripted") for index in range(next(script))]

    monkeypatch.setattr(walker, "channel_phase", channel_phase)
    monkeypatch.setattr(walker, "_judge", judge)
    walker.run()
    assert walker.attempts == router.ATTEMPTS == len(counts)
    assert len(walker.misses) == counts[chosen]
    assert walker.seed == router.SEED + chosen


def test_first_attempt_without_a_miss_ends_the_run(twin, monkeypatch):
    walker = router.Router(twin, ["A"])
    script = iter([2, 0, 1, 1])

    def channel_phase():
        walker.routes["A"] = router.Route("A", set(), "channel")
        return []

    monkeypatch.setattr(walker, "channel_phase", channel_phase)
    monkeypatch.setattr(walker, "_judge", lambda: setattr(walker, "misses", [("N", "scripted")] * next(script)))
    walker.run()
    assert walker.attempts == 2 and walker.misses == [] and walker.seed == router.SEED + 1


# order in which a net's terminals join its tree

def suite_grid(rules, cases, name):
    folder = cases / "router"
    schematic = netlist.read(folder / f"{name}.spice", rules)
    placement = place.place(schematic, cell.read_recipe(folder / f"{name}.py"), rules)
    layout = devices.template(rules, schematic.name, placement.sites)
    devices.implants(layout, rules)
    return router.RoutingGrid(rules, layout, devices.transistors(layout, placement, rules))


@pytest.mark.parametrize("order", [1, -1])
def test_n_side_right_of_its_p_twin_joins_after_it(rules, cases, order):
    grid = suite_grid(rules, cases, "rt_oai21")
    sides = sorted((t[2], t[1]) for t in grid.terminals["Y"] if t[0] == "diff")
    assert sides == [(5, "p"), (7, "n")]
    grid.terminals["Y"] = grid.terminals["Y"][::order]
    found = router.Router(grid, ["Y"]).terminal_sets("Y")
    by_side = {t[1]: frozenset(t[3]) for t in grid.terminals["Y"]}
    assert found == [(5, by_side["p"]), (7, by_side["n"])]


def test_terminals_join_left_to_right_with_rail_and_pins_last(rules, cases):
    # the latch puts gates and contacts of one net on columns 7 and 11, whose keys do not sort by column
    grid = suite_grid(rules, cases, "rt_latch")
    router.add_pins(grid, ["GN", "M", "VGND"])
    for net in ("GN", "M", "VGND"):
        found = []
        for order in (1, -1):
            grid.terminals[net] = grid.terminals[net][::order]
            found.append(router.Router(grid, [net]).terminal_sets(net))
        assert found[0] == found[1], net
        positions = [position for position, _ in found[0]]
        columns = [t[2] for t in grid.terminals[net] if t[0] != "pin"]
        assert positions == sorted(positions) and positions[0] == min(columns), net
        assert positions[-1] == 10 ** 6 and positions.count(10 ** 6) == 1, net
    assert positions[-2] == 10 ** 5


# a search that settles each node once misses a way that one settled once for each entry finds

@pytest.fixture(scope="module")
def step(rules, cases):
    schematic = netlist.read(cases / "gen_step.spice", rules)
    placement = place.place(schematic, {"rows": {"n": "XN8 XN2 . XN11", "p": "XP11 . XP2 XP8"}}, rules)
    layout = devices.template(rules, schematic.name, placement.sites)
    devices.implants(layout, rules)
    grid = router.RoutingGrid(rules, layout, devices.transistors(layout, placement, rules))
    router.add_pins(grid, schematic.signal_ports())
    return router.Router(grid, sorted(set(grid.terminals) | {"VGND", "VPWR"}), 40, 2)


def test_search_by_entry_finds_the_way_the_cheapest_ways_miss(step):
    first, second = [nodes for _, nodes in step.terminal_sets("A")][:2]
    assert (first, second) == (frozenset({("gate", 4, "n")}), frozenset({("gate", 6, "p")}))
    crowd = step._crowding("A")
    assert step._search("A", set(first), second, None, crowd, 0.0, False, False) is None
    path = step._search("A", set(first), second, None, crowd, 0.0, False, True)
    assert path and path[0] == ("gate", 6, "p")
    route = step.route_net("A", [None], 0.0, False)
    assert route is not None and step.violations("A", route.resources) == []
    assert {("gate", 4, "n"), ("gate", 6, "p")} <= route.resources
