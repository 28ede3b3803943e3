# ---------------------------------------------------------------------------
# nerve_split/selftest.py  March C- self-test through d_cosim on transistors
# ---------------------------------------------------------------------------
"""Command of the selftest bench: ``python3 -m nerve_split.selftest``.

Compiles the controller for Icarus, fills in benches/selftest.sp, runs it in
$SIGNOFF_DIR and prints ``passed``, ``cycles`` and ``cpu_s``. PASS and FAIL are
read at the end of the run, and the cycle count is the number of clock periods
from START rising to the first of PASS or FAIL rising."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from .waveform import WaveformError, crossings, first_crossing, print_figures, read_table, value_at

PERIOD    = 20e-9
STOP      = 3.42e-6   # START at 35 ns, 165 cycles, four spare
LAUNCH    = "0.4n"
RTL       = "rtl/ns_selftest.sv"
DECK      = "benches/selftest.sp"
MACRO     = "spice/ns_macro.sp"
ARRAY     = "benches/stimulus/pattern_array.sp"
TRACES    = ["v(vdd)", "v(start)", "v(pass)", "v(fail)"]


class SelftestError(Exception):
    """A tool is missing, a build or simulation failed, or its output is unusable."""


# ---------------------------------------------------------------- result

def outcome(table, period=PERIOD):
    """passed and cycles from the table of START, PASS and FAIL."""
    time = table["scale"]
    supply = value_at(time, table["v(vdd)"], time[-1])
    start = first_crossing(time, table["v(start)"], supply / 2, "rise", name="START")

    done = [moment for name in ("v(pass)", "v(fail)")
            for moment in crossings(time, table[name], supply / 2, "rise") if moment > start]
    final_pass = value_at(time, table["v(pass)"], time[-1]) / supply
    final_fail = value_at(time, table["v(fail)"], time[-1]) / supply
    for level, name in ((final_pass, "PASS"), (final_fail, "FAIL")):
        if 0.1 < level < 0.9:
            raise WaveformError(f"{name} ends at {level:.2f} of the supply, neither low nor high")

    figures = {"passed": int(final_pass > 0.5 and final_fail < 0.5)}
    if done:
        figures["cycles"] = int(round((min(done) - start) / period))
    else:
        figures["passed"] = 0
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
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(root / RTL)], check=True)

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


def main():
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
