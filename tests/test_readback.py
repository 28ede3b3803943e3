# ---------------------------------------------------------------------------
# tests/test_readback.py  read-back counting of the pattern bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from nerve_split import readback, sequence
from nerve_split.waveform import WaveformError, read_table

from synthetic import grid, outputs, write


def table_for(tmp_path, cycles, memory=None, change=None):
    time = grid(cycles)
    traces = outputs(time, cycles, memory)
    if change:
        change(time, traces)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.2)}
    columns |= {name: traces[bit] for bit, name in enumerate(readback.OUTPUTS)}
    return read_table(write(tmp_path / "pattern.txt", columns))


def test_perfect_pattern_counts_every_bit(tmp_path):
    cycles = sequence.pattern()
    table = table_for(tmp_path, cycles)
    assert readback.correct_bits(table, sequence.expected_reads(cycles)) == 256


def test_one_wrong_bit_is_missed(tmp_path):
    cycles = sequence.pattern()
    moment = sequence.expected_reads(cycles)[5][0]

    def flip(time, traces):
        window = (time > moment - 2e-9) & (time < moment + 0.5e-9)
        traces[3][window] = 1.2 - traces[3][window]

    assert readback.correct_bits(table_for(tmp_path, cycles, change=flip), sequence.expected_reads(cycles)) == 255


def test_output_half_way_is_wrong(tmp_path):
    cycles = sequence.pattern()

    def stuck(time, traces):
        traces[0][:] = 0.6

    assert readback.correct_bits(table_for(tmp_path, cycles, change=stuck), sequence.expected_reads(cycles)) == 256 - 32


def test_read_of_unwritten_word_fails(tmp_path):
    cycles = [sequence.Cycle("idle"), sequence.Cycle("read", 3), sequence.Cycle("idle")]
    table = table_for(tmp_path, cycles, memory={3: 0})
    with pytest.raises(WaveformError):
        readback.correct_bits(table, sequence.expected_reads(cycles))


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readback.main(["readback", "pattern"]) == 1
