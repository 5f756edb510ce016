# Views of the pixel (issue 17)

Everything here except the Python modules and views.toml is written by `elpix views --block pixel`
(engine: src/elpix/views/); never edit the generated files by hand. tests/test_views.py fails
when one is stale.

| file | what | written by |
|---|---|---|
| `pixel.sym`, `pixel_array_3x3.sym` | xschem symbols, pins = the LVS netlists' (`type=primitive`: include `netlist/pixel.spice` beside it) | `elpix views --only symbol` |
| `pixel.lef`, `pixel_array_3x3.lef` | LEF abstracts from the generated GDS (pins on Metal3/Metal4, OBS; Metal1/Metal2 blocked whole) | `elpix views --only lef` |
| `pixel_model.va` | Verilog-A behavioural model (OpenVAF -> OSDI under build/views/osdi) | hand-written source |
| `pixel_model_params.toml` | fitted parameter cards, one per PVT point | `elpix views --only model --fit` |
| `figures/*.png`, `figures/figures.json` | datasheet plots and the command / inputs hash of each | `elpix views --figures` |
| `views.toml` | what the engine builds for this block | hand-written |
| `model.py`, `datasheet.py` | block-specific parts: model fit / comparison / speed-up; datasheet text and figures | hand-written |

Using the model in ngspice: `elpix views --only model` writes
`build/views/model/pixel_model_<point>.spice`, a subckt `pixel` with the pixel's pins that loads
the OSDI file itself (`pre_osdi` in a `.control` block); `.include` it instead of the netlist.
