import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/spice"
BIN_FILES = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_01v8__tt.corner.spice",
    "sky130_fd_pr__pfet_01v8": "sky130_fd_pr__pfet_01v8__tt_discrete.corner.spice",
}
BIN = re.compile(r"^\*\s*(sky130_fd_pr__\w+),\s*bin\s+\d+,\s*w\s*=\s*([\d.]+),\s*l\s*=\s*([\d.]+)", re.I)
PARAMETER = re.compile(r"""(\w+)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|[^\s=]+)""")
SIZE = re.compile(r"^(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(u|n)?m?$")
KIT_MOS = re.compile(r"^sky130_fd_pr__\w*fet\w*$")
TOLERANCE = 1e-6


def kit_bins(folder=KIT):
    bins = {}
    for device, name in BIN_FILES.items():
        path = Path(folder) / name
        if not path.is_file():
            raise FileNotFoundError(f"bin file {path} is missing")
        sizes = [(float(match[2]), float(match[3])) for match in map(BIN.match, path.read_text().splitlines())
                 if match and match[1].lower() == device]
        if not sizes:
            raise ValueError(f"no bin of {device} is parsed from {path}")
        bins[device] = sizes
    return bins


def size(word):
    """Width or length in um, from 0.42, 0.42u or 420n."""
    match = SIZE.match(word.strip("'\"{} ").lower())
    if not match:
        return None
    value = float(match[1])
    return value / 1000 if match[2] == "n" else value


def statements(path):
    """(line number, lower-case statement) with continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r";|\s\$\s|\s\$$|//", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ValueError(f"{path.name}:{number}: continuation with no line before it")
            joined[-1][1] += " " + line.lstrip()[1:]
        else:
            joined.append([number, line.strip()])
    return [(number, text.lower()) for number, text in joined]


def check_cells(folder, bins):
    """Every problem found in the folder's *.spice files, as 'file:line: text'."""
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        return [f"{folder}: no *.spice cell files"]

    parsed = {path: statements(path) for path in paths}
    own = {text.split()[1] for lines in parsed.values() for _, text in lines
           if text.startswith(".subckt") and len(text.split()) > 1}

    problems = []
    for path, lines in parsed.items():
        for number, text in lines:
            where = f"{path.name}:{number}"
            if text[0] == "m":
                problems.append(f"{where}: bare MOSFET element {text.split()[0]}, use the kit's subcircuits")
                continue
            if text[0] != "x":
                continue

            parameters = {key: value for key, value in PARAMETER.findall(text)}
            words = [word for word in PARAMETER.sub(" ", text).split() if word != "params:"]
            instance, model = words[0], words[-1]

            if model in bins:
                problems += [f"{where}: {problem}" for problem in check_mos(instance, model, parameters, bins[model])]
            elif KIT_MOS.match(model):
                problems.append(f"{where}: {instance} is a {model}, only nfet_01v8 and pfet_01v8 are used")
            elif model in own and "m" in parameters:
                problems.append(f"{where}: m= on {instance}, an instance of the own subcircuit {model}")
    return problems


def check_mos(instance, model, parameters, sizes):
    problems = []
    if "m" in parameters:
        problems.append(f"m= on the MOS {instance}")

    missing = [key for key in ("ad", "as", "pd", "ps") if key not in parameters]
    if missing:
        problems.append(f"{instance} has no {', '.join(missing)}")

    width, length = (size(parameters.get(key, "")) for key in ("w", "l"))
    fingers = size(parameters.get("nf", "1"))
    if width is None or length is None or not fingers:
        problems.append(f"{instance} has no plain W, L or nf (w={parameters.get('w')}, l={parameters.get('l')})")
        return problems
    width /= fingers
    if not any(abs(width - w) < TOLERANCE and abs(length - l) < TOLERANCE for w, l in sizes):
        problems.append(f"{instance} W = {width:g} L = {length:g} is not a bin of {model}")
    return problems


# the kit's bins

def test_bins_parsed():
    bins = kit_bins()
    assert len(bins["sky130_fd_pr__nfet_01v8"]) > 50
    assert len(bins["sky130_fd_pr__pfet_01v8"]) > 50
    assert (0.42, 0.15) in bins["sky130_fd_pr__nfet_01v8"]
    assert (1.12, 0.15) in bins["sky130_fd_pr__pfet_01v8"]
    assert (1.12, 0.15) not in bins["sky130_fd_pr__nfet_01v8"]


def test_bins_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_bins(tmp_path)


def test_bins_unparsed(tmp_path):
    for name in BIN_FILES.values():
        (tmp_path / name).write_text("* no bin lines here\n")
    with pytest.raises(ValueError, match="no bin"):
        kit_bins(tmp_path)


def test_size_spellings():
    assert size("0.42") == pytest.approx(0.42)
    assert size("0.42u") == pytest.approx(0.42)
    assert size("420n") == pytest.approx(0.42)
    assert size("1") == pytest.approx(1.0)
    assert size("{wn}") is None
    assert size("'2*0.42'") is None


# the project's cells

def test_project_cells():
    problems = check_cells(ROOT / "cells", kit_bins())
    assert not problems, "\n".join(problems)


# planted cells

def test_good_cell():
    assert check_cells(CASES / "cells_good", kit_bins()) == []


def test_no_cells(tmp_path):
    assert check_cells(tmp_path, kit_bins())


@pytest.mark.parametrize("case, expected", [
    ("cells_unbinned", ["xn1 W = 0.45 L = 0.15 is not a bin", "xn2 W = 1.12 L = 0.15 is not a bin",
                        "xp1 W = 0.42 L = 0.16 is not a bin"]),
    ("cells_own_m", ["m= on xbuf"]),
    ("cells_no_junction", ["xn has no as, pd, ps", "xp has no ad, as, pd, ps"]),
    ("cells_mos_m", ["m= on the MOS xn"]),
    ("cells_other_model", ["xlvt is a sky130_fd_pr__nfet_01v8_lvt", "bare MOSFET element mraw"]),
    ("cells_unparsed_size", ["xn has no plain W, L or nf"]),
])
def test_planted_fault(case, expected):
    problems = check_cells(CASES / case, kit_bins())
    assert len(problems) == len(expected), "\n".join(problems)
    for problem, text in zip(problems, expected):
        assert text in problem
