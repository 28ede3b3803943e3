# ---------------------------------------------------------------------------
# tests/test_bitline.py  differential at sense enable
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from nerve_split import bitline, sequence
from nerve_split.waveform import WaveformError

from synthetic import grid

CYCLES, MEMORY = sequence.bitline(), sequence.BITLINE_MEMORY
STROBE = 1.5e-9


def table_with(levels, outputs=None):
    """levels[k] = (BLT, BLB) at SAE of the k-th read; outputs[k] the latched bit."""
    time = grid(CYCLES)
    table = {"scale": time, "v(vdd)": np.full_like(time, 1.2)}
    sae, top, bottom, out = (np.zeros_like(time) for _ in range(4))
    top[:], bottom[:] = 1.2, 1.2
    reads = [index for index, cycle in enumerate(CYCLES) if cycle.operation == "read"]
    for number, index in enumerate(reads):
        edge = sequence.rising_edge(index)
        window = (time > edge + 0.5e-9) & (time < edge + 2.5e-9)
        top[window], bottom[window] = levels[number]
        sae[(time >= edge + STROBE) & (time < edge + 3e-9)] = 1.2
        bit = outputs[number] if outputs else MEMORY[CYCLES[index].address] & 1
        out[time > edge + 3e-9] = 1.2 * bit
    table |= {"v(xdut.sae)": sae, "v(xdut.blt0)": top, "v(xdut.blb0)": bottom, "v(q0)": out}
    return table


# Reads: 3 top '0', 4 top '1', 11 bottom '0', 12 bottom '1'
def test_known_differentials():
    found = bitline.figures(bitline.sense_points(table_with([(0.90, 1.05), (1.2, 1.0), (1.10, 0.92), (0.95, 1.2)]), CYCLES, MEMORY))
    assert found["diff0_mv"] == pytest.approx(150, abs=0.5)
    assert found["diff1_mv"] == pytest.approx(200, abs=0.5)
    assert found["low_input_mv"] == pytest.approx(900, abs=0.5)
    assert found["wrong_reads"] == 0


@pytest.mark.parametrize("levels, zero, one", [
    ([(0.90, 1.05), (1.2, 1.0), (1.10, 0.98), (0.95, 1.2)], 120, 200),
    ([(0.90, 0.98), (1.2, 1.0), (1.10, 0.92), (1.05, 1.2)], 80, 150),
])
def test_worst_half_in_both_orders(levels, zero, one):
    found = bitline.figures(bitline.sense_points(table_with(levels), CYCLES, MEMORY))
    assert found["diff0_mv"] == pytest.approx(zero, abs=0.5)
    assert found["diff1_mv"] == pytest.approx(one, abs=0.5)


def test_wrong_sign_is_negative():
    found = bitline.figures(bitline.sense_points(table_with([(1.05, 0.90), (1.2, 1.0), (1.10, 0.92), (0.95, 1.2)]), CYCLES, MEMORY))
    assert found["diff0_mv"] == pytest.approx(-150, abs=0.5)


def test_wrong_latched_output_counts():
    table = table_with([(0.90, 1.05), (1.2, 1.0), (1.10, 0.92), (0.95, 1.2)], outputs=[1, 1, 0, 1])
    assert bitline.figures(bitline.sense_points(table, CYCLES, MEMORY))["wrong_reads"] == 1


def test_missing_sense_enable_fails():
    table = table_with([(0.90, 1.05), (1.2, 1.0), (1.10, 0.92), (0.95, 1.2)])
    table["v(xdut.sae)"][:] = 0.0
    with pytest.raises(WaveformError):
        bitline.sense_points(table, CYCLES, MEMORY)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bitline.main(["bitline"]) == 1
