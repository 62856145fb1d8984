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
        if committed.startswith("build/"):
            raise ValueError(f"committed view {committed} lies under build/")
        if not built.startswith("build/"):
            raise ValueError(f"built view {built} lies outside build/")


def test_rebuilt_pairs_committed_views_with_build_twins():
    pairs = rebuilt_pairs(ROOT / "signoff" / "rift.toml")
    check_pairs(pairs)
    committed = {c for c, _ in pairs}
    for folder in ("lef/*.lef", "lib/*.lib", "verilog/*.v", "doc/datasheets/*.md"):
        assert folder in committed


@pytest.mark.parametrize("pairs", [
    [("lef/*.lef", "lef/*.lef")],
    [("build/lef/*.lef", "build/lef/*.lef")],
    [("lef/*.lef", "out/lef/*.lef")],
    [],
])
def test_pair_check_refuses_self_comparison(pairs):
    with pytest.raises(ValueError):
        check_pairs(pairs)


def test_signoff_paths_judge_build_views():
    data = tomllib.loads((ROOT / "signoff" / "rift.toml").read_text())
    library = data["library"]
    assert library["layout"].startswith("build/")
    assert all(path.startswith("build/") for path in library["lef"])
    assert library["verilog"].startswith("build/")
