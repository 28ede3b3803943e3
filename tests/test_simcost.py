# ---------------------------------------------------------------------------
# tests/test_simcost.py  run time by bench and row
# ---------------------------------------------------------------------------
import os

import pytest

from nerve_split import simcost

CONFIG = """
include = "signoff/lock.toml"

[[spec]]
name    = "both_ends"
figure  = "bitline.diff0_mv"
samples = 2
at      = { temp = [0, 85] }

[[spec]]
name    = "plain"
figure  = "bitline.wrong_reads"
samples = 2
corners = ["typ"]
"""

LOCK = """
[[corner]]
name = "typ"

[[corner]]
name = "slow"

[[spec]]
name   = "access"
figure = "access.tcq_ns"
at     = { vdd = 1.08, temp = [0, 85] }
"""


def run_folder(base, bench, point, start, end):
    folder = base / "spec" / bench / point
    folder.mkdir(parents=True)
    for name, moment in (("cells.spice", start), ("run.log", end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (moment, moment))
    return folder


def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lock.toml").write_text(LOCK)
    config = tmp_path / "signoff" / "config.toml"
    config.write_text(CONFIG)
    return config


def test_span_is_first_to_last_file(tmp_path):
    folder = run_folder(tmp_path, "bitline", "typ_sample_1", 1000.0, 1060.0)
    assert simcost.span(folder) == pytest.approx(60.0)


def test_span_needs_two_files(tmp_path):
    folder = tmp_path / "spec" / "bitline" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x")
    with pytest.raises(simcost.CostError):
        simcost.span(folder)


def test_point_names():
    assert simcost.parse_point("typ") == ("typ", (), 0)
    assert simcost.parse_point("typ_temp_0_sample_12") == ("typ", (("temp", 0.0),), 12)
    assert simcost.parse_point("slow_temp_85_vdd_1.08") == ("slow", (("temp", 85.0), ("vdd", 1.08)), 0)
    for garbled in ("_temp_0", "typ_sample_", "typ_temp_x", ""):
        with pytest.raises(simcost.CostError):
            simcost.parse_point(garbled)


def test_bench_table_sorts_by_time_in_either_order(tmp_path):
    run_folder(tmp_path, "access", "typ", 0.0, 10.0)
    run_folder(tmp_path, "bitline", "typ_sample_1", 0.0, 30.0)
    run_folder(tmp_path, "bitline", "typ_sample_2", 0.0, 50.0)
    table = simcost.by_bench(simcost.collect(tmp_path))
    assert table == [("bitline", 2, 80.0, 50.0), ("access", 1, 10.0, 10.0)]

    other = tmp_path / "other"
    run_folder(other, "access", "typ", 0.0, 100.0)
    run_folder(other, "bitline", "typ_sample_1", 0.0, 30.0)
    assert [entry[0] for entry in simcost.by_bench(simcost.collect(other))] == ["access", "bitline"]


def test_rows_take_only_their_points(tmp_path):
    config = project(tmp_path)
    runs = tmp_path / "runs"
    run_folder(runs, "bitline", "typ_temp_0_sample_1", 0.0, 10.0)
    run_folder(runs, "bitline", "typ_temp_85_sample_2", 0.0, 20.0)
    run_folder(runs, "bitline", "slow_temp_0_sample_1", 0.0, 40.0)
    run_folder(runs, "bitline", "typ_sample_1", 0.0, 100.0)
    run_folder(runs, "bitline", "typ_sample_3", 0.0, 1000.0)
    run_folder(runs, "access", "slow_temp_0_vdd_1.08", 0.0, 5.0)
    run_folder(runs, "access", "slow_temp_0", 0.0, 7.0)
    table = {name: (count, total) for name, _bench, count, total
             in simcost.by_row(simcost.load_rows(config), simcost.collect(runs))}
    assert table == {"access": (1, 5.0), "both_ends": (3, 70.0), "plain": (1, 100.0)}


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert simcost.main(["simcost", str(tmp_path / "none"), str(tmp_path / "none.toml")]) == 1
    config = project(tmp_path)
    run_folder(tmp_path / "runs", "bitline", "typ sample 1", 0.0, 1.0)
    assert simcost.main(["simcost", str(tmp_path / "runs"), str(config)]) == 1
    config.write_text("[[spec]\nname = ")
    run_folder(tmp_path / "good", "bitline", "typ_sample_1", 0.0, 1.0)
    assert simcost.main(["simcost", str(tmp_path / "good"), str(config)]) == 1
    assert "simcost:" in capsys.readouterr().err
