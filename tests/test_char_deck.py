import pytest

from figures import close
from rift.char import deck, plan

SS = deck.Corner("ss", "ss", 1.6, 100.0)
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
FUNCTION = {"X": "A ^ B"}
CIRCUIT = (".lib ", ".include ", ".temp ", ".option ", "x", "v")
COMMANDS = {"alter", "op", "let", "print", "set", "quit"}


def levels(text, name):
    """The levels the named voltage source is set to, one for each line that defines it."""
    return [float(line.split()[3]) for line in text.splitlines() if line.split()[:1] == [name]]


# held inputs of a timing deck

def test_held_input_sits_at_its_level_of_vdd(tmp_path):
    jobs = [job for job in plan.jobs("rs_xor2_1", SS, PORTS, FUNCTION, tmp_path)
            if job.kind == "timing" and job.related == "A"]
    assert [(job.output, job.side) for job in jobs] == [("X", {"B": 0}), ("X", {"B": 1})]
    low, high = (deck.timing_deck(job) for job in jobs)
    assert levels(high, "vvpwr") == [close(1.6, abs=1e-9)]
    assert levels(high, "vb") == [close(1.6, abs=1e-9)]
    assert levels(low, "vb") == [close(0.0, abs=1e-9)]


# structure of a leakage deck

@pytest.fixture
def leakage(tmp_path):
    job = plan.jobs("rs_xor2_1", SS, PORTS, FUNCTION, tmp_path)[-1]
    assert job.kind == "leakage"
    return deck.leakage_deck(job).splitlines()


def test_leakage_deck_opens_with_a_title_naming_the_cell(leakage):
    title = leakage[0].split()
    assert title[:1] == ["*"]
    assert "rs_xor2_1" in title
    assert not any(line.startswith("*") for line in leakage[1:])


def test_leakage_circuit_comes_before_control(leakage):
    control = leakage.index(".control")
    assert [line for line in leakage[control:] if line.startswith(CIRCUIT)] == []
    circuit = [line for line in leakage[:control] if not line.startswith("*")]
    assert [line for line in circuit if not line.startswith(CIRCUIT)] == []
    assert [line.split()[0] for line in circuit if line.startswith((".lib ", ".include ", ".temp "))] == [
        ".lib", ".include", ".temp"]
    assert [line for line in circuit if line.startswith("x")] == ["xdut a b vgnd vnb vpb vpwr x rs_xor2_1"]
    assert [line.split()[0] for line in circuit if line.startswith("v")] == [
        "vvgnd", "vvnb", "vvpb", "vvpwr", "va", "vb"]


def test_leakage_control_holds_only_commands(leakage):
    control, end = leakage.index(".control"), leakage.index(".endc")
    commands = leakage[control + 1:end]
    assert [line for line in commands if line.split()[0] not in COMMANDS] == []
    assert sum(line == "op" for line in commands) == 4
    assert commands[-1] == "quit"


def test_leakage_deck_ends_with_endc_then_end(leakage):
    assert leakage[-2:] == [".endc", ".end"]
    assert leakage.count(".control") == leakage.count(".endc") == leakage.count(".end") == 1


def test_leakage_counts_every_held_input_as_a_source(leakage):
    lets = {line.split()[1]: line.split("=", 1)[1].strip() for line in leakage if line.startswith("let ")}
    supplies = "1.6 * (-i(vvpb)) + 1.6 * (-i(vvpwr))"
    by_inputs = {tuple(sorted(expression.count(f"(-i(v{pin}))") for pin in "ab")): expression
                 for expression in lets.values()}
    assert len(lets) == 4
    assert all(expression.startswith(supplies) for expression in lets.values())
    assert by_inputs[0, 0] == supplies
    assert by_inputs[1, 1] == supplies + " + 1.6 * (-i(va)) + 1.6 * (-i(vb))"
