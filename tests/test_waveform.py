# ---------------------------------------------------------------------------
# tests/test_waveform.py  table reading and edge times
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from nerve_split.waveform import WaveformError, crossings, first_crossing, read_table, value_at

CASES = Path(__file__).parent / "cases"


def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


# Reading

def test_reads_named_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = read_table(write(tmp_path / "t.txt", ["time", "v(a)"], [time, 2 * time / 1e-9]), ["v(a)"])
    assert table["v(a)"][-1] == pytest.approx(2.0)
    assert table["scale"][5] == pytest.approx(0.5e-9)


@pytest.mark.parametrize("name", ["waveform_garbled.txt", "waveform_truncated.txt", "waveform_headless.txt", "absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "t.txt", ["time", "v(a)"], [[0, 1, 2], [0, 1, 2]])
    with pytest.raises(WaveformError, match="v\\(b\\)"):
        read_table(path, ["v(b)"])


# Edges

def test_ramp_crossing_time():
    # 0 to 1.2 V from 1 ns to 2 ns: half way at 1.5 ns, 90 % at 1.9 ns
    time, value = [0, 1e-9, 2e-9, 3e-9], [0, 0, 1.2, 1.2]
    assert first_crossing(time, value, 0.6, "rise") == pytest.approx(1.5e-9)
    assert first_crossing(time, value, 1.08, "rise") == pytest.approx(1.9e-9)


def test_edge_direction_is_kept():
    time, value = [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1, 1, 0, 0]
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5e-9])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([2.5e-9])
    assert len(crossings(time, value, 0.5)) == 2


def test_missing_edge_is_an_error():
    with pytest.raises(WaveformError):
        first_crossing([0, 1, 2], [0, 0.1, 0.2], 0.5, "rise")
    with pytest.raises(WaveformError):
        first_crossing([0, 1, 2], [0, 1, 1], 0.5, "rise", after=0.6)


def test_value_outside_trace_fails():
    assert value_at([0, 1], [0, 2], 0.25) == pytest.approx(0.5)
    with pytest.raises(WaveformError):
        value_at([0, 1], [0, 2], 1.5)
