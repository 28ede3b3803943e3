# ---------------------------------------------------------------------------
# tests/test_tables.py  sizing-table measurement and ngspice handling
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from nerve_split import tables
from nerve_split.tables import Corner, TablesError
from nerve_split.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
THERMAL_VOLTAGE = 0.025852


# ---------------------------------------------------------------------------
# gm/ID
# ---------------------------------------------------------------------------

def test_subthreshold_exponential_gives_one_over_n_ut():
    slope = 1.4
    vgs = np.arange(0.0, 0.4, 0.01)
    current = 1e-12 * np.exp(vgs / (slope * THERMAL_VOLTAGE))
    result = tables.gm_over_id(vgs, current)
    assert result == pytest.approx(np.full(vgs.size, 1 / (slope * THERMAL_VOLTAGE)), rel=1e-9)
    assert result[0] == pytest.approx(27.63, abs=0.01)


def test_square_law_gives_two_over_overdrive():
    threshold = 0.45
    vgs = np.arange(0.6, 1.2, 0.001)
    current = 2e-4 * (vgs - threshold) ** 2
    result = tables.gm_over_id(vgs, current)
    expected = 2 / (vgs - threshold)
    assert result[1:-1] == pytest.approx(expected[1:-1], rel=1e-3)
    assert result[0] == pytest.approx(expected[0], rel=1e-2)


@pytest.mark.parametrize("vgs, current, words", [
    ([0.0, 0.1, 0.2], [1e-9, 0.0, 2e-9], "positive"),
    ([0.0, 0.1, 0.2], [1e-9, -1e-9, 2e-9], "positive"),
    ([0.0, 0.2, 0.1], [1e-9, 2e-9, 3e-9], "rise"),
    ([0.0, 0.1], [1e-9, 2e-9], "three points"),
    ([0.0, 0.1, 0.2], [1e-9, math.nan, 2e-9], "finite"),
])
def test_gm_over_id_rejects_bad_sweeps(vgs, current, words):
    with pytest.raises(TablesError, match=words):
        tables.gm_over_id(vgs, current)


# ---------------------------------------------------------------------------
# Stage delay
# ---------------------------------------------------------------------------

def ramp(time, start, width, rising, vdd):
    share = np.clip((time - start) / width, 0.0, 1.0)
    return vdd * share if rising else vdd * (1 - share)


def inverting_pair(fall_delay, rise_delay, vdd=1.2):
    """Input pulse up at 1 ns and down at 3 ns; output the inverse, shifted by the given delays."""
    time = np.arange(0.0, 5e-9, 1e-12)
    width = 100e-12
    vin = np.minimum(ramp(time, 1e-9, width, True, vdd), ramp(time, 3e-9, width, False, vdd))
    vout = np.maximum(ramp(time, 1e-9 + fall_delay, width, False, vdd),
                      ramp(time, 3e-9 + rise_delay, width, True, vdd))
    return time, vin, vout


@pytest.mark.parametrize("fall_delay, rise_delay", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_delays_come_from_the_matching_edges(fall_delay, rise_delay):
    time, vin, vout = inverting_pair(fall_delay, rise_delay)
    fall, rise = tables.propagation_delays(time, vin, vout, 1.2)
    assert fall == pytest.approx(fall_delay, abs=0.2e-12)
    assert rise == pytest.approx(rise_delay, abs=0.2e-12)


def test_delay_uses_half_of_the_given_supply():
    # slow input edges make a wrong threshold visible: 10% of VDD moves the answer by 20 ps
    time = np.arange(0.0, 5e-9, 1e-12)
    vdd = 1.08
    vin = np.minimum(ramp(time, 1e-9, 400e-12, True, vdd), ramp(time, 3e-9, 400e-12, False, vdd))
    vout = np.maximum(ramp(time, 1.15e-9, 200e-12, False, vdd), ramp(time, 3.15e-9, 200e-12, True, vdd))
    fall, rise = tables.propagation_delays(time, vin, vout, vdd)
    # input at 50% 200 ps after its start, output 150 ps + 100 ps after it
    assert fall == pytest.approx(50e-12, abs=0.2e-12)
    assert rise == pytest.approx(50e-12, abs=0.2e-12)


def test_non_inverting_output_is_an_error():
    time, vin, _ = inverting_pair(30e-12, 30e-12)
    follower = np.interp(time - 40e-12, time, vin)
    with pytest.raises(WaveformError, match="stage output"):
        tables.propagation_delays(time, vin, follower, 1.2)


def test_output_that_never_switches_is_an_error():
    time, vin, _ = inverting_pair(30e-12, 30e-12)
    with pytest.raises(WaveformError, match="stage output"):
        tables.propagation_delays(time, vin, np.full(time.size, 1.2), 1.2)


# ---------------------------------------------------------------------------
# Gate capacitance
# ---------------------------------------------------------------------------

def gate_pulse(amplitude):
    """A current of the given value from 1 ns to 2 ns, zero elsewhere."""
    time = np.arange(0.0, 3e-9, 1e-12)
    return time, np.where((time >= 1e-9) & (time < 2e-9), amplitude, 0.0)


def test_nmos_gate_charge_over_swing():
    # 1 uA out of the source's positive terminal for 1 ns is 1 fC into the gate
    time, current = gate_pulse(-1e-6)
    assert tables.gate_capacitance(time, current, 1.2, +1) == pytest.approx(1e-15 / 1.2, rel=2e-3)
    assert tables.gate_capacitance(time, current, 0.6, +1) == pytest.approx(1e-15 / 0.6, rel=2e-3)


def test_pmos_gate_charge_over_swing():
    time, current = gate_pulse(2e-6)
    assert tables.gate_capacitance(time, current, 1.0, -1) == pytest.approx(2e-15, rel=2e-3)


def test_gate_charge_of_the_wrong_sign_is_an_error():
    time, current = gate_pulse(1e-6)
    with pytest.raises(TablesError, match="wrong sign"):
        tables.gate_capacitance(time, current, 1.2, +1)


# ---------------------------------------------------------------------------
# Sweep tables
# ---------------------------------------------------------------------------

TYPICAL = Corner("typ", "tt", 1.2, 27.0)


def write_sweep(path, vgs, slope=1.4, scale=1e-9, flip=None):
    """A wrdata sweep of every device column, each an exponential of known scale."""
    names = ["v-sweep"]
    columns = [vgs]
    for device in tables.DEVICES:
        for index in range(1, len(tables.LENGTHS_UM) + 1):
            for bias in "hf":
                name = f"i({tables.device_label(device, index, bias)})"
                current = scale * index * np.exp(vgs / (slope * THERMAL_VOLTAGE))
                sign = -1.0 if device == "nmos" else 1.0
                if name == flip:
                    sign = -sign
                names.append(name)
                columns.append(sign * current)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_sweep_figures_from_a_known_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    vgs = np.arange(0.0, 1.25, 0.01)
    write_sweep(path, vgs)
    gmid, on_current, off_rows = tables.sweep_figures(path, TYPICAL)

    # rows stop at VDD, and every slope is 1/(n UT)
    assert len(gmid["nmos"]) == len(tables.LENGTHS_UM) * 121
    assert gmid["pmos"][0][-1] == pytest.approx(1 / (1.4 * THERMAL_VOLTAGE), rel=1e-6)
    assert max(row[5] for row in gmid["nmos"]) == pytest.approx(1.2)

    # off current at VGS = 0 of length index 2, in pA/um
    off = {(row[4], row[5]): row[6] for row in off_rows}
    assert off[("nmos", 0.18)] == pytest.approx(2000.0, rel=1e-6)
    assert off[("pmos", 0.13)] == pytest.approx(1000.0, rel=1e-6)

    # on current at VGS = VDD of the shortest device, in uA/um
    expected = 1e-9 * math.exp(1.2 / (1.4 * THERMAL_VOLTAGE)) * 1e6
    assert on_current["nmos"] == pytest.approx(expected, rel=1e-6)


def test_sweep_with_a_wrong_sign_is_an_error(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, np.arange(0.0, 1.25, 0.01), flip="i(vdp3f)")
    with pytest.raises(TablesError, match=r"i\(vdp3f\).*sign"):
        tables.sweep_figures(path, TYPICAL)


def test_sweep_short_of_the_supply_is_an_error(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, np.arange(0.0, 1.0, 0.01))
    with pytest.raises(TablesError, match="not 0 to 1.2 V"):
        tables.sweep_figures(path, TYPICAL)


def test_garbled_sweep_is_an_error():
    with pytest.raises(WaveformError, match="not a finite number"):
        tables.sweep_figures(CASES / "tables_sweep_garbled.txt", TYPICAL)


def test_missing_sweep_is_an_error(tmp_path):
    with pytest.raises(WaveformError, match="no such table"):
        tables.sweep_figures(tmp_path / "sweep_typ.txt", TYPICAL)


def test_truncated_fo4_table_is_an_error():
    with pytest.raises(WaveformError, match="columns"):
        tables.fo4_figures(CASES / "tables_fo4_truncated.txt", TYPICAL)


# ---------------------------------------------------------------------------
# ngspice runs and output files
# ---------------------------------------------------------------------------

def test_clean_log_passes():
    tables.check_log(CASES / "tables_ngspice_clean.log")


def test_error_in_log_is_reported():
    with pytest.raises(TablesError, match="no such vector s2"):
        tables.check_log(CASES / "tables_ngspice_error.log")


def test_missing_log_is_an_error(tmp_path):
    with pytest.raises(TablesError, match="no ngspice log"):
        tables.check_log(tmp_path / "fo4_typ.log")


def test_missing_ngspice_is_an_error(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    with pytest.raises(TablesError, match="cannot start ngspice"):
        tables.run_deck(tmp_path, "deck.sp", ngspice=str(tmp_path / "no-ngspice"))


@pytest.mark.parametrize("message, code, expected", [
    ("Error: unknown subckt", 1, "exited with 1"),
    ("Error: no such vector s2", 0, "no such vector"),
])
def test_failing_ngspice_is_an_error(tmp_path, message, code, expected):
    # A non-zero exit, and an error printed despite a zero exit, both fail.
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\necho '{message}'\nexit {code}\n")
    fake.chmod(0o755)
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    with pytest.raises(TablesError, match=expected):
        tables.run_deck(tmp_path, "deck.sp", ngspice=str(fake))


def test_csv_starts_with_its_origin(tmp_path):
    path = tmp_path / "table.csv"
    tables.write_csv(path, ["a", "b"], [(1.0, 2.0)], ["{:.1f}", "{:.1f}"])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by nerve_split/tables.py")
    assert lines[1:] == ["a,b", "1.0,2.0"]


def test_decks_give_every_device_junctions():
    for deck in (tables.sweep_deck(TYPICAL), tables.fo4_deck(TYPICAL)):
        devices = [line for line in deck if line.startswith("X")]
        assert devices
        assert all(all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")) for line in devices)


def test_build_without_output_fails_with_a_message(tmp_path, capsys):
    # an ngspice that runs cleanly but writes no table
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'No. of Data Rows : 0'\nexit 0\n")
    fake.chmod(0o755)
    assert tables.main([str(tmp_path / "out"), "--ngspice", str(fake)]) == 1
    assert "no such table" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("*.csv"))
