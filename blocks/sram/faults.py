"""Planted memory faults: edits of the generated macro netlist described by a TOML case
(tests/cases/sram_fault_*.toml). Every edit must find exactly what it names, so a fault
that silently failed to plant (a renamed device or net) is an error, never a pass.

  [cell]            one bitcell (row, col) replaced by a faulted copy of bitcell8t:
    row, col
    [[cell.edit]]   device = "MPD1", pin = "g"|"d"|"s"|"b", net = "VDD"   (reconnect a pin)
    [[cell.edit]]   device = "MPU1", remove = true                          (delete a device)
  [[swap]]          two nets swapped on the generated top level, e.g. the outputs of two
    a, b            row drivers: net "WWL4" <-> "WWL5" on the driver instances only
    instances       regex of the instance names the swap applies to ("Xwd[45] ")
"""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

from . import macro

PIN = {"d": 1, "g": 2, "s": 3, "b": 4}


class PlantError(RuntimeError):
    pass


def load(path: Path) -> dict:
    return tomllib.loads(Path(path).read_text())


def _edit_cell(text: str, edits: list[dict], new_name: str) -> str:
    lines = text.strip().splitlines()
    out = []
    hit = {i: 0 for i in range(len(edits))}
    for ln in lines:
        s = ln.strip()
        if s.lower().startswith(".subckt"):
            toks = s.split()
            toks[1] = new_name
            out.append(" ".join(toks))
            continue
        toks = s.split()
        drop = False
        for i, e in enumerate(edits):
            if toks and toks[0] == e["device"]:
                hit[i] += 1
                if e.get("remove"):
                    drop = True
                else:
                    toks[PIN[e["pin"]]] = e["net"]
        if not drop:
            out.append(" ".join(toks) if toks and toks[0][0] in "MX" else ln)
    missing = [edits[i]["device"] for i, n in hit.items() if n != 1]
    if missing:
        raise PlantError(f"fault not planted: device(s) {missing} not found once in {macro.BITCELL}")
    return "\n".join(out)


def plant(netlist: str, case: dict, tag: str = "fault") -> str:
    """The macro netlist with the case's fault planted (a faulted cell is its own subckt
    bitcell8t_<tag>, so several cases can be planted in one netlist)."""
    text = netlist
    if "cell" in case:
        c = case["cell"]
        bit = macro.cell_text(macro.BITCELL)
        faulty = _edit_cell(bit, c["edit"], f"{macro.BITCELL}_{tag}")
        pat = re.compile(rf"^(Xb{c['row']}_{c['col']} .*) {macro.BITCELL}$", re.M)
        text, n = pat.subn(rf"\1 {macro.BITCELL}_{tag}", text)
        if n != 1:
            raise PlantError(f"fault not planted: bitcell instance Xb{c['row']}_{c['col']} not found")
        text = text.replace(f".subckt {macro.name_of(text)}", faulty + "\n\n" + f".subckt {macro.name_of(text)}", 1)
    for sw in case.get("swap", []):
        inst = re.compile(sw["instances"])
        a, b = sw["a"], sw["b"]
        lines, n = [], 0
        for ln in text.splitlines():
            if inst.match(ln):
                toks = ln.split()
                new = [b if t == a else a if t == b else t for t in toks]
                n += new != toks
                ln = " ".join(new)
            lines.append(ln)
        if n != 2:
            raise PlantError(f"fault not planted: swap {a}<->{b} changed {n} lines, not 2")
        text = "\n".join(lines) + "\n"
    if text == netlist:
        raise PlantError("fault case changed nothing")
    return text


def plant_all(netlist: str, cases: dict[str, dict]) -> str:
    """All cases planted in one netlist (they must touch different rows/cells, so each
    one's failure signature stays its own; see tests/test_sram_array.py)."""
    for name, case in cases.items():
        netlist = plant(netlist, case, tag=name)
    return netlist
