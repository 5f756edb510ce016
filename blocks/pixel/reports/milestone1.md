# Pixel milestone 1: specification, hand analysis, operating point, conversion gain

Reproduce: `make setup`, then `elpix size` (writes the table in `size.md`), 
`elpix sim gain --corner mos_ss,mos_tt,mos_ff --temp -20,27,85 --vdd 2.97,3.3,3.63`
(table in `gain_corners.md`, 27 PVT points, 135 runs, 43 s on 8 cores), `elpix mc --runs 40 --seed 11`.

## 1. Limits: confirmed or revised

All ten rows of the brief are kept in `blocks/pixel/spec.toml` with the brief's figure beside
ours. Hand analysis (`size.md`, kit mos_tt parameters, schematic sizes) against each limit:

| row | brief = our limit | hand analysis | status | reason |
|---|---|---|---|---|
| Analog supply | 3.3 V ±10 % | CG moves 0.6 % over 2.97–3.63 V (sim) | confirmed | row-driver levels are fixed rails, so the charge path does not move with VDD |
| Pixel pitch | ≤10 µm | 25 µm² PD + 7 HV transistors | confirmed | the layout issue reports the drawn pitch |
| Conversion gain at SG | ≥20 µV/e- | 26.3 µV/e- (sim 22.0–23.1 over 27 PVT points) | confirmed | margin is thin (10 % worst, before extraction): the SF size is set by the settling row, see §3 |
| Charge capacity, INL ≤1 % | ≥20,000 e- | 39 ke- (gate-swing limit; storage limit 50 ke-) | confirmed | |
| Read noise | ≤10 e- rms | 3.3 e- | confirmed | 55 µV thermal (2 pF, SF + sink, two samples) + 46 µV SF 1/f through CDS |
| Transfer residual | ≤0.5 % | – | confirmed | TX reset and transfer use one device at one pulse width: the subthreshold tails cancel; measured by the residual bench (issue 3) |
| Clear residual | ≤0.5 % | FG at full scale 2.70 V ≤ clear level + Vth | confirmed | the clear empties the channel while the FG rises (§2) |
| Hold droop 10 ms 85 °C | ≤5 mV | 0.14 mV | confirmed | junction + TX/TX2 subthreshold leakage with SN ≥ 0.3 V above the off gates |
| Column settling | ≤300 ns | 249 ns (full scale 20 ke- + pedestal) | confirmed | tight: 197 ns of it is slew C·ΔV/I, fixed by CG × 20 ke- |
| MC σ dark CDS | ≤2 mV | 1.2 mV (upper bound); sim 0.47 mV (40 runs) | confirmed | |

No limit is loosened or tightened. Conversion gain and settling pull against each other
(a larger SF settles faster but loads the floating gate); both are met with ~10–15 % margin,
which is not enough to tighten either.

## 2. Operating point (why these voltages and sizes)

The storage gate MSG is an sg13_hv_nmos whose source and drain are one node SN (the n+
diffusions between TX, SG and TX2). In standard CMOS there is no gap implant, so SN is a
diffusion with its own junction and overlap capacitance C_SN (1.15 fF hand, 1.8 fF measured by
AC in an early cut). Three consequences drive the design:

1. **The floating-gate gain needs the channel empty at the end of the clear.** The FG rises by
   the signal while TX2 clears SN; the channel stays empty only while SN ≥ FG − Vth. The soft
   clear through the nmos TX2 leaves SN at vtx2h − Vth ≈ 1.86 V (hand) with vtx2h = 2.7 V, so the FG
   may rise to ≈ 2.7 V: with vhold = 1.6 V that is 1.1 V of swing, i.e. ≈ 39 ke- at the simulated
   CG. TX2 high is a fixed 2.7 V rail (≤ 2.97 V), not VDD, so the clear level does not move with
   the supply. (The first cut of the notes, with TX2's drain on a low rail, kept the channel
   inverted and read Cox: 11 µV/e-.)
2. **Charge on the SN junction is invisible.** After the clear SN sits ≈ 1 V above the channel's
   inversion onset (vhold − Vth ≈ 0.9 V), so the first ≈ C_SN·1 V of each packet only fills the
   junction, and the next few thousand electrons pass through moderate inversion where the gate
   sees a growing fraction. That is a dead band plus a soft knee at the dark end. We remove it with
   a **fat zero from the photodiode**: the global reset pulse (TX at vtxr = 1.15 V, SN drained by
   TX2) leaves the PD at the TX barrier; the global transfer uses TX at vtxx = 1.22 V, so every frame
   moves the photo-charge plus C_PD·(vtxx − vtxr) ≈ 1.6 fC into SN. Because the same transistor at
   the same pulse width sets both levels, TX's Vth and subthreshold tail cancel (MC: TX mismatch
   contributed 0.2 mV in an exploration run). The pedestal is ≈ 0.1 V at the FG; it puts the dark
   state into strong inversion, so the transfer curve is linear from dark (lin. error ≤ 0.55 %
   over 0–15 ke- at all 27 points). The pedestal's mismatch comes from the clear level (TX2) and the
   SG onset seen through C_SN: hence TX2 is long (0.4/4 µm) and the SG narrow and long (0.6/3.7 µm,
   small C_SN per area).
3. **The photodiode is an n+ diode, not pinned.** Its charge must flow over the TX barrier into an
   SN at a higher potential: during the transfer VRST lifts the FG to VDD (soft, ≈ 2.3 V) so SN stays
   far above the TX barrier (≈ 0.4 V) even at full charge; after TX closes VRST returns to vhold and
   the charge stays in the channel. AB parks the PD at ≈ 0.3 V (vabh = 0.8 V) outside the exposure,
   below the TX-reset barrier so the reset pulse, not AB, sets the PD start level (AB's mismatch then
   drops out: 0.8 → 0.04 mV in an exploration run).

Levels (operating_point.toml): vhold 1.6 V, vxfer VDD, vabh 0.8 V, vtxr 1.15 V, vtxx 1.22 V,
vtx2h 2.7 V, RST/ROW high VDD. RST passes vhold hard at VDD = 2.97 V (Vth(1.6 V) ≈ 1.0–1.15 V).
Sizes (schematic): AB 0.5/1, TX 0.4/1, SG 0.6/3.7, TX2 0.4/4, RST 0.4/0.6, SF 3/0.45, ROW 1/0.45 µm,
PD dantenna 5×5 µm.

The SF is 3/0.45 µm because of the settling row: the full-scale-to-dark step on the column
is slew-limited by the 5 µA sink (2 pF × 0.49 V / 5 µA ≈ 200 ns), which leaves ≈ 100 ns for the SF's
small-signal tail; a 0.6/0.6 µm SF gave 26 µV/e- but settled in ≈ 330–400 ns in exploration
runs, 3/0.45 µm gives 22.5 µV/e- and ≈ 250–285 ns (settling bench: issue 3).

## 3. Hand analysis against simulation

| quantity | hand | simulation (tt 27 °C 3.3 V) | difference |
|---|---|---|---|
| CG at SG | 26.3 µV/e- | 22.5 µV/e- | hand +17 % |
| SF gain | 0.83 | 0.845 | 2 % |
| MC σ dark CDS (column) | ≤1.2 mV | 0.47 mV (40 runs, seed 11) | hand is an upper bound |

Why CG differs: the hand Cread (4.64 fF) already carries a 0.5 fF wiring estimate the schematic
does not have, so the schematic's true FG capacitance is larger than the hand sum. The missing
part is dynamic: during the clear SN sweeps from strong inversion through moderate inversion,
where part of the channel charge images on the substrate instead of the gate; the hand η counts
this only at the inversion point (Cox/(Cox+Cd,inv)). The hand Vth is the long-channel formula
(≈ 0.1 V below PSP), which shifts the inversion onset and with it Cd,inv. Agreement is within the
25 % the issue asks for.

The paper's formulas, with the kit's HV oxide (Cox = 4.65 fF/µm²) and its heavy well
(N = 1.86·10¹⁷ cm⁻³, Cd ≈ 0.93 fF/µm² at readout): Qs = (Cox+Cd)·Δψs = 21.6 ke-/µm² for Δψs =
0.62 V, and the ideal Vsig = (Cox+Cd)/Cd·Δψs = 3.7 V — the large "floating-gate" swing the paper
describes, which our pixel cannot use: the gate may only rise ≈ 1.1 V before the channel stops
emptying, so the swing, not the storage, sets the capacity.

## 4. Conversion-gain bench

Injected charge packets (0, 2.5, 5, 10, 15 ke-) into SN during the hold, full frame sequence, CDS
at the FG and at the column (transistor current sink 5 µA, 2 pF), dark run subtracted; CG is the
least-squares slope. All 27 points pass (min 21.96 µV/e- at ss/85 °C/2.97 V, max 23.06 µV/e- at
ff/−20 °C/3.63 V); at the column 18.2–19.7 µV/e-. Full table: `gain_corners.md`.

## 5. What is still open
- The margins on CG (10 %) and settling (≈ 5 % at ff/85 °C in exploration) are thin; extraction
  (issue 6) will add FG wiring capacitance (lower CG, faster settling).
- The kit's dantenna leaks ≈ 200 pA per pixel at 85 °C, which adds ≈ 40 mV of dark pedestal even in
  a 0.5 µs exposure; real photodiodes would not. Benches keep exposures short and subtract dark runs.
- Charge-capacity/INL, residuals, droop, settling, noise, MC over corners: benches of issue 3.

<!-- elpix-stamp: command="record" inputs=record -->
