"""Readers for ngspice output written with wrdata (wr_singlescale, wr_vecnames)."""
import math
import re
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def read_table(path):
    """Return {name: array} from a wrdata file; a repeated name is a complex vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no simulator output")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path}: no data rows")
    data = np.array(rows)

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def real_vectors(table, names, source):
    """The named real vectors of a wrdata table, in order; a missing or complex one fails."""
    for name in names:
        if name not in table or np.iscomplexobj(table[name]):
            raise SimulationError(f"{source}: no real vector {name}")
    return [table[name] for name in names]


def checked_record(time, waves, what):
    """time and waves as float arrays of one length, finite and in time order."""
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or len(time) < 2 or any(wave.shape != time.shape for wave in waves):
        raise SimulationError(f"{what} needs equal-length time and value vectors")
    if not all(np.all(np.isfinite(x)) for x in (time, *waves)):
        raise SimulationError(f"{what}: a record holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{what}: a record goes back in time")
    return time, waves


# ngspice only warns about a model or instance parameter it does not know and runs on
# with the default, so that warning fails a run too.
_ERROR = re.compile(r"^\s*(error|fatal)\b|singular matrix|timestep too small|no convergence"
                    r"|simulation\(s\) aborted|unrecognized parameter", re.I | re.M)


def check_log(path):
    """Raise when an ngspice log reports an error or a failed analysis."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no simulator log")
    text = path.read_text(errors="replace")
    match = _ERROR.search(text)
    if match:
        start = text.rfind("\n", 0, match.start()) + 1
        end = text.find("\n", match.end())
        raise SimulationError(f"{path}: {text[start:end if end > 0 else None].strip()}")
    return text
