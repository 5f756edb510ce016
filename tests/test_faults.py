"""Planted faults (issue 14, `make faults`): each of the pixel's seven faults, made by
blocks/pixel/faults.py from the clean generated design into build/, must fail its check
while the clean design passes the same check in the same run."""
import json

import pytest

from elpix import BUILD
from elpix.faults import load_faults, run

NAMES = [f.name for f in load_faults("pixel")]


@pytest.fixture(scope="module")
def faults():
    ok, text = run("pixel")
    res = json.loads((BUILD / "results" / "pixel_faults.json").read_text())
    return ok, text, res


def test_seven_faults_defined():
    assert len(NAMES) == 7


@pytest.mark.parametrize("name", NAMES)
def test_fault_caught(faults, name):
    ok, text, res = faults
    f = res["faults"][name]
    assert f["clean"]["passes"], f"clean design fails the check of {name}: {f['clean']['detail']}\n{text}"
    assert not f["fault"]["passes"], f"{name} not caught: {f['fault']['detail']} ({f['note']})\n{text}"
    for w in f["words"]:                        # e.g. the device and the parameter LVS must name
        assert w.lower() in f["fault"]["detail"].lower(), f"{name}: report lacks '{w}'\n{text}"
    assert f["caught"]


def test_make_faults_verdict(faults):
    ok, text, res = faults
    every = all(not f["fault"]["passes"] and f["clean"]["passes"] for f in res["faults"].values())
    assert ok is res["caught_all"]
    assert not ok or every
