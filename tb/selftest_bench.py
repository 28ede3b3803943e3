# ---------------------------------------------------------------------------
# tb/selftest_bench.py  cocotb bench of the March C- controller
# ---------------------------------------------------------------------------
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from nerve_split import model
from nerve_split.logicbench import case_record, plan_record
from nerve_split.march import (BITS, MARCH_C_MINUS, WORDS, Bridge, Coupling, StuckAt, Transition,
                               UnknownRead, WordCoupling, backgrounds_of, expected_outcome,
                               faulty_memory, operations, run_march)

PERIOD_NS    = 20
Q_DELAY_NS   = 3
HOLD_CYCLES  = 3

# The default build runs every background, and the one_background test
# runs on a build with BACKGROUNDS = 1, as the transistor run compiles it.
FULL         = backgrounds_of(4)
SINGLE       = backgrounds_of(1)

# The model's table reaches down to 0.8 V. There the strongest screen code
# makes 5.8e-3 of the bits weak for a read of '0', against 5.9e-6 at code
# 00, so the failing cases screen at the lowest supply.
NOMINAL      = (1.2, "00")
LOW_SUPPLY   = (0.8, "00")
SCREEN       = (0.8, "11")
SEEDS        = (1, 2, 3)

ALL_UP       = tuple(("up", steps) for _, steps in MARCH_C_MINUS)


def march_trace(backgrounds):
    return [(step.kind, step.address, step.word if step.kind == "w" else None)
            for step in operations(backgrounds=backgrounds)]


def result_edges(backgrounds):
    """The start edge, one edge an operation, then three edges of compare
    latency and the edge that loads the result."""
    return 1 + len(march_trace(backgrounds)) + 4


# ---------------------------------------------------------------- macro model
class Macro:
    """The macro's port around a FunctionalMemory: inputs sampled at the
    rising edge, Q driven Q_DELAY_NS later and held until the next read."""

    def __init__(self, dut):
        self.dut = dut
        self.attach(None)

    def attach(self, memory):
        self.memory = memory
        self.trace  = []
        self.errors = []

    async def run(self):
        dut = self.dut
        dut.q.value = 0
        while True:
            # The pins are sampled half a cycle before the edge, so the order
            # of the simulator's edge callbacks against the controller's
            # flip-flops cannot matter. The controller only moves them at
            # rising edges.
            await FallingEdge(dut.clk)
            ce, we, a, d = dut.ce.value, dut.we.value, dut.a.value, dut.d.value
            await RisingEdge(dut.clk)
            if self.memory is None:
                continue

            if not ce.is_resolvable:
                self.errors.append("CE unknown at an edge")
                continue
            if not int(ce):
                continue
            if not (we.is_resolvable and a.is_resolvable):
                self.errors.append("WE or A unknown in an enabled cycle")
                continue

            address = a.to_unsigned()
            if int(we):
                if not d.is_resolvable:
                    self.errors.append(f"D unknown in a write of {address}")
                    continue
                self.memory.write(address, d.to_unsigned())
                self.trace.append(("w", address, d.to_unsigned()))
            else:
                word = self.memory.read(address)
                self.trace.append(("r", address, None))
                await Timer(Q_DELAY_NS, unit="ns")
                dut.q.value = LogicArray(word.upper()) if isinstance(word, str) else int(word)


# ---------------------------------------------------------------- one controller run
async def start_bench(dut):
    dut.start.value = 0
    dut.ce_in.value = 0
    dut.we_in.value = 0
    dut.a_in.value  = 0
    dut.d_in.value  = 0
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    macro = Macro(dut)
    cocotb.start_soon(macro.run())
    return macro


def result_pins(dut):
    return getattr(dut, "pass").value, dut.fail.value, dut.fail_addr.value


async def run_selftest(dut, macro, memory, backgrounds=FULL):
    """Clear the controller, run it once on a memory and watch its result."""
    problems   = []
    wanted     = result_edges(backgrounds)
    edge_limit = 2 * wanted
    trace      = march_trace(backgrounds)
    dut.start.value = 0
    await FallingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)

    macro.attach(memory)
    dut.start.value = 1

    # verdict
    edges, verdict, address = 0, None, None
    while edges < edge_limit:
        await RisingEdge(dut.clk)
        edges += 1
        await FallingEdge(dut.clk)
        passed, failed, fail_addr = result_pins(dut)
        if not (passed.is_resolvable and failed.is_resolvable):
            problems.append(f"PASS or FAIL unknown after edge {edges}")
            break
        if int(passed) and int(failed):
            problems.append(f"PASS and FAIL both high after edge {edges}")
            break
        if int(passed) or int(failed):
            verdict = "pass" if int(passed) else "fail"
            address = fail_addr.to_unsigned() if fail_addr.is_resolvable else None
            break
    if verdict is None and not problems:
        problems.append(f"no verdict within {edge_limit} edges")

    # verdict held
    if verdict is not None:
        held = result_pins(dut)
        for _ in range(HOLD_CYCLES):
            await FallingEdge(dut.clk)
            if tuple(str(value) for value in result_pins(dut)) != tuple(str(value) for value in held):
                problems.append("result pins changed after the verdict")
                break
        if edges != wanted:
            problems.append(f"verdict after {edges} edges, expected {wanted}")

    # operation sequence
    if macro.trace != trace:
        step = next((i for i, pair in enumerate(zip(macro.trace, trace)) if pair[0] != pair[1]),
                    min(len(macro.trace), len(trace)))
        seen     = macro.trace[step] if step < len(macro.trace) else None
        intended = trace[step] if step < len(trace) else None
        problems.append(f"macro saw {len(macro.trace)} operations, first difference at "
                        f"operation {step}: {seen} instead of {intended}")
    problems.extend(macro.errors)

    macro.attach(None)
    dut.start.value = 0
    observed = {"verdict": verdict, "address": address, "edges": edges}
    return observed, problems


def judge(observed, expected):
    """Verdict and, for a failing run, the first failing address."""
    problems = []
    if observed["verdict"] is None:
        return problems
    if observed["verdict"] != expected.verdict:
        problems.append(f"verdict {observed['verdict']}, expected {expected.verdict}")
    elif expected.verdict == "fail" and observed["address"] != expected.first_address:
        problems.append(f"first failing address {observed['address']}, "
                        f"expected {expected.first_address}")
    return problems


class Recorder:
    def __init__(self, dut, group, names):
        self.dut    = dut
        self.group  = group
        self.misses = 0
        self.file   = open(os.environ["LOGIC_RESULTS"], "a")
        self.file.write(plan_record(group, names) + "\n")
        self.file.flush()

    def record(self, name, expected, observed, problems):
        self.file.write(case_record(self.group, name, expected, observed, problems) + "\n")
        self.file.flush()
        if problems:
            self.misses += 1
            self.dut._log.error("%s %s: %s", self.group, name, "; ".join(problems))

    def close(self):
        self.file.close()
        assert self.misses == 0, f"{self.misses} {self.group} cases missed"


def outcome_dict(outcome):
    return {"verdict": outcome.verdict, "address": outcome.first_address,
            "element": outcome.first_element, "background": outcome.first_background}


async def fault_cases(dut, group, faults, backgrounds=FULL, wanted=None):
    """One run a fault. wanted, where given, is the verdict that the
    Python reference must give for every case of the group."""
    macro    = await start_bench(dut)
    recorder = Recorder(dut, group, [fault.name for fault in faults])
    for fault in faults:
        expected = expected_outcome([fault], backgrounds=backgrounds)
        memory   = faulty_memory(model.FunctionalMemory(*NOMINAL, seed=1), [fault],
                                 backgrounds=backgrounds)
        observed, problems = await run_selftest(dut, macro, memory, backgrounds)
        problems = judge(observed, expected) + problems
        if wanted is not None and expected.verdict != wanted:
            problems.insert(0, f"the Python reference gives {expected.verdict}, "
                               f"the case needs {wanted}")
        recorder.record(fault.name, outcome_dict(expected), observed, problems)
    recorder.close()


def spread(index):
    """Addresses for a run of cases, stepping by 7 so that neighbouring
    cases land far apart and every address is used."""
    return (7 * index + 3) % WORDS


# ---------------------------------------------------------------- cases
@cocotb.test()
async def clean(dut):
    macro    = await start_bench(dut)
    recorder = Recorder(dut, "clean", ["clean memory"])
    expected = expected_outcome([])
    memory   = model.FunctionalMemory(*NOMINAL, seed=1)
    observed, problems = await run_selftest(dut, macro, memory)
    problems = judge(observed, expected) + problems
    recorder.record("clean memory", outcome_dict(expected), observed, problems)
    recorder.close()


@cocotb.test()
async def stuck_at(dut):
    faults = [StuckAt(address, bit, value)
              for address in range(WORDS)
              for bit in (address % 8, (address + 3) % 8)
              for value in (0, 1)]
    await fault_cases(dut, "stuck_at", faults)


@cocotb.test()
async def transition(dut):
    faults = [Transition(address, (address + 5) % 8, rising)
              for address in range(WORDS)
              for rising in (True, False)]
    await fault_cases(dut, "transition", faults)


@cocotb.test()
async def coupling(dut):
    # Aggressors at half the distance to either end, so pairs are both
    # adjacent and far apart. Some of these faults, such as an aggressor
    # rising below a victim forced to 0, are seen only by the down elements.
    faults = []
    for victim in range(WORDS):
        aggressors = []
        if victim > 0:
            aggressors.append(victim // 2)
        if victim < WORDS - 1:
            aggressors.append((victim + WORDS) // 2)
        for aggressor in aggressors:
            for rising in (True, False):
                for effect in (0, 1, "invert"):
                    faults.append(Coupling(aggressor, victim, victim % 8, rising, effect))
    down_only = [fault for fault in faults
                 if expected_outcome([fault]).verdict == "fail"
                 and expected_outcome([fault], march=ALL_UP).verdict == "pass"]
    assert down_only, "no coupling case depends on the down elements"
    dut._log.info("%d of %d coupling cases are found only by the down elements",
                  len(down_only), len(faults))
    await fault_cases(dut, "coupling", faults)


@cocotb.test()
async def word_coupling(dut):
    # Every ordered pair of bits, rising and falling, forcing 0 and 1, and
    # each pair's inversion coupling once. Half of the forcing faults pass
    # with the 00 background alone.
    faults = [WordCoupling(0, aggressor, victim, rising, effect)
              for aggressor in range(BITS) for victim in range(BITS) if aggressor != victim
              for rising in (True, False) for effect in (0, 1)]
    faults += [WordCoupling(0, aggressor, victim, (aggressor + victim) % 2 == 0, "invert")
               for aggressor in range(BITS) for victim in range(BITS) if aggressor != victim]
    faults = [WordCoupling(spread(index), fault.aggressor, fault.victim, fault.rising, fault.effect)
              for index, fault in enumerate(faults)]
    escaping = [fault for fault in faults
                if expected_outcome([fault], backgrounds=SINGLE).verdict == "pass"]
    dut._log.info("%d of %d coupling cases inside a word pass with one background",
                  len(escaping), len(faults))
    await fault_cases(dut, "word_coupling", faults, wanted="fail")


@cocotb.test()
async def word_bridges(dut):
    faults = [Bridge(spread(2 * low + number), low, kind)
              for low in range(BITS - 1) for number, kind in enumerate(("and", "or"))]
    await fault_cases(dut, "word_bridges", faults, wanted="fail")


@cocotb.test()
async def unknown_reads(dut):
    # (background, element, address, bit or None for all, level), from the
    # first read of the run to the last
    places = [(0, 1, 0, 0, "x"), (0, 2, 6, None, "x"), (1, 1, 3, 2, "z"), (1, 3, 9, 5, "x"),
              (2, 4, 12, None, "x"), (2, 5, 10, None, "z"), (3, 4, 0, 6, "z"), (3, 5, 15, 7, "x")]
    faults = [UnknownRead(*place) for place in places]
    await fault_cases(dut, "unknown_reads", faults, wanted="fail")


@cocotb.test()
async def read_failures(dut):
    cases = []
    for seed in SEEDS:
        cases.append((f"low supply {LOW_SUPPLY[0]} V code {LOW_SUPPLY[1]} seed {seed}", LOW_SUPPLY, seed, "pass"))
        cases.append((f"screen code {SCREEN[1]} at {SCREEN[0]} V seed {seed}",          SCREEN,     seed, "fail"))
        cases.append((f"nominal {NOMINAL[0]} V code {NOMINAL[1]} seed {seed}",          NOMINAL,    seed, "pass"))

    macro    = await start_bench(dut)
    recorder = Recorder(dut, "read_failures", [name for name, *_ in cases])
    for name, (vdd, code), seed, wanted in cases:
        probability = model.read_failure(vdd, code)
        expected    = run_march(model.FunctionalMemory(vdd=vdd, code=code, seed=seed), backgrounds=FULL)
        memory      = model.FunctionalMemory(vdd=vdd, code=code, seed=seed)
        observed, problems = await run_selftest(dut, macro, memory)
        observed["injected"]    = int(memory.injected)
        observed["probability"] = [float(value) for value in probability]

        # The same seed replayed through the March in Python gives the
        # expected first failing address of the injected flips.
        if expected.verdict != wanted:
            problems.insert(0, f"the model's own March run gives {expected.verdict}, "
                               f"the case needs {wanted}")
        if (memory.injected > 0) != (wanted == "fail"):
            problems.insert(0, f"the model flipped {memory.injected} bits")
        problems = judge(observed, expected) + problems
        recorder.record(name, outcome_dict(expected), observed, problems)
    recorder.close()


@cocotb.test()
async def pass_through(dut):
    generator = random.Random(7)
    vectors   = [(generator.getrandbits(1), generator.getrandbits(1),
                  generator.getrandbits(4), generator.getrandbits(8)) for _ in range(24)]
    vectors  += [(1, 1, 15, 0xFF), (0, 0, 0, 0x00), (1, 0, 5, 0xA5), (0, 1, 10, 0x5A)]
    names     = [f"pins {index} ce {ce} we {we} a {a} d {d:02x}"
                 for index, (ce, we, a, d) in enumerate(vectors)]
    names    += ["pins right after a self-test run"]

    macro    = await start_bench(dut)
    recorder = Recorder(dut, "pass_through", names)

    async def check(name, vector):
        ce, we, a, d = vector
        dut.ce_in.value, dut.we_in.value, dut.a_in.value, dut.d_in.value = ce, we, a, d
        problems = []
        # once settled after the inputs move, and again after a clock edge
        for moment in ("after the inputs", "after a clock edge"):
            if moment == "after the inputs":
                await Timer(1, unit="ns")
            else:
                await RisingEdge(dut.clk)
                await Timer(1, unit="ns")
            pins = (dut.ce.value, dut.we.value, dut.a.value, dut.d.value)
            seen = tuple(int(value) if value.is_resolvable else None for value in pins)
            if seen != vector:
                problems.append(f"macro pins {seen} {moment}")
        recorder.record(name, {"pins": list(vector)}, {"start": 0}, problems)

    dut.start.value = 0
    await FallingEdge(dut.clk)
    for name, vector in zip(names, vectors):
        await check(name, vector)

    dut.ce_in.value = 0
    await run_selftest(dut, macro, model.FunctionalMemory(*NOMINAL, seed=1))
    await check(names[-1], (1, 0, 9, 0x3C))
    recorder.close()


@cocotb.test()
async def one_background(dut):
    # Runs on the build with BACKGROUNDS = 1: 00 and FF only, 165 edges.
    # The short and the coupling inside a word that escape there must pass.
    faults = [StuckAt(0, 0, 1), StuckAt(7, 4, 0), StuckAt(15, 7, 1),
              Transition(10, 3, rising=True), Transition(5, 6, rising=False),
              Coupling(3, 9, 1, rising=True, effect=0), Coupling(12, 2, 6, rising=False, effect="invert"),
              WordCoupling(4, 1, 6, rising=True, effect=0), WordCoupling(11, 2, 0, rising=True, effect=1),
              Bridge(6, 0, "and"), Bridge(13, 3, "or"),
              UnknownRead(0, 3, 9, 5, "x"), UnknownRead(0, 5, 15, None, "z")]
    await fault_cases(dut, "one_background", faults, backgrounds=SINGLE)
