"""LEF abstract of a generated cell, written from its GDS with klayout.db.

MACRO CLASS BLOCK, SIZE from the cell's prBoundary (the abutment box), ORIGIN 0 0 (the
abutment box moved to the origin). PINs: every <metal>.pin shape (datatype 2) named by the
<metal>.text label inside it, one RECT per shape, USE POWER/GROUND for the supplies.
OBS: the merged drawing of each routing metal (flattened over the hierarchy) minus the
pin shapes, cut into rectangles; Metal1 and Metal2 are blocked over the whole box instead
(the pixel's floating gate and its Metal2 shield live there: no router may enter).
Output is sorted so a rebuild of an unchanged layout gives the same text (staleness test).
"""
from __future__ import annotations

from pathlib import Path

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
PIN_DT, TEXT_DT = 2, 25
PRBOUNDARY = (189, 4)


def _db():
    import klayout.db as db
    return db


def abstract(gds: Path, cell: str, full_block: tuple[str, ...] = ("Metal1", "Metal2"),
             power: dict[str, str] | None = None) -> dict:
    """{'size': (w, h) um, 'origin': (x, y) dbu, 'pins': {name: [(layer, box um)]},
    'obs': {layer: [box um]}} from the GDS."""
    db = _db()
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"cell {cell} not in {gds}")
    dbu = ly.dbu
    pr = ly.find_layer(*PRBOUNDARY)
    if pr is None:
        raise ValueError(f"{cell}: no prBoundary ({PRBOUNDARY[0]}/{PRBOUNDARY[1]}) to size the macro")
    bnd = db.Region(top.begin_shapes_rec(pr)).bbox()
    pins: dict[str, list] = {}
    pin_regions: dict[str, object] = {}
    for name, (l, d) in METALS.items():
        lp, lt = ly.find_layer(l, PIN_DT), ly.find_layer(l, TEXT_DT)
        if lp is None:
            continue
        # top-level pins only (an abstract exposes the cell's own ports, not its children's)
        shapes = [s.bbox() for s in top.shapes(lp).each() if not s.is_text()]
        texts = [(s.text.string, s.text.trans.disp) for s in top.shapes(lt).each() if s.is_text()] \
            if lt is not None else []
        pin_regions[name] = db.Region()
        for b in shapes:
            hits = sorted({t for t, p in texts if b.contains(db.Point(p.x, p.y))})
            if len(hits) != 1:
                raise ValueError(f"{cell}: {name} pin shape {b} has labels {hits}")
            pins.setdefault(hits[0], []).append((name, b.moved(-bnd.left, -bnd.bottom)))
            pin_regions[name].insert(b)
    obs: dict[str, list] = {}
    for name, (l, d) in METALS.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        r = db.Region(top.begin_shapes_rec(li)).merged()
        if r.is_empty():
            continue
        if name in full_block:
            obs[name] = [bnd.moved(-bnd.left, -bnd.bottom)]
            continue
        r = (r - pin_regions.get(name, db.Region())).merged()
        rects = r.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids if hasattr(db.Polygon, "TD_htrapezoids") else 1)
        obs[name] = sorted((p.bbox().moved(-bnd.left, -bnd.bottom) for p in rects.each()),
                           key=lambda b: (b.bottom, b.left, b.top, b.right))
    to_um = lambda b: (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)  # noqa: E731
    return {"cell": cell, "size": (bnd.width() * dbu, bnd.height() * dbu),
            "pins": {n: sorted((lay, to_um(b)) for lay, b in v) for n, v in pins.items()},
            "obs": {lay: [to_um(b) for b in v] for lay, v in obs.items()},
            "power": power or {}}


def lef_text(a: dict, pin_order: list[str] | None = None, header: str = "") -> str:
    """LEF 5.8 text of one macro from abstract()."""
    f = lambda x: f"{x:.3f}"  # noqa: E731
    names = list(pin_order or []) + sorted(n for n in a["pins"] if n not in (pin_order or []))
    out = [f"# {ln}" for ln in header.strip().splitlines()] if header else []
    out += ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"MACRO {a['cell']}", "  CLASS BLOCK ;", f"  FOREIGN {a['cell']} 0 0 ;", "  ORIGIN 0 0 ;",
            f"  SIZE {f(a['size'][0])} BY {f(a['size'][1])} ;", "  SYMMETRY X Y ;"]
    for n in names:
        if n not in a["pins"]:
            raise ValueError(f"{a['cell']}: pin {n} of the netlist has no pin shape in the GDS")
        use = a["power"].get(n, "SIGNAL")
        out += [f"  PIN {n}", "    DIRECTION INOUT ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        last = None
        for lay, b in a["pins"][n]:
            if lay != last:
                out.append(f"      LAYER {lay} ;")
                last = lay
            out.append(f"        RECT {' '.join(f(x) for x in b)} ;")
        out += ["    END", f"  END {n}"]
    out.append("  OBS")
    for lay, boxes in a["obs"].items():
        out.append(f"    LAYER {lay} ;")
        out += [f"      RECT {' '.join(f(x) for x in b)} ;" for b in boxes]
    out += ["  END", f"END {a['cell']}", "", "END LIBRARY", ""]
    return "\n".join(out)


def openroad_readback(tech_lef: Path, lef: Path, workdir: Path) -> dict:
    """Read the tech LEF and `lef` into OpenROAD; return {macro: {'size': (w, h) um,
    'pins': {name: sorted layers}}} as OpenROAD's database holds them."""
    import subprocess

    from ..kit import KitError, require_tool
    require_tool("openroad")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / "readback.tcl"
    tcl.write_text(f"""read_lef {tech_lef}
read_lef {lef}
set db [ord::get_db]
set tech [$db getTech]
set u [$tech getDbUnitsPerMicron]
foreach lib [$db getLibs] {{
  foreach m [$lib getMasters] {{
    puts "MACRO [$m getName] [expr {{[$m getWidth] / double($u)}}] [expr {{[$m getHeight] / double($u)}}]"
    foreach mt [$m getMTerms] {{
      foreach p [$mt getMPins] {{
        foreach b [$p getGeometry] {{ puts "PIN [$mt getName] [[$b getTechLayer] getName]" }}
      }}
    }}
    foreach b [$m getObstructions] {{ puts "OBS [[$b getTechLayer] getName]" }}
  }}
}}
exit
""")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=120, cwd=workdir)
    if p.returncode != 0:
        raise KitError(f"openroad failed reading {lef.name}: {(p.stdout + p.stderr).strip()[-300:]}")
    out: dict = {}
    cur = None
    for line in p.stdout.splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            cur = out.setdefault(t[1], {"size": (float(t[2]), float(t[3])), "pins": {}, "obs": set()})
        elif t[:1] == ["PIN"] and cur is not None:
            cur["pins"].setdefault(t[1], set()).add(t[2])
        elif t[:1] == ["OBS"] and cur is not None:
            cur["obs"].add(t[1])
    errs = [ln for ln in (p.stdout + p.stderr).splitlines() if "ERROR" in ln]
    if errs:
        raise KitError(f"openroad: {errs[0]}")
    out["_log"] = p.stdout + p.stderr
    return out


def compare_readback(rb: dict, a: dict, pins: list[str], tol_um: float = 0.0015) -> list[str]:
    """Problems between what OpenROAD read (openroad_readback) and the GDS's abstract():
    the macro's presence and size, pin names (= the netlist's) and each pin's layers."""
    m = rb.get(a["cell"])
    if m is None:
        return [f"OpenROAD holds no macro {a['cell']}"]
    probs = []
    if any(abs(x - y) > tol_um for x, y in zip(m["size"], a["size"])):
        probs.append(f"{a['cell']}: size {m['size']} in OpenROAD, {a['size']} in the GDS")
    if sorted(m["pins"]) != sorted(pins):
        probs.append(f"{a['cell']}: pins {sorted(m['pins'])} in OpenROAD, netlist {sorted(pins)}")
    for p in pins:
        want = {lay for lay, _ in a["pins"].get(p, [])}
        if m["pins"].get(p, set()) != want:
            probs.append(f"{a['cell']}.{p}: layers {sorted(m['pins'].get(p, set()))} in OpenROAD, GDS {sorted(want)}")
    return probs
