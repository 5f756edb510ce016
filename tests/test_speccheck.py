"""The spec check (benches issue): every row of blocks/pixel/spec.toml measured by its bench
at tt/27/3.3, ss/-20/2.97, ff/85/3.63 and ss/85/2.97, plus a 20-run fixed-seed Monte Carlo, held
against its limit (noise in its short form, 40 frames).

KNOWN_MISSES are rows the current design does not meet. They are not waived: the check
still prints NO and exits 1 on them, the issue stays open, and this test fails if any
OTHER row misses or if a known miss starts to pass (then the list must shrink)."""
from elpix import spec
from elpix.speccheck import check

KNOWN_MISSES = {
    "Read noise": "up to 11.1 e- rms (transient, 40 frames) for <= 10 e- rms",
    "Hold droop, 10 ms at 85 °C": "6.5-6.8 mV for <= 5 mV: SN junction leakage at 85 °C",
    "Transfer residual": "0.75 % at ss/85/2.97 for <= 0.5 %: photodiode lag at 85 °C",
}


def verdicts(text: str) -> dict[str, str]:
    out = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 7 and cells[-1] in ("yes", "NO", "info"):
            out[cells[0]] = cells[-1]
    return out


def test_every_spec_row_measured_and_held_against_its_limit():
    ok, text = check("pixel", runs=20, master=11)
    v = verdicts(text)
    sp = spec.load("pixel")
    for r in sp.rows:
        assert r.name in v, f"row '{r.name}' has no measured figure"
    for name, verdict in v.items():
        if name in KNOWN_MISSES:
            assert verdict == "NO", f"'{name}' passes now: remove it from KNOWN_MISSES\n{text}"
        elif verdict != "info":
            assert verdict == "yes", f"'{name}' misses its limit\n{text}"
    assert ok is (not KNOWN_MISSES), text
