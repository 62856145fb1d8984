import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

KITS = ("sky130",)

NUMBER = "number"
POSITIVE = "positive"
PAIR = "pair"
LAYER = "layer"
INTS = "ints"
TEXT = "text"
COUNT = "count"

SCHEMA = {
    "kit": TEXT,
    "grid": NUMBER,
    "site": {"name": TEXT, "width": NUMBER, "height": NUMBER},
    "rails": {"met1_width": NUMBER, "li1_width": NUMBER, "mcon_pitch": NUMBER},
    "tracks": {"met1_offset": NUMBER, "met1_pitch": NUMBER, "met1_count": COUNT,
               "channel_rows": INTS},
    "pin_grid": {"x_offset": NUMBER, "x_pitch": NUMBER, "y_offset": NUMBER,
                 "y_pitch": NUMBER, "min_points": COUNT},
    "columns": {"gate_pitch": NUMBER, "end_contact_shift": NUMBER},
    "bands": {"ndiff": PAIR, "pdiff": PAIR, "channel": PAIR, "nwell": PAIR,
              "implant_edge": NUMBER, "nsdm_bottom": NUMBER, "psdm_top": NUMBER,
              "diff_to_side": NUMBER},
    "taps": {"distance": NUMBER, "spacing": NUMBER},
    "devices": {"nfet": TEXT, "pfet": TEXT, "length": NUMBER,
                "nfet_finger": PAIR, "pfet_finger": PAIR},
    "drc": {name: POSITIVE for name in (
        "diff_width diff_space poly_width poly_space poly_endcap poly_diff_space "
        "sd_extension licon_size licon_space licon_gate_space licon_diff_enclosure "
        "licon_diff_enclosure_end licon_tap_enclosure_end licon_poly_enclosure "
        "licon_poly_enclosure_end poly_licon_diff_space poly_licon_pdiff_space "
        "npc_enclosure npc_gate_space npc_licon_space li1_width li1_space li1_licon_enclosure_end li1_area mcon_size "
        "mcon_space met1_width met1_space met1_mcon_enclosure met1_mcon_enclosure_end "
        "met1_area nwell_width nwell_pdiff_enclosure nwell_ndiff_space nwell_ntap_enclosure "
        "implant_enclosure implant_width").split()},
    "layers": {name: LAYER for name in (
        "nwell nwell_label nwell_pin pwell_label pwell_pin diff tap poly licon npc li1 "
        "li1_label li1_pin mcon met1 met1_label met1_pin nsdm psdm standardc "
        "boundary").split()},
}

# plausible values for a sky130 standard cell in um, by section and then by rule; areas in um2
LENGTH = (0.01, 10.0)
OFFSET = (-10.0, 10.0)
AREA = (0.001, 10.0)
RANGES = {
    "grid": (0.001, 0.05),
    "site": (0.1, 10.0),
    "rails": LENGTH,
    "tracks": LENGTH,
    "pin_grid": LENGTH,
    "columns": LENGTH,
    "bands": (-10.0, 20.0),
    "taps": (1.0, 100.0),
    "devices": (0.1, 10.0),
    "drc": LENGTH,
    "tracks.met1_offset": OFFSET,
    "pin_grid.x_offset": OFFSET,
    "pin_grid.y_offset": OFFSET,
    "columns.end_contact_shift": OFFSET,
    "bands.diff_to_side": LENGTH,
    "drc.li1_area": AREA,
    "drc.met1_area": AREA,
}
AREAS = ("drc.li1_area", "drc.met1_area")

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "tech" / "rules.toml"


class RuleError(ValueError):
    pass


def _check(value, kind, where):
    def bad(expected):
        return RuleError(f"{where}: expected {expected}, got {value!r}")

    if kind == TEXT:
        if not isinstance(value, str) or not value:
            raise bad("a non-empty string")
        return value
    if kind == COUNT:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise bad("a whole number of at least 1")
        return value
    if kind in (NUMBER, POSITIVE):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise bad("a number")
        if kind == POSITIVE and value <= 0:
            raise bad("a positive number")
        return float(value)
    if kind == PAIR:
        if (not isinstance(value, list) or len(value) != 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                       for v in value)):
            raise bad("a list of two numbers")
        if not value[0] < value[1]:
            raise RuleError(f"{where} must be an increasing pair, got {value!r}")
        return tuple(float(v) for v in value)
    if kind == LAYER:
        if (not isinstance(value, list) or len(value) != 2
                or any(isinstance(v, bool) or not isinstance(v, int) or not 0 <= v < 65536 for v in value)):
            raise bad("a GDS layer and datatype")
        return tuple(value)
    if kind == INTS:
        if (not isinstance(value, list) or not value
                or any(isinstance(v, bool) or not isinstance(v, int) for v in value)):
            raise bad("a list of whole numbers")
        return tuple(value)
    raise AssertionError(kind)


def _walk(data, schema, where):
    if not isinstance(data, dict):
        raise RuleError(f"{where}: expected a table")
    out = {}
    for key, kind in schema.items():
        name = f"{where}.{key}" if where else key
        if key not in data:
            raise RuleError(f"missing key {name}")
        if isinstance(kind, dict):
            out[key] = _walk(data[key], kind, name)
        else:
            out[key] = _check(data[key], kind, name)
    for key in data:
        if key not in schema:
            name = f"{where}.{key}" if where else key
            raise RuleError(f"unknown key {name}")
    return SimpleNamespace(**out)


def parse(data, source="rules"):
    try:
        rules = _walk(data, SCHEMA, "")
    except RuleError as error:
        raise RuleError(f"{source}: {error}") from None
    if rules.kit not in KITS:
        raise RuleError(f"{source}: kit {rules.kit!r} is not supported (known: {', '.join(KITS)})")
    for name in ("nfet_finger", "pfet_finger"):
        low, high = getattr(rules.devices, name)
        if not 0 < low < high:
            raise RuleError(f"{source}: devices.{name} must be an increasing pair of widths")
    if rules.tracks.met1_count < 3:
        raise RuleError(f"{source}: tracks.met1_count needs the two rail tracks and one more")
    # a finger pair from zero is named as a bad pair above, before its range
    _check_ranges(rules, source)
    _check_poly_contacts(rules, source)
    return rules


def lengths(schema=SCHEMA, where=""):
    """The name and kind of every rule that holds a length or an area."""
    for key, kind in schema.items():
        name = f"{where}.{key}" if where else key
        if isinstance(kind, dict):
            yield from lengths(kind, name)
        elif kind in (NUMBER, POSITIVE, PAIR):
            yield name, kind


def limits(name):
    """The range of a length or area rule, and its unit."""
    low, high = RANGES.get(name) or RANGES[name.split(".")[0]]
    return low, high, "um2" if name in AREAS else "um"


def _check_ranges(rules, source):
    for name, kind in lengths():
        value = rules
        for key in name.split("."):
            value = getattr(value, key)
        low, high, unit = limits(name)
        values = value if kind == PAIR else (value,)
        if not all(low <= number <= high for number in values):
            shown = f"[{', '.join(f'{number:.12g}' for number in values)}]" if kind == PAIR else f"{value:.12g}"
            raise RuleError(f"{source}: {name} = {shown} lies outside {low:g} to {high:g} {unit}")


def contact_space(rules, kind):
    """Least distance from a poly contact to n or p diffusion."""
    drc = rules.drc
    return max(drc.poly_licon_diff_space, drc.poly_licon_pdiff_space) if kind == "p" else drc.poly_licon_diff_space


def full_heights(rules):
    """The poly contact heights of a gate column between fingers that fill their bands."""
    bands = rules.bands
    half = rules.drc.licon_size / 2
    return (snap(bands.ndiff[1] + contact_space(rules, "n") + half, rules.grid),
            snap(bands.pdiff[0] - contact_space(rules, "p") - half, rules.grid))


def pad_pitch(rules, along):
    """Least distance between the centres of the two contacts of one gate column; pads long along
    the column need more than pads long across it."""
    drc = rules.drc
    enclosure = drc.licon_poly_enclosure_end if along else drc.licon_poly_enclosure
    return snap(drc.licon_size + 2 * enclosure + drc.poly_space, rules.grid)


def _check_poly_contacts(rules, source):
    # a split column between full fingers still takes both contacts on its own column
    drc, bands = rules.drc, rules.bands
    tolerance = 1e-9
    low, high = full_heights(rules)
    need = pad_pitch(rules, False)
    if high - low < need - tolerance:
        raise RuleError(f"{source}: the poly contacts beside full fingers lie {high - low:g} um apart at "
                        f"y = {low:g} and {high:g} um, under the {need:g} um that two pads on one gate column need")
    half = drc.licon_size / 2
    for side, gap in (("n", low - half - bands.ndiff[1]), ("p", bands.pdiff[0] - high - half)):
        if gap - drc.npc_enclosure < drc.npc_gate_space - tolerance:
            raise RuleError(f"{source}: npc around the {side} contact beside a full finger cannot enclose it by "
                            f"{drc.npc_enclosure:g} um and keep {drc.npc_gate_space:g} um from the gate")


def load(path=None):
    path = Path(path) if path else DEFAULT_PATH
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read rule table {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not valid TOML ({error})") from None
    return parse(data, str(path))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def track_y(rules, index):
    return snap(rules.tracks.met1_offset + rules.tracks.met1_pitch * index)
