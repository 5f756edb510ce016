"""Bad input gives one clear line and exit code 2, before anything runs."""
import os
import subprocess
import sys

import pytest


def elpix(args, env=None):
    e = dict(os.environ)
    if env:
        e.update(env)
    e = {k: v for k, v in e.items() if v is not None}
    p = subprocess.run([sys.executable, "-m", "elpix.cli", *args], capture_output=True, text=True, env=e,
                       timeout=120)
    return p.returncode, p.stdout, p.stderr


@pytest.mark.parametrize("args,needle", [
    (["sim", "gain", "--corner", "mos_xx"], "unknown corner"),
    (["sim", "gain", "--temp", "-20,abc"], "bad temperature"),
    (["sim", "gain", "--temp", "300"], "bad temperature"),
    (["sim", "gain", "--vdd", "9"], "bad supply"),
    (["sim", "nosuchbench"], "unknown bench"),
    (["mc", "--runs", "1"], "--runs"),
])
def test_bad_input_exit2(args, needle):
    rc, out, err = elpix(args)
    assert rc == 2, (rc, out, err)
    lines = [ln for ln in err.strip().splitlines() if ln.startswith("elpix")]
    assert len(lines) == 1 and needle in lines[0], err


def test_missing_pdk_root():
    e = dict(os.environ)
    e.pop("PDK_ROOT", None)
    p = subprocess.run([sys.executable, "-m", "elpix.cli", "sim", "gain"], capture_output=True, text=True,
                       env=e, timeout=60)
    assert p.returncode == 2 and "PDK_ROOT is not set" in p.stderr


def test_wrong_pdk_root(tmp_path):
    rc, _, err = elpix(["size"], env={"PDK_ROOT": str(tmp_path)})
    assert rc == 2 and "kit not found" in err


def test_missing_ngspice():
    rc, _, err = elpix(["sim", "gain"], env={"PATH": "/nonexistent"})
    assert rc == 2 and "tool not found on PATH: ngspice" in err


def test_negative_temperature_list_is_accepted_by_the_parser():
    # '--temp -20,27' must reach our validator (argparse would take '-20,27' for an option)
    rc, _, err = elpix(["sim", "gain", "--temp", "-20,27", "--corner", "bogus"])
    assert rc == 2 and "unknown corner" in err


# issue 14: array sizes, Monte Carlo runs, unknown block, missing extraction tools
@pytest.mark.parametrize("args,needle", [
    (["layout", "--array", "0x3"], "1..64"),
    (["layout", "--array", "3x65"], "1..64"),
    (["layout", "--array=-1x3"], "1..64"),
    (["layout", "--array", "3by3"], "--array wants RxC"),
    (["mc", "--runs", "0"], "--runs"),
    (["mc", "--runs", "-5"], "--runs"),
    (["check", "--runs", "0"], "--runs"),
    (["signoff", "--runs", "-1"], "--runs"),
    (["check", "--block", "nosuchblock"], "unknown block"),
    (["signoff", "--block", "nosuchblock"], "unknown block"),
    (["layout", "--block", "nosuchblock"], "unknown block"),
])
def test_bad_input_exit2_issue14(args, needle):
    rc, out, err = elpix(args)
    assert rc == 2, (rc, out, err)
    lines = [ln for ln in err.strip().splitlines() if ln.startswith("elpix")]
    assert len(lines) == 1 and needle in lines[0], err


def test_missing_kpex():
    rc, _, err = elpix(["signoff"], env={"ELPIX_KPEX": "/nonexistent/kpex"})
    assert rc == 2 and "kpex not found" in err and len(err.strip().splitlines()) == 1, err


def test_missing_magic():
    import shutil
    kpex = str(__import__("elpix.pex", fromlist=["kpex_exe"]).PEX_VENV / "bin" / "kpex")
    path = ":".join(p for p in os.environ.get("PATH", "").split(":")
                    if not (shutil.which("magic", path=p) if p else False))
    rc, _, err = elpix(["signoff"], env={"PATH": path, "ELPIX_KPEX": kpex})
    assert rc == 2 and "tool not found on PATH: magic" in err, err
