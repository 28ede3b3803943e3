# ---------------------------------------------------------------------------
# tests/test_model.py  read-failure model, block-run readers, functional mode
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from nerve_split import bitline, blockruns, model, sequence

import synthetic
from nerve_split.vrefsettle import TAPS, UNITS

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def linear_cells(**changes):
    """Parameters with I = k V (alpha 1, vt 0), no foot, leakage, bitline slope or spread."""
    values = dict(vdd=1.2, temp=27.0, foot=1e-6,
                  cell_k=50e-6, cell_vt=0.0, cell_alpha=1.0, cell_lambda=0.0,
                  ref_k=40e-6, ref_vt=0.0, ref_alpha=1.0, ref_lambda=0.0,
                  leak=0.0, cap_top=100e-15, cap_bottom=100e-15,
                  t_strobe=400e-12, t_cell=300e-12,
                  t_ref_10=350e-12, t_ref_00=350e-12, t_ref_01=350e-12, t_ref_11=350e-12,
                  offset_mean0=0.0, offset_mean1=0.0, sigma_offset0=10e-3, sigma_offset1=10e-3,
                  sigma_strobe=0.0, sigma_cell=0.0, sigma_ref=0.0)
    values.update(changes)
    return model.Parameters(**values).check()


# ---------------------------------------------------------------- equations

def test_swing_is_current_times_time_over_capacitance():
    assert model.swing(50e-6, 400e-12, 100e-15, 0.0) == pytest.approx(0.200)
    # lambda 1 /V: s = 0.2 / (1 + 0.1)
    assert model.swing(50e-6, 400e-12, 100e-15, 1.0) == pytest.approx(0.2 / 1.1)


def test_alpha_power_law():
    assert model.read_current(1e-4, 0.4, 1.5, 1.3) == pytest.approx(1e-4 * 0.9 ** 1.5)
    assert model.read_current(1e-4, 0.4, 1.5, 0.3) == 0.0


def test_tap_voltage_follows_the_ladder():
    p = linear_cells(foot=0.5)
    for code, unit in TAPS.items():
        assert model.tap_voltage(p, code) == pytest.approx(0.5 + unit / UNITS * 0.7)
    with pytest.raises(model.ModelError):
        model.tap_voltage(p, "22")


def test_differentials_on_known_currents():
    p = linear_cells()
    vref = model.tap_voltage(p, "00")
    i_cell, i_ref = 50e-6 * 1.2, 40e-6 * vref
    read0 = model.read(p, 0, "00", pattern=(0, 0))
    read1 = model.read(p, 1, "00", pattern=(0, 0))
    assert read0.mean == pytest.approx((i_cell * 300e-12 - i_ref * 350e-12) / 100e-15)
    assert read1.mean == pytest.approx(i_ref * 350e-12 / 100e-15)
    assert read0.mean > 0 and read1.mean > 0


def test_read_one_is_judged_at_the_tap_level():
    # The strobe deck's reference line carries the droop in t_ref, so reads() takes no more off.
    p = linear_cells(ref_k=20e-6)
    i_ref = 20e-6 * model.tap_voltage(p, "00")
    _read0, read1 = model.reads(p, "00")
    assert read1.mean == pytest.approx(i_ref * 350e-12 / 100e-15)


def test_each_half_uses_its_own_capacitance():
    p = linear_cells(cap_top=80e-15, cap_bottom=120e-15)
    i_ref = 40e-6 * model.tap_voltage(p, "00")
    # a top read compares with the bottom half's reference bitline
    assert model.read(p, 1, "00", top=True, pattern=(0, 0)).mean == pytest.approx(i_ref * 350e-12 / 120e-15)
    assert model.read(p, 1, "00", top=False, pattern=(0, 0)).mean == pytest.approx(i_ref * 350e-12 / 80e-15)


def test_leakage_lowers_both_reads_by_its_charge():
    leak = 20e-9
    clean, leaky = linear_cells(), linear_cells(leak=leak)
    step = leak * 400e-12 / 100e-15
    assert model.read(leaky, 1, "00", pattern=(8, 0)).mean == pytest.approx(model.read(clean, 1, "00").mean - 8 * step)
    assert model.read(leaky, 0, "00", pattern=(1, 8)).mean == pytest.approx(model.read(clean, 0, "00").mean - 7 * step)
    assert model.read(leaky, 1, "00").mean == pytest.approx(model.read(leaky, 1, "00", pattern=model.WORST_READ1).mean)


def test_leakers_of_the_bitline_bench():
    memory = sequence.BITLINE_MEMORY
    # rows 0, 4, 8 and 12 hold '1'; the data half adds its own reference cell
    assert model.leakers(memory, 3) == (6, 6)
    assert model.leakers(memory, 4) == (7, 6)
    assert model.leakers(memory, 11) == (6, 6)
    assert model.leakers(memory, 12) == (7, 6)


def test_spread_adds_in_quadrature():
    p = linear_cells(sigma_offset0=7e-3, sigma_offset1=3e-3, sigma_strobe=10e-12, sigma_ref=0.05)
    i_ref = 40e-6 * model.tap_voltage(p, "00")
    thermal = model.BOLTZMANN * 300.15 * 2 / 100e-15
    expected = math.sqrt(3e-3 ** 2 + (i_ref / 100e-15 * 10e-12) ** 2 + (0.05 * i_ref * 350e-12 / 100e-15) ** 2 + thermal)
    assert model.read(p, 1, "00").sigma == pytest.approx(expected, rel=1e-9)
    bitlines = math.sqrt((i_ref / 100e-15 * 10e-12) ** 2 + (0.05 * i_ref * 350e-12 / 100e-15) ** 2)
    assert model.read(p, 1, "00").spread == pytest.approx(bitlines, rel=1e-9)


def test_each_read_takes_the_offset_sigma_of_its_common_mode():
    p = linear_cells(sigma_offset0=30e-3, sigma_offset1=5e-3)
    thermal = model.BOLTZMANN * 300.15 * 2 / 100e-15
    assert model.read(p, 0, "00").sigma == pytest.approx(math.sqrt(30e-3 ** 2 + thermal))
    assert model.read(p, 1, "00").sigma == pytest.approx(math.sqrt(5e-3 ** 2 + thermal))


def test_trip_point_against_the_line_that_must_be_higher():
    # A trip point of +20 mV at read '1' and -30 mV at read '0' (V(BLT) - V(BLB))
    p = linear_cells(offset_mean0=-30e-3, offset_mean1=20e-3)
    for bit in (0, 1):
        for top in (True, False):
            found = model.read(p, bit, "00", top, pattern=(0, 0))
            trip = 20e-3 if bit else -30e-3
            blt_higher = (bit == 1) == top
            assert found.mean == pytest.approx(found.difference - trip if blt_higher else found.difference + trip)
    # read '1' on BLT loses 20 mV, on BLB gains it; read '0' on BLT loses 30 mV, on BLB gains it
    assert model.read(p, 1, "00", True).mean == pytest.approx(model.read(p, 1, "00", True).difference - 0.020)
    assert model.read(p, 1, "00", False).mean == pytest.approx(model.read(p, 1, "00", False).difference + 0.020)
    assert model.read(p, 0, "00", True).mean == pytest.approx(model.read(p, 0, "00", True).difference - 0.030)
    assert model.read(p, 0, "00", False).mean == pytest.approx(model.read(p, 0, "00", False).difference + 0.030)


def test_failure_probability_of_a_known_margin():
    assert model.Read(0.05, 0.03, 0.01, 0.005).p_fail == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.Read(0.01, -0.01, 0.01, 0.005).p_fail == pytest.approx(0.8413, rel=1e-3)


# ---------------------------------------------------------------- worst picks

def test_worst_half_from_the_trip_point_in_both_orders():
    # A trip point against read '1' on BLT makes the top half the worse for read '1'; its mirror the bottom.
    against_top, against_bottom = linear_cells(offset_mean1=25e-3), linear_cells(offset_mean1=-25e-3)
    assert model.worst_read(against_top, 1, "00").mean == pytest.approx(model.read(against_top, 1, "00", True).mean)
    assert model.worst_read(against_bottom, 1, "00").mean == pytest.approx(model.read(against_bottom, 1, "00", False).mean)
    assert model.worst_read(against_top, 1, "00").mean == pytest.approx(model.worst_read(against_bottom, 1, "00").mean)


def test_worst_half_in_both_orders():
    one, other = linear_cells(cap_top=80e-15, cap_bottom=120e-15), linear_cells(cap_top=120e-15, cap_bottom=80e-15)
    for bit in (0, 1):
        assert model.worst_read(one, bit, "00").margin == pytest.approx(model.worst_read(other, bit, "00").margin)
        assert model.worst_read(one, bit, "00").margin == min(model.read(one, bit, "00", top).margin for top in (True, False))


def test_agreement_takes_the_worst_paired_read_in_both_orders():
    transistor = {("00", 3): 0.100, ("00", 4): 0.200, ("11", 3): 0.050, ("11", 4): 0.250}
    one = {("00", 3): 0.110, ("00", 4): 0.190, ("11", 3): 0.051, ("11", 4): 0.250}
    other = {("00", 3): 0.101, ("00", 4): 0.190, ("11", 3): 0.045, ("11", 4): 0.250}
    errors = model.paired_errors(one, transistor)
    assert errors[("00", 3)] == pytest.approx(10.0) and errors[("00", 4)] == pytest.approx(5.0)
    assert max(errors.values()) == pytest.approx(10.0)
    assert max(model.paired_errors(other, transistor).values()) == pytest.approx(10.0)
    # An error in one half is not hidden by a smaller differential in the other
    hidden = {("00", 3): 0.100, ("00", 4): 0.240, ("11", 3): 0.050, ("11", 4): 0.250}
    assert max(model.paired_errors(hidden, transistor).values()) == pytest.approx(20.0)


def test_agreement_refuses_unpaired_or_wrong_reads():
    with pytest.raises(model.ModelError):
        model.paired_errors({("00", 3): 0.1}, {("00", 3): 0.1, ("00", 4): 0.1})
    with pytest.raises(model.ModelError):
        model.paired_errors({("00", 3): 0.1}, {("00", 3): -0.02})


def test_bench_reads_follow_the_bitline_bench():
    p = linear_cells(cap_top=80e-15, cap_bottom=120e-15, leak=1e-9)
    found = model.bench_reads(p, "00")
    assert sorted(found) == [3, 4, 11, 12]
    memory = sequence.BITLINE_MEMORY
    for address, bit in ((3, 0), (4, 1), (11, 0), (12, 1)):
        top = address < 8
        expected = model.read(p, bit, "00", top, pattern=model.leakers(memory, address))
        assert found[address].difference == pytest.approx(expected.difference)
    # A top read '1' discharges the larger bottom half, so its differential is the smaller
    assert found[4].difference < found[12].difference


def test_transistor_deck_takes_the_outer_code_stimulus(tmp_path):
    cycles, _memory = model.bench_sequence()
    stimulus = tmp_path / "stimulus.sp"
    stimulus.write_text(sequence.stimulus("bitline", cycles, model.CODE_NUMBER[model.OUTER]))
    text = blockruns.transistor_deck(tmp_path / "header.spice", tmp_path / "cells.spice", stimulus)
    assert f".include {stimulus}" in text and "stimulus/bitline.sp" not in text
    assert "bitline_array.sp" in text
    assert "VMC0 SMC0 0 {vdd}" in stimulus.read_text() and "VMC1 SMC1 0 {vdd}" in stimulus.read_text()
    nominal = blockruns.transistor_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert str(blockruns.ROOT / "benches" / "stimulus" / "bitline.sp") in nominal


def test_chosen_code_balances_the_reads():
    # A strong reference cell makes read '0' the weak one, so the weakest tap wins.
    assert model.choose_code(linear_cells(ref_k=48e-6)) == "10"
    # A weak one makes read '1' the weak one, so the strongest tap wins.
    assert model.choose_code(linear_cells(ref_k=5e-6)) == "11"


def test_code_margins_are_the_worse_reads():
    p = linear_cells(ref_k=30e-6, offset_mean1=10e-3, sigma_offset0=20e-3, sigma_offset1=12e-3)
    for code, (margin0, margin1) in model.code_margins(p).items():
        read0, read1 = model.reads(p, code)
        assert (margin0, margin1) == (read0.margin, read1.margin)
        assert margin1 == min(model.read(p, 1, code, top).margin for top in (True, False))


def test_crossing_in_both_directions():
    assert model.crossing([(16, 3.0), (18, 1.0), (20, -1.0), (22, -3.0)]) == pytest.approx(19.0)
    assert model.crossing([(16, -2.0), (18, 2.0), (20, 6.0)]) == pytest.approx(17.0)
    assert model.crossing([(16, 0.0), (18, 1.0)]) == 16
    assert model.crossing([(16, 1.0), (18, 0.5), (20, 0.25)]) is None


def test_balanced_unit_lies_where_the_margins_cross():
    for ref_k in (20e-6, 30e-6, 40e-6):
        p = linear_cells(ref_k=ref_k, sigma_offset0=20e-3, sigma_offset1=20e-3)
        unit = model.balanced_unit(p)
        if unit is None:
            continue
        # between the two taps that bracket it, read '0' leads below and read '1' above
        below = max((code for code in model.CODES if TAPS[code] <= unit), key=TAPS.get)
        above = min((code for code in model.CODES if TAPS[code] >= unit), key=TAPS.get)
        margins = model.code_margins(p)
        assert margins[below][0] >= margins[below][1] and margins[above][0] <= margins[above][1]
    assert model.balanced_unit(linear_cells(ref_k=30e-6, sigma_offset0=20e-3, sigma_offset1=20e-3)) is not None


def test_failure_moves_with_code_in_opposite_directions():
    p = linear_cells(sigma_offset0=25e-3, sigma_offset1=25e-3)
    order = ("10", "00", "01", "11")
    read0 = [model.read_failure(1.2, code, p)[0] for code in order]
    read1 = [model.read_failure(1.2, code, p)[1] for code in order]
    assert read0 == sorted(read0) and read0[0] < read0[-1]
    assert read1 == sorted(read1, reverse=True) and read1[0] > read1[-1]


@pytest.mark.xfail(strict=True, reason="listed miss: at code 10 the typical table's read '1' fails with "
                                       "6.6e-10 at 1.2 V against 4.3e-10 at 1.08 V")
def test_failure_rises_as_the_supply_falls():
    points = model.load_parameters()
    supplies = [point.vdd for point in points]
    for code in ("00", "10"):
        worse = [max(model.read_failure(vdd, code)) for vdd in supplies]
        assert all(low >= high for low, high in zip(worse, worse[1:]))


def test_read_failure_rejects_bad_inputs():
    with pytest.raises(ValueError):
        model.read_failure(1.2, "2")
    with pytest.raises(ValueError):
        model.read_failure(5.0, "00")


# ---------------------------------------------------------------- typical table

def test_typical_table_is_generated():
    text = model.PARAMETERS.read_text().splitlines()
    assert "make model-params" in text[1]
    assert max(model.read_failure(1.2, "00")) < 1e-7


def test_typical_table_balances_at_the_nominal_code():
    at_nominal = [point for point in model.load_parameters() if abs(point.vdd - 1.2) < 1e-6]
    assert at_nominal and model.choose_code(at_nominal[0]) == "00"


def test_missing_or_garbled_parameter_table_raises(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "none.toml")
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / "model_params_garbled.toml")
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / "model_params_missing.toml")


# ---------------------------------------------------------------- committed tables

def spread_cells(**changes):
    values = dict(sigma_offset0=20e-3, sigma_offset1=15e-3, sigma_strobe=8e-12, sigma_cell=0.04, sigma_ref=0.05)
    values.update(changes)
    return linear_cells(**values)


def test_committed_point_by_corner_supply_and_temperature(tmp_path):
    path = tmp_path / "model_slow.toml"
    model.write_parameters([spread_cells(vdd=1.08, temp=0.0)], path, "a test", "slow")
    assert model.committed_point("slow", 1.08, 0.0, path).vdd == 1.08
    for corner, vdd, temp in (("slow", 1.2, 0.0), ("slow", 1.08, 85.0), ("fast", 1.08, 0.0)):
        with pytest.raises(model.ModelError):
            model.committed_point(corner, vdd, temp, path)


def test_every_committed_table_names_its_corner():
    for path in sorted(model.PARAMETERS.parent.glob("model_*.toml")):
        corner = path.stem.removeprefix("model_")
        assert model.load_parameters(path, corner)


def test_table_deviation_known_answers_in_both_orders():
    base = spread_cells()
    assert model.table_deviation(base, base) == 0.0
    # read '1' moves by a tenth of its sigma, the same at every code without current spread
    plain = linear_cells(sigma_offset1=15e-3)
    sigma = model.read(plain, 1, "00", True).sigma
    moved = linear_cells(sigma_offset1=15e-3, offset_mean1=0.1 * sigma)
    assert model.table_deviation(moved, plain) == pytest.approx(10.0, rel=1e-6)
    assert model.table_deviation(plain, moved) == pytest.approx(10.0, rel=1e-6)
    # a factor of 2 in a current spread fails the tolerance either way round
    for changed in (spread_cells(sigma_ref=0.10), spread_cells(sigma_cell=0.08), spread_cells(sigma_strobe=16e-12),
                    spread_cells(sigma_offset0=40e-3)):
        assert model.table_deviation(changed, base) > model.TABLE_TOLERANCE_PCT
        assert model.table_deviation(base, changed) > model.TABLE_TOLERANCE_PCT


def test_collect_writes_a_table_a_corner(tmp_path):
    runs = tmp_path / "runs"
    for name, corner, point in (("a", "typ", spread_cells(vdd=1.2)), ("b", "typ", spread_cells(vdd=0.9)),
                                ("c", "fs", spread_cells(vdd=1.08, temp=85.0))):
        (runs / name).mkdir(parents=True)
        model.write_parameters([point], runs / name / "model_params.toml", "a test", corner)
    found = model.collect(tmp_path, [runs])
    assert found == {"fs": [(1.08, 85.0)], "typ": [(0.9, 27.0), (1.2, 27.0)]}
    assert [point.vdd for point in model.load_parameters(tmp_path / "model_typ.toml", "typ")] == [0.9, 1.2]
    assert model.committed_point("fs", 1.08, 85.0, tmp_path / "model_fs.toml").temp == 85.0
    assert "make model-params" in (tmp_path / "model_fs.toml").read_text().splitlines()[1]


def test_collect_refuses_a_run_without_corner(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "model_params.toml").write_text("[[point]]\nvdd = 1.2\n")
    with pytest.raises(model.ModelError):
        model.collect(tmp_path, [tmp_path / "run"])
    with pytest.raises(model.ModelError):
        model.collect(tmp_path, [tmp_path / "empty"])


def test_bitline_differentials_over_the_model_spread(tmp_path, monkeypatch):
    p = spread_cells(cap_top=80e-15, cap_bottom=120e-15)
    path = tmp_path / "model_sf.toml"
    model.write_parameters([p], path, "a test", "sf")
    monkeypatch.setattr(model, "corner_table", lambda corner: tmp_path / f"model_{corner}.toml")
    cycles, memory = model.bench_sequence()
    spreads = {address: found.spread for address, found in model.bench_reads(p, "00").items()}
    assert spreads[3] != spreads[11] and spreads[4] != spreads[12]
    # each read carries three of its own spreads
    points = [(word & 1, 3 * spreads[address], 1.0, 0.0) for _moment, address, word in sequence.expected_reads(cycles, memory)]
    environment = {"SIGNOFF_CORNER": "sf", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    found = bitline.spread_figures(points, cycles, memory, environment)
    assert found == pytest.approx({"diff_a3_norm": 3.0, "diff_a4_norm": 3.0, "diff_a11_norm": 3.0, "diff_a12_norm": 3.0})
    # the halves are not interchangeable
    swapped = [points[2], points[3], points[0], points[1]]
    assert bitline.spread_figures(swapped, cycles, memory, environment)["diff_a3_norm"] != pytest.approx(3.0)


def test_bitline_spread_figures_need_a_committed_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "corner_table", lambda corner: tmp_path / f"model_{corner}.toml")
    cycles, memory = model.bench_sequence()
    points = [(0, 0.1, 1.0, 0.0)] * 4
    assert bitline.spread_figures(points, cycles, memory, {"SIGNOFF_CORNER": "fast", "SIGNOFF_VDD": "1.32",
                                                           "SIGNOFF_TEMP": "0"}) == {}
    assert bitline.spread_figures(points, cycles, memory, {}) == {}
    assert "no model spread" in capsys.readouterr().err


# ---------------------------------------------------------------- fit on synthetic block runs
# Known laws and waveforms stand in for each block run; every fitted
# parameter is checked against its known answer, with unequal values
# wherever two could be exchanged.

VDD, FOOT = 1.2, 0.5
CELL_LAW, REFERENCE_LAW = (1.5e-4, 0.45, 1.3), (1.2e-4, 0.47, 1.25)
SLOPES, LEAK = (0.15, 0.20), 8e-12
WORD, REFERENCE, STROBE, LOADED = 6.00e-9, 5.95e-9, 6.34e-9, 6.36e-9
CODE_STARTS = {"10": 5.93e-9, "00": 5.95e-9, "01": 5.98e-9, "11": 6.02e-9}
JITTER = np.array([-10, -5, 0, 5, 10, 15]) * 1e-12
EVEN = np.tile([1.0, -1.0], 26) * math.sqrt(51 / 52)      # mean 0, standard deviation 1 over 52


def level(code):
    return FOOT + TAPS[code] / UNITS * (VDD - FOOT)


def synthetic_runs(folder, caps=(80e-15, 120e-15)):
    """The block runs of one corner as the bench reads them back."""
    synthetic.currents_tables(folder, CELL_LAW, REFERENCE_LAW, SLOPES, LEAK, FOOT, 0.92)
    synthetic.capacitance_table(folder, *caps)
    synthetic.strobe_table(folder, [(WORD, REFERENCE, STROBE), (WORD, REFERENCE, LOADED)], level("00"),
                           codes={code: (start, level(code)) for code, start in CODE_STARTS.items()})
    jitter = folder / "jitter"
    jitter.mkdir()
    synthetic.strobe_table(jitter, [(WORD, REFERENCE, STROBE + delay) for delay in JITTER], level("00"))
    synthetic.mismatch_table(folder, 90e-6 * (1 + 0.04 * EVEN), 45e-6 * (1 + 0.05 * EVEN))
    offsets = np.column_stack([-30e-3 + 8e-3 * EVEN, 20e-3 + 4e-3 * EVEN])

    currents = blockruns.read_currents(folder, VDD)
    strobe, loaded = blockruns.read_strobes(folder, VDD, 2)
    code_lines = blockruns.read_code_lines(folder, loaded.fire)
    strobes = blockruns.read_strobes(jitter, VDD, len(JITTER))
    cells, references = blockruns.read_mismatch(folder)
    return model.fit(VDD, 27.0, currents, blockruns.read_capacitance(folder), strobe, code_lines, strobes,
                     offsets, cells, references)


def test_fit_recovers_the_synthetic_block_runs(tmp_path):
    p = synthetic_runs(tmp_path)
    assert (p.cell_vt, p.ref_vt) == pytest.approx((0.45, 0.47), abs=0.004)
    assert (p.cell_alpha, p.ref_alpha) == pytest.approx((1.3, 1.25), abs=0.02)
    assert (p.cell_k, p.ref_k) == pytest.approx((1.5e-4, 1.2e-4), rel=0.03)
    assert (p.cell_lambda, p.ref_lambda) == pytest.approx(SLOPES, rel=0.01)
    assert p.leak == pytest.approx(LEAK) and p.foot == pytest.approx(FOOT)
    assert (p.cap_top, p.cap_bottom) == pytest.approx((80e-15, 120e-15))
    assert p.t_strobe == pytest.approx(STROBE - WORD, abs=0.1e-12)
    # a 10 ps ramp carries a little less than half its time at full current
    assert p.t_cell == pytest.approx(STROBE - WORD, abs=8e-12) and p.t_cell < STROBE - WORD
    anchor = STROBE - REFERENCE
    for code, start in CODE_STARTS.items():
        assert model.reference_time(p, code) == pytest.approx(anchor + CODE_STARTS["00"] - start, abs=8e-12)
    assert p.t_ref_10 > p.t_ref_00 > p.t_ref_01 > p.t_ref_11
    assert (p.offset_mean0, p.offset_mean1) == pytest.approx((-30e-3, 20e-3))
    assert (p.sigma_offset0, p.sigma_offset1) == pytest.approx((8e-3, 4e-3))
    assert p.sigma_strobe == pytest.approx(float(np.std(JITTER, ddof=1)), rel=1e-3)
    assert (p.sigma_cell, p.sigma_ref) == pytest.approx((0.04, 0.05), rel=1e-6)


def test_fit_keeps_each_half_in_both_orders(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    one, other = synthetic_runs(tmp_path / "a", (80e-15, 120e-15)), synthetic_runs(tmp_path / "b", (120e-15, 80e-15))
    assert (one.cap_top, one.cap_bottom) == pytest.approx((80e-15, 120e-15))
    assert (other.cap_top, other.cap_bottom) == pytest.approx((120e-15, 80e-15))
    # a top read discharges the bottom half's reference line
    assert model.read(one, 1, "00", True).difference == pytest.approx(model.read(other, 1, "00", False).difference)
    assert model.read(one, 1, "00", True).difference < model.read(one, 1, "00", False).difference


def test_read_spread_known_answer_for_every_term():
    p = linear_cells(cap_top=80e-15, cap_bottom=120e-15, sigma_offset0=9e-3, sigma_offset1=4e-3,
                     sigma_strobe=10e-12, sigma_cell=0.04, sigma_ref=0.05)
    i_cell, i_ref = 50e-6 * 1.2, 40e-6 * model.tap_voltage(p, "00")
    thermal = model.BOLTZMANN * 300.15 * (1 / 80e-15 + 1 / 120e-15)
    # read '0' in the top half: data on 80 fF, reference on 120 fF
    cell = 0.04 * i_cell * 300e-12 / 80e-15
    reference = 0.05 * i_ref * 350e-12 / 120e-15
    jitter = (i_cell / 80e-15 - i_ref / 120e-15) * 10e-12
    found = model.read(p, 0, "00", True)
    assert found.spread == pytest.approx(math.sqrt(cell ** 2 + reference ** 2 + jitter ** 2), rel=1e-9)
    assert found.sigma == pytest.approx(math.sqrt(cell ** 2 + reference ** 2 + jitter ** 2 + 9e-3 ** 2 + thermal), rel=1e-9)
    # read '1' in the bottom half: reference on 80 fF
    reference = 0.05 * i_ref * 350e-12 / 80e-15
    jitter = i_ref / 80e-15 * 10e-12
    found = model.read(p, 1, "00", False)
    assert found.spread == pytest.approx(math.sqrt(reference ** 2 + jitter ** 2), rel=1e-9)
    assert found.sigma == pytest.approx(math.sqrt(reference ** 2 + jitter ** 2 + 4e-3 ** 2 + thermal), rel=1e-9)


def test_per_code_shift_moves_the_reference_charge_its_own_way():
    p = linear_cells(t_ref_10=330e-12, t_ref_00=350e-12, t_ref_01=365e-12, t_ref_11=380e-12)
    for code in model.CODES:
        i_ref = 40e-6 * model.tap_voltage(p, code)
        assert model.read(p, 1, code, pattern=(0, 0)).difference == pytest.approx(
            i_ref * model.reference_time(p, code) / 100e-15)
    assert model.reference_time(p, "11") == 380e-12 and model.reference_time(p, "10") == 330e-12


# ---------------------------------------------------------------- block-run readers

def test_missing_or_garbled_block_runs_raise(tmp_path):
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_currents(tmp_path, 1.2)
    (tmp_path / "currents_high.txt").write_text((CASES / "model_currents_garbled.txt").read_text())
    (tmp_path / "currents_low.txt").write_text((CASES / "model_currents_garbled.txt").read_text())
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_currents(tmp_path, 1.2)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_capacitance(tmp_path)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_strobes(tmp_path, 1.2, 1)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_mismatch(tmp_path)


def test_currents_deck_sweeps_a_zero_row_and_the_other_half_reference_row():
    text = blockruns.currents_deck("/h.spice", "/c.spice", 1.2)
    column = next(line for line in text.splitlines() if line.startswith("XCOL"))
    nets = column.split()[1:]
    assert nets[:3] == ["blt", "blb", "blr"] and nets[-1] == "ns_column"
    words, resets, rwlt, rwlb, pchb, sae = nets[3:19], nets[19:35], nets[35], nets[36], nets[37], nets[38]
    assert [row for row, net in enumerate(words) if net == "wl"] == [blockruns.READ_ADDRESS]
    assert blockruns.READ_ADDRESS < model.HALF_ROWS
    assert set(resets) == {"0"} and (rwlt, rwlb, pchb, sae) == ("0", "wl", "vdd", "0")
    assert f".nodeset v(xcol.xc{blockruns.READ_ADDRESS}_q)=0 v(xcol.xc{blockruns.READ_ADDRESS}_qb)=1.2" in text
    assert ".nodeset v(xcol.xc11_q)=1.2 v(xcol.xc11_qb)=0" in text


def sweep_table(path, names, columns):
    synthetic.write(path, {"v-sweep": np.linspace(0, 1.2, 121), **dict(zip(names, columns))})


def test_read_currents_known_answer(tmp_path):
    wordline = np.linspace(0, 1.2, 121)
    cell = 1e-4 * np.clip(wordline - 0.5, 0, None) + 30e-12
    reference = 0.6e-4 * np.clip(wordline - 0.5, 0, None) + 20e-12
    flat = np.ones_like(wordline)
    sweep_table(tmp_path / "currents_high.txt", ["i(vblt)", "i(vblb)", "v(xvref.foot)", "v(vref)"],
                [-cell, -reference, 0.5 * flat, 0.92 * flat])
    sweep_table(tmp_path / "currents_low.txt", ["i(vblt)", "i(vblb)"], [-0.9 * cell, -0.8 * reference])
    found = blockruns.read_currents(tmp_path, 1.2)
    assert found.cell_high[-1] == pytest.approx(0.7e-4 + 30e-12) and found.reference_high[-1] == pytest.approx(0.42e-4 + 20e-12)
    assert found.cell_low[-1] == pytest.approx(0.9 * found.cell_high[-1])
    assert found.leak == pytest.approx(10e-12) and found.foot == pytest.approx(0.5) and found.vref == pytest.approx(0.92)
    # the halves swapped read a reference stronger than the cell and no leakage
    sweep_table(tmp_path / "currents_high.txt", ["i(vblt)", "i(vblb)", "v(xvref.foot)", "v(vref)"],
                [-reference, -cell, 0.5 * flat, 0.92 * flat])
    assert blockruns.read_currents(tmp_path, 1.2).leak == 0.0


def test_alpha_power_fit_recovers_a_known_law():
    wordline = np.arange(0, 1.2001, 0.01)
    current = 1.5e-4 * np.clip(wordline - 0.45, 0, None) ** 1.3
    k, vt, alpha = blockruns.fit_alpha_power(wordline, current, 1.2)
    assert vt == pytest.approx(0.45, abs=0.004)
    assert alpha == pytest.approx(1.3, abs=0.02)
    assert k == pytest.approx(1.5e-4, rel=0.03)


def test_bitline_slope():
    assert blockruns.bitline_slope(100e-6, 97e-6, 0.3) == pytest.approx(0.1)


def test_effective_time_of_a_step_and_a_ramp():
    sweep_v = np.linspace(0, 1.2, 121)
    sweep_i = 1e-4 * sweep_v
    time = np.linspace(0, 1e-9, 1001)
    step = np.full_like(time, 1.2)
    assert blockruns.effective_time(time, step, sweep_v, sweep_i, 1.2e-4) == pytest.approx(1e-9)
    # a line that reaches 1.2 V after 0.4 ns carries half the charge meanwhile
    ramp = np.minimum(time / 0.4e-9, 1.0) * 1.2
    assert blockruns.effective_time(time, ramp, sweep_v, sweep_i, 1.2e-4) == pytest.approx(0.8e-9, rel=1e-3)


def offset_log(path, *lines):
    path.write_text("\n".join(["Circuit: nerve-split offset bench", "", *lines]) + "\n")
    return path


def test_offset_log_known_answer(tmp_path):
    log = offset_log(tmp_path / "offset.log", "offset0_mv = -1.23450e+01", "offset1_mv = 4.350000e+01")
    assert blockruns.read_offset_log(log) == pytest.approx((-12.345e-3, 43.5e-3))


@pytest.mark.parametrize("lines", [
    ["offset0_mv = -1.23450e+01"],
    ["offset1_mv = 4.350000e+01"],
    [],
    ["offset0_mv = -1.2x450e+01", "offset1_mv = 4.350000e+01"],
    ["offset0_mv = nan", "offset1_mv = 4.350000e+01"],
    ["offset0_mv = ", "offset1_mv = 4.350000e+01"],
    ["offset0_mv = 1.0e+00", "offset1_mv = 4.350000e+01", "offset1_mv = 4.350000e+01"],
    ["offset0_mv = 2.5e+02", "offset1_mv = 4.350000e+01"],
])
def test_offset_log_missing_or_garbled_raises(tmp_path, lines):
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_offset_log(offset_log(tmp_path / "offset.log", *lines))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_offset_log(tmp_path / "none.log")


def test_offset_runs_take_one_seed_a_sample(tmp_path):
    header = ".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1 method=trap\n.param vdd=1.2\n"
    seen = []

    def run(place, name, text):
        # Samples run side by side, so each answer comes from its own seed.
        title, included_header, included_netlist = text.splitlines()[:3]
        seed_text = Path(included_header.split()[1]).read_text()
        seen.append((seed_text, included_netlist, title))
        index = int(seed_text.split("seed=")[1].split()[0]) - blockruns.MISMATCH_SEED
        return offset_log(place / f"{name}.log", f"offset0_mv = {-10.0 - index}", f"offset1_mv = {20.0 + 2 * index}")

    deck = tmp_path / "offset.sp"
    deck.write_text("offset title\n.control\nprint offset0_mv offset1_mv\n.endc\n.end\n")
    jobs = blockruns.offset_jobs(tmp_path, header, "/cells.spice", count=3, source=deck)
    found = blockruns.read_offsets(blockruns.run_decks(jobs, run, lambda: 8.0))
    assert found == pytest.approx(np.array([[-10e-3, 20e-3], [-11e-3, 22e-3], [-12e-3, 24e-3]]))
    seeds = sorted(int(text.split("seed=")[1].split()[0]) for text, _netlist, _title in seen)
    assert seeds == [blockruns.MISMATCH_SEED + index for index in range(3)]
    assert all("mos_tt_mismatch" in text for text, _netlist, _title in seen)
    assert all(netlist == ".include /cells.spice" for _text, netlist, _title in seen)


def test_decks_side_by_side_keep_their_order_and_raise_a_failure(tmp_path):
    finished = []

    def run(place, name, text):
        # The first deck is the slowest, so later ones finish before it.
        if name == "a":
            time.sleep(0.2)
        finished.append(name)
        if text == "broken":
            raise blockruns.BlockRunError(f"{name}: ngspice error")
        return place / f"{name}.log"

    def idle():
        return 8.0

    jobs = [(tmp_path, "a", "deck"), (tmp_path, "b", "deck"), (tmp_path, "c", "deck")]
    assert blockruns.run_decks(jobs, run, idle) == [tmp_path / "a.log", tmp_path / "b.log", tmp_path / "c.log"]
    finished.clear()
    jobs[1] = (tmp_path, "b", "broken")
    with pytest.raises(blockruns.BlockRunError, match="b: ngspice error"):
        blockruns.run_decks(jobs, run, idle)
    # Every deck ran to its end before the failure was raised.
    assert sorted(finished) == ["a", "b", "c"]
    assert 1 <= blockruns.workers() <= blockruns.MAX_WORKERS


def test_decks_run_one_at_a_time_on_busy_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(blockruns, "POLL_S", 0.01)
    monkeypatch.setattr(blockruns, "workers", lambda: 4)
    active, most = [], []

    def run(place, name, text):
        active.append(name)
        most.append(len(active))
        time.sleep(0.05)
        active.remove(name)
        return place / f"{name}.log"

    jobs = [(tmp_path, f"d{index}", "deck") for index in range(4)]
    assert blockruns.run_decks(jobs, run, lambda: 0.4) == [tmp_path / f"d{index}.log" for index in range(4)]
    assert max(most) == 1
    most.clear()
    blockruns.run_decks(jobs, run, lambda: 3.0)
    assert 1 < max(most) <= 4


def test_idle_cores_from_the_kernel_counters(tmp_path, monkeypatch):
    stat = tmp_path / "stat"
    stat.write_text("cpu  100 0 50 800 50 0 0 0 0 0\ncpu0 1 2 3 4 5\n")
    assert blockruns.cpu_times(stat) == (850, 1000)
    for garbled in ("", "cpu  1 2 x 4 5\n", "cpu 1 2\n"):
        stat.write_text(garbled)
        assert blockruns.cpu_times(stat) == (0, 0)
    assert blockruns.cpu_times(tmp_path / "none") == (0, 0)

    # Over the window 600 of 1,000 jiffies were idle: six tenths of the cores.
    monkeypatch.setattr(blockruns.os, "cpu_count", lambda: 8)
    readings = iter([(1000, 2000), (1600, 3000)])
    assert blockruns.idle_cores(0.0, lambda: next(readings)) == pytest.approx(4.8)
    # Counters that do not move, or cannot be read, give no idle core.
    assert blockruns.idle_cores(0.0, lambda: (0, 0)) == 0.0


def test_offset_deck_includes_header_and_netlist_after_its_title(tmp_path):
    source = tmp_path / "offset.sp"
    source.write_text("offset title\n.include ../spice/ns_sense.sp\nVDD vdd 0 {vdd}\n.control\nprint offset0_mv\n.endc\n.end\n")
    lines = blockruns.offset_deck("/h.spice", "/c.spice", source).splitlines()
    assert lines[:4] == ["offset title", ".include /h.spice", ".include /c.spice", "VDD vdd 0 {vdd}"]
    with pytest.raises(blockruns.BlockRunError):
        blockruns.offset_deck("/h.spice", "/c.spice", tmp_path / "missing.sp")


def test_samples_resolve_sigma_to_ten_percent():
    for count in (blockruns.OFFSET_SAMPLES, blockruns.CELL_COPIES):
        assert blockruns.sigma_error(count) < 0.1
    assert blockruns.sigma_error(51) >= 0.1


def test_mismatch_header():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerDIO.lib dio_ss\n"
              ".option seed=1 method=gear\n")
    found = blockruns.mismatch_header(header, seed=7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in found
    assert "dio_ss\n" in found and "seed=7" in found
    with pytest.raises(blockruns.BlockRunError):
        blockruns.mismatch_header(".lib /kit/cornerDIO.lib dio_ss\n")


# ---------------------------------------------------------------- planted fault

def reference_and_data_active(folder):
    """Active area (um2) of the drawn reference cell and of the data cell."""
    import gdstk

    areas = {}
    for cell in gdstk.read_gds(str(folder / "ns_column.gds")).cells:
        if cell.name in ("ns_refcell", "ns_cell"):
            polygons = cell.get_polygons(layer=1, datatype=0)
            areas[cell.name] = sum(polygon.area() for polygon in polygons)
    return areas["ns_refcell"], areas["ns_cell"]


def test_reference_na_fault_halves_only_the_reference_cell(tmp_path):
    copy = tmp_path / "copy"
    for name in ("layout/ns_layout.py", "spice/ns_refcell.sp", "spice/ns_cell.sp"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    subprocess.run([sys.executable, "layout/ns_layout.py", str(tmp_path / "clean")], cwd=copy, check=True)
    subprocess.run(["git", "apply", str(ROOT / "tests/faults/refcell_na_half.patch")], cwd=copy, check=True)
    subprocess.run([sys.executable, "layout/ns_layout.py", str(tmp_path / "fault")], cwd=copy, check=True)

    clean_reference, clean_data = reference_and_data_active(tmp_path / "clean")
    fault_reference, fault_data = reference_and_data_active(tmp_path / "fault")
    assert clean_reference == pytest.approx(clean_data) and fault_data == pytest.approx(clean_data)
    # NA narrows by 0.195 um over its gate and the stretch to the Q contact region
    assert 0.02 < clean_reference - fault_reference < 0.2
    text = (copy / "spice/ns_refcell.sp").read_text()
    assert "XNA BL  WL  Q   VSS sg13_lv_nmos w=0.195u" in text
    assert (copy / "spice/ns_cell.sp").read_text() == (ROOT / "spice/ns_cell.sp").read_text()


def test_reference_na_fault_stays_out_of_the_periphery():
    patch = (ROOT / "tests/faults/refcell_na_half.patch").read_text()
    assert patch.startswith("Deliberate test bug")
    layout = patch.split("+++ b/layout/ns_layout.py")[1].split("diff --git")[0]
    assert "def refcell(cell):" in layout and "periphery" not in layout


# ---------------------------------------------------------------- functional memory

def march(memory):
    """March C- over every address: the count of wrong words read."""
    wrong, words = 0, range(memory.words)
    ones = (1 << memory.bits) - 1
    for address in words:
        memory.write(address, 0)
    for order, expect, put in ((words, 0, ones), (words, ones, 0), (reversed(words), 0, ones),
                               (reversed(words), ones, 0)):
        for address in order:
            wrong += memory.read(address) != expect
            memory.write(address, put)
    for address in words:
        wrong += memory.read(address) != 0
    return wrong


def test_functional_memory_is_reproducible():
    p = linear_cells(sigma_offset0=40e-3, sigma_offset1=40e-3)
    first, second = model.FunctionalMemory(params=p, seed=5), model.FunctionalMemory(params=p, seed=5)
    assert [march(first)] == [march(second)] and first.injected == second.injected > 0
    other = model.FunctionalMemory(params=p, seed=6)
    assert not all(np.array_equal(mine, theirs) for mine, theirs in zip(first.weak, other.weak))


def test_a_weak_bit_fails_every_read_of_its_value():
    p = linear_cells(sigma_offset0=60e-3, sigma_offset1=60e-3)
    memory = model.FunctionalMemory(params=p, seed=3)
    weak0, weak1 = memory.weak
    address = int(np.flatnonzero(weak0.any(axis=1))[0])
    memory.write(address, 0x00)
    first = memory.read(address)
    assert first != 0 and all(memory.read(address) == first for _ in range(20))
    assert first == sum(1 << bit for bit in range(8) if weak0[address, bit])
    assert memory.injected == 21 * bin(first).count("1")
    memory.write(address, 0xFF)
    assert memory.read(address) == 0xFF ^ sum(1 << bit for bit in range(8) if weak1[address, bit])


def test_weak_bits_come_at_the_failure_probability():
    p = linear_cells(sigma_offset0=60e-3, sigma_offset1=60e-3)
    memory = model.FunctionalMemory(params=p, seed=3, words=4096)
    p0, p1 = memory.p_read0, memory.p_read1
    assert 0.01 < p0 < 0.5 and 0.01 < p1 < 0.5 and abs(p0 - p1) > 0.01
    bits = 4096 * 8
    for weak, chance in zip(memory.weak, (p0, p1)):
        expected = bits * chance
        assert abs(int(weak.sum()) - expected) < 5 * math.sqrt(expected)


def test_functional_memory_at_typical():
    quiet = model.FunctionalMemory(vdd=1.2, code="00", seed=1)
    assert march(quiet) == 0 and quiet.injected == 0
    # Code 11 at the lowest supply of the table fails reads of '0' most often.
    lowest = model.load_parameters()[0].vdd
    noisy = model.FunctionalMemory(vdd=lowest, code="11", seed=1)
    assert noisy.p_read0 > 1e-3
    assert march(noisy) > 0 and noisy.injected > 0


def test_functional_memory_reads_the_table_of_its_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "corner_table", lambda corner: tmp_path / f"model_{corner}.toml")
    model.write_parameters([linear_cells(vdd=1.08, temp=0.0, sigma_offset0=60e-3)], tmp_path / "model_slow.toml",
                           "a test", "slow")
    memory = model.FunctionalMemory(vdd=1.08, code="00", corner="slow")
    expected = model.read_failure(1.08, "00", linear_cells(vdd=1.08, temp=0.0, sigma_offset0=60e-3))
    assert (memory.p_read0, memory.p_read1) == pytest.approx(expected) and expected[0] > 1e-3
    with pytest.raises(model.ModelError):
        model.FunctionalMemory(vdd=1.08, code="00", corner="fast")


def test_functional_memory_checks_its_ports():
    memory = model.FunctionalMemory(params=linear_cells())
    with pytest.raises(IndexError):
        memory.read(16)
    with pytest.raises(ValueError):
        memory.write(0, 256)
