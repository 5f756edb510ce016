"""Shutter efficiency and dark signal (no brief limit; printed beside the paper).

Shutter efficiency: the same light (charge Q over the same window) falls once during the
exposure and once during the hold with the shutter closed (AB draining the photodiode, TX
off); PLS = S_hold / S_exposure (dark twin subtracted), efficiency = 1 - PLS (paper: 600:1,
99.84 %).
Dark signal: dark frames with the exposure lengthened by dT; the CDS slope, FG-referred, in
mV/ms. It is the kit's dantenna leakage (an antenna-diode model, not a photodiode: about
1.8 pA/um^2 at 27 C), which no real n+/p photodiode shows; the storage's own dark signal is
the droop bench's.
"""
from __future__ import annotations

import math

import numpy as np

from elpix.bench import by_point as bench_by_point
from elpix.runner import Job, Result

from .. import drive
from .gain import cds, deck_job

Q = 20000
EXP_LONG = 1.5e-6


def jobs(points, q: int = Q) -> list[Job]:
    out = []
    for p in points:
        f = drive.frame(p.vdd)
        fl = drive.frame(p.vdd, exp=EXP_LONG)
        out += [deck_job(f"shut_{p.tag}_dark", p, f, meta={"kind": "dark", "exp": f.t["exp_end"] - f.t["exp_start"]}),
                deck_job(f"shut_{p.tag}_exp", p, f, q_light=q, meta={"kind": "exp"}),
                deck_job(f"shut_{p.tag}_hold", p, f, q_light=q, light="hold_light", meta={"kind": "hold"}),
                deck_job(f"shut_{p.tag}_darklong", p, fl, meta={"kind": "darklong",
                                                                  "exp": fl.t["exp_end"] - fl.t["exp_start"]})]
    return out


def evaluate(results: list[Result]) -> list[dict]:
    by = bench_by_point(results, key=lambda m: m["kind"])
    rows = []
    for p, rs in by.items():
        bad = [r for r in rs.values() if not r.ok]
        if bad or len(rs) != 4:
            rows.append({"point": p, "ok": False, "error": bad[0].error if bad else "missing run"})
            continue
        d = cds(rs["dark"])[0]
        s_exp = cds(rs["exp"])[0] - d
        s_hold = cds(rs["hold"])[0] - d
        pls = s_hold / s_exp
        dt = rs["darklong"].job.meta["exp"] - rs["dark"].job.meta["exp"]
        dark_rate = (cds(rs["darklong"])[0] - d) / dt * 1e-3 * 1e3     # mV/ms at FG
        rows.append({"point": p, "ok": True, "s_exp": s_exp, "s_hold": s_hold, "pls": pls,
                     "efficiency": (1 - pls) * 100,
                     "pls_db": 20 * math.log10(abs(pls)) if pls else -math.inf, "dark_rate": dark_rate})
    return rows


def table(rows, spec):
    info = {i["key"]: i for i in spec.info}
    head = ["PVT", "signal (exp) mV", "signal (hold) mV", "PLS", "shutter eff. %", "PLS dB", "paper",
            "dark signal mV/ms (PD)", "paper"]
    body = []
    for r in rows:
        if not r["ok"]:
            body.append([r["point"].label, "FAIL: " + r["error"]] + [""] * 7)
            continue
        body.append([r["point"].label, round(r["s_exp"] * 1e3, 1), round(r["s_hold"] * 1e3, 4),
                     f"1:{1/abs(r['pls']):.0f}" if r["pls"] else "-", round(r["efficiency"], 4),
                     round(r["pls_db"], 1), info["shutter_efficiency"]["paper"], round(r["dark_rate"], 1),
                     info["dark_signal"]["paper"]])
    return head, body, all(r["ok"] for r in rows)


def figures(rows) -> dict:
    if not rows or not all(r["ok"] for r in rows):
        return {"shutter_efficiency": float("nan"), "dark_signal": float("nan")}
    return {"shutter_efficiency": min(r["efficiency"] for r in rows),
            "dark_signal": max(r["dark_rate"] for r in rows)}
