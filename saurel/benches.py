"""Command benches of the whole macro that first trim it from a hold-and-read run.

Each runs in $SIGNOFF_DIR (or a folder given on the command line), at the corner and sample that signoff
sets, and prints its figures as 'name = value'. A failed simulation exits non-zero."""

import os
import sys
from pathlib import Path

from . import corners, levels, pattern, raw, spice, trim
from .pattern import COLUMNS


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("SAUREL_DIR") or "build/run")


def point():
    return corners.corner(os.environ.get("SIGNOFF_CORNER") or os.environ.get("SAUREL_CORNER") or "tt")


def seed():
    given = os.environ.get("SIGNOFF_SEED")
    return int(given) if given else None


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def trimmed(where, **given):
    """Level run at the nominal code, its figures, and the code the trim rule gives (None if it gives none)."""
    found, _ = levels.run(where / "level", pattern.NOMINAL_CODE, point=point(), seed=seed(), **given)
    show(levels.report(found))
    return found, ruled(found.trim)


def ruled(rule):
    """The code that the trim rule gives, with its figures printed, or None where it gives none."""
    try:
        found = rule()
    except trim.NoTrimCode as reason:
        print(f"no trim code: {reason}")
        return None
    show({"code": found.code, "lowest_one_code": found.lowest_one, "highest_zero_code": found.highest_zero,
          "rule_margin_mv": found.margin * 1e3})
    return found.code


def pattern_trim():
    where = folder()
    _, code = trimmed(where)
    if code is None:
        # no code reads both levels, so every bit of the pattern counts as wrong
        show({"errors": pattern.ROWS * COLUMNS * 2})
        return
    # the row words find a stuck address bit, which the decoders' logic shows at typical alone (pattern_rows)
    cycles = pattern.sequence(rows=False)
    text = pattern.deck(cycles, code, include="MACRO", **pattern.PATTERN_STEPS)
    spice.run(levels.body(text), where / "pattern", "pattern", point(), seed())
    data, vdd = raw.read(where / "pattern" / "pattern.raw"), levels.supply(point=point())
    result = pattern.check(data, cycles, vdd)
    valid, held = pattern.output_timing(data, cycles, vdd)
    show({"errors": result.errors.get("pattern", 0), "bits_read": sum(result.reads.values()),
          "q_valid_ns": valid * 1e9, "q_hold_ns": held * 1e9})


def held(where, code, holds, **given):
    found, _ = levels.run(where / "held", code, holds, point=point(), seed=seed(), **given)
    return found


def retention():
    where = folder()
    _, code = trimmed(where)
    bits = len(levels.HELD_ROWS) * COLUMNS * 2
    if code is None:
        show({"errors": bits, "errors_20us": bits})
        return
    found = held(where, code, (levels.HOLD, levels.LONG_HOLD))
    errors = found.errors
    show({"errors": errors["one_5us"] + errors["zero_5us"], "errors_20us": errors["one_20us"] + errors["zero_20us"],
          "margin_mv": found.margin(None) * 1e3})


def margin():
    found, rule, trimmed_reads = levels.run_switched(folder() / "margin", pattern.NOMINAL_CODE, point(), seed())
    show(levels.report(found))
    code = ruled(found.trim)
    if code is None:
        # the best any code could do, which is below zero here
        one, zero = found.one(), found.zero()
        show({"margin_mv": min(found.taps[-1] - one, zero - found.taps[0], (zero - one) / 2) * 1e3})
        return
    groups = ("zero_trimmed", "one_trimmed")
    show({"margin_mv": min(trimmed_reads.margin(group) for group in groups) * 1e3,
          "errors": sum(trimmed_reads.errors.get(group, 0) for group in groups)})


# production trim at 1.62 V: the ones are searched at 70 C, where a held one sits highest against the
# ratiometric ladder, and the zeros at 0 C, where a held zero sits lowest
TRIM_VDD = 1.62
ONES_TEMP = 70
ZEROS_TEMP = 0
EXTREMES = [(1.62, 0), (1.62, 70), (1.98, 0), (1.98, 70)]
# a one discharges least with the shortest high time, and a zero droops most with the longest
HIGH_TIMES = (3.75e-9, 4.25e-9)


def production_trim(where):
    """The code of the production procedure, from a hot run for the ones and a cold run for the zeros."""
    # one run at a time: a whole-macro run holds about 2.1 GB, and signoff already runs eight benches at once
    # the hot run holds and reads the ones alone, since the rule takes no zero from it
    hot, _ = levels.run(where / "trim_ones", pattern.NOMINAL_CODE, vdd=TRIM_VDD, temp=ONES_TEMP, highs=HIGH_TIMES,
                        point=point(), seed=seed(), zeros=False)
    cold, _ = levels.run(where / "trim_zeros", pattern.NOMINAL_CODE, vdd=TRIM_VDD, temp=ZEROS_TEMP,
                         highs=HIGH_TIMES, point=point(), seed=seed())
    show({"trim_one_v": hot.one(), "trim_zero_v": cold.zero()})
    ones = [level for read in hot.of(1) for level in read.before_strobe]
    zeros = [level for read in cold.of(0) for level in read.before_strobe]
    return ruled(lambda: trim.trim_code(ones, zeros, hot.taps, cold.taps))


def conditions():
    """One code from the production trim, held and read at the supply and temperature extremes with the
    shortest and longest clock high times that the port allows."""
    where = folder()
    code = production_trim(where)
    bits = len(levels.HELD_ROWS) * COLUMNS * 2 * len(EXTREMES)
    if code is None:
        show({"errors": bits})
        return
    errors, margins = 0, []
    for vdd, temp in EXTREMES:
        name = f"{vdd:g}v_{temp:g}c"
        found = held(where / name, code, (levels.HOLD,), vdd=vdd, temp=temp, highs=HIGH_TIMES)
        wrong = sum(found.errors.values())
        margin = found.margin() * 1e3
        show({f"errors_{name.replace('.', 'p')}": wrong, f"margin_{name.replace('.', 'p')}_mv": margin})
        errors += wrong
        margins.append(margin)
    show({"errors": errors, "margin_mv": min(margins)})


BENCHES = {"pattern_trim": pattern_trim, "retention": retention, "margin": margin, "conditions": conditions}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m saurel.benches {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (spice.SimulationFailed, raw.RawFileError, ValueError) as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
