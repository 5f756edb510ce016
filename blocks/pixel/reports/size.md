# Pixel hand analysis (`elpix size`)

Kit parameters read from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models (mos_tt); sizes from blocks/pixel/netlist/pixel.spice; levels from operating_point.toml.

| quantity | value | unit | limit (brief) | margin | derivation |
|---|---|---|---|---|---|
| Cox | 4.65 | fF/µm² |  |  | εox/tox = 3.9·ε0 / 7.426 nm (toxo, sg13g2_moshv_parm.lib) |
| γ body factor | 0.5336 | V^½ |  |  | √(2qεsiN)/Cox, N = nsubo = 1.855e+23 m⁻³ |
| Cd of SG at readout | 0.9286 | fF/µm² |  |  | √(qεsiN/2ψs), ψs = 1.79 V from Vg−VFB = ψs+γ√ψs at Vg = vhold = 1.6 V, VFB = vfbo = -0.898 V |
| SG channel inversion onset (SN) | 0.9196 | V |  |  | vhold − Vth(Vsb=SN); Vth = VFB+2φF+γ√(2φF+Vsb) = 0.680 V (long-channel; PSP adds ~+0.1 V) |
| C_SN (junctions + overlaps) | 1.149 | fF |  |  | cjorbot·W·z1 + cjorsti·2z1 + cjorgat·W per diffusion (SG×2, TX, TX2) + εox·lov/toxovo·W per gate edge |
| η = CoxA/((Cox+Cd,inv)A + C_SN) | 0.7628 |  |  |  | share of a packet the floating gate sees: the packet splits between the channel ((Cox+Cd)A) and the SN junction; of the channel charge only Cox/(Cox+Cd) images on the gate (Cd,inv = 0.93 fF/µm² at ψs = SN+2φF) |
| Qs = (Cox+Cd)·Δψs (per area) | 2.157e+04 | e-/µm² |  |  | Δψs = SN from inversion onset 0.92 V down to the 0.3 V floor = 0.62 V |
| Vsig = (Cox+Cd)/Cd·Δψs (ideal floating gate) | 3.722 | V |  |  | paper's formula: no parasitics on the floating gate |
| Cread | 4.639 | fF |  |  | SG Cox‖Cd 1.72 + SF Cgd+(1−Asf)Cgs+Cgb 1.84 (ic = 2.15) + RST junction+overlap 0.22 + SG overlaps 0.36 + wiring 0.50 (estimate) |
| Conversion gain at SG | 26.34 | µV/e- | ≥20 µV/e- (≥20 µV/e-) | +32 % | q·η/Cread |
| SF gain Asf | 0.8345 |  |  |  | 1/(1+γ/2√(2φF+Vsb)) (body effect) |
| Storage capacity | 4.991e+04 | e- |  |  | (CoxA+Cd·A+C_SN)·Δψs − fat-zero pedestal 2429 e- (C_PD·(vtxx−vtxr) − C_SN·(clear − onset)) |
| Gate-swing capacity vs 3.0 V supply | 3.933e+04 | e- |  |  | (min(clear 1.86 V + Vth, 3.0 V − 0.3 V) − vhold)/CG − pedestal: the floating gate may rise to 2.70 V |
| Charge capacity | 3.933e+04 | e- | ≥20000 e- (≥20,000 e-, INL ≤1% of full scale) | +97 % | min(storage, gate swing) |
| Column settling, full-scale (20 ke- + pedestal) to dark | 248.9 | ns | ≤300 ns (≤300 ns) | +17 % | slew C·ΔV/I = 2 pF·0.493 V/5 µA = 197 ns + tail τ·ln(ΔVlin/1 mV) = 13.9 ns·ln(42) = 52 ns; gm = min(√(2βI), I/nVt) = 120 µS |
| CDS read noise | 3.29 | e- rms | ≤10 e- rms (≤10 e- rms) | +67 % | thermal 2·(2/3)kT/C·(gm+gm,snk)/(gm+gmb) = 55 µV + SF 1/f (S_vg·f)/f through |2sin(πfTcds)|², Tcds = 1.85 µs: 46 µV (column), ÷Asf÷CG; S_vg·f = 2.83e-10 V² is the 1/f level of the kit's PSP model (one .noise point of the SF alone, fitted below 10 kHz) |
| Hold droop, 10 ms at 85 °C | 0.1381 | mV | ≤5 mV (≤5 mV) | +97 % | junction idsatrbot·A·ni²(85)/ni²(27) = 6.9e-17 A + TX/TX2 subthreshold at Vgs = −0.3 V = 1.5e-17 A, × 10 ms × η/Cread |
| MC σ of dark CDS output (column) | 1.144 | mV | ≤2 mV (≤2 mV) | +43 % | C_SN/q·CG·Asf·√(σVth,SG²+σVth,TX2²): the clear level (TX2) and the SG onset set how much of the fat zero sits on the junction; σVth = 7 mV·µm/√(WL) = 4.7, 5.5 mV; SF and RST offsets cancel in CDS (upper bound) |

Rows with a limit are held against blocks/pixel/spec.toml; the hand analysis is the bound the benches are compared with (reports/milestone1.md).
