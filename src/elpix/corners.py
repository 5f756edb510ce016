"""PVT points: process corner x temperature x supply, validated against the kit."""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from .kit import KitError

MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
# the kit's models are characterised -40..125 C (diodes.lib, moshv header); we refuse beyond
TEMP_RANGE = (-40.0, 125.0)
# supply range when no block is named (the pixel's 3.3 V devices); a block declares its own
# in block.toml [pvt] vdd_range and the CLI passes it (matrix(..., block=...))
VDD_RANGE = (2.5, 3.8)


@dataclass(frozen=True, order=True)
class Point:
    corner: str = "mos_tt"
    temp: float = 27.0
    vdd: float = 3.3

    @property
    def label(self) -> str:
        return f"{self.corner.removeprefix('mos_')}/{self.temp:g}C/{self.vdd:g}V"

    @property
    def tag(self) -> str:
        return f"{self.corner}_{self.temp:g}_{self.vdd:g}".replace("-", "m").replace(".", "p")


def parse_corners(text: str) -> list[str]:
    out = []
    for c in [c.strip() for c in text.split(",") if c.strip()]:
        name = c if c.startswith("mos_") else f"mos_{c}"
        if name not in MOS_CORNERS:
            raise KitError(f"unknown corner '{c}': use one of {','.join(MOS_CORNERS)}")
        out.append(name)
    if not out:
        raise KitError("no corner given")
    return out


def _floats(text: str, what: str, lo: float, hi: float, unit: str) -> list[float]:
    out = []
    for t in [t.strip() for t in str(text).split(",") if t.strip()]:
        try:
            v = float(t)
        except ValueError:
            raise KitError(f"bad {what} '{t}': not a number") from None
        if not lo <= v <= hi:
            raise KitError(f"bad {what} {v:g} {unit}: outside {lo:g}..{hi:g} {unit}")
        out.append(v)
    if not out:
        raise KitError(f"no {what} given")
    return out


def parse_temps(text: str, rng: tuple[float, float] = TEMP_RANGE) -> list[float]:
    return _floats(text, "temperature", *rng, "C")


def parse_vdds(text: str, rng: tuple[float, float] = VDD_RANGE) -> list[float]:
    return _floats(text, "supply", *rng, "V")


def ranges(block: str | None) -> tuple[tuple[float, float], tuple[float, float]]:
    """(temperature range, supply range) a block declares; the defaults without a block."""
    if block is None:
        return TEMP_RANGE, VDD_RANGE
    from .blockcfg import temp_range, vdd_range
    return temp_range(block), vdd_range(block)


def matrix(corners: str, temps: str, vdds: str, block: str | None = None) -> list[Point]:
    tr, vr = ranges(block)
    return [Point(c, t, v) for c, t, v in
            product(parse_corners(corners), parse_temps(temps, tr), parse_vdds(vdds, vr))]


def nominal_args(a) -> None:
    """CLI: fill --corner/--temp/--vdd left out with the block's nominal point."""
    from .blockcfg import nominal
    nom = nominal(a.block)
    if getattr(a, "corner", None) is None:
        a.corner = nom.corner
    if getattr(a, "temp", None) is None:
        a.temp = f"{nom.temp:g}"
    if getattr(a, "vdd", None) is None:
        a.vdd = f"{nom.vdd:g}"


# the pixel's CI points (tests/conftest.py); each block declares its own in block.toml
TYPICAL = Point("mos_tt", 27.0, 3.3)
SLOW_COLD_LOW = Point("mos_ss", -20.0, 2.97)
FAST_HOT_HIGH = Point("mos_ff", 85.0, 3.63)
