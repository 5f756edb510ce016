"""Shared fixtures: the kit environment and PVT points of the fast CI tier."""
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "blocks"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"

from elpix.corners import FAST_HOT_HIGH, SLOW_COLD_LOW, TYPICAL  # noqa: E402

CI_POINTS = [TYPICAL, SLOW_COLD_LOW, FAST_HOT_HIGH]


@pytest.fixture(scope="session")
def ci_points():
    return CI_POINTS


def pytest_collection_modifyitems(items):
    """The sign-off and the planted faults read the schematic spec check's results
    (build/results/<block>_schematic.json): run them after it, not before (one spec check
    per CI run instead of two). Stable sort: every other test keeps its order."""
    late = ("test_signoff.py", "test_faults.py")
    items.sort(key=lambda it: late.index(it.path.name) + 1 if it.path.name in late else 0)
