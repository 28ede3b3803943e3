#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow/run_flow.py  stock ORFS run and routed timing of the controller
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT     = FLOW_DIR.parent
CONFIG   = FLOW_DIR / "config.mk"
SDC      = FLOW_DIR / "constraint.sdc"
THREADS  = 2

# The flow's final report and this script's own timing must agree within
# this, so that neither can hide a slack the other sees.
AGREEMENT_NS = 0.020
PLATFORM = "ihp-sg13g2"
DESIGN   = "ns_selftest"
KIT_LIB  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY  = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The SDC carries the derate already; it is set again here so that the
# figures hold it whatever the SDC says.
TIMING_TCL = """\
read_db {odb}
read_liberty {liberty}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef {spef}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "antenna_nets = [check_antennas]"
exit
"""


class FlowError(Exception):
    pass


def work_home():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "orfs" if base else ROOT / "build" / "flow"


def run_stock_flow(home):
    log_dir = home / "logs" / PLATFORM / DESIGN / "base"
    command = [
        "make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={home}", f"NUM_CORES={THREADS}",
        str(log_dir / "6_report.log"),
    ]
    with open(home / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"stock flow failed ({result.returncode}), see {home / 'make.log'}")


def read_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name} missing from the timing report")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{name} is not a number: {found[0]}")

    # OpenSTA reports an unconstrained design as an infinite slack.
    if not math.isfinite(value) or abs(value) >= 1e6:
        raise FlowError(f"{name} = {found[0]} holds no constrained path")
    return value


def time_corner(home, corner):
    results = home / "results" / PLATFORM / DESIGN / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, LIBERTY[corner]):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    script = home / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(odb=odb, liberty=LIBERTY[corner], sdc=SDC, spef=spef))
    report = home / f"timing_{corner}.log"
    with open(report, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(script)],
                                stdout=log, stderr=subprocess.STDOUT, cwd=home)
    text = report.read_text()
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed, see {report}")
    return {name: read_figure(text, name) for name in ("setup_slack_ns", "hold_slack_ns", "antenna_nets")}


def read_metrics(metrics):
    if not metrics.is_file():
        raise FlowError(f"missing {metrics}")
    try:
        data = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics} is not JSON: {error}")
    if not isinstance(data, dict):
        raise FlowError(f"{metrics} holds no metrics")
    return data


def route_markers(metrics):
    data = read_metrics(metrics)
    key = "detailedroute__route__drc_errors"
    if not isinstance(data.get(key), int):
        raise FlowError(f"{key} missing from {metrics}")
    return data[key]


def report_slacks(metrics):
    """Worst setup and hold slack of the flow's final report, both corners."""
    data = read_metrics(metrics)
    figures = {}
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"),
                      ("hold_slack_ns", "finish__timing__hold__ws")):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{key} missing from {metrics}")
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise FlowError(f"{key} = {value} holds no constrained path")
        figures[name] = float(value)
    return figures


def summarise(corners, markers, report):
    """Figures of both corners. Each slack is the lower of this script's
    and the flow report's, which must agree within AGREEMENT_NS."""
    figures = {}
    for corner, found in corners.items():
        figures[f"{corner}_setup_slack_ns"] = found["setup_slack_ns"]
        figures[f"{corner}_hold_slack_ns"]  = found["hold_slack_ns"]
    for name in ("setup_slack_ns", "hold_slack_ns"):
        own = min(found[name] for found in corners.values())
        gap_ps = round(abs(own - report[name]) * 1e3, 6)
        if gap_ps > round(AGREEMENT_NS * 1e3, 6):
            raise FlowError(f"{name}: {own:.4f} ns from the routed timing, {report[name]:.4f} ns "
                            f"in the flow's report, {gap_ps:.1f} ps apart")
        figures[f"report_{name}"] = report[name]
        figures[name] = min(own, report[name])
    figures["route_violations"] = markers + max(int(found["antenna_nets"]) for found in corners.values())
    return figures


def main():
    # Every run starts empty, because the stock flow would otherwise keep
    # stages whose inputs it does not track.
    home = work_home()
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)
    logs = home / "logs" / PLATFORM / DESIGN / "base"
    try:
        run_stock_flow(home)
        corners = {corner: time_corner(home, corner) for corner in LIBERTY}
        markers = route_markers(logs / "5_2_route.json")
        figures = summarise(corners, markers, report_slacks(logs / "6_report.json"))
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
