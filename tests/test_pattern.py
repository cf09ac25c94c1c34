import itertools

import numpy

import pytest

from saurel import pattern
from saurel.pattern import Cycle


def run(cycles, read_fault=None, write_fault=None):
    """Words read by a behavioural macro whose decoders may have one address bit stuck."""
    def decode(row, fault):
        if fault is None:
            return row
        bit, level = fault
        return row | 1 << bit if level else row & ~(1 << bit)

    memory = [0] * pattern.ROWS
    wrong = {}
    for cycle in cycles:
        if cycle.read is not None:
            word = memory[decode(cycle.read, read_fault)]
            wrong[cycle.group] = wrong.get(cycle.group, 0) + bin(word ^ cycle.expect).count("1")
        if cycle.write is not None:
            memory[decode(cycle.write, write_fault)] = cycle.data
    return wrong


def test_good_macro_reads_every_word():
    assert run(pattern.sequence()) == {"pattern": 0, "rows": 0}


@pytest.mark.parametrize("bit,level", list(itertools.product(range(4), (0, 1))))
@pytest.mark.parametrize("where", ["read", "write", "both"])
def test_stuck_address_bit_is_caught(bit, level, where):
    fault = (bit, level)
    wrong = run(pattern.sequence(), fault if where in ("read", "both") else None,
                fault if where in ("write", "both") else None)
    assert wrong["rows"] > 0


def test_every_row_word_differs():
    words = [pattern.row_word(row) for row in range(pattern.ROWS)]
    assert len(set(words)) == pattern.ROWS
    assert all(0 <= word <= 0xFFFF for word in words)


def test_checkerboard_and_inverse_cover_every_bit_both_ways():
    cycles = [cycle for cycle in pattern.sequence() if cycle.group == "pattern"]
    assert len(cycles) == 2 * pattern.ROWS
    for row in range(pattern.ROWS):
        words = {cycle.expect for cycle in cycles if cycle.read == row}
        assert len(words) == 2 and (words.pop() ^ words.pop()) == 0xFFFF


def test_pattern_without_row_words_reads_the_same_checkerboard_and_inverse():
    full, short = pattern.sequence(), pattern.sequence(rows=False)
    assert run(short) == {"pattern": 0}
    assert short[:-1] == full[:len(short) - 1]
    assert sum(cycle.read is not None for cycle in short) == 2 * pattern.ROWS


def test_pattern_and_level_decks_bypass_quiet_devices():
    cycles = pattern.sequence(rows=False)
    assert ".options klu bypass=1" in pattern.deck(cycles, **pattern.PATTERN_STEPS).split("\n")
    assert ".options klu bypass=1" in pattern.deck(cycles, **pattern.LEVEL_STEPS).split("\n")
    assert ".options klu" in pattern.deck(cycles).split("\n")


def test_output_timing_of_known_edges():
    # the second read turns column 0 over: Q falls from 1 to 2 ns after its edge
    cycles = [Cycle(), Cycle(read=0, expect=0x0001), Cycle(read=1, expect=0x0000), Cycle()]
    first, second = pattern.rises(cycles)[1:3]
    time = numpy.array([0, first + 2e-9, first + 3e-9, second + 1e-9, second + 2e-9, second + 5e-9])
    raw = {"time": time, **{f"v(q{column})": numpy.zeros(len(time)) for column in range(pattern.COLUMNS)}}
    raw["v(q0)"] = numpy.array([0, 0, 1.8, 1.8, 0, 0])
    valid, held = pattern.output_timing(raw, cycles, 1.8)
    # within a fifth of the supply 1.8 ns after the edge, and the first read's one left 1.2 ns after it
    assert valid == pytest.approx(1.8e-9, abs=1e-15)
    assert held == pytest.approx(pattern.PERIOD + 1.2e-9, abs=1e-15)


def test_output_timing_needs_a_change():
    cycles = [Cycle(), Cycle(read=0, expect=0x0001), Cycle(read=1, expect=0x0001), Cycle()]
    time = numpy.array([0.0, 1e-6])
    raw = {"time": time, **{f"v(q{column})": numpy.zeros(2) for column in range(pattern.COLUMNS)}}
    with pytest.raises(ValueError):
        pattern.output_timing(raw, cycles, 1.8)
