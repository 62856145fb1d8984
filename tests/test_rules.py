import math
import re

import pytest

from figures import close
from rift import rules as rule_table
from rift.rules import RuleError


def edit(data, path, value):
    *tables, key = path.split(".")
    for name in tables:
        data = data[name]
    if value is None:
        del data[key]
    else:
        data[key] = value


def test_real_table_loads(rules):
    assert rules.kit == "sky130"
    assert (rules.site.width, rules.site.height) == (0.48, 3.33)
    assert rules.devices.nfet_finger == (0.42, 0.65)
    assert rules.devices.pfet_finger == (0.42, 1.00)
    assert rule_table.track_y(rules, 8) == 3.145


@pytest.mark.parametrize("path", ["grid", "site.width", "devices.nfet_finger", "drc.li1_space"])
def test_missing_key_is_named(rule_data, path):
    edit(rule_data, path, None)
    with pytest.raises(RuleError, match=f"missing key {path}$"):
        rule_table.parse(rule_data)


@pytest.mark.parametrize("path, value", [
    ("site.width", "abc"),
    ("grid", math.inf),
    ("drc.li1_space", True),
    ("devices.nfet_finger", [0.42, "wide"]),
    ("devices.pfet_finger", [0.42, 0.7, 1.0]),
    ("tracks.met1_count", 9.5),
    ("tracks.met1_count", 0),
    ("tracks.channel_rows", []),
    ("tracks.channel_rows", [3, 4.5]),
    ("kit", ""),
    ("site", 3),
])
def test_garbled_value_is_named(rule_data, path, value):
    edit(rule_data, path, value)
    with pytest.raises(RuleError, match=rf"{path}: expected"):
        rule_table.parse(rule_data)


@pytest.mark.parametrize("path", ["colour", "bands.pwell"])
def test_unknown_key_fails(rule_data, path):
    edit(rule_data, path, 1.0)
    with pytest.raises(RuleError, match=f"unknown key {path}"):
        rule_table.parse(rule_data)


def test_other_kit_is_refused(rule_data):
    rule_data["kit"] = "nokit"
    with pytest.raises(RuleError, match="kit 'nokit' is not supported"):
        rule_table.parse(rule_data)


@pytest.mark.parametrize("name", ["nfet_finger", "pfet_finger"])
@pytest.mark.parametrize("pair", [[0.65, 0.42], [0.0, 0.65], [-0.42, 0.65]])
def test_bad_finger_pair_fails(rule_data, name, pair):
    rule_data["devices"][name] = pair
    with pytest.raises(RuleError, match=f"devices.{name} must be an increasing pair"):
        rule_table.parse(rule_data)


def test_equal_finger_pair_fails(rule_data):
    rule_data["devices"]["nfet_finger"] = [0.5, 0.5]
    with pytest.raises(RuleError, match="devices.nfet_finger"):
        rule_table.parse(rule_data)


def test_infinite_finger_maximum_fails(rule_data):
    rule_data["devices"]["nfet_finger"] = [0.42, math.inf]
    with pytest.raises(RuleError, match="devices.nfet_finger"):
        rule_table.parse(rule_data)


def test_met1_count_needs_three_tracks(rule_data):
    rule_data["tracks"]["met1_count"] = 3
    assert rule_table.parse(rule_data).tracks.met1_count == 3
    rule_data["tracks"]["met1_count"] = 2
    with pytest.raises(RuleError, match="tracks.met1_count"):
        rule_table.parse(rule_data)


def test_garbled_file_is_named(cases):
    path = cases / "gen_rules_garbled.toml"
    with pytest.raises(RuleError, match=re.escape(f"{path}: not valid TOML")):
        rule_table.load(path)


def test_missing_file_is_named(cases):
    path = cases / "gen_absent.toml"
    with pytest.raises(RuleError, match=re.escape(f"cannot read rule table {path}")):
        rule_table.load(path)


# poly contact heights beside full fingers, and npc around them

def test_real_heights_beside_full_fingers_sit_on_the_limits(rules):
    low, high = rule_table.full_heights(rules)
    assert (low, high) == (1.225, 1.71)
    # two pads long across the column fit with 5 nm to spare, and npc meets npc.4 exactly
    assert high - low == close(rule_table.pad_pitch(rules, False) + 0.005, abs=1e-9)
    drc = rules.drc
    assert low - drc.licon_size / 2 - drc.npc_enclosure - rules.bands.ndiff[1] == close(drc.npc_gate_space, abs=1e-9)


@pytest.mark.parametrize("edits", [
    {},
    {"bands.ndiff": [0.30, 0.955]},
    {"bands.pdiff": [2.025, 3.03]},
    {"bands.ndiff": [0.30, 0.96], "drc.poly_space": 0.205},
    {"drc.npc_enclosure": 0.095, "drc.npc_gate_space": 0.095},
], ids=["table", "ndiff top", "pdiff bottom", "smaller poly space", "npc enclosure for space"])
def test_heights_just_inside_the_limits_load(rule_data, edits):
    for path, value in edits.items():
        edit(rule_data, path, value)
    rules = rule_table.parse(rule_data)
    assert rule_table.full_heights(rules)[1] - rule_table.full_heights(rules)[0] >= 0.48 - 0.005 - 1e-9


@pytest.mark.parametrize("edits, message", [
    ({"bands.ndiff": [0.30, 0.96]}, "the poly contacts beside full fingers lie 0.475 um apart at y = 1.235 and "
                                    "1.71 um, under the 0.48 um that two pads on one gate column need"),
    ({"bands.pdiff": [2.02, 3.03]}, "the poly contacts beside full fingers lie 0.475 um apart at y = 1.225 and "
                                    "1.7 um, under the 0.48 um that two pads on one gate column need"),
    ({"drc.licon_poly_enclosure": 0.055}, "the poly contacts beside full fingers lie 0.485 um apart at y = 1.225 "
                                          "and 1.71 um, under the 0.49 um that two pads on one gate column need"),
    ({"drc.npc_gate_space": 0.095}, "npc around the n contact beside a full finger cannot enclose it by 0.1 um "
                                    "and keep 0.095 um from the gate"),
    ({"drc.npc_enclosure": 0.105}, "npc around the n contact beside a full finger cannot enclose it by 0.105 um "
                                   "and keep 0.09 um from the gate"),
], ids=["ndiff top", "pdiff bottom", "wider pads", "npc to gate", "npc enclosure"])
def test_heights_just_past_a_limit_fail(rule_data, edits, message):
    for path, value in edits.items():
        edit(rule_data, path, value)
    with pytest.raises(RuleError, match=rf"^rules: {re.escape(message)}$"):
        rule_table.parse(rule_data)


@pytest.mark.parametrize("value", ["0.09", [0.09], True, -0.09, 0.0, math.nan])
@pytest.mark.parametrize("path", ["drc.npc_gate_space", "drc.npc_licon_space"])
def test_garbled_npc_spacing_fails(rule_data, path, value):
    edit(rule_data, path, value)
    with pytest.raises(RuleError, match=rf"{re.escape(path)}: expected a (positive )?number"):
        rule_table.parse(rule_data)


@pytest.mark.parametrize("path", ["drc.npc_gate_space", "drc.npc_licon_space"])
def test_missing_npc_spacing_fails(rule_data, path):
    edit(rule_data, path, None)
    with pytest.raises(RuleError, match=f"^rules: missing key {re.escape(path)}$"):
        rule_table.parse(rule_data)


@pytest.mark.parametrize("path", ["bands.poly_contacts", "bands.npc"])
def test_fixed_contact_heights_are_gone_from_the_table(rule_data, path):
    edit(rule_data, path, [1.225, 1.71])
    with pytest.raises(RuleError, match=f"unknown key {re.escape(path)}"):
        rule_table.parse(rule_data)


# ranges of the length rules

def test_met1_pitch_a_thousand_times_too_large_is_refused(tmp_path):
    text = rule_table.DEFAULT_PATH.read_text()
    assert text.count("met1_pitch = 0.37\n") == 1
    path = tmp_path / "rules.toml"
    path.write_text(text.replace("met1_pitch = 0.37\n", "met1_pitch = 0.37e3\n"))
    with pytest.raises(RuleError, match=rf"^{re.escape(f'{path}: tracks.met1_pitch = 370 lies outside 0.01 to 10 um')}$"):
        rule_table.load(path)


def test_every_length_rule_has_a_range_around_its_value(rules):
    names = [name for name, kind in rule_table.lengths()]
    assert {"grid", "tracks.met1_pitch", "bands.ndiff", "devices.length", "drc.met1_area"} <= set(names)
    assert "tracks.met1_count" not in names and "layers.met1" not in names
    for name in names:
        low, high, unit = rule_table.limits(name)
        assert unit == ("um2" if name.endswith("_area") else "um")
        value = rules
        for key in name.split("."):
            value = getattr(value, key)
        assert all(low < number < high for number in (value if isinstance(value, tuple) else (value,))), name


RANGE_CASES = [
    ("site.height", 0.1, 10),
    ("tracks.met1_pitch", 0.01, 10),
    ("pin_grid.x_offset", -10, 10),
    ("columns.end_contact_shift", -10, 10),
    ("bands.nsdm_bottom", -10, 20),
    ("bands.nwell", -10, 20),
    ("bands.diff_to_side", 0.01, 10),
    ("taps.distance", 1, 100),
    ("devices.length", 0.1, 10),
    ("devices.pfet_finger", 0.1, 10),
    ("drc.met1_space", 0.01, 10),
    ("drc.met1_area", 0.001, 10),
]


def set_bound(data, path, end, value):
    """Set value at the end of the range it bounds, the other end of a pair kept, and give the text
    the loader shows for it."""
    *tables, key = path.split(".")
    for name in tables:
        data = data[name]
    if isinstance(data[key], list):
        data[key][end] = value
        return f"[{data[key][0]:.12g}, {data[key][1]:.12g}]"
    data[key] = value
    return f"{value:.12g}"


@pytest.mark.parametrize("end", [0, 1], ids=["low", "high"])
@pytest.mark.parametrize("path, low, high", RANGE_CASES)
def test_value_just_inside_a_range_loads(rule_data, path, low, high, end):
    margin = 1e-6 * (high - low)
    value = low + margin if end == 0 else high - margin
    set_bound(rule_data, path, end, value)
    rule_table.parse(rule_data)


@pytest.mark.parametrize("end", [0, 1], ids=["low", "high"])
@pytest.mark.parametrize("path, low, high", RANGE_CASES)
def test_value_just_past_a_range_fails(rule_data, path, low, high, end):
    margin = 1e-6 * (high - low)
    value = low - margin if end == 0 else high + margin
    shown = set_bound(rule_data, path, end, value)
    unit = "um2" if path.endswith("_area") else "um"
    message = f"rules: {path} = {shown} lies outside {low:g} to {high:g} {unit}"
    with pytest.raises(RuleError, match=rf"^{re.escape(message)}$"):
        rule_table.parse(rule_data)


@pytest.mark.parametrize("path, value", [
    ("tracks.met1_offset", 0.0),
    ("pin_grid.x_offset", -0.24),
    ("columns.end_contact_shift", 0.0),
    ("bands.nsdm_bottom", -0.5),
])
def test_offset_may_be_zero_or_negative(rule_data, path, value):
    edit(rule_data, path, value)
    rule_table.parse(rule_data)


@pytest.mark.parametrize("path, value", [
    ("tracks.met1_pitch", "370"),
    ("tracks.met1_pitch", math.nan),
    ("bands.nsdm_bottom", -math.inf),
    ("drc.met1_area", True),
    ("devices.pfet_finger", [0.42, math.inf]),
])
def test_garbled_value_still_fails_before_its_range(rule_data, path, value):
    edit(rule_data, path, value)
    with pytest.raises(RuleError, match=rf"^rules: {re.escape(path)}: expected"):
        rule_table.parse(rule_data)
