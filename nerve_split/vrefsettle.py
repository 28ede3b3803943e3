# ---------------------------------------------------------------------------
# nerve_split/vrefsettle.py  reference supply settling, order, droop, current
# ---------------------------------------------------------------------------
"""Figures of the vref bench, from the table that benches/vref.sp writes.

Run from the project root as ``python3 -m nerve_split.vrefsettle [FOLDER]``;
the folder defaults to $SIGNOFF_DIR. Either every figure is printed or none.
"""

import itertools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nerve_split.waveform import WaveformError, crossings, print_figures, read_table, value_at

# ---------------------------------------------------------------- ladder
# spice/ns_vref.sp chains UNITS identical rhigh units from the foot (unit
# node 0) to VDD, and each code's tap is a unit node, so its share of
# (VDD - foot) is an exact ratio. tests/test_vrefsettle.py holds the
# netlist to these numbers.
UNITS   = 30
TAPS    = {"10": 16, "00": 18, "01": 20, "11": 22}
ORDER   = ("10", "00", "01", "11")
NOMINAL = "00"

# ---------------------------------------------------------------- measurement
TABLE   = "vref_wave.txt"
COLUMNS = ("time", "v(mc0)", "v(mc1)", "v(vref)", "v(xdut.foot)", "v(vdd)", "i(vladder)", "v(rwla_in)")

BAND           = 5e-3   # V, settled once VREF stays this close to its final value
MERGE          = 5e-9   # s, MC0 and MC1 edges closer than this are one code change
HOLD_GUARD     = 1e-9   # s, a hold ends this long before the next event
SETTLED_GUARD  = 5e-9   # s, least time between settling and the end of a hold
DRIFT_WINDOW   = 10e-9  # s, last stretch of a hold
DRIFT          = 1e-3   # V, most that VREF may move in that stretch
CURRENT_WINDOW = 10e-9  # s, static current averaged over this before the read


@dataclass
class Transition:
    """One margin-code change: its MC edge, both codes, and the end of the new code's hold."""

    edge: float
    old: str
    new: str
    end: float

    def __str__(self):
        return f"{self.old}->{self.new} at {self.edge * 1e9:.2f} ns"


# ---------------------------------------------------------------- codes

def code_at(table, moment, half):
    """The code as MC1 MC0, so '10' is MC1 high and MC0 low."""
    bits = [value_at(table["time"], table[name], moment) > half for name in ("v(mc1)", "v(mc0)")]
    return "".join("1" if bit else "0" for bit in bits)


def transitions(table, read_start=None):
    """Every code change, dated by the first 50% crossing of MC0 or MC1 at the pins."""
    time = table["time"]
    half = 0.5 * float(np.median(table["v(vdd)"]))
    edges = sorted(crossings(time, table["v(mc0)"], half) + crossings(time, table["v(mc1)"], half))
    groups = []
    for moment in edges:
        if groups and moment - groups[-1][-1] < MERGE:
            groups[-1].append(moment)
        else:
            groups.append([moment])

    events = [group[0] for group in groups[1:]] + [time[-1] + HOLD_GUARD]
    if read_start is not None:
        events.append(read_start)
    found = []
    for index, group in enumerate(groups):
        before = 0.5 * ((groups[index - 1][-1] if index else time[0]) + group[0])
        end = min(moment for moment in events if moment > group[-1]) - HOLD_GUARD
        if end <= group[-1]:
            raise WaveformError(f"the code change at {group[0] * 1e9:.2f} ns has no hold after it")
        old, new = code_at(table, before, half), code_at(table, end, half)
        if old == new:
            raise WaveformError(f"MC moves at {group[0] * 1e9:.2f} ns but the code stays {old}")
        found.append(Transition(group[0], old, new, end))
    return found


def require_every_change(found):
    """All twelve ordered changes between the four codes must be in the run."""
    missing = sorted(set(itertools.permutations(ORDER, 2)) - {(step.old, step.new) for step in found})
    if missing:
        raise WaveformError("the run has no code change " + ", ".join(f"{old}->{new}" for old, new in missing))


# ---------------------------------------------------------------- settling

def settle_time(time, value, start, end, band=BAND):
    """Time from start until value stays within band of its value at end."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"the window {start:g} s to {end:g} s lies outside the trace")
    final = value_at(time, value, end)
    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    error = np.abs(np.interp(moments, time, value) - final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    e0, e1 = error[last], error[last + 1]
    settled = moments[last] + (e0 - band) / (e0 - e1) * (moments[last + 1] - moments[last])
    if end - settled < SETTLED_GUARD:
        raise WaveformError(f"VREF is not within {band * 1e3:g} mV of its final value until {settled * 1e9:.2f} ns")
    return float(settled - start)


def require_still(time, value, start, end):
    """VREF must have stopped moving before a hold ends, or its final value means nothing."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    since = max(start, end - DRIFT_WINDOW)
    inside = (time > since) & (time < end)
    stretch = np.concatenate(([value_at(time, value, since)], value[inside], [value_at(time, value, end)]))
    moved = float(np.max(stretch) - np.min(stretch))
    if moved > DRIFT:
        raise WaveformError(f"VREF still moves {moved * 1e3:.2f} mV in the {(end - since) * 1e9:g} ns before {end * 1e9:.2f} ns")


def worst_settling(table, found):
    """The longest settling over the code changes, and its change."""
    time, vref = table["time"], table["v(vref)"]
    for step in found:
        require_still(time, vref, step.edge, step.end)
    return max(((settle_time(time, vref, step.edge, step.end), step) for step in found), key=lambda pair: pair[0])


# ---------------------------------------------------------------- levels

def settled_levels(table, found):
    """VREF, foot and VDD at the end of each hold, grouped by code."""
    levels = {}
    for step in found:
        sample = {name: value_at(table["time"], table[name], step.end) for name in ("v(vref)", "v(xdut.foot)", "v(vdd)")}
        levels.setdefault(step.new, []).append(sample)
    return levels


def order_step(levels):
    """Smallest rise from one code to the next in ORDER; negative where two are swapped."""
    mean = {code: float(np.mean([sample["v(vref)"] for sample in levels[code]])) for code in ORDER}
    return min(mean[high] - mean[low] for low, high in zip(ORDER, ORDER[1:]))


def intended(code, foot, vdd):
    """The tap voltage that the ladder's ratio gives for one code."""
    return foot + TAPS[code] / UNITS * (vdd - foot)


def tap_error(levels):
    """Largest distance between a settled VREF and its intended tap."""
    return max(abs(sample["v(vref)"] - intended(code, sample["v(xdut.foot)"], sample["v(vdd)"]))
               for code in ORDER for sample in levels[code])


# ---------------------------------------------------------------- read

def read_pulse(table):
    """Start and end of the one read, from the driver input at half VDD."""
    time, drive = table["time"], table["v(rwla_in)"]
    half = 0.5 * float(np.median(table["v(vdd)"]))
    falls, rises = crossings(time, drive, half, "fall"), crossings(time, drive, half, "rise")
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise WaveformError(f"the reference word line opens {len(falls)} and closes {len(rises)} times, not once each")
    return falls[0], rises[0]


def droop(table, start, end):
    """VREF just before the read less its lowest value during the read."""
    time, vref = table["time"], table["v(vref)"]
    inside = (time > start) & (time < end)
    lowest = min(float(np.min(vref[inside], initial=np.inf)), value_at(time, vref, end))
    return value_at(time, vref, start - HOLD_GUARD) - lowest


def ladder_current(table, before):
    """Mean current that the block takes from its supply over a quiet window."""
    time = table["time"]
    start = before - CURRENT_WINDOW
    if start < time[0]:
        raise WaveformError("the run has no quiet window for the static current before the read")
    inside = (time > start) & (time < before)
    moments = np.concatenate(([start], time[inside], [before]))
    current = np.interp(moments, time, table["i(vladder)"])
    return -float(np.trapezoid(current, moments) / CURRENT_WINDOW)


# ---------------------------------------------------------------- figures

def figures(path):
    """Every figure of the bench, or a WaveformError."""
    table = read_table(path, COLUMNS)
    start, end = read_pulse(table)
    found = transitions(table, read_start=start)
    require_every_change(found)
    earlier = [step for step in found if step.edge < start]
    if not earlier or earlier[-1].new != NOMINAL:
        raise WaveformError(f"the read does not come at the nominal code {NOMINAL}")
    settle, _ = worst_settling(table, found)
    levels = settled_levels(table, found)
    return {
        "settle_ns":     settle * 1e9,
        "order_step_mv": order_step(levels) * 1e3,
        "tap_error_mv":  tap_error(levels) * 1e3,
        "droop_mv":      droop(table, start, end) * 1e3,
        "ladder_ua":     ladder_current(table, start - HOLD_GUARD) * 1e6,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vrefsettle: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return print_figures("vrefsettle", lambda: figures(Path(folder) / TABLE), "{:.3f}")


if __name__ == "__main__":
    sys.exit(main())
