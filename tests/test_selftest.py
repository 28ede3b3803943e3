# ---------------------------------------------------------------------------
# tests/test_selftest.py  result reading of the self-test bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from nerve_split import selftest
from nerve_split.waveform import WaveformError, read_table

from synthetic import write

STEP  = 0.1e-9
START = 35e-9


def step(time, moment, vdd=1.2):
    return np.clip((time - moment) / 0.25e-9, 0, 1) * vdd


def table_for(tmp_path, pass_at=None, fail_at=None, pass_level=1.2, end=3.5e-6):
    time = np.arange(0, end + STEP, STEP)
    never = np.zeros_like(time)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(start)": step(time, START),
               "v(pass)": never if pass_at is None else step(time, pass_at, pass_level),
               "v(fail)": never if fail_at is None else step(time, fail_at)}
    return read_table(write(tmp_path / "selftest.txt", columns))


# ---------------------------------------------------------------- outcome

def test_pass_counts_cycles_from_start(tmp_path):
    table = table_for(tmp_path, pass_at=START + 166 * 20e-9 + 0.6e-9)
    assert selftest.outcome(table) == {"passed": 1, "cycles": 166}


def test_fail_is_not_passed_and_counts_its_cycle(tmp_path):
    table = table_for(tmp_path, fail_at=START + 83 * 20e-9 + 0.6e-9)
    assert selftest.outcome(table) == {"passed": 0, "cycles": 83}


def test_both_high_is_not_passed_in_either_order(tmp_path):
    early, late = START + 100 * 20e-9, START + 120 * 20e-9
    first = selftest.outcome(table_for(tmp_path, pass_at=early, fail_at=late))
    second = selftest.outcome(table_for(tmp_path, pass_at=late, fail_at=early))
    assert first == {"passed": 0, "cycles": 100}
    assert second == {"passed": 0, "cycles": 100}


def test_a_run_that_never_ends_is_not_passed(tmp_path):
    assert selftest.outcome(table_for(tmp_path)) == {"passed": 0}


def test_pass_half_way_is_an_error(tmp_path):
    with pytest.raises(WaveformError):
        selftest.outcome(table_for(tmp_path, pass_at=START + 1e-6, pass_level=0.6))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "selftest.txt", selftest.TRACES)
    (tmp_path / "selftest.txt").write_text("time v(vdd) v(start) v(pass) v(fail)\n0 1.2 0 0\n1e-9 1.2 x 0 0\n")
    with pytest.raises(WaveformError):
        read_table(tmp_path / "selftest.txt", selftest.TRACES)


# ---------------------------------------------------------------- deck

def test_macro_subcircuit_is_cut_out():
    text = ".include ns_logic.sp\n.subckt ns_macro A B\nX1 A B cell\n.ends ns_macro\n.end\n"
    assert selftest.macro_subcircuit(text) == ".subckt ns_macro A B\nX1 A B cell\n.ends ns_macro\n"


def test_macro_without_its_end_fails():
    with pytest.raises(selftest.SelftestError):
        selftest.macro_subcircuit(".subckt ns_macro A B\nX1 A B cell\n")


def test_unfilled_placeholder_fails():
    assert selftest.fill(".include @header@\n", {"header": "h.spice"}) == ".include h.spice\n"
    with pytest.raises(selftest.SelftestError):
        selftest.fill(".include @header@\n.include @netlist@\n", {"header": "h.spice"})
