import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout/extra_rules.drc"
SCRIPT = ROOT / "layout/saurel_column.tcl"
COLUMN = ROOT / "build/layout/saurel_column.gds"
FAULT = ROOT / "tests/faults/precharge_pfet_on_row.patch"
RULE_NAMES = ["difftap.11"]

NWELL, TAP, PSDM = (64, 20), (65, 44), (94, 20)


def markers(gds, folder):
    """Items of the extra rules on a GDS, by rule."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout is not installed")
    report = Path(folder) / f"{Path(gds).stem}.lyrdb"
    run = subprocess.run([klayout, "-b", "-rd", f"input={gds}", "-rd", f"report={report}", "-r", str(RULES)],
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not report.is_file():
        raise RuntimeError(f"klayout failed ({run.returncode}): {run.stdout[-2000:]}{run.stderr[-2000:]}")
    text = report.read_text()
    categories = re.findall(r"<category>\s*<name>([^<]+)</name>", text)
    missing = [name for name in RULE_NAMES if name not in categories]
    if missing:
        raise RuntimeError(f"the report has no category for {missing}")
    counts = {name: 0 for name in RULE_NAMES}
    for category in re.findall(r"<item>.*?<category>'?([^'<]+)'?</category>", text, re.S):
        counts[category] = counts.get(category, 0) + 1
    return counts


def tap_beside_well(path, gap):
    """A P+ tap strip under an n-well, gap um apart."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    um = lambda value: int(round(value / layout.dbu))
    cell.shapes(layout.layer(*TAP)).insert(db.Box(0, um(-0.17), um(3), um(0.17)))
    cell.shapes(layout.layer(*PSDM)).insert(db.Box(um(-0.125), um(-0.295), um(3.125), um(0.295)))
    cell.shapes(layout.layer(*NWELL)).insert(db.Box(um(1), um(-2.17 - gap), um(2), um(-0.17 - gap)))
    layout.write(str(path))
    return path


def test_column_meets_extra_rules(tmp_path):
    if not COLUMN.is_file():
        raise FileNotFoundError(f"{COLUMN} is missing: run make layout")
    assert markers(COLUMN, tmp_path) == {name: 0 for name in RULE_NAMES}


@pytest.mark.parametrize("gap, expected", [(0.0, 1), (0.125, 1), (0.13, 0)])
def test_tap_to_well_space_is_marked(tmp_path, gap, expected):
    case = tap_beside_well(tmp_path / "case.gds", gap)
    assert markers(case, tmp_path)["difftap.11"] == expected


def test_planted_pfet_on_row_is_marked(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(SCRIPT, tmp_path / "layout")
    subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, check=True, timeout=60)
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    draw = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/saurel_column.tcl"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    gds = tmp_path / "build/layout/saurel_column.gds"
    if draw.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"magic failed ({draw.returncode}): {draw.stdout[-2000:]}{draw.stderr[-2000:]}")
    assert markers(gds, tmp_path)["difftap.11"] >= 1
