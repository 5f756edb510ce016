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
| `elpix sim gain --corner mos_ss,mos_tt,mos_ff --temp -20,27,85 [--vdd 2.97,3.3,3.63]` | conversion-gain bench over PVT, in parallel, table against the spec; exit 1 on a miss |
| `elpix mc --runs 40 --seed 11` | fixed-seed mismatch Monte Carlo of the dark CDS output (same seed, same numbers) + histogram PNG in `build/plots/` |
| `elpix netlist` | rewrite each block's LVS netlist from its xschem schematic |
| `elpix layout`, `elpix signoff`, `elpix views` | not built yet (open issues 5, 6, 7); they exit 2 and say so |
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
