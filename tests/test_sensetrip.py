# ---------------------------------------------------------------------------
# tests/test_sensetrip.py  trip point from a staircase of decisions
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from nerve_split import sensetrip
from nerve_split.waveform import WaveformError

PERIOD, STEP, SPAN, STEPS = 4e-9, 0.5e-3, 10e-3, 41


def staircase(trip_up, trip_down, swap=False, scale=1.0):
    """A bench table whose latch reads '1' above trip_up while rising and above trip_down while falling."""
    time = np.arange(0, 2 * STEPS * PERIOD, 20e-12)
    index = np.floor(time / PERIOD)
    index = np.where(index < STEPS, index, 2 * STEPS - 1 - index)
    diff = (-SPAN + STEP * index) * scale
    phase = time % PERIOD
    sae = np.where((phase > 2.0e-9) & (phase < 3.66e-9), 1.2, 0.0)
    rising = time < STEPS * PERIOD
    one = np.where(rising, diff > trip_up, diff > trip_down)
    settled = phase > 2.2e-9
    outt = np.where(settled & one, 0.0, 1.2)
    outb = np.where(settled & ~one, 0.0, 1.2)
    if swap:
        outt, outb = outb, outt
    return {"scale": time, "v(vdd)": np.full_like(time, 1.2), "v(sae)": sae,
            "v(outt)": outt, "v(outb)": outb, "v(diff)": diff}


def test_known_trip_points():
    found = sensetrip.figures(staircase(1.2e-3, -0.7e-3))
    assert found["trip_up_mv"] == pytest.approx(1.25, abs=0.01)
    assert found["trip_down_mv"] == pytest.approx(-0.75, abs=0.01)


def test_directions_are_not_swapped():
    found = sensetrip.figures(staircase(-3.1e-3, 2.1e-3))
    assert found["trip_up_mv"] == pytest.approx(-3.25, abs=0.01)
    assert found["trip_down_mv"] == pytest.approx(2.25, abs=0.01)


def test_twice_the_differential_is_read_as_such():
    found = sensetrip.figures(staircase(2.4e-3, 2.4e-3, scale=2.0))
    assert found["trip_up_mv"] == pytest.approx(2.5, abs=0.01)


def test_swapped_outputs_fail():
    with pytest.raises(WaveformError):
        sensetrip.figures(staircase(1e-3, 1e-3, swap=True))


def test_trip_beyond_the_sweep_fails():
    with pytest.raises(WaveformError):
        sensetrip.figures(staircase(15e-3, 0.0))


def test_two_flips_fail():
    table = staircase(0.0, 0.0)
    moment = 5 * PERIOD + 2.0e-9 + sensetrip.SETTLED
    near = np.abs(table["scale"] - moment) < 0.2e-9
    table["v(outt)"][near], table["v(outb)"][near] = 0.0, 1.2
    with pytest.raises(WaveformError):
        sensetrip.figures(table)


def test_missing_and_garbled_tables_fail(tmp_path):
    assert sensetrip.main([str(tmp_path)]) == 1
    (tmp_path / "sensetrip.txt").write_text("time v(vdd) v(sae)\n0 1.2 x\n1e-9 1.2 0\n")
    assert sensetrip.main([str(tmp_path)]) == 1
