"""Parameter files of the real-number model: one parameter a line, its name and then its values in SI units."""

import math
import re
from pathlib import Path

import numpy

SCALARS = ("vdd", "c_rbl", "c_refl", "v_precharge", "end_kick", "refl_offset", "rwl_rise", "read_delay", "read_end",
           "sae_rise", "q_delay", "write_one", "write_zero", "vrs_rest", "gate_rest", "c_vrs", "c_gate", "r_zero",
           "c_decap")
CURVES = ("hold_one", "hold_zero")
GRIDS = ("read_vrs", "read_sn", "read_rbl", "source_vrs", "source_gate")
# uncounted tables, each row-major over its grids
TABLES = {"read_current": ("read_vrs", "read_sn", "read_rbl"), "source_current": ("source_vrs", "source_gate"),
          "gate_current": ("source_vrs", "source_gate")}
# the length that a counted list must have, None where another parameter sets it
LISTS = {**{grid: None for grid in GRIDS}, "leak_current": None, "tap_ratio": 32, "latch_offset": 16,
         "cell_gain": 256, "cell_shift": 256}
ORDER = (*SCALARS[:13], *CURVES, "read_vrs", "read_sn", "read_rbl", "read_current", "leak_current", *SCALARS[13:],
         "source_vrs", "source_gate", "source_current", "gate_current", "tap_ratio", "vref_tau", "latch_offset",
         "cell_gain", "cell_shift")
OPTIONAL = ("leak_current", "cell_gain", "cell_shift")
# what the model's own reader takes for a number
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
# the model's integration step, which a read must last at least
STEP = 20e-12


class ParamsError(ValueError):
    pass


def parse(text, name="<text>"):
    """A dict of floats for the scalars, (time, level) pairs for the hold curves, lists for the other
    counted parameters, read_current as lists by vrs level and storage-node level, and the source's tables as
    lists by vrs level."""
    params = {}
    lines = {}
    number = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, words = words[0], words[1:]

        def fail(message):
            raise ParamsError(f"{name}:{number}: {message}")

        if key not in ORDER:
            fail(f"unknown parameter {key}")
        if key in params:
            fail(f"{key} is given twice")
        for word in words:
            if not NUMBER.fullmatch(word):
                fail(f"{key}: '{word}' is not a number")
        values = [float(word) for word in words]
        if not values:
            fail(f"{key} has no value")
        if not all(math.isfinite(value) for value in values):
            fail(f"{key} has a value that is not finite")
        lines[key] = number

        if key in SCALARS or key == "vref_tau":
            if len(values) != 1:
                fail(f"{key} takes one value, not {len(values)}")
            params[key] = values[0]
            continue
        if key in TABLES:
            params[key] = values
            continue

        count = values[0]
        if count != int(count) or count < 1:
            fail(f"{key} must start with its count, not {words[0]}")
        count = int(count)
        values = values[1:]
        wanted = 2 * count if key in CURVES else count
        if len(values) != wanted:
            fail(f"{key} gives {len(values)} values for a count of {count}")
        if LISTS.get(key) and count != LISTS[key]:
            fail(f"{key} needs {LISTS[key]} values, not {count}")
        if key in CURVES:
            values = list(zip(values[0::2], values[1::2]))
            if any(later[0] <= earlier[0] for earlier, later in zip(values, values[1:])):
                fail(f"{key} times must rise")
        if key in GRIDS and any(later <= earlier for earlier, later in zip(values, values[1:])):
            fail(f"{key} must rise")
        params[key] = values

    missing = [key for key in ORDER if key not in params and key not in OPTIONAL]
    if missing:
        raise ParamsError(f"{name}:{number}: the file ends without {', '.join(missing)}")
    for key, grids in TABLES.items():
        sizes = [len(params[grid]) for grid in grids]
        table = params[key]
        if len(table) != math.prod(sizes):
            raise ParamsError(f"{name}:{lines[key]}: {key} has {len(table)} values, not "
                              f"{' by '.join(str(size) for size in sizes)}")
        for size in reversed(sizes[1:]):
            table = [table[start:start + size] for start in range(0, len(table), size)]
        params[key] = table
    columns = len(params["read_rbl"])
    if "leak_current" in params and len(params["leak_current"]) != columns:
        raise ParamsError(f"{name}:{lines['leak_current']}: leak_current has {len(params['leak_current'])} values "
                          f"for a read_rbl grid of {columns}")

    # read timing, as the model checks it
    if params["rwl_rise"] + params["read_delay"] < 0:
        raise ParamsError(f"{name}:{lines['read_delay']}: the read must start after the clock's rising edge")
    if params["read_end"] - params["read_delay"] < STEP * (1 - 1e-9):
        raise ParamsError(f"{name}:{lines['read_end']}: the read must last a 20 ps step or more")
    if params["sae_rise"] < params["read_end"]:
        raise ParamsError(f"{name}:{lines['sae_rise']}: the strobe must not come before the read ends")
    for key in ("c_vrs", "c_gate", "r_zero", "c_decap"):
        if not params[key] > 0:
            raise ParamsError(f"{name}:{lines[key]}: {key} must be positive")
    return params


def read(path):
    return parse(Path(path).read_text(), str(path))


def number(value):
    return repr(float(value))


def format_params(params, generator):
    """The text of a parameter file, headed as generated by `generator`. It is read back before it is
    returned, so a dict that the reader would refuse is never written."""
    lines = [f"# generated by {generator}, do not edit"]
    for key in ORDER:
        if key not in params:
            continue
        value = params[key]
        if key in SCALARS or key == "vref_tau":
            words = [number(value)]
        elif key in CURVES:
            words = [str(len(value))] + [number(part) for point in value for part in point]
        elif key in TABLES:
            words = [number(current) for current in numpy.ravel(value)]
        else:
            words = [str(len(value))] + [number(item) for item in value]
        lines.append(" ".join([key, *words]))
    text = "\n".join(lines) + "\n"
    parse(text, "<written>")
    return text


def write(path, params, generator):
    Path(path).write_text(format_params(params, generator))
