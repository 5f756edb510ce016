# pixel spec check (schematic)

(Clean-clone CI run of 2026-12-16; the four 'not in unmet.toml' lines at the end were true for that run and were fixed by listing the rows in unmet.toml.)

Written by `elpix check --block pixel`. Points: tt/27C/3.3V, ss/-20C/2.97V, ff/85C/3.63V, ss/85C/2.97V; Monte Carlo 20 runs, seed 11, at tt/27C/3.3V. Wall time 328 s.

| row | limit | brief | paper | ours (worst of tt/27C/3.3V, ss/-20C/2.97V, ff/85C/3.63V, ss/85C/2.97V) | where | margin % | pass |
|---|---|---|---|---|---|---|---|
| Analog supply | 2.97..3.63 V | 3.3 V ±10% | 3.3 V | 2.97..3.63 V, every bench ran | 2.97..3.63 V |  | yes |
| Pixel pitch | ≤10 µm | ≤10 µm | 7 µm | 10 µm | layout | +0.0 | yes |
| Conversion gain at SG | ≥20 µV/e- | ≥20 µV/e- | 40 / 46 µV/e- (SSG / BSG) | 26.21 µV/e- | ff/85C/3.63V | +31.0 | yes |
| Charge capacity | ≥20000 e- | ≥20,000 e-, INL ≤1% of full scale | 30,000 e- | 5000 e- | ss/85C/2.97V | -75.0 | NO |
| Charge capacity: INL | ≤1 % FS | ≥20,000 e-, INL ≤1% of full scale | - | 12.78 % FS | ss/85C/2.97V | -1178.1 | NO |
| Read noise | ≤10 e- rms | ≤10 e- rms | 8 e- | 10.14 e- rms | ss/85C/2.97V | -1.4 | NO |
| Transfer residual | ≤0.5 % | ≤0.5% | no lag seen | 74 % | ss/85C/2.97V | -14700.1 | NO |
| Clear residual | ≤0.5 % | ≤0.5% | no lag seen | 2.926 % | ff/85C/3.63V | -485.3 | NO |
| Hold droop, 10 ms at 85 °C | ≤5 mV | ≤5 mV | <0.1 mV/ms at 80 °C (BSG) | 97.05 mV | ss/85C/2.97V | -1841.0 | NO |
| Column settling to 1 mV, 2 pF load, 5 µA bias | ≤300 ns | ≤300 ns | - | 213.8 ns | ff/85C/3.63V | +28.7 | yes |
| Monte Carlo σ of dark CDS output | ≤2 mV | ≤2 mV | DSNU 2.5 mV rms (1 MPix sensor) | 22.66 mV | tt/27C/3.3V MC | -1033.1 | NO |
| Shutter efficiency | - | - | 99.84 % | tt/27C/3.3V: 100, ss/-20C/2.97V: 100, ff/85C/3.63V: 100, ss/85C/2.97V: 100 % |  |  | info |
| Dark signal (photodiode, kit dantenna model) | - | - | <0.1 mV/ms at 80 °C (BSG) | tt/27C/3.3V: 1.241e+04, ss/-20C/2.97V: 2788, ff/85C/3.63V: 5.072e+04, ss/85C/2.97V: 4.906e+04 mV/ms |  |  | info |
| Conversion gain by PTC (at SG, EMVA range 0..70 % of saturation) | - | - | 40 / 46 µV/e- (SSG / BSG) | tt/27C/3.3V: 26.51, ss/-20C/2.97V: 26.84, ff/85C/3.63V: 25.56, ss/85C/2.97V: nan µV/e- |  |  | info |
| Temporal dark noise by PTC intercept (readout + charge-domain barrier events) | - | - | 8 e- | tt/27C/3.3V: 66.41, ss/-20C/2.97V: 59.27, ff/85C/3.63V: 76.87, ss/85C/2.97V: nan e- rms |  |  | info |
| Saturation capacity by PTC (variance maximum) | - | - | 30,000 e- | tt/27C/3.3V: 1.044e+04, ss/-20C/2.97V: 1.014e+04, ff/85C/3.63V: 1.066e+04, ss/85C/2.97V: nan e- |  |  | info |
| Linear dynamic range by PTC (saturation / dark noise) | - | - | 71 dB | tt/27C/3.3V: 43.88, ss/-20C/2.97V: 44.76, ff/85C/3.63V: 42.91, ss/85C/2.97V: nan dB |  |  | info |
| Parasitic light sensitivity, integrate-then-read (electrical path; bound at the simulator floor) | - | - | -55.9 dB (1:600) | tt/27C/3.3V: -107.5, ss/-20C/2.97V: -122.4, ff/85C/3.63V: -92.52, ss/85C/2.97V: -100.8 dB |  |  | info |
| Shutter efficiency, integrate-while-read (electrical path) | - | - | 99.84 % | tt/27C/3.3V: 100, ss/-20C/2.97V: 100, ff/85C/3.63V: 100, ss/85C/2.97V: 100 % |  |  | info |
| Parasitic light sensitivity, integrate-while-read (electrical path) | - | - | -55.9 dB (1:600) | tt/27C/3.3V: -145.1, ss/-20C/2.97V: -182.2, ff/85C/3.63V: -91.93, ss/85C/2.97V: -106.4 dB |  |  | info |
| Hold droop as simulated (with the PSP103 GMIN current) | - | - | - | ff/85C/3.63V: 27.74, ss/85C/2.97V: 103.5 mV |  |  | info |
| Total temporal dark noise (readout + barrier resets of PD and SN) | - | - | 8 e- (paper's read noise) | 8504 e- rms |  |  | info |

FAIL

- pixel/clear_residual (schematic) misses its limit and is not in unmet.toml
- pixel/fwc (schematic) misses its limit and is not in unmet.toml
- pixel/inl (schematic) misses its limit and is not in unmet.toml
- pixel/mc_sigma_dark (schematic) misses its limit and is not in unmet.toml

<!-- elpix-stamp: command="elpix check --block pixel --runs 20 --seed 11 --report speccheck.md" inputs=271902e6fe014f93 -->
