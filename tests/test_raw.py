import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from saurel import raw
from saurel.raw import RawFileError

CASES = Path(__file__).parent / "cases"
RC = 1e3 * 1e-9
STEP = 10e-9


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    return {kind: folder / f"rc_step_{kind}.raw" for kind in ("ascii", "binary")}


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_bytes(data)
    return path


# files as ngspice writes them

@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_rc_step_at_one_time_constant(files, kind):
    waves = raw.read(files[kind])
    assert {"time", "v(in)", "v(out)"} <= set(waves)
    time = waves["time"]
    assert len(time) > 100 and np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(4e-6)
    out = np.interp(STEP + RC, time, waves["v(out)"])
    assert out == pytest.approx(1 - np.exp(-1), rel=0.01)
    assert np.interp(STEP + 3 * RC, time, waves["v(out)"]) == pytest.approx(1 - np.exp(-3), rel=0.01)
    assert waves["v(in)"][-1] == pytest.approx(1.0)


def test_formats_agree(files):
    ascii_waves = raw.read(files["ascii"])
    binary_waves = raw.read(files["binary"])
    assert set(ascii_waves) == set(binary_waves)
    for name in ascii_waves:
        np.testing.assert_allclose(ascii_waves[name], binary_waves[name], rtol=1e-12, atol=1e-18)


# missing and truncated files

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "none.raw")


def test_empty_file(tmp_path):
    with pytest.raises(RawFileError):
        raw.read(write(tmp_path, "empty.raw", b""))


def test_ascii_last_point_missing(files, tmp_path):
    text = files["ascii"].read_bytes()
    cut = text.rstrip().rsplit(b"\n\n", 1)[0] + b"\n\n"
    with pytest.raises(RawFileError, match="complete points"):
        raw.read(write(tmp_path, "cut.raw", cut))


def test_ascii_cut_inside_a_point(files, tmp_path):
    text = files["ascii"].read_bytes()
    with pytest.raises(RawFileError, match="complete points"):
        raw.read(write(tmp_path, "cut.raw", text[: int(len(text) * 0.7)]))


def test_ascii_header_gives_more_points(files, tmp_path):
    text = files["ascii"].read_text()
    points = len(raw.read(files["ascii"])["time"])
    text = text.replace(f"No. Points: {points}", f"No. Points: {points + 1}")
    with pytest.raises(RawFileError, match="complete points"):
        raw.read(write(tmp_path, "long.raw", text.encode()))


@pytest.mark.parametrize("cut", [5, 8 * 3])
def test_binary_block_cut(files, tmp_path, cut):
    data = files["binary"].read_bytes()
    with pytest.raises(RawFileError, match="binary block"):
        raw.read(write(tmp_path, "cut.raw", data[:-cut]))


def test_binary_runs_on(files, tmp_path):
    data = files["binary"].read_bytes()
    with pytest.raises(RawFileError, match="runs on"):
        raw.read(write(tmp_path, "long.raw", data + data[-24:]))


# garbled headers

@pytest.mark.parametrize("kind, line", [(kind, line) for kind, section in (("ascii", b"Values:\n"), ("binary", b"Binary:\n"))
                                        for line in (section, b"Variables:\n", b"No. Variables: 3\n", b"No. Points:")])
def test_header_section_missing(files, tmp_path, kind, line):
    data = files[kind].read_bytes()
    assert line in data
    with pytest.raises(RawFileError):
        raw.read(write(tmp_path, "garbled.raw", data.replace(line, b"", 1)))


@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_unparsed_header_line(files, tmp_path, kind):
    data = files[kind].read_bytes().replace(b"Flags: real\n", b"Flags: real\nsomething else\n", 1)
    with pytest.raises(RawFileError, match="unparsed header line"):
        raw.read(write(tmp_path, "garbled.raw", data))


def test_variable_count_disagrees(files, tmp_path):
    data = files["binary"].read_bytes().replace(b"No. Variables: 3", b"No. Variables: 4", 1)
    with pytest.raises(RawFileError, match="variables"):
        raw.read(write(tmp_path, "garbled.raw", data))


def test_point_count_not_a_number(files, tmp_path):
    data = files["ascii"].read_text()
    points = len(raw.read(files["ascii"])["time"])
    data = data.replace(f"No. Points: {points}", "No. Points: many")
    with pytest.raises(RawFileError, match="not a count"):
        raw.read(write(tmp_path, "garbled.raw", data.encode()))


def test_ascii_value_garbled(files, tmp_path):
    text = files["ascii"].read_text()
    head, values = text.split("Values:\n")
    values = values.replace("e-", "x-", 1)
    with pytest.raises(RawFileError, match="unparsed value"):
        raw.read(write(tmp_path, "garbled.raw", (head + "Values:\n" + values).encode()))


def test_complex_data_refused(files, tmp_path):
    data = files["binary"].read_bytes().replace(b"Flags: real", b"Flags: complex", 1)
    with pytest.raises(RawFileError, match="complex"):
        raw.read(write(tmp_path, "complex.raw", data))
