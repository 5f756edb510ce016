"""Implementations behind the CLI verbs (kept apart so `elpix --help` stays fast)."""
from __future__ import annotations

import importlib
import sys
import time
from pathlib import Path

from . import BLOCKS, BUILD, runner, spec
from .bench import load_block, workdir
from .corners import matrix
from .kit import KitError, find_kit, require_tool
from .report import table


def _bench(block: str, name: str):
    load_block(block)
    try:
        return importlib.import_module(f"{block}.benches.{name}")
    except ModuleNotFoundError:
        raise KitError(f"unknown bench '{name}' for block '{block}'") from None


def sim(a) -> int:
    points = matrix(a.corner, a.temp, a.vdd)       # validates before anything runs
    find_kit()
    require_tool("ngspice")
    mod = _bench(a.block, a.bench)
    sp = spec.load(a.block)
    t0 = time.time()
    if hasattr(mod, "run"):          # benches that need more than one pass
        res = mod.run(points, workdir(a.block, a.bench), timeout=a.timeout)
    else:
        res = runner.run(mod.jobs(points), workdir(a.block, a.bench), timeout=a.timeout)
    jobs = res
    rows = mod.evaluate(res)
    head, body, ok = mod.table(rows, sp)
    print(f"\n{a.block} / {a.bench}: {len(points)} PVT points, {len(jobs)} runs, "
          f"{time.time() - t0:.1f} s wall")
    print(table(head, body))
    if hasattr(mod, "plot"):
        png = BUILD / "plots" / f"{a.block}_{a.bench}.png"
        mod.plot(rows, png)
        print(f"plot: {png}")
    if a.report:
        Path(a.report).write_text(f"# {a.block} {a.bench}\n\n{table(head, body, md=True)}\n")
    print("PASS" if ok else "FAIL: at least one point misses its limit or did not run")
    return 0 if ok else 1


def mc(a) -> int:
    from .montecarlo import run_mc
    return run_mc(a)


def size(a) -> int:
    blk = load_block(a.block)
    mod = importlib.import_module(f"{a.block}.size")
    text, ok = mod.report(find_kit())
    print(text)
    if a.report:
        Path(a.report).write_text(text)
    return 0 if ok else 1


def netlist(a) -> int:
    from .netlist import xschem_lvs
    for sch in sorted(BLOCKS.glob("*/schematic/*.sch")):
        out = sch.parent.parent / "netlist" / (sch.stem + ".spice")
        out.write_text(xschem_lvs(sch))
        print(f"wrote {out.relative_to(BLOCKS.parent)}")
    return 0


def _array_layout(block: str):
    load_block(block)
    d = BLOCKS / block / "layout"
    if not (d / "array_layout.py").exists():
        raise KitError(f"block '{block}' has no layout generator")
    if str(d) not in sys.path:
        sys.path.insert(0, str(d))
    return importlib.import_module("array_layout")


def layout(a) -> int:
    """Generate the cell and the array GDS (build/gds), pictures (build/layout); with
    --check also run the kit DRC (full deck, --no_density), the kit LVS (deep) on both, and
    our layout check (ring, dummies, shield)."""
    find_kit()
    require_tool("klayout")
    try:
        rows, cols = (int(v) for v in a.array.lower().split("x"))
    except ValueError:
        raise KitError(f"--array wants RxC (e.g. 3x3), got '{a.array}'") from None
    al = _array_layout(a.block)
    out = al.build(array=(rows, cols), out_dir=BUILD)
    print(f"pitch {out['pitch_um']:.2f} um, photodiode {out['pd_area_um2']:.2f} um2, "
          f"fill factor {100 * out['fill_factor']:.1f} %")
    for k in ("pixel_gds", "array_gds", "pixel_png", "array_png"):
        if k in out:
            print(f"{k}: {out[k]}")
    if not a.check:
        return 0
    from .drc import run_drc
    from .lvs import run_lvs
    import layout_check
    ok = True
    cells = [(out["pixel_gds"], out["pixel_cell"], BLOCKS / a.block / "netlist" / f"{a.block}.spice"),
             (out["array_gds"], out["array_cell"], out["array_netlist"])]
    for gds, top, net in cells:
        n, rules, nr = run_drc(gds, top, BUILD / "drc" / top)
        print(f"DRC {top}: {n} errors over {nr} rule categories" + (f" {rules}" if n else ""))
        match, summ = run_lvs(gds, net, top, BUILD / "lvs" / top)
        print(f"LVS {top}: {'match' if match else 'MISMATCH'} {summ if not match else ''}")
        ok &= n == 0 and match
    res = layout_check.check(out["array_gds"], out["array_cell"])
    print(f"layout check {out['array_cell']}: {'PASS' if res.ok else 'FAIL'} "
          + "; ".join(res.problems))
    ok &= res.ok
    print("PASS" if ok else "FAIL")
    return 0 if ok else 1
