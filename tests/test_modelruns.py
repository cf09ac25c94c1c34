import math
import subprocess
from pathlib import Path

import numpy
import pytest

from saurel import levels, modelparams, modelruns, pattern, raw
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


def test_capacitance_of_a_known_ramp():
    time, line = ramp(45e-15)
    assert modelruns.capacitance(time, line, 3e-6, 12 * NS, 32 * NS, VDD) == pytest.approx(45e-15, rel=1e-3)
    time, line = ramp(90e-15, current=6e-6)
    assert modelruns.capacitance(time, line, 6e-6, 12 * NS, 32 * NS, VDD) == pytest.approx(90e-15, rel=1e-3)


def test_capacitance_of_a_rising_line_fails():
    time, line = ramp(45e-15)
    with pytest.raises(MeasureError):
        modelruns.capacitance(time, 2 * VDD - line, 3e-6, 12 * NS, 32 * NS, VDD)


def test_capacitance_past_the_current_fails():
    # the line is still above the lower level when the current stops
    time, line = ramp(200e-15)
    with pytest.raises(MeasureError):
        modelruns.capacitance(time, line, 3e-6, 12 * NS, 32 * NS, VDD)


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

def read_run(cycles, q_turns=True, sae_late=True):
    """Waveforms of a column run with every edge at a known delay: RWL 1.0 ns after the clock's rise and 0.8 ns
    after its fall, SAE 1.2 ns after the fall, Q 0.7 ns after SAE, RBL at 1.83 V until the wordline is well up,
    and REFL 2 mV above VREF."""
    time = numpy.arange(0, pattern.rises(cycles)[-1] + 5 * NS, 5e-12)
    clock, wordline, sae, q = [], [], [], []
    level = 0.0
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        clock += [(start, VDD), (start + pattern.HIGH, 0.0)]
        if cycle.read is None:
            continue
        wordline += [(start + 1.0 * NS, VDD), (start + pattern.HIGH + 0.8 * NS, 0.0)]
        strobe = start + pattern.HIGH + (1.2 * NS if sae_late else 0.5 * NS)
        sae += [(strobe, VDD), (strobe + 1.3 * NS, 0.0)]
        if q_turns:
            level = VDD - level
            q.append((strobe + 0.7 * NS, level))
    rbl = numpy.full_like(time, 1.83)
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is not None:
            rbl = numpy.where((time > start + 2 * NS) & (time < start + 10 * NS), 1.2, rbl)
    return {"time": time, "v(clk)": steps(time, 0.0, clock), "v(rwl1)": steps(time, 0.0, wordline),
            "v(sae)": steps(time, 0.0, sae), "v(q0)": steps(time, 0.0, q), "v(xcol0.rbl)": rbl,
            "v(xcol0.refl)": numpy.full_like(time, 1.302), "v(vref)": numpy.full_like(time, 1.300)}


READS = [Cycle(), Cycle(read=1, expect=0), Cycle(read=1, expect=1), Cycle()]


def test_edges_of_known_delays():
    found = modelruns.read_edges(read_run(READS), READS, VDD)
    assert found["rwl_rise"] == pytest.approx(1.0 * NS, abs=2e-12)
    assert found["rwl_fall"] == pytest.approx(0.8 * NS, abs=2e-12)
    assert found["sae_rise"] == pytest.approx(1.2 * NS, abs=2e-12)
    assert found["q_delay"] == pytest.approx(0.7 * NS, abs=2e-12)
    assert found["release"] == pytest.approx(1.83, abs=1e-9)
    assert "v_precharge" not in found
    assert found["refl_offset"] == pytest.approx(2e-3, abs=1e-9)


def test_effective_start_takes_the_shared_charge():
    # the wordline rises at 1 ns, shares 40 mV within 0.5 ns, and the cell then draws 10 uA from 45 fF
    time = numpy.arange(0, 6 * NS, 1e-12)
    wordline = steps(time, 0.0, [(1 * NS, VDD)])
    slope = 10e-6 / 45e-15
    rbl = 1.83 - 0.04 * numpy.clip((time - 1 * NS) / (0.5 * NS), 0, 1) - slope * numpy.clip(time - 1 * NS, 0, None)
    level = modelruns.effective_start(time, rbl, wordline, VDD, lambda line: 10e-6, 45e-15)
    assert level == pytest.approx(1.79, abs=1e-4)
    # against twice the capacitance the slope no longer cancels
    assert modelruns.effective_start(time, rbl, wordline, VDD, lambda line: 10e-6, 90e-15) < 1.75


def test_effective_start_without_a_wordline_fails():
    time = numpy.arange(0, 6 * NS, 1e-12)
    with pytest.raises(MeasureError):
        modelruns.effective_start(time, numpy.full_like(time, 1.8), numpy.zeros_like(time), VDD, lambda line: 1e-6,
                                  45e-15)


def discharged_run(cycles, currents, capacitance=45e-15):
    """read_run with RBL falling at each read's constant current from 1.83 V, from the wordline's rising
    half-swing crossing to its falling one, as the model integrates, and the read row's storage node at the
    level that gives that current."""
    data = read_run(cycles)
    time = data["time"]
    rbl = numpy.full_like(time, 1.83)
    storage = numpy.full_like(time, 1.2)
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is None:
            continue
        current = currents[cycle.expect & 1]
        begin, end = start + 1.0 * NS, start + pattern.HIGH + 0.8 * NS
        inside = (time > start - 1 * NS) & (time < start + 10 * NS)
        rbl = numpy.where(inside, 1.83 - current * numpy.clip(time - begin, 0, end - begin) / capacitance, rbl)
        storage = numpy.where(inside, current / 5e-6, storage)
    data["v(xcol0.rbl)"] = rbl
    data["v(xcol0.sn1)"] = storage
    return data


def test_edges_fit_of_an_ideal_read():
    # a cell that draws 5 uA a volt of storage node, straight from the wordline's crossings, needs no correction
    found = modelruns.read_edges(discharged_run(READS, {0: 5e-6, 1: 11e-6}), READS, VDD,
                              lambda storage, line: 5e-6 * storage, 45e-15)
    assert found["v_precharge"] == pytest.approx(1.83, abs=2e-4)
    assert found["rwl_rise"] == pytest.approx(1.0 * NS, abs=5e-12)
    assert found["rwl_fall"] == pytest.approx(0.8 * NS, abs=5e-12)
    assert found["rwl_rise_crossing"] == pytest.approx(1.0 * NS, abs=2e-12)
    assert found["release"] == pytest.approx(1.83, abs=1e-9)


def test_edges_fit_keeps_a_table_error():
    # the fit sees only the wordline's edges, so a table 10% above the cell's current still reads 10% high
    # through the 3.8 ns between them
    found = modelruns.read_edges(discharged_run(READS, {0: 5e-6, 1: 11e-6}), READS, VDD,
                              lambda storage, line: 5.5e-6 * storage, 45e-15)
    window = pattern.HIGH - found["rwl_rise"] + found["rwl_fall"]
    assert window == pytest.approx(3.8 * NS, rel=0.02)
    assert found["v_precharge"] == pytest.approx(1.83, abs=0.01)


def edge_reads(level=1.75, delay=0.1 * NS, fall=0.7 * NS, kick=3e-3, capacitance=45e-15):
    """Reads made by a start at `level`, `delay` late in proportion to the current, a wordline that ends
    `fall` after the clock, and a fixed `kick` down to the strobe."""
    reads = []
    for bit, current, begin in ((1, 11e-6, 0.5 * NS), (0, 5e-6, 0.45 * NS), (1, 11e-6, 0.5 * NS)):
        reads.append({"bit": bit, "start": level + current * delay / capacitance, "start_current": current,
                      "rise": 1.0 * NS, "fall_begin": begin, "drop": kick + current * (fall - begin) / capacitance,
                      "end_current": current})
    return reads


def test_fit_edges_of_known_reads():
    found = modelruns.fit_edges(edge_reads(), 45e-15)
    assert found["v_precharge"] == pytest.approx(1.75 - 3e-3, abs=1e-9)
    assert found["rwl_rise"] == pytest.approx(1.1 * NS, abs=1e-15)
    assert found["rwl_fall"] == pytest.approx(0.7 * NS, abs=1e-15)
    # an early start and a kick up come out with their signs
    found = modelruns.fit_edges(edge_reads(delay=-0.05 * NS, kick=-2e-3), 45e-15)
    assert found["v_precharge"] == pytest.approx(1.75 + 2e-3, abs=1e-9)
    assert found["rwl_rise"] == pytest.approx(0.95 * NS, abs=1e-15)


def test_fit_edges_needs_a_zero():
    with pytest.raises(MeasureError):
        modelruns.fit_edges([read for read in edge_reads() if read["bit"] == 1], 45e-15)


def test_fit_edges_needs_a_one_that_draws_more():
    reads = edge_reads()
    for read in reads:
        read["start_current"] = read["end_current"] = 5e-6
    with pytest.raises(MeasureError):
        modelruns.fit_edges(reads, 45e-15)


def test_edges_without_a_turn_of_q_fail():
    with pytest.raises(MeasureError):
        modelruns.read_edges(read_run(READS, q_turns=False), READS, VDD)


def test_edges_strobe_before_the_wordline_falls_fails():
    with pytest.raises(MeasureError):
        modelruns.read_edges(read_run(READS, sae_late=False), READS, VDD)


def test_edges_without_a_read_fail():
    cycles = [Cycle(), Cycle()]
    with pytest.raises(MeasureError):
        modelruns.read_edges(read_run(cycles), cycles, VDD)


# levels of the transistor column

def held_run(cycles, one=0.86, zero=1.32, rbl_name="v(xcol0.rbl)"):
    time = numpy.arange(0, pattern.rises(cycles)[-1] + 5 * NS, 5e-12)
    clock, sae = [], []
    wordlines = {row: [] for row in (0, 15)}
    rbl = numpy.full_like(time, 1.83)
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        clock += [(start, VDD), (start + pattern.HIGH, 0.0)]
        if cycle.read is None:
            continue
        wordlines[cycle.read] += [(start + 1.0 * NS, VDD), (start + pattern.HIGH + 0.8 * NS, 0.0)]
        sae += [(start + pattern.HIGH + 1.2 * NS, VDD), (start + pattern.HIGH + 2.5 * NS, 0.0)]
        level = one if cycle.expect & 1 else zero
        rbl = numpy.where((time > start + 1 * NS) & (time < start + 10 * NS), level, rbl)
    return {"time": time, "v(clk)": steps(time, 0.0, clock), "v(rwl0)": steps(time, 0.0, wordlines[0]),
            "v(rwl15)": steps(time, 0.0, wordlines[15]), "v(sae)": steps(time, 0.0, sae), rbl_name: rbl}


def test_column_levels_before_the_strobe():
    cycles = modelruns.reference_cycles(hold=100 * NS)
    found = modelruns.column_levels(held_run(cycles), cycles, VDD)
    assert found == {"column_one_v": pytest.approx(0.86), "column_zero_v": pytest.approx(1.32)}


def test_column_levels_strobe_before_the_wordline_falls_fails():
    cycles = modelruns.reference_cycles(hold=100 * NS)
    data = held_run(cycles)
    data["v(sae)"] = numpy.roll(data["v(sae)"], -int(0.6 * NS / 5e-12))
    with pytest.raises(MeasureError):
        modelruns.column_levels(data, cycles, VDD)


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


# read current table

@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """The read sweep on a stand-in cell whose currents are known."""
    folder = tmp_path_factory.mktemp("read")
    sn_grid, rbl_grid = modelruns.grid(0.4), modelruns.grid(0.3)
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("SIGNOFF_NETLIST", raising=False)
        body = modelruns.read_deck(VDD, sn_grid, rbl_grid, cells=("tests/cases/modelruns_linear_cell.spice",))
    (folder / "read.sp").write_text(f"* read sweep\n.param vdd={VDD}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "read.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return raw.read(folder / "read.raw"), sn_grid, rbl_grid


def test_read_table_of_a_known_cell(sweep):
    data, sn_grid, rbl_grid = sweep
    current, leak = modelruns.read_table(data, sn_grid, rbl_grid)
    # the wordline lifts each floating storage node by a fifth of the supply before the bitline steps
    expected = [[1e-6 * (sn + VDD / 5) * VDD + 1e-9 * rbl for rbl in rbl_grid] for sn in sn_grid]
    assert len(current) == len(sn_grid) == 9 and len(current[0]) == len(rbl_grid) == 7
    assert numpy.array(current) == pytest.approx(numpy.array(expected), rel=1e-4, abs=1e-15)
    assert leak == pytest.approx([15e-9 * rbl for rbl in rbl_grid], rel=1e-4, abs=1e-15)


def test_read_table_short_sweep_fails(sweep):
    data, sn_grid, rbl_grid = sweep
    cut = {name: values[:-1] for name, values in data.items()}
    with pytest.raises(MeasureError):
        modelruns.read_table(cut, sn_grid, rbl_grid)


def test_read_table_swapped_grids_fail(sweep):
    data, sn_grid, rbl_grid = sweep
    with pytest.raises(MeasureError):
        modelruns.read_table(data, rbl_grid, sn_grid)


def test_read_table_missing_current_fails(sweep):
    data, sn_grid, rbl_grid = sweep
    with pytest.raises(MeasureError):
        modelruns.read_table({name: values for name, values in data.items() if name != "i(vleak)"}, sn_grid, rbl_grid)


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
.ends saurel_column
"""


def test_cell_wiring_of_a_known_column():
    wiring = modelruns.cell_wiring(DRAWN, rows=2)
    # each cell's own wordline, the other cell's storage node and the reference line count as still nets
    assert wiring[("sn", "rwl")] == pytest.approx(3e-16, rel=1e-9)
    assert wiring[("sn", "vss")] == pytest.approx((1e-15 + 3e-15 + 2 * 1e-16) / 2, rel=1e-9)
    assert wiring[("mid", "rbl")] == pytest.approx(1e-16, rel=1e-9)
    assert wiring[("mid", "vss")] == pytest.approx(0.2e-15, rel=1e-9)
    assert set(wiring) == {("sn", "rwl"), ("sn", "vss"), ("mid", "rbl"), ("mid", "vss")}


def test_cell_wiring_of_the_schematic_is_empty():
    assert modelruns.cell_wiring((Path(__file__).parent.parent / "cells" / "saurel_column.spice").read_text()) == {}


def test_cell_wiring_without_the_column_fails():
    with pytest.raises(MeasureError):
        modelruns.cell_wiring(DRAWN.replace("saurel_column", "saurel_row"), rows=2)


def test_cell_wiring_garbled_value_fails():
    with pytest.raises(MeasureError):
        modelruns.cell_wiring(DRAWN.replace("4e-16", "4e-16x"), rows=2)


def test_read_deck_wires_each_cell():
    text = modelruns.read_deck(VDD, [0.0, 0.9], [0.0, 1.8], wiring={("sn", "rwl"): 3e-16, ("mid", "rbl"): 1e-16},
                            capacitance=45e-15)
    assert "Cwire1_sn_rwl sn1 rwl 0.3f" in text and "Cwire0_mid_rbl xsel0.mid rbl 0.1f" in text
    assert "Cwirefree1_mid_rbl xfree1.mid free1 0.1f" in text
    assert "Cfree1 free1 vss 45f" in text and ".ic v(snfree1)=0.9 v(free1)=1.8" in text


# a read that discharges its own line

def free_run(levels=2, stop=20 * NS):
    """Lines that fall from the supply at 0.2 V/ns from 2 ns on, and a current of 10 uA a volt of line."""
    time = numpy.arange(0, stop, 10e-12)
    data = {"time": time}
    for index in range(levels):
        line = VDD - 0.2e9 * numpy.clip(time - 2 * NS, 0, None) * (index + 1)
        data[f"v(free{index})"] = numpy.maximum(line, 0.3 * (1 - index))
        data[f"i(vfree{index})"] = 10e-6 * data[f"v(free{index})"]
    return data


def test_discharge_at_the_levels_it_passes():
    grid = [0.0, 0.5, 1.0, 1.5, 1.8, 1.9]
    static = [1.0] * len(grid)
    found = modelruns.discharge(free_run(), 0, grid, static)
    # the line stops at 0.3 V and starts at the supply, so those ends keep the static sweep
    assert found == pytest.approx([1.0, 5e-6, 10e-6, 15e-6, 1.0, 1.0], abs=1e-9)
    # twice as fast and down to 0 V, the same current at each level
    assert modelruns.discharge(free_run(), 1, grid, static)[:4] == pytest.approx([0.0, 5e-6, 10e-6, 15e-6], abs=1e-9)


def test_discharge_not_finite_fails():
    data = free_run()
    data["i(vfree0)"] = data["i(vfree0)"] * numpy.nan
    with pytest.raises(MeasureError):
        modelruns.discharge(data, 0, [0.0, 1.0], [0.0, 0.0])


# column decks

def test_column_deck_loads_and_sources():
    cycles = modelruns.edge_cycles()
    text = modelruns.column_deck(cycles, 100 * NS, ["v(clk)"])
    # the fifteen absent columns, as the decks include them
    assert "Crwl0 rwl0 vss 53f" in text and "Cwwlb15 wwlb15 vss 78f" in text and "Csae sae vss 191f" in text
    inputs = [line.split() for line in text.split("\n") if line.startswith(("vs_", "rs_"))]
    sources = {words[0][3:]: words[1] for words in inputs if words[0].startswith("vs_")}
    resistors = {words[0][3:]: (words[1], words[2], words[3]) for words in inputs if words[0].startswith("rs_")}
    assert set(sources) == set(resistors)
    for name, node in sources.items():
        assert resistors[name] == (node, name, "300")


def test_column_loads_are_the_decks():
    lines = modelruns.LOADS.read_text().splitlines()
    assert modelruns.absent_loads(15) == [line for line in lines if line.startswith("C")]
    for deck in ("access", "coupling", "wbl_toggle"):
        assert ".include column_loads.spice" in (modelruns.LOADS.parent / f"{deck}.sp").read_text().splitlines()


def test_column_loads_scale_but_the_top_wire():
    loads = {line.split()[0]: modelruns.farads(line.split()[3]) for line in modelruns.absent_loads(14)}
    assert loads["Crwl3"] == pytest.approx(14 / 15 * 53e-15, rel=1e-3)
    assert loads["Cwenb"] == pytest.approx(14 / 15 * 11e-15, rel=1e-3)
    assert loads["Cck"] == pytest.approx(20e-15 + 14 / 15 * 11e-15, rel=1e-3)
    assert len(loads) == 2 * modelruns.ROWS + 8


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

def small():
    return {"vdd": 1.8, "c_rbl": 4.5e-14, "c_refl": 4.4e-14, "v_precharge": 1.83, "refl_offset": 0.0,
            "rwl_rise": 1e-9, "rwl_fall": 0.8e-9, "sae_rise": 1.2e-9, "q_delay": 0.7e-9, "write_one": 1.85,
            "write_zero": 1.2, "hold_one": [(0, 1.85), (1e-6, 1.84)], "hold_zero": [(0, 1.2), (1e-6, 1.21)],
            "read_sn": [0, 1], "read_rbl": [0, 0.9, 1.8], "read_current": [[0, 1e-12, 2e-12], [0, 5e-6, 8e-6]],
            "leak_current": [0, 1e-12, 3e-12], "tap_ratio": [0.5 + code / 64 for code in range(32)], "vref_tau": 5e-8,
            "latch_offset": [0.0] * 16}


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "params.txt"
    modelruns.write_parameters(path, small(), "python3 -m saurel.modelruns params params.txt", "tt (tt, 1.8 V, 27 C)")
    first = path.read_text().split("\n")[0]
    assert first.startswith("# generated by python3 -m saurel.modelruns params params.txt at corner tt")
    found = modelparams.read(path)
    assert found["hold_one"] == [(0, 1.85), (1e-6, 1.84)]
    assert found["read_current"] == [[0, 1e-12, 2e-12], [0, 5e-6, 8e-6]]
    assert found["tap_ratio"][31] == pytest.approx(0.5 + 31 / 64)
    assert found["c_rbl"] == 4.5e-14


def test_parameter_file_refuses_a_bad_table(tmp_path):
    found = small()
    found["read_current"] = [[0, 1e-12], [0, 5e-6]]
    with pytest.raises(ValueError):
        modelruns.write_parameters(tmp_path / "params.txt", found, "command", "tt")
    found = small()
    found["c_rbl"] = math.nan
    with pytest.raises(ValueError):
        modelruns.write_parameters(tmp_path / "params.txt", found, "command", "tt")
