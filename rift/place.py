import math
from dataclasses import dataclass, field

from .rules import snap


class PlacementError(ValueError):
    pass


@dataclass
class Finger:
    device: str
    index: int
    kind: str
    w: float
    l: float
    gate_net: str
    left: str = ""
    right: str = ""
    gate: int = 0


@dataclass
class Contact:
    column: int
    net: str
    end: int = 0
    drawn: bool = True


@dataclass
class Island:
    kind: str
    fingers: list = field(default_factory=list)
    contacts: list = field(default_factory=list)


@dataclass
class Placement:
    cell: str
    sites: int
    islands: list
    fingers: list

    def row(self, kind):
        return [island for island in self.islands if island.kind == kind]


def fold(device, rules):
    low, high = rules.devices.nfet_finger if device.kind == "n" else rules.devices.pfet_finger
    count = max(1, math.ceil(round(device.w / high, 9)))
    width = device.w / count
    if abs(snap(width, rules.grid) - width) > 1e-9:
        raise PlacementError(f"device {device.name}: w={device.w:g} does not split into {count} "
                             f"fingers on the {rules.grid:g} um grid")
    if width < low - 1e-9:
        raise PlacementError(f"device {device.name}: w={device.w:g} folds into {count} fingers of "
                             f"{width:g}, under the {low:g} um finger minimum")
    width = snap(width, rules.grid)
    return [Finger(device.name, i, device.kind, width, device.l, device.gate) for i in range(count)]


def _orient(sequence, nets):
    # pick source and drain sides so neighbours share diffusion where they can
    best = None
    for first_flip in (False, True):
        breaks = 0
        sides = []
        previous = None
        for position, finger in enumerate(sequence):
            drain, source = nets[finger.device]
            flip_options = (False, True)
            if position == 0:
                flip_options = (first_flip,)
            elif finger.index > 0 and sequence[position - 1].device == finger.device:
                flip_options = (not sides[-1][2],)
            chosen = None
            for flip in flip_options:
                left, right = (source, drain) if flip else (drain, source)
                if previous is None or left == previous:
                    chosen = (left, right, flip)
                    break
            if chosen is None:
                flip = flip_options[0]
                if len(flip_options) > 1 and position + 1 < len(sequence):
                    upcoming = nets[sequence[position + 1].device]
                    for option in flip_options:
                        right = drain if option else source
                        if right in upcoming:
                            flip = option
                            break
                left, right = (source, drain) if flip else (drain, source)
                chosen = (left, right, flip)
                breaks += 1
            sides.append(chosen)
            previous = chosen[1]
        if best is None or breaks < best[0]:
            best = (breaks, sides)
    return best[1]


def place(netlist, recipe, rules):
    devices = {d.name: d for d in netlist.devices}
    rows = recipe.get("rows", {})
    if set(rows) - {"n", "p"}:
        raise PlacementError(f"{netlist.name}: recipe rows must be 'n' and 'p'")
    fingers_by_device = {name: fold(device, rules) for name, device in devices.items()}
    placed = set()
    islands = []
    fingers = []
    last_gate = 0
    for kind in ("n", "p"):
        tokens = rows.get(kind, "").split()
        gate = 0
        segment = []
        segments = []
        for token in tokens:
            if token == ".":
                gate += 1
                if segment:
                    segments.append(segment)
                    segment = []
                continue
            if token not in devices:
                raise PlacementError(f"{netlist.name}: recipe names {token}, which is not in the schematic")
            if devices[token].kind != kind:
                raise PlacementError(f"{netlist.name}: {token} is not a {kind}fet but sits in the {kind} row")
            if token in placed:
                raise PlacementError(f"{netlist.name}: recipe places {token} twice")
            placed.add(token)
            for finger in fingers_by_device[token]:
                gate += 1
                finger.gate = gate
                segment.append(finger)
        if segment:
            segments.append(segment)
        for segment in segments:
            nets = {f.device: (devices[f.device].drain, devices[f.device].source) for f in segment}
            sides = _orient(segment, nets)
            island = Island(kind)
            for finger, (left, right, _) in zip(segment, sides):
                finger.left, finger.right = left, right
                if island.fingers and (island.fingers[-1].right != left
                                       or island.fingers[-1].gate + 1 != finger.gate):
                    islands.append(island)
                    island = Island(kind)
                island.fingers.append(finger)
            islands.append(island)
        fingers.extend(f for s in segments for f in s)
        last_gate = max(last_gate, gate)
    missing = set(devices) - placed
    if missing:
        raise PlacementError(f"{netlist.name}: recipe leaves out {', '.join(sorted(missing))}")
    _shift_breaks(islands, netlist.name)
    for island in islands:
        first = island.fingers[0]
        island.contacts.append(Contact(first.gate - 1, first.left, end=+1))
        for finger in island.fingers:
            island.contacts.append(Contact(finger.gate, finger.right))
        island.contacts[-1].end = -1
    _drop_inner_contacts(islands, netlist)
    sites = max([last_gate + 1] + [c.column + 1 for i in islands for c in i.contacts])
    sites = max(sites, int(recipe.get("sites", 0)))
    return Placement(netlist.name, sites, islands, fingers)


def _shift_breaks(islands, cell):
    # two islands of one row may not share a contact column
    for kind in ("n", "p"):
        row = sorted((i for i in islands if i.kind == kind), key=lambda i: i.fingers[0].gate)
        for before, after in zip(row, row[1:]):
            if after.fingers[0].gate - before.fingers[-1].gate < 2:
                raise PlacementError(
                    f"{cell}: {before.fingers[-1].device} and {after.fingers[0].device} share no net "
                    f"in the {kind} row; put a '.' between them in the recipe")


def _drop_inner_contacts(islands, netlist):
    # a series node that nothing else touches needs no contact, which frees its li1 column
    ports = set(netlist.ports)
    gates = {device.gate for device in netlist.devices}
    uses = {}
    for island in islands:
        for contact in island.contacts:
            uses[contact.net] = uses.get(contact.net, 0) + 1
    for island in islands:
        for index in range(1, len(island.contacts) - 1):
            contact = island.contacts[index]
            left, right = island.fingers[index - 1], island.fingers[index]
            if (uses[contact.net] == 1 and contact.net not in ports and contact.net not in gates
                    and left.w == right.w):
                contact.drawn = False
