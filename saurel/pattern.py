"""The pattern sequence of the whole-macro bench, and its check against the latched outputs."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import measure

ROWS = COLUMNS = 16
PERIOD = 20e-9
HIGH = 4e-9
FIRST = 10e-9          # first rising edge
EDGE = 200e-12
# read address ahead of the rising edge, write address and data after it
READ_LEAD = 8e-9
WRITE_LAG = 1e-9
SOURCE_OHMS = 300
CHECKERBOARD = 0xAAAA
# the untrimmed code, near the middle of the held one and zero at typical
NOMINAL_CODE = 20
# time steps: fine from each read's rising edge to its latched output and long through a hold, and the
# truncation error in between. the pattern only counts errors on fresh data, so its decks keep the fine step
# from ahead of the strobe to the latched output
PACE = 100e-12
CYCLE_PACE = 400e-12
TMAX = 100e-9
# bypass keeps the linearised currents of a device whose terminals moved less than the Newton tolerance. the
# steps over a read stay near 120 ps, and against 25 ps steps a held one reads up to 22 mV high and a held zero
# within 3 mV (doc/notes/solver.md, "Tolerances of the whole-macro runs")
PATTERN_STEPS = {"cycle_pace": None, "development": False, "options": "bypass=1"}
# a hold takes steps of up to 1 us, which moved a held storage node by 0.7 mV at ff_hot
LEVEL_STEPS = {"cycle_pace": None, "options": "bypass=1", "tmax": 1e-6}


@dataclass
class Cycle:
    read: int = None        # row read in this cycle's high phase
    write: int = None       # row written in this cycle's low phase
    data: int = 0           # word written
    expect: int = None      # word the read must return
    group: str = ""
    pause: float = 0.0      # clock held low after the cycle, for holds
    high: float = None      # clock high time, when not the bench's own


def checkerboard(row):
    return CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ 0xFFFF


def row_word(row):
    # every row differs from every other, so a stuck address bit always shows
    return row | (~row & 0xF) << 4 | row << 8 | (~row & 0xF) << 12


def sequence(rows=True):
    """Checkerboard into every row, then each row read and overwritten with its inverse, the inverse read
    and overwritten with a word of its own, and those words read. A row is read only after every other row
    has been written since, so a read that lands on the wrong row returns the wrong word. Without `rows` the
    run ends after the inverse, and the words of their own are written but never read."""
    cycles = [Cycle()]
    cycles += [Cycle(write=row, data=checkerboard(row)) for row in range(ROWS)]
    cycles += [Cycle(read=row, expect=checkerboard(row), write=row, data=checkerboard(row) ^ 0xFFFF, group="pattern")
               for row in range(ROWS)]
    cycles += [Cycle(read=row, expect=checkerboard(row) ^ 0xFFFF, write=row, data=row_word(row), group="pattern")
               for row in range(ROWS)]
    if rows:
        cycles += [Cycle(read=row, expect=row_word(row), group="rows") for row in range(ROWS)]
    cycles += [Cycle()]
    return cycles


def rises(cycles):
    """Rising clock edge of every cycle, and the end of the last."""
    times = [FIRST]
    for cycle in cycles:
        times.append(times[-1] + PERIOD + cycle.pause)
    return times


def stimulus(cycles, high=HIGH):
    """PWL points for every input: read address before the rising edge, write address and data in the
    high phase, both well clear of the latches' closing edges."""
    waves = {name: [(0.0, 0)] for name in ["clk", "re", "we", *(f"ra{b}" for b in range(4)), *(f"wa{b}" for b in range(4)),
                                   *(f"d{c}" for c in range(COLUMNS))]}

    def level(name, time, value):
        points = waves[name]
        if points and points[-1][1] == value:
            return
        points.append((time, points[-1][1]))
        points.append((time + EDGE, value))

    for cycle, start in zip(cycles, rises(cycles)):
        level("clk", start - EDGE / 2, 1)
        level("clk", start + (cycle.high or high) - EDGE / 2, 0)
        read_at = start - READ_LEAD
        level("re", read_at, int(cycle.read is not None))
        for bit in range(4):
            level(f"ra{bit}", read_at, (cycle.read or 0) >> bit & 1)
        write_at = start + WRITE_LAG
        level("we", write_at, int(cycle.write is not None))
        for bit in range(4):
            level(f"wa{bit}", write_at, (cycle.write or 0) >> bit & 1)
        for column in range(COLUMNS):
            level(f"d{column}", write_at, cycle.data >> column & 1)
    return waves


def trim_sources(code):
    lines = []
    for bit in range(5):
        lines += [f"vs_trim{bit} s_trim{bit} 0 {{{code >> bit & 1}*vdd}}", f"rs_trim{bit} s_trim{bit} trim{bit} {SOURCE_OHMS}"]
    return lines


# the read wordline starts to rise 0.42 ns after the rising edge at ff_hot and 0.83 ns at ss_cold, the strobe
# fires 11 delay stages after the edge, 1.7 ns after it at ff_hot and 3.4 ns at ss_cold, and the output latch
# holds its value 1.3 ns later at most (level runs of pattern_trim on the extracted column)
DEVELOPMENT_START = 0.2e-9
STROBE_EARLIEST = 1e-9
STROBE_LATCHED = 5.5e-9
# q is checked this long after the falling clock edge
CHECK_DELAY = 3e-9


def strobe_windows(cycles, high=HIGH, development=True):
    """Each read from 1 ns after its rising clock edge, ahead of the earliest strobe, to 5.5 ns after it: the
    strobe, the latch's decision and the output latch. With the development, from 0.2 ns after its rising
    edge, ahead of the wordline, so the bitline's development takes the fine step too."""
    return [[start + (DEVELOPMENT_START if development else STROBE_EARLIEST), start + STROBE_LATCHED]
            for cycle, start in zip(cycles, rises(cycles)) if cycle.read is not None]


def cycle_windows(cycles):
    """Every cycle, from 2 ns before its rising edge to 1 ns into the next, and no hold."""
    return [[start - 2e-9, start + PERIOD + 1e-9] for start in rises(cycles)[:-1]]


def pacer(windows, step, name="pace"):
    """Keeps the time step near `step` inside the windows and lets the rest take long steps. A gated sine on a
    spare capacitor does it through the truncation error; breakpoints would cut the step tenfold. A latch
    resolving a small input over a coarse step can decide the wrong way."""
    merged = []
    for begin, end in windows:
        if merged and begin <= merged[-1][1]:
            merged[-1][1] = end
        else:
            merged.append([begin, end])
    points = [(0.0, 0)]
    for begin, end in merged:
        points += [(max(begin - 0.5e-9, points[-1][0] + 1e-12), 0), (begin, 1), (end, 1), (end + 0.5e-9, 0)]
    gate = " ".join(f"{time * 1e9:.6g}n {value}" for time, value in points)
    return "\n".join([f"v{name}gate {name}gate 0 pwl({gate})",
                      f"b{name} {name} 0 v = v({name}gate) * sin({2 * 3.14159265 * 0.15 / step:.6g} * time)",
                      f"c{name} {name} 0 1p"])


def last_strobe(cycles, high=HIGH):
    """Time by which the last read's output is latched and checked, 1 ns after the check."""
    return max(start + (cycle.high or high) + CHECK_DELAY + 1e-9
               for cycle, start in zip(cycles, rises(cycles)) if cycle.read is not None)


def deck(cycles, code=NOMINAL_CODE, include="../cells/saurel_macro.spice", save=(), high=HIGH, tmax=TMAX,
         raw="pattern.raw", pace=PACE, cycle_pace=CYCLE_PACE, development=True, options=""):
    waves = stimulus(cycles, high)
    stop = last_strobe(cycles, high)
    lines = ["* saurel pattern bench, generated by saurel/pattern.py: edit that module, not this deck",
             f".include {include}", f".options klu {options}".rstrip(), ".param vdd=1.8", "", "vdd vdd 0 {vdd}", "vss vss 0 0", "",
             "* inputs through a real source impedance"]
    for name, points in waves.items():
        text = " ".join(f"{time * 1e9:.6g}n {{{value}*vdd}}" for time, value in points)
        lines.append(f"vs_{name} s_{name} 0 pwl({text})")
        lines.append(f"rs_{name} s_{name} {name} {SOURCE_OHMS}")
    bus = lambda name, count: " ".join(f"{name}{index}" for index in range(count))
    lines += ["", f"Xmacro clk {bus('wa', 4)} we {bus('d', COLUMNS)} {bus('ra', 4)} re {bus('q', COLUMNS)} {bus('trim', 5)} vdd vss saurel_macro",
              "", f"* trim code {code}", *trim_sources(code), "", "* output loads: the next stage's inverter and its wire"]
    for column in range(COLUMNS):
        lines.append(f"Xload{column} q{column} qn{column} vdd vss saurel_inv")
        lines.append(f"Cload{column} q{column} 0 5f")
    if pace:
        lines += ["", "* step limit around the strobes", pacer(strobe_windows(cycles, high, development), pace)]
    if cycle_pace:
        lines += ["", "* looser step limit through the cycles", pacer(cycle_windows(cycles), cycle_pace, "cyclepace")]
    lines += ["", f".tran 20p {stop * 1e9:.6g}n 0 {tmax * 1e12:.6g}p",
              ".save v(clk) " + " ".join(f"v(q{c})" for c in range(COLUMNS)) + " v(xmacro.xcol0.rbl) v(xmacro.xcol0.refl) v(xmacro.sae) " + " ".join(save),
              *([".control", "run", "rusage time", f"write {raw}", ".endc"] if raw else []), ".end", ""]
    return "\n".join(lines)


@dataclass
class Result:
    errors: dict = field(default_factory=dict)
    reads: dict = field(default_factory=dict)


def check(raw, cycles, vdd, high=HIGH):
    """Count wrong bits per group. Q is sampled 3 ns after the falling clock edge; a bit that is not a clean level
    (within 20% of a rail) counts as an error, so a bit that is never read is an error too."""
    time = raw["time"]
    result = Result()
    for index, (cycle, start) in enumerate(zip(cycles, rises(cycles))):
        if cycle.read is None:
            continue
        when = start + (cycle.high or high) + CHECK_DELAY
        if when > time[-1]:
            raise ValueError(f"the run ends at {time[-1]:.4g} s, before the read of cycle {index} is latched")
        result.reads[cycle.group] = result.reads.get(cycle.group, 0) + COLUMNS
        for column in range(COLUMNS):
            level = float(numpy.interp(when, time, raw[f"v(q{column})"])) / vdd
            wanted = cycle.expect >> column & 1
            good = level > 0.8 if wanted else level < 0.2
            result.errors[cycle.group] = result.errors.get(cycle.group, 0) + (not good)
    return result


def output_timing(raw, cycles, vdd):
    """When Q is valid and how long it holds, from the reads' rising edges, over every read whose word turns Q
    over. Q is valid once every bit is within 20% of its new rail, and holds until the first bit of the next read
    leaves 20% of its old rail: (latest valid time, earliest end of hold) after the reading edge."""
    time = raw["time"]
    starts = rises(cycles)
    valid, held = [], []
    reads = [(index, cycle) for index, cycle in enumerate(cycles) if cycle.read is not None]
    for (index, cycle), (after, later) in zip(reads, reads[1:]):
        changed = cycle.expect ^ later.expect
        for column in range(COLUMNS):
            if not changed >> column & 1:
                continue
            wave = raw[f"v(q{column})"]
            rising = later.expect >> column & 1
            settle = (0.8 if rising else 0.2) * vdd
            leave = (0.2 if rising else 0.8) * vdd
            edge = "rise" if rising else "fall"
            valid.append(measure.crossing(time, wave, settle, edge, starts[after]) - starts[after])
            held.append(measure.crossing(time, wave, leave, edge, starts[after]) - starts[index])
    if not valid:
        raise ValueError("no read turns Q over")
    return max(valid), min(held)


def main(argv):
    if argv[:1] == ["deck"]:
        Path(argv[1]).write_text(deck(sequence(), **PATTERN_STEPS))
        return 0
    if argv[:1] == ["check"] and len(argv) in (1, 3):
        # signoff's post step gives the run folder and the supply in the environment
        from . import raw
        import os
        path, vdd = argv[1:] if len(argv) == 3 else (Path(os.environ["SIGNOFF_DIR"]) / "pattern.raw", os.environ["SIGNOFF_VDD"])
        result = check(raw.read(path), sequence(), float(vdd))
        print(f"errors = {result.errors.get('pattern', 0)}")
        print(f"row_errors = {result.errors.get('rows', 0)}")
        print(f"bits_read = {sum(result.reads.values())}")
        return 0
    print("usage: python3 -m saurel.pattern deck FILE | check [RAW VDD]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
