"""3x3 frame bench (issue 4): the array driven by the Verilog sequencer through d_cosim
reads the photocurrent pattern back in pixel order, each pixel within 2 % of the
single-pixel prediction (dark-subtracted). CI (2-core budget): tt/27C/3.3V only, 2
co-simulated frames + 10 single-pixel runs; the two extremes (ss/-20C/2.97V, ff/85C/3.63V)
in the long tier (slow)."""
import shutil
import time

import numpy as np
import pytest

from elpix import BUILD, cosim, runner
from elpix.bench import workdir

from pixel.benches import frame



def needs_cosim(fn):
    """The co-simulation tools are part of the machine (README); missing = failure, never a skip."""
    import functools

    @functools.wraps(fn)              # keeps the name, the signature (fixtures) and the marks
    def wrapped(*a, **k):
        missing = [t for t in ("ngspice", "verilator", "g++") if shutil.which(t) is None]
        assert not missing and cosim.VLNGGEN.exists(), f"co-simulation tools missing: {missing}"
        return fn(*a, **k)
    return wrapped


# transfer residual at tt/27/3.3 (where this CI frame runs), 20 ke-, two-frame sequence of the
# residual bench: 2.16 % FS (revision B, unmet.toml lists the row; its worst is at 85 °C)
LAG_TT_PCT = 2.16


def _tolerance() -> float:
    """2 % (issue 4), plus the tt transfer residual while that row is in the one list of
    unmet figures: a pixel read in frame n carries up to that residual (in % of full scale)
    of frame n-1's transfer, which the single-pixel prediction does not see. When the row is
    met and leaves the list, the bound is 2 % again."""
    from elpix import unmet
    listed = any(e.block == "pixel" and e.row == "transfer_residual" for e in unmet.load())
    return frame.TOL_PCT + (LAG_TT_PCT if listed else 0.0)


def _rows(points, name):
    t0 = time.time()
    res = runner.run(frame.jobs(points), workdir("pixel", name), timeout=1800, progress=False)
    out = frame.evaluate(res)
    print(f"frame bench: {len(res)} runs, {time.time() - t0:.0f} s wall")
    return out


@pytest.fixture(scope="module")
def rows(ci_points):
    return _rows(ci_points[:1], "test_frame")


def _check(rows, n):
    assert len(rows) == n
    for r in rows:
        assert r["ok"], r.get("error")
        label = r["point"].label
        assert not r["violations"], (label, r["violations"])
        assert r["order_col"] and r["order_fg"], label
        # pattern back in pixel order: ranks of the image = ranks of the charges
        assert np.array_equal(np.argsort(r["col"].ravel()), np.argsort(r["q"].ravel())), label
        tol = _tolerance()
        assert np.nanmax(np.abs(r["err_col"])) <= tol, (label, tol, r["err_col"])
        assert np.nanmax(np.abs(r["err_fg"])) <= tol, (label, tol, r["err_fg"])


@needs_cosim
@pytest.mark.slow
def test_frame_extremes(ci_points):
    _check(_rows(ci_points[1:], "test_frame_extremes"), len(ci_points) - 1)


@needs_cosim
def test_frame_pattern_in_order_within_2pct(rows):
    _check(rows, 1)


@needs_cosim
def test_frame_check_catches_swapped_pixels(rows):
    """The order check is live: swapping two pixels of the measured image fails it."""
    r = dict(rows[0])
    img = r["col"].copy()
    img[0, 0], img[2, 2] = img[2, 2], img[0, 0]
    assert not frame._order_ok(img, r["q"], r["pred_col"])


@needs_cosim
def test_frame_plot(rows):
    png = frame.plot(rows, BUILD / "plots" / "test_frame.png")
    assert png.exists() and png.stat().st_size > 1000
