"""Batch ngspice through spicelib, one run folder and one thread per run."""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit

# ngspice reports trouble in many words, and some of it with exit status 0
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|iteration limit reached"
                     r"|timestep too small|singular matrix|unknown (subckt|model|device)|is not a valid .* line")


class NgspiceError(RuntimeError):
    pass


class _Batch(NGspiceSimulator):
    # spicelib asks for ngbehavior=kiltpsa by default; the kit's decks are plain ngspice
    _compatibility_mode = None


@dataclass
class Result:
    folder: Path
    log: str
    plots: list

    def plot(self, name):
        """The one plot of that name (for example "AC Analysis"), as vector name to array."""
        found = [vectors for title, vectors in self.plots if title.lower() == name.lower()]
        if len(found) != 1:
            titles = ", ".join(title for title, _ in self.plots) or "none"
            raise NgspiceError(f"{self.folder}: {len(found)} plots named {name!r} (plots: {titles})")
        return found[0]

    def vector(self, plot, name):
        vectors = self.plot(plot)
        if name.lower() not in vectors:
            raise NgspiceError(f"{self.folder}: plot {plot!r} has no vector {name!r}")
        return vectors[name.lower()]


def run(deck, folder, name="deck"):
    """Run one deck in a fresh folder and return every plot of its raw file."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = folder / f"{name}.sp"
    netlist.write_text(deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    # PDK and num_threads are given as ngspice variables, which the kit's start-up file reads
    switches = ["-D", f"PDK={kit.NAME}", "-D", "num_threads=1"]
    status = _Batch.run(netlist, switches, cwd=folder, exe_log=True)

    texts = [path.read_text(errors="replace") for path in (folder / f"{name}.log", folder / f"{name}.exe.log")
             if path.is_file()]
    log = "\n".join(texts)
    problem = FAILURE.search(log)
    if status != 0:
        raise NgspiceError(f"ngspice exited with status {status} in {folder}: {_first(problem, log)}")
    if problem:
        raise NgspiceError(f"ngspice reported {problem.group(0).strip()!r} in {folder}: {_first(problem, log)}")
    raw = folder / f"{name}.raw"
    if not raw.is_file() or raw.stat().st_size == 0:
        raise NgspiceError(f"ngspice wrote no raw file in {folder}")
    return Result(folder, log, read(raw))


def batch(deck, folder, output, name="deck"):
    """Run a deck whose .control section writes its own raw file, output, in a fresh folder.

    ngspice -r leaves its raw file empty after a .control run, so such a deck is run without it."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    command = ["ngspice", "-D", f"PDK={kit.NAME}", "-D", "num_threads=1", "-b", "-o", f"{name}.log", f"{name}.sp"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = "\n".join([(folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").is_file() else "",
                     done.stdout, done.stderr])
    problem = FAILURE.search(log)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with status {done.returncode} in {folder}: {_first(problem, log)}")
    if problem:
        raise NgspiceError(f"ngspice reported {problem.group(0).strip()!r} in {folder}: {_first(problem, log)}")
    raw = folder / output
    if not raw.is_file() or raw.stat().st_size == 0:
        raise NgspiceError(f"ngspice wrote no {output} in {folder}")
    return Result(folder, log, read(raw))


def read(path):
    """Plots of a raw file as (title, {vector: array}), complex only where the plot is."""
    plots = []
    try:
        for plot in RawRead(str(path), verbose=False).plots:
            vectors = {}
            for trace in plot.get_trace_names():
                values = np.asarray(plot.get_trace(trace).get_wave())
                if np.iscomplexobj(values) and "complex" not in [flag.lower() for flag in plot.flags]:
                    values = values.real
                vectors[trace.lower()] = values
            plots.append((plot.get_plot_name(), vectors))
    except Exception as error:
        raise NgspiceError(f"raw file {path} is not readable: {error}") from None
    if not plots or not all(vectors for _, vectors in plots):
        raise NgspiceError(f"raw file {path} holds no vectors")
    return plots


def _first(match, log):
    if match is None:
        lines = [line for line in log.splitlines() if line.strip()]
        return lines[-1] if lines else "empty log"
    start = log.rfind("\n", 0, match.start()) + 1
    end = log.find("\n", match.end())
    return log[start:end if end >= 0 else None].strip()


def version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout)
    if done.returncode != 0 or not found:
        raise NgspiceError("ngspice -v names no version")
    return found.group(0)
