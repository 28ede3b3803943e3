# ---------------------------------------------------------------------------
# nerve_split/disturb.py  unselected flips and read errors of the disturb bench
# ---------------------------------------------------------------------------
"""Post script of the disturb bench: ``python3 -m nerve_split.disturb``.

Every cell is sampled before the first edge and at the end of each cycle.
A cell flips when its state changes, or becomes undecided, in a cycle that
does not write its word; a reference cell flips when it leaves '0'. The
figures count distinct cells, and wrong bits over every read.

The bench holds every bitline at 0 V until the first rising edge. Unless
each of them is below 0.1 V there, the first read has not met discharged
bitlines and the run is an error. The lowest bitline at the moment the
first word line crosses half the supply is printed beside the counts."""

import os
import sys
from pathlib import Path

from . import readback, sequence
from .waveform import WaveformError, first_crossing, print_figures, read_table, value_at

SETTLED = 0.3e-9
DISCHARGED = 0.1
BITLINES = [f"v(xdut.{side}{column})" for column in range(sequence.WIDTH) for side in ("blt", "blb")]
FIRST_LINE = f"v(xdut.wl{sequence.FIRST_READ})"


def cell_node(column, row):
    return f"v({sequence.CELL.format(column=column, row=row, node='q')})"


def reference_node(column, half):
    return f"v({sequence.REFERENCE.format(column=column, half=half, node='q')})"


def state(table, node, moment):
    share = value_at(table["scale"], table[node], moment) / value_at(table["scale"], table["v(vdd)"], moment)
    return 1 if share > 0.6 else 0 if share < 0.4 else None


def sample_times(count):
    """Before the first edge, then the end of each cycle."""
    return [sequence.rising_edge(0) - 0.5e-9] + [sequence.rising_edge(index + 1) - SETTLED for index in range(count)]


def unselected_flips(table, cycles, memory):
    times = sample_times(len(cycles))
    flipped = set()
    for address in range(sequence.WORDS):
        for column in range(sequence.WIDTH):
            node = cell_node(column, address)
            states = [state(table, node, moment) for moment in times]
            if states[0] != (memory[address] >> column & 1):
                raise WaveformError(f"{node} does not start at its initial value; the array was not set")
            for index, cycle in enumerate(cycles):
                written = cycle.operation == "write" and cycle.address == address
                if not written and (states[index + 1] is None or states[index + 1] != states[index]):
                    flipped.add(node)
    return len(flipped)


def reference_flips(table, cycles):
    times = sample_times(len(cycles))
    return sum(any(state(table, reference_node(column, half), moment) != 0 for moment in times)
               for column in range(sequence.WIDTH) for half in ("t", "b"))


def read_errors(table, reads):
    wrong = 0
    for moment, _address, word in reads:
        bits = readback.read_bits(table, moment)
        wrong += sum(bit != (word >> index & 1) for index, bit in enumerate(bits))
    return wrong


def first_read_bitline(table):
    """Lowest bitline, in volts, as the first read's word line opens.

    Every bitline must lie below DISCHARGED at the first rising edge, where
    the bench lets them go."""
    scale, edge = table["scale"], sequence.rising_edge(0)
    high = [name for name in BITLINES if value_at(scale, table[name], edge) >= DISCHARGED]
    if high:
        raise WaveformError(f"{', '.join(high)} not below {DISCHARGED} V at the first edge; the bitlines were not held low")
    supply = value_at(scale, table["v(vdd)"], edge)
    opens = first_crossing(scale, table[FIRST_LINE], supply / 2, "rise", edge, sequence.rising_edge(1), FIRST_LINE)
    return min(value_at(scale, table[name], opens) for name in BITLINES)


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    make, memory = sequence.SEQUENCES["disturb"]
    cycles = make()
    nodes = [cell_node(column, row) for row in range(sequence.WORDS) for column in range(sequence.WIDTH)]
    nodes += [reference_node(column, half) for column in range(sequence.WIDTH) for half in ("t", "b")]

    def compute():
        table = read_table(folder / "disturb.txt", ["v(vdd)", *readback.OUTPUTS, *BITLINES, FIRST_LINE, *nodes])
        reads = sequence.expected_reads(cycles, memory)
        return {
            "unselected_flips": unselected_flips(table, cycles, memory),
            "reference_flips": reference_flips(table, cycles),
            "read_errors": read_errors(table, reads),
            "first_read_errors": read_errors(table, reads[:1]),
            "first_read_bitline_mv": 1e3 * first_read_bitline(table),
        }

    return print_figures("disturb", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
