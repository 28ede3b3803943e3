# ---------------------------------------------------------------------------
# nerve_split/readback.py  counts correct read-back bits of a macro bench
# ---------------------------------------------------------------------------
"""Post script of the pattern bench: ``python3 -m nerve_split.readback pattern``.

Reads the table that the deck wrote in $SIGNOFF_DIR and prints
``correct_bits = N``. A bit counts as correct when the sampled output lies on
the expected side of half the supply and at least 10 % of the supply away
from it, so an output stuck half way counts as wrong."""

import os
import sys
from pathlib import Path

from . import sequence
from .waveform import WaveformError, print_figures, read_table, value_at

OUTPUTS = [f"v(q{bit})" for bit in range(sequence.WIDTH)]


def read_bits(table, moment):
    """The output word at one moment, with None for a bit too near half the supply."""
    supply = value_at(table["scale"], table["v(vdd)"], moment)
    bits = []
    for name in OUTPUTS:
        level = value_at(table["scale"], table[name], moment) / supply
        bits.append(1 if level > 0.6 else 0 if level < 0.4 else None)
    return bits


def correct_bits(table, reads):
    count = 0
    for moment, _address, word in reads:
        if word is None:
            raise WaveformError(f"the read at {moment:g} s expects a word that was never written")
        bits = read_bits(table, moment)
        count += sum(bit == (word >> index & 1) for index, bit in enumerate(bits))
    return count


def main(argv):
    name = argv[1] if len(argv) > 1 else "pattern"
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    make, memory = sequence.SEQUENCES[name]

    def compute():
        table = read_table(folder / f"{name}.txt", ["v(vdd)", *OUTPUTS])
        return {"correct_bits": correct_bits(table, sequence.expected_reads(make(), memory))}

    return print_figures("readback", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
