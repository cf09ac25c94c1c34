import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import trimctl  # noqa: E402

SLACKS = """\
slack slow max 0.3549
slack slow min 0.3933
slack fast max 1.2043
slack fast min 0.1994
"""


def test_slacks_read_per_corner():
    found = trimctl.parse_slacks("OpenROAD 26Q2\n" + SLACKS)
    assert found[("slow", "max")] == pytest.approx(0.3549)
    assert found[("fast", "min")] == pytest.approx(0.1994)


def test_missing_slack_fails():
    with pytest.raises(SystemExit):
        trimctl.parse_slacks(SLACKS.replace("slack fast min 0.1994\n", ""))


def test_unconstrained_slack_fails():
    with pytest.raises(SystemExit):
        trimctl.parse_slacks(SLACKS.replace("0.1994", "1000000000000000019884624838656.0000"))


def test_last_violation_count_is_taken():
    log = "[INFO DRT-0199]   Number of violations = 12.\n...\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert trimctl.parse_violations(log) == 0


def test_missing_violation_count_fails():
    with pytest.raises(SystemExit):
        trimctl.parse_violations("[INFO DRT-0195] Start detail routing.\n")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        trimctl.violations(tmp_path)
