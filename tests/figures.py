import ast
import math
from pathlib import Path

import pytest

LOOSE = {"approx", "isclose", "allclose"}


def close(expected, *, rel=None, abs=None):
    """pytest.approx with the tolerance stated and no absolute floor left over.

    Given only rel, pytest.approx still passes anything within 1e-12, which covers every femtofarad and
    femtojoule figure, so a tolerance that is not stated is zero here.
    """
    if rel is None and abs is None:
        raise ValueError(f"no tolerance stated for {expected!r}")
    if not isinstance(expected, (int, float)) or not math.isfinite(expected):
        raise ValueError(f"expected figure {expected!r} is not a finite number")
    for name, value in (("rel", rel), ("abs", abs)):
        if value is not None and not (isinstance(value, (int, float)) and value >= 0):
            raise ValueError(f"{name} tolerance {value!r} is not a number of zero or more")
    bound = pytest.approx(expected, rel=rel or 0.0, abs=abs or 0.0)
    if expected:
        for wrong in (expected / 2, expected * 2, -expected):
            if wrong == bound:
                raise ValueError(f"the tolerance on {expected:g} also passes {wrong:g}")
    return bound


def loose(source, name):
    """Lines of source that compare numbers by a tolerance other than close()."""
    found = []
    for node in ast.walk(ast.parse(source, name)):
        if isinstance(node, ast.Call):
            function = node.func
            called = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", "")
            if called in LOOSE:
                found.append((node.lineno, called))
    return [f"{name}:{line}: {called}" for line, called in sorted(found)]


def loose_in(folder, own=("figures.py", "test_figures.py")):
    found = []
    for path in sorted(Path(folder).glob("*.py")):
        if path.name not in own:
            found += loose(path.read_text(), path.name)
    return found
