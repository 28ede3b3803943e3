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


# ---------------------------------------------------------------- precharge margin

def timing_table(closes, restarts):
    """Each cycle's word line opens 1 ns after its edge and falls through 10 % at
    closes[k] after the edge; PCHB falls through 90 % at restarts[k]."""
    time = grid(CYCLES)
    table = {"scale": time, "v(vdd)": np.full_like(time, 1.2), "v(xdut.pchb)": np.zeros_like(time)}
    for index, cycle in enumerate(CYCLES):
        edge = sequence.rising_edge(index)
        line = table.setdefault(bitline.word_line(cycle.address), np.zeros_like(time))
        # A 100 ps ramp from 100 % to 0 % passes 10 % 90 ps after it starts.
        fall = edge + closes[index] - 90e-12
        line += 1.2 * np.clip((time - edge - 1e-9) / 100e-12, 0, 1) * np.clip(1 - (time - fall) / 100e-12, 0, 1)
        start = edge + restarts[index] - 10e-12
        on = (time > edge + 0.8e-9) & (time < edge + 15e-9)
        table["v(xdut.pchb)"][on] = 1.2 * np.clip(1 - (time[on] - start) / 100e-12, 0, 1)
    return table


def test_margin_from_word_line_close_to_precharge():
    closes = [3e-9, 3e-9, 3e-9, 3e-9, 14e-9]
    margins = bitline.precharge_margins(timing_table(closes, [c + 200e-12 for c in closes]), CYCLES)
    assert margins == pytest.approx([200e-12] * len(CYCLES), abs=3e-12)


def test_precharge_before_the_close_is_negative():
    closes = [3e-9, 3e-9, 3e-9, 3e-9, 14e-9]
    restarts = [3.2e-9, 2.9e-9, 3.2e-9, 3.2e-9, 14.2e-9]
    assert min(bitline.precharge_margins(timing_table(closes, restarts), CYCLES)) == pytest.approx(-100e-12, abs=3e-12)


@pytest.mark.parametrize("slow_cycle", [1, 4])
def test_tightest_cycle_in_both_orders(slow_cycle):
    closes = [3e-9, 3e-9, 3e-9, 3e-9, 14e-9]
    restarts = [c + 300e-12 for c in closes]
    restarts[slow_cycle] = closes[slow_cycle] + 120e-12
    margins = bitline.precharge_margins(timing_table(closes, restarts), CYCLES)
    assert min(margins) == pytest.approx(120e-12, abs=10e-12)
    assert margins.index(min(margins)) == slow_cycle


def test_word_line_that_never_closes_fails():
    closes = [3e-9, 3e-9, 3e-9, 3e-9, 14e-9]
    table = timing_table(closes, [c + 200e-12 for c in closes])
    table[bitline.word_line(CYCLES[4].address)][grid(CYCLES) > sequence.rising_edge(4) + 1e-9] = 1.2
    with pytest.raises(WaveformError, match=r"wl6\) has no fall edge"):
        bitline.precharge_margins(table, CYCLES)
