import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, folder=None, *arguments):
    """A bench's post script as signoff starts it, with SIGNOFF_DIR set to folder, and the figures it printed."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures
