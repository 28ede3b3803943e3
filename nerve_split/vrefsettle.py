# ---------------------------------------------------------------------------
# nerve_split/vrefsettle.py  reference supply settling, order, droop, current
# ---------------------------------------------------------------------------
"""Figures of the vref bench, from the table that benches/vref.sp writes.

Run from the project root as ``python3 -m nerve_split.vrefsettle [FOLDER]``;
the folder defaults to $SIGNOFF_DIR. Either every figure is printed or none.
"""

import itertools
import sys
from dataclasses import dataclass

import numpy as np

from nerve_split.waveform import WaveformError, crossings, print_table_figures, read_table, value_at

# ---------------------------------------------------------------- ladder
# spice/ns_vref.sp chains UNITS identical rhigh units from the foot (unit
# node 0) to VDD, and each code's tap is a unit node, so its share of
# (VDD - foot) is an exact ratio. tests/test_vrefsettle.py holds the
# netlist to these numbers.
UNITS   = 30
TAPS    = {"10": 16, "00": 18, "01": 20, "11": 22}
ORDER   = ("10", "00", "01", "11")

# The read train runs at 01. Its tap is high enough for a large charge per
# read and central enough for a slow recovery, and over the corners its dip
# is the largest of the four or within 0.3 mV of it (doc/vref.rst).
TRAIN_CODE = "01"

# ---------------------------------------------------------------- measurement
TABLE   = "vref_wave.txt"
COLUMNS = ("time", "v(mc0)", "v(mc1)", "v(vref)", "v(xdut.foot)", "v(vdd)", "i(vladder)", "v(refe)", "v(rwla)", "v(rwlb)")
LINES   = ("v(rwla)", "v(rwlb)")

BAND           = 5e-3     # V, settled once VREF stays this close to its final value
MERGE          = 5e-9     # s, MC0 and MC1 edges closer than this are one code change
HOLD_GUARD     = 1e-9     # s, a hold ends this long before the next event
SETTLED_GUARD  = 5e-9     # s, least time between settling and the end of a hold
DRIFT_WINDOW   = 10e-9    # s, last stretch of a hold
DRIFT          = 1e-3     # V, most that VREF may move in that stretch
CURRENT_WINDOW = 10e-9    # s, static current averaged over this before the train
LEAST_READS    = 12       # reads in the train
STILL_GROWING  = 0.25e-3  # V, most that the last dip may exceed the one two reads before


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


# ---------------------------------------------------------------- read train

def read_pulses(table):
    """Start and end of every read, from REFE at half VDD."""
    time, enable = table["time"], table["v(refe)"]
    half = 0.5 * float(np.median(table["v(vdd)"]))
    rises, falls = crossings(time, enable, half, "rise"), crossings(time, enable, half, "fall")
    if len(rises) < LEAST_READS:
        raise WaveformError(f"the train has {len(rises)} reads, fewer than {LEAST_READS}")
    paired = all(rise < fall for rise, fall in zip(rises, falls)) and all(fall < rise for fall, rise in zip(falls, rises[1:]))
    if len(falls) != len(rises) or not paired:
        raise WaveformError(f"REFE rises {len(rises)} and falls {len(falls)} times, not once each a read")
    return list(zip(rises, falls))


def require_alternating(table, pulses):
    """Each read opens exactly one reference line, and the two lines take turns."""
    time, vref = table["time"], table["v(vref)"]
    opened = []
    for start, end in pulses:
        inside = (time > start) & (time < end)
        half = 0.5 * value_at(time, vref, start)
        high = [name for name in LINES if float(np.max(table[name][inside], initial=-np.inf)) > half]
        if len(high) != 1:
            raise WaveformError(f"the read at {start * 1e9:.2f} ns opens {len(high)} reference lines, not one")
        opened.append(high[0])
    if any(first == second for first, second in zip(opened, opened[1:])):
        raise WaveformError("the reads do not alternate between the two reference lines")


def dips(table, pulses):
    """VREF settled before the train less its lowest value during each read.

    The reservoirs recover slowly through the ladder between reads, so the
    dips are counted from the level before the first read, and the last two
    must show that the train ran long enough for them to stop growing.
    """
    time, vref = table["time"], table["v(vref)"]
    before = value_at(time, vref, pulses[0][0] - HOLD_GUARD)
    found = []
    for start, end in pulses:
        inside = (time > start) & (time < end)
        lowest = min(float(np.min(vref[inside], initial=np.inf)), value_at(time, vref, start), value_at(time, vref, end))
        found.append(before - lowest)
    if found[-1] - found[-3] > STILL_GROWING:
        raise WaveformError(f"the dip still grows by {(found[-1] - found[-3]) * 1e3:.2f} mV over the last two reads")
    return found


def ladder_current(table, before):
    """Mean current that the block takes from its supply over a quiet window."""
    time = table["time"]
    start = before - CURRENT_WINDOW
    if start < time[0]:
        raise WaveformError("the run has no quiet window for the static current before the train")
    inside = (time > start) & (time < before)
    moments = np.concatenate(([start], time[inside], [before]))
    current = np.interp(moments, time, table["i(vladder)"])
    return -float(np.trapezoid(current, moments) / CURRENT_WINDOW)


# ---------------------------------------------------------------- figures

def figures(path):
    """Every figure of the bench, or a WaveformError."""
    table = read_table(path, COLUMNS)
    pulses = read_pulses(table)
    first = pulses[0][0]
    found = transitions(table, read_start=first)
    require_every_change(found)
    if found[-1].edge > first or found[-1].new != TRAIN_CODE:
        raise WaveformError(f"the read train does not run at the code {TRAIN_CODE} alone")
    require_alternating(table, pulses)
    settle, _ = worst_settling(table, found)
    levels = settled_levels(table, found)
    train = dips(table, pulses)
    return {
        "settle_ns":      settle * 1e9,
        "order_step_mv":  order_step(levels) * 1e3,
        "tap_error_mv":   tap_error(levels) * 1e3,
        "droop_mv":       max(train) * 1e3,
        "droop_first_mv": train[0] * 1e3,
        "ladder_ua":      ladder_current(table, first - HOLD_GUARD) * 1e6,
    }


def main(argv=None):
    return print_table_figures("vrefsettle", argv, TABLE, figures, "{:.3f}")


if __name__ == "__main__":
    sys.exit(main())
