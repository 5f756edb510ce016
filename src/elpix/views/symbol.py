"""xschem symbols of a cell with exactly the pins (names and order) of its LVS netlist,
and a headless netlisting check: a small schematic instancing the symbol, netlisted by
xschem with the kit's xschemrc, must connect every pin to the net of the same name in
the LVS .subckt order.

The symbol is a `primitive`: its netlist line is `x<n> <pins in .subckt order> <cell>`
and the user includes the cell's netlist (blocks/<b>/netlist/<cell>.spice) beside it, as
with the kit's standard cells.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from ..kit import KitError, find_kit, require_tool

GRID = 20          # pin pitch (xschem units)
WIDTH = 200        # body width


def subckt_pins(netlist_text: str, cell: str) -> list[str]:
    """Pins of `.subckt cell ...` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return [x for x in t[2:] if "=" not in x]
    raise KitError(f"no .subckt {cell} in the netlist")


def layout_pins(pins: list[str], right: set[str] | None = None) -> list[tuple[str, int, int, str]]:
    """(pin, x, y, side): supplies on top/bottom is not xschem's habit; pins go left, the
    `right` set (outputs) right, evenly spaced from the top."""
    right = right or set()
    left = [p for p in pins if p not in right]
    rgt = [p for p in pins if p in right]
    out = []
    for i, p in enumerate(left):
        out.append((p, -WIDTH // 2 - GRID, i * GRID, "L"))
    for i, p in enumerate(rgt):
        out.append((p, WIDTH // 2 + GRID, i * GRID, "R"))
    return out


def symbol_text(cell: str, pins: list[str], title: str, right: set[str] | None = None,
                dirs: dict[str, str] | None = None) -> str:
    """xschem .sym text; pin boxes in the order of `pins` (= the netlist's order)."""
    dirs = dirs or {}
    lay = layout_pins(pins, right)
    n = max(sum(1 for *_, s in lay if s == "L"), sum(1 for *_, s in lay if s == "R"), 1)
    top, bot = -GRID, n * GRID - GRID // 2
    fmt = "@name " + " ".join(f"@@{p}" for p in pins) + " @symname"
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=primitive", f'format="{fmt}"', 'template="name=x1"',
             f'description="{title}"', "}", "V {}", "S {}", "E {}"]
    x0, x1 = -WIDTH // 2, WIDTH // 2
    lines += [f"L 4 {x0} {top} {x1} {top} {{}}", f"L 4 {x0} {bot} {x1} {bot} {{}}",
              f"L 4 {x0} {top} {x0} {bot} {{}}", f"L 4 {x1} {top} {x1} {bot} {{}}"]
    for p, x, y, side in lay:
        xe = x0 if side == "L" else x1
        d = dirs.get(p, "inout")
        lines.append(f"L 4 {min(x, xe)} {y} {max(x, xe)} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
        tx = xe + 4 if side == "L" else xe - 4
        lines.append(f"T {{{p}}} {tx} {y - 6} 0 {0 if side == 'L' else 1} 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} 0 {top - 22} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {bot + 4} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def sym_pins(sym_text: str) -> list[tuple[str, float, float]]:
    """(pin, x, y) of the pin boxes of a .sym, in file order."""
    out = []
    for m in re.finditer(r"^B 5 ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) \{name=(\S+)", sym_text, re.M):
        x = (float(m.group(1)) + float(m.group(3))) / 2
        y = (float(m.group(2)) + float(m.group(4))) / 2
        out.append((m.group(5), x, y))
    return out


def test_schematic(symbols: list[Path]) -> str:
    """A schematic with one instance of each symbol, a net label `<inst>_<pin>` on each pin."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for k, sym in enumerate(symbols):
        ox, oy = 0, k * 1000
        lines.append(f"C {{{Path(sym).resolve()}}} {ox} {oy} 0 0 {{name=xi{k}}}")
        for j, (p, x, y) in enumerate(sym_pins(Path(sym).read_text())):
            flip = 1 if x > 0 else 0
            lines.append(f"C {{lab_pin.sym}} {ox + x:g} {oy + y:g} 0 {flip} "
                         f"{{name=l{k}_{j} sig_type=std_logic lab=n{k}_{p}}}")
    return "\n".join(lines) + "\n"


def netlist_instances(symbols: list[Path]) -> dict[str, list[str]]:
    """Netlist the test schematic headlessly (xschem, kit xschemrc) -> {symbol stem: the
    instance's connected pins in netlist order, with the n<k>_ prefix stripped}."""
    kit = find_kit()
    require_tool("xschem")
    with tempfile.TemporaryDirectory() as tmp:
        sch = Path(tmp) / "views_symbol_check.sch"
        sch.write_text(test_schematic(symbols))
        cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc), "-o", tmp, str(sch)]
        p = subprocess.run(cmd, capture_output=True, text=True, env=kit.env(), timeout=120)
        out = Path(tmp) / (sch.stem + ".spice")
        if p.returncode != 0 or not out.exists():
            raise KitError(f"xschem failed on the symbol check: {(p.stdout + p.stderr).strip()[-300:]}")
        text = re.sub(r"\n\+", " ", out.read_text())
    res = {}
    for k, sym in enumerate(symbols):
        line = next((ln for ln in text.splitlines() if ln.split()[:1] == [f"xi{k}"]), None)
        if line is None:
            raise KitError(f"instance xi{k} of {Path(sym).name} missing from the netlist")
        toks = line.split()
        res[Path(sym).stem] = [t.removeprefix(f"n{k}_") for t in toks[1:-1]] + [f"<model {toks[-1]}>"]
    return res
