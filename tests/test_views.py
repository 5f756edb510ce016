"""Views of the pixel (issue 17): xschem symbols, LEF abstracts, the Verilog-A model and the
datasheet, each checked against what it claims to represent.

- symbols: the committed .sym equal a fresh generation from the LVS netlists; xschem (kit
  xschemrc, headless) netlists a schematic instancing each one with the netlist's pins;
  a symbol with two pins swapped is caught.
- LEF: the committed .lef equal a fresh build from today's GDS; OpenROAD reads them after
  the kit's tech LEF with the GDS's size, pin names and layers; a planted wrong layer is caught.
- model: OpenVAF compiles the .va, ngspice loads it, and the gain and settling benches on
  the model agree with the transistor-level pixel at tt and the two extremes (CG 3 %,
  settling 10 %).
- datasheet: every spec row, every unmet entry of the block and the netlist's pins appear
  in the committed datasheet; the stamp test (test_reports.py) covers its freshness.
"""
from pathlib import Path

import pytest

from elpix import BLOCKS, BUILD, spec, unmet
from elpix.views import build as vb
from elpix.views import lef as leflib
from elpix.views import symbol as symlib
from elpix.views import vamodel

BLOCK = "pixel"
VIEWS = BLOCKS / BLOCK / "views"


@pytest.fixture(scope="module")
def lay():
    return vb.layout(BLOCK, out_dir=BUILD / "test_views" / "layout")


# ------------------------------------------------------------------ symbols
def test_symbols_committed_and_fresh():
    for cell, text in vb.symbol_texts(BLOCK).items():
        p = VIEWS / f"{cell}.sym"
        assert p.exists(), f"{p.name} missing: run `elpix views --only symbol`"
        assert p.read_text() == text, f"{p.name} is stale against the LVS netlist: run `elpix views --only symbol`"


def test_symbols_netlist_with_the_lvs_pins(tmp_path):
    syms = [VIEWS / f"{c}.sym" for c, _ in vb.netlists(BLOCK)]
    # planted fault: two pins of the pixel's symbol swapped
    bad = tmp_path / "pixel_swapped.sym"
    t = syms[0].read_text()
    bad.write_text(t.replace("name=VDD dir", "name=TMPX dir").replace("name=VSS dir", "name=VDD dir")
                   .replace("name=TMPX dir", "name=VSS dir").replace("@@VDD @@VSS", "@@VSS @@VDD"))
    got = symlib.netlist_instances(syms + [bad])
    for cell, net in vb.netlists(BLOCK):
        want = symlib.subckt_pins(net.read_text(), cell) + [f"<model {cell}>"]
        assert got[cell] == want, f"{cell}.sym netlists as {got[cell]}, LVS .subckt {want}"
    assert got["pixel_swapped"] != got["pixel"], "a symbol with swapped pins was not caught"


# ------------------------------------------------------------------ LEF
def test_lef_committed_and_fresh(lay):
    for cell, text in vb.lef_texts(BLOCK, lay).items():
        p = VIEWS / f"{cell}.lef"
        assert p.exists(), f"{p.name} missing: run `elpix views --only lef`"
        assert p.read_text() == text, f"{p.name} is stale against the generated GDS: run `elpix views --only lef`"


def test_lef_reads_in_openroad(lay, tmp_path):
    cfg = vb.config(BLOCK)["lef"]
    tech = vb.tech_lef(BLOCK)
    for cell, net, gds in vb.cells(BLOCK, lay):
        a = leflib.abstract(gds, cell, tuple(cfg["full_block"]), cfg["power"])
        pins = symlib.subckt_pins(net.read_text(), cell)
        rb = leflib.openroad_readback(tech, VIEWS / f"{cell}.lef", tmp_path / cell)
        assert leflib.compare_readback(rb, a, pins) == []
        assert {"Metal1", "Metal2"} <= rb[cell]["obs"], "obstructions missing"
    # planted fault: a pin moved to another metal is caught
    a = leflib.abstract(lay["pixel_gds"], "pixel", tuple(cfg["full_block"]), cfg["power"])
    pins = symlib.subckt_pins((BLOCKS / BLOCK / "netlist" / "pixel.spice").read_text(), "pixel")
    a2 = dict(a, pins={**a["pins"], "ROW": [("Metal2", b) for _, b in a["pins"]["ROW"]]})
    bad = tmp_path / "bad.lef"
    bad.write_text(leflib.lef_text(a2, pins))
    rb = leflib.openroad_readback(tech, bad, tmp_path / "bad")
    assert any("pixel.ROW" in p for p in leflib.compare_readback(rb, a, pins))


# ------------------------------------------------------------------ model
@pytest.fixture(scope="module")
def model_cmp():
    mod = vb.block_module(BLOCK, "model")
    rows, ref, got = mod.compare(benches=("gain", "settling"))
    return mod, rows


def test_model_compiles_to_osdi():
    mod = vb.block_module(BLOCK, "model")
    osdi = vamodel.compile_va(mod.VA)
    assert osdi.exists() and osdi.stat().st_size > 0 and BUILD in osdi.parents


def test_model_has_a_card_per_point():
    mod = vb.block_module(BLOCK, "model")
    cards = mod.cards()
    _, _, defaults = vamodel.module_ports(mod.VA)
    for p in mod.POINTS:
        assert mod.card_name(p) in cards, f"no card for {p.label}: run `elpix views --fit`"
        assert set(cards[mod.card_name(p)]) == set(defaults), "card and .va parameters differ"


def test_model_agreement_reconciled_with_unmet_list(model_cmp):
    """CG (at SG and column) and settling of the model vs the transistor-level pixel at each
    of the model's points, held against the spec rows model_cg_dev / model_settling_dev
    (3 % / 10 %, issue 17). A miss must be in unmet.toml (view "model"), and a listed row
    that now passes fails: the figure is never dropped from the check."""
    mod, rows = model_cmp
    sp = spec.load(BLOCK)
    worst = {"model_cg_dev": 0.0, "model_settling_dev": 0.0}
    for r in rows:
        row = {"cg_sg": "model_cg_dev", "cg_col": "model_cg_dev", "settling": "model_settling_dev"}.get(r["key"])
        if row is None:
            continue
        assert not r["error"], f"{r['point'].label}: {r['error']}"
        dev = abs(r["dev_pct"])
        worst[row] = max(worst[row], dev if dev == dev else float("inf"))
    verdicts = {k: sp[k].passes(v) for k, v in worst.items()}
    probs = unmet.reconcile(BLOCK, "model", verdicts)
    assert not probs, "\n".join(probs) + f"\nworst deviations: {worst}"


# ------------------------------------------------------------------ datasheet
def test_datasheet_covers_spec_pins_and_unmet():
    text = (BLOCKS / BLOCK / "datasheet.md").read_text()
    for r in spec.load(BLOCK).rows:
        assert f"| {r.name} | {r.limit} |" in text, f"spec row {r.key} missing from the datasheet"
    for e in unmet.load():
        if e.block == BLOCK:
            assert f"**{spec.load(BLOCK)[e.row].name}** ({e.view})" in text, f"unmet {e.row} not marked"
    pins = symlib.subckt_pins((BLOCKS / BLOCK / "netlist" / "pixel.spice").read_text(), BLOCK)
    for p in pins:
        assert f"\n| {p} |" in text, f"pin {p} missing from the pin table"


def test_datasheet_marks_unmet_and_missing_runs(monkeypatch):
    from elpix.views import datasheet as ds
    sp = spec.load(BLOCK)
    row = sp.rows[2]
    fake = [unmet.Entry(BLOCK, row.key, "schematic", row.limit, "x", "tt", "2000-01-01", "planted")]
    monkeypatch.setattr(unmet, "load", lambda: fake)
    res = {"schematic": {"rows": {row.key: {"value": 1.0, "where": "tt", "pass": False}}}, "extracted": None}
    tab, notes = ds.spec_table(BLOCK, res)
    line = next(ln for ln in tab.splitlines() if ln.startswith(f"| {row.name} |"))
    assert "**UNMET**" in line and "not run" in line
    other = next(ln for ln in tab.splitlines() if ln.startswith(f"| {sp.rows[3].name} |"))
    assert other.rstrip(" |").endswith("not run")


def test_views_cli_refuses_unknown_block_and_view(capsys):
    from elpix.cli import main
    assert main(["views", "--block", "nosuch"]) == 2
    assert main(["views", "--only", "gds"]) == 2
