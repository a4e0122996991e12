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
