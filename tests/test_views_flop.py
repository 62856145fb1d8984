import copy
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rift import netlist, rules
from rift.char import tables
from rift.views import datasheet, liberty, verilog

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TT = {"process": "tt", "vdd": 1.8, "temp": 25.0}
SPECIFY = (2, 2)
COMPLAINT = re.compile(r"(?im)^\[?(warning|error)")
# Icarus parses timing checks and says, once for each, that it does not run them
UNCHECKED = "warning: Timing checks are not supported."

DESIGN = """module top (clk, d, q);
  input clk, d;
  output q;
  wire a, b;
  rs_dff_1 first (.CLK(clk), .D(d), .Q(a));
  rs_inv_1 invert (.A(a), .Y(b));
  rs_dff_1 second (.CLK(clk), .D(b), .Q(q));
endmodule
"""

BENCH = """`timescale 1ns / 1ps
module bench;
    reg CLK = 0, D = 0;
    wire Q;
`ifdef USE_POWER_PINS
    reg VPWR = 1, VGND = 0;
    rs_dff_1 dut (.CLK(CLK), .D(D), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Q(Q));
`else
    rs_dff_1 dut (.CLK(CLK), .D(D), .Q(Q));
`endif
    initial begin
        #1 $display("START %b", Q);
        D = 0; #4 CLK = 1; #2 $display("EDGE %b %b", D, Q); #3 CLK = 0;
        D = 1; #4 CLK = 1; #2 $display("EDGE %b %b", D, Q); #3 CLK = 0;
        D = 0; #4 CLK = 1; #2 $display("EDGE %b %b", D, Q); #3 CLK = 0;
        #2 D = 1; #2 $display("HOLD %b", Q);
`ifdef USE_POWER_PINS
        VPWR = 0; #2 $display("OFF %b", Q);
        VPWR = 1; #2 $display("ON %b", Q);
        #2 CLK = 1; #2 $display("EDGE %b %b", D, Q);
`endif
        $finish;
    end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so this check cannot run"
    return path


@pytest.fixture
def flop():
    return tables.load(CASES / "flop_views_tt.json")


@pytest.fixture
def inverter():
    return tables.load(CASES / "char_result_tt.json")


@pytest.fixture
def library_file(flop, inverter, tmp_path):
    path = tmp_path / "rift_tt.lib"
    path.write_text(liberty.library("rift_tt", TT, [inverter, flop]))
    return path


def cell_text(text, name):
    return re.search(rf"(?ms)^  cell \({name}\) {{\n.*?^  }}\n", text)[0]


def timing_group(text, kind):
    return re.search(rf"(?ms)^      timing \(\) {{\n(?:(?!^      }}).)*?timing_type : {kind};\n.*?^      }}\n", text)[0]


def sta(script, tmp_path):
    path = tmp_path / "script.tcl"
    path.write_text(script)
    run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def scaled(result, factor):
    """A second corner made from the first, its tables scaled, for pages of two corners."""
    other = copy.deepcopy(result)
    other["corner"], other["conditions"] = "ss", {"process": "ss", "vdd": 1.6, "temp": 100.0}
    for arc in other["arcs"]:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc[kind] = [[value * factor for value in row] for row in arc[kind]]
    for constraint in other["constraints"]:
        for kind in ("rise_constraint", "fall_constraint"):
            constraint[kind] = [[value * factor for value in row] for row in constraint[kind]]
    other["min_pulse_width"] = {level: [value * factor for value in values]
                                for level, values in result["min_pulse_width"].items()}
    return other


# Liberty

def test_constraint_template_only_with_a_flop(flop, inverter):
    alone = liberty.library("rift_tt", TT, [inverter])
    mixed = liberty.library("rift_tt", TT, [inverter, flop])
    assert "constraint_template" not in alone
    template = ("  lu_table_template (constraint_template) {\n    variable_1 : constrained_pin_transition;\n"
                "    variable_2 : related_pin_transition;\n"
                '    index_1 ("0.01, 0.12, 0.43");\n    index_2 ("0.01, 0.12, 0.43");\n  }\n'
                "  lu_table_template (pulse_template) {\n    variable_1 : related_pin_transition;\n"
                '    index_1 ("0.01, 0.12, 0.43");\n  }\n')
    assert "pulse_template" not in alone
    assert template in mixed
    assert mixed.replace(template, "").replace(cell_text(mixed, "rs_dff_1"), "") == alone


def test_cells_sorted_by_name(library_file):
    names = re.findall(r"(?m)^  cell \((\w+)\)", library_file.read_text())
    assert names == ["rs_dff_1", "rs_inv_1"]


def test_flop_state_and_clock(library_file):
    text = cell_text(library_file.read_text(), "rs_dff_1")
    assert '    ff (IQ, IQN) {\n      next_state : "D";\n      clocked_on : "CLK";\n    }\n' in text
    assert re.search(r"pin \(CLK\) {\n\s+direction : input;\n\s+clock : true;", text)
    assert re.search(r'pin \(Q\) {\n\s+direction : output;\n\s+function : "IQ";', text)
    assert "clock : true" not in text.split("pin (D)")[1]


def test_flop_units(flop, library_file):
    text = cell_text(library_file.read_text(), "rs_dff_1")
    assert f"area : {liberty.number(8.16 * 3.33)};" in text
    leakage = [state["power"] for state in flop["leakage"]]
    assert len(leakage) == 8
    assert f"cell_leakage_power : {liberty.number(sum(leakage) / 8 * 1e9)};" in text
    assert re.search(r'when : "CLK&D&!Q";\n\s+value : 1.221;', text)
    assert f"rise_capacitance : {liberty.number(flop['pins']['CLK']['rise_capacitance'] * 1e12)};" in text
    assert "max_capacitance : 0.06;" in text and '      power_down_function : "!VPWR + VGND";' in text


def test_pulse_widths_in_ns(library_file):
    group = timing_group(cell_text(library_file.read_text(), "rs_dff_1"), "min_pulse_width")
    assert 'related_pin : "CLK";' in group
    assert 'rise_constraint (pulse_template) {\n          values ("0.19, 0.212, 0.29");' in group
    assert 'fall_constraint (pulse_template) {\n          values ("0.17, 0.184, 0.26");' in group


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_constraint_tables_in_ns(flop, library_file, kind):
    group = timing_group(cell_text(library_file.read_text(), "rs_dff_1"), kind)
    constraint = next(found for found in flop["constraints"] if found["type"] == kind)
    assert 'related_pin : "CLK";' in group
    for edge in ("rise_constraint", "fall_constraint"):
        rows = [f'"{liberty.row(value * 1e9 for value in row)}"' for row in constraint[edge]]
        assert re.search(rf"{edge} \(constraint_template\) {{\n\s+values \( \\\n\s+{re.escape(rows[0])}, \\\n"
                         rf"\s+{re.escape(rows[1])}, \\\n\s+{re.escape(rows[2])} \\\n", group)


def test_clock_to_output_arc(library_file):
    group = timing_group(cell_text(library_file.read_text(), "rs_dff_1"), "rising_edge")
    assert 'related_pin : "CLK";\n        timing_sense : non_unate;' in group
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert f"{kind} (delay_template)" in group


def test_input_energy_in_pj(library_file):
    pin = cell_text(library_file.read_text(), "rs_dff_1").split("pin (D)")[1].split("timing ()")[0]
    assert 'rise_power (scalar) {\n          values ("0.00138");' in pin
    assert 'fall_power (scalar) {\n          values ("0.00205");' in pin


def test_other_constraint_slews_fail(flop, inverter):
    other = copy.deepcopy(flop)
    other["cell"], other["constraint_slews"]["clock"] = "rs_dff_2", [1e-11, 1e-10, 1e-9]
    with pytest.raises(ValueError, match="other constraint_slews"):
        liberty.library("rift_tt", TT, [inverter, flop, other])


def test_output_that_is_no_state_fails(flop):
    with pytest.raises(ValueError, match="neither the data"):
        liberty.cell(dict(flop, function={"Q": "D&CLK"}))


def test_opensta_reads_the_flop_library(library_file, tmp_path):
    said = sta(f"read_liberty {library_file}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n", tmp_path)
    assert not COMPLAINT.findall(said), said
    assert "CELLS 2" in said


def test_opensta_times_through_the_flop(library_file, tmp_path):
    (tmp_path / "top.v").write_text(DESIGN)
    said = sta(f"read_liberty {library_file}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
               "create_clock -name clk -period 0.3 -waveform {0 0.15} [get_ports clk]\n"
               "report_checks -from first/CLK -to second/D -path_delay max -digits 4\n"
               "report_checks -from first/CLK -to second/D -path_delay min -digits 4\n"
               "report_check_types -min_pulse_width -verbose -violators -digits 4\n", tmp_path)
    assert not COMPLAINT.findall(said), said
    assert re.search(r"\^ first/Q \(rs_dff_1\)", said)
    assert "library setup time" in said and "library hold time" in said
    # an ideal clock has no slew, so OpenSTA extends the tables' first segment to 0 ns
    assert "0.1880   required pulse width (high)" in said
    assert "0.1687   required pulse width (low)" in said


def test_yosys_reads_the_flop_library(library_file, tmp_path):
    run = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {library_file}"], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.findall(r"(?i)warning|error", run.stdout + run.stderr), run.stdout + run.stderr


# Verilog

def test_flop_model_specify_block(flop):
    lines = verilog.flop_module("rs_dff_1", flop["ports"], flop, SPECIFY).splitlines()
    rise, fall = flop["arcs"][0]["cell_rise"][2][2] * 1e9, flop["arcs"][0]["cell_fall"][2][2] * 1e9
    start = lines.index("    specify")
    assert lines[start:start + 6] == [
        "    specify",
        f"        (posedge CLK => (Q +: D)) = ({rise:.3f}, {fall:.3f});",
        "        $setuphold(posedge CLK, D, 0.135, -0.014);",
        "        $width(posedge CLK, 0.212);",
        "        $width(negedge CLK, 0.184);",
        "    endspecify"]


def test_flop_model_keeps_the_supply_ports(flop):
    text = verilog.flop_module("rs_dff_1", flop["ports"], flop, SPECIFY)
    assert "module rs_dff_1 (\n    CLK,\n    D,\n`ifdef USE_POWER_PINS\n    VGND,\n    VNB,\n    VPB,\n    VPWR,\n`endif\n    Q\n);" in text
    assert "    wire powered = VPWR === 1'b1 && VGND === 1'b0;" in text
    assert "    assign Q = powered ? IQ : 1'bx;" in text


def test_setup_and_hold_are_the_worse_edge_at_the_middle_point(flop):
    setup, hold = verilog.setup_hold(flop)
    tables = {found["type"]: found for found in flop["constraints"]}
    assert setup == max(tables["setup_rising"][edge][1][1] for edge in ("rise_constraint", "fall_constraint"))
    assert hold == max(tables["hold_rising"][edge][1][1] for edge in ("rise_constraint", "fall_constraint"))


def test_specify_values_lie_within_their_tables(flop):
    text = verilog.flop_module("rs_dff_1", flop["ports"], flop, SPECIFY)
    rise, fall = map(float, re.search(r"=> \(Q \+: D\)\) = \(([-\d.]+), ([-\d.]+)\);", text).groups())
    delays = [value * 1e9 for kind in ("cell_rise", "cell_fall") for row in flop["arcs"][0][kind] for value in row]
    assert min(delays) <= rise <= max(delays) and min(delays) <= fall <= max(delays)
    setup, hold = map(float, re.search(r"\$setuphold\(posedge CLK, D, ([-\d.]+), ([-\d.]+)\);", text).groups())
    for kind, value in (("setup_rising", setup), ("hold_rising", hold)):
        constraint = next(found for found in flop["constraints"] if found["type"] == kind)
        values = [value * 1e9 for edge in ("rise_constraint", "fall_constraint") for row in constraint[edge] for value in row]
        # the model rounds to 1 ps
        assert min(values) - 0.0005 <= value <= max(values) + 0.0005


def test_inverted_output_takes_the_inverse_state(flop):
    result = dict(flop, outputs=["QN"], function={"QN": "!D"}, arcs=[dict(flop["arcs"][0], output="QN")],
                  ports=["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "QN"])
    lines = verilog.flop_module("rs_dffn_1", result["ports"], result, SPECIFY).splitlines()
    assert "    assign QN = powered ? ~IQ : 1'bx;" in lines
    assert any(line.startswith("        (posedge CLK => (QN -: D)) = (") for line in lines)


def test_model_of_an_output_that_is_no_state_fails(flop):
    with pytest.raises(ValueError, match="neither the data"):
        verilog.flop_module("rs_dff_1", flop["ports"], dict(flop, function={"Q": "D&CLK"}), SPECIFY)


@pytest.mark.parametrize("power_pins", [False, True])
def test_flop_model_clocks_in_both_levels(flop, tmp_path, power_pins):
    (tmp_path / "rs_dff_1.v").write_text(verilog.flop_module("rs_dff_1", flop["ports"], flop, SPECIFY))
    (tmp_path / "bench.v").write_text(BENCH)
    define = ["-DUSE_POWER_PINS"] if power_pins else []
    plain = subprocess.run([tool("iverilog"), "-g2012", *define, "-o", "plain.vvp", "bench.v", "rs_dff_1.v"],
                           capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert plain.returncode == 0 and not plain.stdout + plain.stderr, plain.stdout + plain.stderr
    build = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", *define, "-o", "bench.vvp", "bench.v", "rs_dff_1.v"],
                           capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    said = [line for line in (build.stdout + build.stderr).splitlines() if line.strip()]
    assert len(said) == 3 and all(line.strip().endswith(UNCHECKED) for line in said), said
    run = subprocess.run([tool("vvp"), "-n", "bench.vvp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    shown = [line for line in run.stdout.splitlines() if not line.startswith("bench.v")]
    expected = ["START x", "EDGE 0 0", "EDGE 1 1", "EDGE 0 0", "HOLD 0"]
    if power_pins:
        expected += ["OFF x", "ON x", "EDGE 1 1"]
    assert shown == expected


def test_flop_model_delays_the_output(flop, tmp_path):
    (tmp_path / "rs_dff_1.v").write_text(verilog.flop_module("rs_dff_1", flop["ports"], flop, SPECIFY))
    (tmp_path / "delay.v").write_text("`timescale 1ns / 1ps\nmodule delay;\n    reg CLK = 0, D = 1;\n    wire Q;\n"
                                      "    rs_dff_1 dut (.CLK(CLK), .D(D), .Q(Q));\n"
                                      '    always @(Q) $display("Q %b %.3f", Q, $realtime);\n'
                                      "    initial begin #5 CLK = 1; #5 CLK = 0; D = 0; #5 CLK = 1; #5 $finish; end\n"
                                      "endmodule\n")
    build = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", "delay.vvp", "delay.v", "rs_dff_1.v"],
                           capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", "delay.vvp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    rise, fall = (round(flop["arcs"][0][kind][2][2] * 1e9, 3) for kind in ("cell_rise", "cell_fall"))
    assert re.findall(r"(?m)^Q (\w) ([\d.]+)$", run.stdout) == [("1", f"{5 + rise:.3f}"), ("0", f"{15 + fall:.3f}")]


# datasheet

def page(flop):
    schematic = netlist.read(ROOT / "cells" / "rs_dff_1.spice", rules.load())
    return datasheet.flop_page("rs_dff_1", schematic, {"tt": flop, "ss": scaled(flop, 1.4)}, ((1, 1), (2, 2)), SPECIFY)


def test_flop_page_ports_and_function(flop):
    text = page(flop)
    assert text.splitlines()[0].startswith("<!-- generated by rift.char")
    assert "| CLK | input | clock |" in text and "| D | input | data |" in text and "| Q | output | signal |" in text
    assert "| rises | 0 | 0 |\n| rises | 1 | 1 |\n| steady or falls | any | holds |" in text
    assert "| XP11 | sky130_fd_pr__pfet_01v8 | Q | SB | VPWR | VPB | 1.000 | 0.15 |" in text


def test_flop_page_quotes_each_corner(flop):
    text = page(flop)
    delay = datasheet.figure(flop["arcs"][0]["cell_rise"][2][2] * 1e12)
    slow = datasheet.figure(flop["arcs"][0]["cell_rise"][2][2] * 1.4e12)
    assert f"| Q rise delay from CLK rising | CLK slew 120 ps, load 5.50 fF | ps | {delay} | {slow} |" in text
    assert "| Q fall slew from CLK rising | CLK slew 35.0 ps, load 1.70 fF | ps |" in text
    assert "| least pulse width of CLK | CLK high, slew 120 ps | ps | 212 | 297 |" in text
    assert "| least pulse width of CLK | CLK low, slew 120 ps | ps | 184 | 258 |" in text
    assert "| least pulse width of CLK | CLK high, slew 10.0 ps | ps | 190 | 266 |" in text
    assert "| D capacitance, falling | charge over swing | fF | 1.72 | 1.72 |" in text
    assert len(re.findall(r"(?m)^\| leakage \| when ", text)) == 8


def test_flop_page_setup_and_hold_of_both_edges(flop):
    text = page(flop)
    condition = "D slew 120 ps, CLK slew 120 ps"
    assert f"| setup of D rising | {condition} | ps | 98.4 | 138 |" in text
    assert f"| setup of D falling | {condition} | ps | 135 | 188 |" in text
    assert f"| hold of D rising | {condition} | ps | -33.6 | -47.0 |" in text
    assert f"| hold of D falling | {condition} | ps | -14.5 | -20.3 |" in text
    assert "the tt setup of 135 ps and hold of -14.5 ps" in text


def test_flop_page_of_a_missing_constraint_fails(flop):
    result = dict(flop, constraints=[found for found in flop["constraints"] if found["type"] != "hold_rising"])
    with pytest.raises(ValueError, match="no hold_rising"):
        datasheet._constraint(result, "hold")
