# ---------------------------------------------------------------------------
# nerve_split/offsetstats.py  offset campaign statistics from sample logs
# ---------------------------------------------------------------------------
"""Mean, sigma and worst sample of the offset bench's mismatch runs.

    python3 -m nerve_split.offsetstats FOLDER SAMPLES CORNER=DIFF0_MV,DIFF1_MV ...

FOLDER is a ``signoff sim --out`` folder, which must hold SAMPLES sample
folders for every corner named, each with a run.log that has both figures.
A sample without them is a failed sample, counted and named. The samples
whose offset reaches half of the corner's worst bitline differential of the
same read are counted too. Any failed, missing or reaching sample makes the
exit status 1."""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from .blockruns import OFFSET_NAMES, BlockRunError, read_offset_log

FIGURES = OFFSET_NAMES
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


class CampaignError(Exception):
    """No samples, or a sample folder that cannot be read."""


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
        good, failed = corners[match.group("corner")]
        number = int(match.group("number"))
        try:
            trips = read_offset_log(sample / "run.log")
        except BlockRunError:
            failed.append(number)
            continue
        good.append((number, {name: trip * 1e3 for name, trip in zip(FIGURES, trips)}))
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


def report(folder, samples, limits):
    """Report lines and the count of failed, missing and reaching samples.

    limits is {corner: (worst read '0' differential, worst read '1' differential)} in mV."""
    found, lines, bad = collect(folder), [], 0
    for corner, pair in limits.items():
        good, failed = found.get(corner, ([], []))
        missing = samples - len(good) - len(failed)
        bad += len(failed) + max(missing, 0)
        for position, name in enumerate(FIGURES):
            values = [entry[name] for _number, entry in good]
            mean, sigma, worst = statistics(values)
            half = pair[position] / 2
            reaching = sum(abs(value) >= half for value in values)
            bad += reaching
            lines.append(f"{corner} {name}: {len(values)} samples, mean {mean:.2f}, sigma {sigma:.2f}, "
                         f"worst {values[worst]:.2f} (sample {good[worst][0]}), {reaching} at or beyond {half:g}")
        if failed:
            lines.append(f"{corner}: {len(failed)} failed samples: {', '.join(map(str, sorted(failed)))}")
        if missing:
            lines.append(f"{corner}: {missing} samples missing of {samples}")
    return lines, bad


def parse_limits(words):
    limits = {}
    for word in words:
        corner, _, pair = word.partition("=")
        values = [float(value) for value in pair.split(",")]
        if not corner or len(values) != 2 or min(values) <= 0:
            raise ValueError(f"{word!r} is not CORNER=DIFF0_MV,DIFF1_MV")
        limits[corner] = tuple(values)
    if not limits:
        raise ValueError("no corner given")
    return limits


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lines, bad = report(argv[1], int(argv[2]), parse_limits(argv[3:]))
    except (CampaignError, ValueError) as error:
        print(f"offsetstats: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
