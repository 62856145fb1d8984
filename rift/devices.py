import math
from dataclasses import dataclass

from .geometry import Layout, Rect, box
from .rules import contact_space, pad_pitch, snap, track_y

SIDES = ("n", "p")


@dataclass
class DiffTerminal:
    net: str
    column: int
    kind: str
    li1: Rect


@dataclass
class GateTerminal:
    net: str
    column: int
    kind: str
    poly: Rect


def half_x(rules, column):
    return snap(column * rules.columns.gate_pitch / 2, rules.grid)


def contact_x(rules, contact):
    x = half_x(rules, 2 * contact.column + 1)
    return snap(x + contact.end * rules.columns.end_contact_shift, rules.grid)


def diff_band(rules, kind, width):
    if kind == "n":
        bottom = rules.bands.ndiff[0]
        return bottom, snap(bottom + width, rules.grid)
    top = rules.bands.pdiff[1]
    return snap(top - width, rules.grid), top


def template(rules, name, sites, poly_contacts=True):
    width = snap(sites * rules.site.width, rules.grid)
    height = rules.site.height
    layout = Layout(name, width, height)
    bands = rules.bands
    outline = Rect(0, 0, width, height)
    layout.add("boundary", outline)
    layout.add("standardc", outline)
    well_margin = max(0.0, (rules.drc.nwell_width - width) / 2)
    layout.add("nwell", Rect(-well_margin, bands.nwell[0], width + well_margin, bands.nwell[1]), "VPB")
    rails(layout, rules)
    return layout


def rails(layout, rules):
    width = layout.width
    for net, y in (("VGND", 0.0), ("VPWR", rules.site.height)):
        layout.add("met1", Rect(0, y - rules.rails.met1_width / 2, width, y + rules.rails.met1_width / 2), net)
        layout.add("li1", Rect(0, y - rules.rails.li1_width / 2, width, y + rules.rails.li1_width / 2), net)
        count = int(round(width / rules.rails.mcon_pitch))
        for index in range(count):
            x = snap(rules.rails.mcon_pitch / 2 + index * rules.rails.mcon_pitch, rules.grid)
            layout.add("mcon", box(x, y, rules.drc.mcon_size), net)


def implants(layout, rules):
    bands = rules.bands
    layout.add("nsdm", Rect(0, bands.nsdm_bottom, layout.width, bands.implant_edge))
    layout.add("psdm", Rect(0, bands.implant_edge, layout.width, bands.psdm_top))


def contact_licons(rules, low, high, enclosure):
    size = rules.drc.licon_size
    pitch = size + rules.drc.licon_space
    span = high - low - 2 * enclosure
    if span < size - 1e-9:
        return []
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(first + i * pitch, rules.grid) for i in range(count)]


def transistors(layout, placement, rules):
    drc = rules.drc
    terminals = []
    for island in placement.islands:
        kind = island.kind
        sides = {}
        for finger in island.fingers:
            sides.setdefault(finger.gate - 1, {})[+1] = finger.w
            sides.setdefault(finger.gate, {})[-1] = finger.w
        half_contact = drc.licon_size / 2 + drc.licon_diff_enclosure
        for contact in island.contacts:
            if not contact.drawn:
                continue
            x = contact_x(rules, contact)
            widths = sides[contact.column]
            low, high = diff_band(rules, kind, min(widths.values()))
            layout.add("diff", Rect(x - half_contact, low, x + half_contact, high))
            if len(widths) == 2 and widths[-1] != widths[+1]:
                # the wider finger's diffusion stops 0.25 um past its gate, which leaves 0.08 um
                # to the narrower finger's poly; contacts stay in the shared band
                wide = max(widths, key=widths.get)
                reach = drc.sd_extension + drc.poly_width / 2 - rules.columns.gate_pitch / 2
                tall = diff_band(rules, kind, widths[wide])
                if wide > 0:
                    layout.add("diff", Rect(x - reach, tall[0], x + half_contact, tall[1]))
                else:
                    layout.add("diff", Rect(x - half_contact, tall[0], x + reach, tall[1]))
            centres = contact_licons(rules, low, high, drc.licon_diff_enclosure_end)
            if not centres:
                raise ValueError(f"{placement.cell}: no room for a contact at column {contact.column}")
            for y in centres:
                layout.add("licon", box(x, y, drc.licon_size), contact.net)
            strip = Rect(x - drc.li1_width / 2, centres[0] - drc.licon_size / 2 - drc.li1_licon_enclosure_end,
                         x + drc.li1_width / 2, centres[-1] + drc.licon_size / 2 + drc.li1_licon_enclosure_end)
            layout.add("li1", strip, contact.net)
            terminals.append(DiffTerminal(contact.net, 2 * contact.column + 1, kind, strip))
        contacts = {c.column: c for c in island.contacts}
        for finger in island.fingers:
            low, high = diff_band(rules, kind, finger.w)
            left = contact_x(rules, contacts[finger.gate - 1])
            right = contact_x(rules, contacts[finger.gate])
            layout.add("diff", Rect(left, low, right, high))
            x = half_x(rules, 2 * finger.gate)
            poly = Rect(x - drc.poly_width / 2, low - drc.poly_endcap, x + drc.poly_width / 2, high + drc.poly_endcap)
            layout.add("poly", poly, finger.gate_net)
            terminals.append(GateTerminal(finger.gate_net, 2 * finger.gate, kind, poly))
    return terminals


def tap(layout, rules):
    drc = rules.drc
    bands = rules.bands
    width = layout.width
    height = rules.site.height
    implant = drc.implant_width
    layout.add("nsdm", Rect(0, bands.nsdm_bottom, width, -bands.nsdm_bottom))
    layout.add("psdm", Rect(0, -bands.nsdm_bottom, width, snap(bands.implant_edge - implant, rules.grid)))
    layout.add("nsdm", Rect(0, snap(bands.implant_edge + implant, rules.grid), width, snap(2 * height - bands.psdm_top, rules.grid)))
    layout.add("psdm", Rect(0, snap(2 * height - bands.psdm_top, rules.grid), width, bands.psdm_top))
    x = snap(width / 2, rules.grid)
    half = max(drc.licon_size / 2, width / 2 - bands.diff_to_side)
    regions = (
        ("VGND", -bands.nsdm_bottom + drc.implant_enclosure, bands.implant_edge - implant - drc.implant_enclosure, 0.0),
        ("VPWR", bands.implant_edge + implant + drc.implant_enclosure,
         2 * height - bands.psdm_top - drc.implant_enclosure, height),
    )
    for net, low, high, rail in regions:
        low, high = snap(low, rules.grid), snap(high, rules.grid)
        centres = contact_licons(rules, low, high, drc.licon_tap_enclosure_end)
        pitch = drc.licon_size + drc.licon_space
        extra = (high - low - 2 * drc.licon_tap_enclosure_end - drc.licon_size) - (len(centres) - 1) * pitch
        if net == "VGND":
            high = snap(high - extra, rules.grid)
        else:
            low = snap(low + extra, rules.grid)
        centres = contact_licons(rules, low, high, drc.licon_tap_enclosure_end)
        layout.add("tap", Rect(x - half, low, x + half, high), net)
        for y in centres:
            layout.add("licon", box(x, y, drc.licon_size), net)
        top = centres[-1] + drc.licon_size / 2 + drc.li1_licon_enclosure_end
        bottom = centres[0] - drc.licon_size / 2 - drc.li1_licon_enclosure_end
        if net == "VGND":
            strip = Rect(x - drc.li1_width / 2, rail, x + drc.li1_width / 2, snap(top, rules.grid))
        else:
            strip = Rect(x - drc.li1_width / 2, snap(bottom, rules.grid), x + drc.li1_width / 2, rail)
        layout.add("li1", strip, net)
    return layout


def channel_y(rules, row):
    return track_y(rules, row)


# poly contacts and npc

def diffusion(layout, rules):
    edge = rules.bands.implant_edge
    return [(rect, "n" if rect.y1 < edge else "p") for rect, _ in layout.shapes.get("diff", [])]


def contact_height(rules, shapes, x, side):
    """The height of a poly contact at x for the n or p gate, as near that row's diffusion as
    licon.14 and the p-side spacing allow against every diffusion shape drawn; None if none fits."""
    drc = rules.drc
    size = drc.licon_size
    reach = size / 2 + max(contact_space(rules, kind) for kind in SIDES)
    near = [(rect, contact_space(rules, kind)) for rect, kind in shapes
            if rect.x0 - reach < x < rect.x1 + reach]
    low, high = rules.bands.channel
    steps = int(round((high - low - size) / rules.grid))
    heights = [snap(low + size / 2 + step * rules.grid, rules.grid) for step in range(steps + 1)]
    if side == "p":
        heights.reverse()
    for y in heights:
        licon = box(x, y, size)
        if all(licon.gap(rect) >= space - 1e-9 for rect, space in near):
            return y
    return None


def gates(layout):
    result = []
    for poly, _ in layout.shapes.get("poly", []):
        for diff, _ in layout.shapes.get("diff", []):
            if poly.overlaps(diff):
                result.append(Rect(max(poly.x0, diff.x0), max(poly.y0, diff.y0),
                                   min(poly.x1, diff.x1), min(poly.y1, diff.y1)))
    return result


def diffusion_licons(layout):
    diffs = [rect for rect, _ in layout.shapes.get("diff", [])]
    return [rect for rect, _ in layout.shapes.get("licon", []) if any(rect.overlaps(d) for d in diffs)]


def npc_band(rules, layout):
    """One npc piece a gate column, reaching down and up as far as npc.4 (to gates) and licon.4 (to
    diffusion contacts) allow, so that it follows the contact heights; the end pieces reach the cell sides."""
    drc = rules.drc
    pitch = rules.columns.gate_pitch
    middle = sum(rules.bands.channel) / 2
    keep = [(rect, drc.npc_gate_space) for rect in gates(layout)]
    keep += [(rect, drc.npc_licon_space) for rect in diffusion_licons(layout)]
    count = int(round(layout.width / pitch))
    pieces = []
    for gate in range(1, count):
        x = snap(gate * pitch, rules.grid)
        x0 = 0.0 if gate == 1 else snap(x - pitch / 2, rules.grid)
        x1 = layout.width if gate == count - 1 else snap(x + pitch / 2, rules.grid)
        bottom, top = rules.bands.ndiff[0], rules.bands.pdiff[1]
        for rect, space in keep:
            apart = max(rect.x0 - x1, x0 - rect.x1, 0.0)
            if apart >= space - 1e-9:
                continue
            rise = math.sqrt(space * space - apart * apart)
            if rect.y1 < middle:
                bottom = max(bottom, rect.y1 + rise)
            else:
                top = min(top, rect.y0 - rise)
        bottom = math.ceil(round(bottom / rules.grid, 6)) * rules.grid
        top = math.floor(round(top / rules.grid, 6)) * rules.grid
        pieces.append(Rect(x0, snap(bottom, rules.grid), x1, snap(top, rules.grid)))
    return pieces


def unenclosed(rules, pieces, licons):
    """Poly contacts that the npc pieces do not enclose by npc_enclosure."""
    margin = rules.drc.npc_enclosure
    found = []
    for licon in licons:
        need = licon.grow(margin)
        under = [piece for piece in pieces if piece.x0 < need.x1 - 1e-9 and need.x0 < piece.x1 - 1e-9]
        covered = sum(min(piece.x1, need.x1) - max(piece.x0, need.x0) for piece in under)
        if (covered < need.width - 1e-9
                or any(piece.y0 > need.y0 + 1e-9 or piece.y1 < need.y1 - 1e-9 for piece in under)):
            found.append(licon)
    return found


def strip_end(rules, kind, width):
    """How far the li1 of a diffusion contact reaches towards the channel between fingers of one width."""
    drc = rules.drc
    low, high = diff_band(rules, kind, width)
    centres = contact_licons(rules, low, high, drc.licon_diff_enclosure_end)
    reach = drc.licon_size / 2 + drc.li1_licon_enclosure_end
    return centres[-1] + reach if kind == "n" else centres[0] - reach


def split_fingers(rules):
    """The widest nfet and pfet of a run of split columns that each take both contacts on their own
    column: pads long along the column, in poly and li1, beside the diffusion contacts' li1."""
    drc = rules.drc
    long = drc.licon_size + 2 * drc.li1_licon_enclosure_end
    aside = rules.columns.gate_pitch / 2 - drc.li1_width
    clear = math.sqrt(drc.li1_space ** 2 - aside ** 2)
    widest = {}
    for kind, (low, high) in (("n", rules.devices.nfet_finger), ("p", rules.devices.pfet_finger)):
        width = high
        while width >= low - 1e-9:
            bottom, top = diff_band(rules, kind, width)
            y = contact_height(rules, [(Rect(-1.0, bottom, 1.0, top), kind)], 0.0, kind)
            end = strip_end(rules, kind, width)
            if y is not None:
                gap = (y - long / 2) - end if kind == "n" else end - (y + long / 2)
                if gap >= clear - 1e-9:
                    widest[kind] = (width, y)
                    break
            width = snap(width - rules.grid, rules.grid)
        else:
            raise ValueError(f"no {kind}fet finger leaves room for a pad long along a split column")
    (nfet, low), (pfet, high) = widest["n"], widest["p"]
    if high - low < pad_pitch(rules, True) - 1e-9:
        raise ValueError(f"split column contacts at y = {low:g} and {high:g} um lie under "
                         f"{pad_pitch(rules, True):g} um apart")
    return nfet, pfet
