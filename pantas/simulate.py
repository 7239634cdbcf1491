"""Plain ngspice runs: one process, one thread, one run folder."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|failed!$|"
                   r"Warning from checkvalid|is not available|Can't evaluate|RHS .* invalid|Undefined parameter")


class SimulationError(RuntimeError):
    pass


def run(deck, folder):
    """Run a deck in its own folder and return {name: value} of every 'name = number' it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing: {SPICEINIT}")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    text = SPICEINIT.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        raise SimulationError(f"ngspice failed in {folder}: {(errors or [f'exit code {done.returncode}'])[:3]}")
    return values(log)


def values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            continue
        if math.isfinite(number):
            found[match[1].lower()] = number
    return found
