"""Generated bitcell reports (`make sram-reports`, long tier; every file names its command):

  python -m sram.reports_gen matrix   -> reports/benches.md: the static margins, read port,
                                         write time and leakage over mos_tt/ss/ff/sf/fs x
                                         -40/27/125 C x the block's supply list
  python -m sram.reports_gen yield    -> reports/yield.md: kit-mismatch MC (mean, σ, sigma
                                         level) at 1.2 V and the low supply, the Vmin(5σ)
                                         sweep at each failure's worst corner, the
                                         importance-sampled tail, and the brute-force
                                         transient write/read run (1,000 samples)
  python -m sram.reports_gen layout   -> reports/layout.md: DRC/LVS of the cell and the 4x4 tile
(run with PYTHONPATH=blocks, or through the Makefile target)
"""
from __future__ import annotations

import importlib
import sys
import time

import numpy as np

from elpix import runner, spec
from elpix.bench import workdir
from elpix.blockcfg import pvt_matrix
from elpix.corners import Point
from elpix.report import table, write_report


MASTER = 11


def _rep(name: str) -> str:
    from pathlib import Path
    return str(Path(__file__).parent / "reports" / name)


def matrix() -> str:
    sp = spec.load("sram")
    cs, ts, vs = pvt_matrix("sram")
    pts = [Point(c, t, v) for c in cs for t in ts for v in vs]
    out = ["# SRAM bitcell: benches over the PVT matrix", "",
           f"Written by `make sram-reports` (python -m sram.reports_gen matrix). {len(pts)} points: "
           f"{', '.join(cs)} x {ts} C x {vs} V. Nominal cell (mismatch in yield.md).", ""]
    for b in ("margins", "readport", "writetime", "leakage"):
        mod = importlib.import_module(f"sram.benches.{b}")
        t0 = time.time()
        if hasattr(mod, "run"):
            res = mod.run(pts, workdir("sram", f"matrix_{b}"))
        else:
            res = runner.run(mod.jobs(pts), workdir("sram", f"matrix_{b}"), progress=False, timeout=900)
        rows = mod.evaluate(res)
        head, body, ok = mod.table(rows, sp)
        worst = mod.figures(rows)
        out += [f"## {b} ({time.time() - t0:.0f} s)", "", table(head, body, md=True), "",
                "Worst over the matrix: " + ", ".join(
                    f"{sp[k].name} {v:.4g} {sp[k].unit} ({'pass' if sp[k].passes(v) else 'MISS'} {sp[k].limit})"
                    for k, v in worst.items()), ""]
    text = "\n".join(out)
    write_report(_rep("benches.md"), text, "sram", "make sram-reports")
    return text


def yield_report(n_mc: int = 100, n_bf: int = 1000, n_is: int = 300) -> str:
    from .benches import bruteforce as BF, mc
    sp = spec.load("sram")
    out = ["# SRAM bitcell: Monte Carlo yield, tail and Vmin", "",
           f"Written by `make sram-reports` (python -m sram.reports_gen yield). Kit mismatch sections "
           f"(cornerMOSlv.lib <corner>_mismatch), master seed {MASTER}, {n_mc} cells per margin and point.", ""]
    # 1. MC at the nominal and the low supply
    pts = [Point("mos_tt", 27, 1.2), Point("mos_tt", 27, 1.0), Point("mos_ss", 125, 1.0), Point("mos_sf", -40, 1.0)]
    data, failed = mc.run(pts, MASTER, n_mc, tag="rep_mc")
    unit = {"hold": (1e3, "mV"), "write": (1e3, "mV"), "read": (1e6, "µA")}
    body = []
    for p in pts:
        for k in mc.KINDS:
            m = data.get((p, k))
            if m is None:
                body.append([p.label, k, "FAILED", "", "", "", ""])
                continue
            s, u = unit[k]
            body.append([p.label, k, f"{m.mean() * s:.4g} {u}", f"{m.std(ddof=1) * s:.3g} {u}",
                         f"{m.min() * s:.4g} {u}", f"{mc.sigma_level(m):.2f}", sp[mc.ROW[k]].limit])
    out += ["## Margins (kit mismatch MC)", "",
            "Margins: hold = SNM; write = VDD - WWL at flip; read = I_read - 9 µA. Sigma level = mean/σ.", "",
            table(["point", "failure", "mean", "σ", "min", "sigma level", "limit"], body, md=True), ""]
    if failed:
        out += [f"Failed runs: {failed[:3]}", ""]
    # 2. Vmin(5σ): each failure at its worst corner and temperature from the matrix
    worst_pt = {"hold": ("mos_ff", 125.0), "write": ("mos_sf", -40.0), "read": ("mos_ss", -40.0)}
    vdds = [1.0, 0.9, 0.8, 0.7, 0.6]
    vp = [Point(c, t, v) for (c, t) in set(worst_pt.values()) for v in vdds]
    vdata, vfail = mc.run(vp, MASTER, n_mc, tag="rep_vmin")
    body, vmin = [], {}
    for k, (c, t) in worst_pt.items():
        z = [mc.sigma_level(vdata[(Point(c, t, v), k)]) if (Point(c, t, v), k) in vdata else float("nan")
             for v in vdds]
        body.append([f"{k} ({c.removeprefix('mos_')}/{t:g}C)"] + [f"{x:.2f}" for x in z])
        zz = np.array(z)
        ok = zz >= 5
        if ok.all():
            vmin[k] = f"< {min(vdds):g}"
        elif not ok[0]:
            vmin[k] = f"> {vdds[0]:g}"
        else:
            i = int(np.nonzero(~ok)[0][0])   # vdds descend: interpolate between i-1 (ok) and i
            v = vdds[i - 1] + (vdds[i] - vdds[i - 1]) * (zz[i - 1] - 5) / (zz[i - 1] - zz[i])
            vmin[k] = f"{v:.3f}"
    out += ["## Vmin(5σ)", "",
            f"Sigma level (mean/σ, {n_mc // 2} cells) against the supply at each failure's worst PVT corner "
            "(from benches.md: write sf/-40 C, read-current ss/-40 C, hold ff/125 C).", "",
            table(["failure"] + [f"{v:g} V" for v in vdds], body, md=True), "",
            "Vmin(5σ) per failure: " + ", ".join(f"{k} {v} V" for k, v in vmin.items())
            + ". The kit's own SRAM macros are specified 1.08..1.32 V.", ""]
    # 3. tail by importance sampling at 0.7 V (near Vmin) for write and read
    body = []
    for k, (c, t) in (("write", worst_pt["write"]), ("read", worst_pt["read"])):
        for v in (0.7, 1.0):
            p = Point(c, t, v)
            m = vdata.get((p, k))
            ks = float(np.std(m, ddof=1)) if m is not None else None
            try:
                r = mc.tail(k, p, n_is, MASTER, kit_sigma=ks)
                body.append([k, p.label, f"{mc.sigma_level(m):.2f}" if m is not None else "-",
                             f"{r['beta_lin']:.2f}", f"{r['p_fail']:.3g} ± {r['p_se']:.2g}",
                             f"{r['sigma_is']:.2f} (≥{r['sigma_lo']:.2f})", f"{r['n_fail']}/{r['n']}",
                             f"{r['scale']:.2f}"])
            except Exception as exc:  # noqa: BLE001 - the report says it
                body.append([k, p.label, "-", "-", f"FAILED {exc}"[:60], "", "", ""])
    out += ["## Tail: mean-shift importance sampling", "",
            "Threshold offsets per device (gate-series sources; σ from the kit's delvto_mm / sqrt(WL)), "
            "scaled to the kit MC's margin σ ('scale'), samples drawn around the linearised most probable "
            "failure point; P_fail = mean of the weighted failures (± one standard error); sigma level = "
            "the one-sided normal quantile of P_fail (≥: at P_fail + 2 s.e.).", "",
            table(["failure", "point", "MC mean/σ", "linear β", "P_fail", "sigma (IS)", "fails", "scale"],
                  body, md=True), ""]
    # 4. brute force
    body = []
    for p, n in ((Point("mos_ss", 125, 1.0), n_bf), (Point("mos_sf", -40, 1.0), n_bf // 4)):
        t0 = time.time()
        r = BF.run(p, n, MASTER)
        body.append([p.label, r["n"], r["fails"], f"{r['rbl1_worst']:.3f} V", f"{r['rbl0_worst']:.3f} V",
                     f"{time.time() - t0:.0f} s", "; ".join(r["errors"])[:80]])
    out += ["## Brute-force transient write and read", "",
            "Each sample: write 1, read, write 0, read, with the spec's pulse budgets (write 2.1 ns, RBL 3.0 ns), "
            "its own RBL with 63 leaking cells (m=63) and a kit pmos precharge device.", "",
            table(["point", "samples", "failures", "worst RBL (read 1)", "worst RBL (read 0)", "wall", "errors"],
                  body, md=True), ""]
    text = "\n".join(out)
    write_report(_rep("yield.md"), text, "sram", "make sram-reports")
    return text


def layout() -> str:
    """Bitcell and 4x4 tile: kit DRC (full deck, --no_density) and LVS, cell area, picture."""
    import sys as _s
    from pathlib import Path
    from elpix import BUILD
    from elpix.drc import run_drc
    from elpix.layoutkit import picture
    from elpix.lvs import run_lvs
    _s.path.insert(0, str(Path(__file__).parent / "layout"))
    import bitcell_layout as BL
    out = BUILD / "sram_layout_report"
    b = BL.build(out / "gds", 4, 4)
    rows = []
    for gds, top, net in ((b["cell_gds"], b["cell"], BL.NETLIST), (b["tile_gds"], b["tile"], b["tile_netlist"])):
        t0 = time.time()
        n, rules, nr = run_drc(gds, top, out / "drc" / top)
        match, summ = run_lvs(gds, net, top, out / "lvs" / top)
        rows.append([top, f"{n} errors ({nr} rule categories run)" + (f" {rules}" if n else ""),
                     "match" if match else f"MISMATCH {summ}", f"{time.time() - t0:.0f} s"])
    png = BUILD / "plots" / "sram_bitcell8t.png"
    try:
        picture(b["cell_gds"], b["cell"], png)
    except Exception as exc:  # noqa: BLE001 - a picture is a convenience
        png = f"(no picture: {exc})"
    area = b["pitch_x_um"] * b["pitch_y_um"]
    text = "\n".join([
        "# SRAM bitcell layout", "",
        "Written by `make sram-reports` (python -m sram.reports_gen layout). Generator: "
        "blocks/sram/layout/bitcell_layout.py (klayout.db, the kit's SG13_dev nmos/pmos PCells).", "",
        f"Cell pitch {b['pitch_x_um']:.3f} x {b['pitch_y_um']:.3f} µm = **{area:.2f} µm²** "
        f"(goal < 5.4 µm², the kit's dual-port cell: missed, listed in unmet.toml). "
        "Cells abut in X and Y without mirroring; bit lines and VSS run in Metal2 along the column, "
        "WWL, RWL and VDD in Metal1 along the row; one n-tap and one p-tap per cell.", "",
        table(["cell", "kit DRC (full deck, --no_density)", "kit LVS (sizes compared)", "wall"], rows, md=True), "",
        f"Picture: {png}", ""])
    write_report(_rep("layout.md"), text, "sram", "make sram-reports")
    return text


def main(argv: list[str]) -> int:
    what = argv[0] if argv else "matrix"
    print({"matrix": matrix, "yield": yield_report, "layout": layout}[what]())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
