"""Hand analysis prints every row with its derivation and agrees with the bench on CG
within 25 %; the fixed-seed Monte Carlo repeats to the last digit."""
import subprocess
import sys

from elpix import runner, spec
from elpix.bench import workdir
from elpix.corners import TYPICAL
from elpix.kit import find_kit
from elpix.montecarlo import seed

from pixel import size
from pixel.benches import gain, mc


def test_size_rows_and_derivations():
    lines, x = size.analyse(find_kit())
    keys = {ln.key for ln in lines if ln.key}
    for k in ("cg_sg", "fwc", "read_noise", "settling", "hold_droop", "mc_sigma_dark", "pitch",
              "transfer_residual"):
        assert k in keys, k
    for ln in lines:
        assert ln.how and ln.value == ln.value, ln.name
    p = subprocess.run([sys.executable, "-m", "elpix.cli", "size"], capture_output=True, text=True, timeout=120)
    assert p.returncode in (0, 1) and "Conversion gain at SG" in p.stdout


def test_hand_cg_within_25pct_of_bench():
    lines, x = size.analyse(find_kit())
    rows = gain.evaluate(runner.run(gain.jobs([TYPICAL], packets=(0, 5000, 15000)),
                                    workdir("pixel", "test_size_cg"), progress=False))
    sim = rows[0]["cg_sg"]
    hand = x["cg"] * 1e6
    assert abs(hand - sim) / sim < 0.25, (hand, sim)


def test_mc_fixed_seed_repeats():
    seeds = [seed(11, k) for k in range(3)]
    a = mc.evaluate(runner.run(mc.jobs(TYPICAL, seeds), workdir("pixel", "test_mc_a"), progress=False))
    b = mc.evaluate(runner.run(mc.jobs(TYPICAL, seeds), workdir("pixel", "test_mc_b"), progress=False))
    assert not a["failed"] and len(a["dark_col"]) == 3
    assert list(a["dark_col"]) == list(b["dark_col"])       # identical to the last digit
    assert len(set(a["dark_col"])) == 3                      # and the draws do differ
