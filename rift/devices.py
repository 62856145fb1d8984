import math
from dataclasses import dataclass

from .geometry import Layout, Rect, box
from .rules import snap, track_y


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
