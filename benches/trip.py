"""The trim rule's codes for the levels that benches/trip.sp wrote, against the flips that it measured."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from saurel.trim import CODES, trim_code  # noqa: E402

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NAMES = ["trip_one_code", "trip_zero_code", "trip_rbl_one_v", "trip_rbl_zero_v", "one_flips", "zero_flips"]


def read_levels(path):
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]}")
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: {match[2]} is not a number") from None
    wanted = NAMES + [f"tap{code}" for code in range(CODES)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    for name in ("trip_one_code", "trip_zero_code"):
        if found[name] not in range(CODES):
            raise ValueError(f"{path}: {name} is {found[name]}, not a code")
    for name in ("one_flips", "zero_flips"):
        if found[name] not in (0, 1):
            raise ValueError(f"{path}: {name} is {found[name]}, not 0 or 1")
    return found


def figures(levels):
    """The one's flip is the first code that reads it and the zero's the last code that reads it, as the
    rule's lowest_one and highest_zero are. Distances are in mV, positive where the rule agrees. A cell
    that reads at every code has no flip, so its distance is left out of trip_error_mv."""
    taps = [levels[f"tap{code}"] for code in range(CODES)]
    one, zero = levels["trip_rbl_one_v"], levels["trip_rbl_zero_v"]
    one_code, zero_code = int(levels["trip_one_code"]), int(levels["trip_zero_code"])
    rule = trim_code([one], [zero], taps)

    one_mv = 1e3 * (taps[one_code] - one)
    zero_mv = 1e3 * (zero - taps[zero_code])
    result = {
        "predicted_one_code": rule.lowest_one,
        "predicted_zero_code": rule.highest_zero,
        "trip_error_codes": max(abs(one_code - rule.lowest_one), abs(zero_code - rule.highest_zero)),
        "trip_one_mv": one_mv,
        "trip_zero_mv": zero_mv,
    }
    flipped = [abs(mv) for mv, flips in ((one_mv, levels["one_flips"]), (zero_mv, levels["zero_flips"])) if flips]
    if flipped:
        result["trip_error_mv"] = max(flipped)
    return result


def main(argv):
    if len(argv) > 1:
        print("usage: python3 benches/trip.py [LEVELS]  (default: $SIGNOFF_DIR/trip_levels.txt)", file=sys.stderr)
        return 2
    path = argv[0] if argv else Path(os.environ["SIGNOFF_DIR"]) / "trip_levels.txt"
    for name, value in figures(read_levels(path)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
