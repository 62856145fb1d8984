import math
import re

import pytest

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
