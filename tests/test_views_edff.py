import copy
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rift import flow, netlist, rules
from rift.char import tables
from rift.views import datasheet, liberty, verilog

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TT = {"process": "tt", "vdd": 1.8, "temp": 25.0}
SPECIFY = (2, 2)
QUOTED = ((1, 1), (2, 2))
COMPLAINT = re.compile(r"(?im)^\[?(warning|error)")
UNCHECKED = "warning: Timing checks are not supported."

# ERR of the first flop is captured by a plain flop on the same clock
DESIGN = """module top (clk, d, q, e);
  input clk, d;
  output q, e;
  wire a, err;
  rs_edff_1 first (.CLK(clk), .D(d), .Q(a), .ERR(err));
  rs_dff_1 second (.CLK(clk), .D(err), .Q(e));
  rs_dff_1 third (.CLK(clk), .D(a), .Q(q));
endmodule
"""

BENCH = """`timescale 1ns / 1ps
module bench;
    reg CLK = 0, D = 0;
    wire Q, ERR;
`ifdef USE_POWER_PINS
    reg VPWR = 1, VGND = 0;
    rs_edff_1 dut (.CLK(CLK), .D(D), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Q(Q), .ERR(ERR));
`else
    rs_edff_1 dut (.CLK(CLK), .D(D), .Q(Q), .ERR(ERR));
`endif
    initial begin
        #0.001 $display("START %b %b", Q, ERR);
        D = 0; #4 CLK = 1; #2 $display("EDGE %b %b %b", D, Q, ERR); #3 CLK = 0;
        D = 1; #4 CLK = 1; #2 $display("EDGE %b %b %b", D, Q, ERR); #3 CLK = 0;
        D = 0; #4 CLK = 1; #2 $display("EDGE %b %b %b", D, Q, ERR); #3 CLK = 0;
`ifdef USE_POWER_PINS
        VPWR = 0; #2 $display("OFF %b %b", Q, ERR);
        VPWR = 1; #2 $display("ON %b %b", Q, ERR);
        D = 1; #2 CLK = 1; #2 $display("EDGE %b %b %b", D, Q, ERR);
`endif
        $finish;
    end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so this check cannot run"
    return path


def result(corner):
    return tables.load(CASES / f"char_edff_result_{corner}.json")


@pytest.fixture
def edff():
    return result("tt")


@pytest.fixture
def library_file(edff, tmp_path):
    members = [tables.load(CASES / "char_result_tt.json"), tables.load(CASES / "char_dff_result_tt.json"), edff]
    path = tmp_path / "rift_tt.lib"
    path.write_text(liberty.library("rift_tt", TT, members))
    return path


def cell_text(text, name):
    return re.search(rf"(?ms)^  cell \({name}\) {{\n.*?^  }}\n", text)[0]


def pin_text(text, pin):
    return re.search(rf"(?ms)^    pin \({pin}\) {{\n.*?^    }}\n", text)[0]


def timing_group(text, kind):
    return re.search(rf"(?ms)^      timing \(\) {{\n(?:(?!^      }}).)*?timing_type : {kind};\n.*?^      }}\n", text)[0]


def rows(table, scale=1e9):
    return [f'"{liberty.row(value * scale for value in row)}"' for row in table]


def run(command, folder):
    return subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=120)


# Liberty

def test_edff_keeps_the_state_of_a_flop(library_file):
    text = cell_text(library_file.read_text(), "rs_edff_1")
    assert '    ff (IQ, IQN) {\n      next_state : "D";\n      clocked_on : "CLK";\n    }\n' in text
    assert re.search(r"pin \(CLK\) {\n\s+direction : input;\n\s+clock : true;", text)
    assert re.search(r'pin \(Q\) {\n\s+direction : output;\n\s+function : "IQ";', text)


def test_err_is_an_output_with_no_function(library_file):
    pin = pin_text(cell_text(library_file.read_text(), "rs_edff_1"), "ERR")
    assert pin.startswith("    pin (ERR) {\n      direction : output;\n      max_capacitance : 0.06;\n")
    assert not re.search(r"(?m)^\s+function :", pin)


def test_err_has_a_rising_edge_arc_with_its_tables(edff, library_file):
    pin = pin_text(cell_text(library_file.read_text(), "rs_edff_1"), "ERR")
    arc = next(arc for arc in edff["arcs"] if arc["output"] == "ERR")
    group = timing_group(pin, "rising_edge")
    assert 'related_pin : "CLK";\n        timing_sense : non_unate;\n        timing_type : rising_edge;' in group
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        table = rows(arc[kind])
        assert re.search(rf"{kind} \(delay_template\) {{\n\s+values \( \\\n\s+{re.escape(table[0])}, \\\n", group), kind
    power = pin.split("internal_power () {")[1]
    for kind in ("rise_power", "fall_power"):
        assert re.search(rf"{kind} \(energy_template\) {{\n\s+values \( \\\n\s+{re.escape(rows(arc[kind], 1e12)[0])}",
                         power), kind


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_constraints_of_d_in_ns(edff, library_file, kind):
    group = timing_group(pin_text(cell_text(library_file.read_text(), "rs_edff_1"), "D"), kind)
    constraint = next(found for found in edff["constraints"] if found["type"] == kind)
    assert 'related_pin : "CLK";' in group
    for edge in ("rise_constraint", "fall_constraint"):
        table = rows(constraint[edge])
        assert re.search(rf"{edge} \(constraint_template\) {{\n\s+values \( \\\n\s+{re.escape(table[0])}, \\\n"
                         rf"\s+{re.escape(table[1])}, \\\n\s+{re.escape(table[2])} \\\n", group)


def test_hold_of_d_is_where_err_can_no_longer_be_disturbed(edff):
    setup, hold = (found for found in edff["constraints"])
    # the shadow latch closes about Td after the edge, long after the main flip-flop
    assert min(min(row) for row in hold["rise_constraint"]) > 0.5 * edff["delay_line"]["rise"][0]


def test_pulse_widths_of_clk_in_ns(edff, library_file):
    group = timing_group(pin_text(cell_text(library_file.read_text(), "rs_edff_1"), "CLK"), "min_pulse_width")
    for kind, phase in (("rise_constraint", "high"), ("fall_constraint", "low")):
        values = liberty.row(value * 1e9 for value in edff["min_pulse_width"][phase])
        assert f'{kind} (pulse_template) {{\n          values ("{values}");' in group


def test_capacitance_and_leakage(edff, library_file):
    text = cell_text(library_file.read_text(), "rs_edff_1")
    leakage = [state["power"] for state in edff["leakage"]]
    assert len(leakage) == 8
    assert f"cell_leakage_power : {liberty.number(sum(leakage) / 8 * 1e9)};" in text
    for pin in ("CLK", "D"):
        value = edff["pins"][pin]["rise_capacitance"] * 1e12
        assert f"rise_capacitance : {liberty.number(value)};" in pin_text(text, pin)


def test_one_constraint_template_for_both_flops(library_file):
    text = library_file.read_text()
    assert text.count("lu_table_template (constraint_template)") == 1
    assert re.findall(r"(?m)^  cell \((\w+)\)", text) == ["rs_dff_1", "rs_edff_1", "rs_inv_1"]


def test_other_constraint_slews_than_the_flop_fail(edff):
    other = copy.deepcopy(edff)
    other["constraint_slews"]["data"] = [1e-11, 1e-10, 1e-9]
    with pytest.raises(ValueError, match="other constraint_slews"):
        liberty.library("rift_tt", TT, [tables.load(CASES / "char_dff_result_tt.json"), other])


def test_opensta_reads_the_library_without_a_warning(library_file, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library_file}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n"
                      "report_lib_cell rift_tt/rs_edff_1\n")
    said = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert said.returncode == 0, said.stdout + said.stderr
    assert not COMPLAINT.findall(said.stdout + said.stderr), said.stdout + said.stderr
    assert "CELLS 3" in said.stdout
    assert re.search(r"(?m)^ ERR output$", said.stdout)


def test_opensta_times_err_into_the_next_flop(edff, library_file, tmp_path):
    (tmp_path / "top.v").write_text(DESIGN)
    script = tmp_path / "time.tcl"
    script.write_text(f"read_liberty {library_file}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "create_clock -name clk -period 2 -waveform {0 1} [get_ports clk]\n"
                      "report_checks -from first/CLK -to second/D -path_delay max -digits 4\n")
    said = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert said.returncode == 0 and not COMPLAINT.findall(said.stdout + said.stderr), said.stdout + said.stderr
    assert re.search(r"[v^] first/ERR \(rs_edff_1\)", said.stdout)
    assert "library setup time" in said.stdout


def test_yosys_reads_the_library_without_a_warning(library_file, tmp_path):
    said = run([tool("yosys"), "-p", f"read_liberty -lib {library_file}"], tmp_path)
    assert said.returncode == 0, said.stdout + said.stderr
    assert not re.findall(r"(?i)warning|error", said.stdout + said.stderr), said.stdout + said.stderr
    assert "Imported 3 cell types" in said.stdout


# Verilog

def model(edff):
    return verilog.flop_module("rs_edff_1", edff["ports"], edff, SPECIFY)


def test_model_specify_block_carries_both_arcs(edff):
    lines = model(edff).splitlines()
    start = lines.index("    specify")
    q, err = (next(arc for arc in edff["arcs"] if arc["output"] == pin) for pin in ("Q", "ERR"))
    setup, hold = verilog.setup_hold(edff)
    high, low = verilog.pulse_widths(edff)
    row, column = SPECIFY
    assert lines[start:start + 7] == [
        "    specify",
        f"        (posedge CLK => (Q +: D)) = ({q['cell_rise'][row][column] * 1e9:.3f}, "
        f"{q['cell_fall'][row][column] * 1e9:.3f});",
        f"        (posedge CLK => (ERR : 1'b0)) = ({err['cell_rise'][row][column] * 1e9:.3f}, "
        f"{err['cell_fall'][row][column] * 1e9:.3f});",
        f"        $setuphold(posedge CLK, D, {setup * 1e9:.3f}, {hold * 1e9:.3f});",
        f"        $width(posedge CLK, {high * 1e9:.3f});",
        f"        $width(negedge CLK, {low * 1e9:.3f});",
        "    endspecify"]


def test_model_starts_err_at_zero_and_clears_it_at_each_edge(edff):
    text = model(edff)
    assert "    reg IERR = 1'b0;" in text
    assert "    always @(posedge CLK or negedge powered)\n        IERR <= powered ? 1'b0 : 1'bx;" in text
    assert "    assign ERR = powered ? IERR : 1'bx;" in text
    assert "    output Q;\n    output ERR;" in text


def test_model_of_a_plain_flop_is_unchanged():
    flop = tables.load(CASES / "char_dff_result_tt.json")
    text = verilog.flop_module("rs_dff_1", flop["ports"], flop, SPECIFY)
    assert "IERR" not in text and "1'b0)) =" not in text


@pytest.mark.parametrize("power_pins", [False, True])
def test_model_simulates_with_err_low_after_every_edge(edff, tmp_path, power_pins):
    (tmp_path / "rs_edff_1.v").write_text(model(edff))
    (tmp_path / "bench.v").write_text(BENCH)
    define = ["-DUSE_POWER_PINS"] if power_pins else []
    plain = run([tool("iverilog"), "-g2012", *define, "-o", "plain.vvp", "bench.v", "rs_edff_1.v"], tmp_path)
    assert plain.returncode == 0 and not plain.stdout + plain.stderr, plain.stdout + plain.stderr
    shown = run([tool("vvp"), "-n", "plain.vvp"], tmp_path)
    assert shown.returncode == 0, shown.stdout + shown.stderr
    lines = [line for line in shown.stdout.splitlines() if not line.startswith("bench.v")]
    expected = ["START x 0", "EDGE 0 0 0", "EDGE 1 1 0", "EDGE 0 0 0"]
    if power_pins:
        expected += ["OFF x x", "ON x x", "EDGE 1 1 0"]
    assert lines == expected

    timed = run([tool("iverilog"), "-g2012", "-gspecify", *define, "-o", "timed.vvp", "bench.v", "rs_edff_1.v"],
                tmp_path)
    assert timed.returncode == 0, timed.stdout + timed.stderr
    said = [line for line in (timed.stdout + timed.stderr).splitlines() if line.strip()]
    assert len(said) == 3 and all(line.strip().endswith(UNCHECKED) for line in said), said
    shown = run([tool("vvp"), "-n", "timed.vvp"], tmp_path)
    lines = [line for line in shown.stdout.splitlines() if not line.startswith("bench.v")]
    # the path delay holds ERR unknown for its fall delay after time 0, and every edge then clears it
    assert lines[0] == "START x x"
    assert lines[1:] == expected[1:]


def test_model_delays_err_by_its_fall_delay(edff, tmp_path):
    (tmp_path / "rs_edff_1.v").write_text(model(edff))
    (tmp_path / "delay.v").write_text("`timescale 1ns / 1ps\nmodule delay;\n    reg CLK = 0, D = 1;\n    wire Q, ERR;\n"
                                      "    rs_edff_1 dut (.CLK(CLK), .D(D), .Q(Q), .ERR(ERR));\n"
                                      '    always @(ERR) $display("ERR %b %.3f", ERR, $realtime);\n'
                                      "    initial begin #5 CLK = 1; #5 CLK = 0; #5 $finish; end\n"
                                      "endmodule\n")
    build = run([tool("iverilog"), "-g2012", "-gspecify", "-o", "delay.vvp", "delay.v", "rs_edff_1.v"], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    shown = run([tool("vvp"), "-n", "delay.vvp"], tmp_path)
    arc = next(arc for arc in edff["arcs"] if arc["output"] == "ERR")
    fall = round(arc["cell_fall"][2][2] * 1e9, 3)
    assert re.findall(r"(?m)^ERR (\w) ([\d.]+)$", shown.stdout) == [("0", f"{fall:.3f}")]


# datasheet

def schematic(folder):
    # the reader takes the cell's name from the file's
    path = Path(folder) / "rs_edff_1.spice"
    path.write_text((CASES / "char_edff_draft.spice").read_text())
    return netlist.read(path, rules.load())


@pytest.fixture
def page(tmp_path):
    return datasheet.edff_page("rs_edff_1", schematic(tmp_path), {"tt": result("tt"), "ss": result("ss")}, QUOTED,
                               SPECIFY)


def test_page_ports_and_function(page):
    text = page
    assert text.splitlines()[0].startswith("<!-- generated by rift.char")
    assert "| CLK | input | clock |" in text and "| D | input | data |" in text
    assert "| Q | output | signal |" in text and "| ERR | output | error |" in text
    assert "| inside the window, up to the hold | keeps the old value | 1 |" in text
    assert "| after the hold | keeps the old value | 0 |" in text


def test_page_says_that_a_late_value_is_lost_unless_held_or_replayed(page):
    text = " ".join(page.split())
    assert "The late value reaches Q only if the system holds D for one more cycle or replays it." in text
    assert "A pipeline that moves on loses it" in text


def test_page_quotes_both_arcs_constraints_widths_and_td_at_each_corner(page):
    text = page
    typical, slow = result("tt"), result("ss")
    err = [next(arc for arc in found["arcs"] if arc["output"] == "ERR") for found in (typical, slow)]
    delays = " | ".join(datasheet.figure(arc["cell_rise"][2][2] * 1e12) for arc in err)
    assert f"| ERR rise delay from CLK rising | CLK slew 120 ps, load 5.50 fF | ps | {delays} |" in text
    assert "| Q fall delay from CLK rising | CLK slew 35.0 ps, load 1.70 fF | ps |" in text
    hold = [datasheet._constraint(found, "hold")["rise_constraint"][1][1] for found in (typical, slow)]
    assert f"| hold of D rising | D slew 120 ps, CLK slew 120 ps | ps | " \
           f"{' | '.join(datasheet.figure(value * 1e12) for value in hold)} |" in text
    for phase in ("high", "low"):
        widths = " | ".join(datasheet.figure(found["min_pulse_width"][phase][1] * 1e12) for found in (typical, slow))
        assert f"| least pulse width of CLK | CLK {phase}, slew 120 ps | ps | {widths} |" in text
    for way, words in (("rise", "rising"), ("fall", "falling")):
        values = " | ".join(datasheet.figure(found["delay_line"][way][0] * 1e12) for found in (typical, slow))
        assert f"| Td, CLK {words} | CLK slew 10.0 ps | ps | {values} |" in text
    assert len(re.findall(r"(?m)^\| leakage \| when ", text)) == 8
    assert "| D internal energy, rise plus fall | no output moves | fJ |" in text


def test_page_bounds_each_file_to_its_own_corner_and_names_the_failure_at_25_c(page):
    text = " ".join(page.split())
    corners = "- ss is process ss at 1.60 V and 100 C. Each figure and each Liberty file holds at its own corner only."
    assert corners in text
    assert "At ss, 1.60 V and 25 C, rs_edff_1 fails the ss file's least CLK pulse widths and its hold of D." in text


def test_page_says_what_the_model_carries(page):
    text = " ".join(page.split())
    assert "the rise delay of ERR from the rising edge of CLK is" in text
    setup, hold = verilog.setup_hold(result("tt"))
    assert f"the tt setup of {datasheet.figure(setup * 1e12)} ps and hold of {datasheet.figure(hold * 1e12)} ps" in text


def test_page_of_a_plain_flop_fails(tmp_path):
    with pytest.raises(ValueError, match="no error, delay_line, pulse_width_by_output"):
        datasheet.edff_page("rs_edff_1", schematic(tmp_path), {"tt": tables.load(CASES / "char_dff_result_tt.json")},
                            QUOTED, SPECIFY)


# the flow

def test_flow_characterises_kind_edff_in_the_library():
    assert "edff" in flow.TIMED
    assert "rs_edff_1" in flow.LIBRARY


def test_flow_writes_the_model_and_page_of_an_edff(tmp_path):
    results = {corner: {"rs_edff_1": result(corner)} for corner in ("tt", "ss")}
    info = {"kind": "edff", "ports": results["tt"]["rs_edff_1"]["ports"], "schematic": schematic(tmp_path)}
    lines = []
    assert flow.write_models({"rs_edff_1": info}, results, tmp_path / "build", lines.append) == []
    model = (tmp_path / "build" / "verilog" / "rs_edff_1.v").read_text()
    assert "(posedge CLK => (ERR : 1'b0))" in model
    text = (tmp_path / "build" / "doc" / "datasheets" / "rs_edff_1.md").read_text()
    assert "| ERR | output | error |" in text and "| Td, CLK rising |" in text
    assert len(lines) == 2
