# Pixel benches: results of the current design (benches issue, still open)

Design: PMOS reset (W 0.3 / L 0.4, NWell at VDD), storage gate 0.45/4.9, SF 3.5/0.45,
ROW 3/0.45, TX 0.4/4, TX2 0.4/4, AB 0.5/1, photodiode dantenna 2.5 x 2.5 µm; operating point
in `operating_point.toml` (FG lifted to VDD through the PMOS reset during the global
transfer; TX at the overflow barrier vtxl with SN drained during the exposure; fat zero
vtxx - vtxr = 0.22 V).

Why the PMOS reset: with the NMOS reset the floating gate rose only to VDD - Vth during the
transfer, which left the storage channel too shallow: capacity 15-26 ke- (misses 20 ke- at
ss/2.97 V, and the 3x3 frame read 18 ke- 3.4 % low there) and transfer lag 0.5-2 % hot. The
PMOS passes VDD: capacity 28-40 ke-, lag 0.17-0.75 %. Its cost is the NWell in the pitch
(photodiode now 2.5 µm square) and a positive RST feedthrough that adds to the column step.

## Spec check (CI: `tests/test_speccheck.py`, `elpix check`)

Points: tt/27C/3.3V, ss/-20C/2.97V, ff/85C/3.63V, ss/85C/2.97V; Monte Carlo 20 runs, seed 11, at tt/27C/3.3V. Wall time 387 s.

| row | limit | brief | paper | ours (worst of tt, ss/-20/2.97, ff/85/3.63, ss/85/2.97) | margin % | pass |
|---|---|---|---|---|---|---|
| Analog supply | 2.97..3.63 V | 3.3 V ±10% | 3.3 V | 2.97..3.63 V, every bench ran |  | yes |
| Pixel pitch | ≤10 µm | ≤10 µm | 7 µm | 10 µm | +0.0 | yes |
| Conversion gain at SG | ≥20 µV/e- | ≥20 µV/e- | 40 / 46 µV/e- (SSG / BSG) | 20.92 µV/e- | +4.6 | yes |
| Charge capacity | ≥20000 e- | ≥20,000 e-, INL ≤1% of full scale | 30,000 e- | 3e+04 e- | +50.0 | yes |
| Charge capacity: INL | ≤1 % FS | ≥20,000 e-, INL ≤1% of full scale | - | 0.9581 % FS | +4.2 | yes |
| Read noise | ≤10 e- rms | ≤10 e- rms | 8 e- | 11.12 e- rms | -11.2 | NO |
| Transfer residual | ≤0.5 % | ≤0.5% | no lag seen | 0.7458 % | -49.2 | NO |
| Clear residual | ≤0.5 % | ≤0.5% | no lag seen | 0.009571 % | +98.1 | yes |
| Hold droop, 10 ms at 85 °C | ≤5 mV | ≤5 mV | <0.1 mV/ms at 80 °C (BSG) | 6.487 mV | -29.7 | NO |
| Column settling to 1 mV, 2 pF load, 5 µA bias | ≤300 ns | ≤300 ns | - | 299.8 ns | +0.1 | yes |
| Monte Carlo σ of dark CDS output | ≤2 mV | ≤2 mV | DSNU 2.5 mV rms (1 MPix sensor) | 0.4193 mV | +79.0 | yes |
| Shutter efficiency | - | - | 99.84 % | 100 % |  | info |
| Dark signal (photodiode, kit dantenna model) | - | - | <0.1 mV/ms at 80 °C (BSG) | 2.71e+04 mV/ms |  | info |

FAIL

Three rows miss and are tracked, not waived (the check prints NO and exits 1; the test
fails if any other row misses or if a tracked miss starts passing):
- **Transfer residual**: 0.75 % at ss/85 °C/2.97 V (0.17-0.50 % at 27 °C and below; every
  85 °C point except ff/3.63 V misses). Non-pinned photodiode lag: the PD empties through TX
  in subthreshold, residual ≈ C_PD·n·kT/q·ln(...) grows with temperature; the fat zero
  lowers it, and more fat zero costs dark offset, which the settling row has no room for.
  Tried: TX L 2.5→4 µm (-1 %), TX pulse 500→1000 ns (0.51→0.40 % at ff/85, but +10 ns
  settling), vtxx, RST width.
- **Hold droop**: 5.7-6.8 mV for ≤ 5 mV at 85 °C, worst in dark. Leakage into SN at hold
  (SN 0.85 V): SG junctions 2.9 fA + SG channel 0.9 fA + TX 2 fA - TX2 1 fA (ff, 85 °C,
  split measured with single-device op decks). The junction areas are the kit's pre-layout
  defaults (as = ad = 0 → computed from W); the drawn SN diffusions are shared, so the
  extracted figure (sign-off issue) will differ. vhold 1.3 V passes droop (4.1 mV) but breaks
  CG (19.7) and INL; 1.5 V gives 5.5 mV and breaks the residual.
- **Read noise**: 8.2-8.8 e- by `.noise` with the gate floating, up to 11.1 e- by the
  transient (40 frames; 95 % interval about -18/+28 %; tr/float 1.19 at ff/85). The floating gate follows the SF source
  through Cgs, which raises the column noise 2x over the held-gate analysis (4-4.5 e-).
  A smaller SF (2.5 µm) gives 7.3-7.7 e- and CG 24 µV/e-, but the larger full-scale swing then
  misses the 300 ns settling; not taken.

Margins that are thin: settling 299.8 ns at ff/85/3.63 (+0.1 %), INL 0.96 % (+4 %),
CG 20.9 µV/e- (+4.6 %, before extraction).

## Full PVT matrix (5 corners x -20/27/85 °C x 2.97/3.3/3.63 V = 45 points)

`elpix sim BENCH --corner mos_tt,mos_ss,mos_ff,mos_sf,mos_fs --temp -20,27,85 --vdd 2.97,3.3,3.63`

| bench | runs | wall time (8 cores) | result over 45 points |
|---|---|---|---|
| gain | 225 | 381 s | CG at SG 20.92 (ss/85/2.97) .. 21.93 µV/e- (ff/-20/3.63): all pass |
| settling | 45 | 201 s | FS→dark 246 (ss/-20/2.97) .. 299.8 ns (ff/85/3.63), SHR→SHS ≤ 125 ns: all pass |
| residual | 90 | 225 s | transfer 0.17 .. 0.75 % (14 of 15 points at 85 °C miss); clear ≤ 0.011 %: all pass |
| droop | 75 | 12 s | 15 points at 85 °C: 5.7 .. 6.8 mV dark, 1.2 .. 3.0 mV full scale: all miss |

Not run over the full matrix in this session: chargesweep, partial, shutter, noise (run at the
four spec-check points; chargesweep 675 runs ≈ 20 min, noise full form 200 frames x 45).
`make mc-long` (400 runs) was not run in this session; the 20-run CI Monte Carlo gives
σ = 0.42 mV (seed 11).
