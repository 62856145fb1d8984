import re

import pytest

from rift import netlist
from rift.netlist import NetlistError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def deck(*devices, ports="A VGND VNB VPB VPWR Y", ends=True):
    lines = ["* gen_t", f".subckt gen_t {ports}", *devices]
    if ends:
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def nfet(size="w=0.52 l=0.15", name="XMN", body="VNB", model=NFET):
    return f"{name} Y A VGND {body} {model} {size}"


def pfet(size="w=1.00 l=0.15", name="XMP"):
    return f"{name} Y A VPWR VPB {PFET} {size}"


def test_sizes_at_the_lowest_bin_are_accepted(rules, cases):
    cell = netlist.read(cases / "gen_inv_0v42.spice", rules)
    assert [(d.name, d.kind, d.w, d.l) for d in cell.devices] == [
        ("XMN", "n", 0.42, 0.15), ("XMP", "p", 0.42, 0.15)]
    assert cell.signal_ports() == ["A", "Y"]


@pytest.mark.parametrize("text, message", [
    (deck(nfet("w=0.41 l=0.15")), rf"device XMN \({NFET} w=0.41 l=0.15\) lies outside the kit's model bins"),
    (deck(pfet("w=0.41 l=0.15")), rf"device XMP \({PFET} w=0.41 l=0.15\) lies outside"),
    (deck(nfet("w=0.52 l=0.14")), r"device XMN \(.* l=0.14\) lies outside"),
    (deck(nfet("w=0.52 l=20.3")), r"device XMN \(.* l=20.3\) lies outside"),
    (deck(nfet("w=0.4x2 l=0.15")), "device XMN: w=0.4x2 is not a plain number in um"),
    (deck(nfet("w=abc l=0.15")), "device XMN: w=abc is not a plain number"),
    (deck(nfet("w=0.52u l=0.15")), "device XMN: w=0.52u is not a plain number"),
    (deck(nfet("w=0.52 l=")), "device XMN: l= is not a plain number"),
    (deck(nfet("w=0.52")), "device XMN: missing l="),
    (deck(nfet("w=0.52 l=0.15 m=2")), "device XMN: parameter m is not used"),
    (deck(nfet(model=NFET + "_lvt")), f"device XMN uses model {NFET}_lvt"),
    (deck(nfet(body="VPB")), "device XMN has body VPB, expected VNB"),
    (deck(pfet().replace("VPB", "VNB")), "device XMP has body VNB, expected VPB"),
    (deck(nfet(), nfet()), "device XMN appears twice"),
    (deck("XMN Y A VGND " + NFET + " w=0.52 l=0.15"), "device XMN needs drain, gate, source, body"),
    (deck(nfet(), ends=False), "gen_t.spice: .subckt gen_t has no .ends"),
    (deck(nfet(), ports="A VGND VNB VPB VPWR A"), "repeated port"),
    ("* empty\n", "no .subckt found"),
    (".ends\n", ".ends without .subckt"),
    ("+ w=0.52\n", "continuation line before any statement"),
    (deck(".subckt inner A"), "nested .subckt"),
    (deck("C1 Y VGND 1f"), "cannot read line: C1"),
])
def test_bad_schematic_fails(rules, text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.parse(text, rules, "gen_t.spice")


def test_plain_number_forms_are_read(rules):
    cell = netlist.parse(deck(nfet("w=0.42 l=0.15"), pfet("w=4.2e-1 l=.15")), rules)
    assert [(d.w, d.l) for d in cell.devices] == [(0.42, 0.15), (0.42, 0.15)]


def test_device_twice_in_other_case_fails(rules):
    with pytest.raises(NetlistError, match="appears twice"):
        netlist.parse(deck(nfet(), nfet(name="xmn")), rules)


@pytest.mark.parametrize("size", ["w=abc l=0.15", "w=0.52"])
def test_size_message_names_the_schematic(rules, size):
    with pytest.raises(NetlistError, match="gen_t.spice"):
        netlist.parse(deck(nfet(size)), rules, "gen_t.spice")


def test_missing_schematic_is_named(rules, cases):
    path = cases / "gen_absent.spice"
    with pytest.raises(NetlistError, match=re.escape(f"cannot read schematic {path}")):
        netlist.read(path, rules)


def test_subcircuit_must_match_its_file(rules, cases):
    with pytest.raises(NetlistError, match="named gen_other, expected gen_misnamed"):
        netlist.read(cases / "gen_misnamed.spice", rules)


def test_model_file_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NetlistError, match="PDK_ROOT is not set"):
        netlist.model_file()


def test_model_file_of_another_kit_is_named(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(NetlistError, match="model file /opt/pdk/nokit/.*models_fet.spice not found"):
        netlist.model_file()


@pytest.mark.parametrize("subckt, message", [
    ("gen_absent", "no subcircuit gen_absent"),
    ("gen_nomos", "subcircuit gen_nomos has no transistor line"),
    ("gen_nolimits", "a bin of gen_nolimits_model lacks its size limits"),
    ("gen_nobins", "no model bins for gen_nobins"),
])
def test_garbled_model_file_fails(cases, subckt, message):
    with pytest.raises(NetlistError, match=message):
        netlist.model_bins(subckt, cases / "gen_models_garbled.spice")
