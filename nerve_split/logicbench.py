# ---------------------------------------------------------------------------
# nerve_split/logicbench.py  logic bench records and figures
# ---------------------------------------------------------------------------
import json
import re
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

# One cocotb test of tb/selftest_bench.py per group. The last group runs
# on its own build of the controller with one background.
GROUPS = ("clean", "stuck_at", "transition", "coupling", "word_coupling", "word_bridges",
          "unknown_reads", "read_failures", "pass_through", "one_background")


class LogicBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tally:
    cases:  int
    misses: tuple

    @property
    def failures(self):
        return len(self.misses)


# ---------------------------------------------------------------- case records
def plan_record(group, names):
    return json.dumps({"group": group, "plan": list(names)})


def case_record(group, name, expected, observed, problems):
    return json.dumps({"group": group, "case": name, "expected": expected,
                       "observed": observed, "problems": list(problems)})


def tally(path, groups=GROUPS):
    """Count the cases whose verdict, address or sequence was wrong.

    Every group must have announced its cases and every announced case
    must have a record, so a run that stopped part way raises instead of
    counting fewer misses."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"{path}: no case records")

    plans, results = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            group = record["group"]
            if "plan" in record:
                names = record["plan"]
                if not isinstance(names, list) or len(set(names)) != len(names):
                    raise ValueError("plan is not a list of distinct names")
                if group in plans:
                    raise ValueError(f"second plan for {group}")
                plans[group] = names
            else:
                key = (group, record["case"])
                if not isinstance(record["problems"], list):
                    raise ValueError("problems is not a list")
                if key in results:
                    raise ValueError(f"second record of {key}")
                results[key] = record["problems"]
        except (ValueError, KeyError, TypeError) as error:
            raise LogicBenchError(f"{path}:{number}: garbled record ({error})") from error

    for group in groups:
        if group not in plans:
            raise LogicBenchError(f"{path}: group {group} never ran")
        if not plans[group]:
            raise LogicBenchError(f"{path}: group {group} planned no case")
    planned = {(group, name) for group in groups for name in plans[group]}
    missing = planned - results.keys()
    if missing:
        raise LogicBenchError(f"{path}: {len(missing)} planned cases have no record, "
                              f"first {sorted(missing)[0]}")
    stray = results.keys() - planned
    if stray:
        raise LogicBenchError(f"{path}: records of unplanned cases, first {sorted(stray)[0]}")

    misses = tuple((group, name, tuple(results[(group, name)]))
                   for group in groups for name in plans[group] if results[(group, name)])
    return Tally(len(planned), misses)


def split_listed(counted, listed):
    """(misses not listed, listed misses) of a tally.

    listed maps (group, case) to the reason that the case stays in as a
    miss. A listed case that no longer misses, or that never ran, raises,
    so the list cannot outlive its misses."""
    missed = {(group, name) for group, name, _ in counted.misses}
    stale = sorted(set(listed) - missed)
    if stale:
        raise LogicBenchError(f"listed miss {stale[0][0]}: {stale[0][1]} did not miss; take it off the list")
    unlisted = tuple(miss for miss in counted.misses if (miss[0], miss[1]) not in listed)
    return unlisted, tuple(miss for miss in counted.misses if (miss[0], miss[1]) in listed)


# ---------------------------------------------------------------- reset test
FIGURE = re.compile(r"^\s*logic\.unknown_outputs\s*=\s*(\S+)\s*$", re.MULTILINE)
DONE   = re.compile(r"^reset_tb: (\d+) samples checked\s*$", re.MULTILINE)


def unknown_outputs(log):
    """The reset test's count, from a log that must hold exactly one figure
    and a nonzero number of checked samples."""
    figures = FIGURE.findall(log)
    if len(figures) != 1:
        raise LogicBenchError(f"reset test printed {len(figures)} unknown_outputs figures")
    samples = DONE.findall(log)
    if len(samples) != 1 or int(samples[0]) == 0:
        raise LogicBenchError("reset test did not report its checked samples")
    if not figures[0].isdigit():
        raise LogicBenchError(f"reset test figure {figures[0]!r} is not a count")
    return int(figures[0])


# ---------------------------------------------------------------- cocotb results
def cocotb_outcomes(path):
    """Names of the cocotb tests in a results file, and those that failed."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"{path}: no cocotb results, the simulation ended abnormally")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"{path}: garbled cocotb results ({error})") from error
    ran, failed = [], set()
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicBenchError(f"{path}: a test case without a name")
        ran.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.add(name)
    return ran, failed


def check_consistent(tally_result, ran, failed, groups=GROUPS):
    """A cocotb test fails exactly when its group has a miss, so a test
    that broke for another reason cannot pass unnoticed."""
    if sorted(ran) != sorted(groups):
        raise LogicBenchError(f"cocotb ran {sorted(ran)}, expected {sorted(groups)}")
    missed = {group for group, _, _ in tally_result.misses}
    if failed != missed:
        raise LogicBenchError(f"cocotb tests failed {sorted(failed)} but cases "
                              f"missed in {sorted(missed)}")
