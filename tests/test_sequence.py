# ---------------------------------------------------------------------------
# tests/test_sequence.py  bench sequences and their generated stimulus
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from nerve_split import netlists, sequence

ROOT = Path(__file__).parent.parent


def test_committed_stimulus_is_current(tmp_path):
    sequence.main(["sequence", str(tmp_path)])
    for made in tmp_path.iterdir():
        assert (ROOT / "benches/stimulus" / made.name).read_text() == made.read_text(), made.name


def test_committed_macro_is_current():
    assert (ROOT / "spice/ns_macro.sp").read_text() == netlists.macro()


def test_pattern_writes_then_reads_every_address_twice():
    cycles = sequence.pattern()
    writes = [cycle for cycle in cycles if cycle.operation == "write"]
    reads = sequence.expected_reads(cycles)
    assert len(writes) == 32 and len(reads) == 32
    assert sorted(address for _time, address, _word in reads) == sorted(list(range(16)) * 2)
    assert {word for _time, _address, word in reads} == {0x55, 0xAA}


def test_edges_are_200_ps_from_10_to_90_percent():
    text = sequence.stimulus("pattern", sequence.pattern())
    times = [float(value) for value in re.findall(r"([\d.]+)n \{vdd\}", text.split("VWE")[1].split("\n")[0])]
    line = text.split("VWE")[1].split("\n")[0]
    points = re.findall(r"([\d.]+)n (\{vdd\}|0)", line)
    rise = [(float(points[i][0]), float(points[i + 1][0])) for i in range(len(points) - 1)
            if points[i][1] == "0" and points[i + 1][1] == "{vdd}"]
    assert times and rise
    for start, end in rise:
        assert 0.8 * (end - start) == pytest.approx(0.2, abs=1e-6)


def test_inputs_change_half_a_period_before_the_edge():
    cycles = [sequence.Cycle("idle"), sequence.Cycle("write", 1, 0xFF), sequence.Cycle("idle")]
    line = next(line for line in sequence.stimulus("x", cycles).split("\n") if line.startswith("VWE"))
    middle = sum(float(time) for time in re.findall(r"([\d.]+)n", line)[1:3]) / 2
    assert middle * 1e-9 == pytest.approx(sequence.rising_edge(1) - sequence.PERIOD / 2)


def test_expected_reads_follow_writes():
    cycles = [sequence.Cycle("write", 4, 0x12), sequence.Cycle("read", 4), sequence.Cycle("write", 4, 0x34),
              sequence.Cycle("read", 4), sequence.Cycle("read", 5)]
    words = [word for _time, _address, word in sequence.expected_reads(cycles, {5: 0x77})]
    assert words == [0x12, 0x34, 0x77]
