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
    jobs = mod.jobs(points)
    t0 = time.time()
    res = runner.run(jobs, workdir(a.block, a.bench), timeout=a.timeout)
    rows = mod.evaluate(res)
    head, body, ok = mod.table(rows, sp)
    print(f"\n{a.block} / {a.bench}: {len(points)} PVT points, {len(jobs)} runs, "
          f"{time.time() - t0:.1f} s wall")
    print(table(head, body))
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
