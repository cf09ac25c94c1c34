import numpy as np
import pytest

from saurel.measure import MeasureError, access_time, crossing, worst

NS = 1e-9
VDD = 1.62
TIME = np.arange(0, 10001) * 1e-12


def wave(*corners):
    """Piecewise-linear waveform through (ns, volts) corners, held flat at both ends."""
    times, volts = zip(*corners)
    return np.interp(TIME, np.array(times) * NS, volts)


def rwl():
    return wave((0, 0), (0.95, 0), (1.05, VDD), (3.95, VDD), (4.05, 0))


# crossing

def test_crossing_interpolates():
    ramp = wave((0, 0), (2, 0), (4, 1.0))
    assert crossing(TIME, ramp, 0.25, "rise") == pytest.approx(2.5 * NS, rel=1e-6)
    assert crossing(TIME, 1.0 - ramp, 0.25, "fall") == pytest.approx(3.5 * NS, rel=1e-6)


def test_crossing_edges_differ():
    line = rwl()
    assert crossing(TIME, line, VDD / 2, "rise") == pytest.approx(1.0 * NS, rel=1e-6)
    assert crossing(TIME, line, VDD / 2, "fall") == pytest.approx(4.0 * NS, rel=1e-6)


def test_crossing_after():
    pulses = wave((0, 0), (1, 0), (1.1, 1), (2, 1), (2.1, 0), (5, 0), (5.1, 1))
    assert crossing(TIME, pulses, 0.5, "rise", after=2 * NS) == pytest.approx(5.05 * NS, rel=1e-6)
    first = crossing(TIME, pulses, 0.5, "rise")
    assert crossing(TIME, pulses, 0.5, "rise", after=first) == pytest.approx(5.05 * NS, rel=1e-6)


def test_crossing_never():
    with pytest.raises(MeasureError):
        crossing(TIME, wave((0, 0), (9, 0.4)), 0.5, "rise")
    with pytest.raises(MeasureError):
        crossing(TIME, rwl(), VDD / 2, "rise", after=2 * NS)


def test_crossing_bad_input():
    with pytest.raises(MeasureError):
        crossing(TIME, rwl(), VDD / 2, "up")
    with pytest.raises(MeasureError):
        crossing(TIME, rwl()[:-1], VDD / 2, "rise")
    with pytest.raises(MeasureError):
        crossing(TIME[::-1], rwl(), VDD / 2, "rise")


# access time

def test_access_one():
    q = wave((0, 0), (5.1, 0), (5.3, VDD))
    assert access_time(TIME, rwl(), q, VDD, 1) == pytest.approx(4.2 * NS, rel=0.01)


def test_access_zero():
    q = wave((0, VDD), (4.5, VDD), (4.9, 0))
    assert access_time(TIME, rwl(), q, VDD, 0) == pytest.approx(3.7 * NS, rel=0.01)


def test_access_after_glitch():
    q = wave((0, 0), (1.9, 0), (2.1, VDD), (2.4, VDD), (2.6, 0), (5.1, 0), (5.3, VDD))
    assert access_time(TIME, rwl(), q, VDD, 1) == pytest.approx(4.2 * NS, rel=0.01)


def test_access_never_settles():
    q = wave((0, 0), (5.1, 0), (5.3, VDD), (8.0, VDD), (8.2, 0))
    with pytest.raises(MeasureError, match="settle"):
        access_time(TIME, rwl(), q, VDD, 1)


def test_access_wrong_value():
    q = wave((0, 0), (5.1, 0), (5.3, VDD))
    with pytest.raises(MeasureError):
        access_time(TIME, rwl(), q, VDD, 0)


def test_access_without_transition():
    with pytest.raises(MeasureError):
        access_time(TIME, rwl(), np.full_like(TIME, VDD), VDD, 1)


def test_access_before_read():
    q = wave((0, 0), (0.4, 0), (0.6, VDD))
    with pytest.raises(MeasureError, match="RWL"):
        access_time(TIME, rwl(), q, VDD, 1)


# worst margin

def test_worst_both_orders():
    pairs = [(0.081, "row 3 sample 2"), (0.046, "row 0 sample 7"), (0.112, "row 1 sample 0")]
    assert worst(pairs) == (0.046, "row 0 sample 7")
    assert worst(reversed(pairs)) == (0.046, "row 0 sample 7")


def test_worst_negative():
    pairs = [(0.024, "sf_hot"), (-0.013, "fs_hot"), (0.0, "tt"), (0.051, "ss_cold")]
    assert worst(pairs) == (-0.013, "fs_hot")
    assert worst(pairs[::-1]) == (-0.013, "fs_hot")


def test_worst_bad_input():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([(0.03, "a"), (float("nan"), "b")])
