# Pixel layout and 3x3 array: results (layout issue)

Reproduce: `make setup && .venv/bin/elpix layout --array 3x3 --check` (also `--array 1x1`,
`4x4`), or one check at a time: `make drc CELL=pixel`, `make lvs CELL=array ARRAY=3x3`.
CI: `tests/test_layout.py` (18 tests: DRC and LVS of pixel, 1x1, 3x3; LVS catches a changed
SF width; layout check clean and on five faulty copies; the PMOS reset's well; a 2x2 array
with other TX/PD sizes).

| item | result |
|---|---|
| pitch | 10.00 µm x 10.00 µm (limit ≤ 10 µm; paper 7 µm) |
| photodiode | kit `dantenna` PCell 2.5 µm x 2.5 µm = 6.25 µm² drawn (fill factor 6.2 %); the floorplan takes up to 3.5 µm square |
| DRC, kit `run_drc.py` full deck (main + extra rules, antenna), `--no_density` | pixel 0 errors, 3x3 array 0 errors, over 862 rule categories each (also 1x1 and 4x4: 0) |
| LVS, kit `run_lvs.py --run_mode=deep`, verdict from the .lvsdb cross-reference | pixel: match (10 devices, 9 pins); 3x3 array (pixel subcircuit x 9, ring): match |
| our layout check (`blocks/pixel/layout/layout_check.py`) | PASS: guard ring present and closed, SF and SG dummies present, FG shielded; FAILS (as it must) on no_shield, no_ring, open_ring, no_dummy, rst_beside_fg |

Construction (generator reads every device size from `netlist/pixel.spice`, so a size changed
in the schematic is drawn, and one changed in the layout only is caught by LVS):
- Devices are the kit's SG13_dev PCells (`nmosHV`, `pmosHV`, `dantenna`); the reset is an HV
  PMOS in its own NWell (n+ tap to VDD), kept ≥ 0.62 µm from every n+ area including the
  neighbours', so pixels abut without mirroring.
- Dummies: MDSF beside the SF, MDSG beside the storage gate (gate VDD, S/D/B VSS: thick-oxide
  decaps; the kit LVS purges devices with all pins on one net, so they cannot be all-VSS).
- Shield: a VSS Metal2 plate over the whole FG net (storage gate, SF gate, RST drain) +0.25 µm;
  row lines run on Metal3 above it, COL/VDD/VSS on Metal4.
- Guard ring: p+ substrate tap ring (Activ + pSD + Cont + Metal1) around the array, to VSS.
- The kit's `dantenna` PCell trips M1.c1 as drawn; our cell redraws its Metal1 (rule kept).

Known limitation (not yet fixed): the Metal3 row lines and the Metal4 VDD line cross the
photodiode. For the electrical benches this is irrelevant; optically it shadows part of an
already small (6 %) photodiode. The next floorplan should route rows and columns around it.

![pixel](layout_pixel.png)
![3x3 array](layout_array_3x3.png)
