# pixel spec check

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
