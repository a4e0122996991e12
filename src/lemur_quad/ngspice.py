"""Batch ngspice through spicelib, one run folder and one thread per run."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)

# ngspice reports trouble in many words, and some of it with exit status 0
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|iteration limit reached"
                     r"|timestep too small|singular matrix|unknown (subckt|model|device)|is not a valid .* line")


class NgspiceError(RuntimeError):
    pass


def _simulator():
    """spicelib's ngspice runner, imported here so that the bench posts and commands, which signoff starts
    with whatever python3 is on PATH, need numpy alone."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    class Batch(NGspiceSimulator):
        # spicelib asks for ngbehavior=kiltpsa by default; the kit's decks are plain ngspice
        _compatibility_mode = None

    return Batch


@dataclass
class Result:
    folder: Path
    log: str
    raw: Path = None
    _plots: list = field(default=None, repr=False)

    @property
    def plots(self):
        """Every plot of the raw file, read on first use, because the bench commands that read the file
        themselves must run without spicelib."""
        if self._plots is None:
            self._plots = read(self.raw) if self.raw else []
        return self._plots

    @property
    def seconds(self):
        """CPU seconds of every analysis that the deck ran (its rusage lines)."""
        return sum(float(seconds) for seconds in ANALYSIS.findall(self.log))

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


def _check(status, log, folder):
    """Raise on a nonzero exit or on any line of the log that tells of trouble."""
    problem = FAILURE.search(log)
    if status != 0:
        raise NgspiceError(f"ngspice exited with status {status} in {folder}: {_first(problem, log)}")
    if problem:
        raise NgspiceError(f"ngspice reported {problem.group(0).strip()!r} in {folder}: {_first(problem, log)}")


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
    status = _simulator().run(netlist, switches, cwd=folder, exe_log=True)

    texts = [path.read_text(errors="replace") for path in (folder / f"{name}.log", folder / f"{name}.exe.log")
             if path.is_file()]
    log = "\n".join(texts)
    _check(status, log, folder)
    raw = folder / f"{name}.raw"
    if not raw.is_file() or raw.stat().st_size == 0:
        raise NgspiceError(f"ngspice wrote no raw file in {folder}")
    return Result(folder, log, raw, read(raw))


def batch(deck, folder, output=None, name="deck"):
    """Run a deck that writes its own output from a .control section, in folder, which is kept.

    ngspice -r leaves its raw file empty after a .control run, so such a deck runs without it. Under
    signoff the start-up file comes from SPICE_USERINIT_DIR, elsewhere from the kit. output, when
    given, is the raw file that the deck must write; its plots come back in the result, read when first asked for.
    """
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    # the folder is kept, so an output or a log of an earlier run must not pass for this one's
    (folder / f"{name}.log").unlink(missing_ok=True)
    if output is not None:
        (folder / output).unlink(missing_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    command = ["ngspice", "-D", f"PDK={kit.NAME}", "-D", "num_threads=1", "-b", "-o", f"{name}.log", f"{name}.sp"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=dict(os.environ, PDK=kit.NAME))
    written = folder / f"{name}.log"
    log = "\n".join([written.read_text(errors="replace") if written.is_file() else "", done.stdout, done.stderr])
    _check(done.returncode, log, folder)
    if output is None:
        return Result(folder, log)
    raw = folder / output
    if not raw.is_file() or raw.stat().st_size == 0:
        raise NgspiceError(f"ngspice wrote no {output} in {folder}")
    return Result(folder, log, raw)


def deck(path, header, netlist, cell="passive_mixer", parameters=None):
    """A bench deck as signoff runs it: the kit lines and the cell's include give way to a header and a netlist,
    other includes are made absolute, and the header's parameters and then the given ones are appended,
    because the last definition of a parameter wins."""
    path = Path(path)
    for file in (path, header, netlist):
        if not Path(file).is_file():
            raise NgspiceError(f"{file}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise NgspiceError(f"{path}: empty deck")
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
        raise NgspiceError(f"{path}: no .end line")

    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    header_text = Path(header).read_text()
    settings = [line for line in header_text.splitlines() if line.lower().startswith(".param ")]
    settings += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    head = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(head + body[:end] + settings + body[end:]) + "\n"


def read(path):
    """Plots of a raw file as (title, {vector: array}), complex only where the plot is."""
    from spicelib import RawRead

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
