import math
from pathlib import Path

import numpy
import pytest

from saurel import levels, modelparams, modelruns, modelsim, records, trim
from saurel.pattern import COLUMNS, PERIOD, ROWS, rises

TYPICAL = Path(__file__).parent / "cases" / "model_params_typical.txt"


def flat_params(step=0.02, bottom=0.8, refl_offset=0.0):
    return {"vdd": 1.0, "refl_offset": refl_offset, "tap_ratio": [bottom + step * code for code in range(trim.CODES)]}


def test_rule_takes_the_floor_of_the_midpoint():
    params = flat_params()
    ones = numpy.full(ROWS * COLUMNS, 0.905)
    zeros = numpy.full(ROWS * COLUMNS, 1.255)
    found = records.rule(ones, zeros, params, params, [0.0] * COLUMNS)
    # taps 0.8 + 0.02 code: every one reads from code 6 (0.92), every zero up to code 22 (1.24)
    assert (found["lowest_one_code"], found["highest_zero_code"], found["code"]) == (6, 22, 14)
    assert found["margin_mv"] == pytest.approx(min(1.08 - 0.905, 1.255 - 1.08) * 1e3)
    assert found["failure"] is None


def test_rule_sees_every_cell_and_its_latch():
    params = flat_params(refl_offset=-0.003)
    ones = numpy.full(ROWS * COLUMNS, 0.905)
    zeros = numpy.full(ROWS * COLUMNS, 1.255)
    ones[9 * COLUMNS + 4] = 0.955
    zeros[15 * COLUMNS + 11] = 1.15
    offsets = [0.0] * COLUMNS
    offsets[4] = 0.006
    found = records.rule(ones, zeros, params, params, offsets)
    # 0.955 reads from code 8 (0.96 - 0.003 + 0.006), 1.15 up to code 17 (1.14 - 0.003)
    assert (found["lowest_one_code"], found["highest_zero_code"], found["code"]) == (8, 17, 12)


@pytest.mark.parametrize("one, zero, reason", [
    (1.5, 1.6, "no code reads every one"),
    (0.7, 0.75, "no code reads every zero"),
    (1.05, 1.0, "crossed codes"),
])
def test_rule_fails_a_part(one, zero, reason):
    params = flat_params()
    found = records.rule(numpy.full(256, one), numpy.full(256, zero), params, params, [0.0] * COLUMNS)
    assert found["failure"] == reason
    assert found["code"] is None


def test_fit_recovers_known_sigmas():
    slope = {"one_gain": -0.8, "zero_gain": -0.45, "one_shift": 0.4, "zero_shift": 1.05}
    target = {"one": math.hypot(0.8 * 0.02, 0.4 * 0.004), "zero": math.hypot(0.45 * 0.02, 1.05 * 0.004)}
    assert records.fit_spread(target, slope) == pytest.approx({"gain": 0.02, "shift": 0.004})


def test_fit_drops_a_negative_variance():
    slope = {"one_gain": -0.8, "zero_gain": -0.45, "one_shift": 0.4, "zero_shift": 1.05}
    # the zero spread is below what the gain alone would give, so the shift would need a negative variance
    target = {"one": 0.016, "zero": 0.005}
    sigma = records.fit_spread(target, slope)
    assert sigma["shift"] == 0.0
    assert 0.005 / 0.45 < sigma["gain"] < 0.016 / 0.8


def test_draws_are_fixed_by_part():
    sigma = {"gain": 0.02, "shift": 0.001}
    first = records.draw(7, sigma)
    again = records.draw(7, sigma)
    other = records.draw(8, sigma)
    for one, two, three in zip(first, again, other):
        assert numpy.array_equal(one, two)
        assert not numpy.array_equal(one, three)
    assert [len(values) for values in first] == [ROWS * COLUMNS, ROWS * COLUMNS, COLUMNS]


def test_level_sequence_holds_the_rated_time():
    cycles = records.level_sequence(levels.ONES, 3.75e-9)
    starts = rises(cycles)
    last_write = max(index for index, cycle in enumerate(cycles) if cycle.write is not None)
    first_read = min(index for index, cycle in enumerate(cycles) if cycle.read is not None)
    assert starts[first_read] - starts[last_write + 1] == pytest.approx(levels.HOLD, abs=1e-15)
    assert sorted(cycle.read for cycle in cycles if cycle.read is not None) == list(range(ROWS))
    assert {cycle.high for cycle in cycles if cycle.read is not None} == {3.75e-9}
    assert all(cycle.data == levels.ZEROS for cycle in cycles[first_read - 1:-1])


def test_hold_points_past_the_bench():
    assert modelruns.hold_times() == modelruns.HOLD_TIMES
    longer = modelruns.hold_times(100e-6)
    assert longer[:len(modelruns.HOLD_TIMES)] == modelruns.HOLD_TIMES
    assert longer[-1] == 100e-6
    assert all(later > earlier for earlier, later in zip(longer, longer[1:]))


def test_unfinished_samples_are_left_out(tmp_path):
    (tmp_path / "ff_hot_sample_1").mkdir()
    (tmp_path / "ff_hot_sample_1" / "command.log").write_text("one_v = 0.77\n")
    with pytest.raises(SystemExit, match="no finished margin sample"):
        records.sample_levels(tmp_path)


def test_rule_matches_the_latch(tmp_path):
    # a part of the typical file whose cells draw half the current, so that its ones lie inside the ladder, with a
    # wide cell spread and latch offsets, read by the model's latches at the rule's lowest one-code and at the
    # code below it
    base = modelparams.read(TYPICAL)
    gain, shift, offsets = records.draw(3, {"gain": 0.05, "shift": 0.002})
    path = records.part_params(base, tmp_path / "part.txt", gain / 2, shift, offsets)
    reads = modelsim.run(records.level_sequence(levels.ONES), tmp_path / "levels", path, trim.CODES - 1)
    ones = records.cell_levels(reads)
    thresholds = records.thresholds(base, offsets)
    lowest = min(code for code in range(trim.CODES) if numpy.all(ones.reshape(ROWS, COLUMNS) < thresholds[code]))
    assert 0 < lowest < trim.CODES - 1

    at = modelsim.run(records.level_sequence(levels.ONES), tmp_path / "at", path, lowest)
    below = modelsim.run(records.level_sequence(levels.ONES), tmp_path / "below", path, lowest - 1)
    assert records.read_errors(at) == 0
    assert records.read_errors(below) > 0
    assert numpy.array_equal(records.cell_levels(at), ones)
