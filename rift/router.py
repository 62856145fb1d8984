import heapq
import itertools
import random
from collections import Counter, defaultdict
from dataclasses import dataclass, field

from . import devices
from .devices import SIDES, DiffTerminal, GateTerminal, half_x
from .geometry import Rect, box, gaps
from .rules import track_y

RAILS = {"VGND": 0, "VPWR": -1}
METAL1 = ("met1", "met1h", "met1v", "mcon", "gvia")
# shapes of one net merge on these layers; on the others every pair keeps its spacing
MERGING = ("li1", "met1", "poly")
CONTACTS = ("gcon", "gvia", "hcon")
RETRIES = 6
SEED = 20261220
ATTEMPTS = 4


def spacing_table(rules):
    drc = rules.drc
    return {
        ("li1", "li1"): drc.li1_space,
        ("met1", "met1"): drc.met1_space,
        ("poly", "poly"): drc.poly_space,
        ("mcon", "mcon"): drc.mcon_space,
        ("licon", "licon"): drc.licon_space,
        ("poly", "diff"): drc.poly_diff_space,
        ("poly", "licon"): drc.licon_gate_space,
        ("pcon", "ndiff"): drc.poly_licon_diff_space,
        ("pcon", "pdiff"): drc.poly_licon_pdiff_space,
        ("pcon", "licon"): drc.licon_space,
        ("pcon", "pcon"): drc.licon_space,
    }


@dataclass
class Resource:
    key: tuple
    shapes: list
    cost: float
    ends: tuple = ()
    conflicts: set = field(default_factory=set)
    hard: set = field(default_factory=set)
    near: dict = field(default_factory=dict)
    owner: str = None
    blocked: bool = False
    virtual: bool = False
    fixed: bool = False
    guards: frozenset = frozenset()


@dataclass
class Route:
    net: str
    resources: set
    phase: str


def order(keys):
    return sorted(keys, key=repr)


class RoutingGrid:
    def __init__(self, rules, layout, terminals):
        self.rules = rules
        self.layout = layout
        self.columns = int(round(layout.width / (rules.columns.gate_pitch / 2)))
        self.rows = rules.tracks.met1_count
        self.channel_rows = tuple(rules.tracks.channel_rows)
        self.contact_row = {"n": self.channel_rows[0], "p": self.channel_rows[-1]}
        self.resources = {}
        self.adjacent = defaultdict(list)
        self.terminals = defaultdict(list)
        self.rail_nodes = {}
        self.fixed = defaultdict(set)
        self.spacing = spacing_table(rules)
        self._solids = {}
        self.heights = self._heights()
        self._build()
        self._build_poly()
        self._attach(terminals)
        self._add_fixed()
        self._conflicts()
        self._npc()

    def _npc(self):
        # the npc follows the drawn devices alone, so a poly contact that it cannot enclose is never offered
        self.npc = devices.npc_band(self.rules, self.layout)
        for resource in self.resources.values():
            licons = [rect for layer, rect in resource.shapes if layer == "pcon"]
            if licons and devices.unenclosed(self.rules, self.npc, licons):
                resource.blocked = True

    # grid positions
    def x(self, column):
        return half_x(self.rules, column)

    def y(self, row):
        return track_y(self.rules, row)

    def odd_columns(self):
        return range(1, self.columns, 2)

    def even_columns(self):
        return range(2, self.columns - 1, 2)

    def _add(self, key, shapes, cost, ends=()):
        resource = Resource(key, shapes, cost, ends)
        self.resources[key] = resource
        for end in ends:
            self.adjacent[end].append(key)
        return resource

    def _build(self):
        drc = self.rules.drc
        top = self.rows - 1
        height = self.rules.site.height
        li1 = drc.li1_width
        met1 = drc.met1_width
        for column in range(1, self.columns):
            x = self.x(column)
            odd = column % 2 == 1
            rows = range(self.rows) if odd else range(1, top)
            for row in rows:
                y = self.y(row)
                if row == 0:
                    shape = Rect(x - li1 / 2, 0.0, x + li1 / 2, y + li1 / 2)
                elif row == top:
                    shape = Rect(x - li1 / 2, y - li1 / 2, x + li1 / 2, height)
                else:
                    shape = box(x, y, li1)
                self._add(("li1", column, row), [("li1", shape)], 1.0 if odd else 0.5)
                if 0 < row < top:
                    self._add(("met1", column, row), [("met1", box(x, y, met1))], 1.0)
                    pad = box(x, y, drc.mcon_size + 2 * drc.met1_mcon_enclosure_end,
                              drc.mcon_size + 2 * drc.met1_mcon_enclosure)
                    self._add(("mcon", column, row),
                              [("mcon", box(x, y, drc.mcon_size)), ("met1", pad), ("li1", box(x, y, li1))],
                              1.5 if odd else 2.0, (("li1", column, row), ("met1", column, row)))
                if odd and 0 < row < top:
                    # a pin access point holds the room of an mcon and its met1 pad for the block router
                    self._add(("acc", column, row), [], 0.0)
                    access = self._add(("access", column, row), [("met1", pad), ("li1", box(x, y, li1))], 0.2,
                                       (("li1", column, row), ("acc", column, row)))
                    access.virtual = True
            for row in rows[:-1]:
                a, b = self.y(row), self.y(row + 1)
                self._add(("li1v", column, row), [("li1", Rect(x - li1 / 2, a, x + li1 / 2, b))],
                          1.0 if odd else 1.5, (("li1", column, row), ("li1", column, row + 1)))
                if 0 < row < top - 1:
                    self._add(("met1v", column, row), [("met1", Rect(x - met1 / 2, a, x + met1 / 2, b))], 4.0,
                              (("met1", column, row), ("met1", column, row + 1)))
            for row in range(1, top):
                y = self.y(row)
                cost = 2.0 if row in self.channel_rows else 3.0
                if column + 1 < self.columns:
                    self._add(("li1s", column, row), [("li1", Rect(x, y - li1 / 2, self.x(column + 1), y + li1 / 2))],
                              cost / 2, (("li1", column, row), ("li1", column + 1, row)))
                if column + 1 < self.columns:
                    x2 = self.x(column + 1)
                    self._add(("met1h", column, row), [("met1", Rect(x, y - met1 / 2, x2, y + met1 / 2))], 0.5,
                              (("met1", column, row), ("met1", column + 1, row)))

    def _heights(self):
        # every gate column takes its own contact heights from the diffusion drawn around it
        shapes = devices.diffusion(self.layout, self.rules)
        heights = {}
        for column in self.even_columns():
            for side in SIDES:
                y = devices.contact_height(self.rules, shapes, self.x(column), side)
                if y is None:
                    raise ValueError(f"{self.layout.name}: no room for a poly contact of the {side} gate "
                                     f"at x = {self.x(column):g}")
                heights[column, side] = y
        return heights

    def contact_rows(self, side, y):
        # the channel row of the side, and the nearest row where the contact lies far from it
        rows = [self.contact_row[side]]
        nearest = min(range(1, self.rows - 1), key=lambda row: (abs(self.y(row) - y), row))
        if nearest not in rows:
            rows.append(nearest)
        return rows

    def _li1_pads(self, x, y, row):
        drc = self.rules.drc
        long = drc.licon_size + 2 * drc.li1_licon_enclosure_end
        width = drc.li1_width
        target = None if row is None else self.y(row)
        pads = []
        for variant, pad in (("w", box(x, y, long, width)), ("t", box(x, y, width, long))):
            shapes = [("li1", pad)]
            if target is not None and (target - width / 2 < pad.y0 - 1e-9 or target + width / 2 > pad.y1 + 1e-9):
                shapes.append(("li1", Rect(x - width / 2, min(y, target), x + width / 2, max(y, target))))
            pads.append((variant, shapes))
        return pads

    def _via(self, x, y, row):
        drc = self.rules.drc
        pad = box(x, y, drc.mcon_size + 2 * drc.met1_mcon_enclosure_end, drc.mcon_size + 2 * drc.met1_mcon_enclosure)
        track = self.y(row)
        bar = Rect(x - drc.met1_width / 2, min(y, track), x + drc.met1_width / 2, max(y, track))
        return [("mcon", box(x, y, drc.mcon_size)), ("met1", pad), ("met1", bar)]

    def _build_poly(self):
        drc = self.rules.drc
        width = drc.poly_width
        half = drc.licon_size / 2
        across = half + drc.licon_poly_enclosure
        along = half + drc.licon_poly_enclosure_end
        pads = (("across", along, across), ("along", across, along))
        for column in self.even_columns():
            x = self.x(column)
            for side in SIDES:
                y = self.heights[column, side]
                self._add(("pnode", column, side), [("poly", box(x, y, width))], 0.2)
                # a contact on the gate column itself, its pad long across or along the column, joined
                # by li1 to a row or by an mcon stacked on it and met1 to a track
                rows = self.contact_rows(side, y)
                for pad, reach, rise in pads:
                    poly = [("pcon", box(x, y, drc.licon_size)), ("poly", Rect(x - reach, y - rise, x + reach, y + rise))]
                    for row in rows:
                        for variant, li1 in self._li1_pads(x, y, row):
                            self._add(("gcon", column, side, pad, variant, row), poly + li1, 1.5,
                                      (("pnode", column, side), ("li1", column, row)))
                    for row in rows:
                        for variant, li1 in self._li1_pads(x, y, None):
                            self._add(("gvia", column, side, pad, variant, row), poly + li1 + self._via(x, y, row),
                                      3.0, (("pnode", column, side), ("met1", column, row)))
                # or on a head in the contact column beside it, long along the column where it meets no
                # gate beyond, so that a split gate can take both heads
                for step in (-1, 1):
                    xh = self.x(column + step)
                    for variant, reach, rise in (("t", across, along), ("w", along, across)):
                        head = Rect(min(x, xh - reach), y - rise, max(x, xh + reach), y + rise)
                        self._add(("head", column, step, side, variant), [("poly", head)], 1.5,
                                  (("pnode", column, side), ("hpad", column + step, side, column)))
                    self._add(("hpad", column + step, side, column), [], 0.0)
                    for row in rows:
                        for variant, li1 in self._li1_pads(xh, y, row):
                            self._add(("hcon", column + step, side, column, variant, row),
                                      [("pcon", box(xh, y, drc.licon_size))] + li1, 0.5,
                                      (("hpad", column + step, side, column), ("li1", column + step, row)))
                if column + 2 < self.columns - 1:
                    # joined at the height nearer the side's diffusion, with a jog on the other column
                    other = self.heights[column + 2, side]
                    level = min(y, other) if side == "n" else max(y, other)
                    x2 = self.x(column + 2)
                    shapes = [("poly", Rect(x, level - width / 2, x2, level + width / 2))]
                    for xj, yj in ((x, y), (x2, other)):
                        if abs(yj - level) > 1e-9:
                            shapes.append(("poly", Rect(xj - width / 2, min(yj, level) - width / 2,
                                                        xj + width / 2, max(yj, level) + width / 2)))
                    self._add(("polyh", column, side), shapes, 1.5,
                              (("pnode", column, side), ("pnode", column + 2, side)))
            low, high = self.heights[column, "n"], self.heights[column, "p"]
            self._add(("polyv", column), [("poly", Rect(x - width / 2, low - width / 2, x + width / 2, high + width / 2))],
                      0.5, (("pnode", column, "n"), ("pnode", column, "p")))

    def contact_point(self, key):
        # (x, y) of the licon of a gcon, gvia or hcon
        if key[0] in ("gcon", "gvia"):
            return self.x(key[1]), self.heights[key[1], key[2]]
        return self.x(key[1]), self.heights[key[3], key[2]]

    def _attach(self, terminals):
        drc = self.rules.drc
        for index, terminal in enumerate(terminals):
            if isinstance(terminal, DiffTerminal):
                # join the strip where a node lies wholly on it, so the route adds no li1 beside it
                strip = terminal.li1
                half = drc.li1_width / 2
                rows = range(1, self.rows - 1)
                inside = [r for r in rows if strip.y0 - 1e-9 <= self.y(r) - half and self.y(r) + half <= strip.y1 + 1e-9]
                crossed = [r for r in rows if strip.y0 - 1e-9 <= self.y(r) <= strip.y1 + 1e-9]
                nodes = [("li1", terminal.column, row) for row in (inside or crossed)]
                if not nodes:
                    key = ("strip", index)
                    self._add(key, [], 0.0)
                    row = min(range(self.rows), key=lambda r: abs(self.y(r) - (terminal.li1.y0 + terminal.li1.y1) / 2))
                    link = ("link", index)
                    y = self.y(row)
                    span = Rect(terminal.li1.x0, min(y, terminal.li1.y0), terminal.li1.x1, max(y, terminal.li1.y1))
                    self._add(link, [("li1", span)], 0.5, (key, ("li1", terminal.column, row)))
                    nodes = [key]
                self.terminals[terminal.net].append(("diff", terminal.kind, terminal.column, tuple(nodes)))
            elif isinstance(terminal, GateTerminal):
                key = ("gate", terminal.column, terminal.kind)
                if key not in self.resources:
                    self._add(key, [], 0.0)
                x = self.x(terminal.column)
                y = self.heights[terminal.column, terminal.kind]
                if terminal.kind == "n":
                    stub = Rect(x - drc.poly_width / 2, terminal.poly.y1, x + drc.poly_width / 2, y + drc.poly_width / 2)
                else:
                    stub = Rect(x - drc.poly_width / 2, y - drc.poly_width / 2, x + drc.poly_width / 2, terminal.poly.y0)
                self._add(("stub", terminal.column, terminal.kind), [("poly", stub)], 0.5,
                          (key, ("pnode", terminal.column, terminal.kind)))
                self.terminals[terminal.net].append(("gate", terminal.kind, terminal.column, (key,)))
        for net, row in (("VGND", 0), ("VPWR", self.rows - 1)):
            nodes = tuple(("li1", column, row) for column in self.odd_columns())
            self.terminals.setdefault(net, [])
            self.rail_nodes[net] = nodes
            for node in nodes:
                self.resources[node].owner = net

    def _add_fixed(self):
        # drawn shapes take part in the conflict model as resources that nothing routes over
        shapes = []
        for layer in ("li1", "met1", "poly", "licon"):
            for rect, net in self.layout.shapes.get(layer, []):
                shapes.append((layer, rect, net))
        edge = self.rules.bands.implant_edge
        for rect, _ in self.layout.shapes.get("diff", []):
            shapes.append(("diff", rect, None))
            shapes.append(("ndiff" if rect.y1 < edge else "pdiff", rect, None))
        for rect, _ in self.layout.shapes.get("tap", []):
            shapes.append(("diff", rect, None))
        for index, (layer, rect, net) in enumerate(shapes):
            resource = self._add(("fixed", index), [(layer, rect)], 0.0)
            resource.fixed = True
            resource.virtual = True
            resource.owner = net
            if net is not None:
                self.fixed[net].add(resource.key)

    def _relations(self):
        table = self.spacing
        space = {}
        for (a, b), value in table.items():
            space[(a, b)] = space[(b, a)] = value
        by_layer = defaultdict(list)
        for key, resource in self.resources.items():
            for layer, rect in resource.shapes:
                by_layer[layer].append((rect.x0, rect.x1, rect.y0, rect.y1, key, layer, rect))
        names = {}
        relations = {}
        for first, second in sorted({tuple(sorted(pair)) for pair in space}):
            rule = space[(first, second)]
            items = by_layer[first] if first == second else by_layer[first] + by_layer[second]
            items = sorted(items, key=lambda item: item[0])
            # a sweep along x; shapes further apart than the rule in x or in y never relate
            for i, (x0, x1, y0, y1, ka, la, ra) in enumerate(items):
                reach = x1 + rule
                for j in range(i + 1, len(items)):
                    start, _, low, high, kb, lb, rb = items[j]
                    if start > reach:
                        break
                    if low > y1 + rule or y0 > high + rule or ka == kb or (la == lb and first != second):
                        continue
                    gap = ra.gap(rb)
                    if la == lb and la in MERGING:
                        if gap <= 1e-9:
                            kind = "touch"
                        elif gap < rule - 1e-9:
                            kind = "near"
                        else:
                            continue
                    elif gap < rule - 1e-9 or (la == lb and ra.overlaps(rb)):
                        kind = "hard"
                    else:
                        continue
                    for key in (ka, kb):
                        if key not in names:
                            names[key] = repr(key)
                    pair = (ka, kb) if names[ka] < names[kb] else (kb, ka)
                    relation = relations.setdefault(pair, {"touch": set(), "near": set(), "hard": False})
                    if kind == "hard":
                        relation["hard"] = True
                    else:
                        relation[kind].add(la)
        return relations

    def _conflicts(self):
        relations = self._relations()
        terminal_nodes = {}
        for net, terminals in self.terminals.items():
            for terminal in terminals:
                for node in terminal[3]:
                    terminal_nodes[node] = net
        for key, net in terminal_nodes.items():
            self.resources[key].owner = net
        touching = defaultdict(set)
        for (ka, kb), relation in relations.items():
            for layer in relation["touch"]:
                touching[ka, layer].add(kb)
                touching[kb, layer].add(ka)
        merged = {}
        # no two items share a pair, so the pair alone sorts them as the whole item did
        for (ka, kb), relation in sorted(relations.items(), key=lambda item: repr(item[0])):
            a, b = self.resources[ka], self.resources[kb]
            if a.fixed and b.fixed:
                continue
            if a.fixed or b.fixed:
                fixed, other = (a, b) if a.fixed else (b, a)
                if relation["hard"] or fixed.owner is None:
                    other.blocked = True
                elif other.owner is None:
                    other.owner = fixed.owner
                elif other.owner != fixed.owner:
                    other.blocked = True
                if relation["near"] and not relation["hard"]:
                    other.near[fixed.key] = self._bridges(other, fixed, relation["near"], touching, merged)
                continue
            a.conflicts.add(kb)
            b.conflicts.add(ka)
            if a.virtual or b.virtual:
                continue
            if relation["hard"]:
                a.hard.add(kb)
                b.hard.add(ka)
            elif relation["near"]:
                bridges = self._bridges(a, b, relation["near"], touching, merged)
                a.near[kb] = bridges
                b.near[ka] = bridges
        # a pin access point and the net's own met1 over it exclude each other
        for key, resource in self.resources.items():
            if key[0] == "access":
                resource.guards = frozenset(k for k in resource.conflicts if k[0] in METAL1)
            elif key[0] in METAL1:
                resource.guards = frozenset(k for k in resource.conflicts if k[0] == "access")
        # shapes must keep half a spacing from the cell sides, where a neighbour may stand
        table = self.spacing
        for key, resource in self.resources.items():
            if resource.fixed:
                continue
            for layer, rect in resource.shapes:
                space = table.get((layer, layer))
                if layer in MERGING and space is not None:
                    if rect.x0 < space / 2 - 1e-9 or rect.x1 > self.layout.width - space / 2 + 1e-9:
                        resource.blocked = True

    def _bridges(self, a, b, layers, touching, merged):
        # resources that join a and b into one shape with no notch on each layer where they are near.
        # merged keeps each verdict by the outline of the shapes moved to the origin, as the same shapes
        # recur in every column and row; gaps() rounds to 1e-6 and compares with 1e-9 slack, so on the
        # 5 nm grid a moved copy has the same gaps.
        found = []
        candidates = None
        for layer in sorted(layers):
            common = touching[a.key, layer] & touching[b.key, layer]
            candidates = common if candidates is None else candidates & common
        for key in order(candidates or ()):
            bridge = self.resources[key]
            if bridge.fixed or bridge.virtual:
                continue
            for layer in layers:
                outline = self._outline(self._solid(a, layer) + self._solid(b, layer) + self._solid(bridge, layer))
                if (layer, outline) not in merged:
                    shapes = [r for part in (a, b, bridge) for lay, r in part.shapes if lay == layer]
                    merged[layer, outline] = not gaps(shapes, self.spacing[(layer, layer)])
                if not merged[layer, outline]:
                    break
            else:
                found.append(key)
        return frozenset(found)

    def _solid(self, resource, layer):
        # a resource's shapes of positive area on one layer, in the millionths that gaps() rounds to
        found = self._solids.get((resource.key, layer))
        if found is None:
            found = self._solids[resource.key, layer] = [
                (round(r.x0 * 1e6), round(r.y0 * 1e6), round(r.x1 * 1e6), round(r.y1 * 1e6))
                for lay, r in resource.shapes if lay == layer and r.x1 > r.x0 and r.y1 > r.y0]
        return found

    @staticmethod
    def _outline(solid):
        # the shapes moved to the origin
        if not solid:
            return frozenset()
        x = min(corners[0] for corners in solid)
        y = min(corners[1] for corners in solid)
        return frozenset((x0 - x, y0 - y, x1 - x, y1 - y) for x0, y0, x1, y1 in solid)

    def usable(self, key, net):
        resource = self.resources[key]
        if resource.blocked:
            return False
        return resource.owner is None or resource.owner == net


class Router:
    def __init__(self, grid, nets, iterations=40, wanted_points=2):
        self.grid = grid
        self.wanted_points = wanted_points
        self.nets = [n for n in nets if grid.terminals.get(n) or n in RAILS]
        self.iterations = iterations
        self.routes = {}
        self.history = defaultdict(float)
        self.banned = defaultdict(lambda: defaultdict(set))
        self.misses = []
        self.log = []
        self.seed = SEED
        self.attempts = 0
        self._usable_keys = {}
        self._checks = defaultdict(dict)
        self._links = defaultdict(dict)
        self._load = {}
        self._pairs = {}
        self._watches = {}
        self._names = {key: repr(key) for key in grid.resources}
        self._counted = {}
        self._footprints = {}

    def terminal_sets(self, net):
        # (order, nodes): devices left to right, then rails and pins; the first device seeds the tree
        sets = [(t[2] if t[0] != "pin" else 10 ** 6, frozenset(t[3])) for t in self.grid.terminals.get(net, [])]
        if net in RAILS:
            sets.append((10 ** 5, frozenset(self.grid.rail_nodes[net])))
        return sorted(sets, key=lambda item: (item[0], order(item[1])))

    def _users(self, exclude):
        users = defaultdict(set)
        for net, route in self.routes.items():
            if net == exclude:
                continue
            for key in route.resources:
                users[key].add(net)
        return users

    def _crowding(self, net):
        # other nets' use of each resource and of the resources it conflicts with; it holds until the routes
        # change
        load = self._tally()
        if net not in self._counted:
            return load
        _, own = self._counted[net]
        return {key: count - own[key] for key, count in load.items()}

    def _tally(self):
        # each route's use of its resources and of the resources they conflict with, which are symmetric, and
        # the sum over all routes, brought up to date with the routes as they stand
        load = self._load
        for name, (route, counts) in list(self._counted.items()):
            if self.routes.get(name) is not route:
                del self._counted[name]
                for key, count in counts.items():
                    load[key] -= count
        resources = self.grid.resources
        for name, route in self.routes.items():
            if name not in self._counted:
                # negotiation often lands a net on a route it had before
                keys = frozenset(route.resources)
                counts = self._footprints.get(keys)
                if counts is None:
                    conflicts = itertools.chain.from_iterable(resources[key].conflicts for key in keys)
                    counts = self._footprints[keys] = Counter(itertools.chain(keys, conflicts))
                self._counted[name] = (route, counts)
                for key, count in counts.items():
                    load[key] = load.get(key, 0) + count
        return load

    def _usable(self, net):
        keys = self._usable_keys.get(net)
        if keys is None:
            grid = self.grid
            keys = self._usable_keys[net] = frozenset(key for key in grid.resources if grid.usable(key, net))
        return keys

    def _rules(self, net, key):
        # (hard and near keys, hard keys, bridge sets to drawn neighbours that the net cannot draw itself,
        # bridges by near key) of a resource
        checks = self._checks[net]
        found = checks.get(key)
        if found is None:
            grid = self.grid
            resource = grid.resources[key]
            fixed = grid.fixed[net]
            usable = self._usable(net)
            needed = []
            near = {}
            for other, bridges in resource.near.items():
                if other in fixed:
                    if usable.isdisjoint(bridges):
                        needed.append(bridges)
                else:
                    near[other] = bridges
            hard = frozenset(resource.hard)
            found = (hard.union(near), hard, tuple(needed), near)
            checks[key] = found
        return found

    def _steps(self, net, node, entry):
        # (edge, node beyond, edge cost, node cost, edge guards, edge watch, node watch) for each edge at a
        # node that the net may take, in grid order, with the edge the path came in by if any
        links = self._links[net]
        found = links.get((node, entry))
        if found is None:
            resources = self.grid.resources
            usable = self._usable(net)
            found = []
            for edge in self.grid.adjacent.get(node, ()):
                resource = resources[edge]
                other = resource.ends[0] if resource.ends[1] == node else resource.ends[1]
                # the edge back to where the path came from leads to a settled node
                if edge in usable and other in usable and edge != entry:
                    taken = frozenset((node, edge, other) if entry is None else (node, entry, edge, other))
                    found.append((edge, other, resource.cost, resources[other].cost, resource.guards,
                                  self._watch(net, edge, taken), self._watch(net, other, taken)))
            found = links[node, entry] = tuple(found)
        return found

    def _watch(self, net, key, taken):
        # keys that may break a rule of the key on a path that holds the taken keys, which bridge some near
        # pairs already; None leaves the whole check to _legal. Drawn shapes stay in the watch of every
        # net, as no path takes them.
        if self._rules(net, key)[2]:
            return None
        watch = self._watches.get((key, taken), False)
        if watch is False:
            resource = self.grid.resources[key]
            watch = frozenset(resource.hard).union(
                other for other, bridges in resource.near.items() if bridges.isdisjoint(taken))
            if not watch.isdisjoint(taken):
                watch = None
            self._watches[key, taken] = watch
        return watch

    def _legal(self, net, key, tree, trail=frozenset(), step=()):
        # shapes of one net that come closer than their spacing without touching need a bridge; a drawn
        # shape's bridge may still come later in the path, which the check of the finished tree judges
        watch, hard, needed, near = self._rules(net, key)
        for taken in (trail, tree, step):
            if not watch.isdisjoint(taken):
                for other in watch.intersection(taken):
                    if other in hard:
                        return False
                    bridges = near[other]
                    if bridges.isdisjoint(trail) and bridges.isdisjoint(tree) and bridges.isdisjoint(step):
                        return False
        for bridges in needed:
            if bridges.isdisjoint(tree) and bridges.isdisjoint(trail) and bridges.isdisjoint(step):
                return False
        banned = self.banned.get(net)
        if banned:
            fixed = self.grid.fixed[net]
            for other in banned.get(key, ()):
                if other in tree or other in trail or other in step or other in fixed:
                    return False
        return True

    def _path(self, net, tree, targets, allowed, crowd, pressure, hard):
        # the legality of a step depends on the way behind it, so a node settled once, by its cheapest way,
        # can leave a target unreached that another way reaches; the search then settles a node once for
        # each edge it is entered by
        path = self._search(net, tree, targets, allowed, crowd, pressure, hard, False)
        if path is None:
            path = self._search(net, tree, targets, allowed, crowd, pressure, hard, True)
        return path

    def _search(self, net, tree, targets, allowed, crowd, pressure, hard, by_entry):
        # multi-source dijkstra over nodes and edges; allowed filters the edges, None lets every edge through
        legal = self._legal
        links = self._links[net]
        banned = self.banned.get(net)
        history = self.history
        infinite = float("inf")
        best = {}
        heap = []
        counter = itertools.count()
        for node in sorted(tree, key=self._names.__getitem__):
            best[node, None] = 0.0
            heapq.heappush(heap, (0.0, next(counter), node, None))
        came = {}
        trails = {}
        empty = frozenset()
        while heap:
            cost, _, node, entry = heapq.heappop(heap)
            state = (node, entry)
            if state in trails or cost > best.get(state, infinite) + 1e-12:
                continue
            if node in targets:
                return self._trail(state, came)
            if state in came:
                previous, edge_in = came[state]
                trail = trails[state] = trails[previous] | {node, edge_in}
            else:
                edge_in = None
                trail = trails[state] = empty
            steps = links.get((node, edge_in))
            if steps is None:
                steps = self._steps(net, node, edge_in)
            for edge, other, edge_cost, other_cost, guards, edge_watch, other_watch in steps:
                after = (other, edge if by_entry else None)
                if other in tree or other in trail or after in trails or (allowed is not None and not allowed(edge)):
                    continue
                # the cost goes first as the cheaper test; a step that cannot lower the best is dropped
                # whether it is legal or not
                total = cost
                if edge not in tree:
                    used = crowd.get(edge, 0)
                    if used and hard:
                        continue
                    total += edge_cost * (1.0 + history.get(edge, 0.0)) * (1.0 + pressure * used)
                used = crowd.get(other, 0)
                if used and hard:
                    continue
                total += other_cost * (1.0 + history.get(other, 0.0)) * (1.0 + pressure * used)
                if total >= best.get(after, infinite) - 1e-12:
                    continue
                # a net's own met1 over its pin access point hides the pin as much as a foreign one
                if guards and not guards.isdisjoint(tree):
                    continue
                # the common case where no rule can bite is settled here, the rest by _legal
                step = (edge, other)
                if edge not in tree:
                    if edge_watch is None or (banned and edge in banned) or not (
                            edge_watch.isdisjoint(trail) and edge_watch.isdisjoint(tree)):
                        if not legal(net, edge, tree, trail, step):
                            continue
                if other_watch is None or (banned and other in banned) or not (
                        other_watch.isdisjoint(trail) and other_watch.isdisjoint(tree)):
                    if not legal(net, other, tree, trail, step):
                        continue
                best[after] = total
                came[after] = (state, edge)
                heapq.heappush(heap, (total, next(counter), other, after[1]))
        return None

    @staticmethod
    def _trail(state, came):
        path = []
        while state in came:
            previous, edge = came[state]
            path.extend((state[0], edge))
            state = previous
        return path

    def violations(self, net, tree):
        # pairs of the net's own shapes that break a spacing, judged on the whole finished tree
        grid = self.grid
        found = []
        keys = sorted(tree, key=self._names.__getitem__)
        fixed = grid.fixed[net]
        for key in keys:
            pairs = self._pairs.get(key)
            if pairs is None:
                pairs = self._pairs[key] = self._partners(key)
            later, drawn, hard, near = pairs
            if later.isdisjoint(tree) and drawn.isdisjoint(fixed):
                continue
            for other in hard:
                if other in tree:
                    found.append((key, other))
            for other, bridges, after in near:
                if (after and other in tree) or other in fixed:
                    if bridges.isdisjoint(tree):
                        found.append((key, other))
        return found

    def _partners(self, key):
        # (hard and near keys that sort after the key, near drawn shapes, hard keys that sort after, near keys
        # with their bridges and whether they sort after)
        resource = self.grid.resources[key]
        if resource.virtual:
            return frozenset(), frozenset(), (), ()
        name = repr(key)
        hard = tuple(other for other in order(resource.hard) if name < repr(other))
        near = tuple((other, bridges, name < repr(other)) for other, bridges in sorted(resource.near.items(), key=repr))
        later = frozenset(hard).union(other for other, _, after in near if after)
        drawn = frozenset(other for other, _, _ in near if self.grid.resources[other].fixed)
        return later, drawn, hard, near

    def route_net(self, net, options, pressure, hard):
        for _ in range(RETRIES):
            route = self._route_net(net, options, pressure, hard)
            if route is None:
                return None
            bad = self.violations(net, route.resources)
            if not bad:
                return route
            for key, other in bad:
                self.banned[net][key].add(other)
                self.banned[net][other].add(key)
        return None

    def _route_net(self, net, options, pressure, hard):
        # options: edge filters tried in turn for each connection to the tree
        ordered = self.terminal_sets(net)
        pins = [nodes for position, nodes in ordered if position >= 10 ** 6]
        # rail sets list alternatives, a device terminal is one piece of metal
        sets = [(nodes, position < 10 ** 5) for position, nodes in ordered if position < 10 ** 6]
        if len(sets) + (1 if pins else 0) < 2:
            return Route(net, set(), "none")
        if not sets:
            return None
        crowd = self._crowding(net)
        rail = set(self.grid.rail_nodes[net]) if net in RAILS else set()
        if rail:
            # every rail node is joined by the rail itself, so each terminal drops to it on its own
            tree = set(rail)
            pending = [(s, whole) for s, whole in sets if s != rail]
        else:
            tree = set(sets[0][0])
            pending = sets[1:]
        while pending:
            pending = [(s, whole) for s, whole in pending if not s & tree]
            if not pending:
                break
            # join the nearest terminal by column first, as the left-edge order does
            pending.sort(key=lambda item: (not item[1], min((self._column(k) for k in item[0]), default=0)))
            path = None
            for allowed in options:
                path = self._path(net, tree, pending[0][0], allowed, crowd, pressure, hard)
                if path is not None:
                    break
            if path is None:
                return None
            tree.update(path)
            for s, whole in pending:
                if whole and s & tree:
                    tree.update(s)
        for targets in pins:
            for _ in range(self.wanted_points):
                free = set(targets) - tree
                path = None
                for allowed in options:
                    path = self._path(net, tree, free, allowed, crowd, pressure, hard)
                    if path is not None:
                        break
                if path is None:
                    return None
                tree.update(path)
        if rail:
            touched = {end for key in tree if key not in rail for end in self.grid.resources[key].ends}
            tree -= rail - touched
        return Route(net, tree, "")

    def _column(self, key):
        resource = self.grid.resources[key]
        if len(key) > 2 and isinstance(key[1], int):
            return key[1]
        return min((self._column(end) for end in resource.ends), default=0)

    def channel_phase(self):
        grid = self.grid
        rows = list(grid.channel_rows) + sorted(
            (r for r in range(1, grid.rows - 1) if r not in grid.channel_rows),
            key=lambda r: abs(r - sum(grid.channel_rows) / len(grid.channel_rows)))

        def span(net):
            columns = [t[2] for t in grid.terminals.get(net, []) if t[0] != "pin"]
            return (net not in RAILS, min(columns, default=0), max(columns, default=0), net)

        vertical = {"li1v", "mcon", "polyv", "stub", "head", "gcon", "gvia", "hcon", "link", "access"}
        track_of = {"li1s": "li1h", "met1h": "met1h", "polyh": "polyh"}
        tracks = [("polyh", side) for side in SIDES]
        tracks += [(layer, row) for row in rows for layer in ("li1h", "met1h")
                   if layer == "met1h" or row in grid.channel_rows]

        def on(chosen):
            return lambda edge: edge[0] in vertical or (track_of.get(edge[0]), edge[2]) in chosen

        # one track a connection, then a dogleg between two tracks at any column
        options = [on({track}) for track in tracks]
        options += [on({a, b}) for a, b in itertools.combinations(tracks, 2)]
        for net in sorted(self.nets, key=span):
            if net in RAILS:
                route = self.route_net(net, [lambda e: e[0] in ("li1v", "link")], 0.0, True)
            else:
                route = self.route_net(net, options, 0.0, True)
            if route is not None:
                route.phase = "channel"
                self.routes[net] = route
        return [n for n in self.nets if n not in self.routes]

    def maze_phase(self, nets):
        pressure = 0.5
        shuffle = random.Random(self.seed)
        nets = list(nets)
        for iteration in range(self.iterations):
            # a fixed reshuffle of the order each pass keeps two nets from trading places for ever
            if iteration:
                shuffle.shuffle(nets)
            for net in nets:
                self.routes.pop(net, None)
                route = self.route_net(net, [None], pressure, False)
                if route is not None:
                    route.phase = "maze"
                    self.routes[net] = route
            overused = self.overused()
            self.log.append((iteration, len(overused)))
            if not overused and all(n in self.routes for n in nets):
                return True
            for key in order(overused):
                self.history[key] += 0.5
            pressure = min(pressure * 1.5, 8.0)
        return False

    def overused(self):
        # a resource of one net is overused where the tally counts more use of it and its conflicts than
        # the net's own route
        users = self._users(None)
        load = self._tally()
        bad = set()
        for key, nets in users.items():
            if len(nets) > 1:
                bad.add(key)
                continue
            net, = nets
            _, own = self._counted[net]
            if load[key] > own[key]:
                bad.add(key)
        return bad

    def run(self):
        # the negotiation starts again from the channel phase with another fixed order of the nets
        # until one attempt leaves nothing unrouted; with none, the attempt that missed least stands
        best = None
        for attempt in range(ATTEMPTS):
            self.routes, self.misses, self.log = {}, [], []
            self.history.clear()
            self.banned.clear()
            self.seed = SEED + attempt
            left = self.channel_phase()
            if left and not self.maze_phase(left):
                channel = [n for n, r in self.routes.items() if r.phase == "channel"]
                self.history.clear()
                if not self.maze_phase(left + channel):
                    self._drop_conflicts()
            self._judge()
            for net in self.nets:
                if net not in self.routes and not self.missed(net):
                    self.misses.append((net, "no path"))
            self.attempts = attempt + 1
            if not self.misses:
                return self.routes
            if best is None or len(self.misses) < len(best[0]):
                best = (self.misses, self.routes, self.log, self.seed)
        self.misses, self.routes, self.log, self.seed = best
        return self.routes

    def _judge(self):
        # each net's merged shapes once more, then the free pin access points
        for net in sorted(self.routes):
            layers = spacing_faults(self.grid, self.routes[net])
            if layers:
                del self.routes[net]
                self.misses.append((net, f"own shapes too close on {', '.join(layers)}"))
        for net in self.nets:
            pins = any(t[0] == "pin" for t in self.grid.terminals.get(net, []))
            if pins and net in self.routes and len(access_points(self.grid, self.routes, net)) < self.wanted_points:
                self.misses.append((net, f"fewer than {self.wanted_points} free pin access points"))

    def missed(self, net):
        return any(name == net for name, _ in self.misses)

    def _drop_conflicts(self):
        while True:
            users = self._users(None)
            score = defaultdict(int)
            for key, nets in users.items():
                if len(nets) > 1:
                    for n in nets:
                        score[n] += 1
                for other in self.grid.resources[key].conflicts:
                    for n in nets:
                        if users.get(other, set()) - {n}:
                            score[n] += 1
            if not score:
                return
            worst = max(sorted(score), key=lambda n: score[n])
            del self.routes[worst]
            self.misses.append((worst, "conflict after negotiation"))


def add_pins(grid, nets):
    for net in nets:
        nodes = tuple(("acc", column, row) for column in grid.odd_columns() for row in range(1, grid.rows - 1)
                      if grid.usable(("access", column, row), net) and grid.usable(("li1", column, row), net))
        grid.terminals[net].append(("pin", "", 0, nodes))


def access_points(grid, routes, net):
    route = routes.get(net)
    if route is None:
        return []
    met1 = {key for other in routes.values() for key in other.resources
            if not grid.resources[key].virtual and any(layer == "met1" for layer, _ in grid.resources[key].shapes)}
    points = []
    for key in order(route.resources):
        if key[0] != "access":
            continue
        if grid.resources[key].conflicts & met1 or ("mcon", key[1], key[2]) in met1:
            continue
        points.append(("li1", key[1], key[2]))
    return points


def net_shapes(grid, route):
    shapes = defaultdict(list)
    for key in route.resources:
        resource = grid.resources[key]
        if resource.virtual:
            continue
        for layer, rect in resource.shapes:
            shapes[layer].append(rect)
    for key in grid.fixed[route.net]:
        for layer, rect in grid.resources[key].shapes:
            shapes[layer].append(rect)
    return shapes


def spacing_faults(grid, route):
    """Layers on which the net's own merged shapes leave a gap under the spacing rule."""
    table = spacing_table(grid.rules)
    shapes = net_shapes(grid, route)
    return [layer for layer in MERGING if shapes.get(layer) and gaps(shapes[layer], table[(layer, layer)])]


def route_cell(layout, terminals, rules, signal_ports, iterations=40):
    grid = RoutingGrid(rules, layout, terminals)
    add_pins(grid, signal_ports)
    nets = sorted(set(grid.terminals) | {"VGND", "VPWR"})
    nets = [n for n in nets if any(t[0] != "pin" for t in grid.terminals.get(n, [])) or n in signal_ports]
    router = Router(grid, nets, iterations, rules.pin_grid.min_points)
    router.run()
    for net in sorted(router.routes):
        for key in order(router.routes[net].resources):
            resource = grid.resources[key]
            if resource.virtual:
                continue
            for layer, rect in resource.shapes:
                layout.add("licon" if layer == "pcon" else layer, rect, net)
    return router


def _runs(rows):
    groups = []
    for row in rows:
        if groups and row == groups[-1][-1] + 1:
            groups[-1].append(row)
        else:
            groups.append([row])
    text = ", ".join(f"{g[0]}-{g[-1]}" if len(g) > 1 else f"{g[0]}" for g in groups)
    return ("rows " if len(rows) > 1 else "row ") + text


def _heights(grid, side):
    values = sorted({grid.heights[key] for key in grid.heights if key[1] == side})
    return "y = " + ", ".join(f"{y:g}" for y in values)


def report(router):
    if isinstance(router, Segments):
        lines = [f"  trunk {trunk.net} on track {trunk.row}, x = {half_x(router.routers[0].grid.rules, trunk.first):.2f}"
                 f"-{half_x(router.routers[0].grid.rules, trunk.last):.2f}" for trunk in router.trunks]
        parts = [f"segment {index}\n{report(each)}" for index, each in enumerate(router.routers)]
        return "\n".join(lines + parts)
    grid = router.grid
    routed = sum(1 for net in router.nets if net in router.routes and not router.missed(net))
    lines = [f"cell {grid.layout.name}: {grid.columns // 2} sites, channel rows {list(grid.channel_rows)}, "
             f"poly contact heights n {_heights(grid, 'n')}, p {_heights(grid, 'p')}"]
    for row in reversed(range(1, grid.rows - 1)):
        spans = []
        for kind, layer, reach in (("li1s", "li1", 1), ("met1h", "met1", 1)):
            segments = defaultdict(list)
            for net, route in router.routes.items():
                for key in route.resources:
                    if key[0] == kind and key[2] == row:
                        segments[net].append(key[1])
            for net, columns in sorted(segments.items()):
                spans.append(f"{layer} {net} {grid.x(min(columns)):.2f}-{grid.x(max(columns) + reach):.2f}")
        marker = " channel" if row in grid.channel_rows else ""
        lines.append(f"  track {row} y={grid.y(row):.3f}{marker}: " + ("; ".join(spans) if spans else "free"))
    for side in SIDES:
        spans = []
        for net, route in sorted(router.routes.items()):
            columns = sorted(k[1] for k in route.resources if k[0] == "polyh" and k[2] == side)
            if columns:
                spans.append(f"{net} {grid.x(columns[0]):.2f}-{grid.x(columns[-1] + 2):.2f}")
        if spans:
            lines.append(f"  poly {side}: " + "; ".join(spans))
    for column in grid.odd_columns():
        runs = []
        for net, route in sorted(router.routes.items()):
            rows = sorted(k[2] for k in route.resources if k[0] == "li1" and k[1] == column)
            if rows:
                runs.append(f"{net} {_runs(rows)}")
        lines.append(f"  column x={grid.x(column):.2f} li1: " + ("; ".join(runs) if runs else "free"))
    for net in sorted(router.routes):
        route = router.routes[net]
        contacts = sorted("({:.2f},{:g})".format(*grid.contact_point(k)) for k in route.resources
                          if k[0] in CONTACTS)
        vias = sum(1 for k in route.resources if k[0] == "mcon")
        points = access_points(grid, router.routes, net)
        text = f"  net {net}: {route.phase}"
        if contacts:
            text += ", poly contacts " + " ".join(contacts)
        if vias:
            text += f", {vias} mcon"
        if any(t[0] == "pin" for t in grid.terminals.get(net, [])):
            text += f", {len(points)} pin access points held"
        lines.append(text)
    lines.append(f"  routed {routed} of {len(router.nets)} nets")
    if router.misses:
        lines.append("  miss list: " + "; ".join(f"{net} ({why})" for net, why in router.misses))
    else:
        lines.append("  miss list: none")
    return "\n".join(lines)


# segments

def _key_columns(key):
    kind = key[0]
    if kind in ("li1s", "met1h"):
        return key[1], key[1] + 1
    if kind == "head":
        return key[1], key[1] + key[2]
    if kind in ("hpad", "hcon"):
        return key[1], key[3]
    if kind == "polyh":
        return key[1], key[1] + 2
    if len(key) > 1 and isinstance(key[1], int) and kind not in ("fixed", "strip", "link"):
        return key[1], key[1]
    return None


@dataclass
class Trunk:
    net: str
    row: int
    first: int
    last: int


@dataclass
class Segments:
    """The routers of a cell routed one segment at a time, with the met1 trunks that join them."""
    routers: list
    trunks: list
    pins: dict

    @property
    def misses(self):
        return [miss for router in self.routers for miss in router.misses]

    @property
    def attempts(self):
        return max(router.attempts for router in self.routers)

    def pin_router(self, net):
        return self.routers[self.pins[net]] if net in self.pins else None


def segment_of(column, windows, name):
    # a column on the edge of two windows goes with the left one
    for index, (low, high) in enumerate(windows):
        if low <= column <= high:
            return index
    raise ValueError(f"{name}: column {column} lies in no segment")


def trunk_plan(terminals, windows, rows, rules, name):
    """One trunk for each net whose terminals lie in more than one segment, on the met1 row the recipe gives
    it: from the net's nearest terminal in each end segment, whole over the segments between."""
    places = defaultdict(lambda: defaultdict(list))
    for terminal in terminals:
        places[terminal.net][segment_of(terminal.column, windows, name)].append(terminal.column)
    trunks = []
    for net, found in sorted(places.items()):
        if net in RAILS or len(found) < 2:
            continue
        if net not in rows:
            raise ValueError(f"{name}: net {net} joins segments {sorted(found)} but the recipe gives it no trunk row")
        first, last = min(found), max(found)
        start = max(found[first])
        end = min(found[last])
        trunks.append(Trunk(net, rows[net], start, end))
    for net in rows:
        if net not in {trunk.net for trunk in trunks}:
            raise ValueError(f"{name}: the recipe gives {net} a trunk row, but it joins no two segments")
    top = rules.tracks.met1_count - 1
    for trunk in trunks:
        if not 0 < trunk.row < top:
            raise ValueError(f"{name}: trunk row {trunk.row} of {trunk.net} is no inner met1 track")
    for one, other in itertools.combinations(trunks, 2):
        if one.row == other.row and one.first <= other.last + 2 and other.first <= one.last + 2:
            raise ValueError(f"{name}: trunks of {one.net} and {other.net} share met1 row {one.row}")
    return trunks


def route_segments(layout, terminals, rules, signal_ports, windows, rows, iterations=40):
    """Routes each segment of the columns in windows on its own, left to right, with the shapes of those
    before it drawn; nets that join segments run on met1 trunks drawn first."""
    trunks = trunk_plan(terminals, windows, rows, rules, layout.name)
    width = rules.drc.met1_width
    for trunk in trunks:
        y = track_y(rules, trunk.row)
        layout.add("met1", Rect(half_x(rules, trunk.first) - width / 2, y - width / 2,
                                half_x(rules, trunk.last) + width / 2, y + width / 2), trunk.net)
    routers, pins = [], {}
    for index, (low, high) in enumerate(windows):
        inside = [t for t in terminals if segment_of(t.column, windows, layout.name) == index]
        grid = RoutingGrid(rules, layout, inside)
        for key, resource in grid.resources.items():
            columns = _key_columns(key)
            if columns is not None and not (low <= min(columns) and max(columns) <= high):
                resource.blocked = True
        for trunk in trunks:
            # the segment to the left has drawn the trunk's node on the shared edge column; a node of this
            # segment's own there would sit beside that metal with no bridge it could take, so the trunk starts
            # one column in and the edge between joins the two
            start = low + 1 if index and trunk.first <= low else trunk.first
            end = min(trunk.last, high)
            if start > end or trunk.net not in {t.net for t in inside}:
                continue
            # the edges go with the nodes, so the trunk joins a route as one piece of metal
            nodes = tuple(("met1", column, trunk.row) for column in range(start, end + 1))
            joined = start - 1 if start == low + 1 and index else start
            edges = tuple(("met1h", column, trunk.row) for column in range(joined, end))
            grid.terminals[trunk.net].append(("trunk", "", start, nodes + edges))
        own = [net for net in signal_ports if net not in pins and any(t.net == net for t in inside)]
        for net in own:
            pins[net] = index
        add_pins(grid, own)
        nets = sorted({t.net for t in inside} | {"VGND", "VPWR"})
        nets = [n for n in nets if any(t[0] != "pin" for t in grid.terminals.get(n, [])) or n in own]
        router = Router(grid, nets, iterations, rules.pin_grid.min_points)
        router.run()
        for net in sorted(router.routes):
            for key in order(router.routes[net].resources):
                resource = grid.resources[key]
                if resource.virtual:
                    continue
                for layer, rect in resource.shapes:
                    layout.add("licon" if layer == "pcon" else layer, rect, net)
        routers.append(router)
    return Segments(routers, trunks, pins)
