"""Shared KLayout helpers for our layout generators (klayout.db standalone).

All coordinates are integer database units (1 dbu = 1 nm). The kit's SG13_dev PCells
are instanced through `pcell()`; guard ring, pins and the picture are drawn here.
Nothing from the kit is copied: its PCell library is imported from $PDK_ROOT at run time.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

DBU = 0.001  # um per dbu

# (layer, datatype) of the SG13G2 layers we draw
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "ThickGateOx": (44, 0), "HeatTrans": (51, 0),
    "Recog.diode": (99, 31), "NWell": (31, 0), "TEXT": (63, 0), "Substrate": (40, 0),
    "prBoundary": (189, 4), "SalBlock": (28, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal4.pin": (50, 2), "Metal5.pin": (67, 2), "GatPoly.pin": (5, 2), "Activ.pin": (1, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25), "Metal5.text": (67, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

_pya = None


def kit_klayout_dir() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"


def pya():
    """klayout.db with the kit's SG13_dev PCell library registered."""
    global _pya
    if _pya is None:
        k = kit_klayout_dir() / "python"
        for p in (str(k), str(k / "pycell4klayout-api" / "source" / "python")):
            if p not in sys.path:
                sys.path.append(p)
        import klayout.db as db
        sys.modules.setdefault("pya", db)
        # the kit's PCell loader writes <module>_pre.py into tempfile.gettempdir(): a
        # private folder per process keeps parallel KLayout builds from racing on it
        import tempfile
        tempfile.tempdir = tempfile.mkdtemp(prefix=f"elpix_pcell_{os.getpid()}_")
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        _pya = db
    return _pya


def new_layout():
    db = pya()
    ly = db.Layout()
    ly.dbu = DBU
    ly.technology_name = "sg13g2"
    return ly


def li(ly, name: str) -> int:
    l, d = LAYERS[name]
    return ly.layer(l, d)


def um(x: float) -> int:
    return int(round(x / DBU))


def box(x1, y1, x2, y2):
    """Box from integer dbu coordinates (any corner order)."""
    db = pya()
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def pcell(ly, name: str, **params):
    """A variant of an SG13_dev PCell (parameters as the kit spells them, strings)."""
    c = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if c is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev")
    return c


def layer_region(cell, ly, name: str):
    db = pya()
    return db.Region(cell.begin_shapes_rec(li(ly, name)))


def place(parent, child, anchor_box, at_x: int, at_y: int, rot: int = 0):
    """Insert `child` rotated by rot*90 deg so that the lower-left corner of
    `anchor_box` (in child coordinates, e.g. its Activ bbox) lands at (at_x, at_y)."""
    db = pya()
    t = db.Trans(rot, False, 0, 0)
    b = anchor_box.transformed(t)
    t = db.Trans(rot, False, at_x - b.left, at_y - b.bottom)
    return parent.insert(db.CellInstArray(child.cell_index(), t))


def flatten_devices(ly, cell, drop=("ThickGateOx", "Metal1.pin", "GatPoly.pin", "Activ.pin", "TEXT")):
    """Flatten the PCell instances into `cell` and delete the per-device layers we redraw
    (ThickGateOx is redrawn as one region; device pins/labels are not pixel pins)."""
    cell.flatten(-1, True)
    for n in drop:
        cell.shapes(li(ly, n)).clear()


def pin(cell, ly, metal: str, b, name: str, label_layer: str | None = None):
    """Pin shape on <metal>.pin plus the label on <metal>.text (and the drawing)."""
    db = pya()
    cell.shapes(li(ly, metal)).insert(b)
    cell.shapes(li(ly, metal + ".pin")).insert(b)
    cell.shapes(li(ly, label_layer or metal + ".text")).insert(db.Text(name, db.Trans(b.center())))


def guard_ring(cell, ly, inner, width: int = 600, cont: int = 160, cont_space: int = 200):
    """Substrate-tap ring (Activ + pSD + Cont + Metal1; no kit PCell exists) around box
    `inner` (the ring's Activ inner edge). Returns the ring's Activ region."""
    db = pya()
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    cell.shapes(li(ly, "Activ")).insert(ring)
    cell.shapes(li(ly, "pSD")).insert(db.Region(outer.enlarged(30, 30)) - db.Region(inner.enlarged(-30, -30)))
    cell.shapes(li(ly, "Metal1")).insert(ring)
    # contacts along the ring's centre line, corners included
    c0 = (width - cont) // 2
    pitch = cont + cont_space
    conts = []
    # horizontal runs (full length, incl. corners)
    nx = (outer.width() - 2 * c0 - cont) // pitch + 1
    offx = (outer.width() - (nx - 1) * pitch - cont) // 2
    for i in range(nx):
        x = outer.left + offx + i * pitch
        for y in (outer.bottom + c0, outer.top - c0 - cont):
            conts.append(db.Box(x, y, x + cont, y + cont))
    # vertical runs between the horizontal ones
    ny = (outer.height() - 2 * width) // pitch
    offy = (outer.height() - (ny - 1) * pitch - cont) // 2
    for j in range(ny):
        y = outer.bottom + offy + j * pitch
        if y < outer.bottom + width + cont_space // 2 or y + cont > outer.top - width - cont_space // 2:
            continue
        for x in (outer.left + c0, outer.right - c0 - cont):
            conts.append(db.Box(x, y, x + cont, y + cont))
    for b in conts:
        cell.shapes(li(ly, "Cont")).insert(b)
    return ring


def picture(gds: Path, topcell: str, png: Path, width: int = 1000, height: int = 1000):
    """PNG of a GDS via klayout.lay (LayoutView, standalone)."""
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.load_layout(str(gds), True)
    lyp = kit_klayout_dir() / "tech" / "sg13g2.lyp"
    if lyp.exists():
        lv.load_layer_props(str(lyp))
    lv.max_hier()
    lv.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    lv.save_image(str(png), width, height)
    return png
