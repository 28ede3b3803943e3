# ---------------------------------------------------------------------------
# nerve_split/march.py  March C- reference order and memory fault models
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from typing import NamedTuple

WORDS = 16
BITS  = 8

# ---------------------------------------------------------------- March C- order
# Each element is a direction and its operations. A value 0 is the data
# background and a value 1 its inverse.
MARCH_C_MINUS = (
    ("up",   (("w", 0),)),
    ("up",   (("r", 0), ("w", 1))),
    ("up",   (("r", 1), ("w", 0))),
    ("down", (("r", 0), ("w", 1))),
    ("down", (("r", 1), ("w", 0))),
    ("up",   (("r", 0),)),
)

# One whole March runs on each background in this order. The first alone
# is the controller with BACKGROUNDS = 1.
BACKGROUND_WORDS = (0x00, 0x55, 0x33, 0x0F)


class Operation(NamedTuple):
    background: int
    element:    int
    kind:       str
    address:    int
    word:       int


def with_direction(element, direction, march=MARCH_C_MINUS):
    """The same March with one element run in the given direction."""
    rows = list(march)
    rows[element] = (direction, rows[element][1])
    return tuple(rows)


def backgrounds_of(count):
    if not 1 <= count <= len(BACKGROUND_WORDS):
        raise ValueError(f"{count} backgrounds, the controller runs 1 to {len(BACKGROUND_WORDS)}")
    return BACKGROUND_WORDS[:count]


def operations(march=MARCH_C_MINUS, words=WORDS, bits=BITS, backgrounds=BACKGROUND_WORDS):
    """Every operation in order, background by background."""
    ones = (1 << bits) - 1
    if not backgrounds:
        raise ValueError("a March needs at least one background")
    for number, background in enumerate(backgrounds):
        if not 0 <= background <= ones:
            raise ValueError(f"background {background:#x} does not fit {bits} bits")
        for element, (direction, steps) in enumerate(march):
            if direction == "up":
                addresses = range(words)
            elif direction == "down":
                addresses = range(words - 1, -1, -1)
            else:
                raise ValueError(f"unknown March direction {direction!r}")
            for address in addresses:
                for kind, value in steps:
                    yield Operation(number, element, kind, address, background ^ (ones if value else 0))


@dataclass(frozen=True)
class MarchOutcome:
    first_address:    int | None
    first_element:    int | None
    first_background: int | None
    wrong_reads:      int

    @property
    def verdict(self):
        return "pass" if self.first_address is None else "fail"


def run_march(memory, march=MARCH_C_MINUS, words=WORDS, bits=BITS, backgrounds=BACKGROUND_WORDS):
    """Apply a whole March to a memory and report the first wrong read.

    Every operation runs even after a wrong read, as in the controller, so a
    seeded memory draws the same random sequence in both. A read that is not
    a plain integer (a word with unknown bits) is a wrong read."""
    first = None
    wrong = 0
    for operation in operations(march, words, bits, backgrounds):
        if operation.kind == "w":
            memory.write(operation.address, operation.word)
            continue
        found = memory.read(operation.address)
        if not isinstance(found, int) or found != operation.word:
            wrong += 1
            if first is None:
                first = operation
    if first is None:
        return MarchOutcome(None, None, None, wrong)
    return MarchOutcome(first.address, first.element, first.background, wrong)


def read_number(background, element, address, march=MARCH_C_MINUS, words=WORDS, bits=BITS,
                backgrounds=BACKGROUND_WORDS):
    """Position among all reads of the read in this background, element and address."""
    reads = [operation for operation in operations(march, words, bits, backgrounds)
             if operation.kind == "r"]
    for number, operation in enumerate(reads):
        if (operation.background, operation.element, operation.address) == (background, element, address):
            return number
    raise ValueError(f"the March has no read at background {background}, element {element}, "
                     f"address {address}")


# ---------------------------------------------------------------- cell faults between words
@dataclass(frozen=True)
class StuckAt:
    address: int
    bit:     int
    value:   int

    @property
    def name(self):
        return f"SA{self.value} a{self.address} b{self.bit}"


@dataclass(frozen=True)
class Transition:
    """A cell that cannot make one transition (rising: it cannot go 0 to 1)."""
    address: int
    bit:     int
    rising:  bool

    @property
    def name(self):
        return f"TF{'up' if self.rising else 'down'} a{self.address} b{self.bit}"


@dataclass(frozen=True)
class Coupling:
    """A transition of the aggressor bit sets (effect 0 or 1) or inverts
    (effect "invert") the same bit of the victim word."""
    aggressor: int
    victim:    int
    bit:       int
    rising:    bool
    effect:    object

    def __post_init__(self):
        if self.aggressor == self.victim:
            raise ValueError("a coupling fault needs two different words")
        _check_effect(self.effect)

    @property
    def name(self):
        return f"{_coupling_kind(self.effect)} {'up' if self.rising else 'down'} " \
               f"agg{self.aggressor} vic{self.victim} b{self.bit}"


# ---------------------------------------------------------------- cell faults inside a word
@dataclass(frozen=True)
class WordCoupling:
    """A transition of one bit sets or inverts another bit of the same word.

    Only a write moves the aggressor. The write stores the whole word
    first and the effect then acts on the stored victim bit, so it wins
    over the value that the same write gave the victim."""
    address:   int
    aggressor: int
    victim:    int
    rising:    bool
    effect:    object

    def __post_init__(self):
        if self.aggressor == self.victim:
            raise ValueError("a coupling fault inside a word needs two different bits")
        _check_effect(self.effect)

    @property
    def name(self):
        return f"{_coupling_kind(self.effect)} {'up' if self.rising else 'down'} " \
               f"a{self.address} agg b{self.aggressor} vic b{self.victim}"


@dataclass(frozen=True)
class Bridge:
    """A short between bits low and low + 1 of one word. Both cells hold the
    AND (kind "and") or the OR (kind "or") of their two values."""
    address: int
    low:     int
    kind:    str

    def __post_init__(self):
        if self.kind not in ("and", "or"):
            raise ValueError(f"unknown bridge kind {self.kind!r}")

    @property
    def name(self):
        return f"BF{self.kind} a{self.address} b{self.low} b{self.low + 1}"


# ---------------------------------------------------------------- unknown read
@dataclass(frozen=True)
class UnknownRead:
    """The read of one background, element and address returns the expected
    word with an unknown level ("x" or "z") on one bit, or on every bit when
    bit is None."""
    background: int
    element:    int
    address:    int
    bit:        int | None
    level:      str

    def __post_init__(self):
        if self.level not in ("x", "z"):
            raise ValueError(f"unknown level {self.level!r}, expected 'x' or 'z'")

    @property
    def name(self):
        bits = "all bits" if self.bit is None else f"b{self.bit}"
        return f"{self.level.upper()} on {bits} bg{self.background} e{self.element} a{self.address}"


def _check_effect(effect):
    if effect not in (0, 1, "invert"):
        raise ValueError(f"unknown coupling effect {effect!r}")


def _coupling_kind(effect):
    return "CFin" if effect == "invert" else f"CFid{effect}"


# ---------------------------------------------------------------- memories
class IdealStore:
    def __init__(self, words=WORDS):
        self.words = [0] * words

    def write(self, address, word):
        self.words[address] = word

    def read(self, address):
        return self.words[address]


class FaultyMemory:
    """Cell faults in front of a word store.

    The cell contents live here, and every word a write changes (the victim
    of a coupling fault too) is written through to the store, whose read
    adds its own failures."""

    def __init__(self, store, faults=(), words=WORDS, bits=BITS):
        self.store  = store
        self.faults = tuple(faults)
        self.bits   = bits
        for fault in self.faults:
            _check_place(fault, words, bits)
        self.cells = [self._settle(address, 0) for address in range(words)]
        for address, word in enumerate(self.cells):
            store.write(address, word)

    def _settle(self, address, word):
        for fault in self.faults:
            if isinstance(fault, Bridge) and fault.address == address:
                low, high = _bit(word, fault.low), _bit(word, fault.low + 1)
                both = low & high if fault.kind == "and" else low | high
                word = _set_bit(_set_bit(word, fault.low, both), fault.low + 1, both)
        for fault in self.faults:
            if isinstance(fault, StuckAt) and fault.address == address:
                word = _set_bit(word, fault.bit, fault.value)
        return word

    def write(self, address, word):
        old = self.cells[address]
        new = word & ((1 << self.bits) - 1)

        # transition faults
        for fault in self.faults:
            if isinstance(fault, Transition) and fault.address == address:
                before, after = _bit(old, fault.bit), _bit(new, fault.bit)
                if fault.rising and (before, after) == (0, 1):
                    new = _set_bit(new, fault.bit, 0)
                if not fault.rising and (before, after) == (1, 0):
                    new = _set_bit(new, fault.bit, 1)
        new = self._settle(address, new)

        # coupling faults inside the word, after the written word
        stored = new
        for fault in self.faults:
            if isinstance(fault, WordCoupling) and fault.address == address \
                    and _edge(old, stored, fault.aggressor, fault.rising):
                new = _affect(new, fault.victim, fault.effect)
        new = self._settle(address, new)
        self.cells[address] = new
        changed = {address}

        # coupling faults between words
        for fault in self.faults:
            if isinstance(fault, Coupling) and fault.aggressor == address \
                    and _edge(old, new, fault.bit, fault.rising):
                victim = _affect(self.cells[fault.victim], fault.bit, fault.effect)
                self.cells[fault.victim] = self._settle(fault.victim, victim)
                changed.add(fault.victim)

        for target in sorted(changed):
            self.store.write(target, self.cells[target])

    def read(self, address):
        return self.store.read(address)


class UnknownReadMemory:
    """A memory whose one chosen read comes back with unknown bits, as a
    string of levels from the most significant bit down ("0101x101")."""

    def __init__(self, memory, fault, march=MARCH_C_MINUS, words=WORDS, bits=BITS,
                 backgrounds=BACKGROUND_WORDS):
        if fault.bit is not None and not 0 <= fault.bit < bits:
            raise ValueError(f"bit {fault.bit} outside the word of {bits} bits")
        self.memory = memory
        self.fault  = fault
        self.bits   = bits
        self.target = read_number(fault.background, fault.element, fault.address,
                                  march, words, bits, backgrounds)
        self.reads  = 0

    def write(self, address, word):
        self.memory.write(address, word)

    def read(self, address):
        word = self.memory.read(address)
        number, self.reads = self.reads, self.reads + 1
        if number != self.target:
            return word
        levels = list(format(int(word), f"0{self.bits}b"))
        for bit in range(self.bits) if self.fault.bit is None else (self.fault.bit,):
            levels[self.bits - 1 - bit] = self.fault.level
        return "".join(levels)


def _check_place(fault, words, bits):
    """Every address and bit of a cell fault must lie inside the memory."""
    if isinstance(fault, (StuckAt, Transition)):
        addresses, cells = (fault.address,), (fault.bit,)
    elif isinstance(fault, Coupling):
        addresses, cells = (fault.aggressor, fault.victim), (fault.bit,)
    elif isinstance(fault, WordCoupling):
        addresses, cells = (fault.address,), (fault.aggressor, fault.victim)
    elif isinstance(fault, Bridge):
        addresses, cells = (fault.address,), (fault.low, fault.low + 1)
    else:
        raise TypeError(f"{fault!r} is not a cell fault")
    if not all(0 <= address < words for address in addresses):
        raise ValueError(f"{fault.name} lies outside addresses 0 to {words - 1}")
    if not all(0 <= bit < bits for bit in cells):
        raise ValueError(f"{fault.name} lies outside bits 0 to {bits - 1}")


def _bit(word, bit):
    return (word >> bit) & 1


def _set_bit(word, bit, value):
    return word | (1 << bit) if value else word & ~(1 << bit)


def _edge(old, new, bit, rising):
    return (_bit(old, bit), _bit(new, bit)) == ((0, 1) if rising else (1, 0))


def _affect(word, bit, effect):
    return word ^ (1 << bit) if effect == "invert" else _set_bit(word, bit, effect)


def faulty_memory(store, faults, march=MARCH_C_MINUS, words=WORDS, bits=BITS,
                  backgrounds=BACKGROUND_WORDS):
    """A store behind its cell faults, and behind an unknown read if one is given."""
    unknown = [fault for fault in faults if isinstance(fault, UnknownRead)]
    if len(unknown) > 1:
        raise ValueError("one unknown read per memory")
    cells = [fault for fault in faults if not isinstance(fault, UnknownRead)]
    memory = FaultyMemory(store, cells, words, bits)
    if unknown:
        memory = UnknownReadMemory(memory, unknown[0], march, words, bits, backgrounds)
    return memory


def expected_outcome(faults, march=MARCH_C_MINUS, words=WORDS, bits=BITS,
                     backgrounds=BACKGROUND_WORDS):
    """The March's outcome on a memory with these faults alone."""
    memory = faulty_memory(IdealStore(words), faults, march, words, bits, backgrounds)
    return run_march(memory, march, words, bits, backgrounds)
