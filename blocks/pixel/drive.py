"""One pixel frame as bench stimulus: the row-driver levels of operating_point.toml on the
frame timeline. (The frame bench of the array uses the Verilog sequencer instead.)

Frame: init (AB, TX2, RST on) -> global TX reset (TX at vtxr, SN drained by TX2: sets the
PD start level) -> exposure -> global transfer (TX at vtxx, FG lifted to vxfer) -> hold
(VRST back to vhold; charge packets go in here) -> row readout: RST off, SHR, TX2 clear,
SHS, RST on.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent


def operating_point() -> dict:
    return tomllib.loads((HERE / "operating_point.toml").read_text())


def level(op: dict, name: str, vdd: float) -> float:
    v = op["levels"][name]
    return vdd if v == "vdd" else float(v)


@dataclass
class Frame:
    vdd: float
    pwl: dict[str, list[tuple[float, float]]] = field(default_factory=dict)
    t: dict[str, float] = field(default_factory=dict)   # named instants (s)

    def source(self, sig: str) -> str:
        pts = " ".join(f"{t:.6g} {v:.6g}" for t, v in self.pwl[sig])
        return f"PWL({pts})"


def frame(vdd: float = 3.3, op: dict | None = None, reads: int = 1,
          vtx2h: float | None = None) -> Frame:
    """Build the frame. `reads` > 1 repeats the RST-off/SHR/TX2/SHS/RST-on read cycle
    (partial readout and clear-residual benches); vtx2h overrides the clear level."""
    op = op or operating_point()
    T = {k: v * 1e-9 for k, v in op["timing"].items()}
    L = {k: level(op, k, vdd) for k in op["levels"]}
    if vtx2h is not None:
        L["vtx2h"] = vtx2h
    e = T["t_edge"]
    f = Frame(vdd)
    state = {"AB": L["vabh"], "TX": 0.0, "TX2": L["vtx2h"], "RST": L["vrsth"],
             "VRST": L["vhold"], "ROW": 0.0}
    for s, v in state.items():
        f.pwl[s] = [(0.0, v)]

    def step(sig: str, t: float, v: float, ramp: float = e):
        last_t, last_v = f.pwl[sig][-1]
        assert t >= last_t, (sig, t, last_t)
        f.pwl[sig] += [(t, last_v), (t + ramp, v)]

    t = T["t_init"]
    f.t["reset_start"] = t
    step("AB", t, 0.0)                 # shutter: PD no longer drained
    step("TX", t, L["vtxr"])           # global TX reset into the drained SN
    t += T["t_txpulse"]
    step("TX", t, 0.0)
    f.t["exp_start"] = t + e
    step("TX2", t + 100e-9, 0.0)       # SN left at the clear level
    t_xfer = f.t["exp_start"] + T["t_exp"]
    f.t["light_on"], f.t["light_off"] = f.t["exp_start"] + 150e-9, t_xfer - 50e-9
    step("VRST", t_xfer - T["t_vrst"] - 100e-9, L["vxfer"], T["t_vrst"])
    step("TX", t_xfer, L["vtxx"])      # global transfer
    t = t_xfer + T["t_txpulse"]
    step("TX", t, 0.0)
    f.t["exp_end"] = t + e
    step("AB", t, L["vabh"])           # shutter closed (PD drained again)
    step("VRST", t + 100e-9, L["vhold"], T["t_vrst"])
    t += 100e-9 + T["t_vrst"] + 50e-9
    f.t["inject_on"], f.t["inject_off"] = t + 50e-9, t + T["t_hold"] - 100e-9
    t += T["t_hold"]
    f.t["row_on"] = t
    step("ROW", t, L["vrowh"])
    t += 200e-9
    for k in range(reads):
        step("RST", t, 0.0)            # FG floats from here
        f.t[f"rst_off{k}"] = t
        t += T["t_rst_settle"]
        f.t[f"shr{k}"] = t
        t += 50e-9
        step("TX2", t, L["vtx2h"])     # clear SN to VDD
        f.t[f"clear_on{k}"] = t
        t += T["t_clear"]
        step("TX2", t, 0.0)
        t += T["t_shs_settle"]
        f.t[f"shs{k}"] = t
        t += 50e-9
        step("RST", t, L["vrsth"])     # FG back to vhold
        t += T["t_reset_gap"]
    f.t["shr"], f.t["shs"] = f.t["shr0"], f.t["shs0"]
    step("ROW", t, 0.0)
    f.t["tstop"] = t + 200e-9
    return f
