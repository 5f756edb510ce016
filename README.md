# elpix

```
make setup     # fresh machine: venv in .venv, installs the elpix package and its Python deps
make test      # the CI test tier (.ci/run runs exactly these two)
```

elpix builds silicon-ready analog/mixed-signal IP on the open IHP SG13G2 kit
(`$PDK_ROOT/ihp-sg13g2`; the Makefile defaults `PDK_ROOT` to `/opt/pdk` and always sets
`PDK=ihp-sg13g2`). First block: a 7T global-shutter pixel with in-pixel CDS on a resettable
floating storage gate (3.3 V devices). Next: an 8T SRAM line buffer, then a column amplifier
with auto-zero, each as a new folder under `blocks/`.

## Commands

| command | what it does |
|---|---|
| `elpix size` | hand analysis of the pixel from the kit's model files, every row with its derivation and margin (`blocks/pixel/reports/size.md`) |
| `elpix sim BENCH --corner mos_ss,mos_tt,mos_ff,mos_sf,mos_fs --temp -20,27,85 --vdd 2.97,3.3,3.63` | one bench over PVT, in parallel with a progress bar; table against the spec (limit, brief, paper), PNG in `build/plots/`; exit 1 on a miss. Benches: `gain`, `chargesweep` (CDS transfer curve, best-fit INL, capacity), `residual` (transfer and clear residual), `partial` (partial readout), `droop` (10 ms hold at 85 °C), `settling` (2 pF / 5 µA column), `noise` (.noise and trnoise CDS read noise), `shutter` (shutter efficiency, dark signal), `frame` (3x3 array driven by the Verilog sequencer through d_cosim) |
| `elpix check [--runs 20 --seed 11]` | spec check: every row of `blocks/pixel/spec.toml` at tt/27/3.3, ss/-20/2.97 and ff/85/3.63 plus the fixed-seed Monte Carlo, brief and paper figures beside ours; writes `build/reports/pixel_speccheck.md`; CI runs it |
| `elpix mc --runs 40 --seed 11` | fixed-seed mismatch Monte Carlo of the dark CDS output (same seed, same numbers) + histogram PNG in `build/plots/` |
| `elpix layout --array 3x3 [--check]` | pixel and array GDS (`build/gds/`), pictures (`build/layout/`); `--check` adds the kit DRC (full deck, `--no_density`), the kit LVS (deep) and our layout check (ring, dummies, FG shield) |
| `make drc CELL=pixel` / `make lvs CELL=array ARRAY=3x3` | one kit check on one generated cell, verdict read from the kit's report |
| `elpix netlist` | rewrite each block's LVS netlist from its xschem schematic |
| `elpix signoff`, `elpix views` | not built yet (open issues 6, 7); they exit 2 and say so |
| `make mc-long` | the 400-run Monte Carlo (long tier, outside CI) |

Bad input (unknown corner, temperature outside -40..125 °C, no `PDK_ROOT`, missing
ngspice) prints one line and exits 2.

## Layout of the repository

```
src/elpix/            shared engine: kit discovery + model-file reader (kit.py), PVT points (corners.py),
                      the one ngspice runner (runner.py, spicelib backend, parallel, time-outs),
                      spec table (spec.py), benches plumbing (bench.py), Monte Carlo (montecarlo.py),
                      xschem netlisting (netlist.py), Verilator co-simulation (cosim.py), CLI
blocks/pixel/         one block: spec.toml (the specification table), operating_point.toml (levels, timing),
                      schematic/pixel.sch (xschem, kit symbols), netlist/pixel.spice (LVS netlist written
                      from it), benches/*.cir.j2 (ngspice decks with control scripts) + *.py (measures),
                      drive.py (frame stimulus), size.py (hand analysis), rtl/ (sequencer), reports/
tests/                pytest; tests/cases/ holds test inputs we wrote (planted faults), tests/fixtures/ files
                      taken from elsewhere
build/                everything generated (git-ignored): run folders with a run-time copy of the kit's
                      .spiceinit, raw files, logs, plots, GDS
```

## Notes on packages and tools
- All named Python packages are served (numpy, scipy, spicelib 1.6, klayout, jinja2, pytest,
  matplotlib); psutil is added to silence the kit PCells' warning.
- spicelib runs `ngspice -b -r`; our decks write their own raw file from the control script
  (`write`), and every figure is measured in Python from it (`.meas` is ignored in that mode).
- The kit's `dantenna` is an antenna-diode model whose reverse current (about 2 pA/µm² at 27 °C,
  10 pA/µm² at 85 °C) is orders of magnitude above a real photodiode's. Benches use
  sub-microsecond exposures and subtract dark runs; see `blocks/pixel/reports/milestone1.md`.

## Status of the pixel (see `blocks/pixel/reports/benches.md`)
- Met at tt, ss/-20/2.97, ff/85/3.63 and ss/85/2.97: conversion gain, capacity/INL, clear
  residual, settling, Monte Carlo σ, pitch; DRC 0 / LVS match on pixel and arrays.
- Not met yet (tracked in CI, not waived): transfer residual at 85 °C (up to 0.75 %), hold
  droop (up to 6.8 mV), read noise (up to 11.1 e- by the transient).
- The transient-noise record is drawn by numpy from a fixed seed and fed as a PWL with
  TRNOISE's spectrum: ngspice 45's TRNOISE gave a new record every run here despite
  `setseed` and `.options seed`.
