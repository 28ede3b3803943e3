# ---------------------------------------------------------------------------
# tests/test_disturb.py  flip and read-error counting of the disturb bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from nerve_split import disturb, readback, sequence
from nerve_split.waveform import WaveformError

from synthetic import grid, outputs

CYCLES, MEMORY = sequence.disturb(), sequence.DISTURB_MEMORY


def ideal_table():
    """Cells change only in the second half of the cycle that writes them."""
    time = grid(CYCLES)
    table = {"scale": time, "v(vdd)": np.full_like(time, 1.2)}
    traces = outputs(time, CYCLES, MEMORY)
    table |= {name: traces[bit] for bit, name in enumerate(readback.OUTPUTS)}
    for address in range(sequence.WORDS):
        for column in range(sequence.WIDTH):
            level = np.full_like(time, float(MEMORY[address] >> column & 1))
            for index, cycle in enumerate(CYCLES):
                if cycle.operation == "write" and cycle.address == address:
                    level[time > sequence.rising_edge(index) + 12e-9] = cycle.data >> column & 1
            table[disturb.cell_node(column, address)] = 1.2 * level
    for column in range(sequence.WIDTH):
        for half in "tb":
            table[disturb.reference_node(column, half)] = np.zeros_like(time)
    # Bitlines held at 0 V to the first edge, then restored over 1 ns; the
    # first word line opens 0.5 ns after that edge.
    edge = sequence.rising_edge(0)
    for name in disturb.BITLINES:
        table[name] = 1.2 * np.clip((time - edge - 0.1e-9) / 1e-9, 0, 1)
    table[disturb.FIRST_LINE] = 1.2 * np.clip((time - edge - 0.4e-9) / 0.2e-9, 0, 1) * (time < edge + 3e-9)
    return table


def after(cycle):
    return grid(CYCLES) > sequence.rising_edge(cycle) + 3e-9


def test_ideal_run_has_no_flips_or_errors():
    table = ideal_table()
    assert disturb.unselected_flips(table, CYCLES, MEMORY) == 0
    assert disturb.reference_flips(table, CYCLES) == 0
    assert disturb.read_errors(table, sequence.expected_reads(CYCLES, MEMORY)) == 0


def test_previous_row_reset_by_the_next_write_counts():
    # W(2, 0x00) then W(3, 0x00): row 2 back at 0xFF in cycle 2 is eight flips
    table = ideal_table()
    for column in range(sequence.WIDTH):
        table[disturb.cell_node(column, 2)][after(2)] = 1.2
    assert disturb.unselected_flips(table, CYCLES, MEMORY) == 8


def test_change_in_the_written_word_is_not_a_flip():
    table = ideal_table()
    index = next(i for i, cycle in enumerate(CYCLES) if cycle.operation == "write")
    node = disturb.cell_node(0, CYCLES[index].address)
    table[node][after(index)] = 0.0
    assert disturb.unselected_flips(table, CYCLES, MEMORY) == 0


def test_undecided_cell_counts_once():
    table = ideal_table()
    table[disturb.cell_node(5, 14)][after(4)] = 0.6
    assert disturb.unselected_flips(table, CYCLES, MEMORY) == 1


def test_reference_cell_leaving_zero_counts():
    table = ideal_table()
    table[disturb.reference_node(3, "b")][after(7)] = 1.2
    assert disturb.reference_flips(table, CYCLES) == 1


def test_wrong_read_bit_counts():
    table = ideal_table()
    moment = sequence.expected_reads(CYCLES, MEMORY)[2][0]
    window = (table["scale"] > moment - 1e-9) & (table["scale"] < moment + 0.2e-9)
    table["v(q6)"][window] = 1.2 - table["v(q6)"][window]
    assert disturb.read_errors(table, sequence.expected_reads(CYCLES, MEMORY)) == 1


def test_array_not_set_at_start_fails():
    table = ideal_table()
    table[disturb.cell_node(0, 4)][:] = 1.2
    with pytest.raises(WaveformError):
        disturb.unselected_flips(table, CYCLES, MEMORY)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert disturb.main(["disturb"]) == 1


# ---------------------------------------------------------------- first read

def test_first_read_bitline_level_at_the_word_line():
    # The word line crosses half the supply 0.5 ns after the edge, where the
    # bitlines have risen for 0.4 ns of their 1 ns ramp.
    assert disturb.first_read_bitline(ideal_table()) == pytest.approx(0.48, abs=0.01)


def test_first_read_picks_the_lowest_bitline():
    table = ideal_table()
    table["v(xdut.blb5)"] = table["v(xdut.blb5)"] * 0.25
    assert disturb.first_read_bitline(table) == pytest.approx(0.12, abs=0.01)
    table = ideal_table()
    table["v(xdut.blt0)"] = table["v(xdut.blt0)"] * 0.5
    assert disturb.first_read_bitline(table) == pytest.approx(0.24, abs=0.01)


def test_bitlines_not_held_low_fail():
    table = ideal_table()
    table["v(xdut.blt3)"] = np.full_like(table["scale"], 1.2)
    with pytest.raises(WaveformError, match="blt3.*not below 0.1 V"):
        disturb.first_read_bitline(table)


def test_first_word_line_that_never_opens_fails():
    table = ideal_table()
    table[disturb.FIRST_LINE] = np.zeros_like(table["scale"])
    with pytest.raises(WaveformError, match="no rise edge"):
        disturb.first_read_bitline(table)
