"""Schematic -> netlists. xschem writes the LVS netlist (the committed view); the
simulation netlist is derived from it, so the sizes live in one place: the schematic.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from .kit import KitError, find_kit, require_tool


def xschem_lvs(sch: Path) -> str:
    """LVS netlist of a schematic, written headlessly by xschem with the kit's xschemrc."""
    kit = find_kit()
    require_tool("xschem")
    with tempfile.TemporaryDirectory() as tmp:
        cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc),
               "--tcl", "set lvs_netlist 1; set top_subckt 1", "-o", tmp, str(sch)]
        p = subprocess.run(cmd, capture_output=True, text=True, env=kit.env(), timeout=120)
        out = Path(tmp) / (sch.stem + ".spice")
        if p.returncode != 0 or not out.exists():
            raise KitError(f"xschem failed on {sch.name}: {p.stderr.strip()[-200:]}")
        text = out.read_text()
    # drop the absolute schematic path xschem writes, so the committed view is machine-independent
    return re.sub(r"^\*\* sch_path: .*$", f"** sch_path: {sch.name}", text, flags=re.M)


def sim_from_lvs(lvs_text: str) -> str:
    """The kit's devices are subcircuits in ngspice: M/D/C device lines become X instances."""
    out = []
    for line in lvs_text.splitlines():
        s = line.strip()
        if s[:1].upper() in ("M", "D", "C") and not s.startswith("*"):
            line = "X" + s
        out.append(line)
    return "\n".join(out) + "\n"


def devices(lvs_text: str) -> dict[str, dict]:
    """Instance name -> {model, nodes, w, l, ...} from an LVS netlist (for layout and checks)."""
    out = {}
    for line in lvs_text.splitlines():
        s = line.strip()
        if not s or s[0] not in "MDC":
            continue
        toks = s.split()
        name = toks[0]
        params = dict(t.split("=", 1) for t in toks if "=" in t)
        pos = [t for t in toks[1:] if "=" not in t]
        out[name] = {"model": pos[-1], "nodes": pos[:-1],
                     **{k: _si(v) for k, v in params.items()}}
    return out


def _si(v: str) -> float:
    m = re.fullmatch(r"([-+.\deE]+)([a-zA-Z]*)", v)
    if not m:
        return float("nan")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}.get(m.group(2).lower(), 1)
    return float(m.group(1)) * scale
