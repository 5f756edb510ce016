"""Hold droop, 10 ms at 85 C: drift of the CDS output (FG-referred) over a 10 ms hold of
the storage, at dark and at full scale.

Method (run time stays short): the storage node SN is isolated during the hold (TX, TX2
off, FG held by RST at vhold), so the droop is the net leakage current into SN integrated
over 10 ms, seen through the conversion gain:
  1. a transient frame gives the SN voltage during the hold (dark and full scale);
  2. an operating-point deck of the held pixel, SN forced to that voltage by a bench
     source, gives the net leakage current into SN (junctions, TX/TX2 off-state);
  3. droop = I_leak * 10 ms / q * CG (CG from the gain bench at the same PVT).
`direct=True` also runs the 10 ms hold as a transient and reads the CDS change directly
(done once in the tests: it agrees with the leakage method).
"""
from __future__ import annotations

import numpy as np

from elpix.bench import render, sim_netlist
from elpix.corners import Point
from elpix.runner import Job, Result

from .. import drive
from .gain import Q_E, cds, deck_job

T_HOLD = 10e-3
Q_FS = 20000
CG_PACKET = 10000


def hot(points):
    """The spec row is at 85 C: every PVT point is moved to 85 C."""
    return sorted({Point(p.corner, 85.0, p.vdd) for p in points})


def jobs(points, direct: bool = False) -> list[Job]:
    op = drive.operating_point()
    out = []
    for p in hot(points):
        f = drive.frame(p.vdd)
        for q in (0, Q_FS):
            out.append(deck_job(f"droop_tr_{p.tag}_q{q}", p, f, q_inj=q, meta={"kind": "tran"}))
        out.append(deck_job(f"droop_cg_{p.tag}", p, f, q_inj=CG_PACKET, meta={"kind": "cg"}))
        for q in (0, Q_FS):
            # the hold state of the frame, SN forced: its level is filled in by evaluate()
            out.append(Job(f"droop_op_{p.tag}_q{q}", "", meta={"kind": "op", "point": p, "q": q, "t": f.t}))
        if direct:
            fl = drive.frame(p.vdd, hold=T_HOLD)
            for q in (0, Q_FS):
                out.append(deck_job(f"droop_long_{p.tag}_q{q}", p, fl, q_inj=q, maxstep=20e-6,
                                    meta={"kind": "long"}))
    return out


def _op_deck(p, vsn: float) -> str:
    op = drive.operating_point()
    lv = {k: drive.level(op, k, p.vdd) for k in op["levels"]}
    return render("pixel", "droop_op.cir.j2", label=p.label, corner=p.corner, temp=p.temp, vdd=p.vdd,
                  pixel=sim_netlist("pixel"), lv=lv, vsn=vsn)


def run(points, workdir, direct: bool = False, timeout: float = 600):
    """Two passes (transient, then operating points at the SN levels it found)."""
    from elpix import runner
    js = jobs(points, direct)
    first = runner.run([j for j in js if j.meta["kind"] != "op"], workdir, timeout=timeout, progress=False)
    by = {r.name: r for r in first}
    ops = []
    for j in js:
        if j.meta["kind"] != "op":
            continue
        p, q = j.meta["point"], j.meta["q"]
        tr = by[f"droop_tr_{p.tag}_q{q}"]
        if not tr.ok:
            continue
        t = tr.job.meta["t"]
        vsn = float(np.interp(t["row_on"] - 20e-9, tr["time"], tr["v(xpix.sn)"]))
        j.deck = _op_deck(p, vsn)
        j.meta["vsn"] = vsn
        ops.append(j)
    return first + runner.run(ops, workdir, timeout=timeout, progress=False)


def evaluate(results: list[Result]) -> list[dict]:
    by = {r.name: r for r in results}
    rows = []
    for p in sorted({r.job.meta["point"] for r in results}):
        need = [f"droop_cg_{p.tag}", f"droop_tr_{p.tag}_q0"]
        bad = [n for n in need if n not in by or not by[n].ok]
        if bad:
            rows.append({"point": p, "ok": False, "error": f"{bad[0]}: {by[bad[0]].error if bad[0] in by else 'missing'}"})
            continue
        cg = (cds(by[f"droop_cg_{p.tag}"])[0] - cds(by[f"droop_tr_{p.tag}_q0"])[0]) / CG_PACKET   # V/e- at FG
        row = {"point": p, "ok": True, "cg": cg * 1e6}
        for q in (0, Q_FS):
            r = by.get(f"droop_op_{p.tag}_q{q}")
            if r is None or not r.ok:
                row.update(ok=False, error=f"op q={q}: {r.error if r else 'missing'}")
                break
            i_leak = -float(np.real(r["i(vsn)"])[0])     # current the source must supply = leak out of SN
            # electrons leaking INTO SN (i_leak < 0 means SN loses electrons): FG-referred change
            dq = i_leak * T_HOLD / Q_E
            row[f"i_q{q}"] = i_leak
            row[f"vsn_q{q}"] = r.job.meta["vsn"]
            row[f"droop_q{q}"] = abs(dq * cg) * 1e3     # mV at FG
            lg0, lg1 = by.get(f"droop_long_{p.tag}_q{q}"), by.get(f"droop_tr_{p.tag}_q{q}")
            if lg0 is not None and lg0.ok:
                row[f"direct_q{q}"] = abs(cds(lg0)[0] - cds(lg1)[0]) * 1e3
        rows.append(row)
    return rows


def table(rows, spec):
    lim = spec["hold_droop"]
    head = ["PVT", "SN dark V", "droop dark mV", "SN FS V", "droop FS mV", "direct dark/FS mV", "limit",
            "brief", "paper", "pass"]
    body, ok_all = [], True
    for r in rows:
        if not r["ok"]:
            body.append([r["point"].label, "FAIL: " + r["error"], "", "", "", "", lim.limit, lim.brief, lim.paper, "NO"])
            ok_all = False
            continue
        worst = max(r["droop_q0"], r[f"droop_q{Q_FS}"])
        ok = lim.passes(worst)
        ok_all &= ok
        direct = (f"{r['direct_q0']:.3f}/{r[f'direct_q{Q_FS}']:.3f}" if "direct_q0" in r else "-")
        body.append([r["point"].label, round(r["vsn_q0"], 3), round(r["droop_q0"], 4), round(r[f"vsn_q{Q_FS}"], 3),
                     round(r[f"droop_q{Q_FS}"], 4), direct, lim.limit, lim.brief, lim.paper, "yes" if ok else "NO"])
    return head, body, ok_all


def figures(rows) -> dict:
    if not rows or not all(r["ok"] for r in rows):
        return {"hold_droop": float("nan")}
    return {"hold_droop": max(max(r["droop_q0"], r[f"droop_q{Q_FS}"]) for r in rows)}
