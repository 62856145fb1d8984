import os
import tomllib
from pathlib import Path

import pytest

from rift import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# the netlist stage reads its model bins through these, as the build does
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "sky130A")


@pytest.fixture(scope="session")
def rules():
    return rule_table.load()


@pytest.fixture
def rule_data():
    return tomllib.loads(rule_table.DEFAULT_PATH.read_text())


@pytest.fixture(scope="session")
def cases():
    return CASES
