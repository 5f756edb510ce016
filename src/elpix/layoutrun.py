"""`make drc|lvs CELL=pixel|array ARRAY=RxC`: one kit check on one generated cell (run after
`elpix layout`, which writes build/gds and build/lvs). Exit 0 only on 0 DRC errors / LVS match."""
from __future__ import annotations

import sys

from . import BLOCKS, BUILD
from .drc import run_drc
from .lvs import run_lvs


def main(argv: list[str]) -> int:
    what, cell, array = argv[0], argv[1], argv[2] if len(argv) > 2 else "3x3"
    block = "pixel"
    if cell == "array":
        top = f"{block}_array_{array}"
        net = BUILD / "lvs" / f"{top}.spice"
    else:
        top = cell
        net = BLOCKS / block / "netlist" / f"{cell}.spice"
    gds = BUILD / "gds" / f"{top}.gds"
    if not gds.exists():
        print(f"no {gds}: run `elpix layout --array {array}` first", file=sys.stderr)
        return 2
    if what == "drc":
        n, rules, nr = run_drc(gds, top, BUILD / "drc" / top)
        print(f"DRC {top}: {n} errors over {nr} rule categories {rules if n else ''}")
        return 0 if n == 0 else 1
    match, summ = run_lvs(gds, net, top, BUILD / "lvs" / top)
    print(f"LVS {top}: {'match' if match else 'MISMATCH'}\n{summ}")
    return 0 if match else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
