"""Which extractor to believe for lateral coupling: a 2D field solve of one test structure.

kpex 2.5D and Magic use the same capacitance coefficients from the kit (area, fringe,
sidewall k/(s + offset) per layer) yet disagree on wire-to-wire coupling. The structure that
shows it: two parallel Metal1 lines (0.16 um wide, 20 um long, `SPACE` apart, alone over the
substrate). Both extractors run on it (calibration GDS under build/), and the same cross-
section is solved with a finite-difference Laplace solver (numpy/scipy), using the kit's
process stack as kpex carries it (Metal1 height and thickness, dielectric k). Per unit length
the 2D solve is the reference; the line ends add a little that neither 2D figure has.

coupling(run_dir) -> {"kpex": F, "magic": F, "field": F, "space_um": .., "length_um": ..}
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np

from . import pex

SPACE = 0.25          # um: the FG-to-neighbour gaps a layout review found are 0.25-0.55 um
WIDTH, LENGTH = 0.16, 20.0


def _stack() -> dict:
    """Metal1 z, thickness and the ILD k from kpex's own technology file."""
    exe = pex.kpex_exe()
    files = list(exe.resolve().parent.parent.glob("lib/python3*/site-packages/klayout_pex_protobuf/ihp-sg13g2_tech.pb.json"))
    if not files:
        raise RuntimeError("kpex's ihp-sg13g2 technology file not found")
    d = json.loads(files[0].read_text())
    layers = {x["name"]: x for x in d["process_stack"]["layers"]}
    m1 = layers["Metal1"]["metal_layer"]
    return {"z": m1["z"], "t": m1["thickness"], "k": layers["ild0"]["simple_dielectric_layer"]["dielectric_k"]}


def field_solve(z: float, t: float, k: float, w: float = WIDTH, s: float = SPACE,
                h: float = 0.01, box: tuple[float, float] = (8.0, 6.0)) -> float:
    """Coupling per metre between two lines (width w, thickness t, bottom at z, gap s) over a
    grounded substrate, far walls grounded, uniform dielectric k; 5-point FD, charge by Gauss."""
    import scipy.sparse as sp
    import scipy.sparse.linalg as sl
    W, H = box
    nx, nz = int(round(W / h)) + 1, int(round(H / h)) + 1
    X, Z = np.meshgrid(np.arange(nx) * h - W / 2, np.arange(nz) * h, indexing="ij")
    e = 1e-9

    def line(x0):
        return (X >= x0 - e) & (X <= x0 + w + e) & (Z >= z - e) & (Z <= z + t + e)
    A, B = line(-s / 2 - w), line(s / 2)
    fixed = A | B | (Z <= e) | (Z >= H - e) | (np.abs(X) >= W / 2 - e)
    V = np.zeros((nx, nz))
    V[A] = 1.0
    free = ~fixed
    idx = -np.ones((nx, nz), int)
    idx[free] = np.arange(free.sum())
    I, J = np.nonzero(free)
    K = idx[I, J]
    n = len(K)
    rows, cols, vals, b = [K], [K], [np.full(n, -4.0)], np.zeros(n)
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        I2, J2 = I + di, J + dj
        f = free[I2, J2]
        rows.append(K[f]); cols.append(idx[I2[f], J2[f]]); vals.append(np.ones(f.sum()))
        np.subtract.at(b, K[~f], V[I2[~f], J2[~f]])
    M = sp.csc_matrix((np.concatenate(vals), (np.concatenate(rows), np.concatenate(cols))), shape=(n, n))
    V[free] = sl.spsolve(M, b)
    ii, jj = np.nonzero(B.any(1))[0], np.nonzero(B.any(0))[0]
    i0, i1, j0, j1 = ii[0] - 1, ii[-1] + 1, jj[0] - 1, jj[-1] + 1
    flux = ((V[i0, j0:j1 + 1] - V[i0 - 1, j0:j1 + 1]).sum() + (V[i1, j0:j1 + 1] - V[i1 + 1, j0:j1 + 1]).sum()
            + (V[i0:i1 + 1, j0] - V[i0:i1 + 1, j0 - 1]).sum() + (V[i0:i1 + 1, j1] - V[i0:i1 + 1, j1 + 1]).sum())
    return abs(8.854e-12 * k * flux)


def coupling(run_dir: Path) -> dict:
    import klayout.db as db
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cell = "capcal_m1m1"
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    w, L, s = int(WIDTH * 1000), int(LENGTH * 1000), int(SPACE * 1000)
    for y, name in ((0, "A"), (w + s, "B")):
        c.shapes(ly.layer(8, 0)).insert(db.Box(0, y, L, y + w))
        c.shapes(ly.layer(8, 25)).insert(db.Text(name, db.Trans(100, y + w // 2)))
    gds = run_dir / f"{cell}.gds"
    ly.write(str(gds))
    net = run_dir / f"{cell}.spice"
    net.write_text(f".subckt {cell} A B\n.ends\n")
    ex = pex.extract(gds, cell, net, "CC", run_dir / "kpex")
    k = pex.coupling(pex.caps(ex.spice.read_text().replace("\\", "")), "A").get("B", 0.0)
    m = pex.coupling(pex.caps(pex.magic_extract(gds, cell, run_dir / "magic").read_text()), "A").get("B", 0.0)
    st = _stack()
    f = float(field_solve(st["z"], st["t"], st["k"])) * LENGTH * 1e-6
    return {"kpex": k, "magic": m, "field": f, "space_um": SPACE, "length_um": LENGTH, **st}
