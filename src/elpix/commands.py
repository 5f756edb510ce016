"""Implementations behind the CLI verbs (kept apart so `elpix --help` stays fast)."""
from __future__ import annotations

import importlib
import sys
import time
from pathlib import Path

from . import BLOCKS, BUILD, runner, spec
from .bench import load_block, workdir
from .corners import matrix, nominal_args
from .kit import KitError, find_kit, require_tool
from .report import table


def _bench(block: str, name: str):
    load_block(block)
    try:
        return importlib.import_module(f"{block}.benches.{name}")
    except ModuleNotFoundError:
        raise KitError(f"unknown bench '{name}' for block '{block}'") from None


def sim(a) -> int:
    nominal_args(a)                                 # unset --corner/--temp/--vdd: the block's nominal
    points = matrix(a.corner, a.temp, a.vdd, block=a.block)   # validates before anything runs
    find_kit()
    require_tool("ngspice")
    if a.bench == "all":
        return sim_all(a, points)
    mod = _bench(a.block, a.bench)
    sp = spec.load(a.block)
    import inspect
    rows_report = hasattr(mod, "report") and next(iter(inspect.signature(mod.report).parameters)) == "rows"
    if a.report and hasattr(mod, "report") and not rows_report:   # writes its own stamped report
        out = mod.report(sp, Path(a.report), f"elpix sim {a.bench} --block {a.block} --report {a.report}",
                         timeout=a.timeout)        # at the points it documents (its docstring)
        print(f"report: {out}")
        return 0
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
    if a.report and rows_report:             # a stamped report from this run's rows
        mod.report(rows, sp, Path(a.report), f"elpix sim {a.bench} --block {a.block} --corner {a.corner} "
                   f"--temp={a.temp} --vdd {a.vdd} --report {a.report}")
    elif a.report:
        from .report import write_report
        write_report(a.report, f"# {a.block} {a.bench}\n\n{table(head, body, md=True)}\n", a.block,
                     f"elpix sim {a.bench} --block {a.block} --report {a.report}")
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
        from .report import write_report
        write_report(a.report, text, a.block, f"elpix size --block {a.block} --report {a.report}")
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
    if "optical_fill_factor" in out:   # open (silicide-blocked, uncovered) photodiode / pixel
        print(f"optical fill factor {100 * out['optical_fill_factor']:.1f} % "
              f"({out['optical_area_um2']:.2f} um2 open)")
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


def sim_all(a, points) -> int:
    """`elpix sim all`: every bench named by the block's spec table over the given matrix,
    the runs of all job-list benches in one pool (one progress bar; benches that need more
    than one pass run theirs after it), one summary table against the spec (worst per row
    and where), exit 1 on a miss or a failed run. Knows no block: the bench names come from
    spec.toml (`bench = ...` of every row and info row)."""
    import math
    from .speccheck import _worst
    sp = spec.load(a.block)
    names = sorted({r.bench for r in sp.rows if r.bench not in ("all", "mc", "layout", "model")}
                   | {i["bench"] for i in sp.info})
    mods = {n: _bench(a.block, n) for n in names}
    t0 = time.time()
    pooled = [n for n in names if not hasattr(mods[n], "run")]
    jobs = {n: mods[n].jobs(points) for n in pooled}
    print(f"{a.block}: {len(names)} benches x {len(points)} PVT points; "
          f"{sum(len(j) for j in jobs.values())} runs in one pool, then {', '.join(n for n in names if n not in pooled)}")
    res = runner.run([j for js in jobs.values() for j in js], workdir(a.block, "all"), timeout=a.timeout)
    owner = {j.name: n for n in pooled for j in jobs[n]}
    by_name = {n: [r for r in res if owner.get(r.name) == n] for n in pooled}
    for n in names:
        if n not in pooled:
            print(f"[{n}] ...", flush=True)
            by_name[n] = mods[n].run(points, workdir(a.block, f"all_{n}"), timeout=a.timeout)
    per: dict[str, dict[str, float]] = {}
    secs: dict[str, float] = {}
    for n in names:
        rows = mods[n].evaluate(by_name[n])
        secs[n] = sum(r.seconds for r in by_name[n])
        for p in points:
            pr = [r for r in rows if r.get("point") == p]
            if not pr:
                for key in mods[n].figures(rows):
                    per.setdefault(key, {})[p.label] = float("nan")
                continue
            for key, v in mods[n].figures(pr).items():
                per.setdefault(key, {})[p.label] = v
        if hasattr(mods[n], "table"):
            head, body, _ = mods[n].table(rows, sp)
            print(f"\n{n}:\n{table(head, body)}")
    head = ["row", "limit", "brief", f"worst of {len(points)} points", "where", "margin %", "pass"]
    body, ok_all = [], True
    for r in sp.rows:
        if r.key not in per:
            continue
        v, where = _worst(r, per[r.key])
        ok = math.isfinite(v) and r.passes(v)
        ok_all &= ok
        body.append([r.name, r.limit, r.brief, f"{v:.4g} {r.unit}", where,
                     f"{r.margin(v):+.1f}" if math.isfinite(v) else "", "yes" if ok else "NO"])
    for i in sp.info:
        if i["key"] in per:
            vals = [v for v in per[i["key"]].values() if math.isfinite(v)]
            body.append([i["name"], "-", "-", f"{min(vals):.4g} .. {max(vals):.4g} {i['unit']}" if vals else "n/a",
                         "", "", "info"])
    wall = time.time() - t0
    text = table(head, body)
    print(f"\n{a.block}: all benches over {len(points)} PVT points, {wall:.0f} s wall "
          f"(CPU per bench: " + ", ".join(f"{n} {secs[n]:.0f} s" for n in names) + ")")
    print(text)
    if a.report:
        from .report import write_report
        write_report(a.report, f"# {a.block}: all benches over {len(points)} PVT points\n\n"
                     f"{table(head, body, md=True)}\n\nWall time {wall:.0f} s.\n", a.block,
                     f"elpix sim all --block {a.block} --corner {a.corner} --temp={a.temp} --vdd {a.vdd} "
                     f"--report {a.report}")
    print("PASS" if ok_all else "FAIL: at least one row misses its limit or a run failed")
    return 0 if ok_all else 1
