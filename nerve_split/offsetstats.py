# ---------------------------------------------------------------------------
# nerve_split/offsetstats.py  offset campaign statistics from sample logs
# ---------------------------------------------------------------------------
"""Mean, sigma and worst sample of the offset bench's mismatch runs.

    python3 -m nerve_split.offsetstats FOLDER [LIMIT0_MV LIMIT1_MV]

FOLDER is a ``signoff sim --out`` folder. Every sample folder under
FOLDER/spec/offset must hold a run.log with both figures; a sample without
them is a failed sample, counted and named, and makes the exit status 1. With
limits, the samples whose offset reaches half the limit are counted too."""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURES = ("offset0_mv", "offset1_mv")
LINE = re.compile(r"^\s*(offset[01]_mv)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


class CampaignError(Exception):
    """No samples, or a sample folder that cannot be read."""


def read_sample(log):
    """{figure: mV} of one run.log; a missing or garbled figure is left out."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


def collect(folder):
    """{corner: ([(sample, {figure: mV})], [failed sample])}."""
    base = Path(folder) / "spec" / "offset"
    if not base.is_dir():
        raise CampaignError(f"{base}: no offset runs")
    corners = defaultdict(lambda: ([], []))
    for sample in sorted(base.iterdir()):
        match = SAMPLE.match(sample.name)
        if not match:
            continue
        log = sample / "run.log"
        found = read_sample(log) if log.is_file() else {}
        good, failed = corners[match.group("corner")]
        number = int(match.group("number"))
        if all(name in found for name in FIGURES):
            good.append((number, found))
        else:
            failed.append(number)
    if not corners:
        raise CampaignError(f"{base}: no sample folders")
    return dict(corners)


def statistics(values):
    """(mean, sigma about the mean, index of the sample farthest from zero)."""
    if len(values) < 2:
        raise CampaignError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(range(len(values)), key=lambda index: abs(values[index]))
    return mean, sigma, worst


def report(folder, limits=None):
    lines, failures = [], 0
    for corner, (good, failed) in sorted(collect(folder).items()):
        failures += len(failed)
        for position, name in enumerate(FIGURES):
            values = [found[name] for _number, found in good]
            mean, sigma, worst = statistics(values)
            line = (f"{corner} {name}: {len(values)} samples, mean {mean:.2f}, sigma {sigma:.2f}, "
                    f"worst {values[worst]:.2f} (sample {good[worst][0]})")
            if limits:
                half = limits[position] / 2
                line += f", {sum(abs(value) >= half for value in values)} at or beyond {half:g}"
            lines.append(line)
        if failed:
            lines.append(f"{corner}: {len(failed)} failed samples: {', '.join(map(str, sorted(failed)))}")
    return lines, failures


def main(argv):
    if len(argv) not in (2, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        limits = [float(argv[2]), float(argv[3])] if len(argv) == 4 else None
        lines, failures = report(argv[1], limits)
    except (CampaignError, ValueError) as error:
        print(f"offsetstats: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
