"""Spec check: every row of a block's spec table measured by its bench at the typical point,
the two extreme PVT combinations and slow/hot/low, plus the short fixed-seed Monte Carlo, held against
the limit, with the brief's and the paper's figures printed beside ours.

Each bench module named in spec.toml (`bench = ...`) gives `figures(rows) -> {key: worst}`
over the points it ran; "mc" is the fixed-seed mismatch run; "layout" reads the generated
cell (pitch); "all" (the supply row) passes when every bench ran at both supply ends.
`elpix check` prints the table, writes build/reports/<block>_speccheck.md (and --report),
and exits 1 on any miss.
"""
from __future__ import annotations

import importlib
import math
import time
from pathlib import Path

import numpy as np

from . import BUILD, runner, spec
from .bench import load_block, workdir
from .corners import FAST_HOT_HIGH, SLOW_COLD_LOW, TYPICAL, Point
from .montecarlo import seed as mc_seed
from .report import table

# tt, the two extremes, and ss/85/2.97: the full matrix (reports/benches.md) shows the
# photodiode lag is worst slow and hot, a point neither extreme covers
SLOW_HOT_LOW = Point("mos_ss", 85.0, 2.97)
POINTS = [TYPICAL, SLOW_COLD_LOW, FAST_HOT_HIGH, SLOW_HOT_LOW]


def _bench(block: str, name: str):
    load_block(block)
    return importlib.import_module(f"{block}.benches.{name}")


def run_bench(block: str, name: str, points, timeout: float = 900.0) -> list[dict]:
    mod = _bench(block, name)
    wd = workdir(block, f"check_{name}")
    if hasattr(mod, "run"):
        res = mod.run(points, wd, timeout=timeout)
    elif name == "noise":
        res = runner.run(mod.jobs(points, form="short", ac_dir=wd / "ac"), wd, timeout=timeout)
    else:
        res = runner.run(mod.jobs(points), wd, timeout=timeout)
    return mod.evaluate(res)


def run_mc(block: str, runs: int, master: int, timeout: float = 600.0) -> dict:
    mod = _bench(block, "mc")
    seeds = [mc_seed(master, k) for k in range(runs)]
    res = runner.run(mod.jobs(TYPICAL, seeds), workdir(block, f"check_mc_{master}"), timeout=timeout)
    out = mod.evaluate(res)
    ok = not out["failed"] and len(out["dark_col"]) == runs
    sd = float(np.std(out["dark_col"] * 1e3, ddof=1)) if ok else float("nan")
    return {"mc_sigma_dark": sd}


def pitch(block: str) -> float:
    from .commands import _array_layout
    out = _array_layout(block).build(array=(1, 1), out_dir=BUILD / "check_layout", pictures=False)
    return float(out["pitch_um"])


def check(block: str = "pixel", runs: int = 20, master: int = 11, benches: list[str] | None = None,
          report: Path | None = None) -> tuple[bool, str]:
    sp = spec.load(block)
    names = sorted({r.bench for r in sp.rows if r.bench not in ("all", "mc", "layout")}
                   | {i["bench"] for i in sp.info})
    if benches:
        names = [n for n in names if n in benches]
    fig: dict[str, float] = {}
    ran: dict[str, bool] = {}
    t0 = time.time()
    for k, n in enumerate(names, 1):
        t1 = time.time()
        print(f"[{k}/{len(names)}] {n} at {', '.join(p.label for p in POINTS)} ...", flush=True)
        rows = run_bench(block, n, POINTS)
        ran[n] = bool(rows) and all(r["ok"] for r in rows)
        f = _bench(block, n).figures(rows)
        fig.update(f)
        print(f"      {', '.join(f'{a} = {b:.4g}' for a, b in f.items())}  ({time.time() - t1:.0f} s)",
              flush=True)
    if not benches or "mc" in benches:
        print(f"[mc] {runs} runs, seed {master} ...", flush=True)
        fig.update(run_mc(block, runs, master))
    if not benches or "layout" in benches:
        fig["pitch"] = pitch(block)
    fig["vdd"] = min(p.vdd for p in POINTS) if ran and all(ran.values()) else float("nan")
    head = ["row", "limit", "brief", "paper", "ours (worst of tt, ss/-20/2.97, ff/85/3.63, ss/85/2.97)",
            "margin %", "pass"]
    body, ok_all = [], True
    for r in sp.rows:
        if r.key not in fig:
            continue
        v = fig[r.key]
        if r.key == "vdd":
            shown = "2.97..3.63 V, every bench ran" if math.isfinite(v) else "a bench failed to run"
            ok = math.isfinite(v)
            mg = ""
        else:
            ok = r.passes(v)
            shown, mg = f"{v:.4g} {r.unit}", f"{r.margin(v):+.1f}"
        ok_all &= ok
        body.append([r.name, r.limit, r.brief, r.paper, shown, mg, "yes" if ok else "NO"])
    for i in sp.info:
        if i["key"] in fig:
            body.append([i["name"], "-", "-", i["paper"], f"{fig[i['key']]:.4g} {i['unit']}", "", "info"])
    wall = time.time() - t0
    text = (f"# {block} spec check\n\nPoints: {', '.join(p.label for p in POINTS)}; "
            f"Monte Carlo {runs} runs, seed {master}, at {TYPICAL.label}. Wall time {wall:.0f} s.\n\n"
            f"{table(head, body, md=True)}\n\n{'PASS' if ok_all else 'FAIL'}\n")
    out = BUILD / "reports" / f"{block}_speccheck.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if report:
        Path(report).write_text(text)
    print(table(head, body))
    print(f"{'PASS' if ok_all else 'FAIL'} ({wall:.0f} s)")
    return ok_all, text
