"""Hold-and-read runs of the whole macro: bitline levels for the trim rule, and reads after a hold."""

import os
from dataclasses import dataclass, field

import numpy

from . import measure, pattern, raw, spice, trim
from .pattern import COLUMNS, HIGH, PERIOD, Cycle

ONES, ZEROS = 0xFFFF, 0x0000
HELD_ROWS = (0, 15)
MARGIN_ROWS = (1, 14)
HOLD = 5e-6
LONG_HOLD = 20e-6
EDGE_MARGIN = 0.5e-9
# a wordline is down below this share of the supply
WORDLINE_DOWN = 0.1
# the clock stays low this long after a code change, so VREF and every REFL settle (ladder_settle)
SETTLE = 600e-9


def written(cycles, rows, value):
    """Writes of `value` into `rows`. Each row is written in the low phase of the cycle that last read it, where
    that cycle drives D to `value` already, and the other rows in cycles of their own."""
    reads = {cycle.read: cycle for cycle in cycles[-len(rows):] if cycle.read is not None and cycle.data == value}
    for row in rows:
        if row in reads and reads[row].write is None:
            reads[row].write = row
        else:
            cycles.append(Cycle(write=row, data=value))
    return cycles


def hold_sequence(holds=(HOLD,), highs=(None, None), zeros=True):
    """Ones into the held rows, then reads of every held row after each hold, with D at the complement
    throughout, then the same with zeros. A hold runs from the close of the last write window to the
    rising edge of the first read, with the clock stopped low. The reads of ones and of zeros use the
    clock high times in `highs` (None is the bench's own). Without `zeros` the run ends after the ones.
    The zeros are written in the cycles that read the ones: a zero written in a cycle of its own, straight
    over a fresh one, stores 5 mV higher and reads 15 mV lower (sf_hot, 1.62 V, 0 C). The first cycle writes
    already, 10 ns after the operating point."""
    cycles = []
    for value, name, high in ((ONES, "one", highs[0]), (ZEROS, "zero", highs[1]))[:2 if zeros else 1]:
        complement = value ^ 0xFFFF
        written(cycles, HELD_ROWS, value)
        cycles.append(Cycle(data=complement, pause=holds[0] - PERIOD))
        for index, hold in enumerate(holds):
            cycles += [Cycle(read=row, expect=value, data=complement, group=f"{name}_{hold * 1e6:g}us", high=high)
                       for row in HELD_ROWS]
            if index + 1 < len(holds):
                cycles[-1].pause = holds[index + 1] - hold - len(HELD_ROWS) * PERIOD
    cycles.append(Cycle())
    return cycles


def margin_sequence(hold=HOLD):
    """The level reads of hold_sequence at the first code, with the zeros also written into the margin rows.
    The code then changes while the clock is low, the margin rows' zeros are read and overwritten with ones,
    and the ones are held and read. Every margin read comes after at least the full hold with D at the
    complement. Returns the cycles and the number of them read at the first code."""
    cycles = []
    for value, name, rows in ((ONES, "one", HELD_ROWS), (ZEROS, "zero", HELD_ROWS + MARGIN_ROWS)):
        complement = value ^ 0xFFFF
        written(cycles, rows, value)
        cycles.append(Cycle(data=complement, pause=hold - PERIOD))
        cycles += [Cycle(read=row, expect=value, data=complement, group=f"{name}_level") for row in HELD_ROWS]
    cycles[-1].pause = SETTLE
    first = len(cycles)
    cycles += [Cycle(read=row, expect=ZEROS, write=row, data=ONES, group="zero_trimmed") for row in MARGIN_ROWS]
    cycles.append(Cycle(data=ZEROS, pause=hold - PERIOD))
    cycles += [Cycle(read=row, expect=ONES, data=ZEROS, group="one_trimmed") for row in MARGIN_ROWS]
    cycles.append(Cycle())
    return cycles, first


READ_TAP = 18


def tap(code):
    """The macro's node of a ladder tap. Tap 18 is a port of the ladder, the read source's reference, so it
    carries the macro's net name."""
    return "xmacro.vread" if code == READ_TAP else f"xmacro.xladder.tap{code}"


def saved(rows=HELD_ROWS):
    nodes = ["clk", "xmacro.sae", *(f"xmacro.rwl{row}" for row in rows)]
    nodes += [tap(code) for code in range(trim.CODES)]
    for column in range(COLUMNS):
        nodes += [f"xmacro.xcol{column}.rbl", f"xmacro.xcol{column}.refl"]
        nodes += [f"xmacro.xcol{column}.sn{row}" for row in rows]
    return [f"v({node})" for node in nodes]


def body(text):
    """A generated macro deck without its title, supply and models: signoff's cells where it runs us, then the macro top."""
    lines = [line for line in text.split("\n")[1:] if line not in (".end", ".param vdd=1.8")]
    return "\n".join(lines).replace(".include MACRO", spice.netlist(["cells/saurel_macro.spice"]).rstrip())


def supply(vdd=None, point=None):
    if vdd is not None:
        return float(vdd)
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return point.vdd


@dataclass
class Read:
    group: str
    row: int
    value: int
    storage: list            # storage node of each column at the rising edge
    at_wordline_fall: list   # rbl of each column once the wordline is down
    before_strobe: list
    reference: list          # refl of each column just before the strobe


@dataclass
class Levels:
    reads: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    errors: dict = field(default_factory=dict)

    def of(self, value, group=None):
        return [read for read in self.reads if read.value == value and (group is None or read.group == group)]

    def one(self, group=None):
        return max(max(read.before_strobe) for read in self.of(1, group))

    def zero(self, group=None):
        return min(min(read.before_strobe) for read in self.of(0, group))

    def trim(self, group=None):
        ones = [level for read in self.of(1, group) for level in read.before_strobe]
        zeros = [level for read in self.of(0, group) for level in read.before_strobe]
        return trim.trim_code(ones, zeros, self.taps)

    def margin(self, group=None):
        """Worst distance from the read bitline to its own reference line at the latch, in the right sense."""
        ones = [refl - rbl for read in self.of(1, group) for rbl, refl in zip(read.before_strobe, read.reference)]
        zeros = [rbl - refl for read in self.of(0, group) for rbl, refl in zip(read.before_strobe, read.reference)]
        return min(ones + zeros)


def measure_levels(data, cycles, vdd, high=HIGH):
    time = data["time"]

    def at(node, when):
        return float(numpy.interp(when, time, data[f"v({node})"]))

    levels = Levels()
    strobe = None
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is None:
            continue
        wordline_rise = measure.crossing(time, data[f"v(xmacro.rwl{cycle.read})"], vdd / 2, "rise", after=start)
        # the wordline's own fall couples RBL down by a few mV, so RBL is taken once the wordline is down
        wordline_fall = measure.crossing(time, data[f"v(xmacro.rwl{cycle.read})"], WORDLINE_DOWN * vdd, "fall",
                                         after=start)
        strobe = measure.crossing(time, data["v(xmacro.sae)"], 0.1 * vdd, "rise", after=start)
        if not start < wordline_rise < wordline_fall < strobe < start + PERIOD:
            raise measure.MeasureError(f"read at {start:.4g} s: the wordline is down at {wordline_fall:.4g} s, "
                                       f"not before the strobe at {strobe:.4g} s")
        columns = range(COLUMNS)
        levels.reads.append(Read(
            cycle.group, cycle.read, cycle.expect & 1,
            [at(f"xmacro.xcol{c}.sn{cycle.read}", start - EDGE_MARGIN) for c in columns],
            [at(f"xmacro.xcol{c}.rbl", wordline_fall) for c in columns],
            [at(f"xmacro.xcol{c}.rbl", strobe) for c in columns],
            [at(f"xmacro.xcol{c}.refl", strobe) for c in columns]))
        if cycle.expect not in (ONES, ZEROS):
            raise ValueError("a hold-and-read run stores all ones or all zeros in a row")
    if strobe is None:
        raise measure.MeasureError("the run holds no read")
    levels.taps = [at(tap(code), strobe) for code in range(trim.CODES)]
    levels.errors = pattern.check(data, cycles, vdd, high).errors
    return levels



def run(folder, code, holds=(HOLD,), high=HIGH, vdd=None, temp=None, point=None, seed=None, highs=(None, None),
        zeros=True):
    cycles = hold_sequence(holds, highs, zeros)
    text = pattern.deck(cycles, code, include="MACRO", save=saved(), high=high, raw="levels.raw", **pattern.LEVEL_STEPS)
    log = spice.run(body(text), folder, "levels", point, seed, vdd=vdd, temp=temp)
    data = raw.read(f"{folder}/levels.raw")
    return measure_levels(data, cycles, supply(vdd, point), high), log


def run_switched(folder, code, point=None, seed=None):
    """One transient of margin_sequence: level reads at `code`, the trim rule on them while the run is stopped,
    then the margin rows at the code that the rule gives. Returns the level reads, the rule's result (None
    where it gives no code, and the run then ends) and the margin reads."""
    cycles, first = margin_sequence()
    stop = pattern.last_strobe(cycles[:first])
    text = pattern.deck(cycles, code, include="MACRO", save=saved(HELD_ROWS + MARGIN_ROWS), raw=None,
                        **pattern.LEVEL_STEPS)
    session = spice.Session(folder, "levels")
    session.load(body(text), point, seed)
    vdd = supply(point=point)
    try:
        session.command(f"stop when time > {stop:.6g}")
        session.command("run")
        session.command("write part.raw")
        found = measure_levels(raw.read(session.folder / "part.raw"), cycles[:first], vdd)
        try:
            rule = found.trim()
        except trim.NoTrimCode as reason:
            return found, reason, None
        # the pins step through their source resistance while the clock is low, then VREF settles
        for bit in range(5):
            session.command(f"alter vs_trim{bit} dc = {(rule.code >> bit & 1) * vdd:.6g}")
        session.command("delete all")
        session.command("resume")
        session.command("rusage time")
        session.command("write levels.raw")
        return found, rule, measure_levels(raw.read(session.folder / "levels.raw"), cycles, vdd)
    finally:
        session.save_log()


def report(levels, group=None):
    """The figures of a level run, as printed lines."""
    ones = levels.of(1, group)
    zeros = levels.of(0, group)
    one, zero = levels.one(group), levels.zero(group)
    bottom, top = levels.taps[0], levels.taps[-1]
    figures = {
        "sn_one_min_v": min(min(read.storage) for read in ones),
        "sn_zero_max_v": max(max(read.storage) for read in zeros),
        "one_at_wordline_fall_v": max(max(read.at_wordline_fall) for read in ones),
        "one_v": one,
        "zero_at_wordline_fall_v": min(min(read.at_wordline_fall) for read in zeros),
        "zero_v": zero,
        "vref0_v": bottom,
        "vref31_v": top,
        "one_below_top_mv": (top - one) * 1e3,
        "zero_above_bottom_mv": (zero - bottom) * 1e3,
        "window_mv": (min(zero, top) - max(one, bottom)) * 1e3,
        "one_drift_mv": max(abs(late - early) for read in ones
                            for early, late in zip(read.at_wordline_fall, read.before_strobe)) * 1e3,
        "zero_drift_mv": max(abs(late - early) for read in zeros
                             for early, late in zip(read.at_wordline_fall, read.before_strobe)) * 1e3,
    }
    return figures
