"""8T bitcell and an RxC tile (klayout.db, the kit's SG13_dev `nmos`/`pmos` PCells = sg13_lv).

Floorplan (first cut, logic rules, no SRAM exceptions; all gates vertical, pitch 0.57 um:
every device is the kit's dogbone PCell, w < 0.3 um, so shared pads of abutted PCells
coincide exactly):

  row C (nmos, read)  VSS |RD(Q)| RX |RA(RWL)| RBL      (Q poly line runs up from row A)
  M1 RWL rail, M1 VDD rail
  row B (pmos, NWell)      Q |PU1(QB)| VDD |PU2(Q)| QB   + n-tap
  M1 L2: QB contact -> QB strip;  M1 L1: Q strip -> Q contact
  row A (nmos)   WBL |PG1(WWL)| Q |PD1(QB)| VSS |PD2(Q)| QB |PG2(WWL)| WBLB
  M1 WWL rail (poly contacts of PG1/PG2 below row A)

Metal2 verticals: WBL, VSS, WBLB, RBL (bit lines and ground run along the column);
Metal1 horizontals: WWL, RWL, VDD (along the row). Cells abut in X and Y without mirroring.
All coordinates in nm (dbu).
"""
from __future__ import annotations

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[3]
if str(REPO / "src") not in sys.path:
    sys.path.insert(0, str(REPO / "src"))

from elpix import layoutkit as K  # noqa: E402

NETLIST = REPO / "blocks" / "sram" / "netlist" / "bitcell8t.spice"
CELL = "bitcell8t"
PITCH_X, PITCH_Y = 3080, 3335
Y0 = -420                      # prBoundary bottom (row A Activ at y = 0)
YA, YB, YC = 0, 1140, 2275     # Activ bottoms of rows A, B, C
P = 570                        # contacted pitch of the dogbone PCells
VIA, V_EN, V_END = 190, 10, 50  # Via1 size, metal enclosure, endcap
CONT = 160


def _sizes() -> dict:
    from elpix.netlist import devices
    d = devices(NETLIST.read_text())
    return {k[1:]: (f"{v['w'] * 1e6:.3g}u", f"{v['l'] * 1e6:.3g}u") for k, v in d.items()}


def _box(cell, ly, layer, x1, y1, x2, y2):
    cell.shapes(K.li(ly, layer)).insert(K.box(x1, y1, x2, y2))


def _poly_contact(cell, ly, cx, cy):
    """Cont on a GatPoly pad (70 nm enclosure), Metal1 over it (caller extends the M1)."""
    h = CONT // 2
    _box(cell, ly, "GatPoly", cx - h - 70, cy - h - 70, cx + h + 70, cy + h + 70)
    _box(cell, ly, "Cont", cx - h, cy - h, cx + h, cy + h)


def _via1(cell, ly, cx, cy, m1=None):
    """Via1 with a Metal1 landing: m1 = (x1, x2) of a patch as tall as the S/D pads
    (y cy-145..cy+145) and >= 0.31 um wide (M1.d min area 0.09 um2), default centred."""
    h = VIA // 2
    _box(cell, ly, "Via1", cx - h, cy - h, cx + h, cy + h)
    x1, x2 = m1 or (cx - 160, cx + 160)
    _box(cell, ly, "Metal1", x1, cy - 145, x2, cy + 145)


def _tap(cell, ly, x, y, kind: str):
    """350x350 Activ tap (Act.d min area 0.122 um2) with one contact: 'p' (pSD 500x500,
    pSD.k min area 0.25 um2: substrate) or 'n' (N+ in the NWell). Metal1 y+5..y+295."""
    _box(cell, ly, "Activ", x, y, x + 350, y + 350)
    _box(cell, ly, "Cont", x + 95, y + 70, x + 255, y + 230)
    _box(cell, ly, "Metal1", x + 95, y + 5, x + 255, y + 295)
    if kind == "p":
        _box(cell, ly, "pSD", x - 75, y - 75, x + 425, y + 425)


def bitcell(ly):
    db = K.pya()
    s = _sizes()
    top = ly.create_cell(CELL)

    def dev(kind, name, x, y):
        w, l = s[name]
        c = K.pcell(ly, kind, w=w, l=l, ng="1")
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, False, x, y)))

    # row A: WBL|PG1|Q|PD1|VSS|PD2|QB|PG2|WBLB
    dev("nmos", "PG1", 0, YA); dev("nmos", "PD1", P, YA); dev("nmos", "PD2", 2 * P, YA); dev("nmos", "PG2", 3 * P, YA)
    # row B: Q|PU1|VDD|PU2|QB (gates above PD1 and PD2)
    dev("pmos", "PU1", P, YB); dev("pmos", "PU2", 2 * P, YB)
    # row C: VSS|RD|RX|RA|RBL (RD's gate on the Q line)
    dev("nmos", "RD", 2 * P, YC); dev("nmos", "RA", 3 * P, YC)
    top.flatten(-1, True)
    for n in ("Metal1.pin", "GatPoly.pin", "TEXT"):
        top.shapes(K.li(ly, n)).clear()

    g = lambda k: k * P + 370          # noqa: E731  gate left edge of the device at column k
    # poly lines: QB (PD1-PU1), Q (PD2-PU2-RD)
    _box(top, ly, "GatPoly", g(1), YA + 300, g(1) + 130, YB)
    _box(top, ly, "GatPoly", g(2), YA + 300, g(2) + 130, YC)
    # cross-couple: L1 (Q) and L2 (QB); strips join the row A and row B drains
    l1, l2 = (475, 635), (820, 980)     # 180 from the S/D pads' Metal1 (y 5..295) and each other
    q_strip, qb_strip = (585, 745), (1885, 2045)
    _box(top, ly, "Metal1", q_strip[0], YA + 5, q_strip[1], YB + 280)
    _box(top, ly, "Metal1", qb_strip[0], YA + 5, qb_strip[1], YB + 280)
    _poly_contact(top, ly, g(2) + 65, (l1[0] + l1[1]) // 2)   # Q contact on the Q line
    _box(top, ly, "Metal1", q_strip[0], l1[0], g(2) + 65 + 80 + 50, l1[1])
    _poly_contact(top, ly, 1065, (l2[0] + l2[1]) // 2)    # QB contact, cont 985..1145
    _box(top, ly, "Metal1", 985 - 50, l2[0], qb_strip[1], l2[1])
    # WWL: poly contacts under row A on PG1 and PG2, Metal1 rail across the cell
    wwl = (-335, -175)
    for k in (0, 3):
        _poly_contact(top, ly, g(k) + 65, (wwl[0] + wwl[1]) // 2)
    _box(top, ly, "Metal1", 0, wwl[0], PITCH_X, wwl[1])
    # VDD rail above row B, fed from the VDD pad and the n-tap
    vdd = (YB + 460, YB + 620)
    _box(top, ly, "Metal1", 0, vdd[0], PITCH_X, vdd[1])
    _box(top, ly, "Metal1", 2 * P + 70, YB + 20, 2 * P + 230, vdd[0])
    _tap(top, ly, 2400, YB, "n")
    _box(top, ly, "Metal1", 2495, YB + 5, 2655, vdd[0])
    _box(top, ly, "NWell", 0, YB - 310, PITCH_X, YB + 610)
    # RWL: poly contact under row C on RA, Metal1 rail
    rwl = (YB + 800, YB + 960)
    _poly_contact(top, ly, g(3) + 65, (rwl[0] + rwl[1]) // 2)
    _box(top, ly, "Metal1", 0, rwl[0], PITCH_X, rwl[1])
    # VSS: Metal2 column line with Via1 on the row A and row C VSS pads; substrate tap in row C
    vss_x = 2 * P + 150                                    # centre of the VSS pads
    _via1(top, ly, vss_x, YA + 150)
    _via1(top, ly, vss_x, YC + 150)
    _tap(top, ly, 300, YC, "p")
    _box(top, ly, "Metal1", 395, YC + 5, vss_x, YC + 295)
    # bit lines: Via1 on the WBL / WBLB pads; RBL pad jogs right in Metal1 to its own track
    wbl_x, wblb_x, rbl_x = 150, 4 * P + 100, 2790
    _via1(top, ly, wbl_x, YA + 150, (5, 320))
    _via1(top, ly, wblb_x, YA + 150, (4 * P - 50, 4 * P + 270))
    _box(top, ly, "Metal1", 4 * P + 70, YC + 5, rbl_x + 115, YC + 295)
    _via1(top, ly, rbl_x, YC + 150, (rbl_x - 105, rbl_x + 115))
    # the RD/RA shared node RX: its contact's Metal1 enlarged to the minimum area
    _box(top, ly, "Metal1", 3 * P, YC + 5, 3 * P + 320, YC + 295)
    m2 = {"WBL": wbl_x, "VSS": vss_x, "WBLB": wblb_x, "RBL": rbl_x}
    for name, x in m2.items():
        _box(top, ly, "Metal2", x - 100, Y0, x + 100, Y0 + PITCH_Y)
    # pins
    for name, x in m2.items():
        K.pin(top, ly, "Metal2", K.box(x - 100, YA + 500, x + 100, YA + 700), name)
    K.pin(top, ly, "Metal1", K.box(100, wwl[0], 300, wwl[1]), "WWL")
    K.pin(top, ly, "Metal1", K.box(100, rwl[0], 300, rwl[1]), "RWL")
    K.pin(top, ly, "Metal1", K.box(100, vdd[0], 300, vdd[1]), "VDD")
    _box(top, ly, "prBoundary", 0, Y0, PITCH_X, Y0 + PITCH_Y)
    return top


def tile(ly, cell, rows: int, cols: int):
    """rows x cols array of abutted cells; pins per row (WWL<r>, RWL<r>) and column
    (WBL<c>, WBLB<c>, RBL<c>), VDD and VSS shared."""
    db = K.pya()
    name = f"bitcell8t_tile_{rows}x{cols}"
    t = ly.create_cell(name)
    t.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0), db.Vector(PITCH_X, 0),
                              db.Vector(0, PITCH_Y), cols, rows))
    for c in range(cols):
        for nm, x in (("WBL", 150), ("WBLB", 4 * P + 100), ("RBL", 2790), ("VSS", 2 * P + 150)):
            if nm == "VSS" and c:
                continue
            xx = c * PITCH_X + x
            K.pin(t, ly, "Metal2", K.box(xx - 100, YA + 500, xx + 100, YA + 700), f"{nm}{c}" if nm != "VSS" else nm)
    for r in range(rows):
        y = r * PITCH_Y
        K.pin(t, ly, "Metal1", K.box(100, y - 335, 300, y - 175), f"WWL{r}")
        K.pin(t, ly, "Metal1", K.box(100, y + YB + 800, 300, y + YB + 960), f"RWL{r}")
        K.pin(t, ly, "Metal1", K.box(100, y + YB + 460, 300, y + YB + 620), f"VDD{r}")
    # each row's VDD rail is its own net here (the array's supply ring joins them, milestone
    # 2); the VSS column lines are joined by a Metal2 strap below the tile
    _box(t, ly, "Metal2", 2 * P + 50, Y0 - 600, (cols - 1) * PITCH_X + 2 * P + 250, Y0 - 400)
    for c in range(cols):
        _box(t, ly, "Metal2", c * PITCH_X + 2 * P + 50, Y0 - 600, c * PITCH_X + 2 * P + 250, Y0)
    return t


def tile_netlist(rows: int, cols: int) -> str:
    pins = [f"WBL{c}" for c in range(cols)] + [f"WBLB{c}" for c in range(cols)] + \
           [f"RBL{c}" for c in range(cols)] + [f"WWL{r}" for r in range(rows)] + \
           [f"RWL{r}" for r in range(rows)] + [f"VDD{r}" for r in range(rows)] + ["VSS"]
    out = [NETLIST.read_text().strip(), "", f".subckt bitcell8t_tile_{rows}x{cols} {' '.join(pins)}"]
    for r in range(rows):
        for c in range(cols):
            out.append(f"X{r}_{c} WBL{c} WBLB{c} WWL{r} RWL{r} RBL{c} VDD{r} VSS bitcell8t")
    out.append(".ends")
    return "\n".join(out) + "\n"


def build(out_dir: Path, rows: int = 4, cols: int = 4) -> dict:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = K.new_layout()
    c = bitcell(ly)
    cell_gds = out_dir / f"{CELL}.gds"
    ly.write(str(cell_gds))
    t = tile(ly, c, rows, cols)
    tile_gds = out_dir / f"{t.name}.gds"
    ly2 = ly  # same layout holds both; write the tile with its child
    ly2.write(str(tile_gds))
    net = out_dir / f"{t.name}.spice"
    net.write_text(tile_netlist(rows, cols))
    return {"cell_gds": cell_gds, "cell": CELL, "tile_gds": tile_gds, "tile": t.name, "tile_netlist": net,
            "pitch_x_um": PITCH_X / 1000, "pitch_y_um": PITCH_Y / 1000}


if __name__ == "__main__":
    print(build(Path(sys.argv[1]) if len(sys.argv) > 1 else REPO / "build" / "gds"))
