"""elpix command line: size | sim | mc | layout | signoff | views | netlist."""
from __future__ import annotations

import argparse
import sys
import time

from .kit import KitError


def _p_sim(sub):
    p = sub.add_parser("sim", help="run a bench over corners, temperatures and supplies")
    p.add_argument("bench", help="bench name (gain, ...) or all (every bench of the spec table)")
    p.add_argument("--block", default="pixel")
    # left out: the block's nominal point (block.toml [pvt] nominal)
    p.add_argument("--corner", default=None)
    p.add_argument("--temp", default=None)
    p.add_argument("--vdd", default=None)
    p.add_argument("--timeout", type=float, default=600.0, help="per-run time-out, s")
    p.add_argument("--report", help="also write the markdown table to this file")


def _p_mc(sub):
    p = sub.add_parser("mc", help="fixed-seed mismatch Monte Carlo of the dark CDS output")
    p.add_argument("--block", default="pixel")
    p.add_argument("--runs", type=int, default=40)
    p.add_argument("--seed", type=int, default=11)
    # left out: the block's nominal point (block.toml [pvt] nominal)
    p.add_argument("--corner", default=None)
    p.add_argument("--temp", default=None)
    p.add_argument("--vdd", default=None)
    p.add_argument("--timeout", type=float, default=600.0)
    p.add_argument("--plot", help="histogram PNG (default build/plots/mc_<seed>_<runs>.png)")


def _validate(a) -> None:
    """Bad input common to the verbs: one line, exit 2, before anything runs."""
    from . import BLOCKS
    blk = getattr(a, "block", None)
    if blk is not None and not (BLOCKS / blk / "block.toml").exists():
        raise KitError(f"unknown block '{blk}' (no blocks/{blk}/block.toml)")
    runs = getattr(a, "runs", None)
    if runs is not None and runs <= 0:
        raise KitError(f"--runs must be a positive number of Monte Carlo runs, got {runs}")
    arr = getattr(a, "array", None)
    if arr is not None:
        try:
            rows, cols = (int(v) for v in arr.lower().split("x"))
        except ValueError:
            raise KitError(f"--array wants RxC (e.g. 3x3), got '{arr}'") from None
        if not (1 <= rows <= 64 and 1 <= cols <= 64):
            raise KitError(f"--array {arr}: rows and columns must each be 1..64")
    if getattr(a, "cmd", None) == "signoff":
        if a.report and (a.only or a.no_spec or a.pex_only):
            raise KitError("signoff --report writes the committed report: run the whole sign-off (no --only/--no-spec/--pex-only)")
        from .pex import kpex_exe, magic_exe
        kpex_exe()
        magic_exe()


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="elpix", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    ps = sub.add_parser("size", help="hand analysis from the kit's model parameters")
    ps.add_argument("--block", default="pixel")
    ps.add_argument("--report", help="write the markdown report to this file")
    _p_sim(sub)
    _p_mc(sub)
    sub.add_parser("netlist", help="rewrite each block's LVS netlist from its xschem schematic")
    pl = sub.add_parser("layout", help="cell and array GDS + pictures; --check: DRC, LVS, layout check")
    pl.add_argument("--block", default="pixel")
    pl.add_argument("--array", default="3x3", help="rows x columns, e.g. 1x1, 3x3, 4x4")
    pl.add_argument("--check", action="store_true", help="also run kit DRC/LVS and our layout check")
    pc = sub.add_parser("check", help="spec check: every row at tt and the two extreme PVT points + short MC")
    pc.add_argument("--block", default="pixel")
    pc.add_argument("--runs", type=int, default=20, help="Monte Carlo runs (fixed seed)")
    pc.add_argument("--seed", type=int, default=11)
    pc.add_argument("--only", help="comma list of benches (and mc, layout) to run")
    pc.add_argument("--report", help="also write the markdown report here")
    pg = sub.add_parser("signoff", help="DRC, LVS, extraction (kpex) and the spec check on the extracted view")
    pg.add_argument("--block", default="pixel")
    pg.add_argument("--runs", type=int, default=20, help="Monte Carlo runs (fixed seed)")
    pg.add_argument("--seed", type=int, default=11)
    pg.add_argument("--report", action="store_true", help="write blocks/<block>/reports/signoff.md")
    pg.add_argument("--no-spec", action="store_true", help="checks and extraction only")
    pg.add_argument("--pex-only", action="store_true", help="extraction only (make pex)")
    pg.add_argument("--only", help="comma list of benches for the extracted spec check (quick look)")
    pv = sub.add_parser("views", help="symbols, LEF, Verilog-A model, datasheet (elpix.views.build)")
    pv.add_argument("--block", default="pixel")
    pv.add_argument("--only", help="comma list of symbol,lef,model,datasheet")
    pv.add_argument("--fit", action="store_true", help="refit the model's parameter cards first")
    pv.add_argument("--speedup", action="store_true", help="time the array frame on model and transistors")
    pv.add_argument("--figures", action="store_true", help="rerun the benches behind the datasheet's plots")
    argv = list(sys.argv[1:] if argv is None else argv)
    # '--temp -20,27,85': argparse takes '-20,...' for an option; glue value to its flag
    for i in range(len(argv) - 1):
        if argv[i] in ("--temp", "--vdd", "--corner") and argv[i + 1].startswith("-"):
            argv[i:i + 2] = [f"{argv[i]}={argv[i + 1]}", ""]
    a = ap.parse_args([x for x in argv if x != ""])
    t0 = time.time()
    try:
        _validate(a)
        if a.cmd == "size":
            from .commands import size
            rc = size(a)
        elif a.cmd == "sim":
            from .commands import sim
            rc = sim(a)
        elif a.cmd == "mc":
            from .commands import mc
            rc = mc(a)
        elif a.cmd == "check":
            from .speccheck import check
            ok, _ = check(a.block, a.runs, a.seed, a.only.split(",") if a.only else None, a.report)
            rc = 0 if ok else 1
        elif a.cmd == "signoff":
            from .signoff import run as signoff_run
            from . import BLOCKS
            ok, _ = signoff_run(a.block, a.runs, a.seed,
                                BLOCKS / a.block / "reports" / "signoff.md" if a.report else None,
                                spec_check=not a.no_spec, pex_only=a.pex_only,
                                only=a.only.split(",") if a.only else None)
            rc = 0 if ok else 1
        elif a.cmd == "layout":
            from .commands import layout
            rc = layout(a)
        elif a.cmd == "views":
            from .views.build import views
            rc = views(a)
        elif a.cmd == "netlist":
            from .commands import netlist
            rc = netlist(a)
        else:
            print(f"elpix {a.cmd}: not built yet; see the open issues", file=sys.stderr)
            return 2
    except KitError as e:
        print(f"elpix: error: {e}", file=sys.stderr)
        return 2
    print(f"({time.time() - t0:.1f} s)", file=sys.stderr)
    return rc


if __name__ == "__main__":
    sys.exit(main())
