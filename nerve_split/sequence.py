# ---------------------------------------------------------------------------
# nerve_split/sequence.py  bench cycle sequences and their input stimulus
# ---------------------------------------------------------------------------
"""Cycle sequences for the macro benches, the PWL stimulus that drives them,
and the read-back that each sequence expects.

Every input pin is driven from an ideal source through 1 kOhm with 200 ps
edges (10 to 90 %). Inputs for cycle k change half a period before its
rising edge, so they have half a period of setup and of hold.
"""

import dataclasses
import sys
from pathlib import Path

PERIOD = 20e-9
FIRST_EDGE = 5e-9
EDGE = 250e-12          # 0 to 100 %, so 200 ps from 10 to 90 %
SOURCE_OHMS = 1000
WIDTH = 8
WORDS = 16


@dataclasses.dataclass(frozen=True)
class Cycle:
    operation: str      # read, write or idle
    address: int = 0
    data: int = 0


def rising_edge(index):
    return FIRST_EDGE + index * PERIOD


# ---------------------------------------------------------------- sequences

def checkerboard_word(address, inverse=False):
    word = 0x55 if address % 2 == 0 else 0xAA
    return word ^ 0xFF if inverse else word


def pattern():
    """Checkerboard and its inverse, written and read back at every address."""
    cycles = []
    for inverse in (False, True):
        cycles += [Cycle("write", address, checkerboard_word(address, inverse)) for address in range(WORDS)]
        cycles += [Cycle("read", address) for address in range(WORDS)]
    return cycles


def disturb():
    """Neighbour cases: write after write, read '1' right after writing '0'
    at the next address (in the same half and across halves), read after a
    read of a row holding '0', with address bits rising and falling, a read
    of the word just written, with and without an idle cycle between, and a
    first read on bitlines held at 0 V through standby."""
    cycles = [
        Cycle("read", FIRST_READ),              # bitlines held at 0 V until the first edge
        Cycle("write", 2, 0x00), Cycle("write", 3, 0x00),
        Cycle("write", 5, 0x00), Cycle("read", 6),
        Cycle("write", 7, 0x00), Cycle("read", 8),
        Cycle("write", 15, 0x00), Cycle("read", 0),
        Cycle("read", 9), Cycle("read", 10),
        Cycle("read", 12), Cycle("read", 13),
        Cycle("read", 4), Cycle("read", 11),
        # Falling address bits, A3 among them
        Cycle("write", 8, 0x00), Cycle("write", 7, 0xF0),
        Cycle("read", 8), Cycle("read", 7),
        Cycle("write", 15, 0x00), Cycle("write", 0, 0x0F),
        Cycle("read", 15), Cycle("read", 0),
        # The word just written
        Cycle("write", 12, 0x5A), Cycle("read", 12),
        Cycle("write", 3, 0xA5), Cycle("idle"), Cycle("read", 3),
    ]
    return cycles


FIRST_READ = 1
DISTURB_MEMORY = {0: 0xFF, 1: 0xFF, 2: 0xFF, 3: 0xFF, 4: 0x00, 5: 0xFF, 6: 0xFF, 7: 0xFF,
                  8: 0xFF, 9: 0x00, 10: 0xFF, 11: 0xFF, 12: 0x00, 13: 0xFF, 14: 0x00, 15: 0xFF}


def access():
    """Every output bit toggles twice, reading across the two halves."""
    return [Cycle("read", 9), Cycle("read", 2), Cycle("read", 9), Cycle("read", 2)]


ACCESS_MEMORY = {address: 0x55 if address < 8 else 0xAA for address in range(WORDS)}


def supply():
    """Alternating writes and reads of changing data after two settling cycles."""
    cycles = [Cycle("write", 0, 0x00), Cycle("read", 0)]
    for index in range(4):
        cycles += [Cycle("write", 3 * index + 1, 0x5A ^ (0xFF * (index % 2))), Cycle("read", 3 * index + 2)]
    return cycles


SUPPLY_MEMORY = {address: checkerboard_word(address) for address in range(WORDS)}

def bitline():
    """Read '0' and read '1' in each half of column 0, then a write of '0'."""
    return [Cycle("read", 3), Cycle("read", 4), Cycle("read", 11), Cycle("read", 12), Cycle("write", 6, 0x00)]


BITLINE_MEMORY = {address: 0xFF if address % 4 == 0 else 0x00 for address in range(WORDS)}

SEQUENCES = {"pattern": (pattern, None), "disturb": (disturb, DISTURB_MEMORY),
             "access": (access, ACCESS_MEMORY), "supply": (supply, SUPPLY_MEMORY),
             "bitline": (bitline, BITLINE_MEMORY)}
# The bitline bench simulates column 0 alone.
COLUMNS = {"bitline": [0]}


# ---------------------------------------------------------------- stimulus

def pin_levels(cycles):
    """{pin: [0 or 1 for each cycle]} for every input pin but the clock."""
    levels = {pin: [] for pin in ["CE", "WE", *[f"A{bit}" for bit in range(4)], *[f"D{bit}" for bit in range(WIDTH)]]}
    held = Cycle("idle")
    for cycle in cycles:
        # Address and data hold their last value through idle cycles.
        if cycle.operation != "idle":
            held = cycle
        levels["CE"].append(int(cycle.operation != "idle"))
        levels["WE"].append(int(cycle.operation == "write"))
        for bit in range(4):
            levels[f"A{bit}"].append(held.address >> bit & 1)
        for bit in range(WIDTH):
            levels[f"D{bit}"].append(held.data >> bit & 1)
    return levels


def pwl(levels):
    """PWL points for one pin: each change ramps over EDGE, centred half a period before its edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            middle = rising_edge(index) - PERIOD / 2
            points += [(middle - EDGE / 2, levels[index - 1]), (middle + EDGE / 2, levels[index])]
    return " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points)


def stimulus(name, cycles, margin_code=0):
    lines = [
        f"* {name} stimulus, {len(cycles)} cycles at {1e-6 / PERIOD:g} MHz",
        "* Generated by nerve_split/sequence.py; edit the generator, not this file.",
        "",
        f"VCLK SCLK 0 PULSE(0 {{vdd}} {(FIRST_EDGE - EDGE / 2) * 1e9:g}n {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
        f"{(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        f"RCLK SCLK CLK {SOURCE_OHMS}",
    ]
    for pin, levels in pin_levels(cycles).items():
        lines += [f"V{pin} S{pin} 0 PWL({pwl(levels)})", f"R{pin} S{pin} {pin} {SOURCE_OHMS}"]
    for bit in range(2):
        level = "{vdd}" if margin_code >> bit & 1 else "0"
        lines += [f"VMC{bit} SMC{bit} 0 {level}", f"RMC{bit} SMC{bit} MC{bit} {SOURCE_OHMS}"]
    lines.append(f".param stop_time={rising_edge(len(cycles)) * 1e9:g}n")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- expected reads

def expected_reads(cycles, memory=None):
    """(sample time, address, expected word) for each read; a word never written is None.

    Q is sampled 1 ns before the next rising edge, long after the access time
    and before the next read can move it."""
    memory, found = dict(memory or {}), []
    for index, cycle in enumerate(cycles):
        if cycle.operation == "write":
            memory[cycle.address] = cycle.data
        elif cycle.operation == "read":
            found.append((rising_edge(index + 1) - 1e-9, cycle.address, memory.get(cycle.address)))
    return found


# ---------------------------------------------------------------- initial array

# The column is simulated after extraction, where a cell's inner nets are
# flat within the column (xc3/q becomes xc3_q).
CELL = "xdut.xcol{column}.xc{row}_{node}"
REFERENCE = "xdut.xcol{column}.xr{half}_{node}"


REGISTERS = ["ce", "we", *[f"a{bit}" for bit in range(4)], *[f"d{bit}" for bit in range(WIDTH)]]


def latch_guesses(columns, top="xdut"):
    """.nodeset lines that start every register and latch in one state.

    A bistable loop gives Newton a singular start, and with dozens of them
    the operating point fails by gmin and source stepping alike."""
    lines = [".nodeset " + " ".join(f"v({top}.xtim.xf{name}.s)={{vdd}}" for name in REGISTERS[start:start + 4])
             for start in range(0, len(REGISTERS), 4)]
    # The read loop, SAE to SEEN to the replica word line and back, takes
    # the idle state of every node along it.
    lines.append(f".nodeset v({top}.xtim.ds)={{vdd}} v({top}.xtim.dq)=0 v({top}.xtim.wlen)=0 v({top}.xtim.rdwl)=0")
    lines.append(f".nodeset v({top}.xtim.seen)=0 v({top}.xtim.seenb)={{vdd}} v({top}.xtim.xrep.rbl)={{vdd}} v({top}.sae)=0")
    lines += [f".nodeset v({top}.xper{column}.ql)=0 v({top}.xper{column}.qlb)={{vdd}}" for column in columns]
    return lines


CLAMP = "sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u"


def bitline_clamp(columns, top="xdut"):
    """Bench devices that hold every bitline at 0 V until the first rising edge.

    A kit NMOS four times the width of a column's precharge devices pulls each
    bitline down against them, and its gate falls with the first clock edge,
    so the first read finds its bitlines as a standby that let them float
    would leave them."""
    release = FIRST_EDGE - EDGE / 2
    lines = [f"VCLAMP SCLAMP 0 PWL(0 {{vdd}} {release * 1e9:.4f}n {{vdd}} {(release + EDGE) * 1e9:.4f}n 0)",
             f"RCLAMP SCLAMP CLAMP {SOURCE_OHMS}"]
    for column in columns:
        for side in ("blt", "blb"):
            lines.append(f"XCLAMP{side.upper()}{column} {top}.{side}{column} CLAMP 0 0 {CLAMP}")
    return lines


def initial_conditions(name, memory, discharged=False, columns=range(WIDTH), top="xdut", latches=True):
    """.ic lines that store memory in the array, and optionally clamp every bitline at 0 V."""
    lines = [f"* {name} array contents at time 0",
             "* Generated by nerve_split/sequence.py; edit the generator, not this file."]
    if latches:
        lines += latch_guesses(columns, top)
    if discharged:
        lines += [f".ic v({top}.blt{column})=0 v({top}.blb{column})=0" for column in columns]
        lines += bitline_clamp(columns, top)
    for address, word in sorted(memory.items()):
        for column in columns:
            q, qb = (CELL.format(column=column, row=address, node=node).replace("xdut", top, 1) for node in ("q", "qb"))
            one = word >> column & 1
            lines.append(f".ic v({q})={'{vdd}' if one else '0'} v({qb})={'0' if one else '{vdd}'}")
    return "\n".join(lines) + "\n"


def probes(name):
    """The disturb bench's .save list and control block: every cell, reference cell and output."""
    nodes = ["v(vdd)", *[f"v(q{bit})" for bit in range(WIDTH)]]
    nodes += [f"v(xdut.{side}{column})" for column in range(WIDTH) for side in ("blt", "blb")]
    nodes += [f"v(xdut.wl{FIRST_READ})"]
    nodes += [f"v({CELL.format(column=column, row=row, node='q')})" for row in range(WORDS) for column in range(WIDTH)]
    nodes += [f"v({REFERENCE.format(column=column, half=half, node='q')})" for column in range(WIDTH) for half in "tb"]
    lines = [f"* {name} probes", "* Generated by nerve_split/sequence.py; edit the generator, not this file."]
    lines += [".save " + " ".join(nodes[start:start + 6]) for start in range(0, len(nodes), 6)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run"]
    lines += [f"wrdata {name}.txt " + " ".join(nodes)]
    lines += ["rusage totiter traniter tranpoints totcputime", ".endc"]
    return "\n".join(lines) + "\n"


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "benches/stimulus")
    folder.mkdir(parents=True, exist_ok=True)
    for name, (make, memory) in SEQUENCES.items():
        (folder / f"{name}.sp").write_text(stimulus(name, make()))
        # The pattern writes every word before it reads, so its array starts at 0.
        (folder / f"{name}_array.sp").write_text(
            initial_conditions(name, memory or dict.fromkeys(range(WORDS), 0), name == "disturb", COLUMNS.get(name, range(WIDTH))))
    (folder / "disturb_probes.sp").write_text(probes("disturb"))
    leakage = [initial_conditions("leakage", dict.fromkeys(range(WORDS), word), top=top, latches=False)
               for top, word in (("xzero", 0x00), ("xone", 0xFF))]
    (folder / "leakage_array.sp").write_text(leakage[0] + "".join(leakage[1].splitlines(keepends=True)[2:]))


if __name__ == "__main__":
    main(sys.argv)
