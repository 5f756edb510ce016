"""Partial readout (the paper's multiple read of a large charge): the TX2 high level is
lowered so that one clear cannot empty the storage; the row is read N times (RST preset of
the gate, SHR, TX2 clear, SHS each time) and the sum of the dark-subtracted reads is held
against one full read (nominal TX2 level) of the same charge. Goal: error <= 1 %.
"""
from __future__ import annotations

import numpy as np

from elpix.bench import by_point as bench_by_point
from elpix.runner import Job, Result

from .. import drive
from .gain import deck_job, sample

Q = 20000
READS = 4
VTX2_LOW = 2.2     # V: with vhold = 1.6 V the clear stalls once the gate has risen ~0.3 V


def jobs(points, q: int = Q, reads: int = READS, vtx2_low: float = VTX2_LOW) -> list[Job]:
    out = []
    for p in points:
        fl = drive.frame(p.vdd, reads=reads, vtx2h=vtx2_low)
        fn = drive.frame(p.vdd)
        for qq in (0, q):
            out.append(deck_job(f"partial_{p.tag}_q{qq}", p, fl, q_light=qq, meta={"kind": "partial"}))
            out.append(deck_job(f"full_{p.tag}_q{qq}", p, fn, q_light=qq, meta={"kind": "full"}))
    return out


def _reads(r: Result) -> np.ndarray:
    t = r.job.meta["t"]
    n = sum(1 for k in t if k.startswith("shs") and k[3:].isdigit())
    return np.array([sample(r, "v(col)", t[f"shs{j}"]) - sample(r, "v(col)", t[f"shr{j}"]) for j in range(n)])


def evaluate(results: list[Result]) -> list[dict]:
    by = bench_by_point(results, key=lambda m: (m["kind"], m["q_light"]))
    rows = []
    for p, rs in by.items():
        bad = [r for r in rs.values() if not r.ok]
        if bad or len(rs) != 4:
            rows.append({"point": p, "ok": False, "error": bad[0].error if bad else "missing run"})
            continue
        q = max(k[1] for k in rs)
        parts = _reads(rs[("partial", q)]) - _reads(rs[("partial", 0)])
        full = float((_reads(rs[("full", q)]) - _reads(rs[("full", 0)]))[0])
        rows.append({"point": p, "ok": True, "parts": parts, "full": full, "sum": float(parts.sum()),
                     "first_share": float(parts[0] / full * 100),
                     "error_pct": float((parts.sum() - full) / full * 100)})
    return rows


def table(rows, spec):
    head = ["PVT", "full read mV", "reads mV", "sum mV", "first read %", "error %", "goal", "pass"]
    body, ok_all = [], True
    for r in rows:
        if not r["ok"]:
            body.append([r["point"].label, "FAIL: " + r["error"], "", "", "", "", "≤1 %", "NO"])
            ok_all = False
            continue
        ok = abs(r["error_pct"]) <= 1.0 and r["first_share"] < 90      # it must really be partial
        ok_all &= ok
        body.append([r["point"].label, round(r["full"] * 1e3, 1), " ".join(f"{x*1e3:.1f}" for x in r["parts"]),
                     round(r["sum"] * 1e3, 1), round(r["first_share"], 1), round(r["error_pct"], 3), "≤1 %",
                     "yes" if ok else "NO"])
    return head, body, ok_all
