# ---------------------------------------------------------------------------
# tests/test_march.py  March C- reference and fault models
# ---------------------------------------------------------------------------
import pytest

from nerve_split.march import (MARCH_C_MINUS, Coupling, FaultyMemory, IdealStore, StuckAt,
                               Transition, expected_outcome, operations, run_march,
                               with_direction)


# ---------------------------------------------------------------- order
def test_march_c_minus_has_160_operations_in_order():
    steps = list(operations())
    assert len(steps) == 160
    assert steps[0] == (0, "w", 0, 0x00)
    assert steps[16] == (1, "r", 0, 0x00) and steps[17] == (1, "w", 0, 0xFF)
    assert steps[80] == (3, "r", 15, 0x00) and steps[81] == (3, "w", 15, 0xFF)
    assert steps[112] == (4, "r", 15, 0xFF)
    assert steps[-1] == (5, "r", 15, 0x00)


def test_unknown_direction_is_refused():
    with pytest.raises(ValueError):
        list(operations(with_direction(3, "sideways")))


def test_clean_memory_passes():
    outcome = expected_outcome([])
    assert outcome.verdict == "pass" and outcome.first_address is None


# ---------------------------------------------------------------- single cell faults
@pytest.mark.parametrize("value, element", [(0, 2), (1, 1)])
def test_stuck_at_is_first_read_wrong_in_its_element(value, element):
    outcome = expected_outcome([StuckAt(5, 1, value)])
    assert (outcome.first_address, outcome.first_element) == (5, element)


def test_transition_faults_fail_where_the_missing_edge_is_read():
    rising  = expected_outcome([Transition(6, 2, rising=True)])
    falling = expected_outcome([Transition(6, 2, rising=False)])
    assert (rising.first_address, rising.first_element)   == (6, 2)
    assert (falling.first_address, falling.first_element) == (6, 3)


@pytest.mark.parametrize("faults", [
    [StuckAt(4, 0, 0), StuckAt(11, 0, 0)],
    [StuckAt(11, 0, 0), StuckAt(4, 0, 0)],
])
def test_two_faults_in_an_up_element_give_the_lower_address(faults):
    assert expected_outcome(faults).first_address == 4


@pytest.mark.parametrize("faults", [
    [Transition(4, 0, False), Transition(11, 0, False)],
    [Transition(11, 0, False), Transition(4, 0, False)],
])
def test_two_faults_in_a_down_element_give_the_higher_address(faults):
    assert expected_outcome(faults).first_address == 11


# ---------------------------------------------------------------- coupling faults
def test_coupling_aggressor_below_and_above_give_different_elements():
    below = expected_outcome([Coupling(3, 9, 2, rising=True, effect=0)])
    above = expected_outcome([Coupling(9, 3, 2, rising=True, effect=0)])
    assert (below.first_address, below.first_element) == (9, 4)
    assert (above.first_address, above.first_element) == (3, 2)


def test_coupling_seen_only_by_the_down_elements():
    fault = Coupling(3, 9, 2, rising=True, effect=0)
    assert expected_outcome([fault]).first_address == 9
    assert expected_outcome([fault], with_direction(3, "up")).verdict == "pass"
    assert expected_outcome([fault], with_direction(4, "up")).first_address == 9


def test_inversion_coupling_flips_the_victim_each_time():
    memory = FaultyMemory(IdealStore(), [Coupling(2, 7, 0, rising=True, effect="invert")])
    memory.write(7, 0x00)
    memory.write(2, 0x01)
    assert memory.read(7) == 0x01
    memory.write(2, 0x00)
    memory.write(2, 0x01)
    assert memory.read(7) == 0x00


def test_coupling_needs_two_words():
    with pytest.raises(ValueError):
        Coupling(4, 4, 0, rising=True, effect=1)


# ---------------------------------------------------------------- read failures from a model
class FlippingMemory:
    """Stand-in of the model's FunctionalMemory that flips bit 0 on chosen reads."""

    def __init__(self, vdd=1.2, code="00", seed=1, params=None, words=16, bits=8, flips=()):
        self.words    = [0] * words
        self.flips    = set(flips)
        self.reads    = 0
        self.injected = 0

    def write(self, address, word):
        self.words[address] = word

    def read(self, address):
        word = self.words[address]
        if self.reads in self.flips:
            word ^= 1
            self.injected += 1
        self.reads += 1
        return word


def test_injected_read_failure_gives_the_address_of_that_read():
    # read 24 is the ninth read of element 2, up(r1,w0), at address 8
    memory  = FlippingMemory(flips={24, 70})
    outcome = run_march(memory)
    assert (outcome.first_address, outcome.first_element) == (8, 2)
    assert outcome.wrong_reads == 2 and memory.injected == 2


def test_injected_read_failure_in_a_down_element():
    # read 44 is the thirteenth read of element 3, down(r0,w1), at address 3
    outcome = run_march(FlippingMemory(flips={44}))
    assert (outcome.first_address, outcome.first_element) == (3, 3)


def test_run_continues_after_the_first_wrong_read():
    memory = FlippingMemory(flips={0})
    run_march(memory)
    assert memory.reads == 80


def test_faults_write_through_to_the_store():
    store  = FlippingMemory()
    memory = FaultyMemory(store, [StuckAt(3, 7, 1)])
    assert store.words[3] == 0x80
    memory.write(3, 0x01)
    assert store.words[3] == 0x81


def test_ordinary_march_table_is_unchanged_by_with_direction():
    turned = with_direction(3, "up")
    assert turned[3][0] == "up" and MARCH_C_MINUS[3][0] == "down"
