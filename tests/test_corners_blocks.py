"""The engine knows no block: each block declares its devices, model library, nominal point
and PVT ranges in block.toml, and the kit readers and the CLI follow that declaration."""
import subprocess
import sys

import pytest

from elpix import blockcfg, kit
from elpix.corners import Point, matrix


def test_blocks_declare_their_devices_and_nominal():
    assert blockcfg.devices("sram")["library"] == "cornerMOSlv.lib"
    assert blockcfg.devices("sram")["nmos"] == "sg13_lv_nmos"
    assert blockcfg.devices("pixel")["library"] == "cornerMOShv.lib"
    assert blockcfg.nominal("sram") == Point("mos_tt", 27.0, 1.2)
    assert blockcfg.nominal("pixel") == Point("mos_tt", 27.0, 3.3)
    assert blockcfg.check_points("sram")[0] == blockcfg.nominal("sram")


def test_supply_range_is_the_blocks():
    assert [p.vdd for p in matrix("tt", "27", "1.0,1.32", block="sram")] == [1.0, 1.32]
    with pytest.raises(kit.KitError, match="bad supply"):
        matrix("tt", "27", "3.3", block="sram")
    with pytest.raises(kit.KitError, match="bad supply"):
        matrix("tt", "27", "1.2", block="pixel")


def test_kit_reads_the_lv_family():
    root = str(kit.find_kit().root)
    lv = kit.psp_model(root, "sg13g2_lv_nmos", "mos_tt")
    hv = kit.psp_model(root, "sg13g2_hv_nmos", "mos_tt")
    assert 1e-9 < lv["toxo"] < 4e-9 < 5e-9 < hv["toxo"]          # thin vs thick oxide
    assert kit.psp_model(root, "sg13g2_lv_nmos", "mos_ff")["toxo"] != lv["toxo"]
    assert kit.mismatch_params(root, "lv")["sg13g2_lv_nmos_delvto_mm"] > 0
    assert kit.wrapper_geometry(root, "sg13_lv_nmos")["wmin"] > 0
    assert kit.family("cornerMOSlv.lib") == "lv" and kit.family("sg13_hv_pmos") == "hv"


def _cli(*args):
    p = subprocess.run([sys.executable, "-m", "elpix.cli", *args], capture_output=True, text=True, timeout=120)
    return p.returncode, p.stderr


def test_cli_defaults_to_the_blocks_nominal_and_range():
    rc, err = _cli("sim", "margins", "--block", "sram", "--vdd", "3.3")
    assert rc == 2 and "bad supply" in err
    rc, err = _cli("sim", "margins", "--block", "sram", "--corner", "bogus")   # --vdd/--temp: nominal
    assert rc == 2 and "unknown corner" in err
    rc, err = _cli("mc", "--block", "sram", "--runs", "2", "--temp", "300")
    assert rc == 2 and "bad temperature" in err
