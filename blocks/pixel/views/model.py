"""The pixel's Verilog-A behavioural model (pixel_model.va) against the transistor-level
pixel, on the block's own benches (gain, settling, partial): the model is swapped in with
elpix.bench.use_netlist (a wrapper subckt with the pixel's pins and the internal nodes FG,
SN, PD the benches probe and inject into), so the decks, stimulus and measurements are the
benches' own and no bench was changed.

Cards (pixel_model_params.toml): one per PVT point of the comparison (tt and the two
extremes), extracted from the schematic's bench figures at that point (`elpix views --fit`):
each free parameter is tied to the figure it dominates (PAIRS: FG capacitance <- CG at SG,
SF slope <- column/SG gain ratio, SF threshold <- column reset level, photodiode capacitance
(it sets the fat zero C_PD·(vtxx - vtxr) moved into the storage every frame) <- dark CDS
level, RST overlap <- reset-release step, SF strength <- SHR-to-SHS settling) and all
move together by Broyden steps (vamodel.fit_secant). The comparison then checks the figures that were not fitted
directly (CG at the column, the bench's worst settling time over all charges, the dark
column level, partial readout) and re-checks the fitted ones against today's netlist: a
schematic change shows up as a deviation until the cards are refitted.
"""
from __future__ import annotations

import math
import time
from pathlib import Path

import numpy as np

from elpix import BUILD, runner
from elpix.bench import use_netlist
from elpix.corners import FAST_HOT_HIGH, SLOW_COLD_LOW, TYPICAL
from elpix.views import vamodel

from ..benches import frame, gain, partial, settling

HERE = Path(__file__).resolve().parent
VA = HERE / "pixel_model.va"
PARAMS = HERE / "pixel_model_params.toml"
PINS = ["VDD", "VSS", "VRST", "AB", "TX", "TX2", "RST", "ROW", "COL"]
POINTS = [TYPICAL, SLOW_COLD_LOW, FAST_HOT_HIGH]
TOL = {"cg_sg": 3.0, "cg_col": 3.0, "settling": 10.0}    # % (issue 17)
FIT_PACKETS = (0, 15000)     # e-: the fit's gain runs (the comparison uses the bench's own)
FIT_CHARGES = (20000,)       # e- in the settling bench's row A during the fit (full scale; row B is dark)

# parameter <- the figure it dominates (space, first slope guess, bounds); see vamodel.fit_secant
PAIRS = [("cfg", "cg_sg", "log", -0.8, (0.5e-15, 30e-15)),
         ("n_sf", "sf_ratio", "log", -1.0, (1.0, 2.0)),
         ("vt_sf", "col_shr", "lin", -0.85, (-0.5, 2.0)),
         ("c_pd", "dark_fg", "log", 0.8, (2e-15, 200e-15)),   # the fat zero C_PD·(vtxx - vtxr)
         ("c_rst", "step_release", "log", 0.7, (0.005e-15, 5e-15)),
         ("k_sf", "t_signal", "log", -0.5, (5e-6, 5e-3))]


def card_name(p) -> str:
    return p.tag


def cards() -> dict[str, dict[str, float]]:
    return vamodel.load_cards(PARAMS) if PARAMS.exists() else {}


def cards_meta() -> dict:
    import tomllib
    return tomllib.loads(PARAMS.read_text()).get("meta", {}) if PARAMS.exists() else {}


def model_netlist(p, params: dict[str, float] | None = None, tag: str = "") -> Path:
    """Wrapper subckt `pixel` holding the model with the card of point p (or `params`)."""
    if params is None:
        cs = cards()
        if card_name(p) not in cs:
            raise KeyError(f"no model card for {p.label} in {PARAMS.name}: run `elpix views --fit`")
        params = cs[card_name(p)]
    return vamodel.wrapper("pixel", PINS, VA, params,
                           BUILD / "views" / "model" / f"pixel_model_{p.tag}{tag}.spice")


# ------------------------------------------------------------------ figures from the benches
def settle_figs(row: dict) -> dict:
    """Settling figures of one bench row: the bench's worst time, its SHR-to-SHS time and the
    reset-release step of the dark row B (column at B's SHR minus at B's RST opening)."""
    d = {"settling": row["settling"], "t_signal": row.get("t_signal", row.get("t_shr_shs"))}
    per = row.get("per_q", {})
    if per:
        v = per.get(20000, per[max(per)])          # full scale (or the largest charge run)
        t = v["t"]
        dark = per[min(per)]
        d["step_release"] = float(np.interp(dark["t"]["shr1"], dark["time"], dark["col"]) -
                                  np.interp(dark["t"]["rst_off1"], dark["time"], dark["col"]))
        d["_wave"] = (v["time"] - t["row_on0"], v["col"])
    return d


def gain_figs(g: dict, rs) -> dict:
    d = {x: g[x] for x in ("cg_sg", "cg_col", "dark_fg", "dark_col")}
    d["sf_ratio"] = g["cg_col"] / g["cg_sg"]
    dark = min((r for r in rs if r.name.startswith("gain")), key=lambda r: r.job.meta["q"])
    d["col_shr"] = gain.sample(dark, "v(col)", dark.job.meta["t"]["shr"])
    return d


def _jobs(points, netlists, benches, packets=gain.PACKETS, charges=None):
    """Jobs of the named benches at each point with that point's netlist (None = schematic)."""
    out = []
    for p in points:
        use_netlist("pixel", netlists.get(p))
        try:
            if "gain" in benches:
                out += gain.jobs([p], packets=packets)
            if "settling" in benches:
                out += settling.jobs([p]) if charges is None else settling.jobs([p], charges=charges)
            if "partial" in benches:
                out += partial.jobs([p])
        finally:
            use_netlist("pixel", None)
    return out


def figures(points, view: str = "model", benches=("gain", "settling"), workdir: Path | None = None,
            params: dict | None = None, timeout: float = 900.0, progress: bool = False,
            packets=gain.PACKETS, charges=None) -> dict:
    """{point: {figure: value}} from the benches on the model (view 'model') or the schematic."""
    nets = {}
    if view == "model":
        nets = {p: model_netlist(p, params.get(p) if params else None) for p in points}
    jobs = _jobs(points, nets, benches, packets, charges)
    wd = workdir or BUILD / "views" / "run" / view
    t0 = time.time()
    res = runner.run(jobs, wd, timeout=timeout, progress=progress)
    wall = time.time() - t0
    out = {p: {} for p in points}
    kind = lambda r: r.job.name.split("_", 1)[0]           # noqa: E731
    if "gain" in benches:
        for row in gain.evaluate([r for r in res if kind(r) == "gain"]):
            d = out[row["point"]]
            if row["ok"]:
                d.update(gain_figs(row, [r for r in res if r.job.meta.get("point") == row["point"]
                                         and kind(r) == "gain"]))
            else:
                d["error"] = row["error"]
    if "settling" in benches:
        for row in settling.evaluate([r for r in res if kind(r) == "settle"]):
            d = out[row["point"]]
            if row["ok"]:
                d.update(settle_figs(row))
            else:
                d["error"] = row["error"]
    if "partial" in benches:
        for row in partial.evaluate([r for r in res if kind(r) in ("partial", "full")]):
            d = out[row["point"]]
            if row["ok"]:
                d.update({"partial_first_pct": row["first_share"], "partial_err_pct": row["error_pct"]})
            else:
                d["error"] = row["error"]
    for d in out.values():
        d["_wall"] = wall
    return out


# ------------------------------------------------------------------ fit
def _batch(requests: dict, tag: str) -> dict:
    """{point: params} -> {point: figures}: every model run of an iteration in one runner batch."""
    jobs = []
    for p, params in requests.items():
        use_netlist("pixel", model_netlist(p, params, tag=f"_{tag}"))
        try:
            jobs += gain.jobs([p], packets=FIT_PACKETS) + settling.jobs([p], charges=FIT_CHARGES)
        finally:
            use_netlist("pixel", None)
    # one wave: every run of the step at once (a step waits for its slowest run anyway)
    res = runner.run(jobs, BUILD / "views" / "fit" / tag, timeout=3600, progress=False,
                     parallel=max(len(jobs), 1))
    return {p: _figs([r for r in res if r.job.meta.get("point") == p]) for p in requests}


def _figs(rs) -> dict:
    """Fit figures of one point from its gain and settling runs."""
    g = gain.evaluate([r for r in rs if r.name.startswith("gain")])
    s = settling.evaluate([r for r in rs if r.name.startswith("settle")])
    if not g or not g[0]["ok"] or not s or not s[0]["ok"]:
        err = (g[0].get("error") if g and not g[0]["ok"] else None) or \
            (s[0].get("error") if s and not s[0]["ok"] else "missing run")
        return {"error": err}
    d = gain_figs(g[0], rs)
    d.update({k: v for k, v in settle_figs(s[0]).items() if not k.startswith("_")})
    return d


def _ref_cached(points) -> dict:
    """The schematic's fit figures, reused while the netlist, operating point, benches and
    drive are unchanged (key: their hash)."""
    import hashlib
    import json
    from elpix.report import inputs_hash
    h = hashlib.sha256(inputs_hash("pixel").encode())
    for f in (HERE.parent / "drive.py", HERE.parent / "benches" / "gain.py",
              HERE.parent / "benches" / "settling.py", HERE.parent / "benches" / "settling.cir.j2",
              HERE.parent / "benches" / "single.cir.j2", HERE.parent / "benches" / "harness.j2"):
        h.update(f.read_bytes())
    key = h.hexdigest()[:16]
    cache = BUILD / "views" / "fit" / "schematic_ref.json"
    if cache.exists():
        d = json.loads(cache.read_text())
        if d.get("key") == key and all(p.label in d["ref"] for p in points):
            return {p: d["ref"][p.label] for p in points}
    ref = {p: _figs(r) for p, r in _ref_runs(points).items()}
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "ref": {p.label: ref[p] for p in points}}))
    return ref


def _ref_runs(points) -> dict:
    jobs = gain.jobs(points, packets=FIT_PACKETS) + settling.jobs(points, charges=FIT_CHARGES)
    res = runner.run(jobs, BUILD / "views" / "fit" / "schematic", timeout=3600, progress=False,
                     parallel=max(len(jobs), 1))
    return {p: [r for r in res if r.job.meta.get("point") == p] for p in points}


def fit(points=POINTS, iters: int = 8, log=print) -> dict:
    """Extract one card per point from the schematic's figures there (paired secant
    iteration, all points in one batch per step); writes PARAMS."""
    _, _, defaults = vamodel.module_ports(VA)
    ref = _ref_cached(points)
    for p in points:
        if "error" in ref[p]:
            raise RuntimeError(f"schematic bench failed at {p.label}: {ref[p]['error']}")
        log(f"schematic at {p.label}: " + ", ".join(f"{k} {v:.4g}" for k, v in ref[p].items()))
    old = cards()
    x0 = {p: dict(defaults, **{k: v for k, v in old.get(card_name(p), {}).items() if k in defaults})
          for p in points}
    n = [0]

    def evaluate(req):
        n[0] += 1
        return _batch(req, f"s{n[0]}")
    evaluate.targets = ref

    def save(best, final=False):
        out = dict(old)
        for p in best:
            out[card_name(p)] = {k: best[p][0][k] for k in defaults}
        meta = {"fitted_to": "schematic", "benches": ["gain", "settling"],
                "points": [p.label for p in points], "free": [x[0] for x in PAIRS],
                "figures": [x[1] for x in PAIRS],
                "worst_paired_error": [f"{p.label}: {100 * best[p][1]:.2f} %" for p in best],
                "state": ("converged" if all(b[1] <= 0.005 for b in best.values()) else "not converged")
                + ("" if final else ", stopped early (best so far)")}
        vamodel.dump_cards(PARAMS, "Fitted cards of pixel_model.va, one per PVT point (card name = point tag).\n"
                           "Written by `elpix views --fit` (blocks/pixel/views/model.py); never edited by hand.",
                           meta, out)
        return out

    best = vamodel.fit_secant(evaluate, x0, PAIRS, iters=iters, log=log, on_step=save)
    out = save(best, final=True)
    for p in points:
        log(f"{p.label}: worst paired figure off by {100 * best[p][1]:.2f} %")
    return out


# ------------------------------------------------------------------ comparison
def compare(points=POINTS, benches=("gain", "settling", "partial")):
    """Model vs schematic at each point: one row per (point, figure) with the deviation."""
    ref = figures(points, "schematic", benches=benches)
    got = figures(points, "model", benches=benches)
    rows = []
    for p in points:
        for key in ("cg_sg", "cg_col", "settling", "dark_col", "partial_first_pct"):
            a, b = ref[p].get(key, math.nan), got[p].get(key, math.nan)
            dev = (b / a - 1) * 100 if a else math.nan
            tol = TOL.get(key)
            rows.append({"point": p, "key": key, "schematic": a, "model": b, "dev_pct": dev,
                         "tol_pct": tol, "ok": (abs(dev) <= tol) if tol else None,
                         "error": ref[p].get("error") or got[p].get("error")})
    return rows, ref, got


def waves_for_plot(ref: dict, got: dict) -> dict:
    """Column waveforms of the settling bench at tt, schematic and model (for the datasheet)."""
    out = {}
    for view, d in (("schematic", ref), ("model", got)):
        w = d.get(TYPICAL, {}).get("_wave")
        if w is not None:
            t, v = w
            m = t > -0.2e-6
            k = max(1, int(m.sum() // 600))
            out[view] = [list(map(float, t[m][::k])), list(map(float, v[m][::k]))]
    return out


def frame_speedup(point=TYPICAL) -> dict:
    """CPU time of the 3x3 frame bench (sequencer co-simulated, lit frame) on the
    transistor-level pixel and on the model: the same deck, one ngspice process each, timed
    by the kernel's child-process accounting (independent of other load on the machine)."""
    out = {}
    for view in ("schematic", "model"):
        use_netlist("pixel", model_netlist(point) if view == "model" else None)
        try:
            job = next(j for j in frame.jobs([point]) if j.meta.get("kind") == "lit")
        finally:
            use_netlist("pixel", None)
        wd = runner.prepare(BUILD / "views" / "frame" / view)
        out[view] = runner_cpu(job, wd)
    s, m = out["schematic"]["cpu_s"], out["model"]["cpu_s"]
    ok = out["schematic"]["ok"] and out["model"]["ok"]
    out["speedup"] = s / m if ok and m else math.nan
    out["point"] = point.label
    return out


def runner_cpu(job, wd: Path, timeout: float = 1800.0) -> dict:
    """Run one deck with `ngspice -b` in wd; CPU seconds (user + sys) of the child."""
    import os
    import resource
    import subprocess
    deck = wd / f"{job.name}.cir"
    raw = f"{job.name}.data.raw"
    deck.write_text(job.deck.replace("@RAW@", raw))
    (wd / raw).unlink(missing_ok=True)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=wd, capture_output=True, text=True,
                       timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2"))
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    ok = p.returncode == 0 and (wd / raw).exists() and not runner.FATAL.search(p.stdout + p.stderr)
    if ok:      # a transient that stopped early is a failure (runner.py rule)
        t = runner.read_raw(wd / raw).get("time")
        ok = t is not None and len(t) > 0 and t[-1] >= job.tstop * (1 - 1e-6)
    return {"ok": bool(ok), "cpu_s": cpu, "wall_s": time.time() - t0,
            "error": "" if ok else (p.stdout + p.stderr).strip()[-200:]}
