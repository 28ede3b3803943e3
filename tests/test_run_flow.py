# ---------------------------------------------------------------------------
# tests/test_run_flow.py  flow figures from recorded and garbled reports
# ---------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


# ---------------------------------------------------------------- timing report
def test_recorded_timing_report():
    text = (CASES / "timing_fast.log").read_text()
    assert run_flow.read_figure(text, "setup_slack_ns") == pytest.approx(13.174)
    assert run_flow.read_figure(text, "hold_slack_ns") == pytest.approx(0.0868)
    assert run_flow.read_figure(text, "antenna_nets") == 0


def test_negative_slack_keeps_its_sign():
    assert run_flow.read_figure("hold_slack_ns = -0.0420\n", "hold_slack_ns") == pytest.approx(-0.042)


@pytest.mark.parametrize("text", [
    "",
    "hold_slack_ns = \n",
    "hold_slack_ns = INF\n",
    "hold_slack_ns = 1e+30\n",
    "hold_slack_ns = 0.1\nhold_slack_ns = 0.2\n",
    "hold_slack_ns = 0.1ns\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figure(text, "hold_slack_ns")


# ---------------------------------------------------------------- route markers
def test_recorded_route_metrics():
    assert run_flow.route_markers(CASES / "route_metrics.json") == 0


def test_route_markers_counted(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 7}))
    assert run_flow.route_markers(metrics) == 7


@pytest.mark.parametrize("content", [None, "{", "{}", '{"detailedroute__route__drc_errors": "7"}'])
def test_missing_or_garbled_metrics_fail(tmp_path, content):
    metrics = tmp_path / "route.json"
    if content is not None:
        metrics.write_text(content)
    with pytest.raises(run_flow.FlowError):
        run_flow.route_markers(metrics)


# ---------------------------------------------------------------- flow report
def write_report(path, setup=12.3549, hold=0.0806):
    path.write_text(json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    return path


def test_report_slacks(tmp_path):
    found = run_flow.report_slacks(write_report(tmp_path / "6_report.json"))
    assert found == {"setup_slack_ns": pytest.approx(12.3549), "hold_slack_ns": pytest.approx(0.0806)}


@pytest.mark.parametrize("content", [None, "{", "[]", "{}",
                                     '{"finish__timing__setup__ws": 1.0}',
                                     '{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": "0.1"}',
                                     '{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 1e+39}',
                                     '{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": true}'])
def test_missing_or_garbled_report_fails(tmp_path, content):
    metrics = tmp_path / "6_report.json"
    if content is not None:
        metrics.write_text(content)
    with pytest.raises(run_flow.FlowError):
        run_flow.report_slacks(metrics)


# ---------------------------------------------------------------- worst over corners and the report
CORNERS = {
    "slow": {"setup_slack_ns": 2.5, "hold_slack_ns": 0.40, "antenna_nets": 0},
    "fast": {"setup_slack_ns": 6.0, "hold_slack_ns": 0.05, "antenna_nets": 2},
}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    report = {"setup_slack_ns": 2.5, "hold_slack_ns": 0.05}
    figures = run_flow.summarise({corner: CORNERS[corner] for corner in order}, 3, report)
    assert figures["setup_slack_ns"] == 2.5
    assert figures["hold_slack_ns"] == 0.05
    assert figures["route_violations"] == 5
    assert figures["slow_hold_slack_ns"] == 0.40


@pytest.mark.parametrize("own, report", [(0.0868, 0.0806), (0.0806, 0.0868)])
def test_lower_of_own_and_report_in_either_order(own, report):
    corners = {"slow": dict(CORNERS["slow"]), "fast": dict(CORNERS["fast"], hold_slack_ns=own)}
    figures = run_flow.summarise(corners, 0, {"setup_slack_ns": 2.51, "hold_slack_ns": report})
    assert figures["hold_slack_ns"] == pytest.approx(0.0806)
    assert figures["setup_slack_ns"] == pytest.approx(2.5)
    assert figures["report_hold_slack_ns"] == pytest.approx(report)


@pytest.mark.parametrize("name", ["setup_slack_ns", "hold_slack_ns"])
@pytest.mark.parametrize("gap, agrees", [(0.020, True), (-0.020, True), (0.021, False), (-0.021, False)])
def test_disagreement_beyond_20_ps_fails(name, gap, agrees):
    report = {"setup_slack_ns": 2.5, "hold_slack_ns": 0.05}
    report[name] += gap
    if agrees:
        figures = run_flow.summarise(CORNERS, 0, report)
        assert figures[name] == pytest.approx(min(report[name], {"setup_slack_ns": 2.5, "hold_slack_ns": 0.05}[name]))
    else:
        with pytest.raises(run_flow.FlowError, match="ps apart"):
            run_flow.summarise(CORNERS, 0, report)
