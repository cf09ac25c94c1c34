"""The model command bench: the block runs at signoff's corner, the parameter file, and the held one and zero on
the transistor column against the model, in words of one level and in the mixed words."""

import math
import sys
from pathlib import Path

from . import levels, measure, modelparams, modelruns, modelsim, spice


def model_levels(reads):
    """RBL of column 0 at the strobe in the model's read of the held one and of the held zero."""
    found = {}
    for read in reads:
        if read.group in ("one", "zero"):
            found[read.group] = read.rbl[0]
    for group in ("one", "zero"):
        if group not in found:
            raise modelsim.ModelError(f"the model run holds no read of a held {group}")
    return {"model_one_v": found["one"], "model_zero_v": found["zero"]}


def checked_window(values, zero, one, name):
    """The column's zero less its one, once every level is a finite number and the zero lies above the one."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise measure.MeasureError(f"a level is not a finite number: {values}")
    if zero <= one:
        raise measure.MeasureError(f"the column's {name} zero ({zero:.4g} V) is not above its {name} one ({one:.4g} V)")
    return zero - one


def agreement(column, model):
    """The model's larger RBL error at the strobe, over the transistor column's window between its held one and
    zero, in percent."""
    values = [column["column_one_v"], column["column_zero_v"], model["model_one_v"], model["model_zero_v"]]
    window = checked_window(values, column["column_zero_v"], column["column_one_v"], "held")
    one = model["model_one_v"] - column["column_one_v"]
    zero = model["model_zero_v"] - column["column_zero_v"]
    return {"window_mv": window * 1e3, "one_error_mv": one * 1e3, "zero_error_mv": zero * 1e3,
            "rbl_error_pct": max(abs(one), abs(zero)) / window * 100}


def mixed_levels(folder, params):
    """RBL at the strobe of column 0, which reads a one, and of column 1, which reads a zero, in the model's read
    of each mixed word."""
    found = {}
    for group, (word, _) in modelruns.MIXED.items():
        reads = [read for read in modelsim.run(modelruns.mixed_cycles(word, group), Path(folder) / group, params)
                 if read.group == group]
        if len(reads) != 1:
            raise modelsim.ModelError(f"the model run holds {len(reads)} reads of the {group} word, not one")
        found[f"model_{group}_one_v"], found[f"model_{group}_zero_v"] = reads[0].rbl[0], reads[0].rbl[1]
    return found


def mixed_agreement(column, model):
    """The model's largest RBL error at the strobe over the mixed words' ones and zeros, as a share of the
    transistor column's window in the checkerboard, its zero less its one, in percent."""
    names = [f"{group}_{level}" for group in modelruns.MIXED for level in ("one", "zero")]
    values = [column[f"column_{name}_v"] for name in names] + [model[f"model_{name}_v"] for name in names]
    window = checked_window(values, column["column_checker_zero_v"], column["column_checker_one_v"], "checkerboard")
    errors = {name: model[f"model_{name}_v"] - column[f"column_{name}_v"] for name in names}
    return {"mixed_window_mv": window * 1e3, **{f"{name}_error_mv": error * 1e3 for name, error in errors.items()},
            "mixed_error_pct": max(abs(error) for error in errors.values()) / window * 100}


def main(argv):
    if argv:
        print("usage: python3 -m saurel.modelbench", file=sys.stderr)
        return 2
    here = modelruns.corner()
    where = modelruns.folder()
    label = f"{here.name} ({here.process}, {levels.supply(point=here):g} V, {here.temp:g} C)"
    try:
        found, column, seconds = modelruns.characterise(where, here)
        params = where / "params.txt"
        modelruns.write_parameters(params, found, "python3 -m saurel.modelbench", label)
        model = model_levels(modelsim.run(modelruns.reference_cycles(), where / "model", params))
        model |= mixed_levels(where / "model", params)
        figures = column | model | agreement(column, model) | mixed_agreement(column, model)
    except (spice.SimulationFailed, measure.MeasureError, modelsim.ModelError, modelparams.ParamsError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    modelruns.show(figures | {f"cpu_{name}_s": value for name, value in seconds.items()}
                | {"cpu_s": sum(seconds.values())})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
