from pathlib import Path

import pytest

from figures import close, loose, loose_in

FF = 1e-15


def test_femtofarads_with_rel_alone_have_no_floor():
    assert 3 * FF == close(3 * FF, rel=1e-3)
    assert 6 * FF != close(3 * FF, rel=1e-3)
    assert 6 * FF == pytest.approx(3 * FF, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_relative_limit(sign):
    expected = sign * 2.42 * FF
    assert expected * (1 + 0.99e-3) == close(expected, rel=1e-3)
    assert expected * (1 + 1.01e-3) != close(expected, rel=1e-3)
    assert expected * (1 - 1.01e-3) != close(expected, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_absolute_limit(sign):
    expected = sign * 80e-12
    assert expected + 0.99e-14 == close(expected, abs=1e-14)
    assert expected + 1.01e-14 != close(expected, abs=1e-14)
    assert expected - 1.01e-14 != close(expected, abs=1e-14)


@pytest.mark.parametrize("tolerance", [{"rel": 0.5}, {"abs": 1e-12}, {"rel": 1.0}, {"rel": 0.01, "abs": 2 * FF}])
def test_tolerance_that_passes_half_double_or_the_negative_fails(tolerance):
    with pytest.raises(ValueError, match="also passes"):
        close(3 * FF, **tolerance)


def test_tolerance_just_inside_half_passes():
    assert 3 * FF == close(3 * FF, abs=1.49 * FF)
    with pytest.raises(ValueError, match="also passes"):
        close(3 * FF, abs=1.5 * FF)


def test_zero_needs_a_stated_absolute_tolerance():
    assert 1e-23 == close(0.0, abs=1e-22)
    assert 1e-21 != close(0.0, abs=1e-22)
    assert 1e-21 != close(0.0, rel=0.5)


@pytest.mark.parametrize("expected, tolerance, message", [
    (3 * FF, {}, "no tolerance"),
    ("3e-15", {"rel": 0.01}, "not a finite number"),
    (float("nan"), {"rel": 0.01}, "not a finite number"),
    (3 * FF, {"rel": -0.01}, "rel tolerance"),
    (3 * FF, {"abs": "1e-18"}, "abs tolerance"),
])
def test_garbled_figure_or_tolerance_fails(expected, tolerance, message):
    with pytest.raises(ValueError, match=message):
        close(expected, **tolerance)


def test_bare_comparisons_are_found():
    source = ("import numpy as np\nimport pytest\nfrom pytest import approx\n\n"
              "def test_a():\n    assert 1.0 == pytest.approx(1.0)\n"
              "    assert np.allclose([1.0], [1.0])\n    assert 2.0 == approx(2.0, rel=1e-3)\n"
              "    assert 2.0 == close(2.0, rel=1e-3)\n")
    assert loose(source, "case.py") == ["case.py:6: approx", "case.py:7: allclose", "case.py:8: approx"]


def test_garbled_test_file_fails():
    with pytest.raises(SyntaxError):
        loose("def test_a(:\n    pass\n", "case.py")


def test_every_figure_in_the_tests_states_its_tolerance():
    assert loose_in(Path(__file__).parent) == []


def test_folder_scan_skips_only_the_helper_and_its_tests(tmp_path):
    bare = "import pytest\n\ndef test_a():\n    assert 1.0 == pytest.approx(1.0)\n"
    for name in ("figures.py", "test_figures.py", "test_other.py"):
        (tmp_path / name).write_text(bare)
    assert loose_in(tmp_path) == ["test_other.py:4: approx"]
