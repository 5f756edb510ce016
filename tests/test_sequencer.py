"""Pixel sequencer (issue 4): Icarus self-checking testbench on the real RTL and on
deliberately broken variants (tests/cases/sequencer_mutants.json), and a d_cosim smoke
run of the Verilator build in ngspice. All generated files go under build/."""
from __future__ import annotations

import json
import shutil
import time
from pathlib import Path

import pytest

from elpix import cosim

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build"
CASES = json.loads((REPO / "tests" / "cases" / "sequencer_mutants.json").read_text())["mutants"]

needs_iverilog = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                    reason="iverilog/vvp not installed")


def _verdict(proc) -> tuple[bool, str]:
    out = proc.stdout + proc.stderr
    return proc.returncode == 0 and "FAIL" not in out and "PASS" in out, out


@needs_iverilog
def test_sequencer_passes():
    proc = cosim.run_tb(BUILD, "real")
    ok, out = _verdict(proc)
    assert ok, out
    assert "timing ns: txr 1000 txx 1000 exposure 1000 rst->SHR 800 clear 1000 tx2->SHS 800" in out


@needs_iverilog
@pytest.mark.parametrize("n_rows", [1, 2, 5])
def test_sequencer_other_sizes(n_rows):
    ok, out = _verdict(cosim.run_tb(BUILD, f"rows{n_rows}", params={"N_ROWS": n_rows}))
    assert ok, out
    assert f"PASS: 2 frames of {n_rows} rows" in out


@needs_iverilog
@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_checker_catches_broken_variant(case):
    src = cosim.SEQ_V
    if "find" in case:
        text = cosim.SEQ_V.read_text()
        assert text.count(case["find"]) == 1, f"mutant anchor not unique/found: {case['find']}"
        mdir = BUILD / "rtl" / "mutants" / case["name"]
        mdir.mkdir(parents=True, exist_ok=True)
        src = mdir / "sequencer.v"
        src.write_text(text.replace(case["find"], case["replace"]))
    proc = cosim.run_tb(BUILD, f"mutant_{case['name']}", source=src, params=case.get("params"))
    ok, out = _verdict(proc)
    assert not ok, f"checker missed broken variant {case['name']}:\n{out}"
    assert proc.returncode != 0, "a violation must give a non-zero exit"
    assert f"FAIL: {case['rule']} " in out, f"expected rule {case['rule']}:\n{out}"


needs_cosim = pytest.mark.skipif(
    any(shutil.which(t) is None for t in ("ngspice", "verilator", "g++")) or not cosim.VLNGGEN.exists(),
    reason="ngspice/verilator/vlnggen not installed")


@needs_cosim
def test_cosim_smoke():
    from elpix import runner
    t0 = time.time()
    so = cosim.build_sequencer_so(BUILD)          # cached by source hash (~12 s cold)
    t_build = time.time() - t0
    ins, outs = cosim.port_order(so)
    assert ins == cosim.INPUTS
    assert outs == cosim.output_names(3)
    tstop = 15e-6
    res = runner.run([runner.Job("seq_smoke", cosim.smoke_deck(so, tstop=tstop), tstop=tstop)],
                     BUILD / "cosim" / "smoke", timeout=120, progress=False)[0]
    assert res.ok, res.error
    bad, T = cosim.check_frame(res.data)
    assert not bad, bad
    # instants against the documented defaults (10 ns clock, +-1 clock + bridge delay)
    assert abs((T["txr_fall"] - T["txr_rise"]) - 1000) < 2
    assert abs((T["txx_rise"] - T["txr_fall"]) - 1000) < 2
    assert abs((T["shr0_rise"] - T["rst0_off"]) - 800) < 2
    assert abs((T["shs0_rise"] - T["clr0_off"]) - 800) < 2
    print(f"cosim: build {t_build:.1f} s, ngspice {res.seconds:.1f} s, frame end {T['row2_off']:.0f} ns")
