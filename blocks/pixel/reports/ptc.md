# Pixel photon-transfer characterisation (issue 18)

Written by `elpix sim ptc --block pixel --report blocks/pixel/reports/ptc.md` (bench `blocks/pixel/benches/ptc.py`, shutter `shutter.py`, lag from `residual.py`). Plot: `build/plots/pixel_ptc.png` (log-log PTC, variance against mean, SNR).

## Method

Simulated: one transistor-level frame per exposure level (the cell from `elpix.bench.sim_netlist`, so the extracted view swaps in), two calibration frames (a small charge into SN after each TX2 clear), the injected-charge gain bench and the noise bench's small-signal run. Composed per frame (numpy, fixed seeds): Poisson photo-charge, kT/2C of the two photodiode barrier events (TX reset end, transfer end), kT/2C of the two storage clears (pre-transfer, readout), each through its simulated gain, and the readout noise from the noise bench's record through the column transimpedances. Details and the reasons are in the module docstring.

Frames per exposure level: 20000; each variance is known to -1.9 / +2.0 % (95 %, chi-square with 19999 degrees of freedom). Levels: 0, 1, 5, 10, 15, 20, 25, 30, 40, 60 ke-.

## PTC figures (column; CG at SG through dS_FG/dS_col of the same runs)

| PVT | frames/level | CG@col PTC µV/e- [95 %] | PTC <= 15 ke- [95 %] | CG@col gain bench | diff % | CG@SG PTC | paper | dark noise e- [95 %] | PTC intercept e- | paper | saturation e- | paper | DR dB | paper | pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/27C/3.3V | 20000 | 22.52 [21.65, 23.38] | 22.52 [21.65, 23.38] | 23.4 | -3.79 | 26.51 | 40 / 46 µV/e- (SSG / BSG) | 66.8 [66.1, 67.4] | 66.4 | 8 e- | 10437 | 30,000 e- | 43.9 | 71 dB | yes |
| ss/-20C/2.97V | 20000 | 22.51 [21.75, 23.26] | 22.51 [21.75, 23.26] | 22.75 | -1.09 | 26.84 | 40 / 46 µV/e- (SSG / BSG) | 58.7 [58.1, 59.2] | 59.3 | 8 e- | 10141 | 30,000 e- | 44.8 | 71 dB | yes |
| ff/85C/3.63V | 20000 | 21.86 [20.90, 22.81] | 21.86 [20.90, 22.81] | 22.36 | -2.22 | 25.56 | 40 / 46 µV/e- (SSG / BSG) | 76.2 [75.5, 77.0] | 76.9 | 8 e- | 10660 | 30,000 e- | 42.9 | 71 dB | yes |
| ss/85C/2.97V | 20000 | 14.18 [11.15, 17.20] | 14.18 [11.15, 17.20] | 18.93 | -25.10 | 17.65 | 40 / 46 µV/e- (SSG / BSG) | 104.4 [103.4, 105.4] | 104.4 | 8 e- | 7327 | 30,000 e- | 36.9 | 71 dB | NO (>5%) |

Cross-check: PTC gain over the EMVA range cut at the gain bench's range (15 ke-) against the injected-charge gain bench, |diff| <= 5%: **a point disagrees**. The EMVA-range gain (0..70 % of saturation) is lower where the storage compresses: tt/27C/3.3V -3.8 %, ss/-20C/2.97V -1.1 %, ff/85C/3.63V -2.2 %, ss/85C/2.97V -25.1 %.

## Temporal dark noise budget (e- through the EMVA K)

The capacitances are measured in the calibration frames (charge over voltage step); each barrier event is kT/2C (emission-limited soft reset). The readout term is the brief's read-noise row (readout path only); the rest are the charge-domain sources the floating-gate CDS does not cancel.

| PVT | C_PD fF | C_SN pre-transfer fF | C_SN after clear fF | g1 µV/e- | g2 µV/e- |
|---|---|---|---|---|---|
| tt/27C/3.3V | 19.14 | 7.99 | 2.67 | 23.82 | -21.56 |
| ss/-20C/2.97V | 18.86 | 7.44 | 2.47 | 23.31 | -20.01 |
| ff/85C/3.63V | 19.43 | 8.21 | 2.81 | 24.2 | -22.8 |
| ss/85C/2.97V | 19.77 | 6.38 | 2.59 | 21.73 | -19.63 |

| PVT | PD barrier events (TX reset + transfer) e- | SN pre-transfer clear (TX2) e- | SN readout clear (TX2) e- | readout (SF, row, sink; noise record) e- | root-sum-square | dark noise (frames) | .noise float (readout) e- |
|---|---|---|---|---|---|---|---|
| tt/27C/3.3V | 59.2 | 26.9 | 14.1 | 6.5 | 66.9 | 66.8 | 6.7 |
| ss/-20C/2.97V | 52.3 | 23.3 | 11.5 | 5.9 | 58.7 | 58.7 | 6.3 |
| ff/85C/3.63V | 67 | 31.1 | 17.2 | 6.8 | 76.1 | 76.2 | 7.2 |
| ss/85C/2.97V | 94.3 | 38 | 21.9 | 10.8 | 104.5 | 104.4 | 11.3 |

## Transfer residual (lag) against signal

From the residual bench (`residual.py`: two back-to-back frames, the first lit, the sequencer's own clear and drain before the second transfer). e- through the full-scale calibration S(20 ke-)/20 ke-; the spec holds it in % of full scale.

| PVT | signal e- | signal mV | lag mV | lag e- | % of signal | % of full scale | limit (% FS) |
|---|---|---|---|---|---|---|---|
| tt/27C/3.3V | 5000 | 118.1 | -0.581 | -27.1 | -0.492 | -0.135 | 0.5 |
| tt/27C/3.3V | 20000 | 429.3 | 11.744 | 547.1 | 2.735 | 2.735 | 0.5 |
| tt/27C/3.3V | 25000 | 485.9 | 28.826 | 1343 | 5.932 | 6.714 | 0.5 |
| ss/85C/2.97V | 5000 | 103.9 | 1.826 | 145.3 | 1.758 | 0.726 | 0.5 |
| ss/85C/2.97V | 20000 | 251.4 | 126.682 | 1.008e+04 | 50.394 | 50.394 | 0.5 |
| ss/85C/2.97V | 25000 | 270.1 | 186.027 | 1.48e+04 | 68.881 | 74.001 | 0.5 |

## Shutter efficiency and parasitic light sensitivity

PLS = signal from photo-charge generated while the frame is stored / signal of the same charge during the exposure (per unit charge); efficiency = 1 - PLS; paper 99.84 % (PLS 1:600, -55.9 dB). itr: integrate-then-read (AB drains the PD in storage); iwr: integrate-while-read (the next exposure integrates, TX isolates, AB at vabl is the overflow drain). 'floor' is the simulator's own resolution (the null run); a PLS inside it is printed as a bound (>=, <=). This is the electrical path only: light or carriers reaching SN directly (the paper's figure is mostly that) need an optical/device model.

| PVT | mode | S_exp mV (20 ke-) | store x1: PLS / eff. % | store x10 | store x100 | shutter eff. % | PLS dB | floor (PLS) | paper | dark mV/ms (FG) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt/27C/3.3V | itr | 429.3 | 4.15e-06 / 99.99958 | 4.01e-07 / 99.99996 | 4.00e-08 / 100.00000 | >= 99.99958 | <= -107.5 | 4.2e-06 | 99.84 % | 1.241e+04 |
| tt/27C/3.3V | iwr | 319.7 | -1.91e-07 / 100.00002 | -6.35e-08 / 100.00001 | -2.82e-09 / 100.00000 | >= 99.99999 | <= -145.1 | 5.6e-08 | 99.84 % | - |
| ss/85C/2.97V | itr | 251.4 | -1.04e-05 / 100.00104 | -7.37e-07 / 100.00007 | -9.42e-08 / 100.00001 | >= 99.99909 | <= -100.8 | 9.1e-06 | 99.84 % | 4.906e+04 |
| ss/85C/2.97V | iwr | 397.4 | 4.76e-06 / 99.99952 | 4.47e-07 / 99.99996 | 3.69e-08 / 100.00000 | >= 99.99952 | <= -106.4 | 4.8e-06 | 99.84 % | - |

<!-- elpix-stamp: command="elpix sim ptc --block pixel --report blocks/pixel/reports/ptc.md" inputs=271902e6fe014f93 -->
