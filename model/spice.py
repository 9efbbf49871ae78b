# ngspice runs

import os
import subprocess
from pathlib import Path

import numpy as np

DONE = "model-deck: done"

# Log lines that void a run even when ngspice exits with 0
FAILURES = ("error:", "error on line", "fatal", "aborted", "no such vector", "is not available", "singular matrix",
            "timestep too small", "simulation interrupted", "cannot open", "could not find", "unknown subckt",
            "unknown model")


class SimulationError(Exception):
    """A simulation that failed or left no usable result."""


def header_lines(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def check_log(text, name):
    """Raise on a failed run: a failure line, or no completion marker."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("circuit:"):
            continue
        if lowered.startswith("error") or any(word in lowered for word in FAILURES):
            raise SimulationError(f"{name}: ngspice reported '{line.strip()}'")
    if DONE not in text:
        raise SimulationError(f"{name}: the deck stopped before its last command")


def start(deck, folder):
    """Start ngspice on a deck in its folder; the log goes next to the deck."""
    folder = Path(folder)
    log = open(folder / (Path(deck).stem + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=os.environ.copy())
    return process, log


def finish(run, deck, folder):
    """Wait for a started run and check it."""
    process, log = run
    code = process.wait()
    log.close()
    name = Path(deck).stem
    text = (Path(folder) / (name + ".log")).read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}")
    check_log(text, name)
    return text


def run(deck, folder):
    """Run a deck to its end and return its log."""
    return finish(start(deck, folder), deck, folder)


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if not lines:
        raise SimulationError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path} lacks the columns {', '.join(missing)}")
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[0] < 1 or data.shape[1] != len(header):
        raise SimulationError(f"{path} has no rows or rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in names}


def read_values(log, names):
    """'name = number' lines that a deck echoed, each exactly once."""
    values = {}
    for line in log.splitlines():
        if " = " not in line:
            continue
        key, _, text = line.partition(" = ")
        key = key.strip()
        if key in names:
            if key in values:
                raise SimulationError(f"the log gives {key} twice")
            try:
                values[key] = float(text.split()[0])
            except (ValueError, IndexError) as error:
                raise SimulationError(f"the log's value of {key} is not a number: '{text}'") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"the log gives no value of {', '.join(missing)}")
    for key, value in values.items():
        if not np.isfinite(value):
            raise SimulationError(f"the log's value of {key} is not finite")
    return values
