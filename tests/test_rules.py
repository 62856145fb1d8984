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
