"""Column settling within the row time: the pixel drives a 2 pF column biased at 5 uA by a
transistor current sink (bench elements).

Steps, each measured to within 1 mV of the value the column settles to:
  full-scale to dark: previous row (A) at full scale (20 ke- + the dark pedestal, read at
      SHS) to this row (B) dark, held at its reset level by RST: the whole swing is one
      downward step, slewed by the 5 uA sink. Timed from the ROW switch.
  reset release: B's RST opens T_REL after the switch (feedthrough step); timed from then
      to within 1 mV of B's SHR value.
  SHR to SHS: row A's own signal step; timed from the end of the TX2 clear (after which
      the gate no longer moves) to within 1 mV of the SHS value.
(B's gate must not float before it is selected: the column swing would then couple into
it through the SF's gate-source capacitance and shift its SHR level.)
"""
from __future__ import annotations

import numpy as np

from elpix.bench import render, sim_netlist
from elpix.runner import Job, Result

from .. import drive
from .gain import Q_E

Q_FS = 20000
T_REL = 600e-9     # row switch -> B's RST opens (the FS-to-dark step settles first)
T_AFTER = T_REL + 800e-9   # observation after the row switch: B's SHR instant


def _two_rows(p):
    f = drive.frame(p.vdd)
    t_sw = f.t["shs0"] + 50e-9
    e = 10e-9
    pwl = {k: list(v) for k, v in f.pwl.items()}
    rowa = [(t, v) for t, v in pwl.pop("ROW") if t < t_sw] + [(t_sw, f.pwl["ROW"][-3][1]), (t_sw + e, 0.0)]
    rsta = [(t, v) for t, v in pwl.pop("RST") if t < t_sw]            # A keeps floating
    tx2a = pwl.pop("TX2")
    # B: global-phase TX2 like A until the end of the reset, then never cleared; RST opened
    # well before the switch; selected at the switch
    t_tx2_fall = next(t for t, v in tx2a[1:] if v == 0.0)
    tx2b = [(t, v) for t, v in tx2a if t <= t_tx2_fall]
    rst_on, rst_off = f.pwl["RST"][0][1], f.pwl["RST"][2][1] if len(f.pwl["RST"]) > 2 else 0.0
    rstb = [(0.0, rst_on), (t_sw + T_REL, rst_on), (t_sw + T_REL + e, rst_off)]
    rowh = max(v for _, v in f.pwl["ROW"])
    rowb = [(0.0, 0.0), (t_sw, 0.0), (t_sw + e, rowh)]
    tstop = t_sw + T_AFTER
    for k in pwl:
        pwl[k] = [(t, v) for t, v in pwl[k] if t < tstop]
    pwl.update(ROWA=rowa, RSTA=rsta, TX2A=tx2a, TX2B=tx2b, RSTB=rstb, ROWB=rowb)
    src = {k: "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")" for k, pts in pwl.items()}
    return f, src, t_sw, tstop


def jobs(points, q: int = Q_FS) -> list[Job]:
    op = drive.operating_point()
    out = []
    for p in points:
        f, src, t_sw, tstop = _two_rows(p)
        inj = f.window("inject")
        deck = render("pixel", "settling.cir.j2", label=p.label, corner=p.corner, temp=p.temp, vdd=p.vdd,
                      pixel=sim_netlist("pixel"), drive=src, ibias=op["column"]["ibias"],
                      ccol=op["column"]["ccol"], inj=inj, i_inj=q * Q_E / (inj[1] - inj[0]), tstop=tstop)
        t = dict(f.t, t_sw=t_sw, clear_end=f.t["clear_off0"])
        out.append(Job(f"settle_{p.tag}", deck, tstop=tstop, meta={"point": p, "t": t, "q": q}))
    return out


def settle_time(t, v, t0, t_final, tol=1e-3) -> tuple[float, float, float]:
    """(time from t0 until v stays within tol of v(t_final), step size, final value)."""
    m = (t >= t0) & (t <= t_final)
    final = float(np.interp(t_final, t, v))
    out = np.where(np.abs(v[m] - final) > tol)[0]
    ts = float(t[m][out[-1]] - t0) if len(out) else 0.0
    return ts, float(np.interp(t0, t, v) - final), final


def evaluate(results: list[Result]) -> list[dict]:
    rows = []
    for r in results:
        p = r.job.meta["point"]
        if not r.ok:
            rows.append({"point": p, "ok": False, "error": r.error})
            continue
        t = r.job.meta["t"]
        tt, col = r["time"], r["v(col)"]
        t_down, step_down, _ = settle_time(tt, col, t["t_sw"], t["t_sw"] + T_REL - 1e-9)
        t_rel, step_rel, _ = settle_time(tt, col, t["t_sw"] + T_REL, t["t_sw"] + T_AFTER - 1e-9)
        t_up, step_up, _ = settle_time(tt, col, t["clear_end"], t["shs0"])
        rows.append({"point": p, "ok": True, "t_fs_dark": t_down * 1e9, "step_fs_dark": -step_down,
                     "t_release": t_rel * 1e9, "step_release": -step_rel,
                     "t_shr_shs": t_up * 1e9, "step_shr_shs": float(np.interp(t["shs0"], tt, col) -
                                                                     np.interp(t["shr0"], tt, col)),
                     "time": tt, "col": col, "t": t})
    return rows


def table(rows, spec):
    lim = spec["settling"]
    head = ["PVT", "FS->dark ns", "step V", "RST release ns", "step V", "SHR->SHS ns", "signal V",
            "limit", "brief", "pass"]
    body, ok_all = [], True
    for r in rows:
        if not r["ok"]:
            body.append([r["point"].label, "FAIL: " + r["error"], "", "", "", "", "", lim.limit, lim.brief, "NO"])
            ok_all = False
            continue
        worst = max(r["t_fs_dark"], r["t_release"], r["t_shr_shs"])
        ok = lim.passes(worst)
        ok_all &= ok
        body.append([r["point"].label, round(r["t_fs_dark"], 1), round(r["step_fs_dark"], 3),
                     round(r["t_release"], 1), round(r["step_release"], 3),
                     round(r["t_shr_shs"], 1), round(r["step_shr_shs"], 3), lim.limit, lim.brief,
                     "yes" if ok else "NO"])
    return head, body, ok_all


def figures(rows) -> dict:
    if not rows or not all(r["ok"] for r in rows):
        return {"settling": float("nan")}
    return {"settling": max(max(r["t_fs_dark"], r["t_release"], r["t_shr_shs"]) for r in rows)}


def plot(rows, path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for r in rows:
        if r["ok"]:
            t0 = r["t"]["t_sw"]
            m = (r["time"] > t0 - 0.3e-6)
            ax.plot((r["time"][m] - t0) * 1e9, r["col"][m], label=f"{r['point'].label}: {r['t_fs_dark']:.0f} ns")
    ax.axvline(300, color="r", lw=0.8, ls=":")
    ax.set_xlabel("time from row switch, ns")
    ax.set_ylabel("column, V")
    ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
