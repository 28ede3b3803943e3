# ---------------------------------------------------------------------------
# nerve_split/access.py  clock-to-output access time of the access bench
# ---------------------------------------------------------------------------
"""Post script of the access bench: ``python3 -m nerve_split.access``.

For every read whose expected output bit differs from the previous read's,
the access time runs from the clock pin's rising 50 % point to the output's
50 % point in the expected direction, within that cycle. An expected edge
that never comes is an error, not a long access time."""

import os
import sys
from pathlib import Path

from . import readback, sequence
from .waveform import WaveformError, first_crossing, print_figures, read_table, value_at


def access_times(table, cycles, memory):
    """{'rise': [s], 'fall': [s]} over every output edge that the reads must cause."""
    reads = sequence.expected_reads(cycles, memory)
    indices = [index for index, cycle in enumerate(cycles) if cycle.operation == "read"]
    found = {"rise": [], "fall": []}
    for (index, (_moment, _address, word)), previous in zip(list(zip(indices, reads))[1:], reads):
        start, end = sequence.rising_edge(index) - sequence.PERIOD / 4, sequence.rising_edge(index + 1)
        half = value_at(table["scale"], table["v(vdd)"], start) / 2
        clock = first_crossing(table["scale"], table["v(clk)"], half, "rise", start, end, "clk")
        for bit, name in enumerate(readback.OUTPUTS):
            new, old = word >> bit & 1, previous[2] >> bit & 1
            if new != old:
                edge = "rise" if new else "fall"
                found[edge].append(first_crossing(table["scale"], table[name], half, edge, clock, end, name) - clock)
    if not found["rise"] or not found["fall"]:
        raise WaveformError("the sequence makes no rising or no falling output edge")
    return found


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    make, memory = sequence.SEQUENCES["access"]

    def compute():
        table = read_table(folder / "access.txt", ["v(vdd)", "v(clk)", *readback.OUTPUTS])
        times = access_times(table, make(), memory)
        return {"tcq1_ns": max(times["rise"]) * 1e9, "tcq0_ns": max(times["fall"]) * 1e9,
                "tcq_ns": max(times["rise"] + times["fall"]) * 1e9}

    return print_figures("access", compute, "{:.4f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
