"""Records too long for CI, run on the real-number model: the window against hold time, and the production trim
of a thousand parts with cell and latch mismatch."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from . import corners, levels, modelparams, modelruns, modelsim, raw, trim
from .pattern import COLUMNS, NOMINAL_CODE, PERIOD, ROWS, Cycle

HOLDS = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6)

# production trim at 1.62 V on typical devices: ones at 70 C with the short high time, zeros at 0 C with the long
TRIM_POINTS = {"one": corners.Corner("trim_one", "tt", 1.62, 70), "zero": corners.Corner("trim_zero", "tt", 1.62, 0)}
TRIM_HIGHS = {"one": 3.75e-9, "zero": 4.25e-9}
PARTS = 1000

# sa_offset at tt, 22.8 mV at 3 sigma over 30 samples
LATCH_SIGMA = 22.8e-3 / 3

# one seed a drawn quantity, each part drawing from its own stream under it
SEEDS = {"cell_gain": 4101, "cell_shift": 4102, "latch_offset": 4103}

MARGIN_RUNS = Path(os.environ.get("SAUREL_MARGIN_RUNS", "build/signoff/saurel/spec/margin"))
# steps of the cell entries for the model's slopes of the held levels
GAIN_STEP = 0.05
SHIFT_STEP = 0.02
CHECK_PARTS = 4
# codes at which each search reads first
END_CODES = {"one": trim.CODES - 1, "zero": 0}


# parameter files

def make_params(path, point, command, hold=levels.LONG_HOLD):
    found, seconds, _ = modelruns.parameters(Path(path).with_suffix(""), point, hold=hold)
    label = f"{point.name} ({point.process}, {point.vdd:g} V, {point.temp:g} C), hold curves to {hold * 1e6:g} us"
    modelruns.write_parameters(path, found, command, label)
    return seconds


def cell_lines(gain=None, shift=None):
    lines = ""
    for key, values in (("cell_gain", gain), ("cell_shift", shift)):
        if values is not None:
            lines += f"{key} {len(values)} " + " ".join(modelparams.number(value) for value in values) + "\n"
    return lines


def part_params(base, path, gain=None, shift=None, offsets=None):
    params = dict(base)
    if offsets is not None:
        params["latch_offset"] = list(offsets)
    text = modelparams.format_params(params, "python3 -m saurel.records")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + cell_lines(gain, shift))
    return path


def taps(params):
    return [ratio * params["vdd"] for ratio in params["tap_ratio"]]


# window and margin against hold time

def hold_record(params_path, where):
    where = Path(where)
    params = modelparams.read(params_path)
    ladder = taps(params)
    cycles = levels.hold_sequence(HOLDS)

    started = time.time()
    reads = modelsim.run(cycles, where / "nominal", params_path, NOMINAL_CODE)
    group = lambda read: read.group.split("_", 1)[1]
    found = {}
    for hold in HOLDS:
        name = f"{hold * 1e6:g}us"
        ones = [level for read in reads if read.expect == levels.ONES and group(read) == name for level in read.rbl]
        zeros = [level for read in reads if read.expect == levels.ZEROS and group(read) == name for level in read.rbl]
        found[name] = {"hold_us": hold * 1e6, "one_v": max(ones), "zero_v": min(zeros)}
    rule = trim.trim_code([found["5us"]["one_v"]], [found["5us"]["zero_v"]], ladder)

    # the same holds read again at the rule's code, where the latch decides against REFL
    trimmed = modelsim.run(cycles, where / "trimmed", params_path, rule.code)
    for name, figures in found.items():
        chosen = [read for read in trimmed if group(read) == name]
        margins = [refl - rbl if read.expect == levels.ONES else rbl - refl
                   for read in chosen for rbl, refl in zip(read.rbl, read.refl)]
        one, zero = figures["one_v"], figures["zero_v"]
        figures |= {"window_mv": (min(zero, ladder[-1]) - max(one, ladder[0])) * 1e3,
                    "margin_mv": min(margins) * 1e3,
                    "errors": sum(bin(read.q ^ read.expect).count("1") for read in chosen)}
    return {"params": str(params_path), "code": rule.code, "lowest_one_code": rule.lowest_one,
            "highest_zero_code": rule.highest_zero, "vref0_v": ladder[0], "vref31_v": ladder[-1],
            "seconds": time.time() - started, "holds": list(found.values())}


def write_hold(result, path, command):
    lines = [f"# {command}", f"params = {result['params']}", f"code = {result['code']}",
             f"lowest_one_code = {result['lowest_one_code']}", f"highest_zero_code = {result['highest_zero_code']}",
             f"vref0_v = {result['vref0_v']:.4f}", f"vref31_v = {result['vref31_v']:.4f}",
             f"wall_s = {result['seconds']:.1f}", "hold_us one_v zero_v window_mv margin_mv errors"]
    lines += [f"{row['hold_us']:g} {row['one_v']:.4f} {row['zero_v']:.4f} {row['window_mv']:.1f} {row['margin_mv']:.1f} "
              f"{row['errors']}" for row in result["holds"]]
    Path(path).write_text("\n".join(lines) + "\n")


# spreads of the transistor runs

def sample_levels(runs=MARGIN_RUNS):
    """Held one and zero RBL of every cell that the margin samples read after the 5 us hold, by sample. A sample
    whose bench has not printed its margin is left out as unfinished."""
    cycles, first = levels.margin_sequence()
    found = {}
    for folder in sorted(Path(runs).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])):
        log = folder / "command.log"
        if not log.exists() or "margin_mv" not in log.read_text():
            continue
        header = (folder / "header.spice").read_text()
        vdd = float(header.split(".param vdd=")[1].split()[0])
        data = raw.read(folder / "margin" / "levels.raw")
        measured = levels.measure_levels(data, cycles, vdd)
        found[folder.name] = {
            "one": [level for read in measured.of(1, "one_level") for level in read.before_strobe],
            "zero": [level for read in measured.of(0, "zero_level") for level in read.before_strobe]}
    if not found:
        raise SystemExit(f"no finished margin sample under {runs}")
    return found


def level_sequence(value, high=None, hold=levels.HOLD):
    """Every row written with `value`, held with D at the complement and read in turn, as one search probe."""
    complement = value ^ 0xFFFF
    cycles = [Cycle()] + [Cycle(write=row, data=value) for row in range(ROWS)]
    cycles.append(Cycle(data=complement, pause=hold - PERIOD))
    cycles += [Cycle(read=row, expect=value, data=complement, high=high) for row in range(ROWS)]
    return cycles + [Cycle()]


def cell_levels(reads):
    """RBL at the strobe of all 256 cells, row by row."""
    found = numpy.zeros(ROWS * COLUMNS)
    for read in reads:
        found[read.row * COLUMNS:(read.row + 1) * COLUMNS] = read.rbl
    return found


def slopes(base, where):
    """The model's held one and zero against a cell's gain and shift, by central differences, with every cell
    of a run stepped alike."""
    steps = {"gain": (GAIN_STEP, 0.0), "shift": (0.0, SHIFT_STEP)}
    found = {}
    for name, (gain, shift) in steps.items():
        for value, label in ((levels.ONES, "one"), (levels.ZEROS, "zero")):
            ends = []
            for sign in (1, -1):
                path = part_params(base, Path(where) / f"slope_{name}_{label}_{sign:+d}.txt",
                                   [1.0 + sign * gain] * ROWS * COLUMNS, [sign * shift] * ROWS * COLUMNS)
                reads = modelsim.run(level_sequence(value), Path(where) / f"slope_{name}_{label}_{sign:+d}", path)
                ends.append(float(numpy.mean(cell_levels(reads))))
            found[f"{label}_{name}"] = (ends[0] - ends[1]) / (2 * (gain or shift))
    return found


def fit_spread(target, slope):
    """Sigmas of gain and shift whose spread of the held one and zero RBL matches the transistor runs', from
    the slopes. Where an exact fit needs a negative variance, that entry is dropped and the other fitted to
    both in the least-squares sense."""
    matrix = numpy.array([[slope["one_gain"] ** 2, slope["one_shift"] ** 2],
                          [slope["zero_gain"] ** 2, slope["zero_shift"] ** 2]])
    wanted = numpy.array([target["one"] ** 2, target["zero"] ** 2])
    variance = numpy.linalg.solve(matrix, wanted)
    if variance.min() < 0:
        keep = int(numpy.argmax(variance))
        column = matrix[:, keep]
        variance = numpy.zeros(2)
        variance[keep] = float(column @ wanted / (column @ column))
    return {"gain": math.sqrt(variance[0]), "shift": math.sqrt(variance[1])}


# production trim

def draw(part, sigma):
    gain = numpy.random.default_rng([SEEDS["cell_gain"], part]).normal(1.0, sigma["gain"], ROWS * COLUMNS)
    shift = numpy.random.default_rng([SEEDS["cell_shift"], part]).normal(0.0, sigma["shift"], ROWS * COLUMNS)
    offsets = numpy.random.default_rng([SEEDS["latch_offset"], part]).normal(0.0, LATCH_SIGMA, COLUMNS)
    return gain, shift, offsets


def thresholds(params, offsets):
    """The level at which each column's latch turns over at each code, by code and column."""
    ladder = numpy.array(taps(params)) + params["refl_offset"]
    return ladder[:, None] + numpy.asarray(offsets)[None, :]


def shifted(levels, params, offsets):
    """Levels as each column's latch sees them against the bare taps: less REFL's offset and the latch's own."""
    levels = numpy.asarray(levels).reshape(ROWS, COLUMNS)
    return (levels - params["refl_offset"] - numpy.asarray(offsets)[None, :]).ravel()


def rule(ones, zeros, one_params, zero_params, offsets):
    """The production search on levels, saurel.trim's rule with each column against its own latch: the lowest
    code that reads every one, the highest that reads every zero, and the floor of their mean, with the
    part's failure where there is none."""
    found = {"one_v": float(numpy.max(ones)), "zero_v": float(numpy.min(zeros)), "lowest_one_code": None,
             "highest_zero_code": None, "code": None, "failure": None, "margin_mv": None}
    try:
        result = trim.trim_code(shifted(ones, one_params, offsets), shifted(zeros, zero_params, offsets),
                                taps(one_params), taps(zero_params))
    except trim.NoTrimCode as error:
        return found | {"failure": error.reason, "lowest_one_code": error.lowest_one,
                        "highest_zero_code": error.highest_zero}
    return found | {"lowest_one_code": result.lowest_one, "highest_zero_code": result.highest_zero,
                    "code": result.code, "margin_mv": result.margin * 1e3}


def trim_part(part, sigma, bases, where):
    """One part through the model: its ones read at the one search's conditions and its zeros at the zero
    search's, every cell in one run a level, then the rule."""
    gain, shift, offsets = draw(part, sigma)
    folder = Path(where) / f"part_{part:04d}"
    folder.mkdir(parents=True, exist_ok=True)
    found, errors = {}, {}
    for name, value in (("one", levels.ONES), ("zero", levels.ZEROS)):
        path = part_params(bases[name], folder / f"params_{name}.txt", gain, shift, offsets)
        reads = modelsim.run(level_sequence(value, TRIM_HIGHS[name]), folder / name, path, END_CODES[name])
        found[name] = cell_levels(reads)
        errors[name] = read_errors(reads)
    result = rule(found["one"], found["zero"], bases["one"], bases["zero"], offsets)

    # the latch's own reads at the end codes must agree with the rule's first step
    agrees = (errors["one"] == 0) == (result["failure"] != "no code reads every one")
    if result["failure"] != "no code reads every one":
        agrees &= (errors["zero"] == 0) == (result["failure"] != "no code reads every zero")
    return {"part": part, "latch_agrees": bool(agrees)} | result


def read_errors(reads):
    return sum(bin(read.q ^ read.expect).count("1") for read in reads)


def rule_check(part, found, sigma, bases, where):
    """The latch's errors in the model at the rule's two codes and one code beyond each, for one part."""
    gain, shift, offsets = draw(part, sigma)
    folder = Path(where) / f"part_{part:04d}"
    codes = {"one": (found["lowest_one_code"], found["lowest_one_code"] - 1),
             "zero": (found["highest_zero_code"], found["highest_zero_code"] + 1)}
    checked = {}
    for name, value in (("one", levels.ONES), ("zero", levels.ZEROS)):
        path = part_params(bases[name], folder / f"params_{name}.txt", gain, shift, offsets)
        for code in codes[name]:
            if 0 <= code < trim.CODES:
                reads = modelsim.run(level_sequence(value, TRIM_HIGHS[name]), folder / f"{name}_code{code}", path, code)
                checked[f"{name}_code_{code}"] = read_errors(reads)
    return checked


def check_spread(sigma, base, where):
    """The fitted spread drawn on a few parts at the samples' own corner, against the transistor runs'."""
    found = {"one": [], "zero": []}
    for part in range(CHECK_PARTS):
        gain, shift, _ = draw(PARTS + part, sigma)
        path = part_params(base, Path(where) / f"check_{part}.txt", gain, shift)
        for name, value in (("one", levels.ONES), ("zero", levels.ZEROS)):
            reads = modelsim.run(level_sequence(value), Path(where) / f"check_{part}_{name}", path)
            found[name] += list(cell_levels(reads))
    return {name: float(numpy.std(values)) for name, values in found.items()}


def trim_record(where, fit_params, search_params, parts=PARTS, jobs=1):
    where = Path(where)
    started = time.time()
    bases = {name: modelparams.read(path) for name, path in search_params.items()}
    samples = sample_levels()
    target = {name: float(numpy.std([level for sample in samples.values() for level in sample[name]]))
              for name in ("one", "zero")}
    fit_base = modelparams.read(fit_params)
    slope = slopes(fit_base, where / "fit")
    sigma = fit_spread(target, slope)
    check = check_spread(sigma, fit_base, where / "fit")

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(trim_part, range(parts), [sigma] * parts, [bases] * parts, [where / "parts"] * parts,
                                chunksize=8))
    checked = [part for part in results if part["failure"] is None][:CHECK_PARTS]
    checks = {part["part"]: rule_check(part["part"], part, sigma, bases, where / "parts") for part in checked}
    return {"samples": sorted(samples), "cells_a_sample": {name: len(next(iter(samples.values()))[name])
                                                           for name in ("one", "zero")},
            "target_mv": {name: value * 1e3 for name, value in target.items()},
            "check_mv": {name: value * 1e3 for name, value in check.items()},
            "slopes": slope, "sigma": sigma, "rule_checks": checks, "latch_sigma_mv": LATCH_SIGMA * 1e3, "seeds": SEEDS,
            "fit_params": str(fit_params), "search_params": {name: str(path) for name, path in search_params.items()},
            "parts": results, "seconds": time.time() - started}


def write_trim(result, path, command):
    parts = result["parts"]
    passed = [part for part in parts if part["failure"] is None]
    codes = [part["code"] for part in passed]
    lines = [f"# {command}", f"parts = {len(parts)}", f"passed = {len(passed)}",
             f"yield_percent = {100 * len(passed) / len(parts):.1f}",
             f"margin_samples = {len(result['samples'])}",
             f"one_spread_mv = {result['target_mv']['one']:.2f} (transistor), {result['check_mv']['one']:.2f} (model)",
             f"zero_spread_mv = {result['target_mv']['zero']:.2f} (transistor), {result['check_mv']['zero']:.2f} (model)",
             f"gain_sigma = {result['sigma']['gain']:.4f}", f"shift_sigma_mv = {result['sigma']['shift'] * 1e3:.2f}",
             f"latch_sigma_mv = {result['latch_sigma_mv']:.2f}",
             "seeds = " + " ".join(f"{name}={value}" for name, value in result["seeds"].items())]
    if passed:
        margins = [part["margin_mv"] for part in passed]
        lines += [f"code_min = {min(codes)}", f"code_max = {max(codes)}", f"code_mean = {numpy.mean(codes):.2f}",
                  f"code_sigma = {numpy.std(codes):.2f}", f"rule_margin_min_mv = {min(margins):.1f}",
                  f"rule_margin_median_mv = {numpy.median(margins):.1f}"]
    failures = {}
    for part in parts:
        if part["failure"]:
            failures[part["failure"]] = failures.get(part["failure"], 0) + 1
    lines += [f"failed_{reason.replace(' ', '_')} = {count}" for reason, count in failures.items()]
    lines += [f"latch_disagrees = {sum(not part['latch_agrees'] for part in parts)}"]
    for part, checked in result["rule_checks"].items():
        lines += [f"rule_check_part_{part} = " + " ".join(f"{name}:{errors}" for name, errors in checked.items())]
    lines += [f"wall_s = {result['seconds']:.0f}"]
    lines += ["code parts"] + [f"{code} {codes.count(code)}" for code in range(trim.CODES) if code in codes]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m saurel.records")
    commands = parser.add_subparsers(dest="command", required=True)
    made = commands.add_parser("params", help="a model parameter file from block runs at one corner")
    made.add_argument("out")
    made.add_argument("corner", help="a corner of the limits file, or trim_one or trim_zero")
    made.add_argument("--hold", type=float, default=levels.LONG_HOLD)
    held = commands.add_parser("hold", help="window and margin against hold time")
    held.add_argument("params")
    held.add_argument("out")
    trimmed = commands.add_parser("trim", help="production trim of drawn parts")
    trimmed.add_argument("fit_params", help="parameters at the margin samples' corner")
    trimmed.add_argument("one_params", help="parameters at the one search's conditions")
    trimmed.add_argument("zero_params", help="parameters at the zero search's conditions")
    trimmed.add_argument("out")
    trimmed.add_argument("--parts", type=int, default=PARTS)
    trimmed.add_argument("--jobs", type=int, default=1)
    given = parser.parse_args(argv)
    command = "python3 -m saurel.records " + " ".join(argv)

    if given.command == "params":
        point = next((point for point in TRIM_POINTS.values() if point.name == given.corner), None)
        seconds = make_params(given.out, point or corners.corner(given.corner), command, given.hold)
        print(f"cpu_s = {sum(seconds.values()):.1f}")
        return 0
    out = Path(given.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if given.command == "hold":
        result = hold_record(given.params, out.with_suffix(""))
        write_hold(result, out, command)
    else:
        search = {"one": given.one_params, "zero": given.zero_params}
        result = trim_record(out.with_suffix(""), given.fit_params, search, given.parts, given.jobs)
        write_trim(result, out, command)
    out.with_suffix(".json").write_text(json.dumps(result, indent=1))
    print(out.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
