"""The committed LVS netlist is what xschem writes from the schematic today."""
from pathlib import Path

from elpix import BLOCKS
from elpix.netlist import devices, sim_from_lvs, xschem_lvs


def test_lvs_netlist_not_stale():
    for sch in BLOCKS.glob("*/schematic/*.sch"):
        committed = (sch.parent.parent / "netlist" / f"{sch.stem}.spice").read_text()
        assert xschem_lvs(sch) == committed, f"run `elpix netlist`: {sch} changed"


def test_pixel_devices_are_3v3_and_no_ideal_elements():
    net = (BLOCKS / "pixel" / "netlist" / "pixel.spice").read_text()
    devs = devices(net)
    names = {n.lstrip("MD").lstrip("M") for n in devs}
    for need in ("AB", "TX", "SG", "TX2", "RST", "SF", "ROW", "PD"):
        assert need in names, need
    for n, d in devs.items():
        assert d["model"] in ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "dantenna"), n
    sg = devs["MMSG"]
    # storage gate: gate FG over the channel between the TX side (SN) and the TX2 side (SN2)
    # of one contact-free TX|SG|TX2 strip (revision B); the two are joined only by the channel
    assert sg["nodes"][:3] == ["SN", "FG", "SN2"]
    assert devs["MMTX2"]["nodes"][2] == "SN2" and devs["MMTX"]["nodes"][0] == "SN"
    body = [ln for ln in net.splitlines() if ln and ln[0] not in "*.M D"]
    assert not [ln for ln in body if ln[0] in "VIRCBEFGHL"], "ideal element inside the cell"


def test_sim_netlist_uses_subckt_instances():
    sim = sim_from_lvs((BLOCKS / "pixel" / "netlist" / "pixel.spice").read_text())
    assert "XMMSG SN FG SN2 VSS sg13_hv_nmos" in sim
    assert "XDDPD VSS PD dantenna" in sim
