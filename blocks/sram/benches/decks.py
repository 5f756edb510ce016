"""The bitcell's margin decks, for K cells at once (K=1: the corner benches; K>1: Monte
Carlo with the kit's `_mismatch` section, each instance drawing its own mismatch, or the
importance-sampled tail with explicit threshold offsets per instance).

- butterfly (DC): two open-loop half cells per sample: QI swept -> QB (inverter 2 with its
  pass gate), QBI swept -> Q (inverter 1). Different devices of one cell draw independently
  in the kit's model, so the two halves of a sample are statistically one cell.
  mode "hold": WWL=0, bit lines precharged at VDD; "read": WWL=VDD with both bit lines at
  VDD (the disturb a half-selected cell would see; info only: the row is written in full).
- write (DC): the write-mode butterfly (WBL=0, WBLB=VDD) at WWL levels 0.5..1.5 VDD; the
  lobe of the old state (Q=1) shrinks as WWL rises and the cell is written where it closes
  (static: the loop's stable points are the curves' crossings). Write margin = VDD - that
  WWL, interpolated (the WWL-sweep margin without tracing a bistable loop, so many cells
  share one deck); negative = the cell needs a word line above VDD.
- read current (DC): QI held at VDD (read driver on), RWL=VDD, RBL held at VDD.
"""
from __future__ import annotations

import numpy as np

from elpix.runner import Job

from . import cell

WM_WWL = (0.5, 1.5)     # x VDD: WWL range of the write margin (margins -0.5..+0.5 VDD)
WM_STEPS = 10           # WWL levels (0.1 VDD apart; the lobe size is interpolated between them)
WM_NPTS = 80            # sweep points of each write-mode butterfly
NPTS = 120              # butterfly sweep points (linear interpolation between them)


def _inst_params(offsets: list[dict] | None, k: int, devs: list[str]) -> str:
    if not offsets:
        return ""
    return " " + " ".join(f"d_{d}={offsets[k].get(d, 0.0):.6g}" for d in devs)


def butterfly(name: str, point, vdd: float, n: int = 1, mode: str = "hold",
              mismatch: bool = False, offsets: list[dict] | None = None, seed: int | None = None,
              meta: dict | None = None) -> Job:
    devs = [d["name"] for d in cell.device_lines()]
    os_ = offsets is not None
    wwl = vdd if mode == "read" else 0.0
    lines = [f"* {name}: butterfly ({mode}) of {n} cell(s)", cell.header(point, mismatch),
             cell.include(), cell.variant("half", open_loop=True, offsets=os_),
             f"VDD vdd 0 {vdd:g}", f"VBL bl 0 {vdd:g}", f"VWWL wwl 0 {wwl:g}", "VSW sw 0 0"]
    for k in range(n):
        p = _inst_params(offsets, k, devs)
        # A: QI swept, QB out (QBI tied to VDD: only inverter 1 sees it, which A does not read)
        lines.append(f"XA{k} bl bl wwl 0 bl vdd 0 qa{k} qba{k} sw vdd half{p}")
        # B: QBI swept, Q out
        lines.append(f"XB{k} bl bl wwl 0 bl vdd 0 qb{k} qbb{k} vdd sw half{p}")
    save = " ".join(f"v(qba{k}) v(qb{k})" for k in range(n))
    ctl = [".control"] + ([f"setseed {seed}", "reset"] if seed is not None else []) + [
        f"dc VSW 0 {vdd:g} {vdd / NPTS:.6g}", f"write @RAW@ v(sw) {save}", "quit", ".endc", ".end"]
    return Job(name, "\n".join(lines + ctl) + "\n", meta=dict(meta or {}, kind="bfly", n=n, vdd=vdd, mode=mode))


def write_margin(name: str, point, vdd: float, n: int = 1, mismatch: bool = False,
                 offsets: list[dict] | None = None, seed: int | None = None,
                 meta: dict | None = None) -> Job:
    devs = [d["name"] for d in cell.device_lines()]
    os_ = offsets is not None
    w0, w1 = WM_WWL[0] * vdd, WM_WWL[1] * vdd
    dw = (w1 - w0) / WM_STEPS
    lines = [f"* {name}: write margin of {n} cell(s): write-mode butterflies over a WWL sweep",
             cell.header(point, mismatch), cell.include(), cell.variant("half", open_loop=True, offsets=os_),
             f"VDD vdd 0 {vdd:g}", f"VBLB blb 0 {vdd:g}", "VBL bl 0 0", f"VWWL wwl 0 {w0:g}", "VSW sw 0 0"]
    for k in range(n):
        p = _inst_params(offsets, k, devs)
        lines.append(f"XA{k} bl blb wwl 0 vdd vdd 0 qa{k} qba{k} sw vdd half{p}")
        lines.append(f"XB{k} bl blb wwl 0 vdd vdd 0 qb{k} qbb{k} vdd sw half{p}")
    save = " ".join(f"v(qba{k}) v(qb{k})" for k in range(n))
    ctl = [".control"] + ([f"setseed {seed}", "reset"] if seed is not None else []) + [
        f"dc VSW 0 {vdd:g} {vdd / WM_NPTS:.6g} VWWL {w0:.6g} {w1 + dw / 2:.6g} {dw:.6g}",
        f"write @RAW@ v(sw) v(wwl) {save}", "quit", ".endc", ".end"]
    return Job(name, "\n".join(lines + ctl) + "\n", meta=dict(meta or {}, kind="wm", n=n, vdd=vdd))


def read_current(name: str, point, vdd: float, n: int = 1, mismatch: bool = False,
                 offsets: list[dict] | None = None, seed: int | None = None,
                 meta: dict | None = None) -> Job:
    devs = [d["name"] for d in cell.device_lines()]
    os_ = offsets is not None
    lines = [f"* {name}: read-port current of {n} cell(s)", cell.header(point, mismatch),
             cell.include(), cell.variant("half", open_loop=True, offsets=os_),
             f"VDD vdd 0 {vdd:g}"]
    for k in range(n):
        lines.append(f"VR{k} rbl{k} 0 {vdd:g}")
        lines.append(f"XR{k} vdd vdd 0 vdd rbl{k} vdd 0 q{k} qb{k} vdd 0 half{_inst_params(offsets, k, devs)}")
    save = " ".join(f"i(vr{k})" for k in range(n))
    ctl = [".control"] + ([f"setseed {seed}", "reset"] if seed is not None else []) + [
        "op", f"write @RAW@ {save}", "quit", ".endc", ".end"]
    return Job(name, "\n".join(lines + ctl) + "\n", meta=dict(meta or {}, kind="iread", n=n, vdd=vdd))


# ---------------------------------------------------------------- measurements
def snm(x: np.ndarray, qb_of_q: np.ndarray, q_of_qb: np.ndarray) -> float:
    """Static noise margin of a butterfly: side of the largest square in the smaller lobe
    (Seevinck). Curve 1: (x, f1(x)); curve 2 mirrored: (f2(y), y). Along each line
    y = x + c the distance between the curves is the diagonal of the square whose
    opposite corners touch them (exact for monotone curves); side = diagonal / sqrt 2.
    Negative when a lobe has closed (the cell is monostable)."""
    c1, t1 = qb_of_q - x, (x + qb_of_q) / np.sqrt(2)        # curve 1: c = y - x, t along the line
    c2, t2 = x - q_of_qb, (q_of_qb + x) / np.sqrt(2)        # curve 2 points (f2(y), y)
    o1, o2 = np.argsort(c1), np.argsort(c2)
    lo, hi = max(c1.min(), c2.min()), min(c1.max(), c2.max())
    c = np.linspace(lo, hi, 2000)
    d = np.interp(c, c1[o1], t1[o1]) - np.interp(c, c2[o2], t2[o2])
    # the lobes: c > 0 (Q low, QB high: upper-left) and c < 0 (lower-right)
    up, dn = d[c > 0], d[c < 0]
    a = (np.max(up) if up.size else -np.inf)
    b = (np.max(-dn) if dn.size else -np.inf)
    return float(min(a, b) / np.sqrt(2))


def snms(r) -> np.ndarray:
    n = r.job.meta["n"]
    x = r["v(sw)"]
    return np.array([snm(x, r[f"v(qba{k})"], r[f"v(qb{k})"]) for k in range(n)])


def lobes(x: np.ndarray, qb_of_q: np.ndarray, q_of_qb: np.ndarray) -> tuple[float, float]:
    """Signed square sides of the two lobes: (state Q=0/QB=1, state Q=1/QB=0)."""
    c1, t1 = qb_of_q - x, (x + qb_of_q) / np.sqrt(2)
    c2, t2 = x - q_of_qb, (q_of_qb + x) / np.sqrt(2)
    o1, o2 = np.argsort(c1), np.argsort(c2)
    lo, hi = max(c1.min(), c2.min()), min(c1.max(), c2.max())
    c = np.linspace(lo, hi, 2000)
    d = np.interp(c, c1[o1], t1[o1]) - np.interp(c, c2[o2], t2[o2])
    up, dn = d[c > 0], d[c < 0]
    return (float(np.max(up)) / np.sqrt(2) if up.size else -np.inf,
            float(np.max(-dn)) / np.sqrt(2) if dn.size else -np.inf)


def write_margins(r) -> np.ndarray:
    n, vdd = r.job.meta["n"], r.job.meta["vdd"]
    sw, wwl = r["v(sw)"], r["v(wwl)"]
    levels = np.unique(np.round(wwl, 9))
    out = []
    for k in range(n):
        lobe = []
        for w in levels:
            i = np.isclose(wwl, w, atol=1e-6)
            lobe.append(lobes(sw[i], r[f"v(qba{k})"][i], r[f"v(qb{k})"][i])[1])
        lobe = np.array(lobe)
        closed = np.nonzero(lobe <= 0)[0]
        if not closed.size:
            out.append(vdd - levels[-1])          # censored: still not written at 1.5 VDD
        elif closed[0] == 0:
            out.append(vdd - levels[0])           # censored: written below 0.5 VDD
        else:
            i = closed[0]
            w = levels[i - 1] + (levels[i] - levels[i - 1]) * lobe[i - 1] / (lobe[i - 1] - lobe[i])
            out.append(vdd - w)
    return np.array(out)


def read_currents(r) -> np.ndarray:
    n = r.job.meta["n"]
    return np.array([float(np.atleast_1d(r[f"i(vr{k})"])[0]) for k in range(n)])
