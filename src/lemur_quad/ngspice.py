"""Batch ngspice runs, each in its own folder with the kit's start-up file and one thread."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from lemur_quad import kit

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
ERROR = re.compile(r"^\s*error", re.M | re.I)


class SimulationError(RuntimeError):
    pass


def deck(path, header, netlist, cell="passive_mixer", parameters=None):
    """A bench deck as signoff runs it: the kit lines and the cell's include give way to a header and a netlist,
    other includes are made absolute, and the header's parameters and then the given ones are appended,
    because the last definition of a parameter wins."""
    path = Path(path)
    for file in (path, header, netlist):
        if not Path(file).is_file():
            raise SimulationError(f"{file}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty deck")
    body = []
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include" and len(words) == 2:
            if Path(words[1]).name == f"{cell}.spice":
                continue
            included = Path(os.path.expandvars(words[1]))
            line = f".include {included if included.is_absolute() else (path.parent / included).resolve()}"
        body.append(line)
    if not any(line.strip().lower() == ".end" for line in body):
        raise SimulationError(f"{path}: no .end line")

    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    header_text = Path(header).read_text()
    settings = [line for line in header_text.splitlines() if line.lower().startswith(".param ")]
    settings += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    head = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(head + body[:end] + settings + body[end:]) + "\n"


def run(text, folder, name="run.sp"):
    """Run a deck in folder and return the cpu seconds of its analyses; raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)

    # under signoff the start-up file comes from SPICE_USERINIT_DIR, elsewhere from the kit
    environment = dict(os.environ, PDK=kit.NAME)
    if not environment.get("SPICE_USERINIT_DIR"):
        shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise SimulationError(f"ngspice failed (exit {done.returncode}), see {folder / 'run.log'}")
    return sum(float(seconds) for seconds in ANALYSIS.findall(log))
