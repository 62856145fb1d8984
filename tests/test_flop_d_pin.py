import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the D pin of each flip-flop drives gates only, so it must stay at most this (pF)
LIMIT = 2.3e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def block(text, head):
    """The body of the first Liberty group that opens with head, from its brace to the matching one."""
    start = text.find(head)
    if start < 0:
        raise ValueError(f"no {head!r}")
    depth, opened = 0, text.index("{", start)
    for at in range(opened, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[opened + 1:at]
    raise ValueError(f"{head!r} is not closed")


def d_capacitance(text, cell):
    """The largest of the capacitance, rise_capacitance and fall_capacitance of a cell's D pin (pF)."""
    pin = block(block(text, f"cell ({cell})"), "pin (D)")
    found = {}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        values = re.findall(rf"^\s*{key}\s*:\s*([^;\s]*)\s*;", pin, re.M)
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise ValueError(f"{cell}: D has {key} {values}")
        found[key] = float(values[0])
    return max(found.values())


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", ["rs_dff_1", "rs_edff_1"])
def test_flop_d_pin_is_at_most_the_limit(cell, corner):
    assert d_capacitance((ROOT / "lib" / f"rift_{corner}.lib").read_text(), cell) <= LIMIT


def pin_text(capacitance, rise, fall):
    return (f"cell (rs_dff_1) {{\n  pin (CLK) {{\n    capacitance : 0.009;\n  }}\n  pin (D) {{\n"
            f"    capacitance : {capacitance};\n    rise_capacitance : {rise};\n    fall_capacitance : {fall};\n"
            f"  }}\n}}\n")


@pytest.mark.parametrize("values, largest", [(("0.0022", "0.0021", "0.00229"), 0.00229),
                                             (("0.0022", "0.00229", "0.0021"), 0.00229)])
def test_the_largest_of_the_three_figures_counts(values, largest):
    assert d_capacitance(pin_text(*values), "rs_dff_1") == largest


def test_a_pin_just_past_the_limit_is_over_it():
    assert d_capacitance(pin_text("0.0023", "0.00231", "0.0023"), "rs_dff_1") > LIMIT
    assert d_capacitance(pin_text("0.0023", "0.0023", "0.0023"), "rs_dff_1") <= LIMIT


@pytest.mark.parametrize("text, message", [
    (pin_text("0.0022", "x", "0.0021"), "rise_capacitance"),
    (pin_text("0.0022", "0.0021", "0.0021").replace("    fall_capacitance : 0.0021;\n", ""), "fall_capacitance"),
    (pin_text("0.0022", "0.0021", "0.0021").replace("pin (D)", "pin (E)"), "pin \\(D\\)"),
    (pin_text("0.0022", "0.0021", "0.0021")[:-3], "is not closed"),
    ("", "cell \\(rs_dff_1\\)")])
def test_a_missing_or_garbled_pin_fails(text, message):
    with pytest.raises(ValueError, match=message):
        d_capacitance(text, "rs_dff_1")
