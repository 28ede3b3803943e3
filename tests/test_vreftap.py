# ---------------------------------------------------------------------------
# tests/test_vreftap.py  settled reference levels from synthetic tables
# ---------------------------------------------------------------------------
import pytest

from nerve_split import vreftap
from nerve_split.vrefsettle import ORDER, UNITS, intended

VDD, FOOT = 1.2, 0.5
SPACING_MV = 2 / UNITS * (VDD - FOOT) * 1e3
PINS = {"10": (1, 0), "00": (0, 0), "01": (0, 1), "11": (1, 1)}


def write(folder, shift=None, codes=ORDER, pins=PINS, header=True):
    shift = shift or {}
    lines = ["step v(mc1) v(mc0) v(vref) v(xdut.foot) v(vdd)"] if header else []
    for step, code in enumerate(codes):
        mc1, mc0 = pins[code]
        level = intended(code, FOOT, VDD) + shift.get(code, 0.0)
        lines.append(f"{step} {mc1 * VDD:.6g} {mc0 * VDD:.6g} {level:.9f} {FOOT} {VDD}")
    (folder / vreftap.TABLE).write_text("\n".join(lines) + "\n")
    return folder / vreftap.TABLE


def test_exact_taps_give_the_ladder_step(tmp_path):
    values = vreftap.figures(write(tmp_path))
    assert values["order_step_mv"] == pytest.approx(SPACING_MV, abs=1e-3)
    assert values["tap_error_mv"] == pytest.approx(0.0, abs=1e-3)


def test_one_tap_off_moves_both_figures(tmp_path):
    values = vreftap.figures(write(tmp_path, {"01": 0.003}))
    assert values["tap_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert values["order_step_mv"] == pytest.approx(SPACING_MV - 3.0, abs=1e-3)


@pytest.mark.parametrize("shift", [{"00": 0.002, "11": -0.004}, {"00": -0.004, "11": 0.002}])
def test_tap_error_is_the_largest_distance_either_way(tmp_path, shift):
    assert vreftap.figures(write(tmp_path, shift))["tap_error_mv"] == pytest.approx(4.0, abs=1e-3)


def test_swapped_pins_give_a_negative_step(tmp_path):
    # The deck meant 00 and 01 but drove each other's pins: the levels belong to the codes read back.
    swapped = PINS | {"00": PINS["01"], "01": PINS["00"]}
    values = vreftap.figures(write(tmp_path, pins=swapped))
    assert values["order_step_mv"] == pytest.approx(-SPACING_MV, abs=1e-3)
    assert values["tap_error_mv"] == pytest.approx(SPACING_MV, abs=1e-3)


def test_rows_in_any_order_give_the_same_figures(tmp_path):
    shift = {"10": 0.001, "11": -0.002}
    ahead = vreftap.figures(write(tmp_path, shift))
    behind = vreftap.figures(write(tmp_path, shift, codes=tuple(reversed(ORDER))))
    assert ahead == pytest.approx(behind)


def test_a_missing_code_fails(tmp_path):
    with pytest.raises(vreftap.WaveformError, match="no row for code 11"):
        vreftap.figures(write(tmp_path, codes=ORDER[:3]))


def test_a_code_twice_fails(tmp_path):
    with pytest.raises(vreftap.WaveformError, match="appears twice"):
        vreftap.figures(write(tmp_path, codes=("10", "00", "01", "01")))


def test_a_pin_between_levels_fails(tmp_path):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    words = lines[2].split()
    words[1] = "0.6"
    lines[2] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vreftap.WaveformError, match="neither low nor high"):
        vreftap.figures(path)


def test_garbled_or_missing_tables_print_nothing(tmp_path, capsys):
    assert vreftap.main([str(tmp_path)]) == 1
    write(tmp_path, header=False)
    assert vreftap.main([str(tmp_path)]) == 1
    (tmp_path / vreftap.TABLE).write_text("step v(mc1) v(mc0) v(vref) v(xdut.foot) v(vdd)\n0 1.2 0 nan 0.5 1.2\n1 0 0 0.9 0.5 1.2\n")
    assert vreftap.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_folder_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vreftap.main([]) == 2


def test_printed_names(tmp_path, capsys):
    write(tmp_path)
    assert vreftap.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"order_step_mv", "tap_error_mv"}
