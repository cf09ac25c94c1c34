"""The level run of the pattern_trim bench alone: 5 us of hold at the nominal code, the bitline levels and
the code that the trim rule gives, with no pattern run after it."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from saurel import levels, pattern, spice, trim  # noqa: E402


def main():
    where = Path(os.environ.get("SIGNOFF_DIR") or "build/run") / "level"
    seed = os.environ.get("SIGNOFF_SEED")
    try:
        found, _ = levels.run(where, pattern.NOMINAL_CODE, seed=int(seed) if seed else None)
    except (spice.SimulationFailed, ValueError) as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1

    figures = levels.report(found)
    figures["nominal_code_errors"] = sum(found.errors.values())
    try:
        rule = found.trim()
        figures |= {"code": rule.code, "lowest_one_code": rule.lowest_one, "highest_zero_code": rule.highest_zero,
                    "rule_margin_mv": rule.margin * 1e3}
    except trim.NoTrimCode as reason:
        print(f"no trim code: {reason}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
