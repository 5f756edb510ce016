"""Kit discovery and model parameters are read from the kit, per corner."""
import pytest

from elpix import kit


def test_psp_parameters_from_kit():
    k = kit.find_kit()
    tt = kit.psp_model(str(k.root), "sg13g2_hv_nmos", "mos_tt")
    ff = kit.psp_model(str(k.root), "sg13g2_hv_nmos", "mos_ff")
    assert 5e-9 < tt["toxo"] < 10e-9            # HV thick oxide
    assert ff["toxo"] != tt["toxo"]              # the corner multiplier is applied
    assert tt["nsubo"] > 1e22 and tt["cjorbot"] > 0


def test_mismatch_and_diode():
    k = kit.find_kit()
    mm = kit.mismatch_params(str(k.root))
    assert mm["sg13g2_hv_nmos_delvto_mm"] > 0
    d = kit.diode_model(str(k.root), "darea")
    assert d["cj0"] > 0 and d["bv"] > 5


def test_unknown_section():
    k = kit.find_kit()
    with pytest.raises(kit.KitError):
        kit.corner_params(str(k.root), "mos_nope")
