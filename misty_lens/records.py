"""Reading the records of a run: wrdata columns, the run log and its printed figures.

Every post script and the model's characterisation read their records through this module.
"""

import re
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """The record can't carry a figure: missing, garbled, too short, or unsettled."""


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or any(name not in header for name in names):
        raise RecordError(f"{path}: header {' '.join(header[:8])!r} lacks one of {', '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} columns, the header has {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path} holds no record")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not rise")
    return {name: data[:, header.index(name)] for name in names}


def print_figures(label, compute):
    """Print compute()'s figures as name = value, or say why they are void; the exit code for a post script."""
    try:
        figures = compute()
    except RecordError as error:
        print(f"{label} figures void: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def logged_value(log_text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log_text)
    if not found:
        raise RecordError(f"the log prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise RecordError(f"the log's {name} is {found[-1]!r}, not a number") from None


def logged_values(log_text, names):
    """Several printed figures of one log, by name; every one must be a finite number."""
    values = {name: logged_value(log_text, name) for name in names}
    for name, value in values.items():
        if not np.isfinite(value):
            raise RecordError(f"the log's {name} is {value}")
    return values


def read_log(path):
    """The text of a run log, refusing a transient operating point."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if "Transient op" in text:
        raise RecordError(f"{path}: the operating point converged only as a transient one, so the loop may not be settled")
    return text


def read_run(folder, record, names, log="run.log"):
    """The log text and the named columns of one run folder, refusing a transient operating point."""
    folder = Path(folder)
    text = read_log(folder / log)
    return text, read_columns(folder / record, ["time", *names])
