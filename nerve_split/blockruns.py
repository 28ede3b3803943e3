# ---------------------------------------------------------------------------
# nerve_split/blockruns.py  block decks and measurements for the read model
# ---------------------------------------------------------------------------
"""Block decks of the read-failure model, their ngspice runs, and the
measurements taken from the tables that they write.

Every deck includes the corner's header and the cells' netlist that signoff
hands to a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), so the model is
fitted to exactly the circuit and corner under test."""

import math
import os
import re
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sequence
from .waveform import WaveformError, first_crossing, read_table

ROOT = Path(__file__).resolve().parent.parent


class BlockRunError(Exception):
    """A block run failed, or its table is missing, garbled or out of range."""


# ---------------------------------------------------------------- settings
SWEEP_STEP       = 0.01       # V, word-line step of the DC sweeps
BITLINE_DROP     = 0.3        # V, second bitline level of the sweeps, below VDD
FIT_FLOOR        = 0.6        # share of VDD, lowest word line of the alpha-power fit
CAP_BIAS_DROP    = 0.1        # V, bitline bias below VDD for the capacitance
CAP_FREQUENCY    = 10e6       # Hz
CELL_COPIES      = 52         # data and reference cells in the current mismatch run
STROBE_COPIES    = 6          # replica paths in the jitter run
OFFSET_SAMPLES   = 52         # mismatch samples of the offset bench
MISMATCH_SEED    = 7          # fixed seed of every mismatch run, and of the first offset sample
READ_ADDRESS     = 3          # top-half read of the strobe deck; its reference row is RWLB
RUN_TIMEOUT_S    = 600
MAX_WORKERS      = 8          # decks side by side, one ngspice thread each
IDLE_SAMPLE_S    = 0.5        # s, window in which idle cores are counted
POLL_S           = 2.0        # s, between looks for an idle core while decks run


# ---------------------------------------------------------------- running

def mismatch_header(text, seed=MISMATCH_SEED):
    """The corner header with every kit section that has one switched to its mismatch variant."""
    lines = []
    for line in text.splitlines():
        found = re.match(r"(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$", line, re.IGNORECASE)
        if found and not found.group(2).endswith("_mismatch"):
            line = f"{found.group(1)}{found.group(2)}_mismatch"
        line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        lines.append(line)
    if not any("_mismatch" in line for line in lines):
        raise BlockRunError("the corner header has no kit section with a mismatch variant")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """Write and run one deck in batch mode; a failed run or an ngspice error raises."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockRunError(f"{name}: ngspice did not finish ({error})") from error
    report = log.read_text(errors="replace")
    # A singular matrix that gmin stepping gets past is only a warning.
    problem = re.search(r"^(?!\s*warning).*\b(error|timestep too small|aborted)\b.*$", report,
                        re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit status {result.returncode}"
        raise BlockRunError(f"{name}: {reason} (see {log})")
    return log


def workers():
    """Most decks that run side by side: the cores this process may use, at most MAX_WORKERS."""
    return max(1, min(MAX_WORKERS, len(os.sched_getaffinity(0))))


def cpu_times(path="/proc/stat"):
    """(idle, total) jiffies of all cores together; (0, 0) where the file cannot be read."""
    try:
        values = [int(word) for word in Path(path).read_text().split("\n", 1)[0].split()[1:9]]
    except (OSError, ValueError):
        return 0, 0
    if len(values) < 5:
        return 0, 0
    return values[3] + values[4], sum(values)


def idle_cores(interval=IDLE_SAMPLE_S, times=cpu_times):
    """Cores that stood idle over interval seconds, as a number of cores; 0 where unknown."""
    idle0, total0 = times()
    time.sleep(interval)
    idle1, total1 = times()
    if total1 <= total0:
        return 0.0
    return (idle1 - idle0) / (total1 - total0) * (os.cpu_count() or 1)


def run_decks(jobs, run=None, idle=idle_cores):
    """Run (folder, name, text) decks side by side, each in one ngspice thread.

    A deck starts when none of this call's decks runs, or when a core stands
    idle, so the decks take the cores that other runs leave free and do not
    crowd them. Returns the logs in the order given; every deck finishes
    before the first failure, in that order, is raised."""
    run = run or run_deck
    limit = workers()
    pending = list(enumerate(jobs))
    started, running = {}, set()
    with ThreadPoolExecutor(max_workers=limit) as pool:
        while pending or running:
            while pending and len(running) < limit and (not running or idle() >= 1.0):
                index, (folder, name, text) = pending.pop(0)
                started[index] = pool.submit(run, folder, name, text)
                running.add(started[index])
            finished, _ = wait(running, timeout=POLL_S, return_when=FIRST_COMPLETED)
            running -= finished
    return [started[index].result() for index in range(len(jobs))]


def control(*commands):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, ".endc", ".end", ""])


def table(path, wanted):
    try:
        return read_table(path, wanted)
    except WaveformError as error:
        raise BlockRunError(str(error)) from error


# ---------------------------------------------------------------- read currents
# The drawn column with its bitlines held by sources and precharge off.
# Row READ_ADDRESS holds '0' and every other row '1'; one source sweeps its
# word line and the other half's reference row together, so BLT carries the
# data cell's current and BLB the reference cell's. The reference supply
# sits beside them for its foot and tap.

def currents_deck(header, netlist, vdd):
    low = vdd - BITLINE_DROP
    words = " ".join("wl" if row == READ_ADDRESS else "0" for row in range(sequence.WORDS))
    resets = " ".join(["0"] * sequence.WORDS)
    lines = ["nerve-split model: read currents against word-line voltage",
             f".include {header}", f".include {netlist}",
             f"VDD  vdd 0 {vdd}",
             "VWL  wl  0 0",
             f"VBLT blt 0 {vdd}",
             f"VBLB blb 0 {vdd}",
             f"VBLR blr 0 {vdd}",
             f"XCOL blt blb blr {words} {resets} 0 wl vdd 0 outt outb vdd 0 ns_column",
             "XVREF 0 0 vref vdd 0 ns_vref"]
    for row in range(sequence.WORDS):
        zero = row == READ_ADDRESS
        lines.append(f".nodeset v(xcol.xc{row}_q)={0 if zero else vdd} v(xcol.xc{row}_qb)={vdd if zero else 0}")
    lines.append(control(f"dc VWL 0 {vdd} {SWEEP_STEP}",
                         "wrdata currents_high.txt i(vblt) i(vblb) v(xvref.foot) v(vref)",
                         f"alter VBLT dc={low}", f"alter VBLB dc={low}",
                         f"dc VWL 0 {vdd} {SWEEP_STEP}",
                         "wrdata currents_low.txt i(vblt) i(vblb)"))
    return "\n".join(lines)


@dataclass
class Currents:
    """DC sweeps: word line (V), data and reference cell currents (A) at two bitline levels."""

    wordline: np.ndarray
    cell_high: np.ndarray
    reference_high: np.ndarray
    cell_low: np.ndarray
    reference_low: np.ndarray
    foot: float
    vref: float
    leak: float


def read_currents(folder, vdd):
    """The sweeps of the currents deck.

    At a word line of 0 V the top half holds the data cell at '0', its
    reference cell and seven cells at '1', the bottom half its reference
    cell and eight cells at '1'. Their difference is the leakage that a cell
    holding '0' adds over one holding '1', which the model counts."""
    high = table(Path(folder) / "currents_high.txt", ["i(vblt)", "i(vblb)", "v(xvref.foot)", "v(vref)"])
    low = table(Path(folder) / "currents_low.txt", ["i(vblt)", "i(vblb)"])
    wordline = high["scale"]
    if not np.allclose(wordline, low["scale"]) or wordline[0] > 1e-6 or abs(wordline[-1] - vdd) > 1e-3:
        raise BlockRunError("the current sweeps do not run from 0 V to VDD on one grid")
    # ngspice counts a source's current into its positive terminal
    cell_high, reference_high = -high["i(vblt)"], -high["i(vblb)"]
    found = Currents(wordline, cell_high, reference_high, -low["i(vblt)"], -low["i(vblb)"],
                     float(np.median(high["v(xvref.foot)"])), float(np.median(high["v(vref)"])),
                     max(float(cell_high[0] - reference_high[0]), 0.0))
    if found.cell_high[-1] <= 0 or found.reference_high[-1] <= 0 or not 0 < found.foot < found.vref < vdd:
        raise BlockRunError("a read current or the reference supply is out of range")
    return found


def fit_alpha_power(wordline, current, vdd, floor=FIT_FLOOR):
    """(k, vt, alpha) of I = k (V - vt)^alpha over the word lines from floor * VDD to VDD."""
    wordline, current = np.asarray(wordline, float), np.asarray(current, float)
    window = (wordline >= floor * vdd - 1e-9) & (current > 0)
    v, i = wordline[window], current[window]
    if v.size < 5:
        raise BlockRunError("too few points above the fit floor")
    best = None
    for vt in np.arange(0.0, v[0] - 0.02, 0.002):
        slope, intercept = np.polyfit(np.log(v - vt), np.log(i), 1)
        residual = float(np.sum((np.log(i) - intercept - slope * np.log(v - vt)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, math.exp(intercept), float(vt), float(slope))
    if best is None:
        raise BlockRunError("the fit floor lies below any threshold")
    return best[1:]


def bitline_slope(high, low, drop=BITLINE_DROP):
    """lambda of I(Vbl) = I(VDD) (1 - lambda (VDD - Vbl)), per volt."""
    if high <= 0:
        raise BlockRunError("no read current at the precharged bitline")
    return (1.0 - low / high) / drop


# ---------------------------------------------------------------- bitline capacitance
# The drawn column with its periphery, every line idle, bitlines biased
# through 1 GOhm; a unit AC current into one half gives 1 / (2 pi f C).

def capacitance_deck(header, netlist, vdd):
    bias = vdd - CAP_BIAS_DROP
    quiet = " ".join(["0"] * 16)
    lines = ["nerve-split model: half-bitline capacitance",
             f".include {header}", f".include {netlist}",
             f"VDD vdd 0 {vdd}", f"VBIAS bias 0 {bias}"]
    for copy, driven in (("t", "blt"), ("b", "blb")):
        lines += [f"XCOL{copy} blt{copy} blb{copy} blr{copy} {quiet} {quiet} 0 0 vdd 0 outt{copy} outb{copy} vdd 0 ns_column",
                  f"XPER{copy} blt{copy} blb{copy} blr{copy} vdd 0 0 0 vdd 0 outt{copy} outb{copy} q{copy} vdd 0 ns_colperiph",
                  f"RBT{copy} blt{copy} bias 1g", f"RBB{copy} blb{copy} bias 1g",
                  f"I{copy} 0 {driven}{copy} dc 0 ac 1"]
        for row, word in sequence.BITLINE_MEMORY.items():
            one = word & 1
            lines.append(f".nodeset v(xcol{copy}.xc{row}_q)={vdd if one else 0} v(xcol{copy}.xc{row}_qb)={0 if one else vdd}")
    lines.append(control(f"ac lin 3 {CAP_FREQUENCY / 10:.0f} {CAP_FREQUENCY:.0f}",
                         "let ctop = 1/(2*pi*frequency*mag(v(bltt)))",
                         "let cbottom = 1/(2*pi*frequency*mag(v(blbb)))",
                         "wrdata capacitance.txt real(ctop) real(cbottom)"))
    return "\n".join(lines)


def read_capacitance(folder):
    found = table(Path(folder) / "capacitance.txt", [])
    names = [name for name in found if name != "scale"]
    if len(names) < 3:
        raise BlockRunError("capacitance table lacks a column")
    top, bottom = float(found[names[1]][-1]), float(found[names[2]][-1])
    if not (10e-15 < top < 1e-12 and 10e-15 < bottom < 1e-12):
        raise BlockRunError(f"half-bitline capacitance out of range ({top:g} F, {bottom:g} F)")
    return top, bottom


# ---------------------------------------------------------------- strobe
# Timing, decoder and reference supply of the bitline bench, with its
# column 0 drawn and extracted and the seven other columns as the loads of
# benches/columnloads.sp, so WL, RWL, SAE and PCHB rise as in that bench.

COLUMN_LOADS_DECK = ROOT / "benches" / "columnloads.sp"
COLUMN_LOADS = """XCOL0 BLT0 BLB0 VDD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ RWLT RWLB PCHB SAE OUTT0 OUTB0 VDD VSS ns_column
XLOAD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ RWLT RWLB SAE PCHB VDD VSS columnloads
"""

STROBE_CELL = """.subckt strobe CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 MC0 MC1 VDD VSS REFE
XTIM CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7
+ AQ0 AQ1 AQ2 AQ3 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7
+ WLE WLED WRE REFE DWL PCHB SAE WT WB BLRC SEL SELB VDD VSS ns_timing
XDEC AQ0 AQ1 AQ2 AQ3 WLE WLED WRE REFE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ RWLT RWLB DWL VREF VDD VSS ns_rowdec
XREF MC0 MC1 VREF VDD VSS ns_vref
""" + COLUMN_LOADS + """.ends strobe
"""

# SAE fires about 1.4 ns after the clock edge at typical. The transient
# stops 4.5 ns after it in the supply range, and at the half period below
# 1 V, where the replica slows down steeply.
def strobe_stop(vdd):
    return sequence.FIRST_EDGE + (4.5e-9 if vdd >= 1.0 else sequence.PERIOD / 2)


# One reference supply per margin code drives its own reference-row driver
# from the last copy's REFE, so each code's line rises with its own driver
# strength. Their four gates slow that REFE by tens of picoseconds, so only
# the differences between codes are taken from them, and the first copy,
# loaded as in the macro, gives the edge itself.
CODE_PINS = {"10": ("0", "VDD"), "00": ("0", "0"), "01": ("VDD", "0"), "11": ("VDD", "VDD")}


def strobe_deck(header, netlist, vdd, copies, codes=False):
    pins = "CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 MC0 MC1"
    stimulus = sequence.stimulus("strobe", [sequence.Cycle("read", READ_ADDRESS), sequence.Cycle("idle")])
    lines = ["nerve-split model: word-line rise to sense enable",
             f".include {header}", f".include {netlist}", f".include {COLUMN_LOADS_DECK}",
             f".param vdd={vdd}", STROBE_CELL, stimulus, f"VDD VDD 0 {vdd}"]
    nodes = []
    for copy in range(copies):
        lines.append(f"XS{copy} {pins} VDD 0 REFE{copy} strobe")
        lines += [line.replace("{vdd}", f"{vdd}") for line in sequence.latch_guesses([], top=f"xs{copy}")]
        nodes += [f"v(xs{copy}.wl{READ_ADDRESS})", f"v(xs{copy}.rwlb)", f"v(xs{copy}.sae)", f"v(xs{copy}.vref)"]
    if codes:
        if copies < 2:
            raise BlockRunError("the code lines need a second strobe copy")
        for code, (mc0, mc1) in CODE_PINS.items():
            lines += [f"XV{code} {mc0} {mc1} VREF{code} VDD 0 ns_vref",
                      f"XD{code} REFE{copies - 1} VDD RWL{code} VREF{code} VDD 0 ns_refdriver",
                      f"XL{code} RWL{code} 0 cparasitic c=10f"]
            nodes += [f"v(rwl{code})"]
    lines.append(".save " + " ".join(nodes))
    lines.append(f".tran 10p {strobe_stop(vdd) * 1e9:g}n 0 50p")
    lines.append(control("run", "wrdata strobe.txt " + " ".join(nodes)))
    return "\n".join(lines)


def read_code_lines(folder, fire):
    """{code: (time, reference line)} up to the first copy's SAE edge."""
    found = table(Path(folder) / "strobe.txt", [f"v(rwl{code})" for code in CODE_PINS])
    keep = found["scale"] <= fire
    return {code: (found["scale"][keep], found[f"v(rwl{code})"][keep]) for code in CODE_PINS}


@dataclass
class Strobe:
    """Word-line and reference-line waveforms up to SAE, and the SAE delay after the word line."""

    time: np.ndarray
    wordline: np.ndarray
    reference: np.ndarray
    start: float          # word line through half of VDD
    reference_start: float
    fire: float           # SAE through half of VDD

    @property
    def delay(self):
        return self.fire - self.start


def read_strobes(folder, vdd, copies):
    names = []
    for copy in range(copies):
        names += [f"v(xs{copy}.wl{READ_ADDRESS})", f"v(xs{copy}.rwlb)", f"v(xs{copy}.sae)", f"v(xs{copy}.vref)"]
    found = table(Path(folder) / "strobe.txt", names)
    time, edge, stop = found["scale"], sequence.FIRST_EDGE, strobe_stop(vdd)
    strobes = []
    for copy in range(copies):
        line, reference = found[f"v(xs{copy}.wl{READ_ADDRESS})"], found[f"v(xs{copy}.rwlb)"]
        sae, vref = found[f"v(xs{copy}.sae)"], found[f"v(xs{copy}.vref)"]
        try:
            start = first_crossing(time, line, vdd / 2, "rise", edge, stop, "WL")
            fire = first_crossing(time, sae, vdd / 2, "rise", start, stop, "SAE")
            level = float(np.interp(fire, time, vref))
            reference_start = first_crossing(time, reference, level / 2, "rise", edge, fire, "RWL")
        except WaveformError as error:
            raise BlockRunError(f"strobe copy {copy}: {error}") from error
        keep = time <= fire
        strobes.append(Strobe(time[keep], line[keep], reference[keep], start, reference_start, fire))
    return strobes


def effective_time(time, wordline, sweep_v, sweep_i, full_current):
    """Time at full current that carries the charge the cell draws while its line rises to SAE."""
    current = np.interp(wordline, sweep_v, sweep_i, left=0.0)
    charge = float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2))
    if full_current <= 0 or charge <= 0:
        raise BlockRunError("no read charge before the strobe")
    return charge / full_current


# ---------------------------------------------------------------- mismatch
# Data and reference cells under fixed word lines give the spread of the
# read currents, one kit mismatch draw each.

def sigma_error(count):
    """Relative standard error of a standard deviation from count samples."""
    return 1.0 / math.sqrt(2.0 * (count - 1))


def mismatch_deck(header_text, netlist, vdd, vref):
    lines = ["nerve-split model: read-current spread",
             header_text, f".include {netlist}",
             f"VDD vdd 0 {vdd}", f"VWL wl 0 {vdd}", f"VRWL rwl 0 {vref}", f"VRS rs 0 {vdd}"]
    nodes = []
    for copy in range(CELL_COPIES):
        lines += [f"VC{copy} blc{copy} 0 {vdd - BITLINE_DROP / 2}", f"XC{copy} blc{copy} rs wl 0 vdd 0 ns_cell",
                  f".nodeset v(xc{copy}.q)=0 v(xc{copy}.qb)={vdd}",
                  f"VR{copy} blr{copy} 0 {vdd - BITLINE_DROP / 2}", f"XR{copy} blr{copy} rs rwl vdd 0 ns_refcell"]
        nodes += [f"i(vc{copy})", f"i(vr{copy})"]
    lines += [".save " + " ".join(nodes), ".tran 10p 200p",
              control("run", "wrdata mismatch.txt " + " ".join(nodes))]
    return "\n".join(lines)


def read_mismatch(folder):
    wanted = [f"i(v{kind}{copy})" for copy in range(CELL_COPIES) for kind in "cr"]
    found = table(Path(folder) / "mismatch.txt", wanted)
    cells = np.array([-float(np.median(found[f"i(vc{copy})"])) for copy in range(CELL_COPIES)])
    references = np.array([-float(np.median(found[f"i(vr{copy})"])) for copy in range(CELL_COPIES)])
    if np.any(cells <= 0) or np.any(references <= 0):
        raise BlockRunError("a cell of the mismatch run draws no read current")
    return cells, references


# ---------------------------------------------------------------- sense offset in place
# benches/offset.sp bisects the sense amplifier's trip point in the column
# with SAE from the replica path, one mismatch sample a run, and prints it
# at the common mode of a read '0' and of a read '1'.

OFFSET_DECK  = ROOT / "benches" / "offset.sp"
OFFSET_NAMES = ("offset0_mv", "offset1_mv")
OFFSET_SPAN  = 0.128          # V, the deck's bisection window


def offset_deck(header, netlist, source=OFFSET_DECK):
    if not Path(source).is_file():
        raise BlockRunError(f"{source}: no offset bench")
    lines = Path(source).read_text().splitlines()
    if len(lines) < 2 or not any(line.strip().lower() == ".control" for line in lines):
        raise BlockRunError(f"{source}: not an offset bench with a control block")
    folder = Path(source).resolve().parent
    kept = []
    for line in lines[1:]:
        if line.startswith(".include ../spice/"):
            continue
        if line.startswith(".include ") and not Path(line.split()[1]).is_absolute():
            line = f".include {folder / line.split()[1]}"
        kept.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *kept]) + "\n"


def read_offset_log(path):
    """(trip point at read '0', at read '1') in V from one offset run's log.

    Each name must be printed once, as ngspice prints a vector; a missing,
    doubled or garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path}: no offset log")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split("=")
        name = words[0].strip().lower()
        if name not in OFFSET_NAMES:
            continue
        if name in found:
            raise BlockRunError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(words[1]) if len(words) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or abs(value) * 1e-3 >= OFFSET_SPAN:
            raise BlockRunError(f"{path}:{number}: {name} is not a trip point within +-{OFFSET_SPAN * 1e3:g} mV")
        found[name] = value * 1e-3
    missing = [name for name in OFFSET_NAMES if name not in found]
    if missing:
        raise BlockRunError(f"{path}: no {', '.join(missing)}")
    return tuple(found[name] for name in OFFSET_NAMES)


def offset_jobs(folder, header_text, netlist, count=OFFSET_SAMPLES, source=OFFSET_DECK):
    """(folder, name, deck) of count mismatch samples, seeds MISMATCH_SEED onwards, in folder/offset."""
    place = Path(folder) / "offset"
    place.mkdir(exist_ok=True)
    jobs = []
    for sample in range(count):
        header = place / f"header{sample}.spice"
        header.write_text(mismatch_header(header_text, MISMATCH_SEED + sample))
        jobs.append((place, f"offset{sample}", offset_deck(header, netlist, source)))
    return jobs


def read_offsets(logs):
    """Trip points (V) from the samples' logs, as rows (read '0', read '1')."""
    return np.array([read_offset_log(log) for log in logs])


# ---------------------------------------------------------------- transistor bitline
# The bitline bench's slice and stimulus, cut after its four reads.

TRANSISTOR_STOP = sequence.rising_edge(4) + 0.5e-9


def transistor_deck(header, netlist, stimulus=None):
    """The bitline bench on header and netlist, with stimulus in place of its own (for another margin code)."""
    source = (ROOT / "benches" / "bitline.sp").read_text().splitlines()
    lines = [source[0], f".include {header}", f".include {netlist}"]
    for line in source[1:]:
        if line.startswith(".include ../spice/"):
            continue
        if line.startswith(".include stimulus/bitline.sp") and stimulus is not None:
            line = f".include {stimulus}"
        elif line.startswith(".include stimulus/"):
            line = f".include {ROOT / 'benches' / line.split()[1]}"
        if line.startswith(".tran"):
            line = f".tran 0.1n {TRANSISTOR_STOP * 1e9:g}n 0 0.5n"
        if line.strip().lower() == ".control":
            lines += [line, "set num_threads=1"]
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if ".tran" not in text or "wrdata bitline.txt" not in text:
        raise BlockRunError("benches/bitline.sp no longer has the transient and table that the model compares")
    return text
