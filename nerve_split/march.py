# ---------------------------------------------------------------------------
# nerve_split/march.py  March C- reference order and memory fault models
# ---------------------------------------------------------------------------
from dataclasses import dataclass

WORDS = 16
BITS  = 8

# ---------------------------------------------------------------- March C- order
# Each element is a direction and its operations, with word-wide backgrounds.
MARCH_C_MINUS = (
    ("up",   (("w", 0),)),
    ("up",   (("r", 0), ("w", 1))),
    ("up",   (("r", 1), ("w", 0))),
    ("down", (("r", 0), ("w", 1))),
    ("down", (("r", 1), ("w", 0))),
    ("up",   (("r", 0),)),
)


def with_direction(element, direction, march=MARCH_C_MINUS):
    """The same March with one element run in the given direction."""
    rows = list(march)
    rows[element] = (direction, rows[element][1])
    return tuple(rows)


def operations(march=MARCH_C_MINUS, words=WORDS, bits=BITS):
    """Every operation in order, as (element, kind, address, word)."""
    ones = (1 << bits) - 1
    for element, (direction, steps) in enumerate(march):
        if direction == "up":
            addresses = range(words)
        elif direction == "down":
            addresses = range(words - 1, -1, -1)
        else:
            raise ValueError(f"unknown March direction {direction!r}")
        for address in addresses:
            for kind, value in steps:
                yield element, kind, address, ones if value else 0


@dataclass(frozen=True)
class MarchOutcome:
    first_address: int | None
    first_element: int | None
    wrong_reads:   int

    @property
    def verdict(self):
        return "pass" if self.first_address is None else "fail"


def run_march(memory, march=MARCH_C_MINUS, words=WORDS, bits=BITS):
    """Apply a whole March to a memory and report the first wrong read.

    Every operation runs even after a wrong read, as in the controller, so a
    seeded memory draws the same random sequence in both."""
    first_address = first_element = None
    wrong = 0
    for element, kind, address, word in operations(march, words, bits):
        if kind == "w":
            memory.write(address, word)
            continue
        if memory.read(address) != word:
            wrong += 1
            if first_address is None:
                first_address, first_element = address, element
    return MarchOutcome(first_address, first_element, wrong)


# ---------------------------------------------------------------- fault models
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
        if self.effect not in (0, 1, "invert"):
            raise ValueError(f"unknown coupling effect {self.effect!r}")

    @property
    def name(self):
        kind = "CFin" if self.effect == "invert" else f"CFid{self.effect}"
        edge = "up" if self.rising else "down"
        return f"{kind} {edge} agg{self.aggressor} vic{self.victim} b{self.bit}"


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
        self.store     = store
        self.faults    = tuple(faults)
        self.bits      = bits
        self.cells     = [self._stuck(address, 0) for address in range(words)]
        for address, word in enumerate(self.cells):
            store.write(address, word)

    def _stuck(self, address, word):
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
        new = self._stuck(address, new)
        self.cells[address] = new
        changed = {address}

        # coupling faults
        for fault in self.faults:
            if isinstance(fault, Coupling) and fault.aggressor == address:
                edge = (_bit(old, fault.bit), _bit(new, fault.bit))
                if edge != ((0, 1) if fault.rising else (1, 0)):
                    continue
                victim = self.cells[fault.victim]
                if fault.effect == "invert":
                    victim ^= 1 << fault.bit
                else:
                    victim = _set_bit(victim, fault.bit, fault.effect)
                self.cells[fault.victim] = self._stuck(fault.victim, victim)
                changed.add(fault.victim)

        for target in sorted(changed):
            self.store.write(target, self.cells[target])

    def read(self, address):
        return self.store.read(address)


def _bit(word, bit):
    return (word >> bit) & 1


def _set_bit(word, bit, value):
    return word | (1 << bit) if value else word & ~(1 << bit)


def expected_outcome(faults, march=MARCH_C_MINUS, words=WORDS, bits=BITS):
    """The March's outcome on a memory with these cell faults alone."""
    return run_march(FaultyMemory(IdealStore(words), faults, words, bits), march, words, bits)
