import itertools

import pytest

from saurel import pattern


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
