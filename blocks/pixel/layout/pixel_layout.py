"""Pixel cell layout (7T global shutter + 2 dummies), drawn with the kit's SG13_dev PCells
(nmosHV, dantenna, via_stack) and our own routing.

Device sizes come from the LVS netlist written from the schematic (blocks/pixel/netlist/
pixel.spice): a size changed in the schematic is drawn here, a size changed only in the
layout is caught by LVS. Coordinates are integer nm; floorplan of the 10 um pitch:

    y 10 +---------------------------------------------------------+
         | M3 VSS track 9.50                            MTX2 (TX2, |
         | MAB (AB)    MDSF [VDD|SF|SFO|ROW|COL]        L=4 um,    |
         | (y 5.6-6.1)      chain y 6.0-9.0             vertical)  |
         | M3 VDD track 5.56 ------- FG Metal1 link ---------------| ptap
    y 5  +---+                                 MRST      SN strip  | MDSG
         |   dantenna photodiode (<= 5x5 um,   (FG top,  MSG (FG)  | (dummy)
         |   bottom-right corner at 5.65/0.30) RST/VRST) L=3.7 um  |
         |                                     MTX ----- SN_a      |
    y 0  +---------------------------------------------------------+

SN is one diffusion strip: MTX drain / MSG source (corner), MSG drain / MTX2 source (in
line, 0.41 um shared). FG = MSG gate + MRST drain + MSF gate, joined by one Metal1 path;
the FG footprint (+0.25 um) is covered by a Metal2 plate on VSS (the shield), which also
ties the MDSG source/drain and the pixel's substrate tap to VSS. Row lines run on Metal3
(horizontal tracks M3_TRACKS), COL / VSS / VDD on Metal4 (vertical, M4_TRACKS): they cross
FG only above the Metal2 shield; row/column Metal1/Metal2 stubs keep >= 0.3 um from FG
Metal1. Dummies MDSF / MDSG: gate on VDD, source/drain/bulk on VSS (the kit LVS purges
devices whose terminals are all on one net, so all-VSS dummies cannot be matched).
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
sys.path.insert(0, str(REPO / "src"))

from elpix import layoutkit as lk  # noqa: E402
from elpix.netlist import devices  # noqa: E402

NETLIST = HERE.parent / "netlist" / "pixel.spice"
CELL = "pixel"
PITCH = 10000               # nm, square
SHIELD_MARGIN = 250         # nm: Metal2 VSS plate = FG footprint grown by this
ROW_NETS = ("AB", "TX", "TX2", "RST", "ROW", "VRST")
COL_NETS = ("COL",)

# Metal3 row tracks (y centre, width) and Metal4 column tracks (x centre, width), nm
M3_TRACKS = {"TX": (990, 240), "VRST": (2650, 240), "RST": (3150, 240), "VDD": (5560, 300),
             "AB": (6400, 240), "ROW": (7380, 240), "TX2": (8200, 240), "VSS": (9500, 300)}
M4_TRACKS = {"COL": (7300, 240), "VSS": (8800, 240), "VDD": (9650, 240)}


def _xy(b):
    return b.left, b.bottom, b.right, b.top


def sizes(netlist: Path = NETLIST) -> dict:
    return devices(netlist.read_text())


def _u(v: float) -> str:
    """metres -> the PCell's micron string"""
    return f"{v * 1e6:.4g}u"


def _nm(v: float) -> int:
    return int(round(v * 1e9))


class PixelBuilder:
    def __init__(self, ly, devs: dict):
        self.ly = ly
        self.db = lk.pya()
        self.cell = ly.create_cell(CELL)
        self.devs = devs
        self.conts: list = []        # contact boxes in placement order (dedupe shared S/D)
        self.fg_marks = []           # points on FG Metal1 (marker text for the layout check)

    # ---------------------------------------------------------------- primitives
    def rect(self, layer, x1, y1, x2, y2):
        b = lk.box(x1, y1, x2, y2)
        self.cell.shapes(lk.li(self.ly, layer)).insert(b)
        return b

    def geom(self, name: str):
        """PCell of nmosHV `name` (sizes from the netlist) and its W, L, S/D length (nm)."""
        d = self.devs[name]
        w, l = _nm(d["w"]), _nm(d["l"])
        c = lk.pcell(self.ly, "nmosHV", w=_u(d["w"]), l=_u(d["l"]), ng="1")
        act = lk.layer_region(c, self.ly, "Activ").bbox()
        return c, act, w, l, (act.width() - l) // 2

    def mos(self, name: str, x: int, y: int, vertical: bool):
        """Place nmosHV `name` with its Activ lower-left at (x, y); vertical=True rotates it
        90 deg (current along y). Returns its geometry in nm (activ box, gate edges g0/g1)."""
        c, act, w, l, sd = self.geom(name)
        inst = lk.place(self.cell, c, act, x, y, 1 if vertical else 0)
        for b in lk.layer_region(c, self.ly, "Cont").each():
            self.conts.append(b.bbox().transformed(inst.trans))
        if vertical:
            return {"activ": lk.box(x, y, x + w, y + l + 2 * sd), "g0": y + sd, "g1": y + sd + l,
                    "w": w, "l": l, "sd": sd}
        return {"activ": lk.box(x, y, x + l + 2 * sd, y + w), "g0": x + sd, "g1": x + sd + l,
                "w": w, "l": l, "sd": sd}

    def cont(self, x1, y1):
        """A 0.16 um contact with lower-left (x1, y1)."""
        self.conts.append(lk.box(x1, y1, x1 + 160, y1 + 160))

    def gate_contact(self, cx, cy, poly_box, m1_vertical=False):
        """Poly pad (0.30 x 0.30) with a contact centred at (cx, cy), plus the poly that
        joins it to the gate (poly_box) and the Metal1 over the contact."""
        self.rect("GatPoly", cx - 150, cy - 150, cx + 150, cy + 150)
        if poly_box is not None:
            self.rect("GatPoly", *poly_box)
        self.cont(cx - 80, cy - 80)
        if m1_vertical:
            return self.rect("Metal1", cx - 80, cy - 130, cx + 80, cy + 130)
        return self.rect("Metal1", cx - 130, cy - 80, cx + 130, cy + 80)

    def stack(self, x, y, top="Metal3", pad="v", bottom="Metal1", m1pad=True, m3pad="h"):
        """via_stack PCell bottom -> top centred at (x, y), with min-area pads
        (M1.d 0.09, M2.d/M3.d 0.144 um2) around the single vias."""
        c = lk.pcell(self.ly, "via_stack", b_layer=bottom, t_layer=top,
                     vn_columns=1, vn_rows=1)
        self.cell.insert(self.db.CellInstArray(c.cell_index(), self.db.Trans(x, y)))
        if bottom == "Metal1" and m1pad:
            self.rect("Metal1", x - 145, y - 160, x + 145, y + 160)
        if bottom == "Metal1":
            m2 = {"v": (-150, -250, 150, 250), "h": (-250, -150, 250, 150),
                  "up": (-150, -100, 150, 400), "down": (-150, -400, 150, 100),
                  "left": (-400, -150, 100, 150), "right": (-100, -150, 400, 150)}[pad]
            self.rect("Metal2", x + m2[0], y + m2[1], x + m2[2], y + m2[3])
        if top == "Metal4":
            m3 = {"h": (-250, -150, 250, 150), "v": (-150, -250, 150, 250)}[m3pad]
            self.rect("Metal3", x + m3[0], y + m3[1], x + m3[2], y + m3[3])

    def via(self, name, x, y):
        """single via of 0.19 um centred at (x, y) (Via1..Via4)."""
        self.rect(name, x - 95, y - 95, x + 95, y + 95)

    # ---------------------------------------------------------------- the pixel
    def build(self):
        R = self.rect

        # ---- photodiode: kit dantenna (size from the netlist), bottom-right corner fixed ----
        dpd = self.devs["DDPD"]
        pdw, pdl = _nm(dpd["w"]), _nm(dpd["l"])
        if pdw > 5000 or pdl > 5000:
            raise ValueError(f"photodiode {pdw}x{pdl} nm does not fit the 5x5 um slot of this floorplan")
        pd = lk.pcell(self.ly, "dantenna", w=_u(dpd["w"]), l=_u(dpd["l"]))
        pd_act = lk.layer_region(pd, self.ly, "Activ").bbox()
        pdx, pdy = 5650 - pd_act.width(), 300
        lk.place(self.cell, pd, pd_act, pdx, pdy)
        mv = (pdx - pd_act.left, pdy - pd_act.bottom)
        pd_m1 = lk.layer_region(pd, self.ly, "Metal1").bbox().moved(*mv)
        for b in lk.layer_region(pd, self.ly, "Cont").each():
            self.conts.append(b.bbox().moved(*mv))
        # M1.c1 fix for the kit dantenna's corner contacts: widen its Metal1 by 50 nm here
        R("Metal1", *_xy(pd_m1.enlarged(50, 50)))
        pd_m1 = pd_m1.enlarged(50, 50)
        self.pd_area_um2 = pd_act.width() * pd_act.height() * 1e-6

        # ---- SN strip: MTX (corner) | MSG (vertical) | MTX2 (in line) ----
        xs = 7900                                  # strip centre line
        sg_w = _nm(self.devs["MMSG"]["w"])
        y0 = 300                                   # strip / MTX bottom
        _, _, tx_w, tx_l, sd = self.geom("MMTX")
        msg_x0 = xs - sg_w // 2
        msg_poly_x0 = msg_x0 - 180
        tx_g1 = msg_poly_x0 - 180                  # MTX gate right edge: 0.18 from the MSG poly
        tx = self.mos("MMTX", tx_g1 - tx_l - sd, y0, vertical=False)
        R("Activ", tx["g1"], y0, msg_x0 + 10, y0 + tx_w)          # MTX drain joins the strip
        msg_g0 = y0 + tx_w + 70                    # MSG gate starts 0.07 above the MTX Activ
        msg = self.mos("MMSG", msg_x0, msg_g0 - sd, vertical=True)
        R("Activ", msg_x0, y0, msg_x0 + sg_w, msg_g0 - sd + 10)
        tx2_w = _nm(self.devs["MMTX2"]["w"])
        # shared SN_b: 0.41 um (the wider MSG Activ must end 0.07 before the MTX2 poly)
        tx2 = self.mos("MMTX2", xs - tx2_w // 2, msg["g1"] + 410 - sd, vertical=True)
        # dummy storage gate MDSG: same geometry, right of MSG, gate aligned
        dsg = self.mos("MMDSG", msg_x0 + sg_w + 3 * 180, msg_g0 - sd, vertical=True)

        # SN metal: MTX drain contact, MSG bottom and top contacts (strap over the gate)
        txd_cx = tx["g1"] + 110 + 80
        R("Metal1", txd_cx - 80, y0 + tx_w // 2 - 80, msg_x0 + sg_w, msg_g0 - 110)
        sn_lo = msg_g0 - 270                       # MSG source contact bottom
        sn_hi = msg["g1"] + 110 + 160              # MSG drain contact top
        R("Metal1", xs - 80, y0 + tx_w // 2 - 80, xs + 80, sn_hi)
        # MTX source -> photodiode Metal1
        txs_cx = tx["activ"].left + 70 + 80
        R("Metal1", pd_m1.right - 100, y0 + tx_w // 2 - 80, txs_cx + 80, y0 + tx_w // 2 + 80)
        # TX gate contact above MTX -> TX row line
        txc = (tx["g0"] + 260, y0 + tx_w + 290)
        self.gate_contact(*txc, (tx["g0"], y0 + tx_w, tx["g0"] + 410, txc[1]))
        self.row_stack("TX", txc[0])
        # TX2 gate contact right of MTX2, at the TX2 track
        t2y = M3_TRACKS["TX2"][0]
        t2x = tx2["activ"].right + 140 + 80
        self.gate_contact(t2x, t2y, (tx2["activ"].right, t2y - 150, t2x, t2y + 150))
        self.row_stack("TX2", t2x)
        # MTX2 drain (VDD) -> right edge -> stack to the Metal4 VDD line
        vdx = M4_TRACKS["VDD"][0]
        R("Metal1", xs - 80, tx2["g1"] + 110, vdx + 145, tx2["g1"] + 270)
        R("Metal1", vdx - 145, 8590, vdx + 145, tx2["g1"] + 270)
        self.stack(vdx, 8750, "Metal4", m3pad="h")

        # ---- MDSG: gate (right pad) on VDD, S/D bars on VSS through Via1 to the shield ----
        gy = (dsg["g0"] + dsg["g1"]) // 2
        gx = dsg["activ"].right + 180 + 80         # contact 0.18 right of the Activ
        self.gate_contact(gx, gy, (dsg["activ"].right, gy - 150, gx, gy + 150), m1_vertical=True)
        vddy = M3_TRACKS["VDD"][0]
        R("Metal1", gx - 80, gy - 130, gx + 180, vddy + 160)
        self.stack(vdx, vddy, "Metal4", pad="up")
        for cy in (sn_lo + 80, sn_hi - 80):       # S/D contact rows of the dummy
            R("Metal1", dsg["activ"].left, cy - 105, dsg["activ"].right, cy + 105)
            self.via("Via1", (dsg["activ"].left + dsg["activ"].right) // 2, cy)
        # plain p+ substrate tap, tied to the shield (VSS) with a Via1
        pt = lk.box(8600, 5060, 9000, 5740)
        R("Activ", *_xy(pt))
        R("pSD", *_xy(pt.enlarged(30, 30)))
        self.cont(8720, 5130)
        self.cont(8720, 5510)
        R("Metal1", 8650, 5080, 8950, 5720)
        self.via("Via1", 8800, 5400)
        self.plate_extra = [lk.box(8300, 350, dsg["activ"].right + 40, sn_hi + 50),
                            lk.box(8550, 4700, 9050, 5800)]
        # VSS: shield (Metal2) up to the Metal4 VSS line
        vsx = M4_TRACKS["VSS"][0]
        self.stack(vsx, 1800, "Metal4", bottom="Metal2", m3pad="h")

        # ---- MRST (vertical) left of MSG: FG drain at top, VRST source at bottom ----
        rst_w = _nm(self.devs["MMRST"]["w"])
        rst_x0 = 6660
        rst = self.mos("MMRST", rst_x0, 2960, vertical=True)
        rcx = rst_x0 + rst_w // 2
        # FG pad on the MSG poly (left) and the FG Metal1 to the MRST drain
        fgp = (msg_poly_x0 - 90, msg["g1"] - 240)
        self.gate_contact(fgp[0], fgp[1], None)
        fg_top_c = rst["g1"] + 110                 # MRST FG contact bottom
        R("Metal1", rcx - 130, fg_top_c, fgp[0] + 130, fgp[1] + 130)
        # RST gate contact (left of the gate) -> stack -> RST track
        rsty = M3_TRACKS["RST"][0]
        rsx = rst_x0 - 190 - 80
        rcy = rst["g0"] + 150
        self.gate_contact(rsx, rcy, None, m1_vertical=True)
        sx = rst_x0 - 180 - 145 - 20               # stack Metal1 0.18 from the VRST bar
        R("Metal1", sx - 145, rsty, rsx + 80, rcy + 130)
        self.row_stack("RST", sx, pad="left")
        # VRST: source contact down to the VRST track
        vry = M3_TRACKS["VRST"][0]
        R("Metal1", rcx - 80, vry, rcx + 80, rst["g0"] - 110)
        self.row_stack("VRST", rcx - 100, pad="down")

        # ---- SF chain in the top band: [MDSF] gap [VDD|SF|SFO|ROW|COL] ----
        ya = 6010
        sf_l = _nm(self.devs["MMSF"]["l"])
        row_l = _nm(self.devs["MMROW"]["l"])
        col_x1 = tx2["activ"].left - 180 - 70      # Activ 0.07 from the MTX2 poly
        row_g0 = col_x1 - sd - row_l
        sf_g1 = row_g0 - 410                       # SFO shared 0.41 (ROW endcap vs SF Activ)
        sf_g0 = sf_g1 - sf_l
        sf_x0 = sf_g0 - sd
        self.mos("MMSF", sf_x0, ya, vertical=False)
        rw = self.mos("MMROW", row_g0 - sd, ya, vertical=False)
        dsf = self.mos("MMDSF", sf_x0 - 210 - (sf_l + 2 * sd), ya, vertical=False)
        # SF gate contact below the chain; FG Metal1 to the MRST/MSG FG node
        sfc = ((sf_g0 + sf_g1) // 2, ya - 370)     # contact 0.29 below the Activ
        self.gate_contact(sfc[0], sfc[1], (sf_g0, sfc[1], sf_g1, ya))
        R("Metal1", sfc[0] - 130, sfc[1] - 130, rcx + 80, sfc[1] + 130)
        R("Metal1", rcx - 80, fg_top_c, rcx + 80, sfc[1] + 130)
        self.fg_marks.append((rcx, fg_top_c + 80))
        # ROW gate contact above MROW
        rowy = M3_TRACKS["ROW"][0]
        rgx = row_g0 + row_l // 2
        self.gate_contact(rgx, rowy, (row_g0, ya + rw["w"], row_g0 + row_l, rowy))
        self.row_stack("ROW", rgx, pad="up")
        # COL: MROW drain contacts -> stack to the Metal4 COL line
        colx = M4_TRACKS["COL"][0]
        coly = 6890
        R("Metal1", col_x1 - 70 - 160 - 50, ya, col_x1, coly + 105)
        self.stack(colx, coly, "Metal4", pad="down")
        # VDD: MSF drain bar down to a VDD Metal1 run that also takes the MDSF gate
        sfd_cx = sf_x0 + 70 + 80
        R("Metal1", sfd_cx - 80, vddy - 50, sfd_cx + 80, ya + 100)
        dg = dsf["g0"] + dsf["l"] // 2
        self.gate_contact(dg, sfc[1], (dsf["g0"], sfc[1], dsf["g1"], ya))
        vs1 = dsf["activ"].left + 280
        R("Metal1", vs1 - 145, vddy - 50, sfd_cx + 80, sfc[1] + 130)
        self.stack(vs1, vddy, "Metal3", m1pad=False)
        # MDSF S/D bars up to a VSS Metal1 run -> VSS track
        vssy = M3_TRACKS["VSS"][0]
        dl = dsf["activ"].left + 70
        dr = dsf["activ"].right - 70 - 160
        R("Metal1", dl, ya + 100, dl + 160, vssy - 100)
        R("Metal1", dr, ya + 100, dr + 160, vssy - 100)
        R("Metal1", dl, vssy - 300, dr + 160, vssy - 100)
        self.stack((dl + dr + 160) // 2, vssy, "Metal3")
        # Metal3 VSS track <-> Metal4 VSS line
        self.via("Via3", vsx, vssy)

        # ---- MAB above the photodiode: [VDD | AB | PD] ----
        ab = self.mos("MMAB", 2000, 5600, vertical=False)
        abs_cx = ab["activ"].right - 70 - 80
        R("Metal1", abs_cx - 80, pd_m1.top - 100, abs_cx + 80, ab["activ"].top)
        abd_cx = ab["activ"].left + 70 + 80
        R("Metal1", abd_cx - 80, vddy, abd_cx + 80, ab["activ"].top)
        self.stack(abd_cx, vddy, "Metal3", m1pad=False)
        R("Metal1", abd_cx - 145, vddy - 105, abd_cx + 145, ab["activ"].top)
        aby = M3_TRACKS["AB"][0]
        abx = (ab["g0"] + ab["g1"]) // 2
        self.gate_contact(abx, aby, (ab["g0"], ab["activ"].top, ab["g1"], aby))
        self.row_stack("AB", abx)

        self.finish()
        return self.cell

    def row_stack(self, net, x, pad="v"):
        self.stack(x, M3_TRACKS[net][0], "Metal3", pad)

    # ---------------------------------------------------------------- finishing
    def finish(self):
        db, ly, cell = self.db, self.ly, self.cell
        P = PITCH
        lk.flatten_devices(ly, cell)
        # contacts: keep the first of any overlapping pair (shared diffusions)
        kept = []
        for b in self.conts:
            if any(k == b or k.overlaps(b) for k in kept):
                continue
            kept.append(b)
        cs = cell.shapes(lk.li(ly, "Cont"))
        cs.clear()
        for b in kept:
            cs.insert(b)
        # one ThickGateOx region over the pixel (merges with the neighbours in an array)
        cell.shapes(lk.li(ly, "ThickGateOx")).insert(lk.box(-200, -200, P + 200, P + 200))
        # FG footprint -> Metal2 VSS shield plate
        fg = self.fg_region()
        plate = fg.sized(SHIELD_MARGIN)
        # arms over the dummy MDSG and the tap (their Via1s tie the plate to VSS)
        for b in self.plate_extra:
            plate += db.Region(b)
        plate = plate.merged().sized(300).sized(-300)
        cell.shapes(lk.li(ly, "Metal2")).insert(plate)
        self.shield = plate
        # Metal3 row tracks and Metal4 column tracks, full pitch (abut in the array)
        for net, (y, w) in M3_TRACKS.items():
            b = lk.box(0, y - w // 2, P, y + w // 2)
            lk.pin(cell, ly, "Metal3", b, net) if net not in ("VDD", "VSS") else \
                cell.shapes(lk.li(ly, "Metal3")).insert(b)
        for net, (x, w) in M4_TRACKS.items():
            b = lk.box(x - w // 2, 0, x + w // 2, P)
            lk.pin(cell, ly, "Metal4", b, net)
        # merge Metal1 and keep it tidy
        for n in ("Metal1", "GatPoly", "Activ", "pSD", "Metal2", "Metal3", "Metal4"):
            r = db.Region(cell.shapes(lk.li(ly, n))).merged()
            cell.shapes(lk.li(ly, n)).clear()
            cell.shapes(lk.li(ly, n)).insert(r)
        # FG marker text (layout check only; TEXT layer is not read by LVS as a net name)
        for x, y in self.fg_marks:
            cell.shapes(lk.li(ly, "TEXT")).insert(db.Text("FG", db.Trans(x, y)))
        cell.shapes(lk.li(ly, "prBoundary")).insert(lk.box(0, 0, P, P))

    def fg_region(self):
        """FG footprint: Metal1 / GatPoly / Activ shapes connected to the FG marker."""
        db, ly, cell = self.db, self.ly, self.cell
        m1 = db.Region(cell.shapes(lk.li(ly, "Metal1"))).merged()
        poly = db.Region(cell.shapes(lk.li(ly, "GatPoly"))).merged()
        act = db.Region(cell.shapes(lk.li(ly, "Activ"))).merged()
        cont = db.Region(cell.shapes(lk.li(ly, "Cont")))
        seed = db.Region()
        for x, y in self.fg_marks:
            seed.insert(lk.box(x - 1, y - 1, x + 1, y + 1))
        fg_m1 = m1.interacting(seed)
        fg_c = cont.interacting(fg_m1)
        fg_poly = poly.interacting(fg_c)
        sd = act - poly
        fg_act = sd.interacting(fg_c)
        return (fg_m1 + fg_poly + fg_act).merged()


def build(out_dir: Path) -> dict:
    out_dir = Path(out_dir)
    (out_dir / "gds").mkdir(parents=True, exist_ok=True)
    ly = lk.new_layout()
    pb = PixelBuilder(ly, sizes())
    pb.build()
    gds = out_dir / "gds" / "pixel.gds"
    ly.write(str(gds))
    pitch_um = PITCH * 1e-3
    return {"gds": gds, "cell": CELL, "pitch_um": pitch_um, "pd_area_um2": pb.pd_area_um2,
            "fill_factor": pb.pd_area_um2 / pitch_um ** 2}


if __name__ == "__main__":
    print(build(REPO / "build"))
