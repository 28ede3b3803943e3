# ---------------------------------------------------------------------------
# tests/test_snm.py  butterfly squares on synthetic transfer curves
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from nerve_split import snm
from nerve_split.waveform import WaveformError

SLOPE = 50.0


def inverter(inputs, start, vdd=1.0):
    """Output at vdd up to start, then falling with SLOPE to 0."""
    return np.clip(vdd - SLOPE * (inputs - start), 0.0, vdd)


def butterfly(right_start, left_start, points=2001):
    sweep = np.linspace(0.0, 1.0, points)
    return sweep, inverter(sweep, right_start), sweep, inverter(sweep, left_start)


# Known squares
# With the right half switching at a and the left at b (a < b), the Q-low
# lobe is limited by a and the Q-high lobe by b. Each square reaches a
# little into the steep edge: (1 - b' + SLOPE*a)/(1 + SLOPE) with b' the
# foot of the other curve's edge, and likewise for the other lobe.
def square_low(a, b):
    foot = b + 1.0 / SLOPE
    return (1.0 - foot + SLOPE * a) / (1.0 + SLOPE)


def square_high(a, b):
    foot = a + 1.0 / SLOPE
    return (1.0 - foot + SLOPE * b) / (1.0 + SLOPE)


def test_smaller_lobe_first():
    low, high = snm.lobe_squares(*butterfly(0.30, 0.60))
    assert low == pytest.approx(square_low(0.30, 0.60), abs=1e-4)
    assert high == pytest.approx(square_high(0.30, 0.60), abs=1e-4)
    assert low == pytest.approx(0.3016, abs=1e-3)
    assert snm.read_snm(*butterfly(0.30, 0.60)) == pytest.approx(low)


def test_smaller_lobe_second():
    low, high = snm.lobe_squares(*butterfly(0.68, 0.38))
    assert low == pytest.approx(0.6016, abs=1e-3)
    assert high == pytest.approx(0.3016, abs=1e-3)
    assert snm.read_snm(*butterfly(0.68, 0.38)) == pytest.approx(high)


def test_square_is_the_side_not_the_diagonal():
    # Equal trip points at 0.4 give squares near 0.4 in both lobes, which a
    # diagonal (times 1.41) or a half (times 0.5) would miss.
    assert snm.read_snm(*butterfly(0.40, 0.40)) == pytest.approx(0.4, abs=0.01)


def test_coarse_sweep_agrees():
    fine = snm.read_snm(*butterfly(0.30, 0.60, 2001))
    coarse = snm.read_snm(*butterfly(0.30, 0.60, 201))
    assert coarse == pytest.approx(fine, abs=5e-3)


def test_one_stable_state_has_no_margin():
    # A left half that never lifts Q above 0.2 V leaves only the Q-low state.
    sweep = np.linspace(0.0, 1.0, 501)
    weak_left = 0.2 * (1.0 - sweep)
    assert snm.read_snm(sweep, inverter(sweep, 0.5), sweep, weak_left) == 0.0


def test_rising_curve_is_refused():
    sweep = np.linspace(0.0, 1.0, 101)
    with pytest.raises(WaveformError, match="not an inverter"):
        snm.lobe_squares(sweep, sweep, sweep, inverter(sweep, 0.5))


def test_unsorted_sweep_is_refused():
    sweep, right, _, left = butterfly(0.3, 0.6, 101)
    with pytest.raises(WaveformError, match="does not rise"):
        snm.lobe_squares(sweep[::-1], right, sweep, left)


def test_unequal_lengths_are_refused():
    sweep, right, _, left = butterfly(0.3, 0.6, 101)
    with pytest.raises(WaveformError, match="equal length"):
        snm.lobe_squares(sweep, right[:-1], sweep, left)


def test_not_a_number_is_refused():
    sweep, right, _, left = butterfly(0.3, 0.6, 101)
    right[50] = np.nan
    with pytest.raises(WaveformError, match="not finite"):
        snm.lobe_squares(sweep, right, sweep, left)
