# ---------------------------------------------------------------------------
# nerve_split/selftest.py  March C- self-test through d_cosim on transistors
# ---------------------------------------------------------------------------
"""Command of the selftest bench: ``python3 -m nerve_split.selftest``.

Compiles the controller for Icarus with one word background, fills in
benches/selftest.sp, runs it in $SIGNOFF_DIR and prints ``passed``, ``cycles``,
``fail_addr`` and ``cpu_s``. PASS, FAIL and FAIL_ADDR are read at the end of
the run, and the cycle count is the number of clock periods from START rising
to the first of PASS or FAIL rising. ``fail_addr`` is printed only when FAIL
ends high, so a PASS, or a run that never ends, prints no address.

``python3 -m nerve_split.selftest expect-fail ADDRESS LOG`` reads the figures
that a finished run printed and exits non-zero unless it ended in FAIL at
ADDRESS; the planted-fault target of the Makefile uses it."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from .waveform import WaveformError, crossings, first_crossing, print_figures, read_table, value_at

PERIOD      = 20e-9
STOP        = 3.42e-6   # START at 35 ns, 165 cycles, four spare
LAUNCH      = "0.4n"
BACKGROUNDS = 1
RTL         = "rtl/ns_selftest.sv"
DECK        = "benches/selftest.sp"
MACRO       = "spice/ns_macro.sp"
ARRAY       = "benches/stimulus/pattern_array.sp"
ADDRESS     = ["v(fa3)", "v(fa2)", "v(fa1)", "v(fa0)"]   # most significant first
TRACES      = ["v(vdd)", "v(start)", "v(pass)", "v(fail)", *ADDRESS]


class SelftestError(Exception):
    """A tool is missing, a build or simulation failed, or its output is unusable."""


# ---------------------------------------------------------------- result

def outcome(table, period=PERIOD):
    """passed, cycles and, after a FAIL, fail_addr from the table of the result pins."""
    time = table["scale"]
    supply = value_at(time, table["v(vdd)"], time[-1])
    start = first_crossing(time, table["v(start)"], supply / 2, "rise", name="START")

    done = [moment for name in ("v(pass)", "v(fail)")
            for moment in crossings(time, table[name], supply / 2, "rise") if moment > start]
    final = {}
    for name in ("v(pass)", "v(fail)", *ADDRESS):
        level = value_at(time, table[name], time[-1]) / supply
        if 0.1 < level < 0.9:
            raise WaveformError(f"{name[2:-1].upper()} ends at {level:.2f} of the supply, neither low nor high")
        final[name] = int(level > 0.5)

    figures = {"passed": int(final["v(pass)"] and not final["v(fail)"])}
    if done:
        figures["cycles"] = int(round((min(done) - start) / period))
    else:
        figures["passed"] = 0
    if final["v(fail)"]:
        figures["fail_addr"] = sum(final[name] << bit for bit, name in enumerate(reversed(ADDRESS)))
    return figures


# ---------------------------------------------------------------- build and run

def macro_subcircuit(text):
    """The ns_macro subcircuit alone; its blocks come from signoff's netlist."""
    lines = text.splitlines()
    try:
        first = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt ns_macro "))
        last = next(i for i in range(first, len(lines)) if lines[i].lower().startswith(".ends ns_macro"))
    except StopIteration:
        raise SelftestError("spice/ns_macro.sp holds no complete ns_macro subcircuit") from None
    return "\n".join(lines[first:last + 1]) + "\n"


def compiled_backgrounds(image):
    """The controller's BACKGROUNDS parameter as compiled into a vvp image."""
    found = re.findall(r'^\S+ \.param/\w+ "BACKGROUNDS" \S+ \S+ \S+, \+?C4<([01]+)>;$', image, re.MULTILINE)
    if len(found) != 1:
        raise SelftestError("the compiled controller holds no single BACKGROUNDS parameter")
    return int(found[0], 2)


def compile_controller(source, image):
    """Compile the controller with one word background, and check that it took."""
    result = subprocess.run(["iverilog", "-g2012", "-P", f"ns_selftest.BACKGROUNDS={BACKGROUNDS}",
                             "-o", str(image), str(source)], capture_output=True, text=True)
    report = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or "BACKGROUNDS" in report:
        raise SelftestError(f"iverilog on {source} (exit {result.returncode}): {report}")
    backgrounds = compiled_backgrounds(image.read_text(errors="replace"))
    if backgrounds != BACKGROUNDS:
        raise SelftestError(f"the compiled controller runs {backgrounds} backgrounds, not {BACKGROUNDS}")


def fill(template, values):
    for name, value in values.items():
        template = template.replace(f"@{name}@", str(value))
    if "@" in "".join(line for line in template.splitlines() if not line.startswith("*")):
        raise SelftestError("the deck keeps a placeholder that was not filled in")
    return template


def run(root, folder):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise SelftestError(f"{tool} is not installed")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SelftestError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    vvp = folder / "ns_selftest.vvp"
    compile_controller(root / RTL, vvp)

    macro = folder / "ns_macro_top.sp"
    macro.write_text(macro_subcircuit((root / MACRO).read_text()))
    deck = folder / "selftest.sp"
    deck.write_text(fill((root / DECK).read_text(), {
        "header": header, "netlist": netlist, "macro": macro, "array": root / ARRAY,
        "vvp": vvp, "launch": LAUNCH, "stop": f"{STOP * 1e9:g}n"}))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", "selftest.log", deck.name], cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (folder / "selftest.log").read_text(errors="replace") if (folder / "selftest.log").exists() else ""
    if result.returncode != 0 or any(line.lower().lstrip().startswith("error") for line in log.splitlines()):
        raise SelftestError(f"ngspice failed (exit {result.returncode}); see {folder / 'selftest.log'}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return cpu


# ---------------------------------------------------------------- planted fault

def logged_figures(text):
    """The figures of a run's output, from its 'name = integer or number' lines."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(passed|cycles|fail_addr|cpu_s) = (\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise SelftestError(f"{name} is printed twice")
        try:
            figures[name] = float(value) if name == "cpu_s" else int(value)
        except ValueError:
            raise SelftestError(f"{name} = {value} is not a number") from None
    return figures


def verdict(figures, address):
    """The line that reports a run against its expected failing address; wrong outcomes raise."""
    if "passed" not in figures:
        raise SelftestError("the run printed no result")
    cycles = figures.get("cycles", "no")
    if figures["passed"]:
        raise SelftestError(f"PASS after {cycles} cycles, where FAIL at address {address} was expected")
    if "fail_addr" not in figures:
        raise SelftestError(f"no FAIL after {cycles} cycles, where FAIL at address {address} was expected")
    if figures["fail_addr"] != address:
        raise SelftestError(f"FAIL at address {figures['fail_addr']} after {cycles} cycles, "
                            f"where address {address} was expected")
    return f"FAIL at address {address} after {cycles} cycles, as expected"


def expect_failure(argv):
    """expect-fail ADDRESS LOG: check a run's printed figures against the planted fault's address."""
    if len(argv) != 2 or not argv[0].isdigit():
        print("usage: python3 -m nerve_split.selftest expect-fail ADDRESS LOG", file=sys.stderr)
        return 2
    try:
        figures = logged_figures(Path(argv[1]).read_text(errors="replace"))
        print(f"selftest: {verdict(figures, int(argv[0]))}")
    except (SelftestError, OSError) as error:
        print(f"selftest: {error}", file=sys.stderr)
        return 1
    return 0


# ---------------------------------------------------------------- command

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["expect-fail"]:
        return expect_failure(argv[1:])
    if argv:
        print("usage: python3 -m nerve_split.selftest [expect-fail ADDRESS LOG]", file=sys.stderr)
        return 2

    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/selftest")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cpu = run(root, folder)
    except (SelftestError, subprocess.CalledProcessError, OSError) as error:
        print(f"selftest: {error}", file=sys.stderr)
        return 1

    def compute():
        figures = outcome(read_table(folder / "selftest.txt", TRACES))
        figures["cpu_s"] = round(cpu, 1)
        return figures

    return print_figures("selftest", compute)


if __name__ == "__main__":
    sys.exit(main())
