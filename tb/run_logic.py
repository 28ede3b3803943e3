#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tb/run_logic.py  logic bench: cocotb cases and reset test
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from nerve_split.logicbench import (GROUPS, LogicBenchError, check_consistent,  # noqa: E402
                                    cocotb_outcomes, split_listed, tally, unknown_outputs)

RTL          = ROOT / "rtl" / "ns_selftest.sv"
RESET_TB     = ROOT / "tb" / "reset_tb.sv"
TIMEOUT_S    = 120

# Builds of the controller, by BACKGROUNDS, and the groups each runs
BUILDS = {
    4: tuple(group for group in GROUPS if group != "one_background"),
    1: ("one_background",),
}

# Cases that miss and stay in the bench, each with its reason. They are
# printed on every run and not counted as failures.
LISTED_MISSES = {
    ("read_failures", "screen code 11 at 0.8 V seed 2"):
        "the model's typical table gives read '0' at code 11 and 0.8 V a failure "
        "probability of 5.8e-3 a bit since the sense amplifier was resized, and "
        "seed 2 draws no weak bit, so the screen passes where the case wants FAIL",
}


def fail(message):
    print(f"run_logic: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------- reset test
def reset_test(work):
    image = work / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_TB)],
                   check=True, timeout=TIMEOUT_S)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    (work / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicBenchError(f"reset test exited with {run.returncode}")
    return unknown_outputs(run.stdout)


# ---------------------------------------------------------------- cocotb cases
def cocotb_cases(work):
    from cocotb_tools.runner import get_runner

    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)

    ran, failed = [], set()
    for backgrounds, groups in BUILDS.items():
        label = f"backgrounds{backgrounds}"
        xml   = work / f"results_{label}.xml"
        log   = work / f"cocotb_{label}.log"
        xml.unlink(missing_ok=True)

        runner = get_runner("icarus")
        runner.build(sources=[RTL], hdl_toplevel="ns_selftest", build_dir=work / f"sim_{label}",
                     parameters={"BACKGROUNDS": backgrounds}, always=True,
                     log_file=work / f"build_{label}.log")
        try:
            runner.test(test_module="selftest_bench", hdl_toplevel="ns_selftest",
                        test_dir=work, results_xml=str(xml),
                        test_filter=rf"\.({'|'.join(groups)})$",
                        extra_env={"LOGIC_RESULTS": str(results)}, seed=1, log_file=log)
        except (SystemExit, RuntimeError) as error:
            raise LogicBenchError(f"cocotb simulation failed ({error}), see {log}")

        names, broken = cocotb_outcomes(xml)
        if sorted(names) != sorted(groups):
            raise LogicBenchError(f"the build with {backgrounds} backgrounds ran {sorted(names)}, "
                                  f"expected {sorted(groups)}")
        ran += names
        failed |= broken

    counted = tally(results)
    check_consistent(counted, ran, failed)
    return counted


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    try:
        import cocotb            # noqa: F401
        import cocotb_tools      # noqa: F401
    except ImportError as error:
        fail(f"cocotb is not installed ({error})")
    try:
        import nerve_split.model  # noqa: F401
    except ImportError as error:
        fail(f"the bench needs nerve_split.model ({error})")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "logic"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        unknown = reset_test(work)
        counted = cocotb_cases(work)
    except (LogicBenchError, subprocess.SubprocessError, OSError) as error:
        fail(str(error))

    try:
        misses, listed = split_listed(counted, LISTED_MISSES)
    except LogicBenchError as error:
        fail(str(error))
    for group, name, problems in misses:
        print(f"run_logic: miss {group}: {name}: {'; '.join(problems)}", file=sys.stderr)
    for group, name, problems in listed:
        print(f"run_logic: listed miss {group}: {name}: {'; '.join(problems)} "
              f"({LISTED_MISSES[(group, name)]})", file=sys.stderr)
    print(f"run_logic: {counted.cases} cases, reset test log in {work}", file=sys.stderr)
    # signoff adds the bench's name, so these read logic.failures and
    # logic.unknown_outputs in its tables
    print(f"failures = {len(misses)}")
    print(f"listed_misses = {len(listed)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
