import shutil

import pytest

from figures import close
from rift import study
from rift.char import deck

VDD = 1.8
WN, WP = 0.42, 1.23

# the measures of the dissertation's Appendix A, in the order of study.EDGES
MEASURES = [("b", "rise", 1, "rise", 1), ("a", "rise", 1, "fall", 1), ("b", "fall", 1, "rise", 2),
            ("b", "rise", 2, "fall", 2), ("a", "fall", 1, "rise", 3), ("b", "fall", 2, "fall", 3),
            ("a", "rise", 2, "rise", 4), ("a", "fall", 2, "fall", 4)]


def second_deck(bench):
    """The same circuit, simulated again at half the time step and measured by ngspice itself."""
    head = bench[:bench.index(".control")]
    lines = [".control", "tran 1p 18n 0 1p"]
    for number, (pin, edge, count, out_edge, out_count) in enumerate(MEASURES):
        lines.append(f"meas tran delay{number} trig v({pin}) val={VDD / 2:g} td=1n {edge}={count} "
                     f"targ v(out) val={VDD / 2:g} td=1n {out_edge}={out_count}")
    lines += ["meas tran charge integ i(vddxor) from=1n to=18n", "meas tran inputs integ i(vddi) from=1n to=18n"]
    lines += [f"echo \"second delay{number} $&delay{number}\"" for number in range(len(MEASURES))]
    lines += ["echo \"second charge $&charge $&inputs\"", "quit", ".endc", ".end", ""]
    return head + "\n".join(lines)


# one cell at each sizing: cmos12 as the dissertation sizes it, dpl10 as rs_xor2_1 ships
@pytest.fixture(scope="module", params=[("xor_cmos12", "xs_cmos12", study.DISSERTATION),
                                        ("xor_dpl10", "xl_dpl10", study.LIBRARY)], ids=["cmos12", "dpl10_library"])
def runs(request, tmp_path_factory, rules):
    source, cell, sizing = request.param
    folder = tmp_path_factory.mktemp("study")
    text, _ = study.size(study.SOURCES / f"{source}.spice", cell, WN, WP, rules, sizing)
    (folder / f"{cell}.spice").write_text(text)
    job = study.prepare(cell, "tt", folder / f"{cell}.spice", WN, WP, folder / "bench")
    deck.run(job)
    found = study.measure_job(job, VDD)

    second = study.job(cell, study.corner_values("tt")[0], folder / "second")
    shutil.copytree(job.folder, second.folder)
    second.deck.write_text(second_deck(job.deck.read_text()))
    deck.run(second)
    printed = {}
    for line in second.log.read_text().splitlines():
        words = line.split()
        if words[:1] == ["second"]:
            printed[words[1]] = [float(word) for word in words[2:]]
    return found, printed


def test_each_delay_against_ngspice_measures(runs):
    found, printed = runs
    assert len(found["delays"]) == len(MEASURES)
    for number, delay in enumerate(found["delays"]):
        assert delay == close(printed[f"delay{number}"][0], abs=1e-12), f"edge {number}"
    assert found["delay_worst"] == close(max(printed[f"delay{k}"][0] for k in range(8)), abs=1e-12)


def test_energy_against_ngspice_integral(runs):
    found, printed = runs
    charge, inputs = printed["charge"]
    drawn = -VDD * (charge + inputs)
    # the standing power that figures() takes out is a few nW over 17 ns, about 1e-4 of the energy
    assert found["energy"] == close(drawn, rel=0.01)
    assert found["energy"] > 0
