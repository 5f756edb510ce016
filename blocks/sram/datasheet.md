# Datasheet: 8T SRAM macro sram_16x16 (sg13_lv, 1.2 V)

Command: `python blocks/sram/macroreport.py --run`. Generated from the transistor-level runs; see reports/macro.md.

## Pins
| pin | direction | function |
|---|---|---|
| CLK | in | clock; rising edge samples WE/WA/DI and RE/RA, DO changes after the falling edge |
| WE | in | write enable (latched) |
| WA0.. | in | write address |
| DI0.. | in | write data |
| RE | in | read enable (latched) |
| RA0.. | in | read address |
| DO0.. | out | read data, held until the next read |
| VDD, VSS | supply | 1.2 V nominal (1.0 .. 1.32 V) |

## Operation
One write and one read per cycle on different rows (same row in one cycle: the read
returns either the old or the new word). Timing at the three corners:

| figure | tt/27C/1.2V | ss/125C/1V | ff/-40C/1.32V |
|---|---|---|---|
| pattern test (CI form) | pass (16 words, ci_checker) | pass (16 words, ci_checker_inv) | pass (16 words, ci_walk1) |
| clock period of the run (ns) | 4 | 12 | 4 |
| read access CLK rise -> DO (ns) | 2.33 | 6.65 | 2.23 |
|   of which CLK rise -> sense out (ns) | 0.789 | 1.53 | 0.524 |
|   CLK fall -> DO, output register (ns) | 0.335 | 0.645 | 0.225 |
| write: CLK rise -> cell flipped (ns) | 0.596 | 1.16 | 0.401 |
| RBL precharge after a read (ns) | 0.599 | 1.07 | 0.403 |
| minimum cycle, estimate (ns) | 2.81 | 5.43 | 1.87 |
| energy per cycle, idle clock (pJ) | 0.575 | 0.389 | 0.695 |
| energy, write-only cycle (pJ) | 0.995 | 0.688 | 0.786 |
| energy, read-only cycle (pJ) | 1.36 | 0.908 | 0.988 |
| standby leakage, clock stopped (nA) | 33.8 | 130 | 48.3 |
| kit 2P 256x16 macro, CLK -> DOUT (ns, its Liberty) | 2.92-3.18 | 4.96-5.39 | 1.82-1.98 |

## Views
- Liberty: blocks/sram/liberty/sram_16x16_<corner>.lib (python blocks/sram/libgen.py).
- Layout, LEF, extraction: not yet (see the issue's open items).

<!-- elpix-stamp: command="python blocks/sram/macroreport.py --run" inputs=95d7513e298c4931 -->
