# ---------------------------------------------------------------------------
# nerve_split/bitline.py  bitline differential at sense enable
# ---------------------------------------------------------------------------
"""Post script of the bitline bench: ``python3 -m nerve_split.bitline``.

At the rising 50 % point of SAE in each read, the differential is the data
bitline less the reference bitline for a '1' and the reverse for a '0', so
a differential of the wrong sign is negative. The lower of the two sense
inputs is printed beside it, and every read's latched output is checked.

Precharge must wait for the word line to close. In every cycle that opens
a word line, the margin runs from that line's last fall through 10 % of the
supply to PCHB's first fall through 90 %, where the precharge devices begin
to conduct; a precharge that starts first gives a negative margin."""

import os
import sys
from pathlib import Path

from . import sequence
from .waveform import WaveformError, first_crossing, print_figures, read_table, value_at

BIT = 0


def sense_points(table, cycles, memory):
    """(expected bit, differential V, lower input V, output V / supply) for each read."""
    reads = sequence.expected_reads(cycles, memory)
    indices = [index for index, cycle in enumerate(cycles) if cycle.operation == "read"]
    found = []
    for index, (moment, address, word) in zip(indices, reads):
        start, end = sequence.rising_edge(index), sequence.rising_edge(index + 1)
        supply = value_at(table["scale"], table["v(vdd)"], start)
        strobe = first_crossing(table["scale"], table["v(xdut.sae)"], supply / 2, "rise", start, end, "SAE")
        top = value_at(table["scale"], table["v(xdut.blt0)"], strobe)
        bottom = value_at(table["scale"], table["v(xdut.blb0)"], strobe)
        data, reference = (top, bottom) if address < sequence.WORDS // 2 else (bottom, top)
        bit = word >> BIT & 1
        found.append((bit, data - reference if bit else reference - data, min(top, bottom),
                      value_at(table["scale"], table["v(q0)"], moment) / supply))
    return found


def word_line(address):
    return f"v(xdut.wl{address})"


def precharge_margins(table, cycles):
    """Seconds from each open word line's close to the restart of precharge."""
    scale, margins = table["scale"], []
    for index, cycle in enumerate(cycles):
        if cycle.operation == "idle":
            continue
        start, end = sequence.rising_edge(index), sequence.rising_edge(index + 1)
        supply = value_at(scale, table["v(vdd)"], start)
        line = word_line(cycle.address)
        opens = first_crossing(scale, table[line], supply / 2, "rise", start, end, line)
        closes = first_crossing(scale, table[line], 0.1 * supply, "fall", opens, end, line)
        restart = first_crossing(scale, table["v(xdut.pchb)"], 0.9 * supply, "fall", opens, end, "PCHB")
        margins.append(restart - closes)
    if not margins:
        raise WaveformError("the sequence opens no word line")
    return margins


def figures(points):
    zeros = [difference for bit, difference, _low, _out in points if bit == 0]
    ones = [difference for bit, difference, _low, _out in points if bit == 1]
    if not zeros or not ones:
        raise WaveformError("the sequence lacks a read '0' or a read '1'")
    wrong = sum(not (output > 0.6 if bit else output < 0.4) for bit, _difference, _low, output in points)
    return {"diff0_mv": min(zeros) * 1e3, "diff1_mv": min(ones) * 1e3,
            "low_input_mv": min(low for _bit, _difference, low, _out in points) * 1e3, "wrong_reads": wrong}


def spread_figures(points, cycles, memory, environment=os.environ):
    """Each read's differential over the model's spread of it, from the committed table at the run's corner.

    Their sigma over the mismatch samples is the bench's spread over the
    model's. Without a committed point there are none, and a row that reads
    them fails."""
    from . import model

    try:
        parameters = model.committed_point(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                                           float(environment["SIGNOFF_TEMP"]))
    except (KeyError, ValueError, model.ModelError) as error:
        print(f"bitline: no model spread to scale by ({error})", file=sys.stderr)
        return {}
    spreads = model.bench_reads(parameters, model.NOMINAL)
    addresses = [address for _moment, address, _word in sequence.expected_reads(cycles, memory)]
    return {f"diff_a{address}_norm": difference / spreads[address].spread
            for address, (_bit, difference, _low, _out) in zip(addresses, points, strict=True)}


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    make, memory = sequence.SEQUENCES["bitline"]

    def compute():
        cycles = make()
        lines = sorted({word_line(cycle.address) for cycle in cycles if cycle.operation != "idle"})
        table = read_table(folder / "bitline.txt",
                           ["v(vdd)", "v(q0)", "v(xdut.sae)", "v(xdut.blt0)", "v(xdut.blb0)", "v(xdut.pchb)", *lines])
        points = sense_points(table, cycles, memory)
        found = figures(points)
        found["pch_margin_ps"] = min(precharge_margins(table, cycles)) * 1e12
        found.update(spread_figures(points, cycles, memory))
        return found

    return print_figures("bitline", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
