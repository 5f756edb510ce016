"""Fixed-seed mismatch Monte Carlo. Sample k of a run with master seed S uses ngspice
`setseed` seed(S, k): the same S gives the same draws, to the last digit, on any core count.
"""
from __future__ import annotations

import importlib
import time

import numpy as np

from . import BUILD, runner, spec
from .bench import load_block, workdir
from .corners import Point, nominal_args, parse_corners, parse_temps, parse_vdds, ranges
from .kit import KitError


def seed(master: int, k: int) -> int:
    # distinct, reproducible per-sample seeds (ngspice takes a 32-bit seed)
    return (master * 100_003 + k * 7_919 + 1) % 2_147_483_647


def histogram(values: np.ndarray, limit: float, path, title: str, unit: str = "mV") -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    ax.hist(values, bins=max(8, len(values) // 6), color="#4477aa", edgecolor="white")
    mu, sd = values.mean(), values.std(ddof=1)
    ax.axvline(mu, color="k", lw=1)
    for k in (-3, 3):
        ax.axvline(mu + k * sd, color="k", ls=":", lw=0.8)
    ax.set_title(f"{title}\nmean {mu:.2f} {unit}, σ {sd:.3f} {unit} (limit σ ≤ {limit:g} {unit}), n={len(values)}",
                 fontsize=8)
    ax.set_xlabel(unit)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def run_mc(a) -> int:
    if a.runs < 2:
        raise KitError("--runs must be at least 2")
    nominal_args(a)                      # unset --corner/--temp/--vdd: the block's nominal
    trange, vrange = ranges(a.block)
    point = Point(parse_corners(a.corner)[0], parse_temps(a.temp, trange)[0], parse_vdds(a.vdd, vrange)[0])
    load_block(a.block)
    mod = importlib.import_module(f"{a.block}.benches.mc")
    seeds = [seed(a.seed, k) for k in range(a.runs)]
    if hasattr(mod, "cli"):              # the block's MC states and judges its own figures
        return mod.cli(point, a.seed, a.runs, a)
    sp = spec.load(a.block)
    t0 = time.time()
    res = runner.run(mod.jobs(point, seeds), workdir(a.block, f"mc_{a.seed}"), timeout=a.timeout)
    out = mod.evaluate(res)
    lim = sp["mc_sigma_dark"]
    dark = out["dark_col"] * 1e3
    ok = not out["failed"] and len(dark) == a.runs
    print(f"\n{a.block} Monte Carlo: {point.label}, seed {a.seed}, {a.runs} runs, {time.time() - t0:.1f} s wall")
    if out["failed"]:
        for s, e in out["failed"][:5]:
            print(f"  FAILED sample seed {s}: {e}")
    if len(dark) >= 2:
        sd = float(dark.std(ddof=1))
        print(f"dark CDS output at the column: mean {dark.mean():.4f} mV  σ {sd:.4f} mV  "
              f"worst |x-mean| {np.max(np.abs(dark - dark.mean())):.4f} mV")
        print(f"CG at SG: mean {out['cg_sg'].mean():.4f} µV/e-  σ {out['cg_sg'].std(ddof=1):.4f} µV/e-  "
              f"min {out['cg_sg'].min():.4f}")
        print(f"limit σ {lim.limit} (brief {lim.brief}; paper {lim.paper}): "
              f"{'PASS' if lim.passes(sd) else 'FAIL'}")
        ok &= lim.passes(sd)
        png = BUILD / "plots" / f"mc_{a.block}_{point.tag}_s{a.seed}_n{a.runs}.png" if not a.plot else a.plot
        from pathlib import Path
        histogram(dark, lim.max, Path(png), f"{a.block}: dark CDS output, {point.label}")
        print(f"histogram: {png}")
    return 0 if ok else 1
