# ---------------------------------------------------------------------------
# tests/test_plots.py  datasheet figure inputs and their extraction
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from nerve_split import plots
from nerve_split.plots import PlotError
from nerve_split.waveform import WaveformError

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- values.csv

def test_known_values_give_known_corners():
    points = plots.bitline_points(plots.read_values(CASES / "values_bitline.csv"))
    assert points["bitline_read0"] == {"typ": [149.7, 121.3], "slow": [88.4, 175.2], "fast": [201.0]}
    assert points["bitline_read1"] == {"typ": [172.3, 178.1], "slow": [143.3, 95.5], "fast": [64.2]}
    assert plots.worst_per_corner(points) == {
        "bitline_read0": {"typ": 121.3, "slow": 88.4, "fast": 201.0},
        "bitline_read1": {"typ": 172.3, "slow": 95.5, "fast": 64.2},
    }


@pytest.mark.parametrize("values", [[150.0, 70.0], [70.0, 150.0]])
def test_worst_is_the_lowest_in_both_orders(values):
    assert plots.worst(values) == 70.0


def test_worst_of_nothing_fails():
    with pytest.raises(PlotError):
        plots.worst([])


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_truncated.csv", "values_missing.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(PlotError):
        plots.read_values(CASES / name)


def test_values_without_bitline_rows_fail():
    with pytest.raises(PlotError, match="no row bitline_read0, bitline_read1"):
        plots.bitline_points(plots.read_values(CASES / "values_no_bitline.csv"))


def test_values_with_one_bitline_row_fail():
    rows = [row for row in plots.read_values(CASES / "values_bitline.csv") if row["row"] != "bitline_read1"]
    with pytest.raises(PlotError, match="bitline_read1"):
        plots.bitline_points(rows)


def test_wrong_unit_fails():
    rows = plots.read_values(CASES / "values_bitline.csv")
    rows[1]["unit"] = "V"
    with pytest.raises(PlotError):
        plots.bitline_points(rows)


def test_bitline_figure_is_drawn(tmp_path):
    target = tmp_path / "plot_bitline.png"
    plots.plot_bitline(CASES / "values_bitline.csv", target)
    assert 0 < target.stat().st_size < 80_000


def test_bitline_figure_without_values_fails_and_draws_nothing(tmp_path):
    arguments = [str(tmp_path), "--only", "bitline", "--values", str(CASES / "values_no_bitline.csv")]
    assert plots.main(arguments) != 0
    assert not (tmp_path / "plot_bitline.png").exists()
    arguments[-1] = str(tmp_path / "values.csv")
    assert plots.main(arguments) != 0
    assert not (tmp_path / "plot_bitline.png").exists()


# ---------------------------------------------------------------- run folders

def test_run_folder_names(tmp_path):
    for name in ("typ_temp_27.0_vdd_1.08", "slow_sample_1", "fast"):
        (tmp_path / name).mkdir()
    found = {(corner, tuple(sorted(where.items()))) for corner, where, _path in plots.run_folders(tmp_path)}
    assert found == {("typ", (("temp", "27.0"), ("vdd", "1.08"))), ("slow", (("sample", "1"),)), ("fast", ())}


def test_no_run_folders_fail(tmp_path):
    with pytest.raises(PlotError):
        plots.run_folders(tmp_path)


def test_odd_run_folder_name_fails(tmp_path):
    (tmp_path / "typ_temp").mkdir()
    with pytest.raises(PlotError):
        plots.run_folders(tmp_path)


# ---------------------------------------------------------------- write-sweep phases

def sweep_table(vdd=1.2, step=0.01):
    phase = np.round(np.arange(0, 2 * vdd + step / 2, step), 6)
    return {
        "scale": phase,
        "v(vdd)": np.full_like(phase, vdd),
        "v(wlr)": np.where(phase <= vdd, phase, 0.0),
        "v(wl)": np.where(phase > vdd, phase - vdd, 0.0),
    }


@pytest.mark.parametrize("line, other", [("v(wlr)", "v(wl)"), ("v(wl)", "v(wlr)")])
def test_phase_holds_one_ramp(line, other):
    points = plots.phase(sweep_table(), line, "sweeps")
    assert points[line].min() == pytest.approx(0.01, abs=1e-9)
    assert points[line].max() == pytest.approx(1.19, abs=1e-9)
    assert np.all(np.diff(points[line]) > 0)
    assert np.all(points[other] == 0.0)


def test_phase_without_a_full_ramp_fails():
    table = sweep_table()
    table["v(wl)"] = np.minimum(table["v(wl)"], 0.6)
    with pytest.raises(WaveformError, match="rise edge"):
        plots.phase(table, "v(wl)", "sweeps")
