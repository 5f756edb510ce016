"""Brute-force transient write-and-read Monte Carlo at the low supply (kit `_mismatch`
section, fixed seed): every sample is one cell with its own read bit line (C_RBL of 64 rows,
a kit pmos precharge device, and the other 63 cells of its column as one m=63 instance
storing 1: the worst leakage), written and read back through one full sequence:

  write 1 (WWL pulse, WBL=VDD/WBLB=0) -> read (RWL, RBL must fall below VDD/2 by the sense
  time) -> write 0 -> read (RBL must stay above VDD/2).

Pulse widths are the spec's budgets (write_time, read_time), not stretched: a sample fails
when its stored value after a write or its RBL at a sense time is wrong. Drivers of WBL,
WWL and RWL are ideal (the periphery is milestone 2)."""
from __future__ import annotations

import numpy as np

from elpix import runner
from elpix.bench import workdir
from elpix.montecarlo import seed as mc_seed
from elpix.runner import Job
from elpix.spec import load as load_spec

from . import cell, readport as RP

EDGE = 50e-12


def timeline(vdd: float) -> dict:
    sp = load_spec("sram")
    tw, tr = sp["write_time"].max * 1e-9, sp["read_time"].max * 1e-9
    t = {}
    t["w1"] = (0.3e-9, 0.3e-9 + tw)                   # WWL high
    t["pre1_off"] = t["w1"][1] + 0.2e-9
    t["r1"] = (t["pre1_off"] + 0.1e-9, t["pre1_off"] + 0.1e-9 + tr)   # RWL high; sense at its end
    t["pre1_on"] = t["r1"][1] + 0.1e-9
    t["w0"] = (t["pre1_on"] + 0.3e-9, t["pre1_on"] + 0.3e-9 + tw)
    t["pre2_off"] = t["w0"][1] + 0.2e-9
    t["r0"] = (t["pre2_off"] + 0.1e-9, t["pre2_off"] + 0.1e-9 + tr)
    t["stop"] = t["r0"][1] + 0.2e-9
    return t


def _pwl(v: float, windows: list[tuple[float, float]], inverted: bool = False) -> str:
    lo, hi = (v, 0.0) if inverted else (0.0, v)
    pts = [(0.0, lo)]
    for a, b in windows:
        pts += [(a - EDGE / 2, lo), (a + EDGE / 2, hi), (b - EDGE / 2, hi), (b + EDGE / 2, lo)]
    return "PWL(" + " ".join(f"{t:.5g} {x:g}" for t, x in pts) + ")"


def deck(name: str, p, n: int, seed: int) -> Job:
    v = p.vdd
    t = timeline(v)
    wbl = f"PWL(0 {v:g} {t['pre1_on']:.5g} {v:g} {t['pre1_on'] + EDGE:.5g} 0)"
    wblb = f"PWL(0 0 {t['pre1_on']:.5g} 0 {t['pre1_on'] + EDGE:.5g} {v:g})"
    # precharge gate low (on) except while reading
    pre = _pwl(v, [(t["pre1_off"], t["pre1_on"]), (t["pre2_off"], t["stop"] + 1e-9)])
    lines = [f"* {name}: brute-force write/read of {n} cells", cell.header(p, mismatch=True), cell.include(),
             cell.variant("full"), f"VDD vdd 0 {v:g}", f"VWBL wbl 0 {wbl}", f"VWBLB wblb 0 {wblb}",
             f"VWWL wwl 0 {_pwl(v, [t['w1'], t['w0']])}", f"VRWL rwl 0 {_pwl(v, [t['r1'], t['r0']])}",
             f"VPRE preb 0 {pre}", "VOFF off 0 0"]
    ics = []
    for k in range(n):
        lines += [f"XC{k} wbl wblb wwl rwl rbl{k} vdd 0 q{k} qb{k} full",
                  f"XO{k} vdd vdd off off rbl{k} vdd 0 qo{k} qbo{k} full m={RP.N_ROWS - 1}",
                  f"XP{k} rbl{k} preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1",
                  f"CW{k} rbl{k} 0 {RP.c_rbl():.4g}"]
        ics.append(f".ic v(q{k})=0 v(qb{k})={v:g} v(qo{k})={v:g} v(qbo{k})=0 v(rbl{k})={v:g}")
    save = " ".join(f"v(q{k}) v(rbl{k})" for k in range(n))
    ctl = [".control", f"setseed {seed}", "reset", f"tran 10p {t['stop']:.5g}",
           f"write @RAW@ {save}", "quit", ".endc", ".end"]
    return Job(name, "\n".join(lines + ics + ctl) + "\n", tstop=t["stop"], meta={"point": p, "n": n})


def check(r) -> dict:
    """Per sample: stored after write 1 / write 0, RBL at the two sense times."""
    p, n = r.job.meta["point"], r.job.meta["n"]
    v, t = p.vdd, timeline(p.vdd)
    tt = r["time"]
    at = lambda y, x: float(np.interp(x, tt, y))  # noqa: E731
    fails, worst = [], {"rbl1": -np.inf, "rbl0": np.inf}
    for k in range(n):
        q, rbl = r[f"v(q{k})"], r[f"v(rbl{k})"]
        w1 = at(q, t["w1"][1] + 0.1e-9) > v / 2
        w0 = at(q, t["w0"][1] + 0.1e-9) < v / 2
        r1, r0 = at(rbl, t["r1"][1]), at(rbl, t["r0"][1])
        worst["rbl1"], worst["rbl0"] = max(worst["rbl1"], r1), min(worst["rbl0"], r0)
        if not (w1 and w0 and r1 < v / 2 and r0 > v / 2):
            fails.append(k)
    return {"fails": fails, **worst}


def run(point, n: int, master: int, chunk: int = 50, timeout: float = 3600.0) -> dict:
    jobs = [deck(f"bf_{point.tag}_s{master}_{c}", point, min(chunk, n - c), mc_seed(master, 1000 + c // chunk))
            for c in range(0, n, chunk)]
    res = runner.run(jobs, workdir("sram", f"bruteforce_{master}_{n}"), timeout=timeout, progress=False)
    out = {"n": 0, "fails": 0, "errors": [], "rbl1_worst": -np.inf, "rbl0_worst": np.inf}
    for r in res:
        if not r.ok:
            out["errors"].append(f"{r.name}: {r.error}")
            continue
        c = check(r)
        out["n"] += r.job.meta["n"]
        out["fails"] += len(c["fails"])
        out["rbl1_worst"] = max(out["rbl1_worst"], c["rbl1"])
        out["rbl0_worst"] = min(out["rbl0_worst"], c["rbl0"])
    return out
