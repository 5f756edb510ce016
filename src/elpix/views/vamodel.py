"""Verilog-A behavioural models: OpenVAF compile to OSDI (under build/), a wrapper subckt
with the cell's pins so that the block's own benches simulate the model unchanged
(elpix.bench.use_netlist), parameter cards in TOML, and a paired-secant parameter
extraction (fit_secant: few simulations per step, all cards in one batch).

The wrapper loads the OSDI file itself (`pre_osdi` in a .control block of the included
file: ngspice gathers .control blocks from includes), so no bench deck changes.
"""
from __future__ import annotations

import hashlib
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from .. import BUILD
from ..kit import KitError, require_tool


def compile_va(va: Path, out_dir: Path | None = None) -> Path:
    """OpenVAF -> <out_dir>/<stem>_<hash>.osdi; rebuilt only when the source changes
    (the hash in the name keeps parallel runs from loading a half-written file)."""
    require_tool("openvaf")
    va = Path(va)
    out_dir = Path(out_dir or BUILD / "views" / "osdi")
    out_dir.mkdir(parents=True, exist_ok=True)
    h = hashlib.sha256(va.read_bytes()).hexdigest()[:12]
    out = out_dir / f"{va.stem}_{h}.osdi"
    if out.exists():
        return out
    tmp = out_dir / f"tmp_{h}"
    tmp.mkdir(exist_ok=True)
    shutil.copyfile(va, tmp / va.name)
    p = subprocess.run(["openvaf", va.name], cwd=tmp, capture_output=True, text=True, timeout=300)
    built = tmp / f"{va.stem}.osdi"
    if p.returncode != 0 or not built.exists():
        raise KitError(f"openvaf failed on {va.name}: {(p.stdout + p.stderr).strip()[-300:]}")
    built.replace(out)
    shutil.rmtree(tmp, ignore_errors=True)
    return out


def module_ports(va: Path) -> tuple[str, list[str], dict[str, float]]:
    """(module name, ports, parameter defaults) read from the Verilog-A source."""
    text = re.sub(r"//.*", "", Path(va).read_text())
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)", text)
    if not m:
        raise KitError(f"no module in {va}")
    ports = [p.strip() for p in m.group(2).split(",")]
    params = {k: float(v) for k, v in re.findall(
        r"parameter\s+real\s+(\w+)\s*=\s*([-+.\deE]+)", text)}
    return m.group(1), ports, params


def load_cards(path: Path) -> dict[str, dict[str, float]]:
    """Parameter cards: {card name: {param: value}} (TOML tables)."""
    d = tomllib.loads(Path(path).read_text())
    return {k: v for k, v in d.items() if isinstance(v, dict) and k != "meta"}


def dump_cards(path: Path, header: str, meta: dict, cards: dict[str, dict[str, float]]) -> None:
    lines = [f"# {ln}" if ln else "#" for ln in header.strip().splitlines()] + ["", "[meta]"]
    lines += [f"{k} = {_tv(v)}" for k, v in meta.items()]
    for name, ps in cards.items():
        lines += ["", f"[{name}]"] + [f"{k} = {v:.6g}" for k, v in ps.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def _tv(v) -> str:
    if isinstance(v, str):
        return '"' + v.replace('"', "'") + '"'
    if isinstance(v, (list, tuple)):
        return "[" + ", ".join(_tv(x) for x in v) + "]"
    return f"{v:.6g}" if isinstance(v, float) else str(v)


def wrapper(cell: str, pins: list[str], va: Path, params: dict[str, float], out: Path,
            osdi: Path | None = None) -> Path:
    """Subckt `cell` with `pins` holding one OSDI instance of the model; the model's ports
    beyond the pins are the cell's internal nodes (lower-case names, probe-able as
    x<inst>.<node> like the transistor-level netlist's)."""
    module, ports, _ = module_ports(va)
    if [p.lower() for p in ports[:len(pins)]] != [p.lower() for p in pins]:
        raise KitError(f"{va.name}: ports {ports[:len(pins)]} do not start with the pins {pins}")
    osdi = osdi or compile_va(va)
    internal = [p.lower() for p in ports[len(pins):]]
    card = " ".join(f"{k}={v:.6g}" for k, v in params.items())
    text = (f"* behavioural model of {cell} ({va.name}), written by elpix views\n"
            f".subckt {cell} {' '.join(pins)}\n"
            f"N1 {' '.join(pins)} {' '.join(internal)} {cell}_va_card\n"
            f".model {cell}_va_card {module} {card}\n"
            f".ends\n.control\npre_osdi {osdi}\n.endc\n")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def fit_secant(evaluate, x0s: dict, pairs: list[tuple], iters: int = 8, tol: float = 0.005,
               log=print) -> dict:
    """Parameter extraction by paired secant iteration: each free parameter is tied to the
    one figure it dominates, pairs = [(param, figure, space, slope0, (lo, hi))] where the
    target is the figure's reference value, space "log" (figure ~ param^slope) or "lin"
    (d figure / d param = slope), slope0 the first guess (then secant from the last two runs).
    All parameters of all cards move together; evaluate({card: params}) -> {card:
    figures}, targets in evaluate.targets[card]. One batch per iteration.
    Returns {card: (params, worst relative error)}."""
    import math

    cur = {c: dict(x) for c, x in x0s.items()}
    hist: dict = {c: [] for c in cur}
    best: dict = {}
    for it in range(iters):
        got = evaluate(cur)
        done = True
        for c, f in got.items():
            tgt = evaluate.targets[c]
            if "error" in f:
                log(f"  [{c}] iteration {it}: run failed ({f['error']}); stepping back")
                if best.get(c):
                    cur[c] = dict(best[c][0])
                done = False
                continue
            errs = {fig: (f[fig] / tgt[fig] - 1) for _, fig, *_ in pairs}
            worst = max(abs(e) for e in errs.values())
            if c not in best or worst < best[c][1]:
                best[c] = (dict(cur[c]), worst, dict(f))
            log(f"  [{c}] iteration {it}: worst {100 * worst:.2f} % "
                + " ".join(f"{fig} {100 * e:+.1f}%" for fig, e in errs.items()))
            hist[c].append((dict(cur[c]), dict(f)))
            if worst <= tol:
                continue
            done = False
            new = dict(cur[c])
            for par, fig, space, slope0, (lo, hi) in pairs:
                slope = slope0
                if len(hist[c]) >= 2:
                    (pa, fa), (pb, fb) = hist[c][-2], hist[c][-1]
                    if space == "log" and pa[par] != pb[par] and fa[fig] > 0 and fb[fig] > 0:
                        s = math.log(fb[fig] / fa[fig]) / math.log(pb[par] / pa[par])
                    elif space == "lin" and pa[par] != pb[par]:
                        s = (fb[fig] - fa[fig]) / (pb[par] - pa[par])
                    else:
                        s = None
                    # keep the sign of the physics; a secant through noise is not trusted
                    if s is not None and s * slope0 > 0 and 0.2 < s / slope0 < 5:
                        slope = s
                if space == "log":
                    step = math.log(tgt[fig] / f[fig]) / slope
                    new[par] = cur[c][par] * math.exp(max(-0.7, min(0.7, step)))
                else:
                    step = (tgt[fig] - f[fig]) / slope
                    new[par] = cur[c][par] + max(-0.3, min(0.3, step))
                new[par] = min(hi, max(lo, new[par]))
            cur[c] = new
        if done:
            break
    return {c: (b[0], b[1]) for c, b in best.items()}
