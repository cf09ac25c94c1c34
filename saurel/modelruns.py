"""Transistor runs that parameterise the macro's real-number model, and the column run that it is compared with."""

import functools
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy

from . import corners, levels, measure, modelparams, pattern, raw, spice, trim
from .pattern import HIGH, PERIOD, Cycle

ROWS = pattern.ROWS
GRID_STEP = 0.05
# a written one sits above the supply once the write wordline has risen, and RBL is kicked above it at release
SN_HEADROOM = 0.3
RBL_HEADROOM = 0.1
HOLD_TIMES = [0, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6,
              8e-6, 10e-6, 12e-6, 15e-6, 20e-6]
# further points for a hold run longer than the bench's own
LONG_HOLD_TIMES = [30e-6, 40e-6, 50e-6, 60e-6, 80e-6, 100e-6, 150e-6, 200e-6]
HOLD_TMAX = 100e-9
# the write window is shut once the write wordline is this far up, and the pfet is off for either level
CLOSED = 0.9
# effective capacitance over the swing of a read, from a precharged line down to below a held one
CAP_TOP, CAP_BOTTOM = 0.9, 0.45
CAP_CURRENT = 3e-6
CAP_RAMPS = {"rbl": (12e-9, 32e-9), "refl": (40e-9, 60e-9)}
CAP_HIGH = 62e-9
STROBE = 0.1
# read table: the wordline rises, then the bitline steps down the grid, each level held long enough for the
# displacement current of its edge to die away
READ_RISE = 1e-9
WORDLINE_EDGE = 0.2e-9
READ_START = 2e-9
READ_STEP = 2e-9
READ_SETTLE = 0.1e-9
# the wordline is up, and the charge it shares with the cell is in, this long after it passes 0.95 of the supply
WORDLINE_UP = 0.95
WORDLINE_SETTLE = 0.5e-9
LADDER_STEP = 1e-6
OFFSETS = 16

# loads of the fifteen columns and write drivers that a one-column deck leaves out, as the decks include them
LOADS = corners.ROOT / "benches" / "column_loads.spice"
# nets that carry the clock wire of the macro top, which does not scale with the columns
TOP_WIRED = ("ck", "ckb", "wen")


def corner():
    return corners.corner(os.environ.get("SIGNOFF_CORNER") or os.environ.get("SAUREL_CORNER") or "tt")


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("SAUREL_DIR") or "build/run")


def simulate(body, where, name, point=None):
    """One run, and the CPU seconds that ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(body, where, name, point)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def grid(top):
    return [round(GRID_STEP * index, 6) for index in range(int(math.ceil(top / GRID_STEP - 1e-9)) + 1)]


def at(data, node, when):
    time = data["time"]
    if not time[0] <= when <= time[-1]:
        raise measure.MeasureError(f"{node} is asked for at {when:.4g} s, outside the run (to {time[-1]:.4g} s)")
    return float(numpy.interp(when, time, data[node]))


# wiring of one drawn cell

CELL_NETS = ("sn", "mid", "rwl", "wwlb", "rbl", "wbl", "vdd", "vss")


def cell_net(name, row):
    """The cell's own name for a net of the extracted column as seen from the cell in `row`, and vss for a net
    that stays still through a read (another row's nets, the reference line, the latch)."""
    own = {f"sn{row}": "sn", f"xc{row}_mid": "mid", f"rwl{row}": "rwl", f"wwlb{row}": "wwlb", "rbl": "rbl",
           "wbl": "wbl", "vdd": "vdd", "vss": "vss"}
    return own.get(name.lower(), "vss")


def farads(word):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(f|p|n|u|m)?f?", word.lower())
    if not match:
        raise measure.MeasureError(f"'{word}' is not a capacitance")
    return float(match[1]) * {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match[2]]


def cell_wiring(text, rows=ROWS):
    """The wiring capacitance on the storage and middle nodes of a cell of the extracted column, the mean over
    its rows, as {(net, net): farads} in the cell's own net names. Nothing where the column is the schematic."""
    found = re.search(r"(?ms)^\.subckt\s+saurel_column\b.*?^\.ends", text)
    if not found:
        raise measure.MeasureError("the netlist holds no saurel_column")
    body = re.sub(r"\n\+", " ", found[0])
    capacitors = [line.split()[1:4] for line in body.splitlines() if re.match(r"(?i)c\S*\s", line)]
    wiring = {}
    for row in range(rows):
        for first, second, value in capacitors:
            nets = sorted((cell_net(first, row), cell_net(second, row)), key=CELL_NETS.index)
            if nets[0] not in ("sn", "mid") or nets[0] == nets[1]:
                continue
            wiring[tuple(nets)] = wiring.get(tuple(nets), 0.0) + farads(value) / rows
    return wiring


def netlist_wiring():
    given = os.environ.get("SIGNOFF_NETLIST")
    return cell_wiring(Path(given).read_text()) if given else {}


# read current table

def read_deck(vdd, sn_grid, rbl_grid, cells=("cells/saurel_bitcell.spice",), wiring=None, capacitance=None):
    """One selected cell for each storage-node level, all on one bitline, with their storage nodes left floating
    from that level, so that each keeps the boost that the rising wordline gives it through the read device.
    The bitline then steps down the grid, and the unselected cells, holding ones, give the leakage. `wiring`
    adds the drawn cell's capacitance to each selected cell.

    Given RBL's `capacitance`, a second cell at each level discharges a line of its own from the supply, as a
    read does. A falling bitline pulls the middle node and, through the storage device's gate, the storage node
    down with it, and that charge is drawn from the cell's current, so a static sweep reads high, most where the
    line has fallen furthest."""
    lines = [spice.netlist(cells).rstrip(), "", "vdd vdd 0 {vdd}", "vss vss 0 0", "vwwlb wwlb 0 {vdd}",
             "vwbl wbl 0 0", "vheld held 0 {vdd}", f"vrwl rwl 0 pwl(0 0 {READ_RISE * 1e9:.6g}n 0 {(READ_RISE + WORDLINE_EDGE) * 1e9:.6g}n {{vdd}})"]
    points = [f"0 {rbl_grid[-1]:.6g}"]
    for index, level in enumerate(reversed(rbl_grid)):
        begin = READ_START + index * READ_STEP
        points += [f"{begin * 1e9:.6g}n {points[-1].split()[1]}", f"{(begin + 20e-12) * 1e9:.6g}n {level:.6g}"]
    lines += [f"vrbl rbl 0 pwl({' '.join(points)})", "", "* an ammeter to each selected cell and one to the unselected"]
    for index, level in enumerate(sn_grid):
        lines += [f"vsel{index} rbl rbl{index} 0", f"Xsel{index} wbl wwlb rbl{index} rwl sn{index} vdd vss saurel_bitcell",
                  f".ic v(sn{index})={level:.6g}"]
        nodes = {"sn": f"sn{index}", "mid": f"xsel{index}.mid"}
        lines += [f"Cwire{index}_{first}_{second} {nodes.get(first, first)} {nodes.get(second, second)} {value * 1e15:.6g}f"
                  for (first, second), value in sorted((wiring or {}).items())]
    lines += ["vleak rbl rbl_leak 0"]
    lines += [f"Xoff{row} wbl wwlb rbl_leak vss held vdd vss saurel_bitcell" for row in range(1, ROWS)]
    stop = READ_START + len(rbl_grid) * READ_STEP
    save = ["v(rbl)", "i(vleak)", *(f"i(vsel{index}) v(sn{index})" for index in range(len(sn_grid)))]

    if capacitance:
        lines += ["", "* cells that discharge lines of their own"]
        for index, level in enumerate(sn_grid):
            lines += [f"Cfree{index} free{index} vss {capacitance * 1e15:.6g}f", f"vfree{index} free{index} cellfree{index} 0",
                      f"Xfree{index} wbl wwlb cellfree{index} rwl snfree{index} vdd vss saurel_bitcell",
                      f".ic v(snfree{index})={level:.6g} v(free{index})={vdd:.6g}"]
            nodes = {"sn": f"snfree{index}", "mid": f"xfree{index}.mid", "rbl": f"free{index}"}
            lines += [f"Cwirefree{index}_{first}_{second} {nodes.get(first, first)} {nodes.get(second, second)} "
                      f"{value * 1e15:.6g}f" for (first, second), value in sorted((wiring or {}).items())]
        save += [f"v(free{index}) i(vfree{index})" for index in range(len(sn_grid))]
    save = " ".join(save)
    # gear integration, because the trapezoidal rule rings on the currents into the stepped bitline
    lines += ["", ".options klu method=gear", f".tran 10p {stop * 1e9:.6g}n 0 100p", f".save {save}",
              ".control", "run", "write read.raw", "rusage totalcputime", ".endc"]
    return "\n".join(lines)


def read_table(data, sn_grid, rbl_grid):
    """Read current row-major by the storage node's level before the read, sampled at the end of each bitline
    step, and the unselected cells' leakage against RBL."""
    names = ["time", "v(rbl)", "i(vleak)", *(f"i(vsel{index})" for index in range(len(sn_grid)))]
    for name in names:
        if name not in data:
            raise measure.MeasureError(f"the read run holds no {name}")
    if f"i(vsel{len(sn_grid)})" in data:
        raise measure.MeasureError("the read run holds more storage-node levels than the grid")
    stop = READ_START + len(rbl_grid) * READ_STEP
    if data["time"][-1] < stop - 1e-12:
        raise measure.MeasureError(f"the read run ends at {data['time'][-1]:.4g} s, before the last step at {stop:.4g} s")
    times = [READ_START + (index + 1) * READ_STEP - READ_SETTLE for index in range(len(rbl_grid))][::-1]
    sample = lambda name: [float(numpy.interp(when, data["time"], data[name])) for when in times]
    if not numpy.allclose(sample("v(rbl)"), rbl_grid, atol=1e-6):
        raise measure.MeasureError("the bitline's steps are not the grid")
    current = [sample(f"i(vsel{index})") for index in range(len(sn_grid))]
    leak = sample("i(vleak)")
    if "v(free0)" in data:
        current = [discharge(data, index, rbl_grid, row) for index, row in enumerate(current)]
    if not numpy.all(numpy.isfinite(current)) or not numpy.all(numpy.isfinite(leak)):
        raise measure.MeasureError("a current of the read run is not finite")
    return current, leak


def discharge(data, index, rbl_grid, static):
    """The current of the cell that discharges its own line as the line falls through each level of the grid,
    the static sweep's where the line never gets there."""
    time, line, current = data["time"], data[f"v(free{index})"], data[f"i(vfree{index})"]
    if not (numpy.all(numpy.isfinite(line)) and numpy.all(numpy.isfinite(current))):
        raise measure.MeasureError(f"line {index} of the read run is not finite")
    # levels that the line passes while the wordline shares its charge keep the static sweep's current
    after = time >= READ_RISE + WORDLINE_EDGE + WORDLINE_SETTLE
    time, line, current = time[after], line[after], current[after]
    found = []
    for level, fallback in zip(rbl_grid, static):
        below = numpy.flatnonzero(line <= level)
        if len(below) == 0 or below[0] == 0 or line[0] <= level:
            found.append(fallback)
            continue
        last = below[0]
        share = (line[last - 1] - level) / (line[last - 1] - line[last])
        found.append(float(current[last - 1] + share * (current[last] - current[last - 1])))
    return found


def run_read(where, vdd, point=None, capacitance=None):
    sn_grid, rbl_grid = grid(vdd + SN_HEADROOM), grid(vdd + RBL_HEADROOM)
    text = read_deck(vdd, sn_grid, rbl_grid, wiring=netlist_wiring(), capacitance=capacitance)
    log, seconds = simulate(text, where, "read", point)
    current, leak = read_table(raw.read(Path(where) / "read.raw"), sn_grid, rbl_grid)
    return {"read_sn": sn_grid, "read_rbl": rbl_grid, "read_current": current, "leak_current": leak}, seconds


# a column with its drivers

def column_loads(path=LOADS):
    """The capacitors of the load file as (element, net, other net, farads), for the fifteen absent columns."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            found.append((words[0], words[1], words[2], farads(words[3])))
    if not found:
        raise measure.MeasureError(f"{path} holds no capacitor")
    return found


def absent_loads(absent, path=LOADS):
    """The load file's capacitors scaled to `absent` columns. The top wire is Cck less Cwenb, because wenb carries
    the write drivers alone."""
    found = column_loads(path)
    share = absent / (pattern.COLUMNS - 1)
    total = {net: value for _, net, _, value in found}
    wire = total["ck"] - total["wenb"]
    lines = []
    for name, net, other, value in found:
        fixed = wire if net in TOP_WIRED else 0.0
        lines.append(f"{name} {net} {other} {(fixed + (value - fixed) * share) * 1e15:.4g}f")
    return lines


def trim_sources(code):
    """The trim pins at one code, or stepping through (time, code) pairs with the pattern's edges."""
    if isinstance(code, int):
        return [f"* trim code {code}", *pattern.trim_sources(code)]
    lines = ["* trim codes " + ", ".join(f"{value} from {time * 1e9:.6g} ns" for time, value in code)]
    for bit in range(5):
        points = [f"0 {{{code[0][1] >> bit & 1}*vdd}}"]
        for (_, before), (time, after) in zip(code, code[1:]):
            points += [f"{time * 1e9:.6g}n {{{before >> bit & 1}*vdd}}",
                       f"{(time + pattern.EDGE) * 1e9:.6g}n {{{after >> bit & 1}*vdd}}"]
        lines += [f"vs_trim{bit} s_trim{bit} 0 pwl({' '.join(points)})",
                  f"rs_trim{bit} s_trim{bit} trim{bit} {pattern.SOURCE_OHMS}"]
    return lines


def column_deck(cycles, stop, save, columns=1, code=pattern.NOMINAL_CODE, extra=(), paced=True, tmax=pattern.TMAX,
                raw_name="column.raw", high=HIGH):
    waves = pattern.stimulus(cycles, high)
    names = ["clk", "re", "we", *(f"ra{bit}" for bit in range(4)), *(f"wa{bit}" for bit in range(4)),
             *(f"d{column}" for column in range(columns))]
    bus = lambda name: " ".join(f"{name}{row}" for row in range(ROWS))
    lines = [spice.netlist(["cells/saurel_timing.spice", "cells/saurel_rowdrv.spice", "cells/saurel_wbldrv.spice",
                            "cells/saurel_column.spice", "cells/saurel_ladder.spice"]).rstrip(),
             ".options klu", "", "vdd vdd 0 {vdd}", "vss vss 0 0", "", "* inputs through a real source impedance"]
    for name in names:
        text = " ".join(f"{time * 1e9:.6g}n {{{value}*vdd}}" for time, value in waves[name])
        lines += [f"vs_{name} s_{name} 0 pwl({text})", f"rs_{name} s_{name} {name} {pattern.SOURCE_OHMS}"]
    lines += ["", *trim_sources(code), "",
              "Xtiming clk ck ckb sae preb pre wen wenb vdd vss saurel_timing",
              f"Xrows ra0 ra1 ra2 ra3 re wa0 wa1 wa2 wa3 we ck ckb wen wenb {bus('rwl')} {bus('wwlb')} vdd vss saurel_rowdrv",
              "Xladder trim0 trim1 trim2 trim3 trim4 vref vdd vss saurel_ladder"]
    for column in range(columns):
        lines += [f"Xwrite{column} d{column} ck ckb wen wenb wbl{column} vdd vss saurel_wbldrv",
                  f"Xcol{column} wbl{column} {bus('rwl')} {bus('wwlb')} preb pre vref sae q{column} vdd vss saurel_column",
                  f"Xload{column} q{column} qn{column} vdd vss saurel_inv", f"Cload{column} q{column} vss 5f"]

    absent = pattern.COLUMNS - columns
    lines += ["", f"* loads of the other {absent} columns and write drivers, and the clock wire of the macro top",
              *absent_loads(absent)]
    if paced:
        lines += ["", "* step limits around the strobes and through the cycles",
                  pattern.pacer(pattern.strobe_windows(cycles, high), pattern.PACE),
                  pattern.pacer(pattern.cycle_windows(cycles), pattern.CYCLE_PACE, "cyclepace")]
    lines += ["", *extra, "", f".tran 20p {stop * 1e9:.6g}n 0 {tmax * 1e12:.6g}p", ".save " + " ".join(save),
              ".control", "run", f"write {raw_name}", "rusage totalcputime", ".endc"]
    return "\n".join(lines)


# written levels and hold curves

def hold_cycles(hold=levels.LONG_HOLD):
    """A one into row 0 of column 0 and a zero into row 0 of column 1 in one cycle, then the hold with D at the
    complement. The clock stops low from the cycle that closes the write window."""
    return [Cycle(), Cycle(write=0, data=0b01), Cycle(data=0b10, pause=hold)]


def hold_curve(time, wordline, storage, after, vdd, times=HOLD_TIMES):
    """Storage node against time since the write wordline rose through CLOSED of the supply."""
    closed = measure.crossing(time, wordline, CLOSED * vdd, "rise", after=after)
    if closed + times[-1] > time[-1]:
        raise measure.MeasureError(f"the run ends {time[-1] - closed:.4g} s after the write window closed, "
                                   f"short of {times[-1]:.4g} s")
    return [(float(span), float(numpy.interp(closed + span, time, storage))) for span in times]


def hold_times(hold=levels.LONG_HOLD):
    times = [span for span in HOLD_TIMES + LONG_HOLD_TIMES if span < hold]
    return times + [hold]


def run_hold(where, vdd, point=None, hold=levels.LONG_HOLD):
    cycles = hold_cycles(hold)
    close = pattern.rises(cycles)[2]
    stop = close + hold + 50e-9
    save = ["v(clk)", "v(wwlb0)", "v(wbl0)", "v(wbl1)", "v(xcol0.sn0)", "v(xcol1.sn0)"]
    text = column_deck(cycles, stop, save, columns=2, tmax=HOLD_TMAX, raw_name="hold.raw")
    log, seconds = simulate(text, where, "hold", point)
    data = raw.read(Path(where) / "hold.raw")
    after = pattern.rises(cycles)[1] + HIGH
    times = hold_times(hold)
    one = hold_curve(data["time"], data["v(wwlb0)"], data["v(xcol0.sn0)"], after, vdd, times)
    zero = hold_curve(data["time"], data["v(wwlb0)"], data["v(xcol1.sn0)"], after, vdd, times)
    if not one[0][1] > zero[0][1]:
        raise measure.MeasureError(f"the written one ({one[0][1]:.4g} V) is not above the zero ({zero[0][1]:.4g} V)")
    return {"write_one": one[0][1], "write_zero": zero[0][1], "hold_one": one, "hold_zero": zero}, seconds


# effective bitline capacitance

def capacitance(time, line, current, start, end, vdd):
    """Charge drawn over the voltage it took, between CAP_TOP and CAP_BOTTOM of the supply, while a constant
    current is drawn from the line between `start` and `end`."""
    top = measure.crossing(time, line, CAP_TOP * vdd, "fall", after=start)
    bottom = measure.crossing(time, line, CAP_BOTTOM * vdd, "fall", after=top)
    if bottom > end:
        raise measure.MeasureError(f"the line falls to {CAP_BOTTOM} of the supply only after the current stops")
    return current * (bottom - top) / ((CAP_TOP - CAP_BOTTOM) * vdd)


def run_capacitance(where, vdd, point=None):
    # the lines are released for one long high phase with no wordline up, and each is discharged in turn
    cycles = [Cycle(high=CAP_HIGH, pause=CAP_HIGH)]
    start = pattern.rises(cycles)[0]
    sources = []
    for name, (begin, end) in CAP_RAMPS.items():
        ramp = f"0 0 {begin * 1e9:.6g}n 0 {begin * 1e9 + 0.2:.6g}n {CAP_CURRENT:.6g} {end * 1e9:.6g}n {CAP_CURRENT:.6g} {end * 1e9 + 0.2:.6g}n 0"
        sources.append(f"i{name} xcol0.{name} vss pwl({ramp})")
    extra = ["* test currents drawn from the released lines, 0.2 ns edges", *sources]
    stop = start + CAP_HIGH - 1e-9
    text = column_deck(cycles, stop, ["v(clk)", "v(xcol0.rbl)", "v(xcol0.refl)"], code=trim.CODES - 1, extra=extra,
                       paced=False, tmax=50e-12, raw_name="capacitance.raw", high=CAP_HIGH)
    log, seconds = simulate(text, where, "capacitance", point)
    data = raw.read(Path(where) / "capacitance.raw")
    found = {}
    for name, (begin, end) in CAP_RAMPS.items():
        found[f"c_{name}"] = capacitance(data["time"], data[f"v(xcol0.{name})"], CAP_CURRENT, begin, end, vdd)
    return found, seconds


# wordline edges, strobe and release level

def edge_cycles():
    """A one into row 1 and a zero into row 2, then reads of 1, 2 and 1. The ones are read at the top code and
    the zero at the bottom code, so that every read turns Q over at any corner, and VREF settles in between."""
    return [Cycle(), Cycle(write=1, data=1), Cycle(write=2, data=0), Cycle(read=1, expect=1, pause=levels.SETTLE),
            Cycle(read=2, expect=0, pause=levels.SETTLE), Cycle(read=1, expect=1), Cycle()]


def edge_codes(cycles):
    """The top code for each read of a one and the bottom code for a zero, each set as the cycle before ends."""
    rises = pattern.rises(cycles)
    codes = [(0.0, trim.CODES - 1)]
    for index, cycle in enumerate(cycles[1:], 1):
        if cycle.read is None:
            continue
        wanted = trim.CODES - 1 if cycle.expect & 1 else 0
        if wanted != codes[-1][1]:
            codes.append((rises[index - 1] + PERIOD, wanted))
    return codes


def cell_current(found):
    """The read current from the table, and the leakage, as a function of the held storage node and RBL."""
    sn, rbl, table = found["read_sn"], found["read_rbl"], numpy.asarray(found["read_current"])
    leak = found["leak_current"]

    def current(storage, line):
        row = [numpy.interp(line, rbl, values) for values in table]
        return numpy.interp(storage, sn, row) + numpy.interp(line, rbl, leak)
    return current


def wordline_up(time, wordline, vdd):
    """From the wordline's rising half-swing crossing to the time that its shared charge is in."""
    begin = measure.crossing(time, wordline, vdd / 2, "rise")
    return begin, measure.crossing(time, wordline, WORDLINE_UP * vdd, "rise", after=begin) + WORDLINE_SETTLE


def effective_start(time, rbl, wordline, vdd, drawn, capacitance):
    """The level from which RBL, drawn by `drawn` (a function of RBL) on `capacitance` from the wordline's
    rising half-swing crossing, reaches RBL as it is once the wordline is up. It folds the charge that the rising
    wordline shares into the mid node and couples onto RBL into the starting level."""
    begin, end = wordline_up(time, wordline, vdd)
    span = numpy.linspace(begin, end, 201)
    charge = numpy.trapezoid([drawn(level) for level in numpy.interp(span, time, rbl)], span)
    return float(numpy.interp(end, time, rbl)) + charge / capacitance


def fit_edges(reads, capacitance):
    """The model's starting level and wordline edges, so that a read integrated at the table's current from
    rwl_rise to rwl_fall starts and ends as the column's reads of a one and a zero do.

    Each read gives its effective start and the current once the wordline is up (`start`, `start_current`), the
    wordline's rise against the clock (`rise`), and from the wordline's start of fall (`fall_begin`, against the
    falling clock) the drop of RBL to the strobe and the current there (`drop`, `end_current`). The start is taken
    as a level plus a delay in proportion to the current, and the end as a fixed kick plus the current for a
    time, each solved from the mean one and the mean zero."""
    means = {}
    for bit in (0, 1):
        chosen = [read for read in reads if read["bit"] == bit]
        if not chosen:
            raise measure.MeasureError(f"the edges need a read of a {('zero', 'one')[bit]}")
        means[bit] = {name: float(numpy.mean([read[name] for read in chosen])) for name in chosen[0] if name != "bit"}
    one, zero = means[1], means[0]
    for name in ("start_current", "end_current"):
        if not one[name] > 1.2 * zero[name] > 0:
            raise measure.MeasureError(f"the one's {name.replace('_', ' ')} ({one[name]:.4g} A) is not well above "
                                       f"the zero's ({zero[name]:.4g} A)")

    delay = capacitance * (one["start"] - zero["start"]) / (one["start_current"] - zero["start_current"])
    level = one["start"] - one["start_current"] * delay / capacitance

    fall = (capacitance * (one["drop"] - zero["drop"]) + one["end_current"] * one["fall_begin"]
            - zero["end_current"] * zero["fall_begin"]) / (one["end_current"] - zero["end_current"])
    kick = one["drop"] - one["end_current"] * (fall - one["fall_begin"]) / capacitance
    return {"v_precharge": level - kick, "rwl_rise": float(numpy.mean([one["rise"], zero["rise"]])) + delay,
            "rwl_fall": fall}


def read_edges(data, cycles, vdd, drawn=None, capacitance=None):
    """Per read: RWL and SAE edges against the clock, Q against SAE where Q turns over, RBL at release, and REFL
    less VREF at the strobe. Given the cell's current and RBL's capacitance, the starting level and the
    wordline's edges are those of fit_edges instead, and the wordline's half-swing crossings are kept as
    rwl_rise_crossing and rwl_fall_crossing."""
    time = data["time"]
    half = vdd / 2
    names = ["rwl_rise", "rwl_fall", "sae_rise", "q_delay", "release", "refl_offset"]
    figures = {name: [] for name in names}
    reads = []
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is None:
            continue
        wordline = data[f"v(rwl{cycle.read})"]
        clock_rise = measure.crossing(time, data["v(clk)"], half, "rise", after=start - 1e-9)
        clock_fall = measure.crossing(time, data["v(clk)"], half, "fall", after=clock_rise)
        start_up = measure.crossing(time, wordline, STROBE * vdd, "rise", after=start - 1e-9)
        wordline_rise = measure.crossing(time, wordline, half, "rise", after=start - 1e-9)
        wordline_fall = measure.crossing(time, wordline, half, "fall", after=wordline_rise)
        sae_rise = measure.crossing(time, data["v(sae)"], half, "rise", after=clock_fall)
        strobe = measure.crossing(time, data["v(sae)"], STROBE * vdd, "rise", after=clock_fall)
        if not clock_rise < wordline_rise < clock_fall < wordline_fall < strobe < start + PERIOD:
            raise measure.MeasureError(f"read at {start:.4g} s: the clock, wordline and strobe edges are out of order")
        figures["rwl_rise"].append(wordline_rise - clock_rise)
        figures["rwl_fall"].append(wordline_fall - clock_fall)
        figures["sae_rise"].append(sae_rise - clock_fall)
        figures["release"].append(at(data, "v(xcol0.rbl)", start_up))
        figures["refl_offset"].append(at(data, "v(xcol0.refl)", strobe) - at(data, "v(vref)", strobe))
        before, after = at(data, "v(q0)", start), at(data, "v(q0)", start + PERIOD)
        if (before < half) != (after < half):
            edge = "rise" if after > before else "fall"
            figures["q_delay"].append(measure.crossing(time, data["v(q0)"], half, edge, after=sae_rise) - sae_rise)
        if drawn:
            storage = at(data, f"v(xcol0.sn{cycle.read})", start)
            inside = (time > start - 1e-9) & (time < clock_fall)
            rbl = data["v(xcol0.rbl)"]
            level = effective_start(time[inside], rbl[inside], wordline[inside], vdd,
                                    lambda line: drawn(storage, line), capacitance)
            up = wordline_up(time[inside], wordline[inside], vdd)[1]
            fall_begin = measure.crossing(time, wordline, WORDLINE_UP * vdd, "fall", after=wordline_rise)
            reads.append({"bit": cycle.expect & 1, "start": level, "start_current": drawn(storage, at(data, "v(xcol0.rbl)", up)),
                          "rise": wordline_rise - clock_rise, "fall_begin": fall_begin - clock_fall,
                          "drop": at(data, "v(xcol0.rbl)", fall_begin) - at(data, "v(xcol0.rbl)", strobe),
                          "end_current": drawn(storage, at(data, "v(xcol0.rbl)", fall_begin))})
    if not figures["rwl_rise"]:
        raise measure.MeasureError("the run holds no read")
    if not figures["q_delay"]:
        raise measure.MeasureError("Q turns over in no read")
    found = {name: float(numpy.mean(values)) for name, values in figures.items()}
    if drawn:
        found["rwl_rise_crossing"], found["rwl_fall_crossing"] = found["rwl_rise"], found["rwl_fall"]
        found |= fit_edges(reads, capacitance)
    return found


def run_edges(where, vdd, point=None, found=None):
    cycles = edge_cycles()
    stop = pattern.rises(cycles)[-2] + PERIOD + 1e-9
    save = ["v(clk)", "v(sae)", "v(rwl1)", "v(rwl2)", "v(q0)", "v(vref)", "v(xcol0.rbl)", "v(xcol0.refl)",
            "v(xcol0.sn1)", "v(xcol0.sn2)"]
    text = column_deck(cycles, stop, save, code=edge_codes(cycles), raw_name="edges.raw")
    log, seconds = simulate(text, where, "edges", point)
    drawn = cell_current(found) if found else None
    capacitance = found["c_rbl"] if found else None
    return read_edges(raw.read(Path(where) / "edges.raw"), cycles, vdd, drawn, capacitance), seconds


# ladder taps and settling

def ladder_deck(vdd, codes=None):
    """Every code at dc with the Thevenin resistance of VREF or, given `codes`, a transient through them, one
    step a LADDER_STEP. The sixteen reference lines stay connected, as while the clock is low."""
    def level(code, bit):
        return f"{{{code >> bit & 1}*vdd}}"

    first = codes[0] if codes else 0
    lines = [spice.netlist(["cells/saurel_ladder.spice"]).rstrip(), "", "vdd vdd 0 {vdd}", "vss vss 0 0",
             "Xladder trim0 trim1 trim2 trim3 trim4 vref vdd vss saurel_ladder", "iprobe vss vref dc 0", "",
             "* trim pins through a real source impedance, 1 ns edges"]
    for bit in range(5):
        points = [f"0 {level(first, bit)}"]
        for index, code in enumerate((codes or [])[1:], 1):
            points += [f"{index * LADDER_STEP * 1e9:.6g}n {level(codes[index - 1], bit)}",
                       f"{index * LADDER_STEP * 1e9 + 1:.6g}n {level(code, bit)}"]
        lines += [f"vs_trim{bit} s_trim{bit} 0 dc {level(first, bit)} pwl({' '.join(points)})",
                  f"rs_trim{bit} s_trim{bit} trim{bit} {pattern.SOURCE_OHMS}"]
    lines += ["", "* the sampling gates held on, and the reference lines",
              "vs_sample s_sample 0 {vdd}", f"rs_sample s_sample sample {pattern.SOURCE_OHMS}",
              "vs_sampleb s_sampleb 0 0", f"rs_sampleb s_sampleb sampleb {pattern.SOURCE_OHMS}"]
    lines += [f"xline{line} vref refl{line} sample sampleb vdd vss refline" for line in range(16)]
    lines += [".subckt refline vref refl on off vdd vss",
              "xn vref on refl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
              "xp vref off refl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
              "cline refl vss 20f", ".ends refline", "", ".control", "save v(vref) v(vdd)"]
    if codes:
        lines += [f"tran 0.1n {len(codes) * LADDER_STEP * 1e9:.6g}n 0 1n", "write ladder.raw"]
    else:
        for code in range(trim.CODES):
            lines += [f"alter vs_trim{bit} dc = {(code >> bit & 1) * vdd:.6g}" for bit in range(5)]
            lines += ["alter iprobe dc = 0", "op", f"let tap_{code} = v(vref)/v(vdd)", f"print tap_{code}",
                      "let tap = v(vref)", "set tap = $&tap", "alter iprobe dc = 20n", "op",
                      f"let thevenin_{code} = (v(vref) - $tap)/20n", f"print thevenin_{code}"]
    lines += ["rusage totalcputime", ".endc"]
    return "\n".join(lines)


def settling(time, line, steps, quarter):
    """Time constant of a first-order step that comes within `quarter` of its end as late as VREF does, for the
    slowest of the steps. VREF's tail is slower than its first 63%, and the tail decides a read after a code
    change. `steps` are the step times, each settling by the next one or the end of the run."""
    time, line = numpy.asarray(time, dtype=float), numpy.asarray(line, dtype=float)
    # each step is judged up to 2 ns before the next, whose edge kicks VREF through the tree
    ends = [step - 2e-9 for step in steps[1:]] + [time[-1]]
    taus = []
    for begin, end in zip(steps, ends):
        inside = (time >= begin) & (time <= end)
        initial = float(numpy.interp(begin, time, line))
        final = float(numpy.interp(end, time, line))
        if abs(final - initial) <= quarter:
            raise measure.MeasureError(f"VREF moves by {abs(final - initial) * 1e3:.3g} mV in the step at {begin:.4g} s, "
                                       f"within a quarter step")
        error = numpy.abs(line[inside] - final) - quarter
        span = time[inside]
        last = numpy.flatnonzero(error > 0)[-1]
        if last + 1 >= len(span) or span[last] - begin > 0.8 * (end - begin):
            raise measure.MeasureError(f"VREF does not settle within a quarter step after the step at {begin:.4g} s")
        late = span[last] + error[last] / (error[last] - error[last + 1]) * (span[last + 1] - span[last])
        taus.append((late - begin) / math.log(abs(final - initial) / quarter))
    return max(taus)


def run_ladder(where, vdd, point=None):
    # the taps and each code's resistance at dc first, then the steps to the top and to the slowest code
    first, dc_seconds = simulate(ladder_deck(vdd), Path(where) / "dc", "ladder", point)
    found = spice.values(first)
    taps = [found.get(f"tap_{code}") for code in range(trim.CODES)]
    resistances = [found.get(f"thevenin_{code}") for code in range(trim.CODES)]
    if None in taps or None in resistances:
        raise measure.MeasureError("the ladder run printed no tap or resistance for some code")
    if any(upper <= lower for lower, upper in zip(taps, taps[1:])):
        raise measure.MeasureError("the ladder's taps do not rise with the code")
    worst = int(numpy.argmax(resistances))
    codes = [0, trim.CODES - 1] + ([worst] if worst != trim.CODES - 1 else [])
    log, seconds = simulate(ladder_deck(vdd, codes), where, "ladder", point)
    data = raw.read(Path(where) / "ladder.raw")
    steps = [index * LADDER_STEP for index in range(1, len(codes))]
    quarter = (taps[-1] - taps[0]) * vdd / (trim.CODES - 1) / 4
    return {"tap_ratio": taps, "vref_tau": settling(data["time"], data["v(vref)"], steps, quarter)}, dc_seconds + seconds


# the transistor reference

def reference_cycles(hold=levels.HOLD):
    """A one into row 0 and a zero into row 15, each held with D at the complement and read, as the level runs
    do on the macro. The zero is written in the cycle that reads the one."""
    return [Cycle(), Cycle(write=0, data=levels.ONES), Cycle(data=levels.ZEROS, pause=hold - PERIOD),
            Cycle(read=0, expect=levels.ONES, write=15, data=levels.ZEROS, group="one"),
            Cycle(data=levels.ONES, pause=hold - PERIOD), Cycle(read=15, expect=levels.ZEROS, data=levels.ONES, group="zero"),
            Cycle()]


def column_levels(data, cycles, vdd):
    """RBL just before SAE rises in the read of the held one and of the held zero."""
    time = data["time"]
    found = {}
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is None:
            continue
        wordline_fall = measure.crossing(time, data[f"v(rwl{cycle.read})"], vdd / 2, "fall", after=start)
        strobe = measure.crossing(time, data["v(sae)"], STROBE * vdd, "rise", after=start)
        if not start < wordline_fall < strobe < start + PERIOD:
            raise measure.MeasureError(f"read at {start:.4g} s: the wordline falls at {wordline_fall:.4g} s, "
                                       f"not before the strobe at {strobe:.4g} s")
        found[cycle.group] = at(data, "v(xcol0.rbl)", strobe)
    for group in ("one", "zero"):
        if group not in found:
            raise measure.MeasureError(f"the run holds no read of a held {group}")
    return {"column_one_v": found["one"], "column_zero_v": found["zero"]}


def run_reference(where, vdd, point=None):
    cycles = reference_cycles()
    save = ["v(clk)", "v(sae)", "v(rwl0)", "v(rwl15)", "v(xcol0.rbl)", "v(xcol0.sn0)", "v(xcol0.sn15)"]
    text = column_deck(cycles, pattern.last_strobe(cycles), save, raw_name="reference.raw")
    log, seconds = simulate(text, where, "reference", point)
    return column_levels(raw.read(Path(where) / "reference.raw"), cycles, vdd), seconds


# the parameter file

def parameters(where=None, point=None, vdd=None, hold=levels.LONG_HOLD):
    """The model's parameters at one corner, from the block runs, each in its own folder under `where`, the CPU
    seconds of each run, and RBL's level at release, which the parameters replace with its effective level.
    `hold` is the length of the hold curves, past which the model holds a level flat."""
    where = Path(where or folder())
    point = point or corner()
    vdd = levels.supply(vdd, point)
    found = {"vdd": vdd}
    seconds = {}
    for name, step in (("capacitance", run_capacitance), ("hold", functools.partial(run_hold, hold=hold)),
                       ("ladder", run_ladder)):
        figures, seconds[name] = step(where / name, vdd, point)
        found.update(figures)
    figures, seconds["read"] = run_read(where / "read", vdd, point, found["c_rbl"])
    found.update(figures)
    # the edges run needs the read table and RBL's capacitance for the effective starting level
    figures, seconds["edges"] = run_edges(where / "edges", vdd, point, found)
    found.update(figures)
    found["latch_offset"] = [0.0] * OFFSETS
    extra = {"rbl_release_v": found["release"], "rwl_rise_crossing_s": found["rwl_rise_crossing"],
             "rwl_fall_crossing_s": found["rwl_fall_crossing"]}
    return {name: found[name] for name in modelparams.ORDER if name in found}, seconds, extra


def characterise(where=None, point=None):
    """The parameters, and the held one's and zero's RBL levels on the transistor column at the same corner."""
    where = Path(where or folder())
    point = point or corner()
    found, seconds, extra = parameters(where, point)
    held, seconds["reference"] = run_reference(where / "reference", found["vdd"], point)
    return found, held | extra, seconds


def source():
    """The column netlist that the runs simulate, as the parameter file names it."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        return "the schematic cells"
    path = Path(given).resolve()
    return str(path.relative_to(corners.ROOT)) if path.is_relative_to(corners.ROOT) else str(path)


def write_parameters(path, found, command, label):
    modelparams.write(path, found, f"{command} at corner {label} from {source()}")


def scalars(found):
    return {name: value for name, value in found.items() if not isinstance(value, (list, tuple))}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(argv):
    here = corner()
    label = f"{here.name} ({here.process}, {levels.supply(point=here):g} V, {here.temp:g} C)"
    if len(argv) == 2 and argv[0] in ("params", "all"):
        if argv[0] == "params":
            found, seconds, column = parameters(point=here)
        else:
            found, column, seconds = characterise(point=here)
        write_parameters(argv[1], found, f"python3 -m saurel.modelruns {' '.join(argv)}", label)
        show(scalars(found) | column | {f"cpu_{name}_s": value for name, value in seconds.items()})
        return 0
    if argv == ["reference"]:
        column, seconds = run_reference(folder() / "reference", levels.supply(point=here), here)
        show(column | {"cpu_reference_s": seconds})
        return 0
    print("usage: python3 -m saurel.modelruns params FILE | all FILE | reference", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
