# ---------------------------------------------------------------------------
# tests/test_vrefsettle.py  reference supply figures on synthetic runs
# ---------------------------------------------------------------------------
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from nerve_split import vrefsettle
from nerve_split.vrefsettle import BAND, TAPS, UNITS, intended
from nerve_split.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

SEQUENCE = ("01", "11", "10", "11", "00", "01", "00", "10", "00", "11", "01", "10", "01")
VDD, FOOT = 1.2, 0.5
T0, HOLD, STEP, RAMP = 20e-9, 45e-9, 0.05e-9, 0.25e-9
PERIOD, OPEN, READS = 20e-9, 2e-9, 16
SPACING = 2 / UNITS * (VDD - FOOT)
DIP = 0.010
DEFICITS = [0.004 * (1 - 0.5 ** index) for index in range(READS)]


# ---------------------------------------------------------------- synthetic runs

def taps(shift=None):
    levels = {code: intended(code, FOOT, VDD) for code in TAPS}
    return levels | (shift or {})


def ramps(time, moments, values):
    """A trace that holds each value and moves to the next in RAMP, centred on its moment."""
    points, levels = [0.0], [values[0]]
    for moment, old, new in zip(moments, values, values[1:]):
        points += [moment - RAMP / 2, moment + RAMP / 2]
        levels += [old, new]
    return np.interp(time, points + [time[-1]], levels + [levels[-1]])


def write_run(folder, codes=SEQUENCE, taus=None, levels=None, dips=None, deficits=None, reads=READS,
              lines=None, current=14e-6):
    """A bench table: exponential VREF steps after each code edge, then a read train at the last code.

    Read k lowers VREF by deficits[k] from half a period before it until half
    a period after, and by dips[k] more at its lowest point, 0.4 ns in.
    """
    levels, taus = levels or taps(), taus or {}
    dips = dips if dips is not None else [DIP] * reads
    deficits = deficits if deficits is not None else DEFICITS[:reads]
    lines = lines or ["v(rwlb)", "v(rwla)"] * reads
    edges = [T0 + index * HOLD for index in range(len(codes) - 1)]
    train = T0 + (len(codes) - 1) * HOLD
    starts = [train + index * PERIOD for index in range(reads)]
    time = np.round(np.arange(0, train + reads * PERIOD, STEP) / STEP) * STEP

    vref = np.full_like(time, levels[codes[0]])
    for index, edge in enumerate(edges):
        start, new = np.interp(edge, time, vref), levels[codes[index + 1]]
        after = time >= edge
        vref[after] = new + (start - new) * np.exp(-(time[after] - edge) / taus.get(index, 1e-9))
    for start, dip, deficit in zip(starts, dips, deficits):
        vref[(time >= start - PERIOD / 2) & (time < start + PERIOD / 2)] -= deficit
        vref -= dip * np.interp(time, [start + 0.1e-9, start + 0.4e-9, start + 3e-9], [0, 1, 0], left=0, right=0)

    supply = np.full_like(time, -current)
    for edge in edges:
        supply[(time > edge) & (time < edge + 1e-9)] = -80e-6
    for start in starts:
        supply[(time > start) & (time < start + OPEN)] = -200e-6

    enable = ramps(time, [moment for start in starts for moment in (start, start + OPEN)], [0.0, VDD] * reads + [0.0])
    columns = {
        "time": time,
        "v(mc0)": ramps(time, edges, [VDD * int(code[1]) for code in codes]),
        "v(mc1)": ramps(time, edges, [VDD * int(code[0]) for code in codes]),
        "v(vref)": vref,
        "v(xdut.foot)": np.full_like(time, FOOT),
        "v(vdd)": np.full_like(time, VDD),
        "i(vladder)": supply,
        "v(refe)": enable,
    }
    for name in vrefsettle.LINES:
        moments = [moment for start, line in zip(starts, lines) if name in line for moment in (start + 0.1e-9, start + OPEN)]
        columns[name] = ramps(time, moments, [0.0, levels[codes[-1]]] * (len(moments) // 2) + [0.0])
    path = Path(folder) / vrefsettle.TABLE
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e", header=" ".join(columns), comments="")
    return path


def expected_settle(old, new, tau, levels=None):
    levels = levels or taps()
    return tau * math.log(abs(levels[new] - levels[old]) / BAND)


# ---------------------------------------------------------------- settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_one_step_both_directions(sign):
    time = np.arange(0, 60e-9, STEP)
    edge, tau, step = 10e-9, 2e-9, 0.120
    value = 0.9 + np.where(time < edge, 0.0, sign * step * (1 - np.exp(-(time - edge) / tau)))
    settled = vrefsettle.settle_time(time, value, edge, 55e-9)
    assert settled == pytest.approx(tau * math.log(step / BAND), abs=0.02e-9)


def test_settle_time_counts_from_the_given_edge():
    time = np.arange(0, 60e-9, STEP)
    value = 0.9 + 0.120 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 2e-9))
    assert vrefsettle.settle_time(time, value, 5e-9, 55e-9) == pytest.approx(5e-9 + 2e-9 * math.log(24), abs=0.02e-9)


def test_full_run_figures(tmp_path):
    write_run(tmp_path)
    values = vrefsettle.figures(tmp_path / vrefsettle.TABLE)
    assert values["settle_ns"] == pytest.approx(expected_settle("10", "11", 1e-9) * 1e9, abs=0.02)
    assert values["order_step_mv"] == pytest.approx(SPACING * 1e3, abs=0.01)
    assert values["tap_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert values["droop_first_mv"] == pytest.approx(DIP * 1e3, abs=0.01)
    assert values["droop_mv"] == pytest.approx((DIP + DEFICITS[-1]) * 1e3, abs=0.01)
    assert values["ladder_ua"] == pytest.approx(14.0, abs=0.01)


@pytest.mark.parametrize("slow, slower", [(0, 2), (2, 0)])
def test_worst_settling_in_both_orders(tmp_path, slow, slower):
    # Change 0 is 01->11 (one spacing) and change 2 is 10->11 (three).
    taus = {slow: 2e-9, slower: 3e-9}
    write_run(tmp_path, taus=taus)
    changes = list(zip(SEQUENCE, SEQUENCE[1:]))
    wanted = max(expected_settle(*changes[index], tau) for index, tau in taus.items())
    assert vrefsettle.figures(tmp_path / vrefsettle.TABLE)["settle_ns"] == pytest.approx(wanted * 1e9, abs=0.02)


def test_step_that_never_settles_fails(tmp_path):
    write_run(tmp_path, taus={10: 20e-9})
    with pytest.raises(WaveformError, match="VREF"):
        vrefsettle.figures(tmp_path / vrefsettle.TABLE)


def test_missing_change_fails(tmp_path):
    write_run(tmp_path, codes=SEQUENCE[:-1])
    with pytest.raises(WaveformError, match="10->01"):
        vrefsettle.figures(tmp_path / vrefsettle.TABLE)


def test_train_away_from_its_code_fails(tmp_path):
    write_run(tmp_path, codes=SEQUENCE + ("00",))
    with pytest.raises(WaveformError, match=f"code {vrefsettle.TRAIN_CODE}"):
        vrefsettle.figures(tmp_path / vrefsettle.TABLE)


# ---------------------------------------------------------------- read train

def test_train_counts_the_deficit_from_the_level_before_it(tmp_path):
    dips = [0.012] + [0.008] * (READS - 1)
    deficits = [0.0] + [0.006] * (READS - 1)
    write_run(tmp_path, dips=dips, deficits=deficits)
    values = vrefsettle.figures(tmp_path / vrefsettle.TABLE)
    assert values["droop_first_mv"] == pytest.approx(12.0, abs=0.01)
    assert values["droop_mv"] == pytest.approx(14.0, abs=0.01)


@pytest.mark.parametrize("smaller, larger", [(1, READS - 2), (READS - 2, 1)])
def test_worst_dip_in_both_orders(tmp_path, smaller, larger):
    dips = [DIP] * READS
    dips[smaller], dips[larger] = DIP + 0.003, DIP + 0.005
    write_run(tmp_path, dips=dips)
    wanted = DIP + 0.005 + DEFICITS[larger]
    assert vrefsettle.figures(tmp_path / vrefsettle.TABLE)["droop_mv"] == pytest.approx(wanted * 1e3, abs=0.01)


def test_growing_dip_fails(tmp_path):
    write_run(tmp_path, deficits=[0.0005 * index for index in range(READS)])
    with pytest.raises(WaveformError, match="still grows"):
        vrefsettle.figures(tmp_path / vrefsettle.TABLE)


def test_short_train_fails(tmp_path):
    write_run(tmp_path, reads=vrefsettle.LEAST_READS - 1)
    with pytest.raises(WaveformError, match="fewer than"):
        vrefsettle.figures(tmp_path / vrefsettle.TABLE)


def test_one_line_every_read_fails(tmp_path):
    write_run(tmp_path, lines=["v(rwla)"] * READS)
    with pytest.raises(WaveformError, match="alternate"):
        vrefsettle.figures(tmp_path / vrefsettle.TABLE)


def test_both_lines_in_one_read_fail(tmp_path):
    lines = ["v(rwlb)", "v(rwla)"] * (READS // 2)
    lines[5] = "v(rwla) v(rwlb)"
    write_run(tmp_path, lines=lines)
    with pytest.raises(WaveformError, match="opens 2 reference lines"):
        vrefsettle.figures(tmp_path / vrefsettle.TABLE)


# ---------------------------------------------------------------- order and taps

def test_swapped_switches_turn_the_order_negative(tmp_path):
    levels = taps()
    write_run(tmp_path, levels=taps({"01": levels["11"], "11": levels["01"]}))
    values = vrefsettle.figures(tmp_path / vrefsettle.TABLE)
    assert values["order_step_mv"] == pytest.approx(-SPACING * 1e3, abs=0.01)
    assert values["tap_error_mv"] == pytest.approx(SPACING * 1e3, abs=0.01)


def test_stuck_decoder_has_no_order_step(tmp_path):
    nominal = taps()["00"]
    write_run(tmp_path, levels={code: nominal for code in TAPS})
    values = vrefsettle.figures(tmp_path / vrefsettle.TABLE)
    assert values["order_step_mv"] == pytest.approx(0.0, abs=0.01)
    assert values["tap_error_mv"] == pytest.approx(2 * SPACING * 1e3, abs=0.01)
    assert values["settle_ns"] == 0.0


def test_order_step_picks_the_smallest_rise():
    levels = {"10": 0.80, "00": 0.85, "01": 0.87, "11": 0.95}
    assert vrefsettle.order_step({code: [{"v(vref)": value}] for code, value in levels.items()}) == pytest.approx(0.02)
    levels = {"10": 0.80, "00": 0.82, "01": 0.87, "11": 0.95}
    assert vrefsettle.order_step({code: [{"v(vref)": value}] for code, value in levels.items()}) == pytest.approx(0.02)


# ---------------------------------------------------------------- inputs

def run_main(folder, capsys):
    status = vrefsettle.main([str(folder)])
    return status, capsys.readouterr()


def test_main_prints_every_figure_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vrefsettle.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"settle_ns", "order_step_mv", "tap_error_mv", "droop_mv", "droop_first_mv", "ladder_ua"}


@pytest.mark.parametrize("case, message", [("vref_garbled.txt", "not a finite number"), ("vref_truncated.txt", "columns")])
def test_bad_table_prints_nothing(tmp_path, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / vrefsettle.TABLE)
    status, output = run_main(tmp_path, capsys)
    assert status != 0 and output.out == ""
    assert message in output.err


def test_missing_table_prints_nothing(tmp_path, capsys):
    status, output = run_main(tmp_path, capsys)
    assert status != 0 and output.out == ""
    assert "no such table" in output.err


def test_missing_column_prints_nothing(tmp_path, capsys):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    status, output = run_main(tmp_path, capsys)
    assert status != 0 and output.out == ""
    assert "v(rwlb)" in output.err


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vrefsettle.main([]) != 0
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------- netlist

def netlist_lines():
    text = (ROOT / "spice" / "ns_vref.sp").read_text()
    lines = [re.sub(r"\s\$.*", "", line).split() for line in text.splitlines()]
    return [words for words in lines if words and words[0][0].upper() == "X"]


def test_netlist_ladder_and_taps_match_the_constants():
    lines = netlist_lines()
    units = [words for words in lines if words[4] == "rhigh"]
    assert len(units) == UNITS
    assert len({" ".join(words[3:]) for words in units}) == 1, "ladder units differ"

    below = {words[1]: words[2] for words in units}
    position, node = {"FOOT": 0}, "VDD"
    chain = ["VDD"]
    while node in below:
        node = below[node]
        chain.append(node)
    assert chain[-1] == "FOOT" and len(chain) == UNITS + 1, "ladder is not one chain from VDD to FOOT"
    position = {name: UNITS - index for index, name in enumerate(chain)}

    switched = {words[2][2:]: position[words[3]] for words in lines if words[5] == "sg13_lv_pmos" and words[1] == "VREF"}
    assert switched == TAPS
    reservoirs = {position[words[1]] for words in lines if words[3] == "cap_cmim"}
    assert reservoirs == set(TAPS.values())
    assert [TAPS[code] for code in vrefsettle.ORDER] == sorted(TAPS.values())


def subcircuit_lines(path, name):
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    assert body, f"{path} has no subcircuit {name}"
    lines = [re.sub(r"\s\$.*", "", line).split() for line in body[0].splitlines()]
    return [words for words in lines if words and words[0][0].upper() == "X"]


def test_bench_and_decoder_share_the_reference_driver():
    decoder = [words for words in subcircuit_lines("spice/ns_rowdec.sp", "ns_rowdec") if words[-1] == "ns_refdriver"]
    assert sorted(words[3] for words in decoder) == ["RWLB", "RWLT"]
    bench = [line.split() for line in (ROOT / "benches" / "refrows.sp").read_text().splitlines()]
    drivers = [words for words in bench if words and words[-1] == "ns_refdriver"]
    assert sorted(words[3] for words in drivers) == ["rwla", "rwlb"]
    assert not [words for words in bench if len(words) > 5 and words[5].startswith("sg13_lv_")], "the bench has devices of its own"
