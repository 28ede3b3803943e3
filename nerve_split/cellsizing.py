# ---------------------------------------------------------------------------
# nerve_split/cellsizing.py  cell width trials against the conventional 6T
# ---------------------------------------------------------------------------
"""Runs the cell bench on trial widths of the asymmetric cell.

``python3 -m nerve_split.cellsizing [NAME ...]`` writes each trial's copy of
spice/ns_cell.sp and a configuration that includes signoff/nerve_split.toml
into build/sizing, runs ``signoff sim`` on the cell bench at the sf and fs
corners with 40 mismatch samples, and prints the worst mean less three
sigma of both cells' read SNM and write margin from the values that signoff
wrote. With no name it runs every trial of TRIALS.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("N1", "NA", "P1", "P2", "N2", "NR")
CORNERS = "sf,fs"
SAMPLES = 40

# Trials in the order they were run, widths in um
TRIALS = {
    "first_cut": (0.48, 0.42, 0.15, 0.20, 0.15, 0.37),
    "t02": (0.48, 0.42, 0.15, 0.15, 0.15, 0.42),
    "t03": (0.50, 0.36, 0.15, 0.15, 0.15, 0.40),
    "t04": (0.52, 0.36, 0.15, 0.15, 0.15, 0.38),
    "t05": (0.48, 0.42, 0.15, 0.15, 0.30, 0.42),
    "t06": (0.48, 0.38, 0.15, 0.20, 0.20, 0.37),
    "t07": (0.50, 0.38, 0.15, 0.15, 0.15, 0.40),
    "t08": (0.48, 0.42, 0.15, 0.15, 0.42, 0.42),
    "t09": (0.50, 0.38, 0.15, 0.15, 0.40, 0.40),
    "t10": (0.52, 0.38, 0.15, 0.15, 0.38, 0.38),
    "t11": (0.48, 0.40, 0.15, 0.20, 0.37, 0.37),
    "t12": (0.50, 0.40, 0.15, 0.15, 0.40, 0.40),
    "t13": (0.52, 0.40, 0.15, 0.15, 0.38, 0.38),
    "t14": (0.54, 0.38, 0.15, 0.15, 0.36, 0.36),
    "t15": (0.50, 0.38, 0.15, 0.20, 0.35, 0.35),
    "t16": (0.52, 0.39, 0.15, 0.15, 0.30, 0.38),
    "t17": (0.53, 0.38, 0.15, 0.15, 0.37, 0.37),
    "t18": (0.52, 0.38, 0.15, 0.15, 0.30, 0.38),
    "t19": (0.52, 0.38, 0.15, 0.15, 0.25, 0.38),
    "chosen": (0.52, 0.39, 0.15, 0.15, 0.22, 0.38),
    "t21": (0.52, 0.40, 0.15, 0.15, 0.25, 0.38),
    "t22": (0.52, 0.39, 0.15, 0.15, 0.25, 0.38),
    "t23": (0.52, 0.39, 0.15, 0.15, 0.20, 0.38),
}

# Rows of signoff/nerve_split.toml; signoff sim holds every row to the
# corners given, so each conventional-cell row serves for both corners.
ROWS = {"rsnm": "read_snm", "wm": "write_margin", "conv_rsnm": "conv_rsnm_typ", "conv_wm": "conv_wm_typ"}


class SizingError(Exception):
    """A trial that could not be written, run or read."""


# ---------------------------------------------------------------- trial netlist

def trial_netlist(text, widths):
    """spice/ns_cell.sp with each device's width and junctions replaced."""
    for device, width in zip(DEVICES, widths):
        pattern = re.compile(rf"^(X{device}\s+(?:\S+\s+){{4}}sg13_lv_\w+)\s+w=\S+ l=(\S+) ad=\S+ as=\S+ pd=\S+ ps=\S+", re.M)
        junction = f"ad={width * 0.34:.4f}p as={width * 0.34:.4f}p pd={2 * (width + 0.34):.2f}u ps={2 * (width + 0.34):.2f}u"
        text, count = pattern.subn(lambda match: f"{match[1]} w={width:.2f}u l={match[2]} {junction}", text)
        if count != 1:
            raise SizingError(f"device X{device} appears {count} times in the cell netlist")
    return text


def write_trial(name, widths, folder):
    folder = Path(folder)
    (folder / name).mkdir(parents=True, exist_ok=True)
    (folder / name / "ns_cell.sp").write_text(trial_netlist((ROOT / "spice" / "ns_cell.sp").read_text(), widths))
    config = folder / f"{name}.toml"
    config.write_text(f'include = "signoff/nerve_split.toml"\n\n[[cell]]\nname = "ns_cell"\n'
                      f'schematic = "{(folder / name / "ns_cell.sp").relative_to(ROOT)}"\n')
    return config


# ---------------------------------------------------------------- figures

def worst_rows(path):
    """{row: least value} over every place in signoff's values.csv of a run."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    least = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise SizingError(f"{path}: a record without a number: {record}") from None
            least[record["row"]] = min(value, least.get(record["row"], value))
    missing = [row for row in ROWS.values() if row not in least]
    if missing:
        raise SizingError(f"{path}: no values for {', '.join(missing)}")
    return {key: least[row] for key, row in ROWS.items()}


def ratios(worst):
    """The asymmetric cell's figures over the conventional cell's."""
    return worst["rsnm"] / worst["conv_rsnm"], worst["wm"] / worst["conv_wm"]


# ---------------------------------------------------------------- runs

def run(name, widths, folder=ROOT / "build" / "sizing", jobs=3):
    config = write_trial(name, widths, folder)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "cell", "--corner", CORNERS,
               "--samples", str(SAMPLES), "-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SizingError(f"{name}: signoff sim exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return worst_rows(ROOT / "build" / "signoff" / f"{config.stem}.sim.cell" / "spec" / "values.csv")


def main(argv):
    names = argv[1:] or list(TRIALS)
    print(f"{'trial':<16}" + "".join(f"{device:>6}" for device in DEVICES)
          + f"{'rsnm':>8}{'conv':>8}{'wm':>8}{'conv':>8}{'rsnm/':>8}{'wm/':>7}")
    for name in names:
        try:
            worst = run(name, TRIALS[name])
        except (KeyError, SizingError) as error:
            print(f"cellsizing: {error}", file=sys.stderr)
            return 1
        read, write = ratios(worst)
        print(f"{name:<16}" + "".join(f"{width:>6.2f}" for width in TRIALS[name])
              + "".join(f"{worst[key]:>8.1f}" for key in ROWS) + f"{read:>8.3f}{write:>7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
