"""A block's own declarations (blocks/<block>/block.toml): its cell, devices and model
library, PVT matrix, nominal point, allowed supply/temperature range and the spec check's
points. The engine reads these instead of assuming any block.

    cell = "..."
    [devices]  library = "cornerMOSlv.lib"   nmos = "sg13_lv_nmos"   pmos = "sg13_lv_pmos"
    [pvt]      nominal = [corner, temp, vdd]   vdd_range = [lo, hi]   temp_range = [lo, hi]
               check_points = [[corner, temp, vdd], ...]   corners/temps/vdds = the full matrix
"""
from __future__ import annotations

import tomllib
from functools import lru_cache

from . import BLOCKS
from .corners import MOS_CORNERS, TEMP_RANGE, Point
from .kit import KitError

# the kit's MOS corner libraries and the device family each one defines
LIBRARIES = {"cornerMOSlv.lib": "lv", "cornerMOShv.lib": "hv"}


@lru_cache(maxsize=None)
def config(block: str) -> dict:
    path = BLOCKS / block / "block.toml"
    if not path.exists():
        raise KitError(f"unknown block '{block}' (no {path.relative_to(BLOCKS.parent)})")
    return tomllib.loads(path.read_text())


def _pvt(block: str) -> dict:
    pvt = config(block).get("pvt")
    if not pvt:
        raise KitError(f"blocks/{block}/block.toml has no [pvt] table")
    return pvt


def check_points(block: str) -> list[Point]:
    return [Point(c, float(t), float(v)) for c, t, v in _pvt(block)["check_points"]]


def devices(block: str) -> dict:
    """{library, family ('lv'|'hv'), nmos, pmos} the block's netlists and benches use."""
    d = config(block).get("devices")
    if not d or "library" not in d:
        raise KitError(f"blocks/{block}/block.toml has no [devices] library")
    lib = d["library"]
    if lib not in LIBRARIES:
        raise KitError(f"blocks/{block}/block.toml: unknown model library '{lib}' "
                       f"(use one of {', '.join(LIBRARIES)})")
    fam = LIBRARIES[lib]
    return {"library": lib, "family": fam, "nmos": d.get("nmos", f"sg13_{fam}_nmos"),
            "pmos": d.get("pmos", f"sg13_{fam}_pmos")}


def nominal(block: str) -> Point:
    """The block's nominal point (CLI defaults): [pvt] nominal, else the first check point."""
    pvt = _pvt(block)
    if "nominal" in pvt:
        c, t, v = pvt["nominal"]
        return Point(c, float(t), float(v))
    return check_points(block)[0]


def vdd_range(block: str) -> tuple[float, float]:
    lo, hi = _pvt(block)["vdd_range"]
    return float(lo), float(hi)


def temp_range(block: str) -> tuple[float, float]:
    lo, hi = _pvt(block).get("temp_range", TEMP_RANGE)
    return max(float(lo), TEMP_RANGE[0]), min(float(hi), TEMP_RANGE[1])


def pvt_matrix(block: str) -> tuple[list[str], list[float], list[float]]:
    """The block's full PVT matrix (corners, temperatures, supplies)."""
    pvt = _pvt(block)
    corners = list(pvt.get("corners", MOS_CORNERS))
    return corners, [float(t) for t in pvt["temps"]], [float(v) for v in pvt["vdds"]]
