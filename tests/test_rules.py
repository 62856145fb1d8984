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


# bands.poly_contacts: two contact heights between the diffusions, inside npc

CONTACTS = re.escape("bands.poly_contacts")


def test_real_poly_contacts_sit_on_every_limit(rules):
    # the table's values are the tightest the checks allow; the limits below move one grid step past them
    drc, bands = rules.drc, rules.bands
    low, high = bands.poly_contacts
    half = drc.licon_size / 2
    assert (low, high) == (1.225, 1.71)
    assert low - half - bands.ndiff[1] == close(drc.poly_licon_diff_space, abs=1e-9)
    assert bands.pdiff[0] - high - half == close(drc.poly_licon_pdiff_space, abs=1e-9)
    assert low - half - bands.npc[0] == close(drc.npc_enclosure, abs=1e-9)
    assert bands.npc[1] - high - half == close(drc.npc_enclosure, abs=1e-9)


@pytest.mark.parametrize("edits", [
    {"bands.poly_contacts": [1.225, 1.71]},
    {"bands.ndiff": [0.30, 0.95]},
    {"bands.pdiff": [2.03, 3.03]},
    {"bands.poly_contacts": [1.225, 1.705]},
    {"bands.poly_contacts": [1.23, 1.71], "bands.npc": [1.045, 1.895]},
    {"bands.poly_contacts": [1.225, 1.705], "bands.npc": [1.04, 1.89]},
    {"bands.poly_contacts": [1.225, 1.70], "drc.poly_space": 0.205},
], ids=["table", "ndiff top", "pdiff bottom", "pads 0.48 apart", "npc low", "npc high", "smaller poly space"])
def test_poly_contacts_just_inside_the_limits_load(rule_data, edits):
    for path, value in edits.items():
        edit(rule_data, path, value)
    rules = rule_table.parse(rule_data)
    assert list(rules.bands.poly_contacts) == rule_data["bands"]["poly_contacts"]


@pytest.mark.parametrize("edits, message", [
    ({"bands.poly_contacts": [1.22, 1.71]}, "the lower contact lies under 0.19 um from ndiff"),
    ({"bands.ndiff": [0.30, 0.955]}, "the lower contact lies under 0.19 um from ndiff"),
    ({"bands.poly_contacts": [1.225, 1.715]}, "the upper contact lies under 0.235 um from pdiff"),
    ({"bands.pdiff": [2.025, 3.03]}, "the upper contact lies under 0.235 um from pdiff"),
    ({"bands.poly_contacts": [1.225, 1.70]}, "two contact pads on one gate column need 0.48 um between centres"),
    ({"drc.licon_poly_enclosure": 0.055}, "two contact pads on one gate column need 0.49 um between centres"),
    ({"bands.npc": [1.045, 1.895]}, "bands.npc must enclose both contacts by 0.1 um"),
    ({"bands.npc": [1.04, 1.89]}, "bands.npc must enclose both contacts by 0.1 um"),
    ({"drc.npc_enclosure": 0.105}, "bands.npc must enclose both contacts by 0.105 um"),
], ids=["contact to ndiff", "ndiff top", "contact to pdiff", "pdiff bottom", "pads 0.475 apart", "wider pads",
        "npc low", "npc high", "npc enclosure"])
def test_poly_contacts_just_past_a_limit_fail(rule_data, edits, message):
    for path, value in edits.items():
        edit(rule_data, path, value)
    with pytest.raises(RuleError, match=rf"^rules: {CONTACTS} \[[0-9., ]+\]: {re.escape(message)}$"):
        rule_table.parse(rule_data)


@pytest.mark.parametrize("value", [[1.225], [1.225, 1.71, 2.0], "1.225 1.71", 1.225, [1.225, "1.71"],
                                   [1.225, True], [1.225, math.nan], {"n": 1.225, "p": 1.71}])
def test_garbled_poly_contacts_fail(rule_data, value):
    rule_data["bands"]["poly_contacts"] = value
    with pytest.raises(RuleError, match=rf"{CONTACTS}: expected a list of two numbers"):
        rule_table.parse(rule_data)


def test_poly_contacts_out_of_order_fail(rule_data):
    rule_data["bands"]["poly_contacts"] = [1.71, 1.225]
    with pytest.raises(RuleError, match=rf"{CONTACTS} must be an increasing pair"):
        rule_table.parse(rule_data)


@pytest.mark.parametrize("path", ["bands.poly_contacts", "bands.npc"])
def test_missing_poly_contact_keys_fail(rule_data, path):
    edit(rule_data, path, None)
    with pytest.raises(RuleError, match=f"^rules: missing key {re.escape(path)}$"):
        rule_table.parse(rule_data)
