import dataclasses

import pytest

from saurel.trim import NoTrimCode, Trim, trim_code


def taps(vdd):
    return [vdd * (33.5 + code) / 67.5 for code in range(32)]


def between(vdd, code):
    """A level halfway between the taps of code and code + 1."""
    ladder = taps(vdd)
    return (ladder[code] + ladder[code + 1]) / 2


def test_zero_above_top_tap():
    result = trim_code([1.80], [1.97], taps(1.98))
    assert (result.lowest_one, result.highest_zero, result.code) == (28, 31, 29)
    assert result.margin == pytest.approx(0.033, abs=0.001)
    assert result.window == pytest.approx(1.98 * 64.5 / 67.5 - 1.80, abs=1e-9)


def test_midpoint_and_window():
    ladder = taps(1.8)
    result = trim_code([between(1.8, 5)], [between(1.8, 20)], ladder)
    assert (result.lowest_one, result.highest_zero, result.code) == (6, 20, 13)
    step = ladder[1] - ladder[0]
    assert result.margin == pytest.approx(7.5 * step)
    assert result.window == pytest.approx(15 * step)


def test_order_does_not_matter():
    vdd = 1.62
    ones = [1.050, 1.112, 0.987, 1.093]
    zeros = [1.420, 1.388, 1.455, 1.401]
    forward = trim_code(ones, zeros, taps(vdd))
    backward = trim_code(ones[::-1], zeros[::-1], taps(vdd))
    assert forward == backward
    assert forward.lowest_one == min(code for code, tap in enumerate(taps(vdd)) if tap > 1.112)
    assert forward.highest_zero == max(code for code, tap in enumerate(taps(vdd)) if tap < 1.388)
    assert forward.margin == pytest.approx(min(taps(vdd)[forward.code] - 1.112, 1.388 - taps(vdd)[forward.code]))


def test_one_at_or_above_top_tap():
    ladder = taps(1.98)
    for one in (ladder[31], ladder[31] + 0.01):
        with pytest.raises(NoTrimCode, match="every one"):
            trim_code([1.2, one], [1.97], ladder)


def test_zero_at_or_below_bottom_tap():
    ladder = taps(1.62)
    for zero in (ladder[0], ladder[0] - 0.01):
        with pytest.raises(NoTrimCode, match="every zero"):
            trim_code([0.6], [1.5, zero], ladder)


def test_codes_cross():
    ladder = taps(1.8)
    with pytest.raises(NoTrimCode, match="cross"):
        trim_code([between(1.8, 12)], [between(1.8, 10)], ladder)
    with pytest.raises(NoTrimCode, match="cross"):
        trim_code([ladder[12] + 0.002], [ladder[12] + 0.008], ladder)


def test_one_code_window_at_the_ends():
    ladder = taps(1.8)
    bottom = trim_code([ladder[0] - 0.005], [between(1.8, 0)], ladder)
    assert (bottom.lowest_one, bottom.highest_zero, bottom.code) == (0, 0, 0)
    top = trim_code([between(1.8, 30)], [ladder[31] + 0.005], ladder)
    assert (top.lowest_one, top.highest_zero, top.code) == (31, 31, 31)


def test_bad_inputs():
    with pytest.raises(ValueError):
        trim_code([1.0], [1.5], taps(1.8)[:31])
    with pytest.raises(ValueError):
        trim_code([1.0], [1.5], taps(1.8)[::-1])
    with pytest.raises(ValueError):
        trim_code([], [1.5], taps(1.8))
    with pytest.raises(ValueError):
        trim_code([1.0], [float("nan")], taps(1.8))


def test_result_is_frozen():
    result = trim_code([1.80], [1.97], taps(1.98))
    assert isinstance(result, Trim)
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.code = 3


def test_zeros_from_a_run_of_their_own():
    # ones searched against the taps of one run, zeros against slightly lower taps of another
    ones_taps = taps(1.62)
    zero_taps = [tap - 0.004 for tap in ones_taps]
    result = trim_code([between(1.62, 5)], [between(1.62, 20)], ones_taps, zero_taps)
    assert (result.lowest_one, result.highest_zero, result.code) == (6, 20, 13)
    step = ones_taps[1] - ones_taps[0]
    assert result.margin == pytest.approx(7.5 * step)
    assert result.window == pytest.approx(15 * step)
    # the zero taps decide the zero's code: 5 mV of shift moves a zero that sits 4.5 mV above tap 20
    shifted = [tap + 0.005 for tap in ones_taps]
    zero = ones_taps[20] + 0.0045
    assert trim_code([between(1.62, 5)], [zero], ones_taps, shifted).highest_zero == 19
    assert trim_code([between(1.62, 5)], [zero], ones_taps).highest_zero == 20


def test_zero_below_bottom_of_its_own_taps():
    ones_taps = taps(1.62)
    with pytest.raises(NoTrimCode, match="no code reads every zero"):
        trim_code([0.5], [ones_taps[0] + 0.001], ones_taps, [tap + 0.002 for tap in ones_taps])
