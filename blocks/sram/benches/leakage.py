"""Standby leakage per bit: the hold state (WWL=RWL=0, all bit lines precharged at VDD),
both stored values; the figure is the larger total current into the cell's ground, which
is every leakage path (supply, write and read bit lines) of one bit."""
from __future__ import annotations

from elpix.bench import by_point
from elpix.runner import Job

from . import cell, rows as R

KEYS = ["leak_bit"]


def _deck(name, p, q: int) -> Job:
    v = p.vdd
    lines = [f"* {name}: hold leakage, Q={q}", cell.header(p), cell.include(), cell.variant("full"),
             f"VDD vdd 0 {v:g}", f"VBL bl 0 {v:g}", "VSS vss 0 0", "VW wwl 0 0", "VR rwl 0 0",
             "XC bl bl wwl rwl bl vdd vss q qb full",
             f".nodeset v(q)={v * q:g} v(qb)={v * (1 - q):g}",
             ".control", "op", "write @RAW@ i(vss) v(q) v(qb)", "quit", ".endc", ".end"]
    return Job(name, "\n".join(lines) + "\n", meta={"point": p, "q": q})


def jobs(points) -> list[Job]:
    return [_deck(f"leak_{p.tag}_q{q}", p, q) for p in points for q in (0, 1)]


def evaluate(results) -> list[dict]:
    rows = []
    for p, rs in by_point(results, key=lambda m: m["q"]).items():
        bad = [r for r in rs.values() if not r.ok]
        if bad:
            rows.append({"point": p, "ok": False, "error": f"{bad[0].name}: {bad[0].error}"})
            continue
        held = all(abs(float(rs[q]["v(q)"][0]) - q * p.vdd) < 0.1 * p.vdd for q in (0, 1))
        leak = max(abs(float(rs[q]["i(vss)"][0])) for q in (0, 1))
        rows.append({"point": p, "ok": held, "error": "" if held else "state not held",
                     "leak_bit": leak * 1e9})
    return rows


def figures(rows) -> dict:
    return R.figures(rows, KEYS)


def table(rows, sp):
    return R.table(rows, sp, KEYS)
