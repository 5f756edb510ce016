"""One pixel frame as bench stimulus: the row-driver levels of operating_point.toml on the
frame timeline. (The frame bench of the array uses the Verilog sequencer instead.)

Frame: init (AB, TX2, RST on) -> global TX reset (TX at vtxr, SN drained by TX2: sets the
PD start level) -> exposure -> global transfer (TX at vtxx, FG lifted to vxfer) -> hold
(VRST back to vhold; charge packets and the shutter bench's light go in here) -> row
readout: RST off, SHR, TX2 clear, SHS, RST on. Options repeat the read (clear residual,
partial readout) and the transfer (transfer residual), and stretch the hold (droop).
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
    n_reads: int = 0

    def source(self, sig: str) -> str:
        pts = " ".join(f"{t:.9g} {v:.6g}" for t, v in self.pwl[sig])
        return f"PWL({pts})"

    def window(self, name: str) -> tuple[float, float]:
        return self.t[f"{name}_on"], self.t[f"{name}_off"]


def frame(vdd: float = 3.3, op: dict | None = None, reads: int = 1, transfers: int = 1,
          vtx2h: float | None = None, hold: float | None = None, exp: float | None = None,
          clears: int = 1) -> Frame:
    """Build the frame.

    reads      read cycles (RST off, SHR, TX2 clear, SHS, RST on) after each transfer
    transfers  global transfers; the second one has no PD reset before it (transfer
               residual); SN is re-cleared by TX2 first, as it is after every row readout
    clears     TX2 clears inside one read, the gate left floating (clear residual):
               instants shs<j>_<c> for clear c > 0
    vtx2h      override of the clear level (partial readout)
    hold       override of the hold time, s (droop); exp: override of the exposure, s
    Instants: t['shr<j>'], t['shs<j>'] for read j (counted over all transfers), windows
    'light' (inside the exposure), 'hold_light' (same length, inside the hold, AB on),
    'inject' (inside the hold).
    """
    op = op or operating_point()
    T = {k: v * 1e-9 for k, v in op["timing"].items()}
    if hold is not None:
        T["t_hold"] = hold
    if exp is not None:
        T["t_exp"] = exp
    L = {k: level(op, k, vdd) for k in op["levels"]}
    if vtx2h is not None:
        L["vtx2h"] = vtx2h
    e = T["t_edge"]
    f = Frame(vdd)
    for s, v in {"AB": L["vabh"], "TX": 0.0, "TX2": L["vtx2h"], "RST": L["rst_on"],
                 "VRST": L["vhold"], "ROW": 0.0}.items():
        f.pwl[s] = [(0.0, v)]

    def step(sig: str, t: float, v: float, ramp: float = e):
        last_t, last_v = f.pwl[sig][-1]
        assert t >= last_t, (sig, t, last_t)
        f.pwl[sig] += [(t, last_v), (t + ramp, v)]

    def transfer(t_x: float) -> float:
        """Global transfer starting at t_x (AB already off); returns the time hold begins."""
        step("VRST", t_x - T["t_vrst"] - 200e-9, L["vxfer"], T["t_vrst"])
        step("TX", t_x, L["vtxx"])
        t = t_x + T["t_txpulse"]
        step("TX", t, 0.0)
        step("AB", t + e, L["vabh"])       # shutter closed (PD drained) once TX is down
        step("VRST", t + 100e-9, L["vhold"], T["t_vrst"])
        return t + e

    def read_row(t: float) -> float:
        step("ROW", t, L["vrowh"])
        t += 200e-9
        for _ in range(reads):
            j = f.n_reads
            step("RST", t, L["rst_off"], T["t_rst_edge"])  # FG floats from here (slow edge:
                                                           # the channel charge leaves to VRST)
            f.t[f"rst_off{j}"] = t
            t += T["t_rst_settle"]
            f.t[f"shr{j}"] = t
            t += 50e-9
            step("TX2", t, L["vtx2h"])     # clear SN to VDD
            f.t[f"clear_on{j}"] = t
            t += T["t_clear"]
            step("TX2", t, 0.0)
            f.t[f"clear_off{j}"] = t
            t += T["t_shs_settle"]
            f.t[f"shs{j}"] = t
            for c in range(1, clears):     # further clears with the gate still floating
                t += 50e-9
                step("TX2", t, L["vtx2h"])
                t += T["t_clear"]
                step("TX2", t, 0.0)
                t += T["t_shs_settle"]
                f.t[f"shs{j}_{c}"] = t
            t += 50e-9
            step("RST", t, L["rst_on"], T["t_rst_edge"])   # FG back to vhold
            f.t[f"rst_on{j}"] = t
            f.n_reads += 1
            t += T["t_reset_gap"]
        step("ROW", t, 0.0)
        return t + 100e-9

    t = T["t_init"]
    f.t["reset_start"] = t
    step("AB", t, 0.0)                     # shutter open
    step("TX", t, L["vtxr"])               # global TX reset into the drained SN
    t += T["t_txpulse"]
    # exposure: TX drops to the overflow barrier vtxl and TX2 keeps SN drained, so an
    # over-exposed PD spills over TX (same device that set its start level: the clamp sits
    # a fixed (vtxr - vtxl)/n below it at every corner) instead of forward-biasing
    step("TX", t, L["vtxl"])
    f.t["exp_start"] = t + e
    t_xfer = f.t["exp_start"] + T["t_exp"]
    step("TX2", t_xfer - 150e-9, 0.0)      # SN left at the clear level just before the transfer
    f.t["light_on"], f.t["light_off"] = f.t["exp_start"] + 100e-9, t_xfer - 200e-9
    t = transfer(t_xfer)
    f.t["exp_end"] = t
    f.t["hold_start"] = t
    light = f.t["light_off"] - f.t["light_on"]
    f.t["hold_light_on"] = t + T["t_vrst"] + 200e-9
    f.t["hold_light_off"] = f.t["hold_light_on"] + light
    f.t["inject_on"] = t + T["t_vrst"] + 150e-9
    f.t["inject_off"] = f.t["inject_on"] + min(400e-9, max(T["t_hold"] - 250e-9, 100e-9))
    t = max(t + 100e-9 + T["t_vrst"] + 50e-9 + T["t_hold"], f.t["hold_light_off"] + 100e-9)
    f.t["row_on"] = t
    t = read_row(t)
    for k in range(1, transfers):
        step("TX2", t, L["vtx2h"])         # SN back to its clear level (the FG reset after
        step("TX2", t + 500e-9, 0.0)       # the read coupled it down); the PD is not touched
        t += 600e-9
        step("AB", t, 0.0)                 # second transfer, no reset before it
        t = transfer(t + 600e-9)
        t = read_row(t + 100e-9 + T["t_vrst"] + 200e-9)
    f.t["shr"], f.t["shs"] = f.t["shr0"], f.t["shs0"]
    f.t["tstop"] = t + 100e-9
    return f
