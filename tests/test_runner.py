"""The runner: parallel, time-out, and a failed analysis is a failure, never a pass."""
from elpix import runner
from elpix.runner import Job

OK = """* ok
R1 a 0 1k
V1 a 0 PWL(0 0 1u 1)
.control
tran 10n 1u
write @RAW@ v(a)
.endc
.end
"""

NOCONV = """* a transient that cannot complete: the step is forced below the minimum
V1 a 0 PWL(0 0 1n 1e6)
D1 a 0 dx
.model dx d is=1e-14
.options itl4=2 reltol=1e-12
.control
tran 1p 1u 0 1e-16
write @RAW@ v(a)
.endc
.end
"""

SLOW = """* slow: many points
R1 a 0 1k
C1 a 0 1p
V1 a 0 SIN(0 1 1e9)
.control
tran 1p 1m
write @RAW@ v(a)
.endc
.end
"""

NOWRITE = """* forgets to write
R1 a 0 1k
V1 a 0 1
.control
op
.endc
.end
"""


def test_runner_results(tmp_path):
    res = runner.run([Job("ok", OK, tstop=1e-6), Job("nowrite", NOWRITE), Job("slow", SLOW)],
                     tmp_path, timeout=5, progress=False)
    ok, nowrite, slow = res
    assert ok.ok and abs(ok["v(a)"][-1] - 1.0) < 1e-3
    assert not nowrite.ok and "raw" in nowrite.error
    assert not slow.ok and "timed out" in slow.error


def test_nonconvergence_is_failure(tmp_path):
    r = runner.run([Job("nc", NOCONV, tstop=1e-6)], tmp_path, timeout=60, progress=False)[0]
    assert not r.ok, "a transient that stopped early must not pass"


def test_early_stop_detected(tmp_path):
    deck = OK.replace("tran 10n 1u", "tran 10n 0.5u")
    r = runner.run([Job("short", deck, tstop=1e-6)], tmp_path, timeout=30, progress=False)[0]
    assert not r.ok and "stopped early" in r.error
