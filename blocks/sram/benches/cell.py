"""Bitcell bench plumbing: the deck header for a PVT point (the block's model library from
block.toml), and variants of the bitcell derived from its simulation netlist, so every
size comes from blocks/sram/netlist/bitcell8t.spice:

- open(): the storage loop broken for the butterfly (gates on Q -> QI, gates on QB -> QBI);
- offsets: each device gets a gate-series voltage source `d_<dev>` (a threshold shift,
  the kit's dominant mismatch term `delvto`) for the importance-sampled tail (mc.py).
"""
from __future__ import annotations

import re

from elpix.bench import sim_netlist
from elpix.blockcfg import devices

BLOCK = "sram"
CELL = "bitcell8t"
PINS = ["WBL", "WBLB", "WWL", "RWL", "RBL", "VDD", "VSS"]


def header(point, mismatch: bool = False) -> str:
    lib = devices(BLOCK)["library"]
    sec = point.corner + ("_mismatch" if mismatch else "")
    return f".lib {lib} {sec}\n.temp {point.temp:g}\n.options savecurrents=0\n"


def _subckt(text: str, name: str) -> tuple[list[str], list[str]]:
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not m:
        raise RuntimeError(f"subckt {name} not in the simulation netlist")
    pins = m.group(1).split()
    body = [ln for ln in m.group(2).splitlines() if ln.strip() and not ln.strip().startswith("*")]
    return pins, body


def device_lines() -> list[dict]:
    """[{name, d, g, s, b, model, params}] of the bitcell, from the simulation netlist."""
    _, body = _subckt(sim_netlist(BLOCK, CELL).read_text(), CELL)
    out = []
    for ln in body:
        t = ln.split()
        if not t[0].upper().startswith("X"):
            continue
        pos = [x for x in t[1:] if "=" not in x]
        prm = " ".join(x for x in t[1:] if "=" in x)
        kv = dict(x.split("=", 1) for x in t[1:] if "=" in x)
        out.append({"name": t[0][1:], "d": pos[0], "g": pos[1], "s": pos[2], "b": pos[3],
                    "model": pos[4], "params": prm, "w": kv.get("w"), "l": kv.get("l")})
    return out


def variant(name: str, open_loop: bool = False, offsets: bool = False) -> str:
    """A subckt `name` derived from the bitcell: pins = PINS (+ QI QBI when open_loop,
    + Q QB exported always) and params d_<dev>=0 when offsets."""
    devs = device_lines()
    pins = PINS + ["Q", "QB"] + (["QI", "QBI"] if open_loop else [])
    params = " ".join(f"d_{d['name']}=0" for d in devs) if offsets else ""
    lines = [f".subckt {name} {' '.join(pins)}" + (f" params: {params}" if params else "")]
    for d in devs:
        g = d["g"]
        if open_loop and g.upper() == "Q":
            g = "QI"
        elif open_loop and g.upper() == "QB":
            g = "QBI"
        if offsets:
            # V(g_int) = V(g) - dVt: a positive d_<dev> raises the nmos threshold / lowers |Vt| of a pmos
            lines.append(f"V{d['name']} {g} g_{d['name']} dc {{d_{d['name']}}}")
            g = f"g_{d['name']}"
        lines.append(f"X{d['name']} {d['d']} {g} {d['s']} {d['b']} {d['model']} {d['params']}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def include() -> str:
    return f".include {sim_netlist(BLOCK, CELL)}\n"
