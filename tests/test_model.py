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


def test_cal_shares_vc_towards_vmid_and_cuts_the_gain_to_an_eighth(simulation, tmp_path):
    edges = tmp_path / "edges.txt"
    status, text = run(simulation, f"+params={NOMINAL}", *STEP, "+cal_ps=300", "+stop_ns=30", f"+edges={edges}")
    assert status == 0, text
    values = figures(text)
    for name in ("vca", "vcb"):
        before, after = values[f"cal_{name}_before_v"], values[f"cal_{name}_after_v"]
        assert abs(before - values["cal_vmid_v"]) > 0.03
        assert after - values["cal_vmid_v"] == pytest.approx((before - values["cal_vmid_v"]) * 0.125, abs=2e-5)
    skews = [float(line.split()[1]) for line in edges.read_text().splitlines()]
    gain, _, _, _ = measure.best_loop_gain(skews[:24])
    assert gain == pytest.approx(values["loop_gain_start"] / 8, rel=0.1)
    assert values["assertion_failures"] == 0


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
    count, _ = logic.case_failures(simulation, tmp_path, "stops", "no_such_case", NOMINAL, [])
    assert count == 1


def test_bench_refuses_a_garbled_case_list(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("# name case overrides\ncold cold\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)
    path.write_text("# nothing\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)
    path.write_text("cold cold nominal_tt.txt missing_override.txt -\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)
    path.write_text("cold cold nominal_tt.txt - missing_die.txt\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)
    path.write_text("cold cold missing_params.txt - -\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)
    path.write_text("cold cold nominal_tt.txt - - extra\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)
    path.write_text("cold cold nominal_tt.txt - - tree_bands=6 tree_bands=7\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)


def test_bench_reads_overrides_and_a_die(tmp_path):
    (tmp_path / "step.txt").write_text("# step\n")
    (tmp_path / "die.txt").write_text("pump_offset_ps 8\n")
    path = tmp_path / "cases.txt"
    path.write_text("# name case params overrides die\nplain cold nominal_tt.txt - -\n"
                    "offset die fitted_ss.txt step.txt die.txt tree_bands=6.5\n")
    assert logic.read_cases(path) == [
        ("plain", "cold", logic.PARAMS / "nominal_tt.txt", [], None, {}, None),
        ("offset", "die", logic.PARAMS / "fitted_ss.txt", [tmp_path / "step.txt"], tmp_path / "die.txt", {"tree_bands": "6.5"},
         None)]


def die_file(tmp_path, text):
    path = tmp_path / "die.txt"
    path.write_text(text)
    return path


# Settled skew of the step case, from UP = W + skew - sensor offset against DN of W at the
# fitted overlap W (34 ps at 25 C), the pump's 1 % of extra DN and 2.25 % a balance code.
@pytest.mark.parametrize("pump_ps, sensor_ps, balance, settled, extra", [
    (4.0, 0.0, 0, -(38.0 / 1.01 - 34.0), []),
    (-4.0, 0.0, 0, 34.0 * 1.01 - 30.0, []),
    (4.0, 2.0, 0, 2.0 - (38.0 / 1.01 - 34.0), []),
    (4.0, 0.0, 5, 34.0 * 1.01 * 1.1125 - 38.0, []),
    (-4.0, 0.0, -20, -(30.0 / (1.01 * 0.55) - 34.0), []),
    (4.0, 0.0, 5, 34.0 * 1.01 * 1.225 - 38.0, ["+pump_balance=0.045"]),
])
def test_die_offsets_and_balance_move_the_settled_skew(simulation, tmp_path, pump_ps, sensor_ps, balance, settled, extra):
    path = die_file(tmp_path, f"# test die\npump_offset_ps {pump_ps}\nsensor_offset_ps {sensor_ps}\n")
    status, text = run(simulation, f"+params={NOMINAL}", *STEP, f"+balance={balance}", f"+die={path}", "+stop_ns=40", *extra)
    assert status == 0, text
    values = figures(text)
    assert values["die_pump_offset_ps"] == pytest.approx(pump_ps)
    assert values["die_sensor_offset_ps"] == pytest.approx(sensor_ps)
    assert values["step_settled_skew_ps"] == pytest.approx(settled, abs=0.05)


@pytest.mark.parametrize("text, message", [
    ("pump_offset_ps 8x\n", "expected a name and a number"),
    ("pump_offset_ps\n", "expected a name and a number"),
    ("pump_offset 8\n", "unknown record"),
    ("monitor_low_mv 3\nmonitor_low_mv 4\n", "repeated"),
])
def test_garbled_die_file_stops(simulation, tmp_path, text, message):
    status, output = run(simulation, f"+params={NOMINAL}", *STEP, f"+die={die_file(tmp_path, text)}", "+stop_ns=2")
    assert status != 0
    assert message in output
    assert "assertion_failures" not in output


def test_balance_step_that_is_not_positive_stops(simulation):
    status, output = run(simulation, f"+params={NOMINAL}", *STEP, "+pump_balance=-0.02", "+stop_ns=2")
    assert status != 0 and "must be positive" in output


def test_missing_die_file_stops(simulation, tmp_path):
    status, output = run(simulation, f"+params={NOMINAL}", *STEP, f"+die={tmp_path / 'absent.txt'}", "+stop_ns=2")
    assert status != 0 and "cannot be opened" in output
