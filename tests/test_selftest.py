# ---------------------------------------------------------------------------
# tests/test_selftest.py  result reading and controller build of the self-test bench
# ---------------------------------------------------------------------------
import os

import numpy as np
import pytest

from nerve_split import selftest
from nerve_split.waveform import WaveformError, read_table

from synthetic import write

STEP  = 0.1e-9
START = 35e-9


def step(time, moment, vdd=1.2):
    return np.clip((time - moment) / 0.25e-9, 0, 1) * vdd


def table_for(tmp_path, pass_at=None, fail_at=None, pass_level=1.2, address=0, address_level=1.2, end=3.5e-6):
    time = np.arange(0, end + STEP, STEP)
    never = np.zeros_like(time)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(start)": step(time, START),
               "v(pass)": never if pass_at is None else step(time, pass_at, pass_level),
               "v(fail)": never if fail_at is None else step(time, fail_at)}
    settled = fail_at if fail_at is not None else START
    for bit in range(4):
        columns[f"v(fa{bit})"] = step(time, settled, address_level) if address >> bit & 1 else never
    return read_table(write(tmp_path / "selftest.txt", columns))


# ---------------------------------------------------------------- outcome

def test_pass_counts_cycles_from_start(tmp_path):
    table = table_for(tmp_path, pass_at=START + 166 * 20e-9 + 0.6e-9)
    assert selftest.outcome(table) == {"passed": 1, "cycles": 166}


def test_fail_is_not_passed_and_counts_its_cycle(tmp_path):
    table = table_for(tmp_path, fail_at=START + 83 * 20e-9 + 0.6e-9, address=0b1010)
    assert selftest.outcome(table) == {"passed": 0, "cycles": 83, "fail_addr": 10}


def test_both_high_is_not_passed_in_either_order(tmp_path):
    early, late = START + 100 * 20e-9, START + 120 * 20e-9
    first = selftest.outcome(table_for(tmp_path, pass_at=early, fail_at=late))
    second = selftest.outcome(table_for(tmp_path, pass_at=late, fail_at=early))
    assert first == {"passed": 0, "cycles": 100, "fail_addr": 0}
    assert second == {"passed": 0, "cycles": 100, "fail_addr": 0}


def test_a_run_that_never_ends_is_not_passed(tmp_path):
    assert selftest.outcome(table_for(tmp_path)) == {"passed": 0}


def test_pass_half_way_is_an_error(tmp_path):
    with pytest.raises(WaveformError):
        selftest.outcome(table_for(tmp_path, pass_at=START + 1e-6, pass_level=0.6))


# ---------------------------------------------------------------- failing address

@pytest.mark.parametrize("address", [0b0001, 0b1000, 0b0110, 0b1011])
def test_fail_reads_its_address_in_bit_order(tmp_path, address):
    table = table_for(tmp_path, fail_at=START + 165 * 20e-9 + 0.6e-9, address=address)
    assert selftest.outcome(table) == {"passed": 0, "cycles": 165, "fail_addr": address}


def test_fail_at_address_zero_still_prints_it(tmp_path):
    table = table_for(tmp_path, fail_at=START + 165 * 20e-9 + 0.6e-9)
    assert selftest.outcome(table)["fail_addr"] == 0


def test_pass_prints_no_address(tmp_path):
    table = table_for(tmp_path, pass_at=START + 165 * 20e-9 + 0.6e-9)
    assert selftest.outcome(table) == {"passed": 1, "cycles": 165}


def test_an_unfinished_run_prints_no_address(tmp_path):
    assert "fail_addr" not in selftest.outcome(table_for(tmp_path, address=0b0101))


def test_address_bit_half_way_is_an_error(tmp_path):
    for outcome_at in ({"fail_at": START + 1e-6}, {"pass_at": START + 1e-6}):
        table = table_for(tmp_path, address=0b0100, address_level=0.6, **outcome_at)
        with pytest.raises(WaveformError, match="FA2"):
            selftest.outcome(table)


def test_table_without_an_address_bit_fails(tmp_path):
    table_for(tmp_path, fail_at=START + 1e-6, address=0b0001)
    path = tmp_path / "selftest.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    dropped = lines[0].index("v(fa3)")
    path.write_text("\n".join(" ".join(word for index, word in enumerate(line) if index != dropped)
                              for line in lines) + "\n")
    with pytest.raises(WaveformError, match="v\\(fa3\\)"):
        read_table(path, selftest.TRACES)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "selftest.txt", selftest.TRACES)
    header = "time v(vdd) v(start) v(pass) v(fail) v(fa3) v(fa2) v(fa1) v(fa0)\n"
    (tmp_path / "selftest.txt").write_text(header + "0 1.2 0 0 0 0 0 0 0\n1e-9 1.2 0 0 0 0 x 0 0\n")
    with pytest.raises(WaveformError):
        read_table(tmp_path / "selftest.txt", selftest.TRACES)


# ---------------------------------------------------------------- deck

def test_macro_subcircuit_is_cut_out():
    text = ".include ns_logic.sp\n.subckt ns_macro A B\nX1 A B cell\n.ends ns_macro\n.end\n"
    assert selftest.macro_subcircuit(text) == ".subckt ns_macro A B\nX1 A B cell\n.ends ns_macro\n"


def test_macro_without_its_end_fails():
    with pytest.raises(selftest.SelftestError):
        selftest.macro_subcircuit(".subckt ns_macro A B\nX1 A B cell\n")


def test_unfilled_placeholder_fails():
    assert selftest.fill(".include @header@\n", {"header": "h.spice"}) == ".include h.spice\n"
    with pytest.raises(selftest.SelftestError):
        selftest.fill(".include @header@\n.include @netlist@\n", {"header": "h.spice"})


# ---------------------------------------------------------------- controller build

IMAGE_LINE = 'P_0x55f28bb3eeb0 .param/l "BACKGROUNDS" 0 3 6, C4<{bits}>;\n'
OTHER_LINE = 'P_0x55f28bb3eef0 .param/l "LAST_ELEMENT" 1 3 31, +C4<00000000000000000000000000000101>;\n'


def test_compiled_backgrounds_reads_the_image():
    assert selftest.compiled_backgrounds(OTHER_LINE + IMAGE_LINE.format(bits=f"{1:032b}")) == 1
    assert selftest.compiled_backgrounds(IMAGE_LINE.format(bits=f"{4:032b}") + OTHER_LINE) == 4


@pytest.mark.parametrize("image", [
    OTHER_LINE,
    "",
    IMAGE_LINE.format(bits="0000000x") + OTHER_LINE,
    IMAGE_LINE.format(bits=f"{1:032b}") * 2,
])
def test_image_without_one_clean_parameter_fails(image):
    with pytest.raises(selftest.SelftestError):
        selftest.compiled_backgrounds(image)


CONTROLLER = """module ns_selftest {parameters}(input logic clk, output logic [2:0] count);
    always_ff @(posedge clk) count <= 3'(BACKGROUNDS);
endmodule
"""


def test_controller_is_compiled_with_one_background(tmp_path):
    source = tmp_path / "ns_selftest.sv"
    source.write_text(CONTROLLER.format(parameters="#(parameter int unsigned BACKGROUNDS = 4) "))
    selftest.compile_controller(source, tmp_path / "ns_selftest.vvp")
    assert selftest.compiled_backgrounds((tmp_path / "ns_selftest.vvp").read_text()) == 1


def test_controller_without_the_parameter_fails(tmp_path):
    source = tmp_path / "ns_selftest.sv"
    source.write_text(CONTROLLER.format(parameters="").replace("3'(BACKGROUNDS)", "3'd1"))
    with pytest.raises(selftest.SelftestError, match="BACKGROUNDS"):
        selftest.compile_controller(source, tmp_path / "ns_selftest.vvp")


def test_a_warning_on_the_parameter_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    image = IMAGE_LINE.format(bits=f"{1:032b}")
    stub = tools / "iverilog"
    stub.write_text("#!/bin/sh\n"
                    "echo 'warning: parameter BACKGROUNDS is ignored' >&2\n"
                    f"while [ \"$1\" != -o ]; do shift; done\nprintf '%s' '{image}' > \"$2\"\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(selftest.SelftestError, match="BACKGROUNDS"):
        selftest.compile_controller(tmp_path / "ns_selftest.sv", tmp_path / "ns_selftest.vvp")
    assert selftest.compiled_backgrounds((tmp_path / "ns_selftest.vvp").read_text()) == 1


def test_controller_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "ns_selftest.sv"
    source.write_text("module ns_selftest (\n")
    with pytest.raises(selftest.SelftestError):
        selftest.compile_controller(source, tmp_path / "ns_selftest.vvp")


# ---------------------------------------------------------------- planted fault

def test_logged_figures_are_read_from_a_run_log():
    log = "Batch mode\n\npassed = 0\ncycles = 165\nfail_addr = 1\ncpu_s = 2301.5\n"
    assert selftest.logged_figures(log) == {"passed": 0, "cycles": 165, "fail_addr": 1, "cpu_s": 2301.5}


@pytest.mark.parametrize("log", ["passed = 0\nfail_addr = one\n", "passed = 0\npassed = 1\n"])
def test_garbled_or_repeated_figures_fail(log):
    with pytest.raises(selftest.SelftestError):
        selftest.logged_figures(log)


def test_verdict_accepts_fail_at_the_expected_address():
    assert "address 1" in selftest.verdict({"passed": 0, "cycles": 165, "fail_addr": 1}, 1)


@pytest.mark.parametrize("figures", [
    {"passed": 1, "cycles": 165},
    {"passed": 0, "cycles": 165, "fail_addr": 8},
    {"passed": 0},
    {"cpu_s": 12.0},
    {},
])
def test_verdict_refuses_every_other_outcome(figures):
    with pytest.raises(selftest.SelftestError):
        selftest.verdict(figures, 1)


def test_expect_fail_command(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text("passed = 0\ncycles = 165\nfail_addr = 8\ncpu_s = 1.0\n")
    assert selftest.main(["expect-fail", "8", str(log)]) == 0
    assert "FAIL at address 8" in capsys.readouterr().out
    assert selftest.main(["expect-fail", "1", str(log)]) == 1
    assert selftest.main(["expect-fail", "1", str(tmp_path / "missing.log")]) == 1
    assert selftest.main(["expect-fail", "one", str(log)]) == 2
