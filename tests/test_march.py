# ---------------------------------------------------------------------------
# tests/test_march.py  March C- reference and fault models
# ---------------------------------------------------------------------------
import pytest

from nerve_split.march import (BACKGROUND_WORDS, MARCH_C_MINUS, Bridge, Coupling, FaultyMemory,
                               IdealStore, StuckAt, Transition, UnknownRead, UnknownReadMemory,
                               WordCoupling, backgrounds_of, expected_outcome, faulty_memory,
                               operations, read_number, run_march, with_direction)

SINGLE = backgrounds_of(1)


def place(outcome):
    return outcome.first_address, outcome.first_element, outcome.first_background


# ---------------------------------------------------------------- order
def test_march_c_minus_has_160_operations_a_background():
    steps = list(operations())
    assert len(steps) == 640
    assert len(list(operations(backgrounds=SINGLE))) == 160
    assert steps[0] == (0, 0, "w", 0, 0x00)
    assert steps[16] == (0, 1, "r", 0, 0x00) and steps[17] == (0, 1, "w", 0, 0xFF)
    assert steps[80] == (0, 3, "r", 15, 0x00) and steps[81] == (0, 3, "w", 15, 0xFF)
    assert steps[112] == (0, 4, "r", 15, 0xFF)
    assert steps[159] == (0, 5, "r", 15, 0x00)


def test_backgrounds_follow_in_order_with_their_inverses():
    steps = list(operations())
    assert steps[160] == (1, 0, "w", 0, 0x55) and steps[177] == (1, 1, "w", 0, 0xAA)
    assert steps[320] == (2, 0, "w", 0, 0x33) and steps[337] == (2, 1, "w", 0, 0xCC)
    assert steps[480 + 81] == (3, 3, "w", 15, 0xF0)
    assert steps[-1] == (3, 5, "r", 15, 0x0F)
    assert BACKGROUND_WORDS == (0x00, 0x55, 0x33, 0x0F)


@pytest.mark.parametrize("count", [0, 5])
def test_background_count_outside_the_controller_is_refused(count):
    with pytest.raises(ValueError):
        backgrounds_of(count)


@pytest.mark.parametrize("backgrounds", [(), (0x100,)])
def test_empty_or_wide_background_is_refused(backgrounds):
    with pytest.raises(ValueError):
        list(operations(backgrounds=backgrounds))


def test_unknown_direction_is_refused():
    with pytest.raises(ValueError):
        list(operations(with_direction(3, "sideways")))


def test_clean_memory_passes():
    outcome = expected_outcome([])
    assert outcome.verdict == "pass" and outcome.first_address is None and outcome.wrong_reads == 0


# ---------------------------------------------------------------- single cell faults
@pytest.mark.parametrize("value, element", [(0, 2), (1, 1)])
def test_stuck_at_is_first_read_wrong_in_its_element(value, element):
    assert place(expected_outcome([StuckAt(5, 1, value)])) == (5, element, 0)


def test_transition_faults_fail_where_the_missing_edge_is_read():
    assert place(expected_outcome([Transition(6, 2, rising=True)])) == (6, 2, 0)
    assert place(expected_outcome([Transition(6, 2, rising=False)])) == (6, 3, 0)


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


@pytest.mark.parametrize("fault", [StuckAt(16, 0, 1), StuckAt(3, 8, 1), Coupling(2, 16, 0, True, 0),
                                   WordCoupling(3, 0, 8, True, 0), Bridge(3, 7, "and")])
def test_fault_outside_the_memory_is_refused(fault):
    with pytest.raises(ValueError):
        FaultyMemory(IdealStore(), [fault])


# ---------------------------------------------------------------- coupling between words
def test_coupling_aggressor_below_and_above_give_different_elements():
    assert place(expected_outcome([Coupling(3, 9, 2, rising=True, effect=0)])) == (9, 4, 0)
    assert place(expected_outcome([Coupling(9, 3, 2, rising=True, effect=0)])) == (3, 2, 0)


def test_coupling_seen_only_by_the_down_elements():
    fault = Coupling(3, 9, 2, rising=True, effect=0)
    assert expected_outcome([fault], backgrounds=SINGLE).first_address == 9
    assert expected_outcome([fault], with_direction(3, "up"), backgrounds=SINGLE).verdict == "pass"
    assert expected_outcome([fault], with_direction(4, "up"), backgrounds=SINGLE).first_address == 9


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


# ---------------------------------------------------------------- coupling inside a word
def test_word_coupling_acts_after_the_written_word():
    memory = FaultyMemory(IdealStore(), [WordCoupling(3, 0, 1, rising=True, effect=0)])
    memory.write(3, 0x03)
    assert memory.read(3) == 0x01
    memory.write(3, 0x03)
    assert memory.read(3) == 0x03


def test_word_coupling_aggressor_above_the_victim():
    memory = FaultyMemory(IdealStore(), [WordCoupling(3, 6, 2, rising=False, effect="invert")])
    memory.write(3, 0x40)
    assert memory.read(3) == 0x40
    memory.write(3, 0x00)
    assert memory.read(3) == 0x04


def test_word_coupling_places():
    assert place(expected_outcome([WordCoupling(5, 0, 1, rising=True, effect=0)])) == (5, 2, 0)
    assert place(expected_outcome([WordCoupling(5, 0, 1, rising=True, effect=1)])) == (5, 1, 1)
    assert place(expected_outcome([WordCoupling(12, 6, 2, rising=False, effect=1)])) == (12, 3, 0)


def all_word_couplings(effects):
    return [WordCoupling(7, aggressor, victim, rising, effect)
            for aggressor in range(8) for victim in range(8) if aggressor != victim
            for rising in (True, False) for effect in effects]


@pytest.mark.parametrize("backgrounds, escaping", [
    (SINGLE, 112), (backgrounds_of(2), 48), (backgrounds_of(3), 16), (BACKGROUND_WORDS, 0)])
def test_forcing_couplings_inside_a_word_that_escape(backgrounds, escaping):
    faults = all_word_couplings((0, 1))
    assert len(faults) == 224
    assert sum(expected_outcome([fault], backgrounds=backgrounds).verdict == "pass"
               for fault in faults) == escaping


def test_inversion_inside_a_word_is_found_with_one_background():
    assert all(expected_outcome([fault], backgrounds=SINGLE).verdict == "fail"
               for fault in all_word_couplings(("invert",)))


def test_word_coupling_needs_two_bits():
    with pytest.raises(ValueError):
        WordCoupling(4, 2, 2, rising=True, effect=1)


# ---------------------------------------------------------------- shorts between neighbouring bits
@pytest.mark.parametrize("kind, written, stored", [
    ("and", 0x02, 0x00), ("and", 0x01, 0x00), ("and", 0x03, 0x03),
    ("or", 0x02, 0x03), ("or", 0x01, 0x03), ("or", 0x00, 0x00)])
def test_bridge_holds_both_bits_at_its_function(kind, written, stored):
    memory = FaultyMemory(IdealStore(), [Bridge(9, 0, kind)])
    memory.write(9, written | 0xF0)
    assert memory.read(9) == stored | 0xF0


@pytest.mark.parametrize("kind", ["and", "or"])
def test_bridge_escapes_one_background_and_fails_the_second(kind):
    assert expected_outcome([Bridge(6, 0, kind)], backgrounds=SINGLE).verdict == "pass"
    assert place(expected_outcome([Bridge(6, 0, kind)])) == (6, 1, 1)


def test_every_bridge_is_found_and_none_with_one_background():
    bridges = [Bridge(11, low, kind) for low in range(7) for kind in ("and", "or")]
    assert len(bridges) == 14
    assert all(expected_outcome([fault]).first_address == 11 for fault in bridges)
    assert not any(expected_outcome([fault], backgrounds=SINGLE).verdict == "fail" for fault in bridges)


def test_unknown_bridge_kind_is_refused():
    with pytest.raises(ValueError):
        Bridge(0, 0, "xor")


# ---------------------------------------------------------------- unknown reads
@pytest.mark.parametrize("background, element, address, number", [
    (0, 1, 0, 0), (0, 2, 0, 16), (0, 3, 15, 32), (1, 1, 0, 80), (3, 5, 15, 319)])
def test_read_number(background, element, address, number):
    assert read_number(background, element, address) == number


def test_read_number_of_a_write_only_element_fails():
    with pytest.raises(ValueError):
        read_number(0, 0, 3)


@pytest.mark.parametrize("fault, levels", [
    (UnknownRead(0, 1, 0, 0, "x"), "0000000x"),
    (UnknownRead(0, 1, 0, 7, "x"), "x0000000"),
    (UnknownRead(1, 1, 0, 1, "z"), "010101z1"),
    (UnknownRead(2, 2, 0, None, "z"), "zzzzzzzz")])
def test_unknown_read_levels_run_from_the_top_bit(fault, levels):
    memory = UnknownReadMemory(IdealStore(), fault)
    memory.reads = read_number(fault.background, fault.element, fault.address)
    memory.memory.write(0, {0: 0x00, 1: 0x55, 2: 0xCC}[fault.background])
    assert memory.read(0) == levels
    assert memory.read(0) != levels


@pytest.mark.parametrize("fault", [UnknownRead(0, 1, 0, 0, "x"), UnknownRead(1, 3, 9, 5, "x"),
                                   UnknownRead(2, 5, 10, None, "z"), UnknownRead(3, 5, 15, 7, "x")])
def test_unknown_read_fails_at_its_own_read(fault):
    outcome = expected_outcome([fault])
    assert place(outcome) == (fault.address, fault.element, fault.background)
    assert outcome.wrong_reads == 1


def test_unknown_read_needs_a_known_level_and_a_bit_of_the_word():
    with pytest.raises(ValueError):
        UnknownRead(0, 1, 0, 0, "u")
    with pytest.raises(ValueError):
        UnknownReadMemory(IdealStore(), UnknownRead(0, 1, 0, 8, "x"))


def test_one_unknown_read_a_memory():
    with pytest.raises(ValueError):
        faulty_memory(IdealStore(), [UnknownRead(0, 1, 0, 0, "x"), UnknownRead(0, 2, 0, 0, "x")])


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
    assert place(outcome) == (8, 2, 0)
    assert outcome.wrong_reads == 2 and memory.injected == 2


def test_injected_read_failure_in_a_down_element():
    # read 44 is the thirteenth read of element 3, down(r0,w1), at address 3,
    # and read 204 the same read on the 33 background
    assert place(run_march(FlippingMemory(flips={44}))) == (3, 3, 0)
    assert place(run_march(FlippingMemory(flips={204}))) == (3, 3, 2)


@pytest.mark.parametrize("backgrounds, reads", [(SINGLE, 80), (BACKGROUND_WORDS, 320)])
def test_run_continues_after_the_first_wrong_read(backgrounds, reads):
    memory = FlippingMemory(flips={0})
    run_march(memory, backgrounds=backgrounds)
    assert memory.reads == reads


def test_faults_write_through_to_the_store():
    store  = FlippingMemory()
    memory = FaultyMemory(store, [StuckAt(3, 7, 1)])
    assert store.words[3] == 0x80
    memory.write(3, 0x01)
    assert store.words[3] == 0x81


def test_ordinary_march_table_is_unchanged_by_with_direction():
    turned = with_direction(3, "up")
    assert turned[3][0] == "up" and MARCH_C_MINUS[3][0] == "down"
