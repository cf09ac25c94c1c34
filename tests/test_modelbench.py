import math
from pathlib import Path

import pytest

from saurel import modelbench, modelruns, modelsim, spice
from saurel.measure import MeasureError
from saurel.modelsim import Read

TYPICAL = Path(__file__).parent / "cases" / "model_params_typical.txt"
COLUMN = {"column_one_v": 0.86, "column_zero_v": 1.32}


def test_agreement_of_known_levels():
    found = modelbench.agreement(COLUMN, {"model_one_v": 0.87, "model_zero_v": 1.315})
    assert found["window_mv"] == pytest.approx(460, abs=1e-9)
    assert found["one_error_mv"] == pytest.approx(10, abs=1e-9)
    assert found["zero_error_mv"] == pytest.approx(-5, abs=1e-9)
    assert found["rbl_error_pct"] == pytest.approx(100 * 10 / 460, abs=1e-9)


def test_agreement_takes_the_larger_error():
    found = modelbench.agreement(COLUMN, {"model_one_v": 0.855, "model_zero_v": 1.34})
    assert found["one_error_mv"] == pytest.approx(-5, abs=1e-9)
    assert found["rbl_error_pct"] == pytest.approx(100 * 20 / 460, abs=1e-9)


def test_agreement_of_swapped_levels_fails():
    with pytest.raises(MeasureError):
        modelbench.agreement({"column_one_v": 1.32, "column_zero_v": 0.86}, {"model_one_v": 0.86, "model_zero_v": 1.32})


def test_agreement_of_a_missing_level_fails():
    with pytest.raises(MeasureError):
        modelbench.agreement(COLUMN, {"model_one_v": math.nan, "model_zero_v": 1.32})
    with pytest.raises(KeyError):
        modelbench.agreement(COLUMN, {"model_one_v": 0.86})


def read(group, level):
    return Read(3, 0, group, 0xFFFF, [1.85] * 16, [level] + [0.0] * 15, [1.1] * 16, 1.1, 0xFFFF)


def test_model_levels_of_column_zero():
    found = modelbench.model_levels([read("one", 0.87), read(None, 1.5), read("zero", 1.31)])
    assert found == {"model_one_v": 0.87, "model_zero_v": 1.31}


def test_model_levels_without_a_zero_fail():
    with pytest.raises(modelsim.ModelError):
        modelbench.model_levels([read("one", 0.87)])


def test_failed_run_exits_non_zero(monkeypatch, capsys, tmp_path):
    def failing(where, point):
        raise spice.SimulationFailed("read.sp: Timestep too small")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(modelruns, "characterise", failing)
    assert modelbench.main([]) == 1
    captured = capsys.readouterr()
    assert "rbl_error_pct" not in captured.out and "Timestep too small" in captured.err


def test_reference_cycles_read_in_the_model(tmp_path):
    # the model reads the held one and zero of the transistor reference, from the typical file
    found = modelbench.model_levels(modelsim.run(modelruns.reference_cycles(), tmp_path, TYPICAL))
    assert 1.15 < found["model_one_v"] < 1.25 and 1.75 < found["model_zero_v"] < 1.85


MIXED_COLUMN = {"column_single_one_v": 1.01, "column_single_zero_v": 1.79, "column_checker_one_v": 1.10,
                "column_checker_zero_v": 1.80}


def test_mixed_agreement_over_the_checkerboard_window():
    model = {"model_single_one_v": 1.20, "model_single_zero_v": 1.79, "model_checker_one_v": 1.20,
             "model_checker_zero_v": 1.79}
    found = modelbench.mixed_agreement(MIXED_COLUMN, model)
    assert found["mixed_window_mv"] == pytest.approx(700, abs=1e-9)
    assert found["single_one_error_mv"] == pytest.approx(190, abs=1e-9)
    assert found["checker_zero_error_mv"] == pytest.approx(-10, abs=1e-9)
    assert found["mixed_error_pct"] == pytest.approx(100 * 190 / 700, abs=1e-9)


def test_mixed_agreement_of_swapped_levels_fails():
    column = MIXED_COLUMN | {"column_checker_one_v": 1.80, "column_checker_zero_v": 1.10}
    model = {name.replace("column", "model"): value for name, value in column.items()}
    with pytest.raises(MeasureError):
        modelbench.mixed_agreement(column, model)


def test_mixed_cycles_read_in_the_model(tmp_path):
    found = modelbench.mixed_levels(tmp_path, TYPICAL)
    assert set(found) == {"model_single_one_v", "model_single_zero_v", "model_checker_one_v", "model_checker_zero_v"}
    assert found["model_single_one_v"] < 1.5 < found["model_single_zero_v"]
