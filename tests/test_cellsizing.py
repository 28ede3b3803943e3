# ---------------------------------------------------------------------------
# tests/test_cellsizing.py  cell width trials and their worst rows
# ---------------------------------------------------------------------------
import pytest

from nerve_split import cellsizing
from nerve_split.cellsizing import SizingError

HEADER = "row,where,value,unit,netlist\n"


def values(path, records):
    path.write_text(HEADER + "".join(f'{row},"{where}",{value},mV,schematic\n' for row, where, value in records))
    return path


def every_row(low, high):
    return [(row, place, value) for row in cellsizing.ROWS.values()
            for place, value in (("sf temp=0", low), ("fs temp=85", high))]


def test_trial_netlist_takes_every_width():
    text = (cellsizing.ROOT / "spice" / "ns_cell.sp").read_text()
    trial = cellsizing.trial_netlist(text, (0.61, 0.33, 0.16, 0.17, 0.25, 0.29))
    assert "XN1 Q  QB VSS VSS sg13_lv_nmos w=0.61u l=0.13u ad=0.2074p as=0.2074p pd=1.90u ps=1.90u" in trial
    assert "w=0.33u" in trial and "w=0.16u" in trial and "w=0.17u" in trial and "w=0.25u" in trial
    assert "XNR BLR WLR QB  VSS sg13_lv_nmos w=0.29u" in trial


def test_trial_netlist_without_a_device_fails():
    with pytest.raises(SizingError, match="XNA appears 0 times"):
        cellsizing.trial_netlist("XN1 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=1p as=1p pd=1u ps=1u\n",
                                 (0.5, 0.3, 0.15, 0.15, 0.15, 0.4))


@pytest.mark.parametrize("low, high", [(140.0, 260.0), (260.0, 140.0)])
def test_worst_row_is_the_least_value_in_either_order(tmp_path, low, high):
    worst = cellsizing.worst_rows(values(tmp_path / "values.csv", every_row(low, high)))
    assert worst == {key: 140.0 for key in cellsizing.ROWS}


def test_ratios_put_the_asymmetric_cell_on_top():
    worst = {"rsnm": 150.0, "conv_rsnm": 200.0, "wm": 300.0, "conv_wm": 150.0}
    assert cellsizing.ratios(worst) == pytest.approx((0.75, 2.0))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no such file"):
        cellsizing.worst_rows(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    records = every_row(140.0, 260.0)
    records[3] = (records[3][0], records[3][1], "nan?")
    with pytest.raises(SizingError, match="without a number"):
        cellsizing.worst_rows(values(tmp_path / "values.csv", records))


def test_missing_row_fails(tmp_path):
    records = [record for record in every_row(140.0, 260.0) if record[0] != "conv_wm_typ"]
    with pytest.raises(SizingError, match="no values for conv_wm_typ"):
        cellsizing.worst_rows(values(tmp_path / "values.csv", records))
