"""Transfer residual and clear residual.

One frame with photo-charge Q and its dark twin, both read as: transfer 1 -> read 0
(SHR, clear, SHS = the signal; then a second TX2 clear with the gate still floating and a
second sample SHS': what the first clear left in the storage channel) -> SN re-cleared ->
transfer 2 with no new light and no photodiode reset -> read 1 (what the first transfer
left in the photodiode).
    clear residual    = (SHS'0 - SHS0)(Q) - (same)(0), over read0(Q) - read0(0)
    transfer residual = (read1(Q) - read1(0)) / (read0(Q) - read0(0))
all at the column, the dark twin subtracted read by read. The second clear keeps the gate
floating because resetting it first would couple the floating SN down through the SG
overlap and the next clear would read that back as a false residual.
"""
from __future__ import annotations

import numpy as np

from elpix.bench import by_point as bench_by_point
from elpix.runner import Job, Result

from .. import drive
from .gain import deck_job, sample

Q_FS = 20000   # e-: the specified full scale


def jobs(points, q: int = Q_FS) -> list[Job]:
    out = []
    for p in points:
        f = drive.frame(p.vdd, reads=1, clears=2, transfers=2)
        for qq in (0, q):
            out.append(deck_job(f"resid_{p.tag}_q{qq}", p, f, q_light=qq))
    return out


def _reads(r: Result) -> np.ndarray:
    t = r.job.meta["t"]
    n = sum(1 for k in t if k.startswith("shs") and k[3:].isdigit())
    cds = [sample(r, "v(col)", t[f"shs{j}"]) - sample(r, "v(col)", t[f"shr{j}"]) for j in range(n)]
    second = sample(r, "v(col)", t["shs0_1"]) - sample(r, "v(col)", t["shs0"])
    return np.array(cds + [second])


def evaluate(results: list[Result]) -> list[dict]:
    by = bench_by_point(results, key=lambda m: m["q_light"])
    rows = []
    for p, rs in by.items():
        bad = [r for r in rs.values() if not r.ok]
        if bad or len(rs) != 2:
            rows.append({"point": p, "ok": False, "error": bad[0].error if bad else "missing run"})
            continue
        q = max(rs)
        d = _reads(rs[q]) - _reads(rs[0])
        rows.append({"point": p, "ok": True, "q": q, "signal": float(d[0]), "reads": d,
                     "clear_residual": float(d[-1] / d[0] * 100),
                     "transfer_residual": float(d[1] / d[0] * 100)})
    return rows


def table(rows, spec):
    tr, cl = spec["transfer_residual"], spec["clear_residual"]
    head = ["PVT", "signal mV", "transfer res. %", "clear res. %", "limit", "brief", "pass"]
    body, ok_all = [], True
    for r in rows:
        if not r["ok"]:
            body.append([r["point"].label, "FAIL: " + r["error"], "", "", tr.limit, tr.brief, "NO"])
            ok_all = False
            continue
        ok = tr.passes(abs(r["transfer_residual"])) and cl.passes(abs(r["clear_residual"]))
        ok_all &= ok
        body.append([r["point"].label, round(r["signal"] * 1e3, 1), round(r["transfer_residual"], 3),
                     round(r["clear_residual"], 3), f"{tr.limit} each", tr.brief, "yes" if ok else "NO"])
    return head, body, ok_all


def figures(rows) -> dict:
    if not rows or not all(r["ok"] for r in rows):
        return {"transfer_residual": float("nan"), "clear_residual": float("nan")}
    return {"transfer_residual": max(abs(r["transfer_residual"]) for r in rows),
            "clear_residual": max(abs(r["clear_residual"]) for r in rows)}
