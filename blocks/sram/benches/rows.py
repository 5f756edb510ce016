"""Shared per-point row handling of the bitcell benches: a bench's evaluate() gives one row
per PVT point {point, ok, error, <key>: figure in the spec row's unit}; figures() takes the
worst by the limit's direction, table() prints each row's figure beside the limit."""
from __future__ import annotations

import math

from elpix import spec as S


def _spec():
    return S.load("sram")


def worst(key: str, vals: list[float]) -> float:
    if not vals or any(v is None or not math.isfinite(v) for v in vals):
        return float("nan")
    r = _spec()[key]
    return min(vals) if r.min is not None else max(vals)


def figures(rows: list[dict], keys: list[str]) -> dict:
    ok = bool(rows) and all(r["ok"] for r in rows)
    return {k: worst(k, [r.get(k) for r in rows]) if ok else float("nan") for k in keys}


def table(rows: list[dict], sp, keys: list[str], info: dict | None = None):
    """info: {column title: row key} of figures printed without a limit."""
    info = info or {}
    head = ["PVT"] + [f"{sp[k].name} [{sp[k].unit}] ({sp[k].limit})" for k in keys] + list(info) + ["pass"]
    body, ok_all = [], True
    for r in rows:
        if not r["ok"]:
            body.append([r["point"].label] + ["FAIL: " + r.get("error", "")] + [""] * (len(keys) + len(info) - 1) + ["NO"])
            ok_all = False
            continue
        ok = all(sp[k].passes(r[k]) for k in keys)
        ok_all &= ok
        body.append([r["point"].label] + [float(f"{r[k]:.4g}") for k in keys]
                    + [float(f"{r[v]:.4g}") for v in info.values()] + ["yes" if ok else "NO"])
    return head, body, ok_all
