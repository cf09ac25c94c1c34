"""The real-number model under Icarus: a testbench for a sequence of cycles, and the values at every strobe."""

import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import levels, modelparams
from .pattern import COLUMNS, HIGH, NOMINAL_CODE, READ_LEAD, WRITE_LAG, rises

MODEL = Path(__file__).resolve().parent.parent / "model" / "saurel_model.sv"


class ModelError(RuntimeError):
    pass


@dataclass
class Read:
    cycle: int
    row: int
    group: str
    expect: int
    storage: list       # storage node of the read cell in each column where the read starts
    rbl: list           # at the strobe
    refl: list
    vref: float
    q: int


def femtoseconds(seconds):
    return round(seconds * 1e15)


def testbench(cycles, codes, high=HIGH):
    """A testbench that drives the cycles and prints the strobe values and Q of every cycle. `codes` holds
    the TRIM code of each cycle, applied with its read address."""
    events = []
    for cycle, start, code in zip(cycles, rises(cycles), codes):
        read = cycle.read is not None
        write = cycle.write is not None
        events.append((start - READ_LEAD, f"re = 1'b{int(read)}; ra = 4'd{cycle.read or 0}; trim = 5'd{code};"))
        events.append((start, "clk = 1'b1;"))
        events.append((start + WRITE_LAG, f"we = 1'b{int(write)}; wa = 4'd{cycle.write or 0}; d = 16'h{cycle.data:04x};"))
        events.append((start + (cycle.high or high), "clk = 1'b0;"))
    events.sort(key=lambda event: event[0])
    if events[0][0] <= 0:
        raise ValueError("the first cycle starts too early for its read address")

    lines = []
    now = 0
    for time, statement in events:
        at = femtoseconds(time)
        lines.append(f"    #{(at - now) / 1e6:.6f} {statement}")
        now = at
    end = femtoseconds(rises(cycles)[-1])
    lines.append(f"    #{(end - now) / 1e6:.6f} $display(\"end\");")

    columns = range(COLUMNS)
    strobe_format = " ".join(["strobe %.6f %.12g"] + ["%.12g"] * (3 * COLUMNS))
    strobe_values = ", ".join(["$realtime", "dut.vref", *(f"dut.rbl[{c}]" for c in columns),
                               *(f"dut.refl[{c}]" for c in columns), *(f"dut.sensed[{c}]" for c in columns)])
    return "\n".join([
        "module saurel_model_tb;",
        "  timeunit 1ns;",
        "  timeprecision 1fs;",
        "",
        "  logic clk = 1'b0, we = 1'b0, re = 1'b0;",
        "  logic [3:0] wa = '0, ra = '0;",
        "  logic [15:0] d = '0;",
        f"  logic [4:0] trim = 5'd{codes[0]};",
        "  wire [15:0] q;",
        "",
        "  saurel_model dut (.*);",
        "",
        f"  always @(dut.strobe) $display(\"{strobe_format}\", {strobe_values});",
        "  always @(dut.latched) $display(\"q %.6f %h\", $realtime, q);",
        "",
        "  initial begin",
        *lines,
        "    $finish(0);",
        "  end",
        "endmodule",
        ""])


def parse(output, cycles):
    strobes, outputs, ended = [], [], False
    for number, line in enumerate(output.splitlines(), 1):
        words = line.split()
        try:
            if words[:1] == ["strobe"] and len(words) == 3 + 3 * COLUMNS:
                strobes.append([float(word) for word in words[1:]])
            elif words[:1] == ["q"] and len(words) == 3:
                outputs.append(int(words[2], 16))
            elif words == ["end"]:
                ended = True
            else:
                raise ValueError("not a result")
        except ValueError:
            raise ModelError(f"model output line {number} is not understood: {line!r}") from None
    if not ended:
        raise ModelError("the model run stopped before the end of its cycles")
    if len(strobes) != len(cycles) or len(outputs) != len(cycles):
        raise ModelError(f"{len(cycles)} cycles gave {len(strobes)} strobes and {len(outputs)} outputs")

    reads = []
    for index, (cycle, values, q) in enumerate(zip(cycles, strobes, outputs)):
        if cycle.read is None:
            continue
        rbl = values[2:2 + COLUMNS]
        refl = values[2 + COLUMNS:2 + 2 * COLUMNS]
        storage = values[2 + 2 * COLUMNS:]
        reads.append(Read(index, cycle.read, cycle.group, cycle.expect, storage, rbl, refl, values[1], q))
    return reads


def run(cycles, folder, params, code=NOMINAL_CODE, high=HIGH, model=MODEL):
    """Compiles the model with a testbench for the cycles and runs it in `folder`. `code` is one TRIM code,
    or one a cycle. Returns a Read for every cycle that reads."""
    codes = [code] * len(cycles) if isinstance(code, int) else list(code)
    if len(codes) != len(cycles):
        raise ValueError(f"{len(codes)} codes for {len(cycles)} cycles")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "saurel_model_tb.sv").write_text(testbench(cycles, codes, high))

    compiled = subprocess.run(["iverilog", "-g2012", "-o", "saurel_model_tb.vvp", "saurel_model_tb.sv", str(model)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode:
        raise ModelError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", "saurel_model_tb.vvp", f"+params={Path(params).resolve()}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "saurel_model_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise ModelError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return parse(ran.stdout, cycles)


def held(folder, params, code=NOMINAL_CODE, holds=(levels.HOLD,), high=HIGH):
    """The level runs' sequence, ones and then zeros held with D at the complement."""
    return run(levels.hold_sequence(holds), folder, params, code, high)


def main(argv):
    if argv[:1] == ["levels"] and len(argv) in (3, 4):
        reads = held(argv[2], argv[1], int(argv[3]) if len(argv) == 4 else NOMINAL_CODE)
        ones = [level for read in reads if read.expect == levels.ONES for level in read.rbl]
        zeros = [level for read in reads if read.expect == levels.ZEROS for level in read.rbl]
        errors = sum(bin(read.q ^ read.expect).count("1") for read in reads)
        print(f"one_v = {max(ones):.6g}")
        print(f"zero_v = {min(zeros):.6g}")
        print(f"vref_v = {reads[-1].vref:.6g}")
        print(f"errors = {errors}")
        return 0
    print("usage: python3 -m saurel.modelsim levels PARAMS FOLDER [CODE]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
