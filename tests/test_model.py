import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
import measure  # noqa: E402
import model_run  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model" / "nominal_tt.txt"
SINGLE = ROOT / "tests" / "cases" / "model" / "single_temp_tt.txt"
STEP = ["+case=step", "+band_a=4", "+band_b=4", "+trim=4", "+vca=0.46", "+vcb=0.38", "+temp=25"]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed to run the model"
    return model_run.compile_bench(tmp_path_factory.mktemp("model"), "tb/model_tb.sv", "model_tb", top="model_tb")


def run(simulation, *arguments):
    result = subprocess.run(["vvp", "-n", str(simulation), *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(text):
    return model_run.parse_figures(text)


def edited(tmp_path, change):
    lines = NOMINAL.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_garbled_number_stops(simulation, tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("-307.5", "-3O7.5") for line in lines])
    status, text = run(simulation, f"+params={path}", *STEP, "+stop_ns=2")
    assert status != 0
    assert "not a number" in text
    assert "assertion_failures" not in text


def test_short_record_stops(simulation, tmp_path):
    path = edited(tmp_path, lambda lines: ["tree 1 70.6" if line.startswith("tree 1 ") else line for line in lines])
    status, text = run(simulation, f"+params={path}", *STEP, "+stop_ns=2")
    assert status != 0
    assert "takes 3 fields, found 2" in text


def test_missing_record_stops(simulation, tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("divider 2")])
    status, text = run(simulation, f"+params={path}", *STEP, "+stop_ns=2")
    assert status != 0
    assert "divider is missing" in text


def test_repeated_and_unknown_records_stop(simulation, tmp_path):
    path = edited(tmp_path, lambda lines: lines + ["buffer 0 16.0"])
    status, text = run(simulation, f"+params={path}", *STEP, "+stop_ns=2")
    assert status != 0 and "repeated" in text
    path = edited(tmp_path, lambda lines: lines + ["bufer 0 16.0"])
    status, text = run(simulation, f"+params={path}", *STEP, "+stop_ns=2")
    assert status != 0 and "unknown record" in text


def test_missing_file_stops(simulation, tmp_path):
    status, text = run(simulation, f"+params={tmp_path / 'absent.txt'}", *STEP, "+stop_ns=2")
    assert status != 0 and "cannot be opened" in text
    status, text = run(simulation, *STEP, "+stop_ns=2")
    assert status != 0 and "no parameter file" in text


def test_step_decays_at_the_model_gain(simulation, tmp_path):
    edges = tmp_path / "edges.txt"
    status, text = run(simulation, f"+params={NOMINAL}", *STEP, "+stop_ns=10", f"+edges={edges}")
    assert status == 0, text
    values = figures(text)
    assert values["assertion_failures"] == 0
    skews = [float(line.split()[1]) for line in edges.read_text().splitlines()]
    # about 50 ps of start skew, leaf A first, so t_b - t_a is positive
    assert 35.0 < skews[0] < 45.0
    assert all(abs(later) < abs(earlier) for earlier, later in zip(skews[:10], skews[1:11]))
    assert abs(skews[-1]) < 1.0
    gain, _, _, delay = measure.best_loop_gain(skews[:24])
    assert delay == 1
    assert gain == pytest.approx(values["loop_gain_start"], rel=0.08)
    assert 0.25 < gain < 0.35


def test_one_fit_temperature_holds_at_every_temperature(simulation):
    firsts = []
    for temp in (0, 25, 100):
        status, text = run(simulation, f"+params={SINGLE}", *STEP[:6], f"+temp={temp}", "+stop_ns=2")
        assert status == 0, text
        firsts.append(figures(text)["step_first_skew_ps"])
    status, text = run(simulation, f"+params={NOMINAL}", *STEP, "+stop_ns=2")
    assert firsts == pytest.approx([figures(text)["step_first_skew_ps"]] * 3, abs=0.01)


def test_temperature_moves_the_nominal_skew(simulation):
    firsts = []
    for temp in (0, 50, 100):
        status, text = run(simulation, f"+params={NOMINAL}", *STEP[:6], f"+temp={temp}", "+stop_ns=2")
        assert status == 0, text
        firsts.append(figures(text)["step_first_skew_ps"])
    # tree B slows faster with temperature than tree A
    assert firsts[0] < firsts[1] < firsts[2]


def test_ramp_starts_near_a_limit_and_switches_bands(simulation):
    status, text = run(simulation, f"+params={NOMINAL}", "+case=ramp", "+ramp_us=10")
    assert status == 0, text
    values = figures(text)
    assert values["assertion_failures"] == 0
    # the nominal paths slow with heat, leaf B leads and VCA rises
    assert "ramp starts with VCA within one band below the high limit" in text
    assert values["ramp_start_band_a"] > values["ramp_start_band_b"]
    assert values["ramp_band_switches"] >= 1
    assert values["ramp_skew_ps"] <= 25.0
    assert values["ramp_vca_min_v"] <= values["ramp_start_vca_v"] <= values["ramp_vca_max_v"]


@pytest.mark.parametrize("vca, vcb, sign", [(0.46, 0.38, 1.0), (0.32, 0.52, -1.0)])
def test_clear_release_pairs_matching_edges_at_every_phase(simulation, vca, vcb, sign):
    firsts = []
    for phase in range(8):
        release = 500.0 + phase * 31.25
        status, text = run(simulation, f"+params={NOMINAL}", *STEP[:4], f"+vca={vca}", f"+vcb={vcb}",
                           f"+release_ps={release}", "+stop_ns=3")
        assert status == 0, text
        firsts.append(figures(text)["step_first_skew_ps"])
    # the first pair after any release is A(k) with B(k): one skew, of the expected sign
    assert all(sign * first > 35.0 for first in firsts), firsts
    assert max(firsts) - min(firsts) < 1.0


def test_bench_counts_a_case_that_stops_as_failed(simulation, tmp_path):
    count, _ = logic.case_failures(simulation, tmp_path, "stops", "no_such_case", [])
    assert count == 1


def test_bench_refuses_a_garbled_case_list(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("# name case overrides\ncold cold\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)
    path.write_text("# nothing\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)
    path.write_text("cold cold missing_override.txt\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)
