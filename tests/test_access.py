# ---------------------------------------------------------------------------
# tests/test_access.py  clock-to-output access time
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from nerve_split import access, readback, sequence
from nerve_split.waveform import WaveformError, read_table

from synthetic import clock, grid, outputs, write

CYCLES, MEMORY = sequence.access(), sequence.ACCESS_MEMORY


def table_for(tmp_path, rise, fall, vdd=1.2):
    time = grid(CYCLES)
    traces = outputs(time, CYCLES, MEMORY, rise, fall, vdd)
    columns = {"time": time, "v(vdd)": np.full_like(time, vdd), "v(clk)": clock(time, vdd)}
    columns |= {name: traces[bit] for bit, name in enumerate(readback.OUTPUTS)}
    return read_table(write(tmp_path / "access.txt", columns))


@pytest.mark.parametrize("rise, fall", [(2.5e-9, 3.0e-9), (3.0e-9, 2.5e-9)])
def test_known_delays_in_both_orders(tmp_path, rise, fall):
    times = access.access_times(table_for(tmp_path, rise, fall), CYCLES, MEMORY)
    # The clock edge in the table is a step at the nominal edge, so the
    # 50 % points differ by the table's grid step at most.
    assert max(times["rise"]) == pytest.approx(rise, abs=0.06e-9)
    assert max(times["fall"]) == pytest.approx(fall, abs=0.06e-9)


def test_lower_supply_scales_the_threshold(tmp_path):
    times = access.access_times(table_for(tmp_path, 4e-9, 4e-9, vdd=1.08), CYCLES, MEMORY)
    assert max(times["rise"] + times["fall"]) == pytest.approx(4e-9, abs=0.06e-9)


def test_output_that_never_moves_fails(tmp_path):
    table = table_for(tmp_path, 2e-9, 2e-9)
    table["v(q2)"][:] = 0.0
    with pytest.raises(WaveformError):
        access.access_times(table, CYCLES, MEMORY)


def test_edge_after_the_next_clock_fails(tmp_path):
    with pytest.raises(WaveformError):
        access.access_times(table_for(tmp_path, 21e-9, 2e-9), CYCLES, MEMORY)
