"""IHP SG13G2 facts used across the tool."""

import os
from pathlib import Path

NAME = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"

RPPD_OHM_PER_SQUARE = 260.0
CMIM_FF_PER_UM2 = 1.5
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


def model_lines(process="tt", mismatch=False, name=NAME):
    """The .lib lines of one process corner, with typical passives."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"unknown process corner {process!r}")
    end = "_mismatch" if mismatch else ""
    folder = models(name)
    return [f".lib {folder}/cornerMOSlv.lib mos_{process}{end}",
            f".lib {folder}/cornerRES.lib res_typ{end}",
            f".lib {folder}/cornerCAP.lib cap_typ{end}"]
