"""Write time of the bitcell: Q=0 stored, WBL=VDD / WBLB=0 held by the write driver (ideal
here: the driver and the bit-line RC are the periphery's, measured in the array's pattern
test), WWL rises at T_WWL; write time = WWL 50 % -> Q at 90 % of VDD (the flipped state
regenerated, not just crossed)."""
from __future__ import annotations

import numpy as np

from elpix.bench import by_point
from elpix.runner import Job

from . import cell, rows as R

T_WWL = 0.2e-9
T_EDGE = 50e-12
T_STOP = 3e-9
KEYS = ["write_time"]


def _deck(name, p) -> Job:
    v = p.vdd
    lines = [f"* {name}: write 1 into Q=0", cell.header(p), cell.include(), cell.variant("full"),
             f"VDD vdd 0 {v:g}", f"VBL bl 0 {v:g}", "VBLB blb 0 0", "VR rwl 0 0",
             f"VWWL wwl 0 PWL(0 0 {T_WWL - T_EDGE / 2:.4g} 0 {T_WWL + T_EDGE / 2:.4g} {v:g})",
             "XC bl blb wwl rwl vdd vdd 0 q qb full", f".ic v(q)=0 v(qb)={v:g}",
             ".control", f"tran 2p {T_STOP:.4g}", "write @RAW@ v(q) v(qb) v(wwl)", "quit", ".endc", ".end"]
    return Job(name, "\n".join(lines) + "\n", tstop=T_STOP, meta={"point": p})


def jobs(points) -> list[Job]:
    return [_deck(f"wt_{p.tag}", p) for p in points]


def evaluate(results) -> list[dict]:
    rows = []
    for p, rs in by_point(results).items():
        r = rs[0]
        if not r.ok:
            rows.append({"point": p, "ok": False, "error": r.error})
            continue
        t, q = r["time"], r["v(q)"]
        i = np.nonzero(q > 0.9 * p.vdd)[0]
        ok = bool(i.size)
        tw = (t[i[0]] - T_WWL) * 1e9 if ok else float("nan")
        rows.append({"point": p, "ok": ok, "error": "" if ok else "cell not written", "write_time": tw})
    return rows


def figures(rows) -> dict:
    return R.figures(rows, KEYS)


def table(rows, sp):
    return R.table(rows, sp, KEYS)
