"""The specification table of a block (blocks/<block>/spec.toml) and checks against it."""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import BLOCKS
from .kit import KitError


@dataclass(frozen=True)
class Row:
    key: str
    name: str
    brief: str
    unit: str
    paper: str
    status: str
    reason: str
    bench: str
    min: float | None = None
    max: float | None = None

    @property
    def limit(self) -> str:
        if self.min is not None and self.max is not None:
            return f"{self.min:g}..{self.max:g} {self.unit}"
        if self.min is not None:
            return f"≥{self.min:g} {self.unit}"
        return f"≤{self.max:g} {self.unit}"

    def passes(self, value: float) -> bool:
        if value is None or not math.isfinite(value):
            return False
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True

    def margin(self, value: float) -> float:
        """Signed margin in % of the limit (positive = passes)."""
        if value is None or not math.isfinite(value):
            return float("-inf")
        ms = []
        if self.min is not None:
            ms.append((value - self.min) / abs(self.min) * 100)
        if self.max is not None:
            ms.append((self.max - value) / abs(self.max) * 100)
        return min(ms)


@dataclass(frozen=True)
class Spec:
    block: str
    rows: tuple[Row, ...]
    info: tuple[dict, ...]
    path: Path

    def __getitem__(self, key: str) -> Row:
        for r in self.rows:
            if r.key == key:
                return r
        raise KeyError(key)


def load(block: str = "pixel") -> Spec:
    path = BLOCKS / block / "spec.toml"
    if not path.exists():
        raise KitError(f"no spec for block '{block}' ({path})")
    d = tomllib.loads(path.read_text())
    rows = []
    for r in d["row"]:
        rows.append(Row(key=r["key"], name=r["name"], brief=r["brief"], unit=r["unit"],
                        paper=r.get("paper", "-"), status=r["status"], reason=r["reason"],
                        bench=r["bench"], min=r.get("min"), max=r.get("max")))
    return Spec(d["block"], tuple(rows), tuple(d.get("info", [])), path)
