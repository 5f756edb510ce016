"""The spec table keeps every row of the brief, with the brief's figure beside ours."""
from elpix import spec

BRIEF = {
    "Analog supply": "3.3 V ±10%",
    "Pixel pitch": "≤10 µm",
    "Conversion gain at SG": "≥20 µV/e-",
    "Charge capacity": "≥20,000 e-, INL ≤1% of full scale",
    "Read noise": "≤10 e- rms",
    "Transfer residual": "≤0.5%",
    "Clear residual": "≤0.5%",
    "Hold droop, 10 ms at 85 °C": "≤5 mV",
    "Column settling to 1 mV, 2 pF load, 5 µA bias": "≤300 ns",
    "Monte Carlo σ of dark CDS output": "≤2 mV",
}
# our limits; a row that differs from the brief must say why (status revised + reason)
BRIEF_LIMITS = {"vdd": (2.97, 3.63), "pitch": (None, 10.0), "cg_sg": (20.0, None), "fwc": (20000, None),
                "inl": (None, 1.0), "read_noise": (None, 10.0), "transfer_residual": (None, 0.5),
                "clear_residual": (None, 0.5), "hold_droop": (None, 5.0), "settling": (None, 300.0),
                "mc_sigma_dark": (None, 2.0),
                # issue 17's model-agreement tolerances (not in the brief's table)
                "model_cg_dev": (None, 3.0), "model_settling_dev": (None, 10.0)}


def test_every_brief_row_kept():
    sp = spec.load("pixel")
    briefs = {r.name.split(":")[0]: r.brief for r in sp.rows}
    for name, fig in BRIEF.items():
        assert briefs.get(name) == fig, name


def test_limits_equal_brief_or_revised_with_reason():
    sp = spec.load("pixel")
    for r in sp.rows:
        lo, hi = BRIEF_LIMITS[r.key]
        if (r.min, r.max) != (lo, hi):
            assert r.status == "revised" and len(r.reason) > 40, r.key
        else:
            assert r.status in ("confirmed", "revised")


def test_check_logic():
    sp = spec.load("pixel")
    assert sp["cg_sg"].passes(25) and not sp["cg_sg"].passes(19.9)
    assert sp["settling"].margin(150) > 0 > sp["settling"].margin(301)
    assert not sp["cg_sg"].passes(float("nan"))
