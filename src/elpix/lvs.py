"""LVS with the kit's KLayout deck (run_lvs.py --run_mode=deep).

run_lvs(gds, netlist, topcell, run_dir) -> (match, summary)

run_lvs.py exits 0 even when the netlists do not match, so the verdict is read from the
cross-reference stored in the .lvsdb (every circuit, device, pin and net pair must be
"Match") and from the comparer's own log line; either one failing is a mismatch. The kit
compares device W and L (W as w*m) and runs in strict port mode (top-level pins must match).

Silicide-blocked photodiode (lvs_view): the kit deck recognises a dantenna as Recog.diode AND
Activ minus SalBlock (diode_derivations.lvs: antenna_d_exc joins salblock_drw), i.e. it has no
silicide-blocked diode device; a photodiode drawn with SalBlock over its junction would be
extracted at the size of its unblocked contact notch only. LVS therefore reads an LVS view of
the GDS in which SalBlock is removed inside Recog.diode (nothing else changes): the junction
(Activ inside Recog.diode) is then extracted and compared, area and perimeter, with the
netlist's dantenna. Silicide does not change the junction's area or perimeter. The kit DRC
and our layout check read the real GDS (SalBlock present, rules Sal.a-e).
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


SALBLOCK = (28, 0)
RECOG_DIODE = (99, 31)


def lvs_view(gds: Path, out: Path) -> tuple[Path, int]:
    """Copy of `gds` with SalBlock removed inside Recog.diode in every cell (see the module
    docstring); returns (path, number of cells changed)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    sal, rec = ly.layer(*SALBLOCK), ly.layer(*RECOG_DIODE)
    n = 0
    for c in ly.each_cell():
        r_rec = db.Region(c.begin_shapes_rec(rec))
        if r_rec.is_empty() or c.shapes(sal).is_empty():
            continue
        r_sal = db.Region(c.shapes(sal))
        c.shapes(sal).clear()
        c.shapes(sal).insert(r_sal - r_rec)
        n += 1
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, n


def run_lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path,
            timeout: float = 1800) -> tuple[bool, str]:
    """Kit LVS (deep mode) of `topcell` in `gds` against `netlist`; (match, summary).
    The layout read is lvs_view(gds) (SalBlock lifted inside Recog.diode)."""
    kit = find_kit()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # stale results and logs of an earlier run in this folder must not be read as this verdict
    for old in (list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*_extracted.cir"))
                + list(run_dir.glob("*.log"))):
        old.unlink()
    gds, _ = lvs_view(gds, run_dir / (Path(gds).stem + "_lvsview.gds"))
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
