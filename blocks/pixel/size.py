"""`elpix size`: hand analysis of the pixel as code.

Every device parameter comes from the kit's model files (elpix.kit) and every size from
the schematic's LVS netlist; only physical constants and the few engineering estimates
named as such (wiring, leakage floor) are typed here. Long-channel textbook forms are used
on purpose: this is the hand check the simulation is held against, not a second model.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from elpix import kit as K
from elpix.netlist import devices
from elpix.spec import load as load_spec

from . import drive
from pathlib import Path

Q = 1.602176634e-19
KB = 1.380649e-23
EPS0 = 8.8541878128e-12
EPS_SI = 11.7 * EPS0
NI_300 = 1.0e16          # m^-3, intrinsic carrier density of Si at 300 K
T0 = 300.15

# engineering estimates (stated, not from the kit)
C_WIRE = 0.5e-15         # F, FG routing: ~10 um of Metal1/2 at ~0.05 fF/um incl. fringe and shield
V_SN_MIN = 0.3           # V, lowest storage-node potential: TX/TX2 off at 0 V keep Vgs <= -0.3 V (droop)
F_LOW = 1.0              # Hz, lower edge of the 1/f integral (frame-to-frame drift is not read noise)
T_DROOP = 10e-3          # s, hold of the spec row


@dataclass
class Line:
    name: str
    value: float
    unit: str
    how: str
    key: str = ""       # spec row it is held against
    scale: float = 1.0  # value*scale is in the spec row's unit


def _sf_noise_coefficients(sf: dict, vg: float, ibias: float) -> tuple[float, float]:
    """1/f coefficient S_vg·f and white floor of the SF, from one .noise run of the kit model.
    (PSP's NFA/NFB/NFC enter through its charge-density formula; one point is the honest hand value.)"""
    from elpix import runner
    from elpix.bench import render, workdir
    from elpix.runner import Job
    deck = render("pixel", "kf.cir.j2", w=sf["w"], l=sf["l"], vg=vg, ibias=ibias)
    r = runner.run([Job("kf", deck)], workdir("pixel", "size"), timeout=60, progress=False)[0]
    if not r.ok:
        raise K.KitError(f"SF noise point failed: {r.error}")
    f = np.real(r["frequency"])
    s = np.abs(r["inoise_spectrum"]) ** 2           # V²/Hz (ngspice writes V/√Hz)
    lo = f < 1e4
    kf = float(np.median(s[lo] * f[lo]))
    return kf, float(s[-1])


def _dev(netlist: dict, name: str) -> dict:
    return netlist["M" + name] if "M" + name in netlist else netlist[name]


def analyse(kit: K.Kit, vdd: float = 3.3, temp_c: float = 27.0) -> tuple[list[Line], dict]:
    root = str(kit.root)
    p = K.psp_model(root, "sg13g2_hv_nmos", "mos_tt")
    mm = K.mismatch_params(root)
    geo = K.wrapper_geometry(root)
    dio = K.diode_model(root, "darea")
    net = devices((Path(__file__).parent / "netlist" / "pixel.spice").read_text())
    op = drive.operating_point()
    lv = {k: drive.level(op, k, vdd) for k in op["levels"]}
    sg, sf, rst, tx, tx2 = (_dev(net, n) for n in ("MSG", "MSF", "MRST", "MTX", "MTX2"))
    pd = net["DDPD"]
    T = temp_c + 273.15
    vt = KB * T / Q
    L: list[Line] = []

    # --- oxide, doping, threshold ------------------------------------------------------
    eox = p["epsroxo"] * EPS0
    cox = eox / p["toxo"]
    N = p["nsubo"]
    vfb = p["vfbo"]
    ni = NI_300 * (T / T0) ** 1.5 * math.exp(-1.12 / (2 * KB / Q) * (1 / T - 1 / T0))
    phif = vt * math.log(N / ni)
    gamma = math.sqrt(2 * Q * EPS_SI * N) / cox

    def vth(vsb: float) -> float:
        return vfb + 2 * phif + gamma * math.sqrt(2 * phif + max(vsb, 0.0))

    def psi_dep(vg: float) -> float:
        """Surface potential of the SG in depletion (channel empty) at gate vg."""
        x = vg - vfb
        s = (-gamma + math.sqrt(gamma ** 2 + 4 * x)) / 2
        return s * s

    L.append(Line("Cox", cox * 1e3, "fF/µm²", f"εox/tox = {p['epsroxo']}·ε0 / {p['toxo']*1e9:.3f} nm (toxo, sg13g2_moshv_parm.lib)"))
    L.append(Line("γ body factor", gamma, "V^½", f"√(2qεsiN)/Cox, N = nsubo = {N:.3e} m⁻³"))

    # --- storage gate: Cd at readout, Qs, Vsig ------------------------------------------
    A = sg["w"] * sg["l"]
    v_read = lv["vhold"]
    psi_r = psi_dep(v_read)
    cd = math.sqrt(Q * EPS_SI * N / (2 * psi_r))
    L.append(Line("Cd of SG at readout", cd * 1e3, "fF/µm²",
                  f"√(qεsiN/2ψs), ψs = {psi_r:.2f} V from Vg−VFB = ψs+γ√ψs at Vg = vhold = {v_read} V, VFB = vfbo = {vfb:.3f} V"))
    # inversion onset of the storage channel at the hold gate level (channel potential = SN)
    vsn_th = v_read - vth(0.0)
    for _ in range(30):                  # SN is the source: Vth(Vsb = SN)
        vsn_th = v_read - vth(vsn_th)
    dpsi = vsn_th - V_SN_MIN
    L.append(Line("SG channel inversion onset (SN)", vsn_th, "V",
                  f"vhold − Vth(Vsb=SN); Vth = VFB+2φF+γ√(2φF+Vsb) = {vth(vsn_th):.3f} V (long-channel; PSP adds ~+0.1 V)"))
    # SN junction + overlap capacitance (the charge there is not seen by the floating gate)
    def cj(w: float, v: float, sides: int) -> float:
        z1 = geo["z1"]
        bot = p["cjorbot"] * w * z1 / (1 + v / p["vbirbot"]) ** p["pbot"]
        sti = p["cjorsti"] * 2 * z1 / (1 + v / p["vbirsti"]) ** p["psti"]
        gat = p["cjorgat"] * w / (1 + v / p["vbirgat"]) ** p["pgat"]
        return sides * (bot + sti + gat)
    cov = eox * p["lov"] / p["toxovo"]   # F/m of gate width, each side
    v_sn = vsn_th
    c_nj = (cj(sg["w"], v_sn, 2) + cj(tx["w"], v_sn, 1) + cj(tx2["w"], v_sn, 1)
            + cov * (2 * sg["w"] + tx["w"] + tx2["w"]))
    L.append(Line("C_SN (junctions + overlaps)", c_nj * 1e15, "fF",
                  "cjorbot·W·z1 + cjorsti·2z1 + cjorgat·W per diffusion (SG×2, TX, TX2) + εox·lov/toxovo·W per gate edge"))
    coxa = cox * A
    psi_inv = vsn_th + 2 * phif                       # surface potential pinned by the inverted channel
    cd_inv = math.sqrt(Q * EPS_SI * N / (2 * psi_inv))
    eta = coxa / ((cox + cd_inv) * A + c_nj)
    L.append(Line("η = CoxA/((Cox+Cd,inv)A + C_SN)", eta, "",
                  f"share of a packet the floating gate sees: the packet splits between the channel ((Cox+Cd)A) "
                  f"and the SN junction; of the channel charge only Cox/(Cox+Cd) images on the gate "
                  f"(Cd,inv = {cd_inv*1e3:.2f} fF/µm² at ψs = SN+2φF)"))
    qs_area = (cox + cd) * dpsi
    qs = (coxa + cd * A + c_nj) * dpsi
    L.append(Line("Qs = (Cox+Cd)·Δψs (per area)", qs_area / Q * 1e-12, "e-/µm²",
                  f"Δψs = SN from inversion onset {vsn_th:.2f} V down to the {V_SN_MIN} V floor = {dpsi:.2f} V"))
    L.append(Line("Vsig = (Cox+Cd)/Cd·Δψs (ideal floating gate)", (cox + cd) / cd * dpsi, "V",
                  "paper's formula: no parasitics on the floating gate"))

    # --- readout capacitance and conversion gain ---------------------------------------
    c_sg = A * cox * cd / (cox + cd)
    vsb_sf = v_read - vth(0.8)
    a_sf = 1 / (1 + gamma / (2 * math.sqrt(2 * phif + max(vsb_sf, 0.0))))
    # SF at 5 uA is near weak inversion: inversion coefficient ic = I/(2n·β·Vt²) splits its
    # intrinsic gate charge between Cgs (bootstrapped by the follower) and Cgb (not bootstrapped)
    n_sf = 1 + gamma / (2 * math.sqrt(2 * phif + max(vsb_sf, 0.0)))
    ic = op["column"]["ibias"] / (2 * n_sf * p["uo"] * cox * sf["w"] / sf["l"] * vt ** 2)
    f_inv = ic / (1 + ic)
    cd_sf = math.sqrt(Q * EPS_SI * N / (2 * (2 * phif + max(vsb_sf, 0.0))))
    cgs_sf = 2 / 3 * sf["w"] * sf["l"] * cox * f_inv + cov * sf["w"]
    cgb_sf = sf["w"] * sf["l"] * cox * cd_sf / (cox + cd_sf) * (1 - f_inv)
    c_sf = cov * sf["w"] + (1 - a_sf) * cgs_sf + cgb_sf
    # RST is a PMOS (p+ drain in NWell on FG): its junction is estimated with the NMOS n+/psub
    # parameters of the same model card (same order; the benches, not this line, give CG)
    c_rst = cj(rst["w"], v_read, 1) + cov * rst["w"]
    c_sgov = cov * 2 * sg["w"]
    cread = c_sg + c_sf + c_rst + c_sgov + C_WIRE
    L.append(Line("Cread", cread * 1e15, "fF",
                  f"SG Cox‖Cd {c_sg*1e15:.2f} + SF Cgd+(1−Asf)Cgs+Cgb {c_sf*1e15:.2f} (ic = {ic:.2f}) + RST junction+overlap {c_rst*1e15:.2f}"
                  f" + SG overlaps {c_sgov*1e15:.2f} + wiring {C_WIRE*1e15:.2f} (estimate)"))
    cg = Q * eta / cread
    L.append(Line("Conversion gain at SG", cg * 1e6, "µV/e-", "q·η/Cread", key="cg_sg"))
    L.append(Line("SF gain Asf", a_sf, "", "1/(1+γ/2√(2φF+Vsb)) (body effect)"))

    # --- charge capacity and gate swing -------------------------------------------------
    fz_v = lv["vtxx"] - lv["vtxr"]
    c_pd = dio["cj0"] * pd["w"] * pd["l"] * 1e12 / (1 + 0.3 / dio["vj"]) ** dio["m"]
    q_ped = max(c_pd * fz_v - c_nj * (lv["vtx2h"] - vth(1.8) - vsn_th), 0.0)
    q_store = qs - q_ped
    L.append(Line("Storage capacity", q_store / Q, "e-",
                  f"(CoxA+Cd·A+C_SN)·Δψs − fat-zero pedestal {q_ped/Q:.0f} e- (C_PD·(vtxx−vtxr) − C_SN·(clear − onset))"))
    v_clr = lv["vtx2h"] - vth(1.8)
    fg_max = min(v_clr + vth(v_clr), 3.0 - 0.3)       # channel must empty; SF needs ~0.3 V below a 3.0 V supply
    q_swing = (fg_max - v_read) / cg * Q - q_ped
    L.append(Line("Gate-swing capacity vs 3.0 V supply", q_swing / Q, "e-",
                  f"(min(clear {v_clr:.2f} V + Vth, 3.0 V − 0.3 V) − vhold)/CG − pedestal: the floating gate may rise "
                  f"to {fg_max:.2f} V"))
    q_fs = min(q_store, q_swing)
    L.append(Line("Charge capacity", q_fs / Q, "e-", "min(storage, gate swing)", key="fwc"))
    fs_spec = load_spec("pixel")["fwc"].min * Q      # the row time serves the specified full scale
    v_fs = (fs_spec + q_ped) / Q * cg

    # --- column: SF gm, settling ----------------------------------------------------------
    col = op["column"]
    I, C = col["ibias"], col["ccol"]
    beta_sf = p["uo"] * cox * sf["w"] / sf["l"]
    n_sub = 1 + gamma / (2 * math.sqrt(2 * phif + 0.8))
    gm_si = math.sqrt(2 * beta_sf * I)
    gm_wi = I / (n_sub * vt)
    gm = min(gm_si, gm_wi)
    gmb = gm * (1 / a_sf - 1)
    dv_col = a_sf * v_fs
    t_slew = C * dv_col / I
    tau = C / (gm + gmb)
    dv_lin = I / gm
    t_tail = tau * math.log(dv_lin / 1e-3)
    L.append(Line("Column settling, full-scale (20 ke- + pedestal) to dark", (t_slew + t_tail) * 1e9, "ns",
                  f"slew C·ΔV/I = 2 pF·{dv_col:.3f} V/5 µA = {t_slew*1e9:.0f} ns + tail τ·ln(ΔVlin/1 mV) = "
                  f"{tau*1e9:.1f} ns·ln({dv_lin*1e3:.0f}) = {t_tail*1e9:.0f} ns; gm = min(√(2βI), I/nVt) = {gm*1e6:.0f} µS",
                  key="settling"))

    # --- read noise -------------------------------------------------------------------------
    vov_snk = 0.25   # V, mirror overdrive of the 2/4 µm bench sink (stated)
    gm_snk = 2 * I / vov_snk
    v2_th = 2 * (2 / 3) * KB * T / C * (gm + gm_snk) / (gm + gmb)       # two samples, CDS
    fc = (gm + gmb) / (2 * math.pi * C)
    t_cds = (op["timing"]["t_clear"] + op["timing"]["t_shs_settle"] + 50) * 1e-9
    kf_vg, s_th = _sf_noise_coefficients(sf, v_read, I)   # S_vg·f (V²) from the kit model
    f = np.logspace(math.log10(F_LOW), math.log10(fc) + 3, 4000)
    h2 = 4 * np.sin(np.pi * f * t_cds) ** 2 / (1 + (f / fc) ** 2)
    v2_fl = float(np.trapezoid(kf_vg / f * h2, f)) * a_sf ** 2
    v_col = math.sqrt(v2_th + v2_fl)
    rn = v_col / a_sf / cg
    L.append(Line("CDS read noise", rn, "e- rms",
                  f"thermal 2·(2/3)kT/C·(gm+gm,snk)/(gm+gmb) = {math.sqrt(v2_th)*1e6:.0f} µV + SF 1/f "
                  f"(S_vg·f)/f through |2sin(πfTcds)|², Tcds = {t_cds*1e6:.2f} µs: {math.sqrt(v2_fl)*1e6:.0f} µV "
                  f"(column), ÷Asf÷CG; S_vg·f = {kf_vg:.2e} V² is the 1/f level of the kit's PSP model "
                  f"(one .noise point of the SF alone, fitted below 10 kHz)", key="read_noise"))

    # --- hold droop at 85 C ----------------------------------------------------------------
    T85 = 358.15
    vt85 = KB * T85 / Q
    scale = (T85 / T0) ** 3 * math.exp(-1.12 / (KB / Q) * (1 / T85 - 1 / T0))   # ni² scaling
    a_sn = (2 * sg["w"] + tx["w"] + tx2["w"]) * geo["z1"]
    i_j = p["idsatrbot"] * a_sn * scale
    vth85 = vth(V_SN_MIN) - 1e-3 * (85 - 27)    # dVth/dT ~ -1 mV/K (stated)
    i_sub = 0.0
    for d in (tx, tx2):
        beta = p["uo"] * cox * d["w"] / d["l"]
        i_sub += beta * (n_sub - 1) * vt85 ** 2 * math.exp((-V_SN_MIN - vth85) / (n_sub * vt85))
    droop = (i_j + i_sub) * T_DROOP * eta / cread
    L.append(Line("Hold droop, 10 ms at 85 °C", droop * 1e3, "mV",
                  f"junction idsatrbot·A·ni²(85)/ni²(27) = {i_j:.1e} A + TX/TX2 subthreshold at Vgs = −{V_SN_MIN} V = "
                  f"{i_sub:.1e} A, × 10 ms × η/Cread", key="hold_droop"))

    # --- Monte Carlo sigma of the dark CDS output --------------------------------------------
    avt = mm["sg13g2_hv_nmos_delvto_mm"] * 1e-6        # V·m (delvto_mm / sqrt(W·L in um²))
    s_sg = avt / math.sqrt(A)
    s_tx2 = avt / math.sqrt(tx2["w"] * tx2["l"])
    sig = (c_nj / Q) * cg * math.hypot(s_sg, s_tx2) * a_sf
    L.append(Line("MC σ of dark CDS output (column)", sig * 1e3, "mV",
                  f"C_SN/q·CG·Asf·√(σVth,SG²+σVth,TX2²): the clear level (TX2) and the SG onset set how much of the "
                  f"fat zero sits on the junction; σVth = {mm['sg13g2_hv_nmos_delvto_mm']*1e3:.0f} mV·µm/√(WL) = "
                  f"{s_sg*1e3:.1f}, {s_tx2*1e3:.1f} mV; SF and RST offsets cancel in CDS (upper bound)",
                  key="mc_sigma_dark"))
    extra = {"cg": cg, "cread": cread, "eta": eta, "c_nj": c_nj, "a_sf": a_sf, "qfs": q_fs / Q}
    return L, extra


def report(kit: K.Kit) -> tuple[str, bool]:
    spec = load_spec("pixel")
    lines, x = analyse(kit)
    out = ["# Pixel hand analysis (`elpix size`)", "",
           "Kit parameters read from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models (mos_tt); sizes from "
           "blocks/pixel/netlist/pixel.spice; levels from operating_point.toml.", "",
           "| quantity | value | unit | limit (brief) | margin | derivation |", "|---|---|---|---|---|---|"]
    ok = True
    for ln in lines:
        lim = marg = ""
        if ln.key:
            r = spec[ln.key]
            v = ln.value * ln.scale
            lim = f"{r.limit} ({r.brief})"
            m = r.margin(v)
            marg = f"{m:+.0f} %"
            ok &= r.passes(v)
        out.append(f"| {ln.name} | {ln.value:.4g} | {ln.unit} | {lim} | {marg} | {ln.how} |")
    out.append("")
    out.append("Rows with a limit are held against blocks/pixel/spec.toml; the hand analysis is the bound the "
               "benches are compared with (reports/milestone1.md).")
    return "\n".join(out) + "\n", ok
