"""Kit discovery and the kit's own model parameters (read from its files, never retyped).

Everything that touches $PDK_ROOT goes through here, so a missing kit or tool is
one clear error (KitError -> exit code 2 in the CLI).
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """Missing kit, tool or bad user input: printed as one line, exit code 2."""


@dataclass(frozen=True)
class Kit:
    root: Path  # $PDK_ROOT/ihp-sg13g2

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def xschemrc(self) -> Path:
        return self.root / "libs.tech" / "xschem" / "xschemrc"

    @property
    def klayout(self) -> Path:
        return self.root / "libs.tech" / "klayout"

    def env(self) -> dict[str, str]:
        """Environment for kit tools: the kit's .spiceinit reads $PDK_ROOT/$PDK."""
        e = dict(os.environ)
        e["PDK_ROOT"] = str(self.root.parent)
        e["PDK"] = PDK_NAME
        return e


def find_kit() -> Kit:
    pdk_root = os.environ.get("PDK_ROOT", "").strip()
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: export PDK_ROOT=<folder holding ihp-sg13g2>")
    root = Path(pdk_root) / PDK_NAME
    if not root.is_dir():
        raise KitError(f"kit not found: {root} does not exist (check PDK_ROOT)")
    kit = Kit(root)
    for need in (kit.spiceinit, kit.models / "cornerMOShv.lib", kit.models / "cornerMOSlv.lib"):
        if not need.exists():
            raise KitError(f"kit incomplete: {need} missing")
    return kit


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitError(f"tool not found on PATH: {name}")
    return path


# ---------------------------------------------------------------- model files
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _lib_section(text: str, section: str) -> str:
    m = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl", text,
                  re.I | re.M | re.S)
    if not m:
        raise KitError(f"section {section} not found in model library")
    return m.group(1)


def _params(text: str) -> dict[str, float]:
    out = {}
    for name, val in re.findall(rf"\.param\s+(\w+)\s*=\s*({_NUM})", text, re.I):
        out[name.lower()] = float(val)
    return out


def family(name: str) -> str:
    """MOS device family ('lv' 1.2 V core | 'hv' 3.3 V) of a device, model or corner-library
    name: sg13_lv_nmos, sg13g2_hv_pmos, cornerMOSlv.lib, ..."""
    m = re.search(r"(?:_|MOS)(lv|hv)(?:_|\.|$)", name, re.I)
    if not m:
        raise KitError(f"cannot tell the MOS family (lv/hv) of '{name}'")
    return m.group(1).lower()


@lru_cache(maxsize=None)
def corner_params(kit_root: str, corner: str, library: str = "cornerMOShv.lib") -> dict[str, float]:
    """The .param multipliers a corner section of a MOS corner library sets (e.g. *_toxo)."""
    path = Path(kit_root) / "libs.tech/ngspice/models" / library
    if not path.exists():
        raise KitError(f"kit incomplete: {path} missing")
    return _params(_lib_section(path.read_text(), corner))


@lru_cache(maxsize=None)
def psp_model(kit_root: str, model: str = "sg13g2_hv_nmos", corner: str = "mos_tt") -> dict[str, float]:
    """PSP103 instance-independent parameters of `<model>_psp`, evaluated at a corner.

    The family (lv/hv) comes from the model name: sg13g2_mos<fam>_parm.lib with the corner
    section of cornerMOS<fam>.lib. Expressions in the kit ('7.4256e-09*sg13g2_hv_nmos_toxo')
    are evaluated with the corner's multipliers; pre_layout=1 as in the kit's subckt default.
    """
    fam = family(model)
    parm = f"sg13g2_mos{fam}_parm.lib"
    text = (Path(kit_root) / "libs.tech/ngspice/models" / parm).read_text()
    m = re.search(rf"\.model\s+{model}_psp\s+psp103va(.*?)(?:\n\s*\n|\n\.model|\Z)", text, re.I | re.S)
    if not m:
        raise KitError(f"model {model}_psp not found in {parm}")
    body = m.group(1).replace("\n+", " ")
    scope = {k: v for k, v in corner_params(kit_root, corner, f"cornerMOS{fam}.lib").items()}
    scope["pre_layout"] = 1.0
    out: dict[str, float] = {}
    for name, val in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", body):
        expr = val.strip("'").lower()
        try:
            out[name.lower()] = float(eval(expr, {"__builtins__": {}}, scope))  # noqa: S307 - kit file
        except Exception:
            continue
    return out


@lru_cache(maxsize=None)
def mismatch_params(kit_root: str, fam: str = "hv") -> dict[str, float]:
    """One-sigma mismatch constants (e.g. sg13g2_lv_nmos_delvto_mm) of a family, lv or hv."""
    text = (Path(kit_root) / f"libs.tech/ngspice/models/sg13g2_mos{fam}_mismatch.lib").read_text()
    return _params(text)


@lru_cache(maxsize=None)
def diode_model(kit_root: str, name: str = "darea") -> dict[str, float]:
    text = (Path(kit_root) / "libs.tech/ngspice/models/diodes.lib").read_text()
    m = re.search(rf"\.model\s+{name}\s+d\s*\((.*?)\)", text, re.I | re.S)
    if not m:
        raise KitError(f"diode model {name} not found in diodes.lib")
    return {k.lower(): float(v) for k, v in re.findall(rf"(\w+)\s*=\s*({_NUM})", m.group(1))}


@lru_cache(maxsize=None)
def wrapper_geometry(kit_root: str, device: str = "sg13_hv_nmos") -> dict[str, float]:
    """z1 (S/D diffusion length) the kit's subckt wrapper uses to compute as/ad/ps/pd."""
    text = (Path(kit_root) / f"libs.tech/ngspice/models/sg13g2_mos{family(device)}_mod.lib").read_text()
    m = re.search(rf"\.subckt\s+{device}\s+d\s+g\s+s\s+b\s*\n\+(.*?)\n", text, re.I)
    if not m:
        raise KitError(f"subckt {device} not found")
    return {k.lower(): float(v.rstrip("u")) * (1e-6 if v.endswith("u") else 1.0)
            for k, v in re.findall(r"(\w+)=([-+.\deE]+u?)", m.group(1))}
