# ---------------------------------------------------------------------------
# tests/test_model_mutants.py  planted bugs that the model tests must catch
# ---------------------------------------------------------------------------
# Deliberate test bugs: each entry below changes one line of a copy of the
# model or its block-run readers, and the model tests must fail on that copy.
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

MODEL, RUNS = "nerve_split/model.py", "nerve_split/blockruns.py"
MUTANTS = {
    "sigma_cell doubled in the fit": (
        MODEL, "sigma_cell=float(np.std(cells, ddof=1) / np.mean(cells))",
        "sigma_cell=2 * float(np.std(cells, ddof=1) / np.mean(cells))"),
    "sigma_ref doubled in the fit": (
        MODEL, "sigma_ref=float(np.std(references, ddof=1) / np.mean(references))",
        "sigma_ref=2 * float(np.std(references, ddof=1) / np.mean(references))"),
    "sigma_offset0 doubled in the fit": (
        MODEL, "sigma_offset0=float(np.std(offsets[:, 0], ddof=1))",
        "sigma_offset0=2 * float(np.std(offsets[:, 0], ddof=1))"),
    "sigma_offset1 doubled in the fit": (
        MODEL, "sigma_offset1=float(np.std(offsets[:, 1], ddof=1))",
        "sigma_offset1=2 * float(np.std(offsets[:, 1], ddof=1))"),
    "sigma_strobe doubled in the fit": (
        MODEL, "sigma_strobe=float(np.std(delays, ddof=1))", "sigma_strobe=2 * float(np.std(delays, ddof=1))"),
    "cell spread doubled in a read": (
        MODEL, "(p.sigma_cell * i_cell * p.t_cell / data_cap)", "(2 * p.sigma_cell * i_cell * p.t_cell / data_cap)"),
    "reference spread doubled in a read": (
        MODEL, "ref_spread = reference_spread(p, code) * i_ref", "ref_spread = 2 * reference_spread(p, code) * i_ref"),
    "offset sigma doubled in a read": (
        MODEL, "bitlines + sigma_offset ** 2", "bitlines + (2 * sigma_offset) ** 2"),
    "jitter doubled in a read": (
        MODEL, "(rate * p.sigma_strobe) ** 2", "(rate * 2 * p.sigma_strobe) ** 2"),
    "strobe delay doubled": (
        RUNS, "return self.fire - self.start", "return 2 * (self.fire - self.start)"),
    "strobe delay doubled in the fit": (
        MODEL, "t_strobe=strobe.delay,", "t_strobe=2 * strobe.delay,"),
    "top capacitance doubled when read": (
        RUNS, "top, bottom = float(found[names[1]][-1])", "top, bottom = 2 * float(found[names[1]][-1])"),
    "bottom capacitance doubled in the fit": (
        MODEL, "cap_top=caps[0], cap_bottom=caps[1],", "cap_top=caps[0], cap_bottom=2 * caps[1],"),
    "per-code shift of the wrong sign": (
        MODEL, "anchor + shifted[code] - shifted[NOMINAL]", "anchor - shifted[code] + shifted[NOMINAL]"),
    "halves swapped when read": (
        RUNS, "top, bottom = float(found[names[1]][-1]), float(found[names[2]][-1])",
        "bottom, top = float(found[names[1]][-1]), float(found[names[2]][-1])"),
    "halves swapped in the fit": (
        MODEL, "cap_top=caps[0], cap_bottom=caps[1],", "cap_top=caps[1], cap_bottom=caps[0],"),
    "halves swapped in a read": (
        MODEL, "(p.cap_top, p.cap_bottom) if top else (p.cap_bottom, p.cap_top)",
        "(p.cap_bottom, p.cap_top) if top else (p.cap_top, p.cap_bottom)"),
    "trip point against the wrong line": (
        MODEL, "blt_higher = (bit == 1) == top", "blt_higher = (bit == 1) != top"),
    "offset columns swapped in the fit": (
        MODEL, "offset_mean0=float(np.mean(offsets[:, 0])), offset_mean1=float(np.mean(offsets[:, 1]))",
        "offset_mean0=float(np.mean(offsets[:, 1])), offset_mean1=float(np.mean(offsets[:, 0]))"),
}


@pytest.fixture(scope="module")
def pristine(tmp_path_factory):
    copy = tmp_path_factory.mktemp("pristine")
    for folder in ("nerve_split", "tests", "layout", "spice", "benches"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__", "test_model_mutants.py"))
    shutil.copy(ROOT / "pyproject.toml", copy / "pyproject.toml")
    return copy


def model_tests(copy):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                           "tests/test_model.py", "-k", "not fault"],
                          cwd=copy, capture_output=True, text=True, timeout=120)


def test_model_tests_pass_on_the_unchanged_copy(pristine):
    result = model_tests(pristine)
    assert result.returncode == 0, result.stdout[-2000:]


@pytest.mark.parametrize("name", MUTANTS)
def test_model_tests_catch_the_planted_bug(name, pristine, tmp_path):
    file, old, new = MUTANTS[name]
    copy = tmp_path / "copy"
    shutil.copytree(pristine, copy)
    source = (copy / file).read_text()
    assert source.count(old) == 1, f"the line of {name!r} is no longer in {file}"
    (copy / file).write_text(source.replace(old, new))
    result = model_tests(copy)
    assert result.returncode == 1, f"{name}: the model tests passed\n{result.stdout[-2000:]}"
