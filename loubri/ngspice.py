import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """ngspice run or output that cannot be trusted."""


# FAILURE PATTERNS
# matched case-insensitively against every output line
FAILURE_PATTERNS = (
    r"^\s*error\b(?!\s*=)",  # an echoed figure named "error" is not a failure
    r"error:",
    r"simulation interrupted",
    r"no simulations run",
    r"timestep too small",
    r"singular matrix",
    r"doanalyses:",
    r"source stepping failed",  # the last fallback; a failed gmin step falls back to it
    r"could not find a valid modelname",
    r"can't find model",
    r"failed!",
    r"note: can't find",
    r"is not a valid",
    r"is not available or has zero length",
    r"expression err",
)

_FAILURE = re.compile("|".join(f"(?:{pattern})" for pattern in FAILURE_PATTERNS), re.IGNORECASE)

# NUMBER FORMS
_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NONFINITE = r"[+-]?(?:nan|inf|infinity)"
_VALUE = re.compile(rf"(?:{_NUMBER}|{_NONFINITE})", re.IGNORECASE)


# RUNNING
def failure_lines(text):
    """Output lines matching a failure pattern, in order."""
    return [line.strip() for line in text.splitlines() if _FAILURE.search(line)]


def run(deck, workdir):
    """Run one deck in batch mode; return its combined output."""
    workdir = Path(workdir)
    deck = Path(deck)
    if not deck.is_absolute():
        deck = workdir / deck
    if not workdir.is_dir():
        raise SimulationError(f"{deck.name}: work directory {workdir} does not exist")
    if not deck.is_file():
        raise SimulationError(f"{deck.name}: deck file {deck} does not exist")
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError(f"{deck.name}: ngspice not found on PATH")

    completed = subprocess.run(
        [program, "-b", str(deck)],
        cwd=workdir,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        check=False,
    )
    text = completed.stdout.decode("utf-8", errors="replace")
    (workdir / f"{deck.stem}.log").write_text(text)

    offending = failure_lines(text)
    if completed.returncode != 0:
        tail = [line.strip() for line in text.splitlines() if line.strip()]
        quoted = offending[0] if offending else (tail[-1] if tail else "no output")
        raise SimulationError(
            f"{deck.name}: ngspice exit code {completed.returncode}: {quoted!r}"
        )
    if offending:
        raise SimulationError(f"{deck.name}: ngspice reported {offending[0]!r}")
    return text


# PARSING
def parse_value(token):
    if not _VALUE.fullmatch(token):
        return None
    return float(token)


# WRDATA
def read_wrdata(path, names, complex_values=False):
    """Columns of a wrdata file: (x, {name: y})."""
    path = Path(path)
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise SimulationError(f"{path.name}: no vector names given")
    if not path.is_file():
        raise SimulationError(f"{path.name}: wrdata file {path} does not exist")
    width = 3 if complex_values else 2
    columns = width * len(names)

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        tokens = line.split()
        values = [parse_value(token) for token in tokens]
        if len(tokens) != columns or any(value is None for value in values):
            raise SimulationError(
                f"{path.name} line {number}: expected {columns} numbers, got {line.strip()!r}"
            )
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path.name} line {number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path.name}: wrdata file is empty")

    table = np.array(rows, dtype=float)
    x = table[:, 0]
    for index in range(1, len(names)):
        other = table[:, index * width]
        mismatch = np.abs(other - x) > 1e-12 * np.maximum(np.abs(x), np.abs(other))
        if mismatch.any():
            row = int(np.argmax(mismatch))
            raise SimulationError(
                f"{path.name} row {row + 1}: x column of {names[index]} "
                f"is {other[row]!r}, expected {x[row]!r}"
            )

    vectors = {}
    for index, name in enumerate(names):
        start = index * width
        if complex_values:
            vectors[name] = table[:, start + 1] + 1j * table[:, start + 2]
        else:
            vectors[name] = table[:, start + 1].copy()
    return x.copy(), vectors


def read_point(path, name):
    """The one value of a wrdata file that an operating point wrote."""
    _, data = read_wrdata(path, [name])
    values = data[name]
    if values.size != 1:
        raise SimulationError(f"{Path(path).name}: {values.size} points, expected one operating point")
    return float(values[0])
