import functools
import math
import subprocess
import types
from pathlib import Path

import numpy
import pytest

from saurel import corners, levels, modelparams, modelruns, pattern, raw
from saurel.measure import MeasureError
from saurel.pattern import Cycle

NS = 1e-9
VDD = 1.8
EDGE = 40e-12


def steps(time, start, changes):
    """A logic waveform from `start` that moves to each new level with a linear edge centred on its time."""
    corners = [(0.0, start)]
    for when, level in changes:
        corners += [(when - EDGE / 2, corners[-1][1]), (when + EDGE / 2, level)]
    times, values = zip(*corners)
    return numpy.interp(time, times, values)


# effective capacitance

def ramp(capacitance, current=3e-6, begin=12 * NS, end=32 * NS):
    time = numpy.linspace(0, 40 * NS, 40001)
    charge = current * numpy.clip(time - begin, 0, end - begin)
    return time, VDD - charge / capacitance


SWING = (0.9 * VDD, 0.45 * VDD)


def test_capacitance_of_a_known_ramp():
    time, line = ramp(45e-15)
    assert modelruns.capacitance(time, line, 3e-6, 12 * NS, 32 * NS, *SWING) == pytest.approx(45e-15, rel=1e-3)
    time, line = ramp(90e-15, current=6e-6)
    assert modelruns.capacitance(time, line, 6e-6, 12 * NS, 32 * NS, *SWING) == pytest.approx(90e-15, rel=1e-3)


def test_capacitance_over_a_swing_of_its_own():
    # a line whose capacitance halves below 1.2 V, measured above that level and across it
    time = numpy.linspace(0, 40 * NS, 40001)
    charge = 3e-6 * numpy.clip(time - 12 * NS, 0, 20 * NS)
    line = numpy.where(charge < 0.6 * 40e-15, VDD - charge / 40e-15, 1.2 - (charge - 0.6 * 40e-15) / 20e-15)
    assert modelruns.capacitance(time, line, 3e-6, 12 * NS, 32 * NS, 1.71, 1.2) == pytest.approx(40e-15, rel=1e-3)
    assert modelruns.capacitance(time, line, 3e-6, 12 * NS, 32 * NS, 1.4, 1.0) == pytest.approx(30e-15, rel=1e-3)


def test_capacitance_of_a_rising_line_fails():
    time, line = ramp(45e-15)
    with pytest.raises(MeasureError):
        modelruns.capacitance(time, 2 * VDD - line, 3e-6, 12 * NS, 32 * NS, *SWING)


def test_capacitance_past_the_current_fails():
    # the line is still above the lower level when the current stops
    time, line = ramp(200e-15)
    with pytest.raises(MeasureError):
        modelruns.capacitance(time, line, 3e-6, 12 * NS, 32 * NS, *SWING)


def test_capacitance_of_a_swing_upside_down_fails():
    time, line = ramp(45e-15)
    with pytest.raises(MeasureError, match="up to"):
        modelruns.capacitance(time, line, 3e-6, 12 * NS, 32 * NS, 1.0, 1.5)


def test_capacitances_of_both_lines():
    time = numpy.linspace(0, 70 * NS, 70001)
    rbl = VDD - 3e-6 * numpy.clip(time - 20 * NS, 0, 20 * NS) / 30e-15
    refl = 1.72 - 3e-6 * numpy.clip(time - 46 * NS, 0, 20 * NS) / 20e-15
    found = modelruns.capacitances({"time": time, "v(xcol0.rbl)": rbl, "v(xcol0.refl)": refl}, VDD, 1.2)
    assert found == {"c_rbl": pytest.approx(30e-15, rel=1e-3), "c_refl": pytest.approx(20e-15, rel=1e-3)}


# hold curves

def test_hold_curve_from_the_close_of_the_write():
    time = numpy.linspace(0, 21e-6, 210001)
    wordline = steps(time, 0.0, [(50 * NS, VDD)])
    # 0.9 of the supply is crossed 0.4 of an edge after the half-swing point
    closed = 50 * NS + 0.4 * EDGE
    storage = numpy.where(time < closed, 1.85, 1.85 - 0.01 * (time - closed) / 1e-6)
    curve = modelruns.hold_curve(time, wordline, storage, 10 * NS, VDD, [0, 5e-6, 20e-6])
    assert [span for span, _ in curve] == [0, 5e-6, 20e-6]
    assert [level for _, level in curve] == pytest.approx([1.85, 1.80, 1.65], abs=1e-5)


def test_hold_curve_short_run_fails():
    time = numpy.linspace(0, 10e-6, 1001)
    wordline = steps(time, 0.0, [(50 * NS, VDD)])
    with pytest.raises(MeasureError):
        modelruns.hold_curve(time, wordline, numpy.full_like(time, 1.8), 10 * NS, VDD, [0, 20e-6])


def test_hold_curve_without_a_write_fails():
    time = numpy.linspace(0, 21e-6, 2101)
    with pytest.raises(MeasureError):
        modelruns.hold_curve(time, numpy.zeros_like(time), numpy.full_like(time, 1.8), 0, VDD)


# wordline edges and strobe

def read_run(cycles, q_turns=True, strobe=2.6 * NS, falls=(2.2 * NS,)):
    """Waveforms of a column run with every edge at a known delay: RWL 1.0 ns after the clock's rise and down
    again `falls` after it (one a read, in turn), SAE at `strobe` after the rise, Q 0.7 ns after SAE, RBL at
    1.83 V until the wordline is well up and then at 1.2 V in a read of a one and 1.78 V in a read of a zero, and
    REFL 2 mV above VREF."""
    time = numpy.arange(0, pattern.rises(cycles)[-1] + 5 * NS, 5e-12)
    clock, wordline, sae, q = [], [], [], []
    rbl = numpy.full_like(time, 1.83)
    level = 0.0
    reads = 0
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        clock += [(start, VDD), (start + pattern.HIGH, 0.0)]
        if cycle.read is None:
            continue
        wordline += [(start + 1.0 * NS, VDD), (start + falls[reads % len(falls)], 0.0)]
        reads += 1
        sae += [(start + strobe, VDD), (start + strobe + 0.9 * NS, 0.0)]
        if q_turns:
            level = VDD - level
            q.append((start + strobe + 0.7 * NS, level))
        rbl = numpy.where((time > start + 1.5 * NS) & (time < start + 10 * NS), 1.2 if cycle.expect & 1 else 1.78, rbl)
    return {"time": time, "v(clk)": steps(time, 0.0, clock), "v(rwl1)": steps(time, 0.0, wordline),
            "v(sae)": steps(time, 0.0, sae), "v(q0)": steps(time, 0.0, q), "v(xcol0.rbl)": rbl,
            "v(xcol0.refl)": numpy.full_like(time, 1.302), "v(vref)": numpy.full_like(time, 1.300)}


READS = [Cycle(), Cycle(read=1, expect=0), Cycle(read=1, expect=1), Cycle()]


def test_edges_of_known_delays():
    found = modelruns.read_edges(read_run(READS), READS, VDD)
    assert found["rwl_rise"] == pytest.approx(1.0 * NS, abs=2e-12)
    assert found["rwl_fall"] == pytest.approx(1.2 * NS, abs=2e-12)
    # the strobe is SAE's crossing of a tenth of the supply, 0.4 of an edge ahead of its middle
    assert found["sae_rise"] == pytest.approx(1.6 * NS - 0.4 * EDGE, abs=2e-12)
    assert found["q_delay"] == pytest.approx(0.7 * NS + 0.4 * EDGE, abs=2e-12)
    assert found["release"] == pytest.approx(1.83, abs=1e-9)
    assert found["one"] == pytest.approx(1.2, abs=1e-9)
    assert found["refl_offset"] == pytest.approx(2e-3, abs=1e-9)
    assert "v_precharge" not in found


def test_edges_without_a_turn_of_q_fail():
    with pytest.raises(MeasureError):
        modelruns.read_edges(read_run(READS, q_turns=False), READS, VDD)


def test_edges_strobe_inside_the_wordline_fails():
    with pytest.raises(MeasureError, match="not between its rise and the strobe"):
        modelruns.read_edges(read_run(READS, strobe=2.0 * NS), READS, VDD)


def test_edges_without_a_read_of_a_one_fail():
    cycles = [Cycle(), Cycle(read=1, expect=0), Cycle()]
    with pytest.raises(MeasureError, match="no read of a one"):
        modelruns.read_edges(read_run(cycles), cycles, VDD)


def test_edges_without_a_read_fail():
    cycles = [Cycle(), Cycle()]
    with pytest.raises(MeasureError):
        modelruns.read_edges(read_run(cycles), cycles, VDD)


@pytest.mark.parametrize("falls", [(2.2 * NS, 2.3 * NS), (2.3 * NS, 2.2 * NS)])
def test_wordline_shape_is_the_mean_pulse(falls):
    shape = modelruns.wordline_shape(read_run(READS, falls=falls), READS, VDD)
    times = [when for when, _ in shape]
    assert times[0] == pytest.approx(-modelruns.SHAPE_LEAD)
    assert numpy.diff(times) == pytest.approx(modelruns.SHAPE_STEP)
    # to SHAPE_TAIL past the later fall, whichever read it is
    assert 0 <= times[-1] - 1.3 * NS - modelruns.SHAPE_TAIL + 1e-15 < modelruns.SHAPE_STEP
    found = dict((round(when * 1e12), share) for when, share in shape)
    assert found[0] == pytest.approx(0.5, abs=1e-6)
    # one read is half down and the other still up
    assert found[1200] == pytest.approx(0.75, abs=1e-6)
    assert found[1300] == pytest.approx(0.25, abs=1e-6)
    assert shape[0][1] == 0.0 and shape[-1][1] == pytest.approx(0.0, abs=1e-9)
    assert "1n {0.5*vdd}" in modelruns.wordline_points(shape)


def test_rising_part_of_a_pulse():
    shape = [(-0.1 * NS, 0.0), (0.0, 0.5), (0.1 * NS, 0.99), (0.2 * NS, 1.0), (0.3 * NS, 1.0), (0.4 * NS, 0.4)]
    assert modelruns.rising(shape) == shape[:4]
    assert modelruns.rising(shape[:4]) == shape[:4]
    assert modelruns.rising(None) is None


def test_wordline_shape_ahead_of_the_deck_fails():
    with pytest.raises(MeasureError):
        modelruns.wordline_points([(-1.2 * NS, 0.0), (0.0, 0.5), (0.5 * NS, 1.0)])


# start of the model's read

def lines_run(peaks, slopes, bottom=0.3, stop=8 * NS):
    """Discharge lines that rise by 10 mV to their peak at 1.1 ns and then fall at a constant rate to `bottom`."""
    time = numpy.arange(0, stop, 1e-12)
    data = {"time": time}
    for index, (peak, slope) in enumerate(zip(peaks, slopes)):
        rising = peak - 0.01 * (1 - time / (1.1 * NS))
        falling = numpy.maximum(peak - slope * (time - 1.1 * NS), bottom)
        data[f"v(free{index})"] = numpy.where(time < 1.1 * NS, rising, falling)
    return data


def still_source(rest=0.5):
    """A read source of a farad on each node with no device current, which stays at rest through a read."""
    return {"vrs_rest": rest, "gate_rest": 0.7, "c_vrs": 1.0, "c_gate": 1.0, "r_zero": 1e3, "c_decap": 1.0,
            "source_vrs": [0.0, 2.0], "source_gate": [0.0, 2.0], "source_current": [[0.0, 0.0], [0.0, 0.0]],
            "gate_current": [[0.0, 0.0], [0.0, 0.0]]}


def start_params(currents, write_one=2.0, capacitance=30e-15):
    rbl = [round(0.05 * index, 6) for index in range(41)]
    return {"read_vrs": [0.5], "read_sn": [1.0, 2.0], "read_rbl": rbl,
            "read_current": [[[current] * len(rbl) for current in currents]], "leak_current": [0.0] * len(rbl),
            "c_rbl": capacitance, "write_one": write_one, **still_source()}


def test_line_start_of_a_known_line():
    level, peak, middle, reached = modelruns.line_start(lines_run([1.84], [1e9]), 0)
    assert (level, peak) == (pytest.approx(1.84), pytest.approx(1.1 * NS, abs=1e-12))
    assert middle == pytest.approx(1.07) and reached == pytest.approx(1.1 * NS + 0.77 * NS, abs=2e-12)


def test_read_start_follows_the_line_of_a_fresh_one():
    # a table that draws the line's own current starts the read at the line's peak
    freed = lines_run([1.83, 1.84], [0.2e9, 1e9])
    found = modelruns.read_start(start_params([6e-6, 30e-6]), freed)
    assert found["v_precharge"] == pytest.approx(1.84)
    assert found["read_delay"] == pytest.approx(1.1 * NS - modelruns.READ_RISE, abs=2e-12)
    # one that draws twice as much takes half the time to the middle, so it starts that much later
    found = modelruns.read_start(start_params([6e-6, 60e-6]), freed)
    assert found["read_delay"] == pytest.approx(0.1 * NS + 0.77 * NS / 2, abs=2e-12)


def test_read_start_between_two_levels():
    freed = lines_run([1.82, 1.84], [1e9, 1e9])
    found = modelruns.read_start(start_params([30e-6, 30e-6], write_one=1.5), freed)
    assert found["v_precharge"] == pytest.approx(1.83)
    assert found["read_delay"] == pytest.approx(0.1 * NS, abs=2e-12)


def drawn_up(params, upper, c_vrs):
    """`params` with a second level of vrs 0.1 V above rest, at which the cells draw `upper`, and a read source
    of `c_vrs` on vrs alone, with no device current and no path to its decoupling."""
    params["read_vrs"] = [0.5, 0.6]
    params["read_current"] = [params["read_current"][0], [[current] * len(params["read_rbl"]) for current in upper]]
    return params | {"c_vrs": c_vrs, "r_zero": 1e30}


def test_read_start_with_the_read_source_drawn_up():
    # the first 20 ps step of the sixteen columns at 60 uA lifts vrs by 0.2 V, past the table's top level, where
    # the cell draws 30 uA: 40 mV in that step, and 1 V/ns for the 0.73 V left to the middle
    freed = lines_run([1.83, 1.84], [0.2e9, 1e9])
    found = modelruns.read_start(drawn_up(start_params([6e-6, 60e-6]), (3e-6, 30e-6), 96e-15), freed)
    assert found["v_precharge"] == pytest.approx(1.84)
    assert found["read_delay"] == pytest.approx(1.1 * NS + 0.77 * NS - 0.75 * NS - modelruns.READ_RISE, abs=2e-12)


def test_read_start_of_a_line_that_never_falls_fails():
    with pytest.raises(MeasureError, match="falls by only"):
        modelruns.read_start(start_params([6e-6, 30e-6]), lines_run([1.83, 1.84], [0.0, 0.0]))


def test_read_start_of_a_table_without_current_fails():
    with pytest.raises(MeasureError, match="draws no current"):
        modelruns.read_start(start_params([0.0, 0.0]), lines_run([1.83, 1.84], [1e9, 1e9]))


# end of the model's read

def end_params(currents=(0.0, 30e-6), leak=0.0):
    """A table of constant currents, a zero's cell at 1 V and a one's at 2 V, read from 1.84 V 0.1 ns after the
    wordline's rise, with the strobe at 1.5 ns."""
    rbl = [round(0.05 * index, 6) for index in range(41)]
    return {"read_vrs": [0.5], "read_sn": [1.0, 2.0], "read_rbl": rbl,
            "read_current": [[[current] * len(rbl) for current in currents]], "leak_current": [leak] * len(rbl),
            "c_rbl": 30e-15, "write_one": 2.0, "write_zero": 1.0, "v_precharge": 1.84, "read_delay": 0.1 * NS,
            "sae_rise": 1.5 * NS, **still_source()}


def pulsed_lines(one, zero, strobe=modelruns.READ_RISE + 1.5 * NS):
    time = numpy.linspace(0, strobe + NS, 3001)
    return {"time": time, "v(freeone)": numpy.full_like(time, one), "v(freezero)": numpy.full_like(time, zero)}


def test_model_read_in_steps_that_land_on_the_edges():
    # a current of 1 uA a volt of line: each step takes its share of the line, and the last step of each phase
    # is cut to what is left of it
    params = end_params()
    params["read_current"] = [[[1e-6 * level for level in params["read_rbl"]]] * 2]
    found = modelruns.model_read(params, 2.0, 0.167 * NS, -0.01)
    share = 1e-6 * 20e-12 / 30e-15
    # 67 ps: three full steps and one of 7 ps, then no current until the strobe
    expected = 1.84 * (1 - share) ** 3 * (1 - share * 7 / 20) - 0.01
    assert found == pytest.approx(expected, abs=1e-12)
    assert modelruns.model_read(params, 2.0, 1.5 * NS, 0.0) < modelruns.model_read(params, 2.0, 1.49 * NS, 0.0)


def test_model_read_leaks_all_sixteen_cells_once_the_wordline_is_down():
    params = end_params(currents=(0.0, 0.0), leak=1.5e-6)
    found = modelruns.model_read(params, 1.0, 0.6 * NS, 0.0)
    expected = 1.84 - (1.5e-6 * 0.5 * NS + 1.6e-6 * 0.9 * NS) / 30e-15
    assert found == pytest.approx(expected, abs=1e-12)


def test_integrate_draws_the_read_source_up_with_sixteen_columns():
    # the one draws 30 uA at rest and nothing 0.1 V above it, so each 20 ps step of sixteen such columns into
    # 1 pF takes a share of 0.096 of what is left of that 0.1 V, and the cell's current falls with it
    params = drawn_up(end_params(), (0.0, 0.0), 1e-12)
    source = modelruns.Source(params)
    line = modelruns.integrate(1.84, modelruns.drive(params, 2.0), params, 0.4 * NS, source)
    share = 16 * 30e-6 * 20e-12 / (0.1 * 1e-12)
    left = (1 - share) ** 20
    assert source.vrs == pytest.approx(0.5 + 0.1 * (1 - left), rel=1e-9)
    assert line == pytest.approx(1.84 - 30e-6 * 20e-12 / 30e-15 * (1 - left) / share, rel=1e-9)
    assert (source.gate, source.decap) == (0.7, pytest.approx(0.5, abs=1e-12))


def test_model_read_starts_the_read_source_at_rest():
    # every read starts from rest, whatever the one before left behind, and with the leakage at nothing the line
    # holds from the end of the read to the strobe
    params = drawn_up(end_params(), (0.0, 0.0), 1e-12)
    share = 16 * 30e-6 * 20e-12 / (0.1 * 1e-12)
    expected = 1.84 - 30e-6 * 20e-12 / 30e-15 * (1 - (1 - share) ** 20) / share
    assert modelruns.model_read(params, 2.0, 0.5 * NS, 0.0) == pytest.approx(expected, rel=1e-9)
    assert modelruns.model_read(params, 2.0, 0.5 * NS, 0.0) == pytest.approx(expected, rel=1e-9)
    # a still source leaves the cell its 30 uA throughout
    params["c_vrs"] = 1.0
    assert modelruns.model_read(params, 2.0, 0.5 * NS, 0.0) == pytest.approx(1.84 - 0.4, rel=1e-9)


def test_drive_of_a_table_by_vrs():
    params = end_params(leak=1.5e-6)
    params["read_vrs"] = [0.5, 0.6]
    params["read_current"] = [[[0.0] * 41, [30e-6] * 41], [[0.0] * 41, [10e-6] * 41]]
    # the cell between its table's levels at each level of vrs, with the leakage of the 15 beside it
    currents = modelruns.drive(params, 1.5)
    assert currents.shape == (2, 41)
    assert currents[:, 7] == pytest.approx([16.5e-6, 6.5e-6])
    assert modelruns.drive(params, 1.5, selected=False) == pytest.approx(numpy.full((2, 41), 1.6e-6))
    # between the levels of vrs, and held beyond them
    assert modelruns.bitline(params, currents, 1.23, 0.525) == pytest.approx(14e-6)
    assert modelruns.bitline(params, currents, 1.23, 0.9) == pytest.approx(6.5e-6)


def test_read_end_of_known_lines():
    # the zero draws nothing, so the step is the zero line's offset, and the one then needs 0.6 V at 30 uA
    # into 30 fF, 0.6 ns
    found = modelruns.read_end(end_params(), pulsed_lines(1.23, 1.83))
    assert found["end_kick"] == pytest.approx(-0.01, abs=1e-9)
    assert found["read_end"] == pytest.approx(0.7 * NS, abs=1e-14)


def test_read_end_with_a_zero_that_draws():
    # 3 uA from the zero: the one's lead over it grows at 27 uA, and the step follows the one
    found = modelruns.read_end(end_params(currents=(3e-6, 30e-6)), pulsed_lines(1.23, 1.77))
    end = 0.1 * NS + 0.54 * 30e-15 / 27e-6
    assert found["read_end"] == pytest.approx(end, abs=1e-14)
    assert found["end_kick"] == pytest.approx(1.23 - 1.84 + 30e-6 * (end - 0.1 * NS) / 30e-15, abs=1e-9)


@pytest.mark.parametrize("one, zero", [(1.83, 1.23), (0.3, 1.84), (1.83, 1.83)])
def test_read_end_out_of_reach_fails(one, zero):
    # a one above the zero, a one further than the wordline's whole time can take it, or no difference at all
    with pytest.raises(MeasureError, match="no end of the model's read"):
        modelruns.read_end(end_params(), pulsed_lines(one, zero))


def test_read_end_of_a_garbled_line_fails():
    lines = pulsed_lines(1.23, 1.83)
    lines["v(freezero)"] = lines["v(freezero)"] * numpy.nan
    with pytest.raises(MeasureError, match="not finite"):
        modelruns.read_end(end_params(), lines)
    del lines["v(freezero)"]
    with pytest.raises(MeasureError, match="no pulsed zero"):
        modelruns.read_end(end_params(), lines)


# levels of the transistor column

def held_run(cycles, one=0.86, zero=1.32, rbl_name="v(xcol0.rbl)", strobe=2.6 * NS):
    time = numpy.arange(0, pattern.rises(cycles)[-1] + 5 * NS, 5e-12)
    clock, sae = [], []
    wordlines = {row: [] for row in (0, 15)}
    rbl = numpy.full_like(time, 1.83)
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        clock += [(start, VDD), (start + pattern.HIGH, 0.0)]
        if cycle.read is None:
            continue
        wordlines[cycle.read] += [(start + 1.0 * NS, VDD), (start + 2.2 * NS, 0.0)]
        sae += [(start + strobe, VDD), (start + strobe + 0.9 * NS, 0.0)]
        level = one if cycle.expect & 1 else zero
        rbl = numpy.where((time > start + 1 * NS) & (time < start + 10 * NS), level, rbl)
    return {"time": time, "v(clk)": steps(time, 0.0, clock), "v(rwl0)": steps(time, 0.0, wordlines[0]),
            "v(rwl15)": steps(time, 0.0, wordlines[15]), "v(sae)": steps(time, 0.0, sae), rbl_name: rbl}


def test_column_levels_at_the_strobe():
    cycles = modelruns.reference_cycles(hold=100 * NS)
    found = modelruns.column_levels(held_run(cycles), cycles, VDD)
    assert found == {"column_one_v": pytest.approx(0.86), "column_zero_v": pytest.approx(1.32)}


@pytest.mark.parametrize("strobe", [0.5 * NS, 2.0 * NS, pattern.PERIOD + 0.5 * NS])
def test_column_levels_strobe_before_the_wordline_falls_fails(strobe):
    # ahead of the wordline, inside its pulse, or not in its own cycle at all
    cycles = modelruns.reference_cycles(hold=100 * NS)
    with pytest.raises(MeasureError, match="not between its rise and the strobe"):
        modelruns.column_levels(held_run(cycles, strobe=strobe), cycles, VDD)


def test_column_levels_need_both_reads():
    cycles = modelruns.reference_cycles(hold=100 * NS)[:4] + [Cycle()]
    with pytest.raises(MeasureError):
        modelruns.column_levels(held_run(cycles), cycles, VDD)


def test_column_levels_need_the_bitline():
    cycles = modelruns.reference_cycles(hold=100 * NS)
    with pytest.raises(KeyError):
        modelruns.column_levels(held_run(cycles, rbl_name="v(rbl)"), cycles, VDD)


def test_reference_holds_each_level_the_full_time():
    cycles = modelruns.reference_cycles()
    rises = pattern.rises(cycles)
    reads = [index for index, cycle in enumerate(cycles) if cycle.read is not None]
    # the write window of each level closes at the rise after its write, and the read comes one hold later
    assert [cycles[index].read for index in reads] == [0, 15]
    for read, written in zip(reads, (1, 3)):
        assert cycles[written].write == cycles[read].read
        assert rises[read] - rises[written + 1] == pytest.approx(levels.HOLD)
        assert cycles[read].data == cycles[read].expect ^ 0xFFFF
        assert cycles[written + 1].data == cycles[read].data


# words in which the columns read different levels

def test_mixed_cycles_hold_each_word_with_its_complement():
    for group, (word, _) in modelruns.MIXED.items():
        cycles = modelruns.mixed_cycles(word, group)
        rises = pattern.rises(cycles)
        assert cycles[1].write == 0 and cycles[1].data == word and cycles[2].data == word ^ 0xFFFF
        assert cycles[3].read == 0 and cycles[3].expect == word and cycles[3].group == group
        assert cycles[3].data == word ^ 0xFFFF and cycles[3].write is None
        assert rises[3] - rises[2] == pytest.approx(levels.HOLD)
        # a one in column 0 and a zero in column 1
        assert word & 0b11 == 0b01


def mixed_run(cycles, one=1.2, zero=1.78, strobe=2.6 * NS):
    """A mixed word's run: RWL 0 from 1.0 to 2.2 ns after the read's clock rise and SAE from `strobe`, RBL of
    columns 0 and 1 at `one` and `zero` through the read, and vrs at 0.3 V but for 60 mV up 2 ns into the read
    and 90 mV up 5 ns into it, after the strobe."""
    time = numpy.arange(0, pattern.rises(cycles)[-1] + 5 * NS, 5e-12)
    wordline, sae = [], []
    first, second, vrs = numpy.full_like(time, 1.83), numpy.full_like(time, 1.83), numpy.full_like(time, 0.3)
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is None:
            continue
        wordline += [(start + 1.0 * NS, VDD), (start + 2.2 * NS, 0.0)]
        sae += [(start + strobe, VDD), (start + strobe + 0.9 * NS, 0.0)]
        inside = (time > start + 1 * NS) & (time < start + 10 * NS)
        first, second = numpy.where(inside, one, first), numpy.where(inside, zero, second)
        bump = lambda after: numpy.abs(time - start - after) < 0.1 * NS
        vrs = vrs + 0.06 * bump(2 * NS) + 0.09 * bump(5 * NS)
    return {"time": time, "v(rwl0)": steps(time, 0.0, wordline), "v(sae)": steps(time, 0.0, sae),
            "v(xcol0.rbl)": first, "v(xcol1.rbl)": second, "v(vrs)": vrs}


def test_mixed_levels_at_the_strobe():
    cycles = modelruns.mixed_cycles(0x5555, "checker", hold=100 * NS)
    found = modelruns.mixed_levels(mixed_run(cycles), cycles, VDD)
    assert found == {"column_checker_one_v": pytest.approx(1.2), "column_checker_zero_v": pytest.approx(1.78),
                     "column_checker_vrs_peak_v": pytest.approx(0.36)}


def test_mixed_levels_strobe_outside_the_cycle_fails():
    cycles = modelruns.mixed_cycles(0x0001, "single", hold=100 * NS)
    with pytest.raises(MeasureError, match="no strobe within the cycle"):
        modelruns.mixed_levels(mixed_run(cycles, strobe=pattern.PERIOD + 0.5 * NS), cycles, VDD)


def test_mixed_levels_need_a_read():
    cycles = modelruns.mixed_cycles(0x0001, "single", hold=100 * NS)
    unread = cycles[:3] + [Cycle()]
    with pytest.raises(MeasureError, match="no read"):
        modelruns.mixed_levels(mixed_run(cycles), unread, VDD)


def test_run_mixed_reads_each_word(tmp_path, monkeypatch):
    decks = {}
    levels_of = {"single": (1.1, 1.75), "checker": (1.2, 1.78)}

    def simulate(text, where, name, point=None):
        decks[name] = text.splitlines()
        return "", 2.0

    def read(path):
        group = Path(path).stem
        return mixed_run(modelruns.mixed_cycles(modelruns.MIXED[group][0], group), *levels_of[group])

    monkeypatch.setattr(modelruns, "simulate", simulate)
    monkeypatch.setattr(modelruns, "raw", types.SimpleNamespace(read=read))
    found, seconds = modelruns.run_mixed(tmp_path, VDD)
    assert seconds == 4.0
    for group, (one, zero) in levels_of.items():
        assert found[f"column_{group}_one_v"] == pytest.approx(one)
        assert found[f"column_{group}_zero_v"] == pytest.approx(zero)
        assert found[f"column_{group}_vrs_peak_v"] == pytest.approx(0.36)
    assert len(found) == 6
    # column 1's zero stands for fourteen columns in the single one, and both columns for seven each in the
    # checkerboard
    assert "fabsent vss vrs vsource0 14" in decks["single"] and "fabsent vss vrs vsource0 7" in decks["checker"]
    column = next(line for line in decks["single"] if line.startswith("Xcol1 "))
    assert column.endswith(" q1 vrscopy vdd vss saurel_column")


# ladder settling

def test_settling_of_a_known_time_constant():
    time = numpy.linspace(0, 3e-6, 30001)
    first = 0.9 + 0.8 * (1 - numpy.exp(-numpy.clip(time - 1e-6, 0, None) / 80e-9))
    second = numpy.where(time > 2e-6, -0.7 * (1 - numpy.exp(-numpy.clip(time - 2e-6, 0, None) / 120e-9)), 0)
    assert modelruns.settling(time, first + second, [1e-6, 2e-6], 6.7e-3) == pytest.approx(120e-9, rel=0.01)


def test_settling_follows_the_slow_tail():
    # a fast pole with most of the step and a slow one with 10% of it
    time = numpy.linspace(0, 2e-6, 20001)
    after = numpy.clip(time - 1e-6, 0, None)
    line = 1.0 + 0.9 * (1 - numpy.exp(-after / 30e-9)) + 0.1 * (1 - numpy.exp(-after / 150e-9))
    line = numpy.where(time > 1e-6, line, 1.0)
    # within 5 mV once 0.1 exp(-t/150 ns) is, about 450 ns, against ln(1 V / 5 mV)
    expected = 150e-9 * math.log(20) / math.log(200)
    assert modelruns.settling(time, line, [1e-6], 5e-3) == pytest.approx(expected, rel=0.02)


def test_settling_without_a_step_fails():
    time = numpy.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        modelruns.settling(time, numpy.full_like(time, 1.2), [1e-6], 6.7e-3)


def test_settling_too_slow_fails():
    time = numpy.linspace(0, 2e-6, 2001)
    line = numpy.where(time > 1e-6, 1.2 + 0.5 * (1 - numpy.exp(-numpy.clip(time - 1e-6, 0, None) / 400e-9)), 1.2)
    with pytest.raises(MeasureError):
        modelruns.settling(time, line, [1e-6], 6.7e-3)


# the read source

# the stand-in read source of tests/cases/modelruns_linear_source.spice on a tap of 1.2 V
LINEAR = {"vrs_rest": 0.3, "gate_rest": 0.72, "c_vrs": 100e-15, "c_gate": 50e-15, "r_zero": 200.0, "c_decap": 10e-12}


def linear_currents(vrs, gate):
    """The stand-in's currents into vrs and into the sink's gate."""
    into_vrs = 100e-6 * (0.3 - vrs) - 200e-6 * (gate - 0.72)
    into_gate = 50e-6 * (vrs - 0.3) - 100e-6 * (gate - 0.72)
    return into_vrs, into_gate


def linear_source(**changes):
    """The stand-in as the model's parameters, with its tables on the grids through its rest."""
    found = LINEAR | changes
    vrs, gate = modelruns.source_grids(VDD, found["vrs_rest"], found["gate_rest"])
    grid_vrs, grid_gate = numpy.meshgrid(vrs, gate, indexing="ij")
    into_vrs, into_gate = linear_currents(grid_vrs, grid_gate)
    return found | {"source_vrs": vrs, "source_gate": gate, "source_current": into_vrs.ravel().tolist(),
                    "gate_current": into_gate.ravel().tolist()}


def test_source_grids_through_the_rest_point():
    vrs, gate = modelruns.source_grids(VDD, 0.5, 0.72)
    # vrs from 0.1 V below rest to 0.4 V above it, and the gate inside the supply, each through its rest exactly
    assert len(vrs) == 21 and vrs[4] == 0.5 and vrs[0] == pytest.approx(0.4) and vrs[-1] == pytest.approx(0.9)
    assert numpy.diff(vrs) == pytest.approx(0.025)
    assert len(gate) == 36 and gate[14] == 0.72 and gate[0] == pytest.approx(0.02) and gate[-1] == pytest.approx(1.77)
    assert numpy.diff(gate) == pytest.approx(0.05)


def test_source_decks():
    rest = modelruns.source_rest_deck(VDD).splitlines()
    assert "Xladder vss vss vss vss vss vref vread vdd vss saurel_ladder" in rest
    assert "Xread vread vrs vdd vss saurel_readsource" in rest
    assert "let gate_rest = v(xread.x)" in rest and "print vrs_rest gate_rest tap_rest" in rest

    # the tables hold the tap on an ideal source and force both nodes, the gate swept inside vrs
    table = modelruns.source_table_deck(VDD, *modelruns.source_grids(VDD, 0.5, 0.72), 1.37).splitlines()
    assert "vtap vread 0 1.37" in table and not any(line.startswith("Xladder") for line in table)
    assert "vforce vrs 0 0.4" in table and "vgate xread.x 0 0.02" in table
    assert "dc vgate 0.02 1.795 0.05 vforce 0.4 0.9125 0.025" in table
    assert "wrdata source_table.txt v(vrs) v(xread.x) i(vforce) i(vgate)" in table

    pulses = modelruns.source_step_deck(VDD, 210e-15).splitlines()
    assert "Cload vrs vss 210f" in pulses and ".save v(vrs) v(xread.x) v(xread.decap)" in pulses
    current = next(line for line in pulses if line.startswith("iread vss vrs pwl("))
    assert "17n 0 17.2n 8e-05 18.2n 8e-05 18.7n 0 " in current and current.endswith(" 54.7n 0)")


def test_source_pulses_of_known_edges():
    points = modelruns.source_pulses()
    assert points[0] == (0.0, 0.0) and len(points) == 1 + 4 * len(modelruns.SOURCE_PULSES)
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    # the fifth pulse rises over 0.2 ns to 480 uA, holds 1 ns and falls over 0.5 ns
    assert numpy.array(points[-4:]) == pytest.approx(
        numpy.array([(53e-9, 0.0), (53.2e-9, 480e-6), (54.2e-9, 480e-6), (54.7e-9, 0.0)]), rel=1e-9, abs=1e-18)


def table_file(path, vrs, gate, currents=linear_currents):
    """A table run's output as wrdata writes it: each vector after the swept gate."""
    rows = []
    for level in vrs:
        for control in gate:
            rows.append([control, level, control, control, control, *currents(level, control)[:1], control,
                         *currents(level, control)[1:]])
    numpy.savetxt(path, rows)
    return path


def test_source_tables_vrs_major(tmp_path):
    vrs, gate = [0.2, 0.3, 0.4], [0.5, 0.72]
    into_vrs, into_gate = modelruns.source_tables(table_file(tmp_path / "table.txt", vrs, gate), vrs, gate)
    assert into_vrs == pytest.approx([linear_currents(level, control)[0] for level in vrs for control in gate])
    assert into_gate == pytest.approx([linear_currents(level, control)[1] for level in vrs for control in gate])
    assert into_vrs[2] == pytest.approx(44e-6) and into_gate[5] == pytest.approx(5e-6)


def test_source_tables_off_their_grids_fail(tmp_path):
    vrs, gate = [0.2, 0.3, 0.4], [0.5, 0.72]
    path = table_file(tmp_path / "table.txt", vrs, gate)
    with pytest.raises(MeasureError, match="holds 6 points of 8 values, not 8 of 8"):
        modelruns.source_tables(path, vrs + [0.5], gate)
    with pytest.raises(MeasureError, match="does not follow the grids"):
        modelruns.source_tables(path, vrs, [0.5, 0.7])
    with pytest.raises(MeasureError, match="does not follow the grids"):
        modelruns.source_tables(table_file(tmp_path / "swapped.txt", gate, vrs[:2]), vrs[:2], gate)
    path = table_file(tmp_path / "lost.txt", vrs, gate, lambda level, control: (math.nan, 0.0))
    with pytest.raises(MeasureError, match="not finite"):
        modelruns.source_tables(path, vrs, gate)


def test_table_at_a_bilinear_table():
    found = {"source_vrs": [0.0, 0.5, 1.0], "source_gate": [0.0, 1.0, 2.0]}
    value = lambda vrs, gate: 1 + 2 * vrs + 3 * gate + 4 * vrs * gate
    grid_vrs, grid_gate = numpy.meshgrid(found["source_vrs"], found["source_gate"], indexing="ij")
    found["source_current"] = value(grid_vrs, grid_gate).ravel().tolist()
    # exact inside each square, and held at the grids' ends
    inside = modelruns.table_at(found, "source_current", numpy.array([0.3, 0.75, 1.0]), numpy.array([1.7, 0.2, 2.0]))
    assert inside == pytest.approx([value(0.3, 1.7), value(0.75, 0.2), value(1.0, 2.0)], rel=1e-12)
    outside = modelruns.table_at(found, "source_current", numpy.array([-1.0, 2.0]), numpy.array([5.0, -1.0]))
    assert outside == pytest.approx([value(0.0, 2.0), value(1.0, 0.0)], rel=1e-12)


def test_model_source_interpolates_as_the_fit_does():
    found = linear_source()
    source = modelruns.Source(found)
    points = [(0.3, 0.72), (0.41, 0.93), (0.19, 1.9), (0.75, 0.01), (0.05, 0.5)]
    for vrs, gate in points:
        source.vrs, source.gate = vrs, gate
        into_vrs, into_gate = source.currents()
        assert into_vrs == pytest.approx(float(modelruns.table_at(found, "source_current", vrs, gate)), rel=1e-12)
        assert into_gate == pytest.approx(float(modelruns.table_at(found, "gate_current", vrs, gate)), rel=1e-12)
    # inside the grids, the stand-in's own currents
    source.vrs, source.gate = 0.41, 0.93
    assert source.currents() == pytest.approx(list(linear_currents(0.41, 0.93)), rel=1e-9)


def test_model_source_starts_at_rest_and_stays_there():
    source = modelruns.Source(linear_source())
    assert (source.vrs, source.gate, source.decap) == (0.3, 0.72, 0.3)
    for _ in range(50):
        source.advance(0.0, modelruns.MODEL_STEP)
    assert (source.vrs, source.gate, source.decap) == pytest.approx((0.3, 0.72, 0.3), abs=1e-12)


def test_model_source_shares_its_charge_with_the_decoupling():
    # no device current: the 480 fC of a 1 ns pulse stays on vrs and the decoupling, and settles across both
    found = still_source() | {"c_vrs": 1e-12, "r_zero": 1e3, "c_decap": 3e-12}
    source = modelruns.Source(found)
    for _ in range(50):
        source.advance(480e-6, modelruns.MODEL_STEP)
    charge = 1e-12 * (source.vrs - 0.5) + 3e-12 * (source.decap - 0.5)
    assert charge == pytest.approx(480e-15, rel=1e-9)
    assert source.vrs > source.decap > 0.5
    for _ in range(5000):
        source.advance(0.0, modelruns.MODEL_STEP)
    assert (source.vrs, source.decap) == pytest.approx((0.62, 0.62), abs=1e-9)
    assert source.gate == 0.7


def test_model_source_pulls_vrs_back_in_quarter_steps():
    # 100 uS back to rest on vrs alone: each of the four steps to a model step takes 5e-4 of the distance, and the
    # gate takes 20 uS of vrs's rise
    found = still_source() | {"c_vrs": 1e-12, "r_zero": 1e30, "source_vrs": [0.4, 0.9],
                              "source_current": [[10e-6, 10e-6], [-40e-6, -40e-6]],
                              "gate_current": [[-2e-6, -2e-6], [8e-6, 8e-6]]}
    source = modelruns.Source(found)
    source.vrs = 0.6
    for _ in range(50):
        source.advance(0.0, modelruns.MODEL_STEP)
    share = 100e-6 * modelruns.MODEL_STEP / modelruns.SOURCE_STEPS / 1e-12
    steps = 50 * modelruns.SOURCE_STEPS
    assert source.vrs == pytest.approx(0.5 + 0.1 * (1 - share) ** steps, rel=1e-9)
    rise = 0.1 * (1 - (1 - share) ** steps) / share * 20e-6 * modelruns.MODEL_STEP / modelruns.SOURCE_STEPS
    assert source.gate == pytest.approx(0.7 + rise, rel=1e-9)


def linear_run(found, time, current):
    """The stand-in's three nodes under `current` into vrs, by fourth-order Runge-Kutta on `time`."""
    def slope(state, flowing):
        vrs, gate, decap = state
        into_vrs, into_gate = linear_currents(vrs, gate)
        through = (vrs - decap) / found["r_zero"]
        return numpy.array([(flowing + into_vrs - through) / found["c_vrs"], into_gate / found["c_gate"],
                            through / found["c_decap"]])

    states = [numpy.array([found["vrs_rest"], found["gate_rest"], found["vrs_rest"]])]
    for index in range(len(time) - 1):
        step, state = time[index + 1] - time[index], states[-1]
        middle = (current[index] + current[index + 1]) / 2
        first = slope(state, current[index])
        second = slope(state + step / 2 * first, middle)
        third = slope(state + step / 2 * second, middle)
        fourth = slope(state + step * third, current[index + 1])
        states.append(state + step / 6 * (first + 2 * second + 2 * third + fourth))
    return numpy.array(states).T


@pytest.fixture(scope="module")
def pulsed():
    """The stand-in with 300 fF on vrs under two pulses of the pulse run's shape, at 1 ps."""
    found = linear_source(c_vrs=300e-15)
    time = numpy.arange(0, 16e-9, 1e-12)
    points = [(0.0, 0.0), (2e-9, 0.0), (2.2e-9, 100e-6), (3.2e-9, 100e-6), (3.7e-9, 0.0), (9e-9, 0.0),
              (9.2e-9, 400e-6), (10.2e-9, 400e-6), (10.7e-9, 0.0)]
    current = numpy.interp(time, *zip(*points))
    return found, time, linear_run(found, time, current), current


def test_source_fit_of_a_linear_source(pulsed):
    found, time, nodes, current = pulsed
    fitted = modelruns.source_fit(found, time, *nodes, current)
    assert fitted == {"c_vrs": pytest.approx(300e-15, rel=1e-3), "c_gate": pytest.approx(50e-15, rel=1e-3),
                      "r_zero": pytest.approx(200, rel=1e-3), "c_decap": pytest.approx(10e-12, rel=1e-3)}


def test_source_fit_of_a_still_node_fails(pulsed):
    found, time, (vrs, gate, decap), current = pulsed
    with pytest.raises(MeasureError, match="does not move"):
        modelruns.source_fit(found, time, vrs, numpy.full_like(gate, 0.72), decap, current)


def test_source_fit_against_the_current_fails(pulsed):
    # the pulses drawn out of vrs rather than into it leave no positive capacitance of vrs
    found, time, nodes, current = pulsed
    with pytest.raises(MeasureError, match="not positive"):
        modelruns.source_fit(found, time, *nodes, -current)


def test_source_error_counts_the_pulses_alone():
    # a source that never moves against a run 1 mV above its rest, which strays by 0.1 V between the first pulse's
    # window, 2 ns past its fall, and the second pulse
    found = still_source(rest=0.3)
    time = numpy.arange(0, modelruns.SOURCE_STOP + 1e-12, 1e-12)
    vrs = numpy.where((time > 9.5e-9) & (time < 16.5e-9), 0.401, 0.301)
    assert modelruns.source_error(found, time, vrs) == pytest.approx(1e-3, abs=1e-9)
    vrs = numpy.where((time > 7.5e-9) & (time < 16.5e-9), 0.401, 0.301)
    assert modelruns.source_error(found, time, vrs) == pytest.approx(0.101, abs=1e-9)


@pytest.fixture(scope="module")
def source_run(tmp_path_factory):
    """The read source's runs on the linear stand-in, through ngspice."""
    folder = tmp_path_factory.mktemp("source")
    (folder / "header.spice").write_text(f".param vdd={VDD}\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("SIGNOFF_NETLIST", raising=False)
        patch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
        patch.setattr(modelruns, "SOURCES", ("tests/cases/modelruns_linear_source.spice",))
        found, miss, _ = modelruns.run_source(folder / "run", VDD)
    return found, miss, raw.read(folder / "run" / "source.raw")


def test_run_source_of_a_linear_source(source_run):
    found, miss, data = source_run
    assert (found["vrs_rest"], found["gate_rest"]) == (pytest.approx(0.3, abs=1e-6), pytest.approx(0.72, abs=1e-6))
    assert (found["source_vrs"], found["source_gate"]) == modelruns.source_grids(VDD, found["vrs_rest"],
                                                                                  found["gate_rest"])
    # the tables are the stand-in's currents, vrs-major
    grid_vrs, grid_gate = numpy.meshgrid(found["source_vrs"], found["source_gate"], indexing="ij")
    into_vrs, into_gate = linear_currents(grid_vrs, grid_gate)
    assert found["source_current"] == pytest.approx(into_vrs.ravel(), rel=1e-6, abs=1e-12)
    assert found["gate_current"] == pytest.approx(into_gate.ravel(), rel=1e-6, abs=1e-12)
    # vrs carries the macro's load as well as its own 100 fF
    assert found["c_vrs"] == pytest.approx(100e-15 + sum(modelruns.vrs_load()), rel=1e-2)
    assert (found["c_gate"], found["r_zero"], found["c_decap"]) == (
        pytest.approx(50e-15, rel=1e-2), pytest.approx(200, rel=1e-2), pytest.approx(10e-12, rel=1e-2))
    # the fitted source misses the run by what the model's 20 ps steps of the exact one miss it
    exact = found | {"c_vrs": 100e-15 + sum(modelruns.vrs_load()), "c_gate": 50e-15, "r_zero": 200.0,
                     "c_decap": 10e-12}
    assert miss < 5e-3
    assert miss == pytest.approx(modelruns.source_error(exact, data["time"], data["v(vrs)"]), abs=0.2e-3)
    assert modelruns.source_error(exact | {"c_decap": 20e-12}, data["time"], data["v(vrs)"]) > 20e-3


# read current table

STAND_IN_CELL = ("tests/cases/modelruns_linear_cell.spice",)
STAND_INS = {"cells": STAND_IN_CELL, "sources": ("tests/cases/modelruns_read_source.spice",)}
# the stand-in read source holds vrs at a quarter of tap 17, which sits at two thirds of the supply
VRS = VDD * 2 / 3 / 4
# the read deck's levels of vrs about that rest
LEVELS = [VRS + offset for offset in modelruns.READ_VRS]
# the wordline lifts each floating storage node by a fifth of the supply
BOOST = VDD / 5


def stand_in_run(folder, name, body):
    (folder / f"{name}.sp").write_text(f"* {name}\n.param vdd={VDD}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return raw.read(folder / f"{name}.raw")


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """The read sweep on a stand-in cell whose currents are known, at every level of vrs."""
    folder = tmp_path_factory.mktemp("read")
    sn_grid, rbl_grid = modelruns.grid(0.4), modelruns.grid(0.3)
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("SIGNOFF_NETLIST", raising=False)
        body = modelruns.read_deck(VDD, sn_grid, rbl_grid, LEVELS, cells=STAND_IN_CELL)
    return stand_in_run(folder, "read", body), sn_grid, rbl_grid


def test_read_table_of_a_known_cell(sweep):
    data, sn_grid, rbl_grid = sweep
    current, leak = modelruns.read_table(data, sn_grid, rbl_grid, LEVELS)
    # each group's storage devices have their sources on its own level of vrs
    expected = [[[1e-6 * (sn + BOOST - vrs) * VDD + 1e-9 * rbl for rbl in rbl_grid] for sn in sn_grid]
                for vrs in LEVELS]
    assert numpy.shape(current) == (len(LEVELS), len(sn_grid), len(rbl_grid)) == (7, 9, 7)
    assert numpy.array(current) == pytest.approx(numpy.array(expected), rel=1e-4, abs=1e-15)
    assert leak == pytest.approx([15e-9 * rbl for rbl in rbl_grid], rel=1e-4, abs=1e-15)


def test_read_table_short_sweep_fails(sweep):
    data, sn_grid, rbl_grid = sweep
    cut = {name: values[:-1] for name, values in data.items()}
    with pytest.raises(MeasureError):
        modelruns.read_table(cut, sn_grid, rbl_grid, LEVELS)


def test_read_table_swapped_grids_fail(sweep):
    data, sn_grid, rbl_grid = sweep
    with pytest.raises(MeasureError):
        modelruns.read_table(data, rbl_grid, sn_grid, LEVELS)


@pytest.mark.parametrize("cut", ["sn", "vrs"])
def test_read_table_grid_short_of_the_run_fails(sweep, cut):
    data, sn_grid, rbl_grid = sweep
    grids = {"sn": sn_grid, "vrs": LEVELS}
    grids[cut] = grids[cut][:-1]
    with pytest.raises(MeasureError, match="more levels than the grids"):
        modelruns.read_table(data, grids["sn"], rbl_grid, grids["vrs"])


def test_read_table_missing_current_fails(sweep):
    data, sn_grid, rbl_grid = sweep
    with pytest.raises(MeasureError):
        modelruns.read_table({name: values for name, values in data.items() if name != "i(vleak)"}, sn_grid, rbl_grid,
                             LEVELS)
    with pytest.raises(MeasureError, match=r"no i\(vsel7_0\)"):
        modelruns.read_table(data, sn_grid, rbl_grid, LEVELS + [VRS + 0.3])


def static_run(table, rbl_grid):
    """A read run whose bitline steps down `rbl_grid` as the read deck's does, each cell drawing its value of
    `table` ([vrs][sn][rbl]) through the step at that level, and no leakage."""
    stop = modelruns.READ_START + len(rbl_grid) * modelruns.READ_STEP
    time = numpy.arange(0, stop + 1e-12, 10e-12)
    step = numpy.clip(((time - modelruns.READ_START) // modelruns.READ_STEP).astype(int), 0, len(rbl_grid) - 1)
    spot = len(rbl_grid) - 1 - step
    data = {"time": time, "v(rbl)": numpy.asarray(rbl_grid)[spot], "i(vleak)": numpy.zeros_like(time)}
    for level, rows in enumerate(table):
        for index, row in enumerate(rows):
            data[f"i(vsel{level}_{index})"] = numpy.asarray(row)[spot]
    return data


def test_read_table_follows_the_discharge_lines():
    sn_grid, vrs_grid, rbl_grid = [1.0, 2.0], [0.3, 0.4], [0.0, 0.5, 1.0, 1.5, 1.8, 1.9]
    rise = numpy.array(rbl_grid) + 1
    # the first level's cell draws 20 uA at 0.3 V of vrs and 10 uA at 0.4 V, both growing with RBL, and the
    # second's next to nothing
    table = [[20e-6 * rise, [1e-10] * 6], [10e-6 * rise, [3e-10] * 6]]
    freed = free_run(vrs=lambda line: numpy.full_like(line, 0.35))
    current, _ = modelruns.read_table(static_run(table, rbl_grid), sn_grid, rbl_grid, vrs_grid, freed)
    current = numpy.array(current)

    # the first line draws 5, 10 and 15 uA at 0.5, 1 and 1.5 V, and 15 uA above, with vrs at 0.35 V, where the
    # static current is 15 uA times the rise with RBL: the table keeps its shape in vrs, 4/3 and 2/3 of what the
    # line draws. The line stops at 0.3 V, so 0 V keeps the static sweep
    drawn = numpy.array([5e-6, 10e-6, 15e-6, 15e-6, 15e-6])
    assert current[:, 0, 0] == pytest.approx([20e-6, 10e-6], rel=1e-9)
    assert current[0, 0, 1:] == pytest.approx(4 / 3 * drawn, rel=1e-6)
    assert current[1, 0, 1:] == pytest.approx(2 / 3 * drawn, rel=1e-6)
    # the second line draws its 10 uA a volt down to 0 V, and the static 0.2 nA there is shifted, not scaled
    drawn = numpy.array([0.0, 5e-6, 10e-6, 15e-6, 15e-6, 15e-6])
    assert current[0, 1] == pytest.approx(drawn - 1e-10, abs=1e-15)
    assert current[1, 1] == pytest.approx(drawn + 1e-10, abs=1e-15)


def test_run_read_of_a_known_cell(tmp_path, monkeypatch):
    # at 0.6 V, for a short sweep: a fifth of the supply lifts each storage node by 0.12 V
    (tmp_path / "header.spice").write_text(".param vdd=0.6\n")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(modelruns, "read_deck", functools.partial(modelruns.read_deck, cells=STAND_IN_CELL))
    grid_vrs = [0.1 + offset for offset in modelruns.READ_VRS]
    found, freed, _ = modelruns.run_read(tmp_path / "read", 0.6, grid_vrs)
    assert freed is None
    assert found["read_vrs"] == grid_vrs and found["read_sn"] == modelruns.grid(0.9)
    assert found["read_rbl"] == modelruns.grid(0.7)
    expected = [[[1e-6 * (sn + 0.12 - vrs) * 0.6 + 1e-9 * rbl for rbl in found["read_rbl"]] for sn in found["read_sn"]]
                for vrs in grid_vrs]
    assert numpy.array(found["read_current"]) == pytest.approx(numpy.array(expected), rel=1e-4, abs=1e-15)
    assert found["leak_current"] == pytest.approx([15e-9 * rbl for rbl in found["read_rbl"]], rel=1e-4, abs=1e-15)


# wiring of the drawn cell

DRAWN = """* a drawn column of two cells
.subckt saurel_column wbl rwl0 rwl1 wwlb0 wwlb1 preb pre vref sae q vdd vss
X0 xc0_mid sn0 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8
Cw0 rwl0 sn0 4e-16
Cw1 rwl1 sn1 2e-16
Cw2 sn0 vss 1.0e-15
Cw3 sn1 vss 3.0e-15
Cw4 sn0 sn1 1e-16
Cw5 refl xc1_mid 0.4f
Cw6 rbl
+ xc0_mid 2e-16
Cw7 rbl refl 1.5e-16
Cw8 rwl0 rbl 1.2e-16
Cw9 rbl rwl1 0.8e-16
.ends saurel_column
"""


def test_cell_wiring_of_a_known_column():
    wiring = modelruns.cell_wiring(DRAWN, rows=2)
    # each cell's own wordline, the other cell's storage node and the reference line count as still nets
    assert wiring[("sn", "rwl")] == pytest.approx(3e-16, rel=1e-9)
    assert wiring[("sn", "vss")] == pytest.approx((1e-15 + 3e-15 + 2 * 1e-16) / 2, rel=1e-9)
    assert wiring[("mid", "rbl")] == pytest.approx(1e-16, rel=1e-9)
    assert wiring[("mid", "vss")] == pytest.approx(0.2e-15, rel=1e-9)
    # RBL's coupling to each cell's own wordline, whichever way round it is written
    assert wiring[("rwl", "rbl")] == pytest.approx(1e-16, rel=1e-9)
    assert set(wiring) == {("sn", "rwl"), ("sn", "vss"), ("mid", "rbl"), ("mid", "vss"), ("rwl", "rbl")}


def test_cell_wiring_of_the_schematic_is_empty():
    assert modelruns.cell_wiring((Path(__file__).parent.parent / "cells" / "saurel_column.spice").read_text()) == {}


def test_cell_wiring_without_the_column_fails():
    with pytest.raises(MeasureError):
        modelruns.cell_wiring(DRAWN.replace("saurel_column", "saurel_row"), rows=2)


def test_cell_wiring_garbled_value_fails():
    with pytest.raises(MeasureError):
        modelruns.cell_wiring(DRAWN.replace("4e-16", "4e-16x"), rows=2)


def test_read_deck_wires_each_cell():
    wiring = {("sn", "rwl"): 3e-16, ("mid", "rbl"): 1e-16, ("mid", "vrs"): 2e-16}
    text = modelruns.read_deck(VDD, [0.0, 0.9], [0.0, 1.8], LEVELS, wiring=wiring)
    assert "Cwire2_1_sn_rwl sn2_1 rwl 0.3f" in text and "Cwire0_0_mid_rbl xsel0_0.mid rbl 0.1f" in text
    assert "Cwire3_0_mid_vrs xsel3_0.mid vrs3 0.2f" in text
    text = modelruns.discharge_deck(VDD, [0.0, 0.9], 45e-15, 1.83, 5 * NS, wiring=wiring)
    assert "Cwirefree1_mid_rbl xfree1.mid free1 0.1f" in text and "Cwirefree1_mid_vrs xfree1.mid vrs1 0.2f" in text
    assert "Cwireoff1_mid_vrs xoff1.mid off1 0.2f" in text
    assert "Cfree1 free1 vss 45f" in text and ".ic v(sn1)=0.9 v(free1)=1.83" in text


def test_discharge_deck_loads_each_read_source_as_the_macro():
    text = modelruns.discharge_deck(VDD, [0.0, 0.9], 45e-15, 1.83, 5 * NS, load=(13e-15, 197e-15)).splitlines()
    # each line's read source carries 15 more selected cells and the 240 unselected ones of the macro, with its own
    # column's vrs wiring ahead of the copies and the other columns' behind them
    assert "fsource1 vss source1 vsource1 15" in text and "foff1 vss source1 voff1 239" in text
    assert "Xsource1 vreadcopy source1 vdd vss saurel_readsource" in text and ".ic v(snoff1)=1.8" in text
    assert "Cown1 vrs1 vss 13f" in text and "Cload1 source1 vss 197f" in text


def test_discharge_deck_holds_each_line_until_the_wordline_is_half_up():
    text = modelruns.discharge_deck(VDD, [0.0, 0.9], 45e-15, 1.83, 5 * NS).splitlines()
    assert "vhold hold 0 pwl(0 1 0.98n 1 1n 0)" in text
    assert "Bhold1 free1 vss i=0.01*v(hold)*(v(free1)-1.83)" in text


def test_discharge_deck_pulses_the_fresh_levels():
    shape = [(-0.2 * NS, 0.0), (0.0, 0.5), (0.2 * NS, 1.0), (1.0 * NS, 1.0), (1.2 * NS, 0.0)]
    wiring = {("sn", "rwl"): 1.2e-16, ("rwl", "rbl"): 1e-16}
    text = modelruns.discharge_deck(VDD, [0.0, 0.9], 45e-15, 1.83, 5 * NS, wiring=wiring, wordline=shape,
                                    pulsed={"one": 2.1, "zero": 1.1}).splitlines()
    # the table's lines under the rise alone, the fresh levels' under the whole pulse, wiring included
    assert "vrwl rwl 0 pwl(0 0 0.8n {0*vdd} 1n {0.5*vdd} 1.2n {1*vdd})" in text
    assert "vpulse pulse 0 pwl(0 0 0.8n {0*vdd} 1n {0.5*vdd} 1.2n {1*vdd} 2n {1*vdd} 2.2n {0*vdd})" in text
    assert "Xfree1 wbl wwlb cell1 rwl sn1 vrs1 vdd vss saurel_bitcell" in text
    assert "Xfreeone wbl wwlb cellone pulse snone vrsone vdd vss saurel_bitcell" in text
    assert ".ic v(snzero)=1.1 v(freezero)=1.83" in text
    assert "Cwirefreeone_sn_rwl snone pulse 0.12f" in text and "Cwirefreeone_rwl_rbl pulse freeone 0.1f" in text
    assert any(line.startswith(".save ") and "v(freeone) i(vfreeone) v(vrsone) v(freezero)" in line for line in text)


def test_discharge_deck_saves_each_lines_vrs():
    text = modelruns.discharge_deck(VDD, [0.0, 0.9], 45e-15, 1.83, 5 * NS).splitlines()
    save = next(line for line in text if line.startswith(".save ")).split()[1:]
    assert save == ["v(free0)", "i(vfree0)", "v(vrs0)", "v(free1)", "i(vfree1)", "v(vrs1)"]


def test_vrs_load_of_the_load_file(tmp_path):
    own, others = modelruns.vrs_load()
    assert others == pytest.approx(197e-15, rel=1e-3) and own == pytest.approx(197e-15 / 15, rel=1e-3)
    path = tmp_path / "loads.spice"
    path.write_text("Crwl0 rwl0 vss 32f\n")
    with pytest.raises(MeasureError, match="0 capacitors on vrs"):
        modelruns.vrs_load(path)


def test_read_deck_steps_vrs_for_each_group_of_cells():
    text = modelruns.read_deck(VDD, [0.0, 0.9], [0.0, 1.8], LEVELS).splitlines()
    # a group of selected cells on an ideal source at each level of vrs, each cell with its own ammeter
    for step, level in enumerate(LEVELS):
        assert f"vsource{step} vrs{step} 0 {level:.9g}" in text
        for index, storage in enumerate([0.0, 0.9]):
            name = f"{step}_{index}"
            assert f"vsel{name} rbl rbl{name} 0" in text and f".ic v(sn{name})={storage:g}" in text
            assert f"Xsel{name} wbl wwlb rbl{name} rwl sn{name} vrs{step} vdd vss saurel_bitcell" in text
    assert not any(line.startswith("Xsel7_") for line in text)
    # the unselected cells and the probe line sit at rest, the second level, and the read source is left out
    assert f"vrs vrs 0 {VRS:.9g}" in text
    assert "Xoff15 wbl wwlb rbl_leak vss held vrs vdd vss saurel_bitcell" in text
    assert not any("saurel_readsource" in line or "saurel_ladder" in line for line in text)
    save = next(line for line in text if line.startswith(".save ")).split()
    assert save[1:4] == ["v(rbl)", "i(vleak)", "v(probe)"] and "i(vsel6_1)" in save and len(save) == 4 + 2 * len(LEVELS)


def test_read_deck_probes_one_cells_share():
    text = modelruns.read_deck(VDD, [0.0, 0.9], [0.0, 1.8], LEVELS, wiring={("mid", "rbl"): 1e-16}).splitlines()
    assert "Xprobe wbl wwlb probe vss snprobe vrs vdd vss saurel_bitcell" in text
    assert "Cprobe probe vss 25f" in text and "Cwireprobe_mid_rbl xprobe.mid probe 0.1f" in text


def test_cell_share_of_a_known_probe():
    time = numpy.linspace(0, 20 * NS, 20001)
    line = VDD - 3e-6 * numpy.clip(time - 1 * NS, 0, 12 * NS) / (modelruns.PROBE_CAP + 0.6e-15)
    share = modelruns.cell_share({"time": time, "v(probe)": line}, 1.71, 1.2)
    assert share == pytest.approx(0.6e-15, rel=1e-3)
    with pytest.raises(MeasureError, match="no probe line"):
        modelruns.cell_share({"time": time}, 1.71, 1.2)


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    """The discharge run on the stand-in cell and read source."""
    folder = tmp_path_factory.mktemp("discharge")
    sn_grid = [1.0, 1.5]
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("SIGNOFF_NETLIST", raising=False)
        body = modelruns.discharge_deck(VDD, sn_grid, 5e-15, 1.8, 4 * NS, **STAND_INS)
    return stand_in_run(folder, "discharge", body), sn_grid


def test_discharge_lines_of_a_known_cell(lines):
    data, sn_grid = lines
    grid = [round(0.1 * index, 6) for index in range(19)]
    for index, sn in enumerate(sn_grid):
        found = modelruns.discharge(data, index, grid)
        # the line has left 1.7 V behind by the time the wordline is up, and the stand-in holds vrs still
        passed = [(level, pair) for level, pair in zip(grid, found) if level <= 1.6 and pair is not None]
        assert len(passed) >= 3
        for level, (current, vrs) in passed:
            assert current == pytest.approx(1e-6 * (sn + BOOST - VRS) * VDD + 1e-9 * level, rel=1e-3), (sn, level)
            assert vrs == pytest.approx(VRS, abs=1e-6)


# a read that discharges its own line

def free_run(levels=2, stop=20 * NS, vrs=lambda line: 0.5 + 0.1 * (VDD - line)):
    """Lines that fall from the supply at 0.2 V/ns from 2 ns on, a current of 10 uA a volt of line, and vrs
    as `vrs` of the line, by default rising 0.1 V a volt that the line falls."""
    time = numpy.arange(0, stop, 10e-12)
    data = {"time": time}
    for index in range(levels):
        line = VDD - 0.2e9 * numpy.clip(time - 2 * NS, 0, None) * (index + 1)
        data[f"v(free{index})"] = numpy.maximum(line, 0.3 * (1 - index))
        data[f"i(vfree{index})"] = 10e-6 * data[f"v(free{index})"]
        data[f"v(vrs{index})"] = vrs(data[f"v(free{index})"])
    return data


def test_discharge_at_the_levels_it_passes():
    grid = [0.0, 0.5, 1.0, 1.5, 1.8, 1.9]
    found = modelruns.discharge(free_run(), 0, grid)
    # the line stops at 0.3 V, so it gives nothing at 0 V, and the levels from its peak at the supply up take the
    # current and vrs at the highest level that it passes
    assert found[0] is None
    assert [current for current, _ in found[1:]] == pytest.approx([5e-6, 10e-6, 15e-6, 15e-6, 15e-6], abs=1e-12)
    assert [vrs for _, vrs in found[1:]] == pytest.approx([0.63, 0.58, 0.53, 0.53, 0.53], abs=1e-9)
    # twice as fast and down to 0 V, the same current and vrs at each level
    found = modelruns.discharge(free_run(), 1, grid)
    assert [current for current, _ in found[:4]] == pytest.approx([0.0, 5e-6, 10e-6, 15e-6], abs=1e-12)
    assert [vrs for _, vrs in found[:4]] == pytest.approx([0.68, 0.63, 0.58, 0.53], abs=1e-9)


def test_discharge_of_a_line_that_never_falls():
    data = free_run(stop=2 * NS)
    assert modelruns.discharge(data, 0, [0.0, 1.0, 1.9]) == [None, None, None]


@pytest.mark.parametrize("name", ["i(vfree0)", "v(vrs0)"])
def test_discharge_not_finite_fails(name):
    data = free_run()
    data[name] = data[name] * numpy.nan
    with pytest.raises(MeasureError, match="not finite"):
        modelruns.discharge(data, 0, [0.0, 1.0])


def test_discharge_without_vrs_fails():
    data = free_run()
    del data["v(vrs0)"]
    with pytest.raises(MeasureError, match="holds no vrs"):
        modelruns.discharge(data, 0, [0.0, 1.0])


# column decks

# the nets that every column and write driver share
CLOCKS = ["ck", "ckb", "wen", "wenb"]
SHARED = [f"rwl{row}" for row in range(16)] + [f"wwlb{row}" for row in range(16)] + ["preb", "pre", "vref", "sae"]


def test_column_deck_loads_and_sources():
    cycles = modelruns.edge_cycles()
    text = modelruns.column_deck(cycles, 100 * NS, ["v(clk)"])
    lines = text.split("\n")
    # the fifteen absent columns draw on every shared net as column 0 does, and only the top's wire is lumped
    for net in CLOCKS + SHARED:
        assert f"vcopy_{net} {net} {net}copy 0" in lines and f"fcopy_{net} {net} vss vcopy_{net} 15" in lines
    assert [line for line in lines if line.startswith("C") and not line.startswith("Cload")] == [
        "Cwire_ck ck vss 10f", "Cwire_ckb ckb vss 10f", "Cwire_wen wen vss 10f"]
    assert f"Xcol0 wbl0 {' '.join(net + 'copy' for net in SHARED)} q0 vrscopy vdd vss saurel_column" in lines
    assert "Xwrite0 d0 ckcopy ckbcopy wencopy wenbcopy wbl0 vdd vss saurel_wbldrv" in lines
    # the drivers sit on the shared nets themselves
    rows = next(line for line in lines if line.startswith("Xrows ")).split()
    assert "rwl0" in rows and "wwlb15" in rows and not any(word.endswith("copy") for word in rows)
    inputs = [line.split() for line in text.split("\n") if line.startswith(("vs_", "rs_"))]
    sources = {words[0][3:]: words[1] for words in inputs if words[0].startswith("vs_")}
    resistors = {words[0][3:]: (words[1], words[2], words[3]) for words in inputs if words[0].startswith("rs_")}
    assert set(sources) == set(resistors)
    for name, node in sources.items():
        assert resistors[name] == (node, name, "300")
    # the read source on the ladder's tap, with the absent columns drawing on it as column 0 does
    assert "Xladder trim0 trim1 trim2 trim3 trim4 vref vread vdd vss saurel_ladder" in lines
    assert "Xread vread vrs vdd vss saurel_readsource" in lines
    assert "vsource0 vrscopy vrs 0" in lines and "fabsent vss vrs vsource0 15" in lines
    assert any(line.startswith("Xcol0 ") and line.endswith(" q0 vrscopy vdd vss saurel_column") for line in lines)


def test_mixed_decks_copy_their_columns():
    # the single one: column 1's zero stands for the other fourteen; the checkerboard: both columns, seven times
    for group, copied, count in (("single", ["Xcol1"], 14), ("checker", ["Xcol0", "Xcol1"], 7)):
        word, copies = modelruns.MIXED[group]
        lines = modelruns.column_deck(modelruns.mixed_cycles(word, group), 100 * NS, ["v(clk)"], columns=2,
                                      copies=copies).split("\n")
        assert f"fabsent vss vrs vsource0 {count}" in lines
        assert all(f"fcopy_{net} {net} vss vcopy_{net} {count}" in lines for net in CLOCKS + SHARED)
        for column in (0, 1):
            name = lambda net: net + "copy" if f"Xcol{column}" in copied else net
            line = next(line for line in lines if line.startswith(f"Xcol{column} "))
            assert line.split()[2:-5] == [name(net) for net in SHARED] and line.split()[-4] == name("vrs")
            line = next(line for line in lines if line.startswith(f"Xwrite{column} "))
            assert line.split()[2:6] == [name(net) for net in CLOCKS]


def test_copies_must_stand_for_the_absent_columns():
    with pytest.raises(ValueError):
        modelruns.column_deck(modelruns.edge_cycles(), 100 * NS, ["v(clk)"], columns=2, copies=((0, 1), 8))
    with pytest.raises(ValueError):
        modelruns.column_deck(modelruns.edge_cycles(), 100 * NS, ["v(clk)"], columns=2, copies=((2,), 14))


def test_column_loads_are_the_decks():
    found = modelruns.column_loads()
    assert len(found) == 2 * modelruns.ROWS + 9
    assert ("Cvrs", "vrs", "vss", pytest.approx(197e-15)) in found
    for deck in ("access", "coupling", "wbl_toggle"):
        assert ".include column_loads.spice" in (modelruns.LOADS.parent / f"{deck}.sp").read_text().splitlines()


def test_top_wire_of_the_load_file(tmp_path):
    assert modelruns.top_wire() == ["Cwire_ck ck vss 10f", "Cwire_ckb ckb vss 10f", "Cwire_wen wen vss 10f"]
    # Cck less Cwenb, whatever the other nets carry
    path = tmp_path / "loads.spice"
    path.write_text("Cck ck vss 30f\nCwenb wenb vss 12f\nCvrs vrs vss 197f\n")
    assert modelruns.top_wire(path) == ["Cwire_ck ck vss 18f", "Cwire_ckb ckb vss 18f", "Cwire_wen wen vss 18f"]


def test_column_loads_need_capacitors(tmp_path):
    path = tmp_path / "loads.spice"
    path.write_text("* nothing\n")
    with pytest.raises(MeasureError):
        modelruns.column_loads(path)


def test_hold_deck_complement_after_the_write():
    cycles = modelruns.hold_cycles()
    assert cycles[1].write == 0 and cycles[1].data == 0b01
    assert cycles[2].write is None and cycles[2].data == 0b10 and cycles[2].pause >= levels.LONG_HOLD


# the parameter file

def test_parameters_take_the_read_source_into_the_read_runs(tmp_path, monkeypatch):
    source = linear_source(vrs_rest=0.48)
    taken = {}

    def run_read(where, vdd, vrs_grid, *given):
        taken["read"] = (vrs_grid, given)
        found = small()
        grids = {"read_vrs": list(vrs_grid), "read_sn": found["read_sn"], "read_rbl": found["read_rbl"]}
        return grids | {"read_current": [found["read_current"][0]] * len(vrs_grid),
                        "leak_current": found["leak_current"]}, "freed", 4.0

    edges = {"rwl_rise": 1e-9, "rwl_fall": 1.2e-9, "sae_rise": 1.6e-9, "q_delay": 0.4e-9, "release": 1.83,
             "one": 1.2, "refl_offset": 0.0}
    written = {name: small()[name] for name in ("write_one", "write_zero", "hold_one", "hold_zero")}
    ladder = {"tap_ratio": small()["tap_ratio"], "vref_tau": 5e-8}
    runs = {"run_capacitance": lambda where, vdd, point: ("ramps", 1.0),
            "run_hold": lambda where, vdd, point, hold: (written, 1.0),
            "run_ladder": lambda where, vdd, point: (ladder, 1.0),
            "run_source": lambda where, vdd, point: (source, 2.5e-3, 3.0),
            "run_edges": lambda where, vdd, point: ("edges", "cycles", 1.0),
            "read_edges": lambda data, cycles, vdd: edges,
            "capacitances": lambda ramps, vdd, one: {"c_rbl": 4.5e-14, "c_refl": 4.4e-14},
            "wordline_shape": lambda data, cycles, vdd: "shape", "run_read": run_read,
            "read_start": lambda found, freed: {"v_precharge": 1.83, "read_delay": 0.2e-9},
            "read_end": lambda found, freed: {"read_end": 1.1e-9, "end_kick": -0.008}}
    for name, run in runs.items():
        monkeypatch.setattr(modelruns, name, run)
    found, seconds, extra = modelruns.parameters(tmp_path, corners.corner("tt"), VDD)

    # the read table spans the read source's rest, and the fit's miss is a figure in mV
    grid = [0.48 + offset for offset in modelruns.READ_VRS]
    assert taken["read"][0] == grid and found["read_vrs"] == grid
    assert taken["read"][1][1:] == (4.5e-14, "shape", 1.83, 1.6e-9, {"one": 1.85, "zero": 1.2}, 1.2)
    assert extra == {"rbl_release_v": 1.83, "rwl_fall_s": 1.2e-9, "source_fit_mv": pytest.approx(2.5)}
    assert seconds["source"] == 3.0
    assert {name: found[name] for name in source} == source
    modelruns.write_parameters(tmp_path / "params.txt", found, "command", "tt")
    assert modelparams.read(tmp_path / "params.txt")["read_vrs"] == pytest.approx(grid)


def small():
    return {"vdd": 1.8, "c_rbl": 4.5e-14, "c_refl": 4.4e-14, "v_precharge": 1.83, "end_kick": -0.008, "refl_offset": 0.0,
            "rwl_rise": 1e-9, "read_delay": 0.2e-9, "read_end": 1.1e-9, "sae_rise": 1.6e-9, "q_delay": 0.4e-9,
            "write_one": 1.85, "write_zero": 1.2, "hold_one": [(0, 1.85), (1e-6, 1.84)], "hold_zero": [(0, 1.2), (1e-6, 1.21)],
            "read_vrs": [0.45, 0.5], "read_sn": [0, 1], "read_rbl": [0, 0.9, 1.8],
            "read_current": [[[0, 1e-12, 2e-12], [0, 5e-6, 8e-6]], [[0, 1e-12, 2e-12], [0, 4e-6, 7e-6]]],
            "leak_current": [0, 1e-12, 3e-12], "vrs_rest": 0.45, "gate_rest": 0.7, "c_vrs": 3e-13, "c_gate": 5e-14,
            "r_zero": 1150.0, "c_decap": 2.7e-12, "source_vrs": [0.35, 0.45, 0.85], "source_gate": [0.0, 1.8],
            "source_current": [[2e-4, 5e-4], [0.0, 3e-4], [-4e-4, -1e-4]],
            "gate_current": [[1e-5, -2e-5], [0.0, -3e-5], [4e-5, -4e-5]],
            "tap_ratio": [0.5 + code / 64 for code in range(32)], "vref_tau": 5e-8, "latch_offset": [0.0] * 16}


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "params.txt"
    modelruns.write_parameters(path, small(), "python3 -m saurel.modelruns params params.txt", "tt (tt, 1.8 V, 27 C)")
    first = path.read_text().split("\n")[0]
    assert first.startswith("# generated by python3 -m saurel.modelruns params params.txt at corner tt")
    found = modelparams.read(path)
    assert found["hold_one"] == [(0, 1.85), (1e-6, 1.84)]
    assert found["read_current"] == small()["read_current"]
    assert found["source_current"] == small()["source_current"] and found["gate_current"][2] == [4e-5, -4e-5]
    assert found["r_zero"] == 1150.0
    assert found["tap_ratio"][31] == pytest.approx(0.5 + 31 / 64)
    assert found["c_rbl"] == 4.5e-14


def test_parameter_file_refuses_a_bad_table(tmp_path):
    found = small()
    found["read_current"] = [[0, 1e-12], [0, 5e-6]]
    with pytest.raises(ValueError):
        modelruns.write_parameters(tmp_path / "params.txt", found, "command", "tt")
    found = small()
    found["source_current"] = found["source_current"][:2]
    with pytest.raises(ValueError):
        modelruns.write_parameters(tmp_path / "params.txt", found, "command", "tt")
    found = small()
    found["c_rbl"] = math.nan
    with pytest.raises(ValueError):
        modelruns.write_parameters(tmp_path / "params.txt", found, "command", "tt")
