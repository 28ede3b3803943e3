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


# ---------------------------------------------------------------- worst over corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    found = {
        "slow": {"setup_slack_ns": 2.5, "hold_slack_ns": 0.40, "antenna_nets": 0},
        "fast": {"setup_slack_ns": 6.0, "hold_slack_ns": 0.05, "antenna_nets": 2},
    }
    figures = run_flow.summarise({corner: found[corner] for corner in order}, markers=3)
    assert figures["setup_slack_ns"] == 2.5
    assert figures["hold_slack_ns"] == 0.05
    assert figures["route_violations"] == 5
    assert figures["slow_hold_slack_ns"] == 0.40
