"""A block's own declarations (blocks/<block>/block.toml): its cell, PVT matrix and the
spec check's points. The engine reads these instead of assuming any block."""
from __future__ import annotations

import tomllib
from functools import lru_cache

from . import BLOCKS
from .corners import Point
from .kit import KitError


@lru_cache(maxsize=None)
def config(block: str) -> dict:
    path = BLOCKS / block / "block.toml"
    if not path.exists():
        raise KitError(f"unknown block '{block}' (no {path.relative_to(BLOCKS.parent)})")
    return tomllib.loads(path.read_text())


def check_points(block: str) -> list[Point]:
    return [Point(c, float(t), float(v)) for c, t, v in config(block)["pvt"]["check_points"]]
