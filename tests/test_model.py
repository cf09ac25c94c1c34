"""Known answers for the real-number model, run under Icarus.

tests/cases/model_known.txt draws a constant 10 uA from the read cell and 1.5 uA from the 15 cells beside it
into 50 fF. Its read starts 0.2 ns ahead of the wordline's rise and ends 3.227 ns after that rise, so it lasts
3.427 ns and the last 20 ps step is cut to 7 ps. RBL then steps down 10 mV, and the 16 cells leak 1.6 uA until
the strobe 3.637 ns after the rise, 0.41 ns later, where the last step is cut to 10 ps."""

import math
import shutil
from pathlib import Path

import numpy
import pytest

from saurel import levels, modelparams, modelsim, pattern
from saurel.pattern import COLUMNS, HIGH, Cycle, rises

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "model_known.txt"
TYPICAL = CASES / "model_params_typical.txt"
# the trim rule's code on the typical levels, as the nominal code lies below the extracted column's ones
TYPICAL_CODE = 21


@pytest.fixture(scope="module")
def known():
    return modelparams.read(KNOWN)


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp"), "the model tests need iverilog and vvp on the path"


def developed(params, current):
    """RBL at the strobe of a read whose cell draws `current` on top of the constant leakage."""
    leak = params["leak_current"][0]
    read = (current + leak) * (params["read_end"] - params["read_delay"])
    held = leak * pattern.ROWS / (pattern.ROWS - 1) * (params["sae_rise"] - params["read_end"])
    return params["v_precharge"] - (read + held) / params["c_rbl"] + params["end_kick"]


@pytest.mark.parametrize("high", [HIGH, 3.75e-9, 3e-9])
def test_constant_current_read(tmp_path, known, high):
    # the strobe follows the wordline's rise, so the clock's high time moves nothing, even where the clock
    # falls before the strobe
    cycles = [Cycle(), Cycle(read=3, expect=0xAAAA, high=high), Cycle()]
    (read,) = modelsim.run(cycles, tmp_path, KNOWN, code=0)
    expected = developed(known, known["read_current"][0][0][0])
    assert expected == pytest.approx(0.98867, abs=1e-9)
    # a 7 ps step of the read missed is 1.6 mV, and a 10 ps step of the leakage 0.3 mV
    assert read.rbl == pytest.approx([expected] * COLUMNS, abs=1e-6)


def test_strobe_and_output_times(tmp_path, known):
    cycles = [Cycle(), Cycle(read=3, expect=0xAAAA), Cycle()]
    modelsim.run(cycles, tmp_path, KNOWN, code=0)
    log = (tmp_path / "saurel_model_tb.log").read_text().splitlines()
    strobes = [float(line.split()[1]) for line in log if line.startswith("strobe")]
    outputs = [float(line.split()[1]) for line in log if line.startswith("q ")]
    edges = [start * 1e9 for start in rises(cycles)[:len(cycles)]]
    after = known["rwl_rise"] + known["sae_rise"]
    assert strobes == pytest.approx([edge + after * 1e9 for edge in edges], abs=1e-6)
    assert outputs == pytest.approx([edge + (after + known["q_delay"]) * 1e9 for edge in edges], abs=1e-6)


def test_strobe_decides_with_the_latch_offsets(tmp_path, known):
    cycles = [Cycle(), Cycle(read=3, expect=0xAAAA), Cycle()]
    (read,) = modelsim.run(cycles, tmp_path, KNOWN, code=0)
    tap = known["tap_ratio"][0] * known["vdd"]
    assert read.vref == pytest.approx(tap, abs=1e-12)
    assert read.refl == pytest.approx([tap + known["refl_offset"]] * COLUMNS, abs=1e-12)
    # even columns sit 0.3 V low, odd ones 0.3 V high, around a reference about 95 mV under the bitline
    assert read.q == 0xAAAA


def test_hold_curves_at_and_between_their_points(tmp_path, known):
    holds = (1e-6, 1.5e-6, 2e-6, 3e-6, 6e-6)
    cycles = levels.hold_sequence(holds)
    reads = modelsim.run(cycles, tmp_path, KNOWN)
    starts = rises(cycles)
    assert len(reads) == 4 * len(holds)

    points = {"one": [], "between": []}
    for read in reads:
        value = read.expect & 1
        write = max(index for index, cycle in enumerate(cycles[:read.cycle])
                    if cycle.write == read.row and cycle.data & 1 == value)
        since = starts[read.cycle] + known["rwl_rise"] + known["read_delay"] - starts[write + 1]
        curve = known["hold_one" if value else "hold_zero"]
        times, voltages = zip(*curve)
        expected = float(numpy.interp(since, times, voltages))
        assert read.storage == pytest.approx([expected] * COLUMNS, abs=1e-9), (read.group, read.row, since)
        on_point = min(abs(since - time) for time in times) < 1e-15
        points["one" if on_point else "between"].append(since)

    assert len(points["one"]) == 8
    assert len(points["between"]) == 12
    assert sum(since > times[-1] for since in points["between"]) == 4


def test_vref_settles_to_the_taps(tmp_path, known):
    settle = 20 * known["vref_tau"]
    cycles = [Cycle(), Cycle(read=0), Cycle(), Cycle(read=0), Cycle(read=0, pause=settle), Cycle(read=0), Cycle()]
    codes = [0, 0, 31, 31, 31, 31, 31]
    reads = modelsim.run(cycles, tmp_path, KNOWN, code=codes)
    bottom, top = (known["tap_ratio"][code] * known["vdd"] for code in (0, 31))
    starts = rises(cycles)

    assert reads[0].vref == pytest.approx(bottom, abs=1e-12)
    changed = starts[2] - modelsim.READ_LEAD
    strobe = starts[3] + known["rwl_rise"] + known["sae_rise"]
    expected = top + (bottom - top) * math.exp(-(strobe - changed) / known["vref_tau"])
    assert reads[1].vref == pytest.approx(expected, abs=1e-9)
    assert top - reads[1].vref > 0.1
    assert reads[3].vref == pytest.approx(top, abs=1e-6)
    assert reads[3].refl == pytest.approx([top + known["refl_offset"]] * COLUMNS, abs=1e-6)


def test_typical_levels(tmp_path):
    reads = modelsim.held(tmp_path, TYPICAL, TYPICAL_CODE)
    ones = [level for read in reads if read.expect == levels.ONES for level in read.rbl]
    zeros = [level for read in reads if read.expect == levels.ZEROS for level in read.rbl]
    assert max(ones) == pytest.approx(1.2022, abs=1e-3)
    assert min(zeros) == pytest.approx(1.7898, abs=1e-3)
    assert all(read.q == read.expect for read in reads)


def test_pattern_reads_back(tmp_path):
    reads = modelsim.run(pattern.sequence(), tmp_path, TYPICAL, TYPICAL_CODE)
    assert len(reads) == 3 * pattern.ROWS
    assert [read.q for read in reads] == [read.expect for read in reads]


def test_bad_parameter_file_stops_the_model(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(KNOWN.read_text().replace("c_refl 5e-14", "c_refl 5e-1x4"))
    with pytest.raises(modelsim.ModelError, match=r"params.txt:7: '5e-1x4' is not a number"):
        modelsim.run([Cycle(), Cycle(read=0)], tmp_path, path)


@pytest.mark.parametrize("old, new, message", [
    ("read_end 3.227e-9", "read_end -0.19e-9", "the read must last a 20 ps step or more"),
    ("sae_rise 3.637e-9", "sae_rise 3.2e-9", "the strobe must not come before the read ends"),
    ("read_delay -0.2e-9", "read_delay -1.3e-9", "the read must start after the clock's rising edge"),
    ("read_delay -0.2e-9\n", "", "the file ends without read_delay"),
    ("end_kick -0.01\n", "", "the file ends without end_kick"),
])
def test_read_timing_out_of_order_stops_the_model(tmp_path, old, new, message):
    path = tmp_path / "params.txt"
    assert old in KNOWN.read_text()
    path.write_text(KNOWN.read_text().replace(old, new))
    with pytest.raises(modelsim.ModelError, match=message):
        modelsim.run([Cycle(), Cycle(read=0)], tmp_path, path)


def test_unparsed_output_fails():
    with pytest.raises(modelsim.ModelError, match="line 1"):
        modelsim.parse("VCD info: dumpfile\nend\n", [Cycle()])
    with pytest.raises(modelsim.ModelError, match="stopped before the end"):
        modelsim.parse("", [Cycle()])


def test_failed_compile_raises(tmp_path):
    model = tmp_path / "broken.sv"
    model.write_text("module saurel_model(;\nendmodule\n")
    with pytest.raises(modelsim.ModelError, match="iverilog failed"):
        modelsim.run([Cycle(), Cycle(read=0)], tmp_path, KNOWN, model=model)


def test_generated_typical_file(tmp_path):
    # the controller's bench reads the model's default file, written by the generator from the extracted column
    path = Path(__file__).parent.parent / "model" / "params_tt.txt"
    first = path.read_text().split("\n")[0]
    assert first.startswith("# generated by python3 -m saurel.modelruns params model/params_tt.txt at corner tt")
    assert "from build/extracted/saurel_column.spice" in first
    params = modelparams.read(path)
    assert params["vdd"] == 1.8
    reads = modelsim.held(tmp_path, path, TYPICAL_CODE)
    ones = [level for read in reads if read.expect == levels.ONES for level in read.rbl]
    zeros = [level for read in reads if read.expect == levels.ZEROS for level in read.rbl]
    assert max(ones) + 0.3 < min(zeros)
    assert all(read.q == read.expect for read in reads)


def cell_spread(gain, shift):
    """model_known.txt with a read current of 5 uA a volt of storage node, whatever RBL, and per-cell entries."""
    text = KNOWN.read_text().replace("read_current 1e-5 1e-5 1e-5 1e-5", "read_current 0 0 1e-5 1e-5")
    return text + "".join(f"{key} {len(values)} {' '.join(repr(value) for value in values)}\n"
                          for key, values in (("cell_gain", gain), ("cell_shift", shift)) if values is not None)


def test_cell_gain_and_shift(tmp_path, known):
    gain = [1.0] * pattern.ROWS * COLUMNS
    shift = [0.0] * pattern.ROWS * COLUMNS
    for column in range(COLUMNS):
        gain[3 * COLUMNS + column] = 1.0 + 0.05 * column
        shift[3 * COLUMNS + column] = 0.02 * column
        # row 2 differs everywhere, so a read of row 3 that took row 2's cells would miss by volts
        gain[2 * COLUMNS + column] = 0.2
        shift[2 * COLUMNS + column] = -0.5
    path = tmp_path / "cells.txt"
    path.write_text(cell_spread(gain, shift))

    (read,) = modelsim.run([Cycle(), Cycle(read=3, expect=0), Cycle()], tmp_path, path, code=0)
    for column in range(COLUMNS):
        current = (1.0 + 0.05 * column) * 5e-6 * (read.storage[column] - 0.02 * column)
        assert read.rbl[column] == pytest.approx(developed(known, current), abs=1e-6), column
    assert read.rbl[0] == pytest.approx(developed(known, 5e-6 * 1.2), abs=1e-3)


def test_cells_default_to_no_spread(tmp_path):
    cycles = [Cycle(), Cycle(read=3, expect=0), Cycle()]
    plain = tmp_path / "plain.txt"
    plain.write_text(cell_spread(None, None))
    unit = tmp_path / "unit.txt"
    unit.write_text(cell_spread([1.0] * 256, [0.0] * 256))
    (first,) = modelsim.run(cycles, tmp_path / "plain", plain, code=0)
    (second,) = modelsim.run(cycles, tmp_path / "unit", unit, code=0)
    assert first.rbl == second.rbl


def test_cell_entry_needs_every_cell(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(cell_spread([1.0] * 255, None))
    with pytest.raises(modelsim.ModelError, match=r"cell_gain needs 256 cells"):
        modelsim.run([Cycle(), Cycle(read=0)], tmp_path, path)
