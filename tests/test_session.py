import numpy
import pytest

from saurel import levels, pattern, raw, spice

RC = "vin a 0 1\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 10n\n"


def test_source_altered_while_stopped(tmp_path):
    session = spice.Session(tmp_path, "rc")
    session.load(RC)
    session.command("stop when time > 5n")
    session.command("run")
    session.command("alter vin dc = 2")
    session.command("delete all")
    session.command("resume")
    session.command("write rc.raw")
    data = raw.read(tmp_path / "rc.raw")
    at = lambda when: float(numpy.interp(when, data["time"], data["v(b)"]))
    assert data["time"][-1] == pytest.approx(10e-9)
    assert at(4.9e-9) == pytest.approx(1.0, abs=1e-3)
    # one time constant after the step, 1 V plus 63% of the second volt
    assert at(6e-9) == pytest.approx(1 + (1 - numpy.exp(-1)), abs=0.02)
    assert at(10e-9) == pytest.approx(2.0, abs=0.01)


def test_broken_deck_fails(tmp_path):
    session = spice.Session(tmp_path, "broken")
    with pytest.raises(spice.SimulationFailed):
        session.load("xmissing a b no_such_cell\n.tran 10p 1n\n")
        session.command("run")


def last_writes(cycles):
    """(row, time of the close of its last write window, value) before each read, from the cycle list."""
    written, reads = {}, []
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is not None:
            reads.append((cycle, start, written.get(cycle.read)))
        if cycle.write is not None:
            # the write window closes at the next rising edge
            written[cycle.write] = (start + pattern.PERIOD + cycle.pause, cycle.data)
    return reads


@pytest.mark.parametrize("cycles", [levels.hold_sequence(), levels.margin_sequence()[0]])
def test_every_read_follows_a_full_hold(cycles):
    for cycle, start, last in last_writes(cycles):
        assert last is not None, f"row {cycle.read} is read before it is written"
        closed, value = last
        assert value == cycle.expect
        assert start - closed >= levels.HOLD - 1e-12


def test_margin_rows_read_after_the_code_changes():
    cycles, first = levels.margin_sequence()
    assert {cycle.read for cycle in cycles[first:] if cycle.read is not None} == set(levels.MARGIN_ROWS)
    assert {cycle.read for cycle in cycles[:first] if cycle.read is not None} == set(levels.HELD_ROWS)
    assert cycles[first - 1].pause >= levels.SETTLE
