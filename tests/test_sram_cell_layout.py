"""SRAM bitcell layout (klayout.db + the kit's SG13_dev nmos/pmos PCells): the cell passes
the kit's full DRC deck (--no_density) and matches its LVS netlist with device sizes; the
4x4 tile of abutted cells matches its netlist (its DRC is in the long tier); a planted size
error fails LVS."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from elpix import BUILD
from elpix.drc import run_drc
from elpix.lvs import run_lvs

LAYOUT = Path(__file__).resolve().parents[1] / "blocks" / "sram" / "layout"
sys.path.insert(0, str(LAYOUT))
import bitcell_layout as BL  # noqa: E402

OUT = BUILD / "sram_layout"


@pytest.fixture(scope="module")
def built():
    return BL.build(OUT / "gds", 4, 4)


def test_cell_drc_lvs_tile_lvs_and_planted_fault(built, tmp_path):
    bad = tmp_path / "bitcell8t_bad.spice"
    bad.write_text(re.sub(r"(MPG1 WBL WWL Q VSS sg13_lv_nmos w=)\S+", r"\g<1>0.3u", BL.NETLIST.read_text()))
    assert bad.read_text() != BL.NETLIST.read_text()
    jobs = {
        "drc": (run_drc, built["cell_gds"], BL.CELL, OUT / "drc_cell"),
        "lvs": (run_lvs, built["cell_gds"], BL.NETLIST, BL.CELL, OUT / "lvs_cell"),
        "lvs_tile": (run_lvs, built["tile_gds"], built["tile_netlist"], built["tile"], OUT / "lvs_tile"),
        "lvs_bad": (run_lvs, built["cell_gds"], bad, BL.CELL, OUT / "lvs_bad"),
    }
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(f, *a) for k, (f, *a) in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    n, rules, nr = res["drc"]
    assert nr > 100 and n == 0, rules
    assert res["lvs"][0], res["lvs"][1]
    assert res["lvs_tile"][0], res["lvs_tile"][1]
    assert not res["lvs_bad"][0], "a wrong pass-gate width must not match"


def test_cell_area_and_abutment(built):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(built["tile_gds"]))
    tile = ly.cell(built["tile"])
    cell = ly.cell(BL.CELL)
    bnd = db.Region(cell.begin_shapes_rec(ly.layer(189, 4))).bbox()
    assert (bnd.width(), bnd.height()) == (BL.PITCH_X, BL.PITCH_Y)   # prBoundary = the pitch
    insts = list(tile.each_inst())
    assert len(insts) == 1 and insts[0].na * insts[0].nb == 16       # 4x4 abutted at the pitch
    assert built["pitch_x_um"] * built["pitch_y_um"] == pytest.approx(BL.PITCH_X * BL.PITCH_Y / 1e6)


@pytest.mark.slow
def test_tile_drc_long():
    b = BL.build(OUT / "gds_long", 4, 4)
    n, rules, nr = run_drc(b["tile_gds"], b["tile"], OUT / "drc_tile")
    assert nr > 100 and n == 0, rules
