import math
from dataclasses import dataclass

CODES = 32


class NoTrimCode(ValueError):
    def __init__(self, message, reason, lowest_one=None, highest_zero=None):
        super().__init__(message)
        self.reason = reason
        self.lowest_one = lowest_one
        self.highest_zero = highest_zero


@dataclass(frozen=True)
class Trim:
    code: int
    lowest_one: int
    highest_zero: int
    margin: float
    window: float


def _levels(values, what):
    values = [float(value) for value in values]
    if not values:
        raise ValueError(f"no {what} levels given")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a {what} level is not finite")
    return values


def _taps(taps):
    taps = _levels(taps, "tap")
    if len(taps) != CODES:
        raise ValueError(f"{len(taps)} ladder taps given, {CODES} expected")
    if any(upper <= lower for lower, upper in zip(taps, taps[1:])):
        raise ValueError("ladder taps do not increase with the code")
    return taps


def trim_code(ones, zeros, taps, zero_taps=None):
    """The programmed code for RBL levels sampled just before SAE rises. A latch reads a one when RBL < VREF.
    When the zeros were searched in a run of their own, zero_taps are that run's taps."""
    ones = _levels(ones, "one")
    zeros = _levels(zeros, "zero")
    taps = _taps(taps)
    zero_taps = taps if zero_taps is None else _taps(zero_taps)

    one = max(ones)
    zero = min(zeros)
    if not one < taps[-1]:
        raise NoTrimCode(f"no code reads every one: the highest one ({one:.4f} V) is not below "
                         f"tap {CODES - 1} ({taps[-1]:.4f} V)", "no code reads every one")
    if not zero > zero_taps[0]:
        raise NoTrimCode(f"no code reads every zero: the lowest zero ({zero:.4f} V) is not above tap 0 "
                         f"({zero_taps[0]:.4f} V)", "no code reads every zero")

    lowest_one = min(code for code, tap in enumerate(taps) if tap > one)
    highest_zero = max(code for code, tap in enumerate(zero_taps) if tap < zero)
    if lowest_one > highest_zero:
        raise NoTrimCode(f"the codes cross: every one reads from code {lowest_one} up and every zero "
                         f"only up to code {highest_zero} (one {one:.4f} V, zero {zero:.4f} V)", "crossed codes",
                         lowest_one, highest_zero)

    code = (lowest_one + highest_zero) // 2
    margin = min(taps[code] - one, zero - zero_taps[code])
    window = min(zero, zero_taps[-1]) - max(one, taps[0])
    return Trim(code, lowest_one, highest_zero, margin, window)
