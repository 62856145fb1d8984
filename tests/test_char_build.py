import pytest

import rift.char as char
from rift import flow
from rift.char import deck


def test_size_from_the_lef(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO rs_inv_1\n  CLASS CORE ;\n  SIZE 0.960 BY 3.330 ;\nEND rs_inv_1\n")
    assert char.lef_size(path) == (0.96, 3.33)


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO rs_inv_1\n  SIZE 0.960 3.330 ;\nEND rs_inv_1\n")
    with pytest.raises(char.CharError, match="no SIZE line"):
        char.lef_size(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(char.CharError, match="cannot read"):
        char.lef_size(tmp_path / "absent.lef")


def test_ports_of_the_extracted_netlist(tmp_path):
    path = tmp_path / "rs_inv_1.spice"
    path.write_text("* rs_inv_1, extracted by Magic\n.subckt rs_inv_1 A VGND VNB VPB VPWR Y\n.ends rs_inv_1\n")
    assert char.subckt_ports(path, "rs_inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_netlist_of_another_cell_fails(tmp_path):
    path = tmp_path / "rs_inv_1.spice"
    path.write_text(".subckt rs_buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    with pytest.raises(char.CharError, match="rs_buf_2, expected rs_inv_1"):
        char.subckt_ports(path, "rs_inv_1")


def test_netlist_without_a_subcircuit_fails(tmp_path):
    path = tmp_path / "rs_inv_1.spice"
    path.write_text("X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n")
    with pytest.raises(char.CharError, match="no .subckt"):
        char.subckt_ports(path, "rs_inv_1")


def test_corners_come_from_the_flow_table():
    assert flow.corner_data("ss") == deck.Corner("ss", "ss", 1.6, 100.0)


def test_unknown_corner_fails():
    with pytest.raises(char.CharError, match="unknown corner ff"):
        flow.corner_data("ff")


def test_missing_signoff_fails(monkeypatch):
    monkeypatch.setattr(flow.shutil, "which", lambda name: None)
    with pytest.raises(char.CharError, match="signoff not found"):
        flow.extract(["rs_inv_1"], flow.BUILD, print)
