"""LVS with the kit's KLayout deck (run_lvs.py --run_mode=deep).

run_lvs(gds, netlist, topcell, run_dir) -> (match, summary)

run_lvs.py exits 0 even when the netlists do not match, so the verdict is read from the
cross-reference stored in the .lvsdb (every circuit, device, pin and net pair must be
"Match") and from the comparer's own log line; either one failing is a mismatch. The kit
compares device W and L (W as w*m) and runs in strict port mode (top-level pins must match).
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from .drc import crashed
from .kit import KitError, find_kit

_OK = "Match"


def _lvs_script() -> Path:
    return find_kit().klayout / "tech" / "lvs" / "run_lvs.py"


def read_lvsdb(path: Path) -> tuple[bool, list[str]]:
    """(all pairs match, problems) from a KLayout .lvsdb cross-reference."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    problems: list[str] = []
    n_circuits = 0

    def nm(o):
        return o.expanded_name() if o is not None and hasattr(o, "expanded_name") else (
            o.name if o is not None else "-")

    for cp in xref.each_circuit_pair():
        n_circuits += 1
        a, b = cp.first(), cp.second()
        st = str(cp.status())
        if st != _OK:
            problems.append(f"circuit {nm(a)} <-> {nm(b)}: {st}")
        for kind, it in (("device", xref.each_device_pair(cp)), ("pin", xref.each_pin_pair(cp)),
                         ("net", xref.each_net_pair(cp)),
                         ("subcircuit", xref.each_subcircuit_pair(cp))):
            for p in it:
                s = str(p.status())
                if s != _OK:
                    problems.append(f"{nm(a)}: {kind} {nm(p.first())} <-> {nm(p.second())}: {s}")
    if n_circuits == 0:
        problems.append("no circuits in the cross-reference (comparison did not run)")
    return not problems, problems


def run_lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path,
            timeout: float = 1800) -> tuple[bool, str]:
    """Kit LVS (deep mode) of `topcell` in `gds` against `netlist`; (match, summary)."""
    kit = find_kit()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*_extracted.cir")):
        old.unlink()
    cmd = ["/opt/eda/bin/python", str(_lvs_script()), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(netlist).resolve()}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    # as drc.py: a KLayout crash (signal 11) is not a verdict; run again, at most twice
    for attempt in range(3):
        p = subprocess.run(cmd, capture_output=True, text=True, env=kit.env(), timeout=timeout,
                           cwd=run_dir)
        (run_dir / "run_lvs.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
        if not crashed(p.stdout + p.stderr):
            break
        for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*_extracted.cir")):
            old.unlink()
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise KitError(f"LVS wrote no .lvsdb (rc={p.returncode}); see {run_dir / 'run_lvs.log'}")
    ok_db, problems = read_lvsdb(dbs[0])
    logs = "".join(f.read_text(errors="replace") for f in run_dir.glob("*.log"))
    ok_log = "Netlists match" in logs and "Netlists don't match" not in logs
    match = ok_db and ok_log
    if match:
        summary = f"{topcell}: netlists match ({dbs[0].name})"
    else:
        head = problems[:12] or ["comparer log reports a mismatch"]
        summary = f"{topcell}: MISMATCH ({len(problems)} items)\n  " + "\n  ".join(head)
    return match, summary
