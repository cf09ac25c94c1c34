import pytest

from saurel import logic


@pytest.fixture
def bench(monkeypatch):
    def use(source):
        monkeypatch.setitem(logic.SOURCES, "bench", ([f"tests/cases/{source}"], "failures"))
    return use


def test_printed_figure_is_relayed(bench, tmp_path, capsys):
    bench("logic_counted_tb.sv")
    assert logic.run("bench", tmp_path) is None
    assert "failures = 3" in capsys.readouterr().out


def test_bench_that_prints_no_figure_fails(bench, tmp_path):
    bench("logic_silent_tb.sv")
    assert "no single" in logic.run("bench", tmp_path)


def test_source_that_does_not_compile_fails(bench, tmp_path):
    bench("missing_tb.sv")
    assert "iverilog failed" in logic.run("bench", tmp_path)
