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
