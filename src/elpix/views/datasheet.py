"""Building blocks of a generated datasheet (any block): the specification table from
spec.toml, the results JSONs (build/results/<block>_<view>.json, written by `elpix check`
and the sign-off) and the one list of unmet figures; the pin table from the LVS netlist and
the LEF; operating levels from operating_point.toml with their comments; a figure register
(every committed PNG carries the command that made it and the inputs hash it was made at).
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from .. import BLOCKS, BUILD, spec, unmet
from ..report import inputs_hash, table

VIEWS = ("schematic", "extracted")


def results(block: str) -> dict[str, dict | None]:
    """{view: results dict or None when that run's JSON is missing}."""
    out = {}
    for v in VIEWS:
        p = BUILD / "results" / f"{block}_{v}.json"
        out[v] = json.loads(p.read_text()) if p.exists() else None
    return out


def _fmt(v, unit: str) -> str:
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "failed to run"
    return f"{v:.4g} {unit}"


def spec_table(block: str, res: dict[str, dict | None]) -> tuple[str, list[str]]:
    """Markdown spec table and the notes below it. Columns: limit, brief, paper, schematic
    worst, extracted worst, margin (of the latest view that ran), status."""
    sp = spec.load(block)
    listed = {(e.row, e.view): e for e in unmet.load() if e.block == block}
    head = ["parameter", "limit", "brief", "paper", "schematic (worst, where)",
            "extracted (worst, where)", "margin %", "status"]
    body, notes = [], []
    for r in sp.rows:
        cells, margin, status = [], "", []
        for v in VIEWS:
            d = res.get(v)
            if d is None:
                cells.append("not run")
                continue
            row = d.get("rows", {}).get(r.key)
            if row is None:
                cells.append("not run")
                continue
            val = row.get("value")
            if r.key == "vdd":
                cells.append(f"{row.get('where', '')}" if row.get("pass") else "a bench failed")
            else:
                cells.append(f"{_fmt(val, r.unit)} ({row.get('where', '-')})")
                if isinstance(val, (int, float)) and math.isfinite(val):
                    margin = f"{r.margin(val):+.1f}"
            if not row.get("pass"):
                status.append(f"misses ({v})")
        for v in list(VIEWS) + sorted({vv for (k, vv) in listed if k == r.key} - set(VIEWS)):
            e = listed.get((r.key, v))      # any view the list names (schematic, extracted, model)
            if e:
                status.append(f"**UNMET** ({v}, unmet.toml since {e.since})")
                notes.append(f"- **{r.name}** ({v}): limit {e.limit}, worst {e.worst} at {e.where} — {e.why}")
        if not status:
            ran = [c for c in cells if c != "not run"]
            status = ["met" if ran else "not run"]
        body.append([r.name, r.limit, r.brief, r.paper, cells[0], cells[1], margin or "-",
                     "; ".join(dict.fromkeys(status))])
    for i in sp.info:
        cells = []
        for v in VIEWS:
            d = res.get(v)
            row = (d or {}).get("rows", {}).get(i["key"])
            if row is None:
                cells.append("not run")
            elif row.get("value") is not None:
                cells.append(f"{_fmt(row['value'], i['unit'])} ({row.get('where', '')})")
            else:
                cells.append(", ".join(f"{k}: {x:.3g}" for k, x in row.get("per_point", {}).items())
                             + f" {i['unit']}")
        body.append([i["name"], "-", "-", i.get("paper", "-"), cells[0], cells[1], "-", "info"])
    return table(head, body, md=True), notes


def run_summary(res: dict[str, dict | None]) -> str:
    out = []
    for v in VIEWS:
        d = res.get(v)
        if d is None:
            out.append(f"- {v}: **not run** (no build/results/…_{v}.json)")
        else:
            out.append(f"- {v}: points {', '.join(d.get('points', []))}; Monte Carlo {d.get('runs', '?')} runs, "
                       f"seed {d.get('seed', '?')}; rows measured: {len(d.get('rows', {}))}")
    return "\n".join(out)


def lef_pins(lef: Path) -> dict[str, list[str]]:
    """{pin: layers} from a LEF file (ours)."""
    out, cur = {}, None
    if not lef.exists():
        return out
    for line in lef.read_text().splitlines():
        t = line.split()
        if t[:1] == ["PIN"]:
            cur = t[1]
            out[cur] = []
        elif t[:1] == ["END"] and cur and t[1:2] == [cur]:
            cur = None
        elif cur and t[:1] == ["LAYER"]:
            out[cur].append(t[1])
    return out


def lef_size(lef: Path) -> str:
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", lef.read_text()) if lef.exists() else None
    return f"{float(m.group(1)):g} × {float(m.group(2)):g} µm" if m else "not built"


def commented_toml(path: Path, section: str) -> list[tuple[str, str, str]]:
    """(key, value, comment) of one [section] of a TOML file, comments kept (continued
    comment lines are joined to the key above them)."""
    out, cur = [], None
    for line in path.read_text().splitlines():
        s = line.strip()
        if s.startswith("["):
            cur = s.strip("[]").split("]")[0].strip()
            continue
        if cur != section or not s:
            continue
        m = re.match(r"^(\w+)\s*=\s*([^#]+?)\s*(?:#\s*(.*))?$", s)
        if m:
            out.append([m.group(1), m.group(2).strip("\"'"), m.group(3) or ""])
        elif s.startswith("#") and out:
            out[-1][2] += " " + s.lstrip("# ")
    return [tuple(x) for x in out]


# ---------------------------------------------------------------- figure register
def figure_meta_path(block: str) -> Path:
    return BLOCKS / block / "views" / "figures" / "figures.json"


def register_figure(block: str, key: str, png: Path, command: str, note: str = "") -> None:
    p = figure_meta_path(block)
    p.parent.mkdir(parents=True, exist_ok=True)
    d = json.loads(p.read_text()) if p.exists() else {}
    d[key] = {"png": png.name, "command": command, "inputs": inputs_hash(block), "note": note}
    p.write_text(json.dumps(d, indent=1, sort_keys=True) + "\n")


def figures_md(block: str, order: list[tuple[str, str]]) -> str:
    """Figure sections in `order` [(key, title)], each with its command; a figure made at
    other inputs than today's says so; a missing one says 'not run'."""
    p = figure_meta_path(block)
    d = json.loads(p.read_text()) if p.exists() else {}
    now = inputs_hash(block)
    out = []
    for key, title in order:
        f = d.get(key)
        out.append(f"### {title}\n")
        if not f or not (p.parent / f["png"]).exists():
            out.append("Not run: no figure yet (`elpix views --block "
                       f"{block} --figures` makes it).\n")
            continue
        out.append(f"![{title}](views/figures/{f['png']})\n")
        if f.get("note"):
            out.append(f"{f['note']}\n")
        age = "" if f["inputs"] == now else (" **Made at earlier inputs** (spec/netlist/operating point/"
                                             "unmet list changed since): rerun the command.")
        out.append(f"Reproduce: `{f['command']}`.{age}\n")
    return "\n".join(out)
