"""IHP SG13G2 facts used across the tool."""

import os
import re
from pathlib import Path

NAME = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"

RPPD_OHM_PER_SQUARE = 260.0
CMIM_FF_PER_UM2 = 1.5

# rppd and cap_cmim model cards: sheet resistance at each resistor corner, temperature coefficients about 27 C,
# the contact resistance of each end (ohm um over the width) and the drawn width's offset; the mim's perimeter
# capacitance and its area scale at each capacitor corner
RPPD_SHEET_OHM = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_END_OHM_UM = 35.0
RPPD_END_TC1 = -950e-6
RPPD_WIDTH_OFFSET_UM = 0.006
CMIM_FF_PER_UM = 0.04
CMIM_SCALE = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}
CMIM_MIN_SIDE_UM = 1.14
# an off sg13_lv_nmos seen from its drain at 0 V, gate, source and bulk grounded, per um of single-finger width:
# an AC run at 5.24 GHz and mos_tt gave 0.52 fF for 0.5 um and 1.02 fF for 1 um
NMOS_OFF_DRAIN_FF_PER_UM = 1.0
MIN_GATE_LENGTH_UM = 0.13
MAX_VDD = 1.32


class KitError(RuntimeError):
    pass


def root(name=NAME):
    if name != NAME:
        raise KitError(f"unknown kit {name!r}: only {NAME} is supported")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root, name)
    if not path.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT ({path})")
    return path


def models(name=NAME):
    return root(name) / "libs.tech" / "ngspice" / "models"


def spiceinit(name=NAME):
    return root(name) / "libs.tech" / "ngspice" / ".spiceinit"


def mos_line(process="tt", mismatch=False, name=NAME):
    """The .lib line of one process corner of the low-voltage devices."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"unknown process corner {process!r}")
    end = "_mismatch" if mismatch else ""
    return f".lib {models(name)}/cornerMOSlv.lib mos_{process}{end}"


def model_lines(process="tt", mismatch=False, name=NAME):
    """The .lib lines of one process corner, with typical passives."""
    end = "_mismatch" if mismatch else ""
    folder = models(name)
    return [mos_line(process, mismatch, name),
            f".lib {folder}/cornerRES.lib res_typ{end}",
            f".lib {folder}/cornerCAP.lib cap_typ{end}"]


def version(name=NAME):
    """The kit's changelog entry and the revision of its low-voltage MOS models."""
    path = root(name)
    changelog = re.search(r"(?m)^## \[([^\]]+)\] - (\S+)", (path / "CHANGELOG.md").read_text())
    library = (models(name) / "cornerMOSlv.lib").read_text()
    model = re.search(r"Model:\s+(.+?)\s*\*", library)
    revision = re.search(r"Revision:\s+(\S+)", library)
    if not (changelog and model and revision):
        raise KitError(f"kit {name} under {path} names no changelog entry or model revision")
    return (f"{name} changelog {changelog.group(1).lower()} {changelog.group(2)}, "
            f"cornerMOSlv {model.group(1)} revision {revision.group(1)}")
