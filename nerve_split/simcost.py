# ---------------------------------------------------------------------------
# nerve_split/simcost.py  run time by bench and row from sign-off runs
# ---------------------------------------------------------------------------
"""Time of each run of a ``signoff run`` or ``signoff sim`` folder, summed by
bench and by row.

    python3 -m nerve_split.simcost FOLDER CONFIG

Each run has its own folder, spec/BENCH/POINT, whose first file is written
as the run starts and whose last file as it ends. The span between the two
is the run's time; with one thread a run and no more runs than cores it is
the run's CPU time. A row's time is that of every run that it reads, so
rows that share runs each count them."""

import itertools
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

POINT = re.compile(r"^(?P<corner>[A-Za-z][A-Za-z0-9]*)(?P<changes>(?:_(?:temp|vdd)_-?[\d.]+)*)(?:_sample_(?P<sample>\d+))?$")
CHANGE = re.compile(r"_(temp|vdd)_(-?[\d.]+)")


class CostError(Exception):
    """A run folder, configuration or row that cannot be read."""


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    changes: tuple
    sample: int
    seconds: float


@dataclass
class Row:
    name: str
    bench: str
    corners: list
    at: dict = field(default_factory=dict)
    samples: int = 0


# ---------------------------------------------------------------- runs

def span(folder):
    """Seconds from the first to the last file written in a run folder."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise CostError(f"{folder}: fewer than two files, so no span")
    return max(times) - min(times)


def parse_point(name):
    """(corner, ((condition, value), ...), sample or 0) of a run folder's name."""
    match = POINT.match(name)
    if not match:
        raise CostError(f"run folder {name!r} is not CORNER[_temp_T][_vdd_V][_sample_N]")
    changes = tuple((key, float(value)) for key, value in CHANGE.findall(match.group("changes")))
    return match.group("corner"), changes, int(match.group("sample") or 0)


def collect(folder):
    """Every run under FOLDER/spec, with its span."""
    base = Path(folder) / "spec"
    if not base.is_dir():
        raise CostError(f"{base}: no spec runs")
    runs = []
    for bench in sorted(path for path in base.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, changes, sample = parse_point(point.name)
            runs.append(Run(bench.name, corner, changes, sample, span(point)))
    if not runs:
        raise CostError(f"{base}: no run folders")
    return runs


# ---------------------------------------------------------------- rows

def load_rows(config):
    """Rows of a configuration and the files it includes."""
    config = Path(config)
    if not config.is_file():
        raise CostError(f"{config}: no such configuration")
    data = tomllib.loads(config.read_text())
    merged = []
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        merged.append(tomllib.loads((config.parent.parent / include).read_text()))
    merged.append(data)
    corners = [corner["name"] for part in merged for corner in part.get("corner", [])]
    rows = []
    for part in merged:
        for spec in part.get("spec", []):
            bench = spec.get("figure", "").partition(".")[0]
            if not bench:
                raise CostError(f"row {spec.get('name')} names no figure")
            rows.append(Row(spec["name"], bench, spec.get("corners", corners),
                            spec.get("at", {}), spec.get("samples", 0)))
    return rows


def points_of(row):
    """The (corner, changes) pairs that a row runs."""
    names = sorted(name for name in row.at if name in ("temp", "vdd"))
    values = [row.at[name] if isinstance(row.at[name], list) else [row.at[name]] for name in names]
    combos = [tuple(zip(names, map(float, combo))) for combo in itertools.product(*values)]
    return {(corner, combo) for corner in row.corners for combo in combos}


def row_runs(row, runs):
    wanted = points_of(row)
    return [run for run in runs if run.bench == row.bench and (run.corner, run.changes) in wanted
            and (0 < run.sample <= row.samples if row.samples else run.sample == 0)]


# ---------------------------------------------------------------- tables

def by_bench(runs):
    """[(bench, runs, seconds, longest)], most expensive first."""
    table = {}
    for run in runs:
        count, total, longest = table.get(run.bench, (0, 0.0, 0.0))
        table[run.bench] = (count + 1, total + run.seconds, max(longest, run.seconds))
    return sorted(((bench, *entry) for bench, entry in table.items()), key=lambda entry: -entry[2])


def by_row(rows, runs):
    """[(row, bench, runs, seconds)] for rows with runs in the folder."""
    table = []
    for row in rows:
        found = row_runs(row, runs)
        if found:
            table.append((row.name, row.bench, len(found), sum(run.seconds for run in found)))
    return table


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m nerve_split.simcost FOLDER CONFIG", file=sys.stderr)
        return 2
    try:
        runs, rows = collect(argv[1]), load_rows(argv[2])
    except (CostError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"simcost: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<14}{'runs':>6}{'seconds':>10}{'longest':>10}")
    for bench, count, total, longest in by_bench(runs):
        print(f"{bench:<14}{count:>6}{total:>10.0f}{longest:>10.0f}")
    print(f"{'all':<14}{len(runs):>6}{sum(run.seconds for run in runs):>10.0f}")
    print()
    print(f"{'row':<34}{'bench':<14}{'runs':>6}{'seconds':>10}")
    for name, bench, count, total in by_row(rows, runs):
        print(f"{name:<34}{bench:<14}{count:>6}{total:>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
