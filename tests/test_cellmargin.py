# ---------------------------------------------------------------------------
# tests/test_cellmargin.py  cell bench figures on synthetic tables
# ---------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from nerve_split import cellmargin
from nerve_split.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2


# ---------------------------------------------------------------- synthetic tables

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>14}" for name in names)]
    lines += [" ".join(f"{value:14.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp(scale, start, end, vdd=VDD):
    return np.clip((scale - start) / (end - start), 0.0, 1.0) * vdd


def step(scale, moment, before, after, width=1e-3):
    """A straight edge centred on moment."""
    return before + (after - before) * np.clip((scale - moment) / width + 0.5, 0.0, 1.0)


def sweep_columns(reset_flip, write_flip, vdd=VDD):
    """The deck's phase sweep: WLR up to VDD, then WL; the cell flips at the given line levels."""
    phase = np.linspace(0.0, 2 * vdd, 2401)
    wlr = np.where(phase <= vdd, phase, 0.0)
    wl = np.where(phase > vdd, phase - vdd, 0.0)
    q = np.zeros_like(phase)
    if reset_flip is not None:
        q = step(phase, reset_flip, 0.0, vdd)
    if write_flip is not None:
        q = np.minimum(q, step(phase, vdd + write_flip, vdd, 0.0))
    return {"v-sweep": phase, "v(wl)": wl, "v(wlr)": wlr, "v(xcell.q)": q, "v(xcell.qb)": vdd - q,
            "v(vdd)": np.full_like(phase, vdd)}


def conv_sweep_columns(zero_flip, one_flip, vdd=VDD, gap=0.2):
    """The conventional cell's sweep: WL writes '0' with BL low, a gap, then '1' with BLB low."""
    conv = np.linspace(0.0, 2 * vdd + gap, 2601)
    wla = np.where(conv <= vdd, conv, 0.0)
    wlb = np.where(conv > vdd + gap, conv - vdd - gap, 0.0)
    q = np.full_like(conv, vdd)
    if zero_flip is not None:
        q = step(conv, zero_flip, vdd, 0.0)
    if one_flip is not None:
        q = np.maximum(q, step(conv, vdd + gap + one_flip, 0.0, vdd))
    return {"v-sweep": conv, "v(wla)": wla, "v(wlb)": wlb, "v(xconv.q)": q, "v(xconv.qb)": vdd - q,
            "v(vdd)": np.full_like(conv, vdd)}


def butterfly_columns(right_start, left_start, vdd=VDD, names=("v(q_left)", "v(qb_right)")):
    sweep = np.linspace(0.0, vdd, 601)
    return {"v-sweep": sweep,
            names[0]: np.clip(vdd - 50 * (sweep - left_start), 0, vdd),
            names[1]: np.clip(vdd - 50 * (sweep - right_start), 0, vdd),
            "v(vdd)": np.full_like(sweep, vdd)}


@pytest.fixture
def run(tmp_path):
    def make(reset_flip=0.9, write_flip=0.7, right_start=0.4, left_start=0.7,
             zero_flip=0.8, one_flip=0.75, conv_right=0.5, conv_left=0.55):
        write_table(tmp_path / "sweeps.txt", sweep_columns(reset_flip, write_flip))
        write_table(tmp_path / "butterfly.txt", butterfly_columns(right_start, left_start))
        write_table(tmp_path / "conv_sweeps.txt", conv_sweep_columns(zero_flip, one_flip))
        write_table(tmp_path / "conv_butterfly.txt",
                    butterfly_columns(conv_right, conv_left, names=("v(qc_left)", "v(qc_right)")))
        return tmp_path
    return make


# ---------------------------------------------------------------- flip detection

def test_reset_and_write_flip_levels(run):
    values = cellmargin.figures(run(reset_flip=0.9, write_flip=0.7))
    assert values["wm_reset_mv"] == pytest.approx(300.0, abs=1.0)
    assert values["wm_write_mv"] == pytest.approx(500.0, abs=1.0)


@pytest.mark.parametrize("first, second, weaker, one, other", [
    ("reset_flip", "write_flip", "wm_mv", "wm_reset_mv", "wm_write_mv"),
    ("zero_flip", "one_flip", "conv_wm_mv", "conv_wm0_mv", "conv_wm1_mv"),
])
def test_weaker_write_is_picked_in_both_orders(run, first, second, weaker, one, other):
    values = cellmargin.figures(run(**{first: 1.0, second: 0.6}))
    assert values[weaker] == pytest.approx(values[one])
    assert values[weaker] == pytest.approx(200.0, abs=1.0)
    values = cellmargin.figures(run(**{first: 0.6, second: 1.0}))
    assert values[weaker] == pytest.approx(values[other])
    assert values[weaker] == pytest.approx(200.0, abs=1.0)


def test_reset_that_never_flips_is_an_error(run):
    with pytest.raises(WaveformError, match="reset phase"):
        cellmargin.figures(run(reset_flip=None, write_flip=0.7))


def test_write_that_never_flips_is_an_error(run):
    folder = run()
    columns = sweep_columns(0.9, None)
    write_table(folder / "sweeps.txt", columns)
    with pytest.raises(WaveformError, match="write phase"):
        cellmargin.figures(folder)


def test_flip_after_the_line_tops_out_is_an_error():
    scale = np.linspace(0.0, 2.0, 2001)
    line = ramp(scale, 0.2, 1.2)
    q = step(scale, 1.5, 0.0, VDD)
    with pytest.raises(WaveformError, match="with the line at VDD"):
        cellmargin.flip_margin(scale, line, q, VDD - q, VDD, writes=1, name="late")


def test_flip_the_wrong_way_is_an_error():
    # A cell that starts at '1' and is pushed to '0' is no reset.
    scale = np.linspace(0.0, 2.0, 2001)
    line = ramp(scale, 0.2, 1.2)
    q = step(scale, 0.8, VDD, 0.0)
    with pytest.raises(WaveformError, match="does not hold '0' when the line leaves 0"):
        cellmargin.flip_margin(scale, line, q, VDD - q, VDD, writes=1, name="swapped")
    assert cellmargin.flip_margin(scale, line, q, VDD - q, VDD, writes=0, name="write") == pytest.approx(0.48, abs=0.002)


# ---------------------------------------------------------------- read SNM

def test_read_snm_is_the_smaller_lobe(run):
    # Right half switching at 0.4 V and left at 0.7 V give lobes of 401.5 mV
    # (Q low) and 701.5 mV (Q high); swapping the halves swaps the lobes.
    assert cellmargin.figures(run(right_start=0.4, left_start=0.7))["rsnm_mv"] == pytest.approx(401.5, abs=1)
    assert cellmargin.figures(run(right_start=0.7, left_start=0.4))["rsnm_mv"] == pytest.approx(401.5, abs=1)


def test_sweep_short_of_the_supply_is_an_error(run):
    folder = run()
    columns = butterfly_columns(0.4, 0.7)
    keep = columns["v-sweep"] <= 0.8
    write_table(folder / "butterfly.txt", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(WaveformError, match="sweep covers"):
        cellmargin.figures(folder)


def test_moving_supply_is_an_error(run):
    folder = run()
    columns = butterfly_columns(0.4, 0.7)
    columns["v(vdd)"] = np.linspace(1.0, 1.2, len(columns["v(vdd)"]))
    write_table(folder / "butterfly.txt", columns)
    with pytest.raises(WaveformError, match="steady supply"):
        cellmargin.figures(folder)


# ---------------------------------------------------------------- bad files

def test_missing_table_fails_without_figures(run, capsys, monkeypatch):
    folder = run()
    (folder / "sweeps.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert cellmargin.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sweeps.txt: no such table" in captured.err


def test_missing_column_is_an_error(run):
    folder = run()
    columns = sweep_columns(0.9, 0.7)
    del columns["v(wlr)"]
    write_table(folder / "sweeps.txt", columns)
    with pytest.raises(WaveformError, match="no column v\\(wlr\\)"):
        cellmargin.figures(folder)


def test_truncated_table_is_an_error(run):
    folder = run()
    shutil.copy(CASES / "cell_sweeps_truncated.txt", folder / "sweeps.txt")
    with pytest.raises(WaveformError, match="columns where the header has"):
        cellmargin.figures(folder)


def test_garbled_table_is_an_error(run):
    folder = run()
    shutil.copy(CASES / "cell_butterfly_garbled.txt", folder / "butterfly.txt")
    with pytest.raises(WaveformError, match="not a finite number"):
        cellmargin.figures(folder)


def test_main_prints_both_cells_figures(run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run(reset_flip=0.9, write_flip=0.7)))
    assert cellmargin.main() == 0
    names = re.findall(r"^(\w+) = -?\d+\.\d+$", capsys.readouterr().out, re.M)
    assert names == ["rsnm_mv", "wm_reset_mv", "wm_write_mv", "wm_mv",
                     "conv_rsnm_mv", "conv_wm0_mv", "conv_wm1_mv", "conv_wm_mv"]


# ---------------------------------------------------------------- conventional cell

def test_conventional_write_levels(run):
    values = cellmargin.figures(run(zero_flip=0.8, one_flip=0.75))
    assert values["conv_wm0_mv"] == pytest.approx(400.0, abs=1.0)
    assert values["conv_wm1_mv"] == pytest.approx(450.0, abs=1.0)


def test_conventional_read_snm_is_its_own_smaller_lobe(run):
    # Halves switching at 0.5 V and 0.55 V leave the asymmetric cell's figure alone.
    values = cellmargin.figures(run(conv_right=0.5, conv_left=0.55, right_start=0.4, left_start=0.7))
    assert values["conv_rsnm_mv"] == pytest.approx(501.5, abs=1)
    assert values["rsnm_mv"] == pytest.approx(401.5, abs=1)
    swapped = cellmargin.figures(run(conv_right=0.55, conv_left=0.5))
    assert swapped["conv_rsnm_mv"] == pytest.approx(501.5, abs=1)


def test_conventional_write_that_never_flips_is_an_error(run):
    with pytest.raises(WaveformError, match="write '1'"):
        cellmargin.figures(run(one_flip=None))


def test_missing_conventional_table_is_an_error(run):
    folder = run()
    (folder / "conv_butterfly.txt").unlink()
    with pytest.raises(WaveformError, match="conv_butterfly.txt: no such table"):
        cellmargin.figures(folder)


# ---------------------------------------------------------------- reference cell sizes

def device_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"(XP1|XN1|XNA|XP2|XN2|XNR)\s.*?\bw=(\S+)\s+l=(\S+)", line)
        if match:
            sizes[match[1]] = (match[2], match[3])
    return sizes


def test_reference_cell_repeats_the_cell_devices():
    cell = device_sizes(ROOT / "spice" / "ns_cell.sp")
    reference = device_sizes(ROOT / "spice" / "ns_refcell.sp")
    assert len(cell) == 6
    assert reference == cell
