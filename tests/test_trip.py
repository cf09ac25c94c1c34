"""The trip bench's post step: the trim rule's codes against the measured flips, on typed-in levels.

tests/cases/trip_levels_linear.txt has taps from 0.900 V in 25 mV steps, a one at 1.010 V that flips at
code 5 and a zero at 1.510 V that flips at code 24, which is what the rule gives for them."""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("trip", Path(__file__).parent.parent / "benches" / "trip.py")
trip = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trip)


def levels(**changed):
    found = trip.read_levels(CASES / "trip_levels_linear.txt")
    found.update(changed)
    return found


def test_rule_agrees_with_the_flips():
    result = trip.figures(levels())
    assert result["predicted_one_code"] == 5
    assert result["predicted_zero_code"] == 24
    assert result["trip_error_codes"] == 0
    assert result["trip_one_mv"] == pytest.approx(15.0)
    assert result["trip_zero_mv"] == pytest.approx(10.0)
    assert result["trip_error_mv"] == pytest.approx(15.0)


def test_a_one_that_flips_two_codes_late_counts_two():
    result = trip.figures(levels(trip_one_code=7))
    assert result["trip_error_codes"] == 2
    assert result["trip_one_mv"] == pytest.approx(65.0)


def test_a_zero_that_flips_early_counts_on_its_side():
    result = trip.figures(levels(trip_zero_code=21))
    assert result["trip_error_codes"] == 3
    assert result["trip_zero_mv"] == pytest.approx(85.0)


def test_a_cell_without_a_flip_is_left_out_of_the_distance():
    result = trip.figures(levels(one_flips=0))
    assert result["trip_error_mv"] == pytest.approx(10.0)
    assert "trip_error_mv" not in trip.figures(levels(one_flips=0, zero_flips=0))


def test_missing_tap_fails(tmp_path):
    text = (CASES / "trip_levels_linear.txt").read_text().replace("tap17 =", "tapx =")
    path = tmp_path / "trip_levels.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="tap17"):
        trip.read_levels(path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "trip_levels.txt"
    path.write_text("\n".join((CASES / "trip_levels_linear.txt").read_text().splitlines()[:10]))
    with pytest.raises(ValueError):
        trip.read_levels(path)


def test_code_out_of_range_fails(tmp_path):
    text = (CASES / "trip_levels_linear.txt").read_text().replace("trip_one_code = 5.000000e+00",
                                                                   "trip_one_code = 3.200000e+01")
    path = tmp_path / "trip_levels.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="not a code"):
        trip.read_levels(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trip.read_levels(tmp_path / "trip_levels.txt")


def test_unparsed_line_fails(tmp_path):
    path = tmp_path / "trip_levels.txt"
    path.write_text((CASES / "trip_levels_linear.txt").read_text() + "Error: no such vector tap32\n")
    with pytest.raises(ValueError, match="not a 'name = value' line"):
        trip.read_levels(path)
