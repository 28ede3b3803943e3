# ---------------------------------------------------------------------------
# nerve_split/plots.py  datasheet figures from bench runs
# ---------------------------------------------------------------------------
"""Run from the project's root as ``python3 -m nerve_split.plots doc``.

Each figure comes from the runs below, which the script makes with
``signoff sim`` into build/plots/ (``--reuse`` reads the folders that an
earlier call left there instead):

- plot_butterfly.png and plot_write_sweeps.png: one cell run at typ,
  1.08 V and 27 C without mismatch, on the schematic, the same conditions
  as the cell rows apart from their temperatures and samples.
- plot_access.png: access runs at slow and typ over the supply, each at the
  access row's temperatures (0 C and 85 C), on the extracted column.
- plot_vref.png: vref runs at typ, slow and fast without mismatch.
- plot_bitline.png: the bitline rows of a values.csv that ``signoff run``
  or ``signoff sim`` left, given by --values. It is read, never simulated.

Every figure carries a small note naming its run and netlist.
"""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nerve_split import access, cellmargin, readback, sequence, vrefsettle  # noqa: E402
from nerve_split.waveform import WaveformError, read_table  # noqa: E402

CONFIG = "signoff/nerve_split.toml"
RUNS   = Path("build/plots")
VALUES = Path("build/signoff/nerve_split/spec/values.csv")
CORES  = 2

# ---------------------------------------------------------------- runs
# Each figure's runs, as the bench and its signoff sim options; a bench's
# runs go to RUNS/BENCH.
CELL_RUN   = ("cell", ["--corner", "typ", "--samples", "0", "--at", "vdd=1.08", "--at", "temp=27"])
ACCESS_RUN = ("access", ["--corner", "slow,typ", "--at", "vdd=0.9,1.0,1.08,1.2,1.32"])
VREF_RUN   = ("vref", ["--corner", "typ,slow,fast", "--samples", "0"])

# ---------------------------------------------------------------- limits
BITLINE_LIMIT_MV = 60
ACCESS_LIMIT_NS  = 6
BITLINE_ROWS     = {"bitline_read0": "read '0'", "bitline_read1": "read '1'"}
CORNER_ORDER     = ("typ", "slow", "fast", "sf", "fs")

# ---------------------------------------------------------------- figure style
SIZE    = (6, 4)
DPI     = 100
COLOURS = {"typ": "tab:green", "slow": "tab:blue", "fast": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}


class PlotError(Exception):
    """A run is missing or failed, or a table or values.csv is garbled."""


# ---------------------------------------------------------------- simulation

def simulate(run, reuse):
    """The spec folder of one bench's runs, made by signoff sim unless reused."""
    bench, options = run
    out = RUNS / bench
    if not reuse:
        command = ["signoff", "sim", CONFIG, bench, *options, "-j", str(CORES), "--out", str(out)]
        print(" ".join(command), flush=True)
        finished = subprocess.run(command)
        if finished.returncode != 0:
            raise PlotError(f"{' '.join(command)} exited with {finished.returncode}")
    folder = out / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no runs of the {bench} bench")
    return folder


def run_folders(folder):
    """Every run folder of a bench, keyed by (corner, {name: value})."""
    found = []
    for path in sorted(item for item in Path(folder).iterdir() if item.is_dir()):
        corner, *words = path.name.split("_")
        if len(words) % 2:
            raise PlotError(f"{path}: the folder name is not CORNER followed by NAME_VALUE pairs")
        found.append((corner, dict(zip(words[::2], words[1::2])), path))
    if not found:
        raise PlotError(f"{folder}: no run folders")
    return found


def netlists(out):
    """Which blocks a run simulated as extracted layout, from the netlists signoff wrote."""
    folder = Path(out) / "netlists"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no netlists, so the run's netlist kinds are unknown")
    files = [path.name for path in folder.glob("*.spice")]
    extracted = sorted(name.split(".")[0] for name in files if not name.endswith(".schematic.spice"))
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, the rest schematic"


def note(figure, text):
    figure.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=7, color="0.4")


def save(figure, target):
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"wrote {target} ({Path(target).stat().st_size // 1024} kB)")


# ---------------------------------------------------------------- values.csv

def read_values(path):
    """Rows of a signoff values.csv as dicts; a missing, garbled or empty file is an error."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no values.csv, so no run to plot (run signoff run or signoff sim first)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise PlotError(f"{path}: the first line is not the header {','.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise PlotError(f"{path}:{number}: {len(line)} fields where the header has {len(header)}")
        row = dict(zip(header, line))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise PlotError(f"{path}:{number}: the value {row['value']!r} is not a number") from None
        if not math.isfinite(row["value"]) or not row["where"].strip():
            raise PlotError(f"{path}:{number}: no finite value or no place")
        rows.append(row)
    return rows


def bitline_points(rows):
    """{row: {corner: [mV, ...]}} of the bitline rows, each corner's samples in file order."""
    points = {}
    for row in rows:
        if row["row"] not in BITLINE_ROWS:
            continue
        if row["unit"] != "mV":
            raise PlotError(f"{row['row']} at {row['where']} is in {row['unit']!r}, not mV")
        corner = row["where"].split()[0]
        points.setdefault(row["row"], {}).setdefault(corner, []).append(row["value"])
    missing = [name for name in BITLINE_ROWS if name not in points]
    if missing:
        raise PlotError(f"the values hold no row {', '.join(missing)}")
    return points


def worst(values):
    """The lowest differential, which is the one that the limit holds."""
    if not values:
        raise PlotError("no values to take the worst of")
    return min(values)


def worst_per_corner(points):
    """{row: {corner: lowest mV}}."""
    return {name: {corner: worst(values) for corner, values in corners.items()} for name, corners in points.items()}


def rank(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def corner_order(corners):
    return sorted(corners, key=rank)


# ---------------------------------------------------------------- butterfly

def cell_note(corner, where, folder):
    return (f"signoff sim cell, {corner}, {where['vdd']} V, {float(where['temp']):g} C, no mismatch, "
            f"{netlists(folder.parent.parent)}")


def plot_butterfly(folder, target):
    """Read butterflies of the asymmetric and the conventional cell, V(QB) against V(Q)."""
    (corner, where, path), = run_folders(folder)
    cell = read_table(path / cellmargin.BUTTERFLY, ("v(q_left)", "v(qb_right)", "v(vdd)"))
    conv = read_table(path / cellmargin.CONV_BUTTERFLY, ("v(qc_left)", "v(qc_right)", "v(vdd)"))
    rsnm = cellmargin.read_margin(cell)
    conv_rsnm = cellmargin.read_margin(conv, cellmargin.CONV_BUTTERFLY, "v(qc_right)", "v(qc_left)")
    vdd = cellmargin.supply(cell, cellmargin.BUTTERFLY)

    figure, axes = plt.subplots(figsize=SIZE)
    sweep = cell["scale"]
    axes.plot(sweep, cell["v(qb_right)"], color="tab:blue", label=f"asymmetric cell, SNM {rsnm * 1e3:.0f} mV")
    axes.plot(cell["v(q_left)"], sweep, color="tab:blue")
    axes.plot(conv["scale"], conv["v(qc_right)"], color="tab:gray", linestyle="--",
              label=f"conventional 6T, SNM {conv_rsnm * 1e3:.0f} mV")
    axes.plot(conv["v(qc_left)"], conv["scale"], color="tab:gray", linestyle="--")
    axes.set_xlabel("V(Q) (V)")
    axes.set_ylabel("V(QB) (V)")
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(loc="center left", bbox_to_anchor=(1.03, 0.5), fontsize=8, frameon=False)
    figure.subplots_adjust(left=0.1, right=0.62, bottom=0.13, top=0.97)
    note(figure, cell_note(corner, where, folder))
    save(figure, target)


# ---------------------------------------------------------------- write sweeps

def phase(table, line, name):
    """The points of one word-line ramp, from where the line leaves 0 to where it reaches VDD."""
    vdd = cellmargin.supply(table, name)
    start, end = cellmargin.ramp_window(table["scale"], table[line], vdd, name)
    inside = (table["scale"] >= start) & (table["scale"] <= end)
    return {key: values[inside] for key, values in table.items()}


def plot_write_sweeps(folder, target):
    """Q and QB against WLR in the reset phase and against WL in the write phase."""
    (corner, where, path), = run_folders(folder)
    table = read_table(path / cellmargin.SWEEPS, ("v(wl)", "v(wlr)", "v(xcell.q)", "v(xcell.qb)", "v(vdd)"))
    margins = cellmargin.write_margins(table)
    vdd = cellmargin.supply(table, cellmargin.SWEEPS)

    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, line, label, margin in zip(panels, ("v(wlr)", "v(wl)"), ("WLR", "WL"), margins):
        points = phase(table, line, f"{cellmargin.SWEEPS} {label}")
        axes.plot(points[line], points["v(xcell.q)"], color="tab:blue", label="Q")
        axes.plot(points[line], points["v(xcell.qb)"], color="tab:red", label="QB")
        axes.axvline(vdd - margin, color="0.3", linestyle=":", linewidth=1)
        axes.text(vdd - margin, 0.5 * vdd, f" margin\n {margin * 1e3:.0f} mV", fontsize=8, va="center")
        axes.set_xlabel(f"V({label}) (V)")
        axes.set_xlim(0, vdd)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("Cell node (V)")
    panels[0].legend(loc="center left", fontsize=8)
    figure.tight_layout()
    note(figure, cell_note(corner, where, folder))
    save(figure, target)


# ---------------------------------------------------------------- bitline

def plot_bitline(values, target):
    """Every sample's differential at SAE per corner, read '0' and read '1', with the limit."""
    rows = read_values(values)
    points = bitline_points(rows)
    lowest = worst_per_corner(points)
    corners = corner_order({corner for per_row in points.values() for corner in per_row})
    out = Path(values).parent.parent
    kinds = netlists(out) if (out / "netlists").is_dir() else " and ".join(
        sorted({row["netlist"] for row in rows if row["row"] in BITLINE_ROWS}))

    figure, axes = plt.subplots(figsize=SIZE)
    for offset, (name, label), colour in zip((-0.12, 0.12), BITLINE_ROWS.items(), ("tab:blue", "tab:red")):
        for index, corner in enumerate(corners):
            samples = points[name].get(corner, [])
            axes.scatter(np.full(len(samples), index + offset), samples, s=12, color=colour, alpha=0.5,
                         label=label if index == 0 else None)
            if samples:
                axes.plot([index + offset - 0.08, index + offset + 0.08], [lowest[name][corner]] * 2, color=colour)
    axes.axhline(BITLINE_LIMIT_MV, color="black", linestyle="--", linewidth=1, label=f"limit {BITLINE_LIMIT_MV} mV")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlabel("Corner")
    axes.set_ylabel("Differential at SAE (mV)")
    axes.set_ylim(0, None)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    note(figure, f"{values}, {kinds}, bar: worst sample")
    save(figure, target)


# ---------------------------------------------------------------- access

def access_time(path):
    """Clock-to-data access time of one run in seconds, worse of read '0' and read '1'."""
    make, memory = sequence.SEQUENCES["access"]
    table = read_table(path / "access.txt", ["v(vdd)", "v(clk)", *readback.OUTPUTS])
    times = access.access_times(table, make(), memory)
    return max(times["rise"] + times["fall"]), float(np.median(table["v(vdd)"]))


def plot_access(folder, target):
    """Access time against supply at each corner and temperature, with the limit."""
    curves = {}
    for corner, where, path in run_folders(folder):
        if "temp" not in where:
            raise PlotError(f"{path}: the folder name gives no temperature")
        seconds, vdd = access_time(path)
        curves.setdefault((corner, float(where["temp"])), []).append((vdd, seconds * 1e9))

    figure, axes = plt.subplots(figsize=SIZE)
    for (corner, temp), found in sorted(curves.items(), key=lambda item: (rank(item[0][0]), item[0][1])):
        supply, nanoseconds = zip(*sorted(found))
        axes.plot(supply, nanoseconds, marker="o", markersize=4, color=COLOURS.get(corner),
                  linestyle="-" if temp < 50 else ":", label=f"{corner}, {temp:g} C")
    axes.axhline(ACCESS_LIMIT_NS, color="black", linestyle="--", linewidth=1, label=f"limit {ACCESS_LIMIT_NS} ns")
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Clock to data (ns)")
    axes.set_ylim(0, max(1.2 * ACCESS_LIMIT_NS, 1.1 * max(ns for found in curves.values() for _vdd, ns in found)))
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    note(figure, f"signoff sim access, {netlists(folder.parent.parent)}")
    save(figure, target)


# ---------------------------------------------------------------- reference supply

def vref_levels(path):
    """Mean settled VREF per margin code of one run, and the supply, in volts."""
    table = read_table(path / vrefsettle.TABLE, vrefsettle.COLUMNS)
    pulses = vrefsettle.read_pulses(table)
    found = vrefsettle.transitions(table, read_start=pulses[0][0])
    vrefsettle.require_every_change(found)
    levels = vrefsettle.settled_levels(table, found)
    means = {code: float(np.mean([sample["v(vref)"] for sample in levels[code]])) for code in vrefsettle.ORDER}
    return means, float(np.median(table["v(vdd)"]))


def plot_vref(folder, target):
    """Settled VREF per margin code in the order 10, 00, 01, 11, one line per corner."""
    runs = sorted(run_folders(folder), key=lambda run: rank(run[0]))
    codes = vrefsettle.ORDER

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, where, path in runs:
        levels, vdd = vref_levels(path)
        axes.plot(range(len(codes)), [levels[code] for code in codes], marker="o", color=COLOURS.get(corner),
                  label=f"{corner}, {vdd:.2f} V")
    axes.set_xticks(range(len(codes)), [f"MC = {code}" for code in codes])
    axes.set_xlabel("Margin code")
    axes.set_ylabel("Settled VREF (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    note(figure, f"signoff sim vref, no mismatch, {netlists(folder.parent.parent)}")
    save(figure, target)


# ---------------------------------------------------------------- main

FIGURES = ("butterfly", "write_sweeps", "bitline", "access", "vref")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nerve_split.plots")
    parser.add_argument("out", type=Path, help="folder for the PNGs (doc)")
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv holding the bitline rows")
    parser.add_argument("--reuse", action="store_true", help="read the runs left in build/plots, run nothing")
    parser.add_argument("--only", nargs="+", choices=FIGURES, default=FIGURES, help="these figures alone")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)

    def target(name):
        return arguments.out / f"plot_{name}.png"

    try:
        # Bitline first, because it needs no simulation and fails fastest
        if "bitline" in arguments.only:
            plot_bitline(arguments.values, target("bitline"))
        if {"butterfly", "write_sweeps"} & set(arguments.only):
            cell = simulate(CELL_RUN, arguments.reuse)
            if "butterfly" in arguments.only:
                plot_butterfly(cell, target("butterfly"))
            if "write_sweeps" in arguments.only:
                plot_write_sweeps(cell, target("write_sweeps"))
        if "vref" in arguments.only:
            plot_vref(simulate(VREF_RUN, arguments.reuse), target("vref"))
        if "access" in arguments.only:
            plot_access(simulate(ACCESS_RUN, arguments.reuse), target("access"))
    except (PlotError, WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
