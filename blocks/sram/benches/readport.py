"""Read port on a full read bit line with the worst leakage of the other cells.

A column of N_ROWS cells on one RBL: the addressed cell, and the other N_ROWS-1 cells as
one instance of the same cell with m = N_ROWS-1 (their junctions load the line and they
leak through their read stacks with RWL=0). The RBL starts precharged to VDD (the
precharge device is the periphery's), RWL rises at T_RWL:
  read '1' (RBL must fall): addressed Q=1, the others Q=0 (no help from their leakage);
  read '0' (RBL must stay):  addressed Q=0, the others Q=1 (every read driver on, leaking
                             through its off access device: the worst droop).
Figures: read current (DC, RBL at VDD), read time (RWL 50 % -> RBL at VDD/2, read '1'),
sense margin at T_SENSE after RWL: min(VDD/2 - V_1, V_0 - VDD/2) against a sense
threshold at VDD/2, and the read '0' droop.
"""
from __future__ import annotations

from elpix.bench import by_point
from elpix.runner import Job

from . import cell, decks, rows as R

N_ROWS = 64          # rows on one RBL: the line buffer's macro is 64 words x 40 bits (size.py)
C_WIRE_CELL = 0.3e-15  # F per cell of RBL metal (est.: ~2.4 um Metal2 at ~0.12 fF/um incl. fringe)
C_SENSE = 2e-15      # F: the sense inverter's gate plus precharge drain (periphery, est.)
T_RWL = 0.2e-9       # s: RWL 50 % point
T_EDGE = 50e-12      # s: RWL rise time
T_SENSE = 3.0e-9     # s: RBL development budget within the read cycle (size.py)
KEYS = ["read_current", "read_time", "rbl_sense_margin"]


def c_rbl() -> float:
    return N_ROWS * C_WIRE_CELL + C_SENSE


def _deck(name, p, q: int) -> Job:
    v = p.vdd
    tstop = T_RWL + T_SENSE + 0.5e-9
    lines = [f"* {name}: RBL with {N_ROWS} cells, addressed Q={q}", cell.header(p), cell.include(),
             cell.variant("full"),
             f"VDD vdd 0 {v:g}", f"VBL bl 0 {v:g}", "VW wwl 0 0", "VOFF off 0 0",
             f"VRWL rwl 0 PWL(0 0 {T_RWL - T_EDGE / 2:.4g} 0 {T_RWL + T_EDGE / 2:.4g} {v:g})",
             "XA bl bl wwl rwl rbl vdd 0 qa qba full",
             f"XO bl bl wwl off rbl vdd 0 qo qbo full m={N_ROWS - 1}",
             f"CW rbl 0 {c_rbl():.4g}",
             f".ic v(rbl)={v:g} v(qa)={v * q:g} v(qba)={v * (1 - q):g} v(qo)={v * (1 - q):g} v(qbo)={v * q:g}",
             ".control", f"tran 5p {tstop:.4g}", "write @RAW@ v(rbl) v(rwl) v(qa) v(qo)", "quit", ".endc", ".end"]
    return Job(name, "\n".join(lines) + "\n", tstop=tstop, meta={"point": p, "what": f"r{q}"})


def jobs(points) -> list[Job]:
    out = []
    for p in points:
        out += [_deck(f"rd1_{p.tag}", p, 1), _deck(f"rd0_{p.tag}", p, 0),
                decks.read_current(f"iread_{p.tag}", p, p.vdd, meta={"point": p, "what": "i"})]
    return out


def _at(t, y, t0):
    import numpy as np
    return float(np.interp(t0, t, y))


def _cross_down(t, y, level):
    import numpy as np
    i = np.nonzero(y < level)[0]
    if not i.size or i[0] == 0:
        return float("nan")
    k = i[0]
    return float(t[k - 1] + (t[k] - t[k - 1]) * (y[k - 1] - level) / (y[k - 1] - y[k]))


def evaluate(results) -> list[dict]:
    rows = []
    for p, rs in by_point(results, key=lambda m: m["what"]).items():
        bad = [r for r in rs.values() if not r.ok]
        if bad:
            rows.append({"point": p, "ok": False, "error": f"{bad[0].name}: {bad[0].error}"})
            continue
        v = p.vdd
        r1, r0 = rs["r1"], rs["r0"]
        ts = T_RWL + T_SENSE
        v1, v0 = _at(r1["time"], r1["v(rbl)"], ts), _at(r0["time"], r0["v(rbl)"], ts)
        tr = _cross_down(r1["time"], r1["v(rbl)"], v / 2) - T_RWL
        held = (abs(_at(r1["time"], r1["v(qa)"], ts) - v) < 0.2 * v
                and abs(_at(r0["time"], r0["v(qo)"], ts) - v) < 0.2 * v)
        rows.append({"point": p, "ok": held, "error": "" if held else "stored data disturbed",
                     "read_current": -1e6 * decks.read_currents(rs["i"])[0],
                     "read_time": tr * 1e9,
                     "rbl_sense_margin": 1e3 * min(v / 2 - v1, v0 - v / 2),
                     "droop0": 1e3 * (v - v0)})
    return rows


def figures(rows) -> dict:
    return R.figures(rows, KEYS)


def table(rows, sp):
    return R.table(rows, sp, KEYS, info={"read-0 droop at sense [mV]": "droop0"})
