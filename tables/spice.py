"""ngspice runs for the tables"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .measure import TablesError

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|singular matrix", re.I | re.M)


def model_library():
    """Path of the kit's combined model library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TablesError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise TablesError(f"model library {path} is missing")
    return path


def check_log(text):
    """Raise on any error line in an ngspice log."""
    match = ERROR_LINE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
        raise TablesError(f"ngspice reported: {line.strip()}")


def read_wrdata(path, vectors):
    """Read an ngspice wrdata file of `vectors` vectors; returns the shared x column and one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"ngspice wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise TablesError(f"{path.name} line {number} is not numeric: {line.strip()[:60]}") from None
        if len(values) != 2 * vectors:
            raise TablesError(f"{path.name} line {number} has {len(values)} columns, expected {2 * vectors}")
        rows.append(values)
    if len(rows) < 3:
        raise TablesError(f"{path.name} holds {len(rows)} rows, too few to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TablesError(f"{path.name} holds a value that is not a number")
    x = data[:, 0]
    if np.any(data[:, 0::2] != x[:, None]):
        raise TablesError(f"{path.name} has vectors on different x points")
    return x, data[:, 1::2]


def run(deck, folder, timeout=600):
    """Run one deck in its own folder with one thread and return the log text."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TablesError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise TablesError(f"ngspice in {folder} ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise TablesError(f"ngspice in {folder} exited with {done.returncode}")
    check_log(log)
    return log
