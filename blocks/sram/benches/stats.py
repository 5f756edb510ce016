"""Tail arithmetic without scipy."""
from __future__ import annotations

import math


def z_of_tail(p: float) -> float:
    """z with P(Z > z) = p for a standard normal Z (bisection on erfc)."""
    lo, hi = -40.0, 40.0
    for _ in range(200):
        mid = (lo + hi) / 2
        if 0.5 * math.erfc(mid / math.sqrt(2)) > p:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2
