# ---------------------------------------------------------------------------
# tests/test_logicbench.py  logic bench records, results and reset log
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from nerve_split import logicbench
from nerve_split.logicbench import (LogicBenchError, case_record, check_consistent,
                                    cocotb_outcomes, plan_record, split_listed, tally, unknown_outputs)

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
GROUPS = ("clean", "stuck_at", "coupling")

spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


# ---------------------------------------------------------------- case records
def test_misses_are_counted_by_case():
    counted = tally(CASES / "logic_cases_two_misses.jsonl", GROUPS)
    assert counted.cases == 5
    assert counted.failures == 2
    assert [(group, name) for group, name, _ in counted.misses] == [
        ("stuck_at", "SA1 a5 b1"), ("coupling", "CFid0 up agg3 vic9 b1")]


def test_listed_misses_are_set_apart():
    counted = tally(CASES / "logic_cases_two_misses.jsonl", GROUPS)
    misses, listed = split_listed(counted, {("coupling", "CFid0 up agg3 vic9 b1"): "reason"})
    assert [(group, name) for group, name, _ in misses] == [("stuck_at", "SA1 a5 b1")]
    assert [(group, name) for group, name, _ in listed] == [("coupling", "CFid0 up agg3 vic9 b1")]


@pytest.mark.parametrize("case", [("clean", "clean memory"), ("coupling", "no such case")])
def test_listed_case_that_does_not_miss_fails(case):
    counted = tally(CASES / "logic_cases_two_misses.jsonl", GROUPS)
    with pytest.raises(LogicBenchError):
        split_listed(counted, {case: "reason"})


def test_records_round_trip(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text("\n".join([plan_record("clean", ["a", "b"]),
                               case_record("clean", "b", {}, {}, ["wrong"]),
                               case_record("clean", "a", {}, {}, [])]) + "\n")
    counted = tally(path, ("clean",))
    assert (counted.cases, counted.failures) == (2, 1)


@pytest.mark.parametrize("name", ["logic_cases_truncated.jsonl", "logic_cases_garbled.jsonl",
                                  "no_such_file.jsonl"])
def test_incomplete_records_fail(name):
    with pytest.raises(LogicBenchError):
        tally(CASES / name, GROUPS)


def test_group_that_never_ran_fails():
    with pytest.raises(LogicBenchError, match="never ran"):
        tally(CASES / "logic_cases_two_misses.jsonl", GROUPS + ("transition",))


def test_unplanned_case_fails(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text("\n".join([plan_record("clean", ["a"]),
                               case_record("clean", "a", {}, {}, []),
                               case_record("clean", "z", {}, {}, [])]) + "\n")
    with pytest.raises(LogicBenchError, match="unplanned"):
        tally(path, ("clean",))


def test_every_group_runs_on_exactly_one_build():
    assert set(run_logic.BUILDS) == {1, 4}
    runs = [group for groups in run_logic.BUILDS.values() for group in groups]
    assert sorted(runs) == sorted(logicbench.GROUPS)
    assert run_logic.BUILDS[1] == ("one_background",)


def test_a_run_without_the_one_background_build_fails(tmp_path):
    path = tmp_path / "cases.jsonl"
    lines = []
    for group in logicbench.GROUPS[:-1]:
        lines += [plan_record(group, ["a"]), case_record(group, "a", {}, {}, [])]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LogicBenchError, match="one_background never ran"):
        tally(path)


# ---------------------------------------------------------------- cocotb results
def test_cocotb_outcomes():
    ran, failed = cocotb_outcomes(CASES / "logic_results.xml")
    assert ran == ["clean", "stuck_at", "coupling"]
    assert failed == {"stuck_at", "coupling"}


@pytest.mark.parametrize("name", ["logic_results_truncated.xml", "no_such_file.xml"])
def test_broken_cocotb_results_fail(name):
    with pytest.raises(LogicBenchError):
        cocotb_outcomes(CASES / name)


def test_failed_tests_must_match_the_missed_groups():
    counted = tally(CASES / "logic_cases_two_misses.jsonl", GROUPS)
    check_consistent(counted, ["clean", "stuck_at", "coupling"], {"stuck_at", "coupling"}, GROUPS)
    with pytest.raises(LogicBenchError):
        check_consistent(counted, ["clean", "stuck_at", "coupling"], {"coupling"}, GROUPS)
    with pytest.raises(LogicBenchError):
        check_consistent(counted, ["clean", "stuck_at", "coupling"],
                         {"clean", "stuck_at", "coupling"}, GROUPS)
    with pytest.raises(LogicBenchError):
        check_consistent(counted, ["clean", "stuck_at"], {"stuck_at"}, GROUPS)


# ---------------------------------------------------------------- reset log
@pytest.mark.parametrize("name, count", [("reset_tb_clean.log", 0), ("reset_tb_unknown.log", 3)])
def test_unknown_outputs(name, count):
    assert unknown_outputs((CASES / name).read_text()) == count


@pytest.mark.parametrize("name", ["reset_tb_stopped.log", "reset_tb_garbled.log"])
def test_broken_reset_log_fails(name):
    with pytest.raises(LogicBenchError):
        unknown_outputs((CASES / name).read_text())


def test_reset_log_with_two_figures_fails():
    text = (CASES / "reset_tb_clean.log").read_text()
    with pytest.raises(LogicBenchError):
        unknown_outputs(text + "logic.unknown_outputs = 0\n")
