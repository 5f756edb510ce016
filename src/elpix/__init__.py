"""elpix: analog/mixed-signal IP on IHP SG13G2 (shared engine; blocks live in blocks/)."""
import os
from pathlib import Path

__version__ = "0.1.0"

REPO = Path(__file__).resolve().parents[2]
BLOCKS = REPO / "blocks"
# everything generated; ELPIX_BUILD moves it (parallel sessions, CI fault copies)
BUILD = Path(os.environ.get("ELPIX_BUILD", REPO / "build")).resolve()
