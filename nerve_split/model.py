# ---------------------------------------------------------------------------
# nerve_split/model.py  statistical read-failure model
# ---------------------------------------------------------------------------
"""Read-failure model of the split bitline, fitted to block runs.

    python3 -m nerve_split.model bench              command bench of signoff (one corner)
    python3 -m nerve_split.model collect FOLDER RUNS...  a parameter table for each corner from bench runs
"""

import math
import os
import sys
import tomllib
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from . import bitline, blockruns, sequence
from .vrefsettle import TAPS, UNITS
from .waveform import WaveformError

CODES       = ("00", "01", "10", "11")
CODE_NUMBER = {"00": 0, "01": 1, "10": 2, "11": 3}
NOMINAL     = "00"
HALF_ROWS   = 8
BOLTZMANN   = 1.380649e-23

PARAMETERS = Path(__file__).with_name("model_typ.toml")

# The committed table may stray from the run at its corner by this much:
# a read's mean or sigma by a share of the table's sigma, its bitline
# spread by a share of the table's spread.
TABLE_TOLERANCE_PCT = 10.0


class ModelError(Exception):
    """Parameters missing or out of range, or a block run that cannot be used."""


# ---------------------------------------------------------------- parameters

@dataclass
class Parameters:
    """One corner and supply. Currents in A, times in s, capacitances in F, voltages in V."""

    vdd: float
    temp: float
    foot: float              # diode foot of the reference ladder
    cell_k: float            # data cell, I = k (V_WL - vt)^alpha at the precharged bitline
    cell_vt: float
    cell_alpha: float
    cell_lambda: float       # per volt of bitline drop
    ref_k: float             # reference cell, same law
    ref_vt: float
    ref_alpha: float
    ref_lambda: float
    leak: float              # one unselected cell holding '0', bitline at VDD
    cap_top: float
    cap_bottom: float
    t_strobe: float          # word line at VDD/2 to SAE at VDD/2
    t_cell: float            # time at full current carrying the data cell's charge up to SAE
    t_ref_10: float          # the same for the reference cell, code by code
    t_ref_00: float
    t_ref_01: float
    t_ref_11: float
    offset_mean0: float      # sense amplifier trip point V(BLT) - V(BLB), mean, at a read '0''s common mode
    offset_mean1: float      # the same at a read '1''s common mode
    sigma_offset0: float     # standard deviation of the trip point about its mean, read '0'
    sigma_offset1: float     # the same, read '1'
    sigma_strobe: float      # SAE time after the word line, standard deviation
    sigma_cell: float        # relative spread of the data cell's read current
    sigma_ref: float         # relative spread of the reference cell's read current, code 00

    def check(self):
        for name, value in asdict(self).items():
            if not math.isfinite(value):
                raise ModelError(f"parameter {name} is not a finite number")
        positive = ["vdd", "cell_k", "cell_alpha", "ref_k", "ref_alpha", "cap_top", "cap_bottom",
                    "t_strobe", "t_cell", "t_ref_10", "t_ref_00", "t_ref_01", "t_ref_11", "sigma_offset0", "sigma_offset1"]
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive")
        for name in ("leak", "sigma_strobe", "sigma_cell", "sigma_ref", "cell_lambda", "ref_lambda"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative")
        if not 0 < self.foot < self.vdd:
            raise ModelError("the ladder foot must lie between 0 V and VDD")
        return self


# ---------------------------------------------------------------- equations

def tap_voltage(parameters, code):
    """VREF = V_foot + n / 30 (VDD - V_foot), n the code's unit node."""
    if code not in TAPS:
        raise ModelError(f"margin code {code!r} is not one of {', '.join(CODES)}")
    return parameters.foot + TAPS[code] / UNITS * (parameters.vdd - parameters.foot)


def read_current(k, vt, alpha, wordline):
    """Alpha-power law I = k (V_WL - vt)^alpha, zero below vt."""
    return k * max(wordline - vt, 0.0) ** alpha


def swing(current, time, cap, slope):
    """Bitline drop s = I t / C with I falling as (1 - lambda s / 2) over the drop."""
    linear = current * time / cap
    return linear / (1.0 + slope * linear / 2.0)


def cell_current(parameters):
    return read_current(parameters.cell_k, parameters.cell_vt, parameters.cell_alpha, parameters.vdd)


def reference_current(parameters, code):
    return read_current(parameters.ref_k, parameters.ref_vt, parameters.ref_alpha, tap_voltage(parameters, code))


def reference_time(parameters, code):
    return getattr(parameters, f"t_ref_{code}")


def reference_spread(parameters, code):
    """Relative spread of I_ref: a threshold spread gives alpha sigma_Vt / (V_WL - vt), scaled from code 00."""
    p = parameters
    nominal, level = tap_voltage(p, NOMINAL) - p.ref_vt, tap_voltage(p, code) - p.ref_vt
    if level <= 0:
        raise ModelError(f"code {code} puts the reference word line below the cell's threshold")
    return p.sigma_ref * nominal / level


def leakers(memory, address):
    """(cells leaking into the data bitline, into the reference bitline) for one read.

    A cell holding '0' leaks through its NA; the data half's own reference
    cell always holds '0'. The other half's reference cell is the one read."""
    half = address // HALF_ROWS
    data = 1 + sum(1 for row, word in memory.items()
                   if row // HALF_ROWS == half and row != address and not word & 1)
    reference = sum(1 for row, word in memory.items() if row // HALF_ROWS != half and not word & 1)
    return data, reference


# Worst stored patterns: for a read '0' every cell of the other half holds
# '0' and every other cell of the data half holds '1'; for a read '1' the
# reverse.
WORST_READ0 = (1, HALF_ROWS)
WORST_READ1 = (HALF_ROWS, 0)


@dataclass
class Read:
    """One read at SAE: bitline differential, its margin at the latch, and their spreads (V).

    difference is positive for a correct read. mean is the differential less
    the latch's trip point in the read's direction, sigma the spread of mean,
    and spread that of the bitlines alone (no offset, no kT/C)."""

    difference: float
    mean: float
    sigma: float
    spread: float

    @property
    def margin(self):
        return self.mean / self.sigma

    @property
    def p_fail(self):
        return 0.5 * math.erfc(self.margin / math.sqrt(2.0))


def read(parameters, bit, code, top=True, pattern=None):
    """Differential at SAE for a read of bit in the top or bottom half.

    The data bitline drops by the cell's charge (a '0' only) and the leakage
    of its half; the other half's bitline by the reference cell's charge and
    its own leakage. The differential is the reference bitline less the data
    bitline for a '0', and the reverse for a '1':

        diff0 = s(I_cell t_cell / C_data) + n_d I_leak t / C_data - s(I_ref t_ref / C_ref) - n_r I_leak t / C_ref
        diff1 = s(I_ref t_ref / C_ref) + n_r I_leak t / C_ref - n_d I_leak t / C_data

    t_cell and t_ref are the times at full current that carry each cell's
    charge from its line's rise to SAE, and t is the word line's half-swing
    to SAE's. The latch decides V(BLT) - V(BLB) against its trip point
    V_os at the read's common mode, so the margin is diff - V_os where a
    correct read makes BLT the higher line (read '1' on top, read '0' below)
    and diff + V_os otherwise.
    """
    p = parameters
    data_cap, ref_cap = (p.cap_top, p.cap_bottom) if top else (p.cap_bottom, p.cap_top)
    data_leakers, ref_leakers = pattern or (WORST_READ1 if bit else WORST_READ0)
    i_cell, i_ref = cell_current(p), reference_current(p, code)
    t_ref = reference_time(p, code)

    ref_drop = swing(i_ref, t_ref, ref_cap, p.ref_lambda) + ref_leakers * p.leak * p.t_strobe / ref_cap
    data_drop = data_leakers * p.leak * p.t_strobe / data_cap
    if bit == 0:
        data_drop += swing(i_cell, p.t_cell, data_cap, p.cell_lambda)
    difference = data_drop - ref_drop if bit == 0 else ref_drop - data_drop

    # Latch trip point at the read's common mode
    trip, sigma_offset = (p.offset_mean1, p.sigma_offset1) if bit else (p.offset_mean0, p.sigma_offset0)
    blt_higher = (bit == 1) == top
    mean = difference - trip if blt_higher else difference + trip

    # Spread: current mismatch and strobe timing on the bitlines, then offset and kT/C
    ref_spread = reference_spread(p, code) * i_ref * t_ref / ref_cap
    rate = i_ref / ref_cap
    bitlines = ref_spread ** 2
    if bit == 0:
        bitlines += (p.sigma_cell * i_cell * p.t_cell / data_cap) ** 2
        rate = i_cell / data_cap - rate
    bitlines += (rate * p.sigma_strobe) ** 2
    variance = bitlines + sigma_offset ** 2 + BOLTZMANN * (p.temp + 273.15) * (1.0 / data_cap + 1.0 / ref_cap)
    return Read(difference, mean, math.sqrt(variance), math.sqrt(bitlines))


def worst_read(parameters, bit, code):
    """The read of bit in the half with the smaller margin, worst stored pattern."""
    return min((read(parameters, bit, code, top) for top in (True, False)), key=lambda found: found.margin)


def reads(parameters, code):
    """(read '0', read '1') at their worst."""
    return worst_read(parameters, 0, code), worst_read(parameters, 1, code)


def code_margins(parameters):
    """{code: (margin of read '0', margin of read '1')}, in sigma."""
    return {code: tuple(found.margin for found in reads(parameters, code)) for code in CODES}


def choose_code(parameters):
    """The margin code whose worse read has the larger margin."""
    margins = code_margins(parameters)
    return max(CODES, key=lambda code: min(margins[code]))


def crossing(points):
    """First x at which y changes sign, linear between the (x, y) points in order; None if it never does."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == 0:
            return x0
        if y0 * y1 < 0 or y1 == 0:
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    return None


def balanced_unit(parameters):
    """Ladder unit at which read '0' and read '1' have equal margins, between the taps in use."""
    margins = code_margins(parameters)
    return crossing([(TAPS[code], margins[code][0] - margins[code][1]) for code in sorted(CODES, key=TAPS.get)])


# ---------------------------------------------------------------- failure probability

def corner_table(corner):
    """The committed parameter table of a corner of the configuration."""
    return Path(__file__).with_name(f"model_{corner}.toml")


def load_parameters(path=PARAMETERS, corner=None):
    """Every point of a parameter table, sorted by supply; corner, if given, must be the table's."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter table")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter table ({error})") from error
    if corner is not None and data.get("corner") != corner:
        raise ModelError(f"{path}: not a table of the {corner} corner")
    names = [field.name for field in fields(Parameters)]
    points = []
    for entry in data.get("point", []):
        missing = [name for name in names if name not in entry]
        if missing:
            raise ModelError(f"{path}: a point lacks {', '.join(missing)}")
        points.append(Parameters(**{name: float(entry[name]) for name in names}).check())
    if not points:
        raise ModelError(f"{path}: no supply points")
    return sorted(points, key=lambda point: point.vdd)


def committed_point(corner, vdd, temp, path=None):
    """The committed table's point of a corner at one supply and temperature."""
    path = corner_table(corner) if path is None else Path(path)
    for point in load_parameters(path, corner):
        if abs(point.vdd - vdd) < 1e-3 and abs(point.temp - temp) < 0.5:
            return point
    raise ModelError(f"{path}: no point at {vdd:g} V and {temp:g} C")


def table_deviation(found, committed):
    """Largest move of any read from the committed point, in percent.

    Each read (every code, bit and half, worst pattern) is compared by its
    mean and sigma against the table's sigma, and by its bitline spread
    against the table's spread."""
    worst = 0.0
    for code in CODES:
        for bit in (0, 1):
            for top in (True, False):
                new, old = read(found, bit, code, top), read(committed, bit, code, top)
                moves = [abs(new.mean - old.mean) / old.sigma, abs(new.sigma - old.sigma) / old.sigma]
                if old.spread > 0:
                    moves.append(abs(new.spread - old.spread) / old.spread)
                elif new.spread > 0:
                    moves.append(math.inf)
                worst = max(worst, *moves)
    return worst * 100


def read_failure(vdd, code, params=None, corner="typ"):
    """(p_fail_read0, p_fail_read1) per bit at supply vdd and margin code.

    params is one Parameters (its own supply), a list of them over supply
    (margins interpolated linearly), or None for the corner's committed
    table, which the model bench holds to its own run."""
    if code not in CODES:
        raise ValueError(f"margin code {code!r} is not one of {', '.join(CODES)}")
    points = load_parameters(corner_table(corner), corner) if params is None else params
    if isinstance(points, Parameters):
        points = [points]
    points = sorted(points, key=lambda point: point.vdd)
    low, high = points[0].vdd, points[-1].vdd
    if not low - 1e-3 <= vdd <= high + 1e-3:
        raise ValueError(f"supply {vdd} V lies outside the parameters' {low} V to {high} V")
    supplies = [point.vdd for point in points]
    margins = [[found.margin for found in reads(point, code)] for point in points]
    result = []
    for bit in (0, 1):
        margin = float(np.interp(vdd, supplies, [pair[bit] for pair in margins]))
        result.append(0.5 * math.erfc(margin / math.sqrt(2.0)))
    return tuple(result)


# ---------------------------------------------------------------- functional memory

class FunctionalMemory:
    """Words whose weak bits read back wrong, as on one die.

    Each bit is drawn once, from the seed, weak for a read of '0' with
    p_fail0 and weak for a read of '1' with p_fail1, since the offset and the
    cell mismatch that make it fail are fixed on a die. A weak bit then
    fails every read of that value."""

    def __init__(self, vdd=1.2, code="00", seed=1, params=None, words=16, bits=8, corner="typ"):
        self.vdd, self.code, self.words, self.bits = vdd, code, words, bits
        self.p_read0, self.p_read1 = read_failure(vdd, code, params, corner)
        draws = np.random.default_rng(seed).random((2, words, bits))
        self.weak = (draws[0] < self.p_read0, draws[1] < self.p_read1)
        self.storage = [0] * words
        self.injected = 0

    def _check(self, address):
        if not 0 <= address < self.words:
            raise IndexError(f"address {address} outside 0 to {self.words - 1}")

    def write(self, address, word):
        self._check(address)
        if not 0 <= word < 1 << self.bits:
            raise ValueError(f"word {word} does not fit {self.bits} bits")
        self.storage[address] = int(word)

    def read(self, address):
        self._check(address)
        stored = word = self.storage[address]
        for bit in range(self.bits):
            if self.weak[stored >> bit & 1][address, bit]:
                word ^= 1 << bit
                self.injected += 1
        return word


# ---------------------------------------------------------------- fitting

def fit(vdd, temp, currents, caps, strobe, code_lines, strobes, offsets, cells, references):
    """Parameters from the block runs of one corner and supply; offsets as rows (read '0', read '1')."""
    wordline = currents.wordline
    cell = blockruns.fit_alpha_power(wordline, currents.cell_high, vdd)
    ref = blockruns.fit_alpha_power(wordline, currents.reference_high, vdd)
    nominal_vref = currents.foot + TAPS[NOMINAL] / UNITS * (vdd - currents.foot)
    cell_full = float(currents.cell_high[-1])
    ref_high = float(np.interp(nominal_vref, wordline, currents.reference_high))
    ref_low = float(np.interp(nominal_vref, wordline, currents.reference_low))

    # Charge windows from each line's own rise
    def full(level):
        return float(np.interp(level, wordline, currents.reference_high))

    window = strobe.time >= sequence.FIRST_EDGE
    time = strobe.time[window]
    t_cell = blockruns.effective_time(time, strobe.wordline[window], wordline, currents.cell_high, cell_full)
    anchor = blockruns.effective_time(time, strobe.reference[window], wordline, currents.reference_high,
                                      full(nominal_vref))

    # Code by code, as a shift from the nominal code on the loaded copy
    shifted = {}
    for code, (moments, line) in code_lines.items():
        level = currents.foot + TAPS[code] / UNITS * (vdd - currents.foot)
        window = moments >= sequence.FIRST_EDGE
        shifted[code] = blockruns.effective_time(moments[window], line[window], wordline,
                                                 currents.reference_high, full(level))
    t_ref = {code: anchor + shifted[code] - shifted[NOMINAL] for code in CODES}

    delays = np.array([found.delay for found in strobes])
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 2 or offsets.shape[1] != 2 or offsets.shape[0] < 2:
        raise ModelError("the offset samples must be rows of (read '0', read '1'), two rows at least")
    return Parameters(
        vdd=vdd, temp=temp, foot=currents.foot,
        cell_k=cell[0], cell_vt=cell[1], cell_alpha=cell[2],
        cell_lambda=blockruns.bitline_slope(cell_full, float(currents.cell_low[-1])),
        ref_k=ref[0], ref_vt=ref[1], ref_alpha=ref[2],
        ref_lambda=blockruns.bitline_slope(ref_high, ref_low),
        leak=currents.leak,
        cap_top=caps[0], cap_bottom=caps[1],
        t_strobe=strobe.delay, t_cell=t_cell,
        t_ref_10=t_ref["10"], t_ref_00=t_ref["00"], t_ref_01=t_ref["01"], t_ref_11=t_ref["11"],
        offset_mean0=float(np.mean(offsets[:, 0])), offset_mean1=float(np.mean(offsets[:, 1])),
        sigma_offset0=float(np.std(offsets[:, 0], ddof=1)), sigma_offset1=float(np.std(offsets[:, 1], ddof=1)),
        sigma_strobe=float(np.std(delays, ddof=1)) if delays.size > 1 else 0.0,
        sigma_cell=float(np.std(cells, ddof=1) / np.mean(cells)),
        sigma_ref=float(np.std(references, ddof=1) / np.mean(references)),
    ).check()


# The transistor slice runs at the nominal code and at the code whose tap
# lies farthest from it, so the per-code reference timing is compared too.
OUTER = "11"
AGREEMENT_CODES = (NOMINAL, OUTER)


def bench_sequence():
    make, memory = sequence.SEQUENCES["bitline"]
    return make(), memory


def bench_reads(parameters, code):
    """{address: Read} for the bitline bench's reads and stored pattern."""
    cycles, memory = bench_sequence()
    found = {}
    for _moment, address, word in sequence.expected_reads(cycles, memory):
        pattern = leakers(memory, address)
        found[address] = read(parameters, word >> bitline.BIT & 1, code, address < HALF_ROWS, pattern)
    return found


def paired_errors(modelled, measured):
    """{read: |model - transistor| / transistor in percent} over reads present in both."""
    if set(modelled) != set(measured):
        raise ModelError("the model and the transistor slice do not hold the same reads")
    errors = {}
    for key, transistor in measured.items():
        if not transistor > 0:
            raise ModelError(f"read {key}: the transistor differential must be positive to be compared")
        errors[key] = abs(modelled[key] - transistor) / transistor * 100
    return errors


# ---------------------------------------------------------------- parameter table

def write_parameters(points, path, generator, corner):
    lines = [f"# {Path(path).name}  read-failure model parameters, {corner} corner",
             f"# Generated by {generator}; do not edit.",
             "# Units: V, A, s, F; sigma_cell and sigma_ref are relative.", "",
             f'corner = "{corner}"', ""]
    for point in sorted(points, key=lambda found: found.vdd):
        lines.append("[[point]]")
        lines += [f"{name:<13}= {value!r}" for name, value in asdict(point).items()]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def collect(folder, runs):
    """One table for each corner from the parameter files that bench runs left under runs."""
    points = {}
    for run in runs:
        for found in sorted(Path(run).rglob("model_params.toml")):
            try:
                corner = tomllib.loads(found.read_text()).get("corner")
            except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
                raise ModelError(f"{found}: not a parameter table ({error})") from error
            if not isinstance(corner, str) or not corner:
                raise ModelError(f"{found}: names no corner")
            for point in load_parameters(found, corner):
                points.setdefault(corner, {})[(round(point.vdd, 4), round(point.temp, 1))] = point
    if not points:
        raise ModelError(f"{', '.join(map(str, runs))}: no bench run left a parameter file")
    for corner, found in points.items():
        write_parameters(found.values(), Path(folder) / f"model_{corner}.toml",
                         "make model-params (nerve_split/model.py collect)", corner)
    return {corner: sorted(found) for corner, found in sorted(points.items())}


# ---------------------------------------------------------------- command bench

def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"the bench runs under signoff, which sets SIGNOFF_* ({error})") from error


def bench():
    folder, header, netlist, vdd, temp, corner = environment()

    # The read currents first: the current mismatch run biases its word
    # lines at the nominal tap, which the ladder's foot sets.
    blockruns.run_deck(folder, "currents", blockruns.currents_deck(header, netlist, vdd))
    currents = blockruns.read_currents(folder, vdd)
    nominal_vref = currents.foot + TAPS[NOMINAL] / UNITS * (vdd - currents.foot)

    # Every other deck side by side, the longest first. Mismatch runs take
    # fixed seeds.
    header_text = header.read_text()
    mismatch = blockruns.mismatch_header(header_text)
    jitter = folder / "jitter"
    jitter.mkdir(exist_ok=True)
    (jitter / "header.spice").write_text(mismatch)
    jobs = [(jitter, "strobe", blockruns.strobe_deck(jitter / "header.spice", netlist, vdd, blockruns.STROBE_COPIES))]
    jobs += [transistor_job(folder / f"code{code}", header, netlist, code) for code in AGREEMENT_CODES]
    jobs += [(folder, "strobe", blockruns.strobe_deck(header, netlist, vdd, 2, codes=True)),
             (folder, "capacitance", blockruns.capacitance_deck(header, netlist, vdd)),
             (folder, "mismatch", blockruns.mismatch_deck(mismatch, netlist, vdd, nominal_vref))]
    samples = blockruns.offset_jobs(folder, header_text, netlist)
    logs = blockruns.run_decks(jobs + samples)

    caps = blockruns.read_capacitance(folder)
    strobe, loaded = blockruns.read_strobes(folder, vdd, 2)
    code_lines = blockruns.read_code_lines(folder, loaded.fire)
    strobes = blockruns.read_strobes(jitter, vdd, blockruns.STROBE_COPIES)
    cells, references = blockruns.read_mismatch(folder)
    offsets = blockruns.read_offsets(logs[len(jobs):])

    parameters = fit(vdd, temp, currents, caps, strobe, code_lines, strobes, offsets, cells, references)
    write_parameters([parameters], folder / "model_params.toml", "the model bench (nerve_split/model.py bench)", corner)

    # Transistor bitline, read by read
    measured, modelled = {}, {}
    for code in AGREEMENT_CODES:
        for address, difference in transistor_reads(folder / f"code{code}", code).items():
            measured[code, address] = difference
        for address, found in bench_reads(parameters, code).items():
            modelled[code, address] = found.difference
    errors = paired_errors(modelled, measured)

    code = choose_code(parameters)
    read0, read1 = reads(parameters, NOMINAL)
    figures = {
        "bl_diff_error_pct": max(errors.values()),
        "code":              CODE_NUMBER[code],
        "p_fail0":           read0.p_fail,
        "p_fail1":           read1.p_fail,
        "margin0_sigma":     read0.margin,
        "margin1_sigma":     read1.margin,
    }

    # Balance of the two reads at every code
    for found, (margin0, margin1) in code_margins(parameters).items():
        figures[f"margin0_{found}_sigma"] = margin0
        figures[f"margin1_{found}_sigma"] = margin1
    unit = balanced_unit(parameters)
    if unit is None:
        print("model: read '0' and read '1' do not balance between the taps in use", file=sys.stderr)
    else:
        figures["balanced_unit"] = unit
    for (code, address), error in errors.items():
        figures[f"error_{code}_a{address}_pct"] = error
        figures[f"model_{code}_a{address}_mv"] = modelled[code, address] * 1e3
        figures[f"tran_{code}_a{address}_mv"] = measured[code, address] * 1e3
    figures.update({
        "cell_ua":           cell_current(parameters) * 1e6,
        "ref_ua":            reference_current(parameters, NOMINAL) * 1e6,
        "vref_mv":           tap_voltage(parameters, NOMINAL) * 1e3,
        "leak_pa":           parameters.leak * 1e12,
        "cap_ff":            min(parameters.cap_top, parameters.cap_bottom) * 1e15,
        "strobe_ps":         parameters.t_strobe * 1e12,
        "jitter_ps":         parameters.sigma_strobe * 1e12,
        "offset0_mv":        parameters.offset_mean0 * 1e3,
        "offset1_mv":        parameters.offset_mean1 * 1e3,
        "offset_sigma0_mv":  parameters.sigma_offset0 * 1e3,
        "offset_sigma1_mv":  parameters.sigma_offset1 * 1e3,
    })

    # Committed table against this run
    try:
        figures["table_error_pct"] = table_deviation(parameters, committed_point(corner, vdd, temp))
    except ModelError as error:
        print(f"model: no table figure, {error}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def transistor_job(folder, header, netlist, code):
    """(folder, name, deck) of the bitline bench's slice at one margin code."""
    folder.mkdir(exist_ok=True)
    cycles, _memory = bench_sequence()
    stimulus = folder / "stimulus.sp"
    stimulus.write_text(sequence.stimulus("bitline", cycles, CODE_NUMBER[code]))
    return folder, "bitline", blockruns.transistor_deck(header, netlist, stimulus)


def transistor_reads(folder, code):
    """{address: differential V} from the slice's run at one margin code."""
    cycles, memory = bench_sequence()
    table = blockruns.table(folder / "bitline.txt", ["v(vdd)", "v(q0)", "v(xdut.sae)", "v(xdut.blt0)", "v(xdut.blb0)"])
    try:
        points = bitline.sense_points(table, cycles, memory)
    except WaveformError as error:
        raise ModelError(f"transistor bitline at code {code}: {error}") from error
    addresses = [address for _moment, address, _word in sequence.expected_reads(cycles, memory)]
    return {address: difference for address, (_bit, difference, _low, _out) in zip(addresses, points, strict=True)}


def main(argv):
    try:
        if len(argv) == 2 and argv[1] == "bench":
            bench()
        elif len(argv) >= 4 and argv[1] == "collect":
            for corner, points in collect(argv[2], argv[3:]).items():
                print(f"{argv[2]}/model_{corner}.toml: {len(points)} points, {points[0][0]} V to {points[-1][0]} V")
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (ModelError, blockruns.BlockRunError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
