"""Static margins of the nominal bitcell at each PVT point (decks.py): hold SNM (butterfly),
write margin (WWL sweep), the hold SNM at the retention supply V_RET, and the read-disturb
SNM of a half-selected cell (info: our rows are written in full, so no cell sees it)."""
from __future__ import annotations

from elpix.bench import by_point

from . import decks, rows as R

V_RET = 0.6      # V: standby/retention supply (half of nominal; size.py: data retention)
KEYS = ["hold_snm", "write_margin", "snm_retention"]


def jobs(points) -> list:
    out = []
    for p in points:
        m = {"point": p}
        out += [decks.butterfly(f"hold_{p.tag}", p, p.vdd, meta=dict(m, what="hold")),
                decks.butterfly(f"rdst_{p.tag}", p, p.vdd, mode="read", meta=dict(m, what="read")),
                decks.write_margin(f"wm_{p.tag}", p, p.vdd, meta=dict(m, what="wm")),
                decks.butterfly(f"ret_{p.tag}", p, V_RET, meta=dict(m, what="ret"))]
    return out


def evaluate(results) -> list[dict]:
    rows = []
    for p, rs in by_point(results, key=lambda m: m["what"]).items():
        bad = [r for r in rs.values() if not r.ok]
        if bad:
            rows.append({"point": p, "ok": False, "error": f"{bad[0].name}: {bad[0].error}"})
            continue
        rows.append({"point": p, "ok": True,
                     "hold_snm": 1e3 * decks.snms(rs["hold"])[0],
                     "read_snm": 1e3 * decks.snms(rs["read"])[0],
                     "write_margin": 1e3 * decks.write_margins(rs["wm"])[0],
                     "snm_retention": 1e3 * decks.snms(rs["ret"])[0]})
    return rows


def figures(rows) -> dict:
    return R.figures(rows, KEYS)


def table(rows, sp):
    return R.table(rows, sp, KEYS, info={"read-disturb SNM [mV] (info)": "read_snm"})
