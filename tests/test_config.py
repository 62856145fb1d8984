import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def rebuilt_pairs(path):
    data = tomllib.loads(Path(path).read_text())
    return [(entry["committed"], entry["built"]) for entry in data.get("rebuilt", [])]


def check_pairs(pairs):
    if not pairs:
        raise ValueError("no [[rebuilt]] pairs")
    for committed, built in pairs:
        if committed == built:
            raise ValueError(f"{committed} is compared with itself")
        if committed.startswith(("build/", "$build/")):
            raise ValueError(f"committed view {committed} lies under the build folder")
        if not built.startswith("$build/"):
            raise ValueError(f"built view {built} lies outside the build folder")


def test_rebuilt_pairs_committed_views_with_build_twins():
    pairs = rebuilt_pairs(ROOT / "signoff" / "rift.toml")
    check_pairs(pairs)
    committed = {c for c, _ in pairs}
    for folder in ("lef/*.lef", "lib/*.lib", "verilog/*.v", "doc/datasheets/*.md"):
        assert folder in committed


@pytest.mark.parametrize("pairs", [
    [("lef/*.lef", "lef/*.lef")],
    [("build/lef/*.lef", "build/lef/*.lef")],
    [("$build/lef/*.lef", "$build/lib/*.lib")],
    [("lef/*.lef", "out/lef/*.lef")],
    [("lef/*.lef", "build/lef/*.lef")],
    [],
])
def test_pair_check_refuses_self_comparison(pairs):
    with pytest.raises(ValueError):
        check_pairs(pairs)


def test_signoff_paths_judge_build_views():
    data = tomllib.loads((ROOT / "signoff" / "rift.toml").read_text())
    assert data["vars"] == {"build": "build"}
    library = data["library"]
    assert library["layout"].startswith("$build/")
    assert all(path.startswith("$build/") for path in library["lef"])
    assert library["verilog"].startswith("$build/")


def test_limits_name_the_build_folder_by_its_variable():
    text = (ROOT / "signoff" / "rift.limits.toml").read_text()
    data = tomllib.loads(text)
    assert all(path.startswith("$build/") for corner in data["corner"] for path in corner["lib"])
    assert " build/" not in text and '"build/' not in text
