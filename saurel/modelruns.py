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
# effective capacitance: RBL's over the swing of a read, from CAP_TOP of the supply down to the column's one at the
# strobe, and REFL's between fixed shares of the supply below the top tap that it starts from
CAP_TOP = 0.95
REFL_TOP, REFL_BOTTOM = 0.9, 0.45
CAP_CURRENT = 3e-6
# one cell's share of RBL's capacitance, from a line of PROBE_CAP with an unselected cell on it, so that the
# discharge run's lines, which carry a cell of their own, do not count it twice
PROBE_CAP = 25e-15
PROBE_RAMP = (1e-9, 13e-9)
# the ramps start once the strobe, which fires inside the high phase, and the latch's reset are over, because
# the latch's kick moves the lines by tenths of a volt
CAP_RAMPS = {"rbl": (20e-9, 40e-9), "refl": (46e-9, 66e-9)}
CAP_HIGH = 70e-9
STROBE = 0.1
# read table: the wordline rises and stays at its top, then the bitline steps down the grid, each level held
# long enough for the displacement current of its edge to die away
READ_RISE = 1e-9
WORDLINE_EDGE = 0.2e-9
READ_START = 2e-9
READ_STEP = 2e-9
READ_SETTLE = 0.1e-9
# the discharge run's lines under a wordline that stays up go on this long past the strobe, and the model reads no
# level that such a line passes later
DISCHARGE_PAST = 1e-9
# the model's integration step
MODEL_STEP = 20e-12
# the read runs take the column's own wordline pulse from SHAPE_LEAD before its half-swing rise to SHAPE_TAIL
# after its half-swing fall
SHAPE_LEAD = 0.8e-9
SHAPE_TAIL = 0.6e-9
SHAPE_STEP = 20e-12
# the discharge run's lines are held at the column's RBL through this conductance until the wordline's half-swing
# rise, and let go over HOLD_EDGE, because in the column the precharge's and the reference's edges still move RBL
# while the wordline rises
HOLD_CONDUCTANCE = 10e-3
HOLD_EDGE = 20e-12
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

CELL_NETS = ("sn", "mid", "rwl", "wwlb", "rbl", "wbl", "vrs", "vdd", "vss")


def cell_net(name, row):
    """The cell's own name for a net of the extracted column as seen from the cell in `row`, and vss for a net
    that stays still through a read (another row's nets, the reference line, the latch)."""
    own = {f"sn{row}": "sn", f"xc{row}_mid": "mid", f"rwl{row}": "rwl", f"wwlb{row}": "wwlb", "rbl": "rbl",
           "wbl": "wbl", "vrs": "vrs", "vdd": "vdd", "vss": "vss"}
    return own.get(name.lower(), "vss")


def farads(word):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(f|p|n|u|m)?f?", word.lower())
    if not match:
        raise measure.MeasureError(f"'{word}' is not a capacitance")
    return float(match[1]) * {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match[2]]


def cell_wiring(text, rows=ROWS):
    """The wiring capacitance on the storage and middle nodes of a cell of the extracted column, and between its
    own read wordline and RBL, the mean over its rows, as {(net, net): farads} in the cell's own net names.
    Nothing where the column is the schematic."""
    found = re.search(r"(?ms)^\.subckt\s+saurel_column\b.*?^\.ends", text)
    if not found:
        raise measure.MeasureError("the netlist holds no saurel_column")
    body = re.sub(r"\n\+", " ", found[0])
    capacitors = [line.split()[1:4] for line in body.splitlines() if re.match(r"(?i)c\S*\s", line)]
    wiring = {}
    for row in range(rows):
        for first, second, value in capacitors:
            nets = sorted((cell_net(first, row), cell_net(second, row)), key=CELL_NETS.index)
            if (nets[0] not in ("sn", "mid") or nets[0] == nets[1]) and nets != ["rwl", "rbl"]:
                continue
            wiring[tuple(nets)] = wiring.get(tuple(nets), 0.0) + farads(value) / rows
    return wiring


def netlist_wiring():
    given = os.environ.get("SIGNOFF_NETLIST")
    return cell_wiring(Path(given).read_text()) if given else {}


# the read source

# the source's device currents at dc, on a grid through its rest point, so that the model's interpolation finds
# no current there: vrs from 0.1 V below rest to 0.4 V above it, and the sink's gate across the supply
SOURCE_VRS_STEP = 0.025
SOURCE_VRS_SPAN = (-0.1, 0.4)
SOURCE_GATE_STEP = 0.05
# current pulses into vrs, each as long as a read's discharge, from one column's read to more than sixteen at
# the fast corner, 12 ns apart, by when vrs is back within 0.1 mV of rest: (start, amplitude)
SOURCE_PULSES = ((5e-9, 20e-6), (17e-9, 80e-6), (29e-9, 160e-6), (41e-9, 320e-6), (53e-9, 480e-6))
SOURCE_EDGES = (0.2e-9, 1e-9, 0.5e-9)   # rise, flat top, fall
SOURCE_STOP = 65e-9
SOURCE_TMAX = 10e-12
# the model's steps for the read source to each of its bitline steps
SOURCE_STEPS = 4
# a node of the pulse run that moves less than this is taken as still
STILL = 1e-6
# the sink's gate and the decoupling node inside the read source
GATE, DECAP = "xread.x", "xread.decap"
# the read table's levels of vrs about its rest, which the model holds at the ends
READ_VRS = (-0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25)
# below this a discharge line's current shifts the static sweep's rather than scaling it
SCALED_CURRENT = 1e-9


def source_header(vdd, tap=None):
    """The read source on the ladder's tap 18, or on a source at the tap's level `tap`, which draws no current at
    dc and spares the ladder's network at every point of a sweep."""
    feed = f"vtap vread 0 {tap:.9g}" if tap else "Xladder vss vss vss vss vss vref vread vdd vss saurel_ladder"
    return [spice.netlist(list(SOURCES)).rstrip(), "", ".options klu", "vdd vdd 0 {vdd}", "vss vss 0 0", feed,
            "Xread vread vrs vdd vss saurel_readsource"]


def source_rest_deck(vdd):
    return "\n".join([*source_header(vdd), "", ".control", "op", "let vrs_rest = v(vrs)", f"let gate_rest = v({GATE})",
                      "let tap_rest = v(vread)", "print vrs_rest gate_rest tap_rest", "rusage totalcputime", ".endc"])


def source_grids(vdd, rest, gate):
    """The dc grids through the rest point: vrs over SOURCE_VRS_SPAN around it, and the gate from the lowest step
    above 0 V to the highest below the supply."""
    low, high = (round(span / SOURCE_VRS_STEP) for span in SOURCE_VRS_SPAN)
    vrs = [rest + index * SOURCE_VRS_STEP for index in range(low, high + 1)]
    below, above = int(gate / SOURCE_GATE_STEP + 1e-9), int((vdd - gate) / SOURCE_GATE_STEP + 1e-9)
    return vrs, [gate + index * SOURCE_GATE_STEP for index in range(-below, above + 1)]


def source_table_deck(vdd, vrs, gate, tap):
    """Both nodes forced at every point of the grids: the currents that the source's devices drive into vrs and
    into the sink's gate."""
    return "\n".join([*source_header(vdd, tap), f"vforce vrs 0 {vrs[0]:.9g}", f"vgate {GATE} 0 {gate[0]:.9g}", "",
                      ".control",
                      f"dc vgate {gate[0]:.9g} {gate[-1] + SOURCE_GATE_STEP / 2:.9g} {SOURCE_GATE_STEP:g} "
                      f"vforce {vrs[0]:.9g} {vrs[-1] + SOURCE_VRS_STEP / 2:.9g} {SOURCE_VRS_STEP:g}",
                      "wrdata source_table.txt v(vrs) v({GATE}) i(vforce) i(vgate)".replace("{GATE}", GATE),
                      "rusage totalcputime", ".endc"])


def source_pulses():
    """PWL points of the current pulses into vrs."""
    rise, top, fall = SOURCE_EDGES
    points = [(0.0, 0.0)]
    for start, amplitude in SOURCE_PULSES:
        points += [(start, 0.0), (start + rise, amplitude), (start + rise + top, amplitude),
                   (start + rise + top + fall, 0.0)]
    return points


def source_step_deck(vdd, load):
    """The source with the macro's load on vrs, driven by the current pulses."""
    points = " ".join(f"{time * 1e9:.6g}n {current:.6g}" for time, current in source_pulses())
    return "\n".join([*source_header(vdd), f"Cload vrs vss {load * 1e15:.6g}f", f"iread vss vrs pwl({points})", "",
                      ".options klu method=gear", f".tran 1p {SOURCE_STOP * 1e9:.6g}n 0 {SOURCE_TMAX * 1e12:.6g}p",
                      f".save v(vrs) v({GATE}) v({DECAP})", ".control", "run", "write source.raw",
                      "rusage totalcputime", ".endc"])


def source_tables(path, vrs, gate):
    """The dc currents into vrs and into the gate, vrs-major, from the table run's output."""
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape != (len(vrs) * len(gate), 8):
        raise measure.MeasureError(f"{path} holds {rows.shape[0]} points of {rows.shape[1]} values, not "
                                   f"{len(vrs) * len(gate)} of 8")
    if not (numpy.allclose(rows[:, 1], numpy.repeat(vrs, len(gate)), atol=1e-6)
            and numpy.allclose(rows[:, 3], numpy.tile(gate, len(vrs)), atol=1e-6)):
        raise measure.MeasureError(f"{path} does not follow the grids")
    if not numpy.all(numpy.isfinite(rows)):
        raise measure.MeasureError(f"{path} holds a current that is not finite")
    # ngspice gives a source's current into its positive node, which is the current that the devices drive
    # into the node that the source holds
    return [float(value) for value in rows[:, 5]], [float(value) for value in rows[:, 7]]


def source_fit(found, time, vrs, gate, decap, current):
    """The capacitance of vrs and of the sink's gate, the resistor to the decoupling and its capacitance, by
    least squares on the source's node equations along the pulse run, each term weighed by its largest value:

        c_gate dgate/dt = gate_current(vrs, gate)
        c_vrs dvrs/dt = current + source_current(vrs, gate) - (vrs - decap) / r_zero
        c_decap ddecap/dt = (vrs - decap) / r_zero"""
    if min(numpy.ptp(values) for values in (vrs, gate, decap)) < STILL:
        raise measure.MeasureError("a node of the read source does not move in the pulse run")
    slope = [numpy.gradient(values, time) for values in (vrs, gate, decap)]
    into_vrs = table_at(found, "source_current", vrs, gate)
    into_gate = table_at(found, "gate_current", vrs, gate)
    zero = numpy.zeros_like(time)
    # unknowns: c_gate, c_vrs, 1 / r_zero, c_decap
    terms = numpy.vstack([numpy.column_stack([slope[1], zero, zero, zero]),
                          numpy.column_stack([zero, slope[0], vrs - decap, zero]),
                          numpy.column_stack([zero, zero, -(vrs - decap), slope[2]])])
    wanted = numpy.concatenate([into_gate, current + into_vrs, zero])
    scale = numpy.abs(terms).max(axis=0)
    solved = numpy.linalg.lstsq(terms / scale, wanted, rcond=None)[0] / scale
    if not numpy.all(solved > 0):
        raise measure.MeasureError(f"the read source's fit gives a value that is not positive: {solved}")
    c_gate, c_vrs, conductance, c_decap = (float(value) for value in solved)
    return {"c_vrs": c_vrs, "c_gate": c_gate, "r_zero": 1 / conductance, "c_decap": c_decap}


def table_at(found, name, vrs, gate):
    """Bilinear interpolation of a source table at arrays of vrs and gate, held at the grids' ends."""
    grid_vrs, grid_gate = numpy.asarray(found["source_vrs"]), numpy.asarray(found["source_gate"])
    table = numpy.asarray(found[name]).reshape(len(grid_vrs), len(grid_gate))
    p = numpy.interp(vrs, grid_vrs, numpy.arange(len(grid_vrs)))
    q = numpy.interp(gate, grid_gate, numpy.arange(len(grid_gate)))
    i = numpy.minimum(numpy.floor(p).astype(int), len(grid_vrs) - 2)
    j = numpy.minimum(numpy.floor(q).astype(int), len(grid_gate) - 2)
    a, b = p - i, q - j
    return ((1 - a) * ((1 - b) * table[i, j] + b * table[i, j + 1])
            + a * ((1 - b) * table[i + 1, j] + b * table[i + 1, j + 1]))


class Source:
    """The model's read source: vrs, the sink's gate and the decoupling node, from rest, stepped by forward
    Euler in SOURCE_STEPS steps to each of the model's steps, as the model steps them."""

    def __init__(self, found):
        self.r_zero, self.c_vrs, self.c_gate, self.c_decap = (found[name] for name in ("r_zero", "c_vrs", "c_gate", "c_decap"))
        self.grid_vrs, self.grid_gate = numpy.asarray(found["source_vrs"]), numpy.asarray(found["source_gate"])
        shape = (len(self.grid_vrs), len(self.grid_gate))
        self.into_vrs = numpy.asarray(found["source_current"], dtype=float).reshape(shape)
        self.into_gate = numpy.asarray(found["gate_current"], dtype=float).reshape(shape)
        self.vrs, self.gate, self.decap = found["vrs_rest"], found["gate_rest"], found["vrs_rest"]

    def currents(self):
        p = float(numpy.interp(self.vrs, self.grid_vrs, numpy.arange(len(self.grid_vrs))))
        q = float(numpy.interp(self.gate, self.grid_gate, numpy.arange(len(self.grid_gate))))
        i, j = min(int(p), len(self.grid_vrs) - 2), min(int(q), len(self.grid_gate) - 2)
        a, b = p - i, q - j
        return [(1 - a) * ((1 - b) * table[i, j] + b * table[i, j + 1]) + a * ((1 - b) * table[i + 1, j] + b * table[i + 1, j + 1])
                for table in (self.into_vrs, self.into_gate)]

    def advance(self, current, span):
        step = span / SOURCE_STEPS
        for _ in range(SOURCE_STEPS):
            into_vrs, into_gate = self.currents()
            through = (self.vrs - self.decap) / self.r_zero
            self.vrs, self.gate, self.decap = (self.vrs + (current + into_vrs - through) * step / self.c_vrs,
                                               self.gate + into_gate * step / self.c_gate,
                                               self.decap + through * step / self.c_decap)


def source_error(found, time, vrs):
    """The model's source driven by the pulses, in 20 ps steps of the pulses' current, against the pulse run:
    the largest difference of vrs while a pulse or its first 2 ns after it lasts."""
    points = source_pulses()
    model = Source(found)
    worst, now = 0.0, 0.0
    rise, top, fall = SOURCE_EDGES
    while now < SOURCE_STOP - MODEL_STEP:
        current = float(numpy.interp(now, *zip(*points)))
        model.advance(current, MODEL_STEP)
        now += MODEL_STEP
        if any(start <= now <= start + rise + top + fall + 2e-9 for start, _ in SOURCE_PULSES):
            worst = max(worst, abs(model.vrs - float(numpy.interp(now, time, vrs))))
    return worst


def run_source(where, vdd, point=None):
    """The read source's rest, its dc tables, and the capacitances and resistor fitted to the pulse run with the
    macro's load on vrs, with the fit's largest error of vrs over the pulses."""
    where = Path(where)
    log, seconds = simulate(source_rest_deck(vdd), where, "rest", point)
    rest = spice.values(log)
    if not {"vrs_rest", "gate_rest", "tap_rest"} <= set(rest):
        raise measure.MeasureError("the read source's rest run printed no vrs, gate or tap level")
    found = {"vrs_rest": rest["vrs_rest"], "gate_rest": rest["gate_rest"]}
    found["source_vrs"], found["source_gate"] = source_grids(vdd, found["vrs_rest"], found["gate_rest"])
    text = source_table_deck(vdd, found["source_vrs"], found["source_gate"], rest["tap_rest"])
    log, more = simulate(text, where, "table", point)
    seconds += more
    found["source_current"], found["gate_current"] = source_tables(where / "source_table.txt", found["source_vrs"],
                                                                    found["source_gate"])
    log, more = simulate(source_step_deck(vdd, sum(vrs_load())), where, "pulses", point)
    seconds += more
    data = raw.read(where / "source.raw")
    time = data["time"]
    even = numpy.arange(time[0], time[-1], 1e-12)
    nodes = [numpy.interp(even, time, data[f"v({name})"]) for name in ("vrs", GATE, DECAP)]
    current = numpy.interp(even, *zip(*source_pulses()))
    found.update(source_fit(found, even, *nodes, current))
    return found, source_error(found, time, data["v(vrs)"]), seconds


# read current table

# the read source and the ladder tap that feeds it, as the read deck includes them
SOURCES = ("cells/saurel_ladder.spice", "cells/saurel_readsource.spice")


def wordline_points(shape):
    """PWL points of a read deck's wordline: `shape` is (time after the half-swing rise, share of the supply)
    pairs, placed so that the rise falls at READ_RISE. Without a shape, a linear edge that stays up."""
    shape = shape or [(-WORDLINE_EDGE / 2, 0.0), (WORDLINE_EDGE / 2, 1.0)]
    if READ_RISE + shape[0][0] <= 0:
        raise measure.MeasureError(f"the wordline shape starts {-shape[0][0]:.4g} s before its crossing, "
                                   f"ahead of the deck's start")
    points = ["0 0"] + [f"{(READ_RISE + when) * 1e9:.6g}n {{{share:.6g}*vdd}}" for when, share in shape]
    return " ".join(points)


def rising(shape):
    """The pulse up to its first point at its top, after which a deck's wordline stays there."""
    if not shape:
        return shape
    top = max(range(len(shape)), key=lambda index: (shape[index][1], -index))
    return shape[:top + 1]


def read_deck(vdd, sn_grid, rbl_grid, vrs_grid, cells=("cells/saurel_bitcell.spice",), wiring=None, wordline=None):
    """For each level of vrs, one selected cell for each storage-node level, all on one bitline, with their
    storage nodes left floating from that level, so that each keeps the boost that the rising wordline gives it
    through the read device. The bitline then steps down the grid, and the unselected cells, holding ones with
    vrs at its first level above the lowest (rest), give the leakage. `wiring` adds the drawn cell's capacitance
    to each selected cell. `wordline` is the column's own wordline pulse (see wordline_points), whose rise the
    deck takes before it holds the wordline at the pulse's top. The storage devices' sources sit on ideal
    sources, because together the cells draw far more than a column does."""
    lines = [spice.netlist(list(cells)).rstrip(), "", "vdd vdd 0 {vdd}", "vss vss 0 0", "vwwlb wwlb 0 {vdd}",
             "vwbl wbl 0 0", "vheld held 0 {vdd}", f"vrwl rwl 0 pwl({wordline_points(rising(wordline))})"]
    points = [f"0 {rbl_grid[-1]:.6g}"]
    for index, level in enumerate(reversed(rbl_grid)):
        begin = READ_START + index * READ_STEP
        points += [f"{begin * 1e9:.6g}n {points[-1].split()[1]}", f"{(begin + 20e-12) * 1e9:.6g}n {level:.6g}"]
    lines += [f"vrbl rbl 0 pwl({' '.join(points)})", "", "* the levels of vrs",
              *(f"vsource{step} vrs{step} 0 {level:.9g}" for step, level in enumerate(vrs_grid)), "",
              "* an ammeter to each selected cell and one to the unselected"]
    lines += [f"vrs vrs 0 {vrs_grid[READ_VRS.index(0.0)]:.9g}"]
    for step in range(len(vrs_grid)):
        for index, level in enumerate(sn_grid):
            name = f"{step}_{index}"
            lines += [f"vsel{name} rbl rbl{name} 0",
                      f"Xsel{name} wbl wwlb rbl{name} rwl sn{name} vrs{step} vdd vss saurel_bitcell",
                      f".ic v(sn{name})={level:.6g}",
                      *wires(wiring, name, {"sn": f"sn{name}", "mid": f"xsel{name}.mid", "vrs": f"vrs{step}"})]
    lines += ["vleak rbl rbl_leak 0"]
    lines += [f"Xoff{row} wbl wwlb rbl_leak vss held vrs vdd vss saurel_bitcell" for row in range(1, ROWS)]
    begin, end = PROBE_RAMP
    ramp = f"0 0 {begin * 1e9:.6g}n 0 {begin * 1e9 + 0.2:.6g}n {CAP_CURRENT:.6g} {end * 1e9:.6g}n {CAP_CURRENT:.6g} {end * 1e9 + 0.2:.6g}n 0"
    lines += ["", "* a line with an unselected cell, discharged at a constant current", f"Cprobe probe vss {PROBE_CAP * 1e15:.6g}f",
              "Xprobe wbl wwlb probe vss snprobe vrs vdd vss saurel_bitcell", f".ic v(probe)={vdd:.6g} v(snprobe)={vdd:.6g}",
              f"iprobe probe vss pwl({ramp})",
              *wires(wiring, "probe", {"sn": "snprobe", "mid": "xprobe.mid", "rwl": "vss", "rbl": "probe"})]
    stop = READ_START + len(rbl_grid) * READ_STEP
    save = " ".join(["v(rbl)", "i(vleak)", "v(probe)", *(f"i(vsel{step}_{index})" for step in range(len(vrs_grid))
                                                         for index in range(len(sn_grid)))])
    # gear integration, because the trapezoidal rule rings on the currents into the stepped bitline
    lines += ["", ".options klu method=gear", f".tran 10p {stop * 1e9:.6g}n 0 100p", f".save {save}",
              ".control", "run", "write read.raw", "rusage totalcputime", ".endc"]
    return "\n".join(lines)


def cell_share(data, top, bottom):
    """The capacitance that one unselected cell and its wiring add to RBL between `top` and `bottom` (volts),
    from the read run's probe line."""
    if "v(probe)" not in data:
        raise measure.MeasureError("the read run holds no probe line")
    return capacitance(data["time"], data["v(probe)"], CAP_CURRENT, *PROBE_RAMP, top, bottom) - PROBE_CAP


def wires(wiring, name, nodes):
    """Capacitors of the drawn cell's `wiring` on one cell, whose nets are named in `nodes`."""
    return [f"Cwire{name}_{first}_{second} {nodes.get(first, first)} {nodes.get(second, second)} {value * 1e15:.6g}f"
            for (first, second), value in sorted((wiring or {}).items())]


def discharge_deck(vdd, sn_grid, capacitance, start, stop, cells=("cells/saurel_bitcell.spice",), wiring=None,
                   wordline=None, pulsed=None, load=(0.0, 0.0), sources=SOURCES):
    """For each storage-node level, a line of RBL's `capacitance` held at `start` until the wordline's half-swing
    rise, and then discharged by its cell until `stop`, as a read does, under the rise of the column's
    `wordline` held at its top. A falling bitline pulls the middle node and, through the storage device's gate,
    the storage node down with it, and that charge is drawn from the cell's current, so a static sweep reads
    high, most where the line has fallen furthest. `pulsed` names further storage-node levels, each with a line
    under the whole pulse, the wordline's fall included.

    Each line has a read source of its own on the ladder's tap, with the current of 15 more columns like its own
    and of the 240 unselected cells of the macro, copied from one cell each, and the wire and junction
    capacitance on vrs of its own column and of the 15 others (`load`), placed on either side of the copies as
    in the column runs. The read source then rises as it does where all 16 columns read the same level, as in
    every sequence that the model is run with. The followers take the tap through a buffer, because the
    macro's tap feeds one follower, not one a level."""
    lines = [spice.netlist([*cells, *sources]).rstrip(), "", "vdd vdd 0 {vdd}", "vss vss 0 0", "vwwlb wwlb 0 {vdd}",
             "vwbl wbl 0 0", "vheld held 0 {vdd}", f"vrwl rwl 0 pwl({wordline_points(rising(wordline))})"]
    if pulsed:
        lines += [f"vpulse pulse 0 pwl({wordline_points(wordline)})"]
    lines += [f"vhold hold 0 pwl(0 1 {(READ_RISE - HOLD_EDGE) * 1e9:.6g}n 1 {READ_RISE * 1e9:.6g}n 0)"]
    lines += ["", "Xladder vss vss vss vss vss vref vread vdd vss saurel_ladder", "evread vreadcopy 0 vread 0 1"]
    names = [(str(index), level, "rwl") for index, level in enumerate(sn_grid)]
    names += [(name, level, "pulse") for name, level in (pulsed or {}).items()]
    for name, level, gate in names:
        lines += ["", *discharge_line(name, level, gate, vdd, capacitance, start, wiring, load)]
    save = " ".join(f"v(free{name}) i(vfree{name}) v(vrs{name})" for name, _, _ in names)
    lines += ["", ".options klu method=gear", f".tran 10p {stop * 1e9:.6g}n 0 20p", f".save {save}",
              ".control", "run", "write discharge.raw", "rusage totalcputime", ".endc"]
    return "\n".join(lines)


def discharge_line(name, level, gate, vdd, capacitance, start, wiring, load):
    """One line of the discharge run, its cell on wordline `gate`, and its read source with the macro's load."""
    more_selected, more_unselected = pattern.COLUMNS - 1, pattern.COLUMNS * (ROWS - 1) - 1
    return [f"Cfree{name} free{name} vss {capacitance * 1e15:.6g}f", f"vfree{name} free{name} cell{name} 0",
            f"Xfree{name} wbl wwlb cell{name} {gate} sn{name} vrs{name} vdd vss saurel_bitcell",
            f".ic v(sn{name})={level:.6g} v(free{name})={start:.6g}",
            f"Bhold{name} free{name} vss i={HOLD_CONDUCTANCE:g}*v(hold)*(v(free{name})-{start:.6g})",
            f"Xsource{name} vreadcopy source{name} vdd vss saurel_readsource",
            f"Cown{name} vrs{name} vss {load[0] * 1e15:.6g}f", f"Cload{name} source{name} vss {load[1] * 1e15:.6g}f",
            f"vsource{name} vrs{name} source{name} 0", f"fsource{name} vss source{name} vsource{name} {more_selected}",
            f"Xoff{name} wbl wwlb vdd vss snoff{name} off{name} vdd vss saurel_bitcell",
            f".ic v(snoff{name})={vdd:.6g}",
            f"voff{name} off{name} source{name} 0", f"foff{name} vss source{name} voff{name} {more_unselected}",
            *wires(wiring, f"free{name}", {"sn": f"sn{name}", "mid": f"xfree{name}.mid", "rwl": gate,
                                           "rbl": f"free{name}", "vrs": f"vrs{name}"}),
            *wires(wiring, f"off{name}", {"sn": f"snoff{name}", "mid": f"xoff{name}.mid", "rbl": "vdd", "rwl": "vss",
                                          "vrs": f"off{name}"})]


def read_table(data, sn_grid, rbl_grid, vrs_grid, freed=None):
    """Read current by the level of vrs, by the storage node's level before the read and by RBL, sampled at the
    end of each bitline step, and the unselected cells' leakage against RBL. `freed` is the discharge run, whose
    lines give the current at the levels they pass, with vrs where they pass them. The charge that the falling
    line pulls out of the cell grows with the cell's current, so the static sweep's currents at every level of
    vrs are scaled by the line's share of the static current there, or shifted where that is below
    SCALED_CURRENT."""
    names = ["time", "v(rbl)", "i(vleak)", *(f"i(vsel{step}_{index})" for step in range(len(vrs_grid))
                                             for index in range(len(sn_grid)))]
    for name in names:
        if name not in data:
            raise measure.MeasureError(f"the read run holds no {name}")
    if f"i(vsel0_{len(sn_grid)})" in data or f"i(vsel{len(vrs_grid)}_0)" in data:
        raise measure.MeasureError("the read run holds more levels than the grids")
    stop = READ_START + len(rbl_grid) * READ_STEP
    if data["time"][-1] < stop - 1e-12:
        raise measure.MeasureError(f"the read run ends at {data['time'][-1]:.4g} s, before the last step at {stop:.4g} s")
    times = [READ_START + (index + 1) * READ_STEP - READ_SETTLE for index in range(len(rbl_grid))][::-1]
    sample = lambda name: [float(numpy.interp(when, data["time"], data[name])) for when in times]
    if not numpy.allclose(sample("v(rbl)"), rbl_grid, atol=1e-6):
        raise measure.MeasureError("the bitline's steps are not the grid")
    current = numpy.array([[sample(f"i(vsel{step}_{index})") for index in range(len(sn_grid))]
                           for step in range(len(vrs_grid))])
    leak = sample("i(vleak)")
    if freed is not None:
        for index in range(len(sn_grid)):
            for spot, passed in enumerate(discharge(freed, index, rbl_grid)):
                if passed is None:
                    continue
                drawn, vrs = passed
                static = float(numpy.interp(vrs, vrs_grid, current[:, index, spot]))
                if abs(static) > SCALED_CURRENT:
                    current[:, index, spot] *= drawn / static
                else:
                    current[:, index, spot] += drawn - static
    if not numpy.all(numpy.isfinite(current)) or not numpy.all(numpy.isfinite(leak)):
        raise measure.MeasureError("a current of the read run is not finite")
    return current.tolist(), leak


def discharge(data, index, rbl_grid):
    """The current of the cell that discharges its own line, and vrs, as the line falls through each level of
    the grid, None where the line never gets there. The rising wordline kicks the line up first, and the levels
    above that peak take the current at the highest level that the line passes, because the static sweep's
    current, with the wordline long up, is many times what the cell draws at the start of a read."""
    time, line, current = data["time"], data[f"v(free{index})"], data[f"i(vfree{index})"]
    vrs = data.get(f"v(vrs{index})")
    if vrs is None:
        raise measure.MeasureError(f"line {index} of the discharge run holds no vrs")
    if not (numpy.all(numpy.isfinite(line)) and numpy.all(numpy.isfinite(current)) and numpy.all(numpy.isfinite(vrs))):
        raise measure.MeasureError(f"line {index} of the read run is not finite")
    peak = int(numpy.argmax(line))
    time, line, current, vrs = time[peak:], line[peak:], current[peak:], vrs[peak:]
    found = []
    for level in rbl_grid:
        below = numpy.flatnonzero(line <= level)
        if line[0] <= level or len(below) == 0:
            found.append(None)
            continue
        last = below[0]
        share = (line[last - 1] - level) / (line[last - 1] - line[last])
        found.append(tuple(float(values[last - 1] + share * (values[last] - values[last - 1]))
                           for values in (current, vrs)))
    passed = [spot for spot, level in enumerate(rbl_grid) if level < line[0] and numpy.any(line <= level)]
    if passed:
        found = [found[passed[-1]] if level >= line[0] else value for level, value in zip(rbl_grid, found)]
    return found


def run_read(where, vdd, vrs_grid, point=None, capacitance=None, wordline=None, release=None, strobe=None,
             pulsed=None, one=None):
    """The read table and the unselected cells' leakage, and the discharge run (None without RBL's capacitance).
    The discharge run's lines are let go at `release`, the column's RBL at the wordline's half-swing rise, and
    run until DISCHARGE_PAST after `strobe`, the strobe's time after the wordline's half-swing rise. `pulsed`
    are the storage-node levels that also get a line under the whole wordline pulse. Each line carries RBL's
    `capacitance`, measured from CAP_TOP of the supply down to `one`, less one cell's share over that swing."""
    sn_grid, rbl_grid = grid(vdd + SN_HEADROOM), grid(vdd + RBL_HEADROOM)
    wiring = netlist_wiring()
    text = read_deck(vdd, sn_grid, rbl_grid, vrs_grid, wiring=wiring, wordline=wordline)
    log, seconds = simulate(text, where, "read", point)
    data = raw.read(Path(where) / "read.raw")
    freed = None
    if capacitance:
        line = capacitance - cell_share(data, CAP_TOP * vdd, one)
        stop = READ_RISE + strobe + DISCHARGE_PAST
        text = discharge_deck(vdd, sn_grid, line, release or vdd, stop, wiring=wiring, wordline=wordline,
                              pulsed=pulsed, load=vrs_load())
        log, more = simulate(text, where, "discharge", point)
        seconds += more
        freed = raw.read(Path(where) / "discharge.raw")
    current, leak = read_table(data, sn_grid, rbl_grid, vrs_grid, freed)
    return ({"read_vrs": list(vrs_grid), "read_sn": sn_grid, "read_rbl": rbl_grid, "read_current": current,
             "leak_current": leak}, freed, seconds)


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


def vrs_load(path=LOADS):
    """The wire and junction capacitance on vrs of one column and of the other 15, from the load file."""
    found = [value for _, net, _, value in column_loads(path) if net == "vrs"]
    if len(found) != 1:
        raise measure.MeasureError(f"{path} holds {len(found)} capacitors on vrs, not one")
    return found[0] / (pattern.COLUMNS - 1), found[0]


def top_wire(path=LOADS):
    """The load file's wire of the macro top, Cck less Cwenb, on each net that carries it."""
    total = {net: value for _, net, _, value in column_loads(path)}
    wire = total["ck"] - total["wenb"]
    return [f"Cwire_{net} {net} vss {wire * 1e15:.4g}f" for net in TOP_WIRED]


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
                raw_name="column.raw", high=HIGH, copies=None):
    """`columns` columns with their write drivers, timing, row drivers, ladder and read source. The columns that
    the deck leaves out draw on the read source through `copies`, (columns, count): count more copies of the
    current that those columns together draw from vrs. Without it, column 0 stands for every column left out.
    One group of copied columns a deck: two groups, each copied into vrs, held the hold's steps at some 3 ns, against
    100 ns with one."""
    absent = pattern.COLUMNS - columns
    copied, count = copies or ((0,), absent)
    if count * len(copied) != absent or not set(copied) <= set(range(columns)):
        raise ValueError(f"{count} copies of columns {copied} cannot stand for the {absent} columns left out")
    waves = pattern.stimulus(cycles, high)
    names = ["clk", "re", "we", *(f"ra{bit}" for bit in range(4)), *(f"wa{bit}" for bit in range(4)),
             *(f"d{column}" for column in range(columns))]
    bus = lambda name: " ".join(f"{name}{row}" for row in range(ROWS))
    lines = [spice.netlist(["cells/saurel_timing.spice", "cells/saurel_rowdrv.spice", "cells/saurel_wbldrv.spice",
                            "cells/saurel_column.spice", "cells/saurel_ladder.spice",
                            "cells/saurel_readsource.spice"]).rstrip(),
             ".options klu", "", "vdd vdd 0 {vdd}", "vss vss 0 0", "", "* inputs through a real source impedance"]
    for name in names:
        text = " ".join(f"{time * 1e9:.6g}n {{{value}*vdd}}" for time, value in waves[name])
        lines += [f"vs_{name} s_{name} 0 pwl({text})", f"rs_{name} s_{name} {name} {pattern.SOURCE_OHMS}"]
    lines += ["", *trim_sources(code), "",
              "Xtiming clk ck ckb rwinb sae preb pre wen wenb vdd vss saurel_timing",
              f"Xrows ra0 ra1 ra2 ra3 re wa0 wa1 wa2 wa3 we ck ckb rwinb wen wenb {bus('rwl')} {bus('wwlb')} vdd vss saurel_rowdrv",
              "Xladder trim0 trim1 trim2 trim3 trim4 vref vread vdd vss saurel_ladder",
              "Xread vread vrs vdd vss saurel_readsource"]
    clocks = ["ck", "ckb", "wen", "wenb"]
    shared = [f"rwl{row}" for row in range(ROWS)] + [f"wwlb{row}" for row in range(ROWS)] + ["preb", "pre", "vref", "sae"]
    for column in range(columns):
        name = lambda net: f"{net}copy" if column in copied else net
        lines += [f"Xwrite{column} d{column} {' '.join(map(name, clocks))} wbl{column} vdd vss saurel_wbldrv",
                  f"Xcol{column} wbl{column} {' '.join(map(name, shared))} q{column} {name('vrs')} vdd vss saurel_column",
                  f"Xload{column} q{column} qn{column} vdd vss saurel_inv", f"Cload{column} q{column} vss 5f"]

    lines += ["", "* the clock wire of the macro top", *top_wire()]
    names = " and ".join(str(column) for column in copied)
    lines += ["", f"* the other {absent} columns draw on every shared net as column{'s' if len(copied) > 1 else ''} "
              f"{names} {'do' if len(copied) > 1 else 'does'}, {count} times over",
              "vsource0 vrscopy vrs 0", f"fabsent vss vrs vsource0 {count}"]
    for net in clocks + shared:
        lines += [f"vcopy_{net} {net} {net}copy 0", f"fcopy_{net} {net} vss vcopy_{net} {count}"]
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

def capacitance(time, line, current, start, end, top, bottom):
    """Charge drawn over the voltage it took, from `top` down to `bottom` (volts), while a constant current is
    drawn from the line between `start` and `end`."""
    if not top > bottom:
        raise measure.MeasureError(f"the capacitance is asked for from {top:.4g} V up to {bottom:.4g} V")
    upper = measure.crossing(time, line, top, "fall", after=start)
    lower = measure.crossing(time, line, bottom, "fall", after=upper)
    if lower > end:
        raise measure.MeasureError(f"the line falls to {bottom:.4g} V only after the current stops")
    return current * (lower - upper) / (top - bottom)


def capacitances(data, vdd, one):
    """RBL's capacitance from CAP_TOP of the supply down to `one`, a one's level at the strobe, and REFL's."""
    time = data["time"]
    rbl, refl = CAP_RAMPS["rbl"], CAP_RAMPS["refl"]
    return {"c_rbl": capacitance(time, data["v(xcol0.rbl)"], CAP_CURRENT, *rbl, CAP_TOP * vdd, one),
            "c_refl": capacitance(time, data["v(xcol0.refl)"], CAP_CURRENT, *refl, REFL_TOP * vdd, REFL_BOTTOM * vdd)}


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
    return raw.read(Path(where) / "capacitance.raw"), seconds


# wordline edges, strobe and release level

def edge_cycles():
    """A one into row 1 and a zero into row 2, then reads of 1, 2 and 1. The ones are read at the top code and
    the zero at the bottom code, so that every read turns Q over at any corner, and VREF settles in between.
    Every read follows a pause with the clock low, as the reads after a hold do: the first read's wordline
    fell 17 ps early at tt straight after a write cycle."""
    return [Cycle(), Cycle(write=1, data=1), Cycle(write=2, data=0), Cycle(pause=levels.SETTLE),
            Cycle(read=1, expect=1, pause=levels.SETTLE), Cycle(read=2, expect=0, pause=levels.SETTLE),
            Cycle(read=1, expect=1), Cycle()]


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


def drive(found, storage, selected=True):
    """The current of a line whose cell holds `storage` on the read_vrs and read_rbl grids, as the model sets it
    up for a read: the cell's own with the leakage of the 15 beside it, or with the wordline down the leakage of
    all 16."""
    table = numpy.asarray(found["read_current"])
    leak = numpy.asarray(found["leak_current"])
    if not selected:
        return numpy.tile(leak * ROWS / (ROWS - 1), (len(found["read_vrs"]), 1))
    return numpy.array([[numpy.interp(storage, found["read_sn"], table[step, :, spot])
                         for spot in range(len(found["read_rbl"]))] for step in range(len(found["read_vrs"]))]) + leak


def bitline(found, currents, line, vrs):
    """A line's current from its `currents` of drive, at RBL `line` and at `vrs`."""
    row = [numpy.interp(line, found["read_rbl"], values) for values in currents]
    return float(numpy.interp(vrs, found["read_vrs"], row))


def integrate(line, currents, found, span, source):
    """RBL after `span` of the model's forward Euler steps on `currents` (see drive), the last step cut to land
    on the span's end. Every column of the macro draws the same current into the read `source`."""
    done = 0.0
    while span - done > 1e-15:
        step = min(MODEL_STEP, span - done)
        drawn = bitline(found, currents, line, source.vrs)
        line -= drawn * step / found["c_rbl"]
        source.advance(pattern.COLUMNS * drawn, step)
        done += step
    return line


def model_read(found, storage, end, kick):
    """RBL at the strobe in the model's read of a cell at `storage` in every column: from v_precharge at
    read_delay, with the read source at rest, to `end` on the cell's current, then the step `kick`, then the
    leakage alone until the strobe."""
    source = Source(found)
    line = integrate(found["v_precharge"], drive(found, storage), found, end - found["read_delay"], source)
    return integrate(line + kick, drive(found, storage, selected=False), found, found["sae_rise"] - end, source)


def line_start(data, index):
    """The peak of a discharge line, where the rising wordline's kick gives way to the cell's current, as
    (level, time), and the time at which the line has fallen halfway from there to its lowest level."""
    time, line = data["time"], data[f"v(free{index})"]
    peak = int(numpy.argmax(line))
    middle = (line[peak] + numpy.min(line)) / 2
    if not line[peak] - numpy.min(line) > GRID_STEP:
        raise measure.MeasureError(f"discharge line {index} falls by only {(line[peak] - numpy.min(line)) * 1e3:.3g} mV")
    return float(line[peak]), float(time[peak]), middle, measure.crossing(time, line, middle, "fall", after=time[peak])


def read_start(found, freed):
    """The model's starting level and the delay of its start after the wordline's half-swing rise, from the
    discharge run's line of a fresh one (interpolated at write_one): the read starts at the line's peak, and at
    the time that brings the model's integration of the table, in 20 ps steps as the model takes them, to the
    line's halfway level when the line gets there, with the read source drawn on by all 16 columns. The table
    cannot follow the wordline's rise, when the cell's current grows with time at a nearly constant RBL, and the
    delay stands in for it."""
    sn = found["read_sn"]
    lower = int(numpy.clip(numpy.searchsorted(sn, found["write_one"]) - 1, 0, len(sn) - 2))
    share = (found["write_one"] - sn[lower]) / (sn[lower + 1] - sn[lower])
    below, above = line_start(freed, lower), line_start(freed, lower + 1)
    level, middle, reached = (below[index] + share * (above[index] - below[index]) for index in (0, 2, 3))

    currents, capacitance, source = drive(found, found["write_one"]), found["c_rbl"], Source(found)
    line, spent = level, 0.0
    while line > middle:
        current = bitline(found, currents, line, source.vrs)
        if not current > 0:
            raise measure.MeasureError(f"the table draws no current from a fresh one at {line:.4g} V")
        step = min(MODEL_STEP, (line - middle) * capacitance / current)
        line -= current * step / capacitance
        source.advance(pattern.COLUMNS * current, step)
        spent += step
    return {"v_precharge": level, "read_delay": reached - spent - READ_RISE}


def read_end(found, freed):
    """The end of the model's read after the wordline's half-swing rise, and RBL's step there, so that the
    model's reads of a fresh one and a fresh zero reach, at the strobe, the levels of the discharge run's lines
    under the whole wordline pulse. The table cannot follow the wordline's fall, during which the cell's current
    dies away and the wordline pulls charge out of RBL. The end stands in for the first, and the step for the
    second."""
    strobe = READ_RISE + found["sae_rise"]
    target = {}
    for name in ("one", "zero"):
        if f"v(free{name})" not in freed:
            raise measure.MeasureError(f"the discharge run holds no pulsed {name}")
        target[name] = at(freed, f"v(free{name})", strobe)
        if not math.isfinite(target[name]):
            raise measure.MeasureError(f"the pulsed {name}'s line is not finite at the strobe")

    def miss(end):
        # the step that puts the one on its line, and the zero's miss with that step
        kick = 0.0
        for _ in range(3):
            kick += target["one"] - model_read(found, found["write_one"], end, kick)
        return kick, model_read(found, found["write_zero"], end, kick) - target["zero"]

    low, high = found["read_delay"] + MODEL_STEP, found["sae_rise"]
    if not (low < high and miss(low)[1] < 0 < miss(high)[1]):
        raise measure.MeasureError(f"no end of the model's read between {low:.4g} and {high:.4g} s brings a fresh "
                                   f"one and zero to their lines at the strobe ({target['one']:.4g} and "
                                   f"{target['zero']:.4g} V)")
    while high - low > 1e-15:
        middle = (low + high) / 2
        if miss(middle)[1] < 0:
            low = middle
        else:
            high = middle
    return {"read_end": high, "end_kick": miss(high)[0]}


def read_edges(data, cycles, vdd):
    """Per read: RWL's rise against the clock, its fall and the strobe (SAE at STROBE of the supply) against
    RWL's rise, Q against the strobe where Q turns over, RBL at RWL's rise (`release`, where the read runs
    release their lines) and, in the reads of a one, at the strobe (`one`), and REFL less VREF at the strobe."""
    time = data["time"]
    half = vdd / 2
    names = ["rwl_rise", "rwl_fall", "sae_rise", "q_delay", "release", "one", "refl_offset"]
    figures = {name: [] for name in names}
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is None:
            continue
        wordline = data[f"v(rwl{cycle.read})"]
        clock_rise = measure.crossing(time, data["v(clk)"], half, "rise", after=start - 1e-9)
        wordline_rise, wordline_fall, strobe = read_window(time, wordline, data["v(sae)"], vdd, start - 1e-9)
        if not clock_rise < wordline_rise < wordline_fall < strobe < start + PERIOD:
            raise measure.MeasureError(f"read at {start:.4g} s: the wordline falls at {wordline_fall:.4g} s, "
                                       f"not between its rise and the strobe at {strobe:.4g} s")
        figures["rwl_rise"].append(wordline_rise - clock_rise)
        figures["rwl_fall"].append(wordline_fall - wordline_rise)
        figures["sae_rise"].append(strobe - wordline_rise)
        figures["release"].append(at(data, "v(xcol0.rbl)", wordline_rise))
        if cycle.expect & 1:
            figures["one"].append(at(data, "v(xcol0.rbl)", strobe))
        figures["refl_offset"].append(at(data, "v(xcol0.refl)", strobe) - at(data, "v(vref)", strobe))
        before, after = at(data, "v(q0)", start), at(data, "v(q0)", start + PERIOD)
        if (before < half) != (after < half):
            edge = "rise" if after > before else "fall"
            figures["q_delay"].append(measure.crossing(time, data["v(q0)"], half, edge, after=strobe) - strobe)
    if not figures["rwl_rise"]:
        raise measure.MeasureError("the run holds no read")
    if not figures["q_delay"]:
        raise measure.MeasureError("Q turns over in no read")
    if not figures["one"]:
        raise measure.MeasureError("the run holds no read of a one")
    return {name: float(numpy.mean(values)) for name, values in figures.items()}


def read_window(time, wordline, sae, vdd, after):
    """RWL's half-swing rise and fall and the strobe, SAE's rise through STROBE of the supply, of the read that
    starts after `after`. The strobe is looked for from the wordline's rise, so that one that comes too early is
    caught."""
    wordline_rise = measure.crossing(time, wordline, vdd / 2, "rise", after=after)
    wordline_fall = measure.crossing(time, wordline, vdd / 2, "fall", after=wordline_rise)
    strobe = measure.crossing(time, sae, STROBE * vdd, "rise", after=wordline_rise)
    return wordline_rise, wordline_fall, strobe


def wordline_shape(data, cycles, vdd):
    """The read wordline's pulse, the mean over the reads, each placed on its own half-swing rise, as (time after
    that rise, share of the supply) pairs from SHAPE_LEAD before it to SHAPE_TAIL after the latest half-swing fall,
    in steps of SHAPE_STEP. The fall moves by some 20 ps from read to read at tt, and a cell still draws most of
    its current as it starts."""
    time = data["time"]
    reads = [(f"v(rwl{cycle.read})", start) for cycle, start in zip(cycles, pattern.rises(cycles)) if cycle.read is not None]
    if not reads:
        raise measure.MeasureError("the run holds no read")
    edges = []
    for name, start in reads:
        rise = measure.crossing(time, data[name], vdd / 2, "rise", after=start - 1e-9)
        edges.append((name, rise, measure.crossing(time, data[name], vdd / 2, "fall", after=rise)))
    span = max(fall - rise for _, rise, fall in edges)
    steps = int(math.ceil((SHAPE_LEAD + span + SHAPE_TAIL) / SHAPE_STEP - 1e-9))
    shape = []
    for index in range(steps + 1):
        when = -SHAPE_LEAD + index * SHAPE_STEP
        shape.append((when, float(numpy.mean([at(data, name, rise + when) for name, rise, _ in edges])) / vdd))
    return shape


def run_edges(where, vdd, point=None):
    cycles = edge_cycles()
    stop = pattern.rises(cycles)[-2] + PERIOD + 1e-9
    save = ["v(clk)", "v(sae)", "v(rwl1)", "v(rwl2)", "v(q0)", "v(vref)", "v(xcol0.rbl)", "v(xcol0.refl)",
            "v(xcol0.sn1)", "v(xcol0.sn2)"]
    text = column_deck(cycles, stop, save, code=edge_codes(cycles), raw_name="edges.raw")
    log, seconds = simulate(text, where, "edges", point)
    return raw.read(Path(where) / "edges.raw"), cycles, seconds


# ladder taps and settling

def ladder_deck(vdd, codes=None):
    """Every code at dc with the Thevenin resistance of VREF or, given `codes`, a transient through them, one
    step a LADDER_STEP. The sixteen reference lines stay connected, as while the clock is low."""
    def level(code, bit):
        return f"{{{code >> bit & 1}*vdd}}"

    first = codes[0] if codes else 0
    lines = [spice.netlist(["cells/saurel_ladder.spice"]).rstrip(), "", "vdd vdd 0 {vdd}", "vss vss 0 0",
             "Xladder trim0 trim1 trim2 trim3 trim4 vref vread vdd vss saurel_ladder", "iprobe vss vref dc 0", "",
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
    """RBL at the strobe in the read of the held one and of the held zero, with the wordline down by then."""
    time = data["time"]
    found = {}
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is None:
            continue
        wordline_rise, wordline_fall, strobe = read_window(time, data[f"v(rwl{cycle.read})"], data["v(sae)"], vdd,
                                                           start)
        if not start < wordline_rise < wordline_fall < strobe < start + PERIOD:
            raise measure.MeasureError(f"read at {start:.4g} s: the wordline falls at {wordline_fall:.4g} s, "
                                       f"not between its rise and the strobe at {strobe:.4g} s")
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


# words in which the columns read different levels

# a single one, and the checkerboard, each with a one in column 0 and a zero in column 1. Each run simulates
# those two columns, and copies the current of column 1 alone, or of both, for the other fourteen
MIXED = {"single": (0x0001, ((1,), 14)), "checker": (0x5555, ((0, 1), 7))}


def mixed_cycles(word, group, hold=levels.HOLD):
    """`word` into row 0, held with D at its complement and read, as reference_cycles holds the uniform words."""
    return [Cycle(), Cycle(write=0, data=word), Cycle(data=word ^ 0xFFFF, pause=hold - PERIOD),
            Cycle(read=0, expect=word, data=word ^ 0xFFFF, group=group), Cycle()]


def mixed_levels(data, cycles, vdd):
    """RBL at the strobe of column 0, which reads a one, and of column 1, which reads a zero, and the read
    source's peak over the read, keyed by the read's group."""
    time = data["time"]
    found = {}
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is None:
            continue
        wordline_rise, _, strobe = read_window(time, data[f"v(rwl{cycle.read})"], data["v(sae)"], vdd, start)
        if not start < wordline_rise < strobe < start + PERIOD:
            raise measure.MeasureError(f"read at {start:.4g} s: no strobe within the cycle after the wordline's "
                                       f"rise at {wordline_rise:.4g} s")
        found[f"column_{cycle.group}_one_v"] = at(data, "v(xcol0.rbl)", strobe)
        found[f"column_{cycle.group}_zero_v"] = at(data, "v(xcol1.rbl)", strobe)
        inside = (time >= start) & (time <= strobe)
        found[f"column_{cycle.group}_vrs_peak_v"] = float(numpy.max(data["v(vrs)"][inside]))
    if not found:
        raise measure.MeasureError("the run holds no read")
    return found


def run_mixed(where, vdd, point=None):
    """The transistor column's levels at the strobe in the read of each mixed word, and the CPU seconds."""
    found, seconds = {}, 0.0
    for group, (word, copies) in MIXED.items():
        cycles = mixed_cycles(word, group)
        save = ["v(clk)", "v(sae)", "v(rwl0)", "v(vrs)", "v(xcol0.rbl)", "v(xcol1.rbl)"]
        text = column_deck(cycles, pattern.last_strobe(cycles), save, columns=2, raw_name=f"{group}.raw",
                           copies=copies)
        log, more = simulate(text, where, group, point)
        seconds += more
        found.update(mixed_levels(raw.read(Path(where) / f"{group}.raw"), cycles, vdd))
    return found, seconds


# the parameter file

def parameters(where=None, point=None, vdd=None, hold=levels.LONG_HOLD):
    """The model's parameters at one corner, from the block runs, each in its own folder under `where`, the CPU
    seconds of each run, and the figures of the column run that the parameters stand in for: RBL where the read
    runs release their lines, RWL's fall, and the read source's largest miss of vrs over its pulses. `hold` is
    the length of the hold curves, past which the model holds a level flat."""
    where = Path(where or folder())
    point = point or corner()
    vdd = levels.supply(vdd, point)
    found = {"vdd": vdd}
    seconds = {}
    ramps, seconds["capacitance"] = run_capacitance(where / "capacitance", vdd, point)
    for name, step in (("hold", functools.partial(run_hold, hold=hold)), ("ladder", run_ladder)):
        figures, seconds[name] = step(where / name, vdd, point)
        found.update(figures)
    figures, source_miss, seconds["source"] = run_source(where / "source", vdd, point)
    found.update(figures)

    # the read runs take the column's own wordline pulse, release level and strobe, and RBL's capacitance over
    # the swing of its reads
    data, cycles, seconds["edges"] = run_edges(where / "edges", vdd, point)
    found.update(read_edges(data, cycles, vdd))
    found.update(capacitances(ramps, vdd, found["one"]))
    fresh = {"one": found["write_one"], "zero": found["write_zero"]}
    vrs_grid = [found["vrs_rest"] + offset for offset in READ_VRS]
    figures, freed, seconds["read"] = run_read(where / "read", vdd, vrs_grid, point, found["c_rbl"],
                                               wordline_shape(data, cycles, vdd), found["release"], found["sae_rise"],
                                               fresh, found["one"])
    found.update(figures)
    found.update(read_start(found, freed))
    found.update(read_end(found, freed))
    found["latch_offset"] = [0.0] * OFFSETS
    extra = {"rbl_release_v": found["release"], "rwl_fall_s": found["rwl_fall"], "source_fit_mv": source_miss * 1e3}
    return {name: found[name] for name in modelparams.ORDER if name in found}, seconds, extra


def characterise(where=None, point=None):
    """The parameters, and the RBL levels on the transistor column at the same corner of the held one and zero of
    the uniform words and of the mixed words."""
    where = Path(where or folder())
    point = point or corner()
    found, seconds, extra = parameters(where, point)
    held, seconds["reference"] = run_reference(where / "reference", found["vdd"], point)
    mixed, seconds["mixed"] = run_mixed(where / "mixed", found["vdd"], point)
    return found, held | mixed | extra, seconds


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
