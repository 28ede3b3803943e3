# ---------------------------------------------------------------------------
# nerve_split/waveform.py  ngspice table reading and edge times
# ---------------------------------------------------------------------------
"""Tables written by ngspice's wrdata, and the times at which a trace crosses a level.

The benches write with ``set wr_singlescale`` and ``set wr_vecnames``, so a table holds
one header line of names, the first of which is the scale (time or the swept source),
and one row of numbers for each point.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A table is missing, cut off or garbled, or a wanted edge never happens."""


# Tables

def read_table(path, wanted=()):
    """Read a wrdata table into {name: array}, the scale under its own header name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")
    names, rows = [name.lower() for name in lines[0]], lines[1:]
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: the first line is not a header of names")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a name appears twice in the header")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise WaveformError(f"{path}:{number}: {len(row)} columns where the header has {len(names)}")
        if not all(_is_number(word) for word in row):
            raise WaveformError(f"{path}:{number}: a value is not a finite number")
    data = np.array(rows, dtype=float)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: the scale {names[0]} runs backwards")
    table = {name: data[:, column] for column, name in enumerate(names)}
    table["scale"] = data[:, 0]
    missing = [name for name in wanted if name.lower() not in table]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    return table


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


# Edges

def crossings(time, value, level, edge="either"):
    """Every time at which value passes level, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if edge not in ("rise", "fall", "either"):
        raise ValueError(f"edge is rise, fall or either, not {edge!r}")
    above = value >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        rising = bool(above[index + 1])
        if edge == "either" or rising == (edge == "rise"):
            v0, v1 = value[index], value[index + 1]
            share = (level - v0) / (v1 - v0)
            found.append(float(time[index] + share * (time[index + 1] - time[index])))
    return found


def first_crossing(time, value, level, edge, after=-math.inf, before=math.inf, name="trace"):
    """The first crossing in the window (after, before); a missing edge is an error."""
    for moment in crossings(time, value, level, edge):
        if after < moment < before:
            return moment
    raise WaveformError(f"{name} has no {edge} edge through {level:g} between {after:g} and {before:g}")


def value_at(time, value, moment):
    """The trace at one moment, interpolated; a moment outside the trace is an error."""
    time = np.asarray(time, float)
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:g} lies outside the trace ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(moment, time, value))


# Post scripts

def print_figures(tool, compute, number="{:.4g}"):
    """Print compute()'s figures as 'name = value' lines; a bad input prints none and returns 1."""
    try:
        figures = compute()
    except WaveformError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {number.format(value)}")
    return 0


def print_table_figures(tool, argv, table, figures, number="{:.4g}"):
    """print_figures of figures(FOLDER/table), FOLDER the first argument or $SIGNOFF_DIR; 2 without either."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return print_figures(tool, lambda: figures(Path(folder) / table), number)
