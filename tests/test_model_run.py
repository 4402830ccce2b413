import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import model_run  # noqa: E402


def test_figures_read_by_name():
    text = "model started\nband_a = 4\ntrim = 6\nrelock_ns = 31.25\nnote: k = 0.3 trimmed\n"
    assert model_run.parse_figures(text) == {"band_a": 4.0, "trim": 6.0, "relock_ns": 31.25}


def test_figure_printed_twice_keeps_the_last():
    assert model_run.parse_figures("k = 0.1\nk = 0.3\n") == {"k": 0.3}


def test_garbled_figure_fails():
    with pytest.raises(measure.MeasureError):
        model_run.parse_figures("relock_ns = 3x1\n")


def test_edges_in_picoseconds_become_seconds(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("# time_ps skew_ps\n1000.0 50.0\n1250.0 -35.5\n")
    edges = model_run.read_edges(path)
    assert [time for time, _ in edges] == pytest.approx([1e-9, 1.25e-9], abs=1e-18)
    assert [skew for _, skew in edges] == pytest.approx([50e-12, -35.5e-12], abs=1e-18)


@pytest.mark.parametrize("text", ["1000 50 7\n", "1000 fifty\n", "1250 1\n1000 2\n", "# only a comment\n"])
def test_garbled_edges_fail(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model_run.read_edges(path)


def test_missing_edges_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_run.read_edges(tmp_path / "none.txt")


def test_missing_figure_is_named():
    with pytest.raises(measure.MeasureError, match="relock_ns"):
        model_run.need({"drift_c": 30.0}, ["drift_c", "relock_ns"], "relock")


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_run.compile_bench(tmp_path, "tb/no_such_tb.sv", "none")
