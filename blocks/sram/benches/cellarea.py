"""Bitcell area from the layout generator (blocks/sram/layout/bitcell_layout.py): the
cell's prBoundary, i.e. its pitch in X times its pitch in Y in the abutted array.
No layout -> no figure (NaN: the row misses and is listed in unmet.toml)."""
from __future__ import annotations

import importlib.util
from pathlib import Path

from elpix import BUILD

KEYS = ["cell_area"]
GEN = Path(__file__).resolve().parents[1] / "layout" / "bitcell_layout.py"


def run(points, workdir, timeout: float = 600) -> list:
    if not GEN.exists():
        return [{"ok": False, "error": "no bitcell layout generator yet", "cell_area": float("nan")}]
    spec_ = importlib.util.spec_from_file_location("sram_bitcell_layout", GEN)
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    out = mod.build(BUILD / "gds")
    return [{"ok": True, "cell_area": out["pitch_x_um"] * out["pitch_y_um"], **out}]


def evaluate(rows) -> list:
    return rows


def figures(rows) -> dict:
    return {"cell_area": rows[0]["cell_area"] if rows and rows[0]["ok"] else float("nan")}


def table(rows, sp):
    r = rows[0]
    ok = r["ok"] and sp["cell_area"].passes(r["cell_area"])
    return (["cell", "area [µm²]", "limit", "pass"],
            [["bitcell8t", r["cell_area"] if r["ok"] else r["error"], sp["cell_area"].limit, "yes" if ok else "NO"]], ok)
