import heapq
import itertools
from collections import defaultdict
from dataclasses import dataclass, field

from .devices import DiffTerminal, GateTerminal, half_x
from .geometry import Rect, box
from .rules import track_y

RAILS = {"VGND": 0, "VPWR": -1}
METAL1 = ("met1", "met1h", "met1v", "mcon")

# spacing between shapes of different nets, by layer pair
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
    owner: str = None
    blocked: bool = False
    virtual: bool = False


@dataclass
class Route:
    net: str
    resources: set
    phase: str


class RoutingGrid:
    def __init__(self, rules, layout, terminals, channel_rows=None):
        self.rules = rules
        self.layout = layout
        self.columns = int(round(layout.width / (rules.columns.gate_pitch / 2)))
        self.rows = rules.tracks.met1_count
        self.channel_rows = tuple(channel_rows or rules.tracks.channel_rows)
        self.resources = {}
        self.adjacent = defaultdict(list)
        self.terminals = defaultdict(list)
        self.rail_nodes = {}
        self._build()
        self._attach(terminals)
        self._conflicts()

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
        for column in self.odd_columns():
            x = self.x(column)
            for row in range(self.rows):
                y = self.y(row)
                if row == 0:
                    shape = Rect(x - li1 / 2, 0.0, x + li1 / 2, y + li1 / 2)
                elif row == top:
                    shape = Rect(x - li1 / 2, y - li1 / 2, x + li1 / 2, height)
                else:
                    shape = box(x, y, li1)
                self._add(("li1", column, row), [("li1", shape)], 1.0)
                if 0 < row < top:
                    self._add(("met1", column, row), [("met1", box(x, y, met1))], 1.0)
                    pad = box(x, y, drc.mcon_size + 2 * drc.met1_mcon_enclosure_end,
                              drc.mcon_size + 2 * drc.met1_mcon_enclosure)
                    self._add(("mcon", column, row),
                              [("mcon", box(x, y, drc.mcon_size)), ("met1", pad), ("li1", box(x, y, li1))],
                              2.0, (("li1", column, row), ("met1", column, row)))
                    # a pin access point holds the room of an mcon and its met1 pad for the block router
                    self._add(("acc", column, row), [], 0.0)
                    access = self._add(("access", column, row), [("met1", pad), ("li1", box(x, y, li1))], 0.2,
                                       (("li1", column, row), ("acc", column, row)))
                    access.virtual = True
            for row in range(self.rows - 1):
                a, b = self.y(row), self.y(row + 1)
                shape = Rect(x - li1 / 2, a, x + li1 / 2, b)
                self._add(("li1v", column, row), [("li1", shape)], 1.0,
                          (("li1", column, row), ("li1", column, row + 1)))
                if 0 < row < top - 1:
                    self._add(("met1v", column, row), [("met1", Rect(x - met1 / 2, a, x + met1 / 2, b))], 4.0,
                              (("met1", column, row), ("met1", column, row + 1)))
            if column + 2 < self.columns:
                x2 = self.x(column + 2)
                for row in range(1, top):
                    y = self.y(row)
                    cost = 1.0 if row in self.channel_rows else 3.0
                    self._add(("li1h", column, row), [("li1", Rect(x, y - li1 / 2, x2, y + li1 / 2))], cost,
                              (("li1", column, row), ("li1", column + 2, row)))
                    self._add(("met1h", column, row), [("met1", Rect(x, y - met1 / 2, x2, y + met1 / 2))], 1.5,
                              (("met1", column, row), ("met1", column + 2, row)))
        self._build_poly()

    def _build_poly(self):
        drc = self.rules.drc
        width = drc.poly_width
        pad_x = drc.licon_size / 2 + drc.licon_poly_enclosure
        pad_y = drc.licon_size / 2 + drc.licon_poly_enclosure_end
        rows = self.channel_rows
        for column in self.even_columns():
            x = self.x(column)
            for row in rows:
                self._add(("poly", column, row), [("poly", box(x, self.y(row), width))], 0.5)
            for a, b in zip(rows, rows[1:]):
                self._add(("polyv", column, a), [("poly", Rect(x - width / 2, self.y(a), x + width / 2, self.y(b)))],
                          1.0, (("poly", column, a), ("poly", column, b)))
            for side in (-1, 1):
                head = column + side
                xh = self.x(head)
                for row in rows:
                    y = self.y(row)
                    pad = Rect(min(x, xh - pad_x), y - pad_y, max(x, xh + pad_x), y + pad_y)
                    self._add(("head", column, side, row), [("poly", pad)], 1.5,
                              (("poly", column, row), ("pad", head, row)))
        for column in self.odd_columns():
            x = self.x(column)
            for row in rows:
                y = self.y(row)
                self._add(("pad", column, row), [], 0.0)
                # li1 over a poly contact takes its long enclosure across or along the column
                wide = box(x, y, drc.licon_size + 2 * drc.li1_licon_enclosure_end, drc.li1_width)
                tall = box(x, y, drc.li1_width, drc.licon_size + 2 * drc.li1_licon_enclosure_end)
                for variant, li_pad, cost in (("pcon", wide, 2.0), ("pconv", tall, 2.2)):
                    self._add((variant, column, row), [("pcon", box(x, y, drc.licon_size)), ("li1", li_pad)], cost,
                              (("pad", column, row), ("li1", column, row)))

    def _attach(self, terminals):
        drc = self.rules.drc
        for index, terminal in enumerate(terminals):
            if isinstance(terminal, DiffTerminal):
                nodes = []
                for row in range(1, self.rows - 1):
                    y = self.y(row)
                    if terminal.li1.y0 - 1e-9 <= y <= terminal.li1.y1 + 1e-9:
                        nodes.append(("li1", terminal.column, row))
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
                row = self.channel_rows[0] if terminal.kind == "n" else self.channel_rows[-1]
                x = self.x(terminal.column)
                y = self.y(row)
                if terminal.kind == "n":
                    stub = Rect(x - drc.poly_width / 2, terminal.poly.y1, x + drc.poly_width / 2, y + drc.poly_width / 2)
                else:
                    stub = Rect(x - drc.poly_width / 2, y - drc.poly_width / 2, x + drc.poly_width / 2, terminal.poly.y0)
                self._add(("stub", terminal.column, terminal.kind), [("poly", stub)], 0.5,
                          (key, ("poly", terminal.column, row)))
                self.terminals[terminal.net].append(("gate", terminal.kind, terminal.column, (key,)))
        for net, row in (("VGND", 0), ("VPWR", self.rows - 1)):
            nodes = tuple(("li1", column, row) for column in self.odd_columns())
            self.terminals.setdefault(net, [])
            self.rail_nodes[net] = nodes
            for node in nodes:
                self.resources[node].owner = net

    def _fixed(self):
        fixed = []
        for layer in ("li1", "met1", "poly", "licon"):
            for rect, net in self.layout.shapes.get(layer, []):
                fixed.append((layer, rect, net))
        edge = self.rules.bands.implant_edge
        for rect, _ in self.layout.shapes.get("diff", []):
            fixed.append(("diff", rect, None))
            fixed.append(("ndiff" if rect.y1 < edge else "pdiff", rect, None))
        for rect, net in self.layout.shapes.get("tap", []):
            fixed.append(("diff", rect, None))
        return fixed

    def _conflicts(self):
        table = spacing_table(self.rules)
        rules = {}
        for (a, b), value in table.items():
            rules[(a, b)] = value
            rules[(b, a)] = value
        limit = max(table.values())
        items = [(key, layer, rect) for key, r in self.resources.items() for layer, rect in r.shapes]
        fixed = self._fixed()
        terminal_nodes = {}
        for net, terminals in self.terminals.items():
            for terminal in terminals:
                for node in terminal[3]:
                    terminal_nodes[node] = net
        for key, net in terminal_nodes.items():
            self.resources[key].owner = net
        # fixed shapes reserve or block resources
        for key, layer, rect in items:
            resource = self.resources[key]
            for fixed_layer, fixed_rect, net in fixed:
                space = rules.get((layer, fixed_layer))
                if space is None or rect.gap(fixed_rect) >= space - 1e-9:
                    continue
                if net is None:
                    resource.blocked = True
                elif resource.owner is None:
                    resource.owner = net
                elif resource.owner != net:
                    resource.blocked = True
        # shapes must keep half a spacing from the cell sides, where a neighbour may stand
        for key, layer, rect in items:
            space = rules.get((layer, layer))
            if layer in ("li1", "met1", "poly") and space is not None:
                if rect.x0 < space / 2 - 1e-9 or rect.x1 > self.layout.width - space / 2 + 1e-9:
                    self.resources[key].blocked = True
        # resource pairs
        buckets = defaultdict(list)
        for item in items:
            rect = item[2]
            for cell in range(int((rect.x0 - limit) // 0.5), int((rect.x1 + limit) // 0.5) + 1):
                buckets[cell].append(item)
        for bucket in buckets.values():
            for (ka, la, ra), (kb, lb, rb) in itertools.combinations(bucket, 2):
                if ka == kb:
                    continue
                space = rules.get((la, lb))
                if space is None:
                    continue
                if ra.gap(rb) < space - 1e-9 or (ra.overlaps(rb) and la == lb):
                    self.resources[ka].conflicts.add(kb)
                    self.resources[kb].conflicts.add(ka)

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
        self.misses = []
        self.log = []

    def terminal_sets(self, net):
        # (order, nodes): devices left to right, then rails and pins
        sets = [(t[2] if t[0] != "pin" else 10 ** 6, frozenset(t[3])) for t in self.grid.terminals.get(net, [])]
        if net in RAILS:
            sets.append((10 ** 5, frozenset(self.grid.rail_nodes[net])))
        return sets

    def _users(self, exclude):
        users = defaultdict(set)
        for net, route in self.routes.items():
            if net == exclude:
                continue
            for key in route.resources:
                users[key].add(net)
        return users

    def _conflict_count(self, key, users):
        resource = self.grid.resources[key]
        count = len(users.get(key, ()))
        for other in resource.conflicts:
            count += len(users.get(other, ()))
        return count

    def _covers_own_access(self, key, tree):
        # a net's own met1 over its pin access point hides the pin as much as a foreign one
        resource = self.grid.resources[key]
        if key[0] == "access":
            return any(other in tree and other[0] in METAL1 for other in resource.conflicts)
        if key[0] in METAL1:
            return any(other in tree and other[0] == "access" for other in resource.conflicts)
        return False

    def _path(self, net, tree, targets, allowed, users, pressure, hard):
        # multi-source dijkstra over nodes and edges
        grid = self.grid
        best = {}
        heap = []
        counter = itertools.count()
        for node in tree:
            best[node] = 0.0
            heapq.heappush(heap, (0.0, next(counter), node))
        came = {}
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > best.get(node, float("inf")) + 1e-12:
                continue
            if node in targets and node not in tree:
                path = []
                while node not in tree:
                    edge, previous = came[node]
                    path.extend((node, edge))
                    node = previous
                return path
            for edge in grid.adjacent.get(node, ()):
                if not allowed(edge) or not grid.usable(edge, net):
                    continue
                resource = grid.resources[edge]
                other = resource.ends[0] if resource.ends[1] == node else resource.ends[1]
                if not grid.usable(other, net):
                    continue
                if self._covers_own_access(edge, tree):
                    continue
                step = 0.0
                for key in (edge, other):
                    if key in tree:
                        continue
                    used = self._conflict_count(key, users)
                    if used and hard:
                        step = None
                        break
                    base = grid.resources[key].cost
                    step += base * (1.0 + self.history[key]) * (1.0 + pressure * used)
                if step is None:
                    continue
                total = cost + step
                if total < best.get(other, float("inf")) - 1e-12:
                    best[other] = total
                    came[other] = (edge, node)
                    heapq.heappush(heap, (total, next(counter), other))
        return None

    def route_net(self, net, options, pressure, hard):
        # options: edge filters tried in turn for each connection to the tree
        ordered = sorted(self.terminal_sets(net), key=lambda item: item[0])
        pins = [nodes for order, nodes in ordered if order >= 10 ** 6]
        # rail sets list alternatives, a device terminal is one piece of metal
        sets = [(nodes, order < 10 ** 5) for order, nodes in ordered if order < 10 ** 6]
        if len(sets) + (1 if pins else 0) < 2:
            return Route(net, set(), "none")
        if not sets:
            return None
        users = self._users(net)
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
                path = self._path(net, tree, pending[0][0], allowed, users, pressure, hard)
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
                    path = self._path(net, tree, free, allowed, users, pressure, hard)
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
            return (net not in RAILS, min(columns, default=0), max(columns, default=0))

        vertical = {"li1v", "mcon", "polyv", "stub", "head", "pcon", "pconv", "link", "access"}
        tracks = [(layer, row) for row in rows for layer in ("li1h", "met1h")
                  if layer == "met1h" or row in grid.channel_rows]

        def on(chosen):
            return lambda edge: edge[0] in vertical or (edge[0], edge[2]) in chosen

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
        for iteration in range(self.iterations):
            for net in nets:
                self.routes.pop(net, None)
                route = self.route_net(net, [lambda e: True], pressure, False)
                if route is not None:
                    route.phase = "maze"
                    self.routes[net] = route
            overused = self.overused()
            self.log.append((iteration, len(overused)))
            if not overused and all(n in self.routes for n in nets):
                return True
            for key in overused:
                self.history[key] += 0.5
            pressure *= 1.6
        return False

    def overused(self):
        users = self._users(None)
        bad = set()
        for key, nets in users.items():
            if len(nets) > 1:
                bad.add(key)
            for other in self.grid.resources[key].conflicts:
                if users.get(other, set()) - nets:
                    bad.add(key)
        return bad

    def run(self):
        left = self.channel_phase()
        if left and not self.maze_phase(left):
            channel = [n for n, r in self.routes.items() if r.phase == "channel"]
            self.history.clear()
            if not self.maze_phase(left + channel):
                self._drop_conflicts()
        for net in self.nets:
            if net not in self.routes:
                self.misses.append((net, "no path"))
        return self.routes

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
    for key in sorted(route.resources):
        if key[0] != "access":
            continue
        if grid.resources[key].conflicts & met1 or ("mcon", key[1], key[2]) in met1:
            continue
        points.append(("li1", key[1], key[2]))
    return points


def route_cell(layout, terminals, rules, signal_ports, iterations=40):
    grid = RoutingGrid(rules, layout, terminals)
    add_pins(grid, signal_ports)
    nets = sorted(set(grid.terminals) | {"VGND", "VPWR"})
    nets = [n for n in nets if any(t[0] != "pin" for t in grid.terminals.get(n, [])) or n in signal_ports]
    router = Router(grid, nets, iterations, rules.pin_grid.min_points)
    router.run()
    for net in signal_ports:
        if net in router.routes and len(access_points(grid, router.routes, net)) < rules.pin_grid.min_points:
            router.misses.append((net, f"fewer than {rules.pin_grid.min_points} free pin access points"))
    for net, route in router.routes.items():
        for key in route.resources:
            resource = grid.resources[key]
            if resource.virtual:
                continue
            for layer, rect in resource.shapes:
                layout.add("licon" if layer == "pcon" else layer, rect, net)
    return router


def report(router):
    grid = router.grid
    lines = [f"cell {grid.layout.name}: {grid.columns // 2} sites, channel rows {list(grid.channel_rows)}"]
    for row in reversed(range(1, grid.rows - 1)):
        spans = []
        for kind, layer in (("li1h", "li1"), ("met1h", "met1")):
            segments = defaultdict(list)
            for net, route in router.routes.items():
                for key in route.resources:
                    if key[0] == kind and key[2] == row:
                        segments[net].append(key[1])
            for net, columns in sorted(segments.items()):
                spans.append(f"{layer} {net} {grid.x(min(columns)):.2f}-{grid.x(max(columns) + 2):.2f}")
        marker = " channel" if row in grid.channel_rows else ""
        lines.append(f"  track {row} y={grid.y(row):.3f}{marker}: " + ("; ".join(spans) if spans else "free"))
    for column in grid.odd_columns():
        runs = []
        for net, route in sorted(router.routes.items()):
            rows = sorted(k[2] for k in route.resources if k[0] == "li1" and k[1] == column)
            if rows:
                runs.append(f"{net} rows {rows[0]}-{rows[-1]}" if len(rows) > 1 else f"{net} row {rows[0]}")
        lines.append(f"  column x={grid.x(column):.2f} li1: " + ("; ".join(runs) if runs else "free"))
    for net in sorted(router.routes):
        route = router.routes[net]
        contacts = sorted(f"({grid.x(k[1]):.2f},{grid.y(k[2]):.3f})" for k in route.resources
                          if k[0] in ("pcon", "pconv"))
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
    if router.misses:
        lines.append("  miss list: " + "; ".join(f"{net} ({why})" for net, why in router.misses))
    else:
        lines.append("  miss list: none")
    return "\n".join(lines)
