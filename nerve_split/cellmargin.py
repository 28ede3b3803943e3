# ---------------------------------------------------------------------------
# nerve_split/cellmargin.py  read SNM and word-line sweep write margins
# ---------------------------------------------------------------------------
"""Figures of the cell bench, from the tables that benches/cell.sp writes.

The asymmetric cell's figures come first, then those of the iso-area
conventional 6T under the same conditions, prefixed conv_.

Run from the project's root as ``python3 -m nerve_split.cellmargin`` after the deck;
the tables are read from $SIGNOFF_DIR, or from the current folder without it.
"""

import os
import sys
from pathlib import Path

import numpy as np

from nerve_split import snm
from nerve_split.waveform import WaveformError, first_crossing, print_figures, read_table, value_at

BUTTERFLY = "butterfly.txt"
SWEEPS = "sweeps.txt"
CONV_BUTTERFLY = "conv_butterfly.txt"
CONV_SWEEPS = "conv_sweeps.txt"

# Least |Q - QB| of a held state, as a share of VDD
HELD = 0.5


# ---------------------------------------------------------------- supply

def supply(table, name):
    """The one supply level of a table; a supply that moves is an error."""
    vdd = table["v(vdd)"]
    if not 0.5 < vdd.mean() < 2.0 or np.ptp(vdd) > 1e-3:
        raise WaveformError(f"{name}: v(vdd) is not one steady supply level ({vdd.min():g} to {vdd.max():g} V)")
    return float(vdd.mean())


# ---------------------------------------------------------------- read SNM

def read_margin(table, name=BUTTERFLY, right="v(qb_right)", left="v(q_left)"):
    """Read SNM in volts, from the halves' curves over one input sweep.

    right is the half that drives QB from Q, left the half that drives Q from QB.
    """
    vdd = supply(table, name)
    sweep = table["scale"]
    if sweep[0] > 0.01 * vdd or sweep[-1] < 0.99 * vdd:
        raise WaveformError(f"{name}: the sweep covers {sweep[0]:g} to {sweep[-1]:g} V, not 0 to {vdd:g} V")
    return snm.read_snm(sweep, table[right], sweep, table[left])


# ---------------------------------------------------------------- write margins

def ramp_window(scale, line, vdd, name):
    """Where a word line leaves 0 and where it reaches VDD, on the sweep's scale."""
    start = first_crossing(scale, line, 0.001 * vdd, "rise", name=name)
    end = first_crossing(scale, line, 0.999 * vdd, "rise", after=start, name=name)
    return start, end


def flip_margin(scale, line, q, qb, vdd, writes, name):
    """VDD less the word-line level at which Q and QB cross, in volts.

    writes is the bit that the rising line forces into Q. The cell must hold the
    other bit where the line leaves 0 and the new one where it reaches VDD, and
    Q and QB must cross in between; a cell that has not flipped by then is an
    error, never a margin.
    """
    start, end = ramp_window(scale, line, vdd, name)
    difference = np.asarray(q, float) - np.asarray(qb, float)
    before, after = value_at(scale, difference, start), value_at(scale, difference, end)
    sign = 1 if writes == 1 else -1
    if -sign * before < HELD * vdd:
        raise WaveformError(f"{name}: the cell does not hold '{1 - writes}' when the line leaves 0 (Q - QB = {before:.3f} V)")
    if sign * after < HELD * vdd:
        raise WaveformError(f"{name}: the cell does not hold '{writes}' with the line at VDD (Q - QB = {after:.3f} V)")
    moment = first_crossing(scale, difference, 0.0, "rise" if writes == 1 else "fall",
                            after=start, before=end, name=f"{name} Q - QB")
    return vdd - value_at(scale, line, moment)


def sweep_margins(table, name, cell, phases):
    """Margins in volts of one swept cell, for each (line, bit written, label) phase."""
    vdd = supply(table, name)
    scale, q, qb = table["scale"], table[f"v({cell}.q)"], table[f"v({cell}.qb)"]
    return tuple(flip_margin(scale, table[line], q, qb, vdd, writes=writes, name=f"{name} {label}")
                 for line, writes, label in phases)


def write_margins(table, name=SWEEPS):
    """Reset-phase and write-phase margins in volts, from the WLR and WL sweeps."""
    return sweep_margins(table, name, "xcell", (("v(wlr)", 1, "reset phase (WLR)"), ("v(wl)", 0, "write phase (WL)")))


def conv_write_margins(table, name=CONV_SWEEPS):
    """Write-'0' and write-'1' margins of the conventional cell in volts, from its WL sweep."""
    return sweep_margins(table, name, "xconv", (("v(wla)", 0, "write '0' (BL low)"), ("v(wlb)", 1, "write '1' (BLB low)")))


# ---------------------------------------------------------------- figures

def figures(folder):
    """Every figure of one run, in millivolts, in printing order."""
    folder = Path(folder)
    butterfly = read_table(folder / BUTTERFLY, ("v(q_left)", "v(qb_right)", "v(vdd)"))
    sweeps = read_table(folder / SWEEPS, ("v(wl)", "v(wlr)", "v(xcell.q)", "v(xcell.qb)", "v(vdd)"))
    conv_butterfly = read_table(folder / CONV_BUTTERFLY, ("v(qc_left)", "v(qc_right)", "v(vdd)"))
    conv_sweeps = read_table(folder / CONV_SWEEPS, ("v(wla)", "v(wlb)", "v(xconv.q)", "v(xconv.qb)", "v(vdd)"))
    rsnm = read_margin(butterfly, str(folder / BUTTERFLY))
    reset, write = write_margins(sweeps, str(folder / SWEEPS))
    conv_rsnm = read_margin(conv_butterfly, str(folder / CONV_BUTTERFLY), "v(qc_right)", "v(qc_left)")
    zero, one = conv_write_margins(conv_sweeps, str(folder / CONV_SWEEPS))
    return {
        "rsnm_mv": 1e3 * rsnm,
        "wm_reset_mv": 1e3 * reset,
        "wm_write_mv": 1e3 * write,
        "wm_mv": 1e3 * min(reset, write),
        "conv_rsnm_mv": 1e3 * conv_rsnm,
        "conv_wm0_mv": 1e3 * zero,
        "conv_wm1_mv": 1e3 * one,
        "conv_wm_mv": 1e3 * min(zero, one),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return print_figures("cellmargin", lambda: figures(folder), "{:.2f}")


if __name__ == "__main__":
    sys.exit(main())
