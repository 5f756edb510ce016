"""Pixel cell layout (7T global shutter + 2 dummies), drawn with the kit's SG13_dev PCells
(nmosHV, pmosHV, dantenna, via_stack) and our own routing.

Device sizes come from the LVS netlist written from the schematic (blocks/pixel/netlist/
pixel.spice): a size changed in the schematic is drawn here, a size changed only in the
layout is caught by LVS. Coordinates are integer nm; floorplan of the 10 um pitch (FLOOR):

    y 10 +---------------------------------------------------------+
         | COL stack    MTX2 (horizontal, L<=~4.7) [VDD|TX2|SN] ---+ SN riser
         | MROW [COL|ROW] (W<=MSF W)  +-NWell--------------+      |
         | MSF  [SFO|FG|VDD]   FG pad | MRST pmosHV  ntap  |      |
         | MDSF [VSS|VDD|VSS]  VDD    | [FG|RST|VRST] (VDD)|      |
         |                            +--------------------+      |
         | MAB [VDD|AB|PD]            SN run y 6.2 ----------------+
         |                  MTX    FG  MSG      MDSG              |
    y 0  | dantenna PD      (L<=5, pad (FG)     (dummy)  p+ tap   |
         | (<=3.5x3.5 um,    src top)                             |
         +---------------------------------------------------------+

SN: MTX drain + MSG bottom S/D joined at the bottom, Metal1 strap over the MSG gate, run at
y 6.2 to the right-edge riser and the MTX2 source. FG = MSG gate (pad left of its poly) +
MRST drain + MSF gate (pad right of the SF block), one Metal1 riser + bar; covered by the
Metal2 VSS plate (FG footprint + 0.25 um, incl. the PMOS drain diffusion), which also ties
MDSG/MDSF S/D and the p+ tap to VSS. MRST body: NWell (fully inside the cell, >= 0.62 um
from every n+ Activ incl. the neighbours', so abutted pixels need no mirroring) with an n+
tap tied to the Metal4 VDD line by a short Metal4 jog. Row lines on Metal3 (M3_TRACKS),
COL / VDD / VSS on Metal4 (M4_TRACKS). Dummies MDSF / MDSG: gate on VDD, S/D/bulk on VSS
(the kit LVS purges devices whose terminals are all on one net).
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
M3_TRACKS = {"TX": (1500, 240), "VSS": (2500, 300), "VDD": (4500, 300), "AB": (5150, 240),
             "RST": (6900, 240), "VRST": (8050, 240), "ROW": (8505, 240), "TX2": (8960, 240)}
M4_TRACKS = {"COL": (850, 240), "VDD": (4300, 240), "VSS": (8600, 240)}
# floorplan constants (nm); see the module docstring
FLOOR = {"pd_xy": 350, "pd_max": 3500,          # photodiode lower-left corner, max side
         "col_y0": 350, "tx_x": 4650, "tx_l_max": 5000,
         "sn_y": 6200, "sn_x": 9280,            # SN Metal1: horizontal run, right-edge riser
         "ab_y": 4250, "sf_y0": 5700, "col_stack_y": 9450,
         "vdd_stack_y": 6400, "tx2_x": 4150, "tx2_y": 9290, "tx2_pad_x": 7500,
         "rst_x": 5480, "rst_y": 7300, "rst_stack_x": 6700}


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
        """PCell of `name` (nmosHV / pmosHV by the netlist model, sizes from the netlist) and
        its W, L, S/D length (nm)."""
        d = self.devs[name]
        w, l = _nm(d["w"]), _nm(d["l"])
        kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[d["model"]]
        c = lk.pcell(self.ly, kind, w=_u(d["w"]), l=_u(d["l"]), ng="1")
        act = lk.layer_region(c, self.ly, "Activ").bbox()
        return c, act, w, l, (act.width() - l) // 2

    def mos(self, name: str, x: int, y: int, vertical: bool, skip_first_sd: bool = False):
        """Place the MOS PCell `name` with its Activ lower-left at (x, y); vertical=True rotates it
        90 deg (current along y). Returns its geometry in nm (activ box, gate edges g0/g1)."""
        c, act, w, l, sd = self.geom(name)
        inst = lk.place(self.cell, c, act, x, y, 1 if vertical else 0)
        for b in lk.layer_region(c, self.ly, "Cont").each():
            if skip_first_sd and b.bbox().left < sd:
                continue               # shared S/D: the neighbour's contact row serves it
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
        D = self.devs
        F = FLOOR

        # ---- photodiode: kit dantenna (size from the netlist), bottom-left corner fixed ----
        dpd = D["DDPD"]
        pdw, pdl = _nm(dpd["w"]), _nm(dpd["l"])
        if pdw > F["pd_max"] or pdl > F["pd_max"]:
            raise ValueError(f"photodiode {pdw}x{pdl} nm does not fit the "
                             f"{F['pd_max']} nm slot of this floorplan")
        pd = lk.pcell(self.ly, "dantenna", w=_u(dpd["w"]), l=_u(dpd["l"]))
        pd_act = lk.layer_region(pd, self.ly, "Activ").bbox()
        pdx = pdy = F["pd_xy"]
        lk.place(self.cell, pd, pd_act, pdx, pdy)
        mv = (pdx - pd_act.left, pdy - pd_act.bottom)
        pd_m1 = lk.layer_region(pd, self.ly, "Metal1").bbox().moved(*mv)
        for b in lk.layer_region(pd, self.ly, "Cont").each():
            self.conts.append(b.bbox().moved(*mv))
        # M1.c1 fix for the kit dantenna's corner contacts: widen its Metal1 by 50 nm here
        pd_m1 = pd_m1.enlarged(50, 50)
        R("Metal1", *_xy(pd_m1))
        self.pd_area_um2 = pd_act.width() * pd_act.height() * 1e-6

        # ---- column devices (vertical, W along x) in the bottom-right region ----
        y0 = F["col_y0"]
        _, _, tx_w, tx_l, sd = self.geom("MMTX")
        if tx_l > F["tx_l_max"]:
            raise ValueError(f"MTX L={tx_l} nm > {F['tx_l_max']} nm does not fit this floorplan")
        # MTX: drain (SN) at the bottom, source (PD) at the top
        tx = self.mos("MMTX", F["tx_x"], y0, vertical=True)
        tx_cx = F["tx_x"] + tx_w // 2
        tx_poly_r = F["tx_x"] + tx_w + 180
        # MSG: left of its poly the FG pad (0.30) with 0.25 to the MTX poly
        sg_w = _nm(D["MMSG"]["w"])
        msg_poly_x0 = tx_poly_r + 250 + 300
        msg_x0 = msg_poly_x0 + 180
        msg = self.mos("MMSG", msg_x0, y0, vertical=True)
        sn_cx = msg_x0 + sg_w // 2
        # MDSG: same geometry, right of MSG (poly space 0.31)
        dsg_x0 = msg_x0 + sg_w + 180 + 310 + 180
        dsg = self.mos("MMDSG", dsg_x0, y0, vertical=True)
        col_top = max(tx["activ"].top, msg["activ"].top, dsg["activ"].top)

        # TX gate contact left of the MTX poly (at the TX track) -> TX row line
        txy = M3_TRACKS["TX"][0]
        txpx = F["tx_x"] - 180 - 150
        self.gate_contact(txpx, txy, None)
        self.row_stack("TX", txpx)
        # SN: MTX drain + MSG bottom S/D at the bottom, strap over the MSG gate, then right
        # along y = sn_y and up the right edge to the MTX2 source
        bot_c = y0 + 150
        R("Metal1", tx_cx - 80, bot_c - 80, sn_cx + 80, bot_c + 80)
        sn_y = F["sn_y"]
        R("Metal1", sn_cx - 80, bot_c - 80, sn_cx + 80, sn_y + 80)
        snx = F["sn_x"]
        R("Metal1", sn_cx - 80, sn_y - 80, snx + 80, sn_y + 80)
        # PD: MTX source (top) -> Metal2 link -> photodiode Metal1
        ys = tx["activ"].top - 150
        self.stack(tx_cx, ys, "Metal2", pad="down")
        y_link = min(ys, pd_m1.top - 300)
        pvx = pd_m1.right - 300
        R("Metal2", tx_cx - 150, y_link - 150, tx_cx + 150, ys)
        R("Metal2", pvx - 150, y_link - 150, tx_cx + 150, y_link + 150)
        self.stack(pvx, y_link, "Metal2", pad="h")

        # ---- MDSG: gate (right pad) to the VDD track, S/D bars on VSS through Via1 to the plate ----
        vddy = M3_TRACKS["VDD"][0]
        gx = dsg["activ"].right + 180 + 80
        self.gate_contact(gx, vddy, None, m1_vertical=True)
        self.stack(gx, vddy, "Metal3", pad="v")
        dcx = (dsg["activ"].left + dsg["activ"].right) // 2
        for cy in (y0 + 150, dsg["activ"].top - 150):
            R("Metal1", dsg["activ"].left, cy - 105, dsg["activ"].right, cy + 105)
            self.via("Via1", dcx, cy)
        # plain p+ substrate tap, on the VSS Metal3 / Metal4 crossing
        vsx, vsy = M4_TRACKS["VSS"][0], M3_TRACKS["VSS"][0]
        pt = lk.box(vsx - 200, vsy - 350, vsx + 200, vsy + 350)
        R("Activ", *_xy(pt))
        R("pSD", *_xy(pt.enlarged(30, 30)))
        self.cont(vsx - 80, vsy - 270)
        self.cont(vsx - 80, vsy + 110)
        R("Metal1", vsx - 150, vsy - 330, vsx + 150, vsy + 330)
        self.stack(vsx, vsy, "Metal4", pad="h", m3pad="h")
        self.plate_extra = [lk.box(dsg["activ"].left - 380, y0 - 50, dsg["activ"].right + 70, y0 + 350),
                            lk.box(dsg["activ"].left - 380, dsg["activ"].top - 350,
                                   dsg["activ"].right + 70, dsg["activ"].top + 50),
                            lk.box(dsg["activ"].left - 380, vsy - 250, vsx + 250, vsy + 250)]

        # ---- MAB above the photodiode: [VDD | AB | PD] ----
        ab = self.mos("MMAB", F["pd_xy"], F["ab_y"], vertical=False)
        abs_cx = ab["activ"].right - 70 - 80
        R("Metal1", abs_cx - 80, pd_m1.top - 100, abs_cx + 80, ab["activ"].top)
        abd_cx = ab["activ"].left + 70 + 80
        self.stack(abd_cx, vddy, "Metal3", pad="v")
        aby = M3_TRACKS["AB"][0]
        abx = (ab["g0"] + ab["g1"]) // 2
        self.gate_contact(abx, aby, (ab["g0"], ab["activ"].top, ab["g1"], aby))
        self.row_stack("AB", abx)

        # ---- SF block above MAB: MDSF (bottom), then [VDD | SF | SFO | ROW | COL] upwards ----
        bx = F["pd_xy"]
        dsf = self.mos("MMDSF", bx, F["sf_y0"], vertical=True)
        sf = self.mos("MMSF", bx, dsf["activ"].top + 250, vertical=True)
        row_l = _nm(D["MMROW"]["l"])
        rw_g0 = sf["g1"] + 410                     # SFO shared 0.41 (ROW endcap vs SF Activ)
        rw = self.mos("MMROW", bx, rw_g0 - sd, vertical=True, skip_first_sd=True)
        if rw["w"] > sf["w"]:
            raise ValueError("MROW wider than MSF does not fit the SF chain")
        sf_right = sf["activ"].right
        pad_x = sf_right + 180 + 270               # FG / MDSF gate pads right of the block
        # MSF gate (FG) pad, right end of the gate
        sfy = (sf["g0"] + sf["g1"]) // 2
        self.gate_contact(pad_x, sfy, (sf_right, sfy - 150, pad_x, sfy + 150))
        # MDSF gate (VDD) pad; VDD Metal1 from it up to the MSF drain (VDD) bar; stack to Metal4 VDD
        dgy = (dsf["g0"] + dsf["g1"]) // 2
        self.gate_contact(pad_x, dgy, (sf_right, dgy - 150, pad_x, dgy + 150))
        vdc = sf["activ"].bottom + 150
        R("Metal1", pad_x - 80, dgy - 80, pad_x + 80, vdc + 80)
        R("Metal1", sf_right - 150, vdc - 80, pad_x + 80, vdc + 80)
        vdx = M4_TRACKS["VDD"][0]
        self.stack(vdx, F["vdd_stack_y"], "Metal4", pad="v", m3pad="h")
        self.via("Via3", vdx, vddy)                # Metal3 VDD track <-> Metal4 VDD line
        # MDSF S/D bars (VSS): strap at the left end, Via1 up to a plate arm
        lo_c, hi_c = dsf["activ"].bottom + 150, dsf["activ"].top - 150
        R("Metal1", bx + 70, lo_c - 80, bx + 230, hi_c + 80)
        R("Metal1", 1350, hi_c - 105, 1650, hi_c + 105)
        self.via("Via1", 1500, hi_c)
        self.plate_extra.append(lk.box(1000, hi_c - 250, 2000, sf["g0"]))
        # ROW gate pad right of the narrow MROW, on the ROW track
        rowy = M3_TRACKS["ROW"][0]
        rgx = rw["activ"].right + 70 + 150       # pad 0.07 right of the MROW Activ
        self.gate_contact(rgx, rowy, (rw["activ"].right, rowy - 150, rgx, rowy + 150))
        self.row_stack("ROW", rgx, pad="h")
        # COL: MROW drain bar -> stack to the Metal4 COL line above the block
        colx = M4_TRACKS["COL"][0]
        coly = F["col_stack_y"]
        cc = rw["activ"].top - 150
        R("Metal1", colx - 80, cc - 80, colx + 80, coly)
        self.stack(colx, coly, "Metal4", pad="v", m3pad="h")

        # ---- MTX2 along the top: [VDD | TX2 | SN] ----
        tx2 = self.mos("MMTX2", F["tx2_x"], F["tx2_y"], vertical=False)
        t2c = (tx2["activ"].bottom + tx2["activ"].top) // 2
        self.stack(tx2["activ"].left + 150, t2c, "Metal4", pad="v", m3pad="h")   # drain -> VDD
        R("Metal1", tx2["activ"].right - 230, t2c - 80, snx + 80, t2c + 80)       # source -> SN
        R("Metal1", snx - 80, sn_y - 80, snx + 80, t2c + 80)
        t2y = M3_TRACKS["TX2"][0]
        self.gate_contact(F["tx2_pad_x"], t2y, None)
        self.row_stack("TX2", F["tx2_pad_x"], pad="h")

        # ---- MRST: HV PMOS in an NWell (body = VDD through an n+ tap) ----
        xp, yp = F["rst_x"], F["rst_y"]
        if col_top + 620 + 620 > yp:
            raise ValueError("MRST NWell would come within 0.62 um of the column devices")
        rst = self.mos("MMRST", xp, yp, vertical=False)   # drain (FG) left, source (VRST) right
        rst_d_cx = xp + 150
        # FG: MSG pad (left of the MSG poly), vertical Metal1 up to the MRST drain and the MSF pad
        fgp = (msg_poly_x0 - 150, msg["g1"] - 240)
        self.gate_contact(fgp[0], fgp[1], None)
        if abs(fgp[0] - rst_d_cx) > 5:
            raise ValueError("FG pad / MRST drain misaligned")
        R("Metal1", rst_d_cx - 80, fgp[1] - 80, rst_d_cx + 80, sfy + 80)
        R("Metal1", pad_x - 130, sfy - 80, rst_d_cx + 80, sfy + 80)
        self.fg_marks.append((rst_d_cx, (fgp[1] + rst["activ"].bottom) // 2))
        # RST gate pad below the gate -> stack to the right
        rsy = M3_TRACKS["RST"][0]
        rpx = rst["g1"] - 70
        self.gate_contact(rpx, rsy + 70, None)
        rsx = F["rst_stack_x"]
        R("Metal1", rpx - 130, rsy - 90, rsx, rsy + 150)
        self.row_stack("RST", rsx, pad="h")
        # VRST: source contact up to its stack
        vry = M3_TRACKS["VRST"][0]
        vsc = rst["activ"].right - 150
        R("Metal1", vsc - 80, rst["activ"].bottom, vsc + 80, vry + 160)
        self.row_stack("VRST", vsc, pad="right")
        # n+ NWell tap right of the PMOS (outside its pSD), to VDD through Metal4
        tx0 = rst["activ"].right + 210
        tap = lk.box(tx0, yp - 30, tx0 + 360, yp + 330)
        R("Activ", *_xy(tap))
        tcx, tcy = tx0 + 180, yp + 150
        self.cont(tcx - 80, tcy - 80)
        R("Metal1", tcx - 150, tap.bottom + 20, tcx + 150, tap.top - 20)
        self.stack(tcx, tcy, "Metal4", pad="right", m3pad="h")
        R("Metal4", vdx - 120, tcy - 120, tcx + 120, tcy + 120)
        nw = lk.box(xp - 620, min(yp, tap.bottom) - 620, tap.right + 620, max(yp + 300, tap.top) + 620)
        R("NWell", *_xy(nw))
        self.nwell = nw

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
