import csv
import json
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "tables"
CONFIG = CASES / "config.toml"
LOGIC = CASES / "logic"
LOGIC_CASES = LOGIC / "cases.txt"
RUN_NAME = "whole .ci/run on revision abc1234, 8 cores"


def make_run(tmp_path):
    """The case's report and values, with each bench's output written from printed.csv as signoff leaves it."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    _, benches, _ = tables.load_config(CONFIG)
    logs = {}
    with open(CASES / "printed.csv", newline="") as stream:
        for line in csv.DictReader(stream):
            base = folder / "faults" / line["fault"] / "run" if line["fault"] else folder
            name = "command.log" if "command" in benches[line["bench"]] else "run.log"
            logs.setdefault(base / "spec" / line["bench"] / line["where"] / name, []).append(
                f"{line['name']} = {line['value']}")
    # bench logic's case lines and counts come from its output on the sample cases
    logic = folder / "spec" / "logic" / "tt" / "command.log"
    logs[logic] = (LOGIC / "command.txt").read_text().splitlines() + logs.get(logic, [])
    for path, lines in logs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("# a comment line of the bench\n" + "\n".join(lines) + "\n")
    for path in LOGIC.glob("logic_*.log"):
        shutil.copy(path, folder / "spec" / "logic" / "tt" / path.name)
    for name in ("datasheet.rst", "readme.md"):
        shutil.copy(CASES / name, tmp_path / name)
    return folder


def run_main(tmp_path, run_name=RUN_NAME):
    return tables.main([run_name, "--report", str(tmp_path / "run" / "report.json"), "--config", str(CONFIG),
                        "--datasheet", str(tmp_path / "datasheet.rst"), "--readme", str(tmp_path / "readme.md"),
                        "--cases", str(LOGIC_CASES)])


def generate(tmp_path):
    return tables.generate(tmp_path / "run" / "report.json", RUN_NAME, tmp_path / "datasheet.rst",
                           tmp_path / "readme.md", CONFIG, case_list=LOGIC_CASES)


def markdown_rows(text):
    return {cells[0]: cells[1:] for cells in
            ([cell.strip() for cell in line.strip("|").split(" | ")] for line in text.splitlines()
             if line.startswith("| ") and not line.startswith("| row |"))}


def rst_tables(text):
    """{table name: [[cells of a line]]} of every generated list-table."""
    found, name, rows = {}, None, None
    for line in text.splitlines():
        begin = re.match(r"^\.\. begin generated table (\w+) ", line)
        if begin:
            name, rows = begin.group(1), []
        elif line.startswith(".. end generated table"):
            found[name], name = rows, None
        elif name and line.startswith("   * - "):
            rows.append([line[7:]])
        elif name and line.startswith("     -"):
            rows[-1].append(line[7:])
    return found


def assert_cells(found, expected, where):
    assert len(found) == len(expected), f"{where}: {len(found)} lines, expected {len(expected)}"
    for index, (got, want) in enumerate(zip(found, expected)):
        assert len(got) == len(want), f"{where}, line {index}: {got}"
        for column, (cell, wanted) in enumerate(zip(got, want)):
            assert cell == wanted, f"{where}, line {index} ({want[0]}), column {column}: {cell!r} against {wanted!r}"


@pytest.fixture
def folder(tmp_path):
    make_run(tmp_path)
    return tmp_path


# known answers, cell by cell

def test_readme_results_cell_by_cell(folder):
    assert run_main(folder) == 0
    got = markdown_rows((folder / "readme.md").read_text())
    want = markdown_rows((CASES / "expected_readme.md").read_text())
    assert list(got) == list(want)
    for label in want:
        assert got[label] == want[label], label


def test_datasheet_tables_cell_by_cell(folder):
    assert run_main(folder) == 0
    got = rst_tables((folder / "datasheet.rst").read_text())
    want = rst_tables((CASES / "expected_datasheet.rst").read_text())
    assert list(got) == list(want)
    for name in want:
        assert_cells(got[name], want[name], f"table {name}")


def test_corners_rows_and_units_of_known_cells(folder):
    documents = generate(folder)
    results = markdown_rows(documents[folder / "readme.md"])
    # tt, ss and ff differ in every one of these, so a swapped corner or row shows
    assert results["correction range A to B, smaller sign (ps)"][1:] == ["143.5", "119.4", "142.2"]
    assert results["worst overlap of adjacent bands (%)"][1:] == ["87.1", "86.0", "85.5"]
    assert results["power without trees (mW)"][1:] == ["0.243", "0.237", "0.289"]
    assert results["skew deviation after a 35 mV step on tile B (ps)"][1:] == ["11.5", "**17.1**", "7.2"]
    datasheet = rst_tables(documents[folder / "datasheet.rst"])
    totals = {line[0]: line[1] for line in datasheet["run_totals"][1:]}
    # seconds to minutes: 7768.7 s of rows and 1341.0 s of faults in printed.csv, 1031.4 s and 957.0 s in the report
    assert totals == {"benches of the rows, core-minutes": "129.5", "benches of the faults, core-minutes": "22.4",
                      "all benches, core-minutes": "151.9", "spec check, wall minutes": "17.2",
                      "faults check, wall minutes": "15.9"}
    times = {line[0]: line[1:] for line in datasheet["run_times"][1:]}
    assert times["``line``"] == ["424", "415", "571"]
    assert times["``buffer``"] == ["2", "2 (0 C)", "n/a"]
    assert times["``logic`` (no corner)"] == ["84", "n/a", "n/a"]


def test_only_the_marked_text_changes(folder):
    documents = generate(folder)
    for path in (folder / "datasheet.rst", folder / "readme.md"):
        before = [line for line in path.read_text().splitlines() if line.startswith("Text") or line.startswith("#")]
        after = [line for line in documents[path].splitlines() if line.startswith("Text") or line.startswith("#")]
        assert before == after
    assert "an old table" not in documents[folder / "datasheet.rst"]
    assert "| old | table |" not in documents[folder / "readme.md"]
    assert f"(doc/tables.py, {RUN_NAME}) -->" in documents[folder / "readme.md"]
    assert f".. end generated table run_totals (doc/tables.py, {RUN_NAME})" in documents[folder / "datasheet.rst"]


def test_generating_twice_gives_the_same_text(folder):
    assert run_main(folder) == 0
    first = (folder / "datasheet.rst").read_text(), (folder / "readme.md").read_text()
    assert run_main(folder) == 0
    assert ((folder / "datasheet.rst").read_text(), (folder / "readme.md").read_text()) == first


# worst of two rows, in both orders

class Values:
    def __init__(self, values, missed=()):
        self.values, self.missed_rows = values, missed

    def row_value(self, name, corner):
        return self.values[name]

    def missed(self, name, corner, value):
        return name in self.missed_rows


def test_worst_takes_the_smaller_in_both_orders():
    cell = tables.worst(min, ["first", "second"], tables.fixed(2))
    assert cell(Values({"first": 3.46, "second": 3.45}), "tt") == "3.45"
    assert cell(Values({"first": 3.45, "second": 3.46}), "tt") == "3.45"
    assert tables.worst(max, ["first", "second"], tables.fixed(2))(Values({"first": 3.45, "second": 3.46}), "tt") == "3.46"


def test_worst_is_bold_only_where_its_own_row_missed():
    cell = tables.worst(min, ["first", "second"], tables.fixed(1))
    assert cell(Values({"first": -1.0, "second": 2.0}, missed={"first"}), "tt") == "**-1.0**"
    assert cell(Values({"first": 2.0, "second": -1.0}, missed={"first"}), "tt") == "-1.0"


def test_case_holds_the_worst_in_both_orders(folder):
    values = tables.Run(folder / "run" / "report.json", CONFIG).values
    assert values["pump_offset_window_full", "tt"] > values["pump_offset_window_cal", "tt"]
    assert values["pump_offset_window_full", "ff"] < values["pump_offset_window_cal", "ff"]


# number forms

def test_number_forms():
    assert tables.significant(0.55324, "x") == "0.553"
    assert tables.significant(2.0001, "x") == "2.00"
    assert tables.significant(99.96, "x") == "100.0"
    assert tables.significant(293.42, "x") == "293.4"
    assert tables.significant(-12.52, "x") == "-12.5"
    assert tables.fixed(1)(-0.04, "x") == "0.0"
    assert tables.signed(1)(9.71, "x") == "+9.7"
    assert tables.signed(1)(-0.04, "x") == "0.0"
    assert tables.integer(3.0, "x") == "3"
    with pytest.raises(tables.TableError):
        tables.integer(2.5, "x")
    with pytest.raises(tables.TableError):
        tables.fixed(1)(float("nan"), "x")


# inputs that must stop the generator, with nothing written

def assert_fails(folder, message):
    before = (folder / "datasheet.rst").read_text(), (folder / "readme.md").read_text()
    with pytest.raises(tables.TableError, match=message):
        generate(folder)
    assert run_main(folder) == 1
    assert ((folder / "datasheet.rst").read_text(), (folder / "readme.md").read_text()) == before


def test_missing_report_fails(folder):
    (folder / "run" / "report.json").unlink()
    assert_fails(folder, "no report")


def test_garbled_report_fails(folder):
    (folder / "run" / "report.json").write_text('{"verdict": "OPEN", "checks": {"spec": ')
    assert_fails(folder, "not a readable report")


def test_report_without_checks_fails(folder):
    (folder / "run" / "report.json").write_text('{"verdict": "OPEN"}')
    assert_fails(folder, "no verdict or checks")


def test_partial_run_fails(folder):
    path = folder / "run" / "report.json"
    path.write_text(path.read_text().replace('"verdict": "OPEN"', '"verdict": "PARTIAL"'))
    assert_fails(folder, "partial run")


def test_missing_row_value_fails(folder):
    path = folder / "run" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("band_overlap,ss")))
    assert_fails(folder, "band_overlap has no value at ss")


def test_reported_row_without_bound_needs_no_item(folder):
    # signoff lists no item for a row that has no bound, such as tree_power
    report = json.loads((folder / "run" / "report.json").read_text())
    assert "tree_power" not in [item["name"] for item in report["checks"]["spec"]["items"]]
    assert run_main(folder) == 0
    rows = markdown_rows((folder / "readme.md").read_text())
    assert rows["tree power, both trees (mW)"][:2] == ["reported", "0.056"]


def test_missing_values_table_fails(folder):
    (folder / "run" / "spec" / "values.csv").unlink()
    assert_fails(folder, "no table of the rows' values")


def test_garbled_value_fails(folder):
    path = folder / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("start_skew,tt,52.31", "start_skew,tt,52.3.1"))
    assert_fails(folder, "is not a number")


def test_missing_printed_figure_fails(folder):
    path = folder / "run" / "spec" / "loop" / "ff" / "command.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("cm_end_mv")))
    assert_fails(folder, "printed no cm_end_mv")


def test_garbled_printed_line_fails(folder):
    path = folder / "run" / "spec" / "pfd" / "ss" / "run.log"
    path.write_text(path.read_text().replace("gain = 1.0072", "gain = 1.0o72"))
    assert_fails(folder, "cannot read")


def test_figure_printed_twice_with_different_values_fails(folder):
    path = folder / "run" / "spec" / "line" / "tt" / "command.log"
    path.write_text(path.read_text() + "band_step_min_ps = 9.9\n")
    assert_fails(folder, "printed 2 times")


def test_missing_bench_output_fails(folder):
    shutil.rmtree(folder / "run" / "spec" / "sensor" / "ss")
    assert_fails(folder, "no output of bench sensor at ss")


def test_deck_without_elapsed_time_takes_its_log_span(folder, monkeypatch):
    path = folder / "run" / "spec" / "pfd" / "ss" / "run.log"
    path.write_text(path.read_text().replace("Total elapsed time", "Total analysis time"))
    monkeypatch.setattr(tables, "log_span", lambda log: 97.6 if log == path else pytest.fail(f"span of {log}"))
    times = {line[0]: line[1:] for line in rst_tables(generate(folder)[folder / "datasheet.rst"])["run_times"][1:]}
    assert times["``pfd``"] == ["113", "98", "110"]


def test_log_span_reads_the_file_system(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: Simulation executed from .control section\n")
    try:
        span = tables.log_span(path)
    except tables.TableError as error:
        assert "creation time" in str(error) or "stat cannot" in str(error)
    else:
        assert 0 <= span < 60


def test_deck_without_any_run_time_fails(folder, monkeypatch):
    def unknown(log):
        raise tables.TableError(f"{log}: no elapsed time in the log, and the file system keeps no creation time")
    monkeypatch.setattr(tables, "log_span", unknown)
    path = folder / "run" / "spec" / "tree" / "ff" / "run.log"
    path.write_text(path.read_text().replace("Total elapsed time", "Total analysis time"))
    assert_fails(folder, "no elapsed time")


def test_missing_fault_output_fails(folder):
    shutil.rmtree(folder / "run" / "faults" / "pump_ref_mirror")
    assert_fails(folder, "pump_ref_mirror")


def test_miss_not_pending_fails(folder):
    path = folder / "run" / "report.json"
    path.write_text(path.read_text().replace('"pending": "missed, listed"', '"note": "missed"', 1))
    assert_fails(folder, "not listed in signoff/pending")


def test_pass_outside_limits_fails(folder):
    path = folder / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("band_overlap,ss,86.04", "band_overlap,ss,18.6"))
    assert_fails(folder, "passed in the report")


def test_missing_end_marker_fails(folder):
    path = folder / "datasheet.rst"
    path.write_text(re.sub(r"(?m)^\.\. end generated table loop .*\n", "", path.read_text()))
    assert_fails(folder, "begins inside table loop")


def test_last_end_marker_missing_fails(folder):
    path = folder / "readme.md"
    path.write_text(re.sub(r"(?m)^<!-- end generated table results .*\n", "", path.read_text()))
    assert_fails(folder, "results has no end marker")


def test_end_marker_before_begin_fails(folder):
    path = folder / "readme.md"
    text = path.read_text()
    begin = re.search(r"(?m)^<!-- begin .*$", text).group(0)
    end = re.search(r"(?m)^<!-- end .*$", text).group(0)
    path.write_text(text.replace(begin, "@@").replace(end, begin).replace("@@", end))
    assert_fails(folder, "without its beginning")


def test_missing_table_markers_fail(folder):
    path = folder / "datasheet.rst"
    path.write_text(re.sub(r"(?m)^\.\. (begin|end) generated table pfd .*\n", "", path.read_text()))
    assert_fails(folder, "no markers for table pfd")


def test_unknown_table_fails(folder):
    path = folder / "datasheet.rst"
    path.write_text(path.read_text().replace("generated table pfd (", "generated table jitter ("))
    assert_fails(folder, "no table named jitter")


def test_table_marked_twice_fails(folder):
    path = folder / "datasheet.rst"
    text = path.read_text()
    block = re.search(r"(?ms)^\.\. begin generated table pfd .*?^\.\. end generated table pfd .*?\n", text).group(0)
    path.write_text(text + "\n" + block)
    assert_fails(folder, "marked twice")


def test_run_needs_a_name(folder):
    with pytest.raises(tables.TableError, match="needs a name"):
        tables.generate(folder / "run" / "report.json", "  ", folder / "datasheet.rst", folder / "readme.md", CONFIG)
    assert run_main(folder, "run --> on `x`") == 1


# seed runs of bench line

def seed_rows(folder, name):
    return {line[0]: line[1:] for line in rst_tables(generate(folder)[folder / "datasheet.rst"])[name][1:]}


def bench_log(folder, bench, corner):
    return folder / "run" / "spec" / bench / corner / "command.log"


def test_line_seeds_cell_by_cell(folder):
    rows = seed_rows(folder, "line_seeds")
    assert rows["leaf edges lost or added, all seeds and points"] == ["at most 0 edges", "0", "**5**", "0"]
    # band 7 at vc_lo_ref, band 0 at vc_hi_ref, band 4 at vmid: 3, 0 and 2 at ss
    assert rows["of which band 7 at ``vc_lo_ref``, band 0 at ``vc_hi_ref``, band 4 at vmid"] == [
        "", "0, 0, 0", "3, 0, 2", "0, 0, 0"]
    # the row holds the magnitude and the bench prints its sign apart, +1 at tt and -1 at ss and ff
    assert rows["rising-edge skew at the falling-edge null, B less A, largest and its seed (ps)"] == [
        "at most 8 ps", "+6.8 (1025)", "**-11.3** (1007)", "-5.1 (1019)"]
    assert rows["rising-edge skew at the falling-edge null, mean / sigma (ps)"] == [
        "", "+0.4 / 2.2", "-0.9 / 3.5", "+0.3 / 1.7"]
    assert rows["falling leaf difference B less A at vmid less the nominal die's, largest and its seed (ps)"] == [
        "", "-9.6 (1012)", "+14.1 (1020)", "-7.4 (1003)"]
    assert rows["correction range left, smallest and its seed (ps)"] == [
        "at least 50 ps", "118.4 (1012)", "96.7 (1020)", "131.9 (1026)"]
    assert rows["seeds that gave both a skew and a range, of the seeds run"] == [
        "at least 30 seeds", "30 of 30", "**28** of 30", "30 of 30"]
    assert rows["bench ``line`` run time, of which the seed run (s)"] == ["", "424, 301", "415, 288", "571, 403"]


def test_seed_rows_in_the_readme_and_the_blocks_table(folder):
    documents = generate(folder)
    results = markdown_rows(documents[folder / "readme.md"])
    assert results["rising-edge skew at the falling-edge null over 30 line seeds, largest (ps, bench `line`)"] == [
        "8", "+6.8", "**-11.3**", "-5.1"]
    assert results["leaf edges lost or added over the line seeds at their three points (bench `line`)"] == [
        "0", "0", "**5**", "0"]


def test_bias_time_is_the_time_it_prints(folder, monkeypatch):
    monkeypatch.setattr(tables, "log_span", lambda log: pytest.fail(f"span of {log}"))
    times = {line[0]: line[1:] for line in rst_tables(generate(folder)[folder / "datasheet.rst"])["run_times"][1:]}
    assert times["``bias``"] == ["6", "11", "8"]
    path = bench_log(folder, "bias", "ss")
    path.write_text(path.read_text().replace("run_time_s = 10.7\n", "Total elapsed time (seconds) = 10.7\n"))
    assert_fails(folder, "printed no run_time_s")


def test_seed_limits_follow_the_configuration(folder, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text().replace('figure = "line.seed_rise_skew_max_ps"\nmax = 8',
                                                 'figure = "line.seed_rise_skew_max_ps"\nmax = 12'))
    documents = tables.generate(folder / "run" / "report.json", RUN_NAME, folder / "datasheet.rst",
                                folder / "readme.md", config, case_list=LOGIC_CASES)
    rows = {line[0]: line[1:] for line in rst_tables(documents[folder / "datasheet.rst"])["line_seeds"][1:]}
    assert rows["rising-edge skew at the falling-edge null, B less A, largest and its seed (ps)"] == [
        "at most 12 ps", "+6.8 (1025)", "-11.3 (1007)", "-5.1 (1019)"]
    results = markdown_rows(documents[folder / "readme.md"])
    assert results["rising-edge skew at the falling-edge null over 30 line seeds, largest (ps, bench `line`)"] == [
        "12", "+6.8", "-11.3", "-5.1"]


class Rows:
    def __init__(self, rows):
        self.rows = rows

    def row(self, name):
        return self.rows[name]


def test_row_bound_forms():
    run = Rows({"low": {"min": 30}, "high": {"max": 0.25}, "both": {"min": -10, "max": 10}, "none": {}})
    assert [tables.row_bound(name)(run) for name in ("low", "high", "both", "none")] == \
        ["30", "0.25", "-10 to 10", "reported"]


@pytest.mark.parametrize("bench, corner, name", [
    ("line", "ss", "seed_range_left_seed"), ("line", "ff", "seed_rise_skew_sign"),
    ("line", "tt", "seed_missing_edges_b0_vc_hi"), ("line", "tt", "seeds_run")])
def test_missing_seed_figure_fails(folder, bench, corner, name):
    path = bench_log(folder, bench, corner)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(name + " ")))
    assert_fails(folder, f"printed no {name}")


def test_garbled_seed_figure_fails(folder):
    path = bench_log(folder, "line", "ss")
    path.write_text(path.read_text().replace("seed_missing_edges_b4_vmid = 2", "seed_missing_edges_b4_vmid = 2x"))
    assert_fails(folder, "cannot read 'seed_missing_edges_b4_vmid = 2x'")


@pytest.mark.parametrize("sign", ["0", "2", "-0.5"])
def test_seed_sign_other_than_one_fails(folder, sign):
    path = bench_log(folder, "line", "tt")
    path.write_text(path.read_text().replace("seed_delay_difference_sign = -1", f"seed_delay_difference_sign = {sign}"))
    assert_fails(folder, "seed_delay_difference_sign of bench line at tt is .*, not \\+1 or -1")


def test_missing_seed_row_value_fails(folder):
    path = folder / "run" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("line_seed_rise_skew,ff")))
    assert_fails(folder, "line_seed_rise_skew has no value at ff")


def test_seed_miss_not_pending_fails(folder):
    path = folder / "run" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "line_seed_missing_edges":
            del item["pending"]
    path.write_text(json.dumps(report))
    assert_fails(folder, "line_seed_missing_edges missed at ss and is not listed")


def test_seed_row_passed_outside_its_limit_fails(folder):
    path = folder / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("line_seed_range,ss,96.7", "line_seed_range,ss,46.7"))
    assert_fails(folder, "row line_seed_range passed in the report")


@pytest.mark.parametrize("name", ["line_seeds"])
def test_missing_seed_table_markers_fail(folder, name):
    path = folder / "datasheet.rst"
    path.write_text(re.sub(rf"(?m)^\.\. (begin|end) generated table {name} .*\n", "", path.read_text()))
    assert_fails(folder, f"no markers for table {name}")


# cases of bench logic (sample logs of signoff sim signoff/abaskew.toml logic on revision 0dbf93b)

def logic_rows(folder, name="logic"):
    return {line[0]: line[1:] for line in rst_tables(generate(folder)[folder / "datasheet.rst"])[name][1:]}


def case_log(folder, case):
    return folder / "run" / "spec" / "logic" / "tt" / f"logic_{case}.log"


def test_logic_table_follows_the_case_list(folder):
    rows = logic_rows(folder)
    names = [line.split()[0] for line in LOGIC_CASES.read_text().splitlines() if line and not line.startswith("#")]
    assert list(rows) == [f"``{name}``" for name in names]


def test_logic_cases_cell_by_cell(folder):
    rows = logic_rows(folder)
    dash = "\u2013"
    # the die prints 2.444 before its relock and 4.444 after it
    assert rows["``die_sensor_m_pump_m``"] == ["die, tt, die ``sensor_m_pump_m``", "passed", "-14", "6",
                                               "0.3750 / 0.2594 / 0.3172", "4.4", "7.32"]
    assert rows["``edge_high_ss_sensor_p_pump_m``"] == [
        "die, lock near the high VC limit, ss, die ``ss_sensor_p_pump_m``, tree B moved -3 bands", "passed",
        "-11", "7", "0.3627 / 0.2665 / 0.3146", "1.4", "7.31"]
    assert rows["``cal_ss_dm7``"] == ["cold start, ss, tree B moved -6.5 bands", "passed", "2", "4", "0.2745",
                                      "2.9", dash]
    assert rows["``standby_bal_decide``"] == [
        "standby during calibration, tt, die ``sensor_m_pump_p``, standby at ``bal_decide``", "passed", "13", "4",
        dash, "2.0", "7.30"]
    assert rows["``balance_fail_p36``"] == ["die beyond the balance range, tt, die ``pump_p36``",
                                            "passed, ``cal_fail`` set", "31", "4", dash, dash, dash]
    assert rows["``cal_fail``"] == ["calibration that cannot succeed, tt, untrimmed K 0.08", "passed, ``cal_fail`` set",
                                    "-1", dash, dash, "0.4", dash]
    assert rows["``stale_up_wake``"] == ["wake with a stale UP, tt", "passed", dash, dash, dash, dash, "7.30"]


def test_listed_miss_is_shown_with_its_key(folder):
    row = logic_rows(folder)["``steps_p3_dp5``"]
    assert row[1] == "listed miss ``cal_unequal_steps_no_room``"
    assert row[2:] == ["-1", "7", "0.4125", "0.5", "\u2013"]


def test_die_table_holds_every_case_with_a_die(folder):
    rows = logic_rows(folder, "dies")
    assert list(rows) == ["``die_sensor_m_pump_m``", "``balance_fail_p36``", "``edge_high_ss_sensor_p_pump_m``",
                          "``standby_bal_decide``"]
    assert rows["``edge_high_ss_sensor_p_pump_m``"] == ["ss", "-10.56 / +2.82", "-18.8 / +18.8", "-10.52, -11"]
    assert rows["``balance_fail_p36``"] == ["tt", "+36.00 / +2.13", "+17.8 / -17.8", "46.15, 31"]


def test_edge_case_shows_its_second_calibration(folder):
    path = case_log(folder, "edge_high_ss_sensor_p_pump_m")
    path.write_text(path.read_text().replace("cold_trim = 7", "cold_trim = 6"))
    assert logic_rows(folder)["``edge_high_ss_sensor_p_pump_m``"][3] == "7"


def test_results_from_the_logs_where_the_output_has_none(folder):
    path = folder / "run" / "spec" / "logic" / "tt" / "command.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("case ")))
    documents = generate(folder)
    assert "read from the case list, and each result from the count of failures" in documents[folder / "datasheet.rst"]
    rows = logic_rows(folder)
    assert rows["``steps_p3_dp5``"][1] == "listed miss ``cal_unequal_steps_no_room``"
    assert rows["``die_sensor_m_pump_m``"][1] == "passed"


def test_failed_case_is_bold_and_may_lack_figures(folder):
    command = folder / "run" / "spec" / "logic" / "tt" / "command.log"
    command.write_text(command.read_text().replace("case standby_bal_decide: passed", "case standby_bal_decide: failed")
                       .replace("failures = 0", "failures = 1"))
    path = case_log(folder, "standby_bal_decide")
    path.write_text(path.read_text().replace("relock_ns = 7.30\n", "").replace("case_failures = 0", "case_failures = 1"))
    row = logic_rows(folder)["``standby_bal_decide``"]
    assert row[1] == "**failed**"
    assert row[6] == "\u2013"


def test_full_output_agrees_with_its_case_list():
    cases = tables.read_case_list(CASES / "logic_cases.txt")
    results = tables.read_results("logic_command.log", (CASES / "logic_command.log").read_text())
    assert [name for name, _, _ in results] == [case["name"] for case in cases]
    assert len(cases) == 98
    assert [name for name, result, _ in results if result == "listed"] == \
        [case["name"] for case in cases if case["miss"]] == ["steps_p3_dp5"]
    for case in cases:
        assert tables.group_label(case)


def test_missing_case_log_fails(folder):
    case_log(folder, "die_sensor_m_pump_m").unlink()
    assert_fails(folder, "no log of case die_sensor_m_pump_m")


def test_garbled_case_figure_fails(folder):
    path = case_log(folder, "cal_ss_dm7")
    path.write_text(path.read_text().replace("k_trimmed = 0.2745", "k_trimmed = 0.27.45"))
    assert_fails(folder, "cannot read 'k_trimmed = 0.27.45'")


def test_case_figure_that_changes_fails(folder):
    path = case_log(folder, "standby_bal_decide")
    path.write_text(path.read_text().replace("standby_trim = 4", "standby_trim = 4\nstandby_trim = 5"))
    assert_fails(folder, "standby_trim is printed 2 times")


def test_settled_skew_twice_after_the_relock_fails(folder):
    path = case_log(folder, "die_sensor_m_pump_m")
    path.write_text(path.read_text().replace("settled_skew_ps = 4.444", "settled_skew_ps = 4.444\nsettled_skew_ps = 3.1"))
    assert_fails(folder, "settled_skew_ps is printed 2 times with different values after relock_ns")


def test_passed_die_case_without_relock_fails(folder):
    path = case_log(folder, "die_sensor_m_pump_m")
    path.write_text(path.read_text().replace("relock_ns", "relock_time_ns"))
    assert_fails(folder, "settled_skew_ps is printed 2 times|printed no relock")


def test_passed_standby_case_without_relock_fails(folder):
    path = case_log(folder, "standby_bal_decide")
    path.write_text(path.read_text().replace("relock_ns = 7.30\n", ""))
    assert_fails(folder, "case standby_bal_decide passed but printed no relock")


def test_output_in_another_order_fails(folder):
    path = folder / "run" / "spec" / "logic" / "tt" / "command.log"
    text = path.read_text().replace("case cal_fail: passed\n", "")
    path.write_text(text.replace("case cal_ss_dm7: passed\n", "case cal_ss_dm7: passed\ncase cal_fail: passed\n"))
    assert_fails(folder, "case 2 of the output is cal_s15_w8_k050, where the case list has cal_fail")


def test_output_with_a_case_more_fails(folder):
    path = folder / "run" / "spec" / "logic" / "tt" / "command.log"
    path.write_text(path.read_text().replace("case cal_fail: passed\n", "case cal_fail: passed\ncase cold: passed\n"))
    assert_fails(folder, "case 3 of the output is cold")


def test_miss_marker_that_disagrees_fails(folder, tmp_path):
    cases = tmp_path / "cases.txt"
    cases.write_text(LOGIC_CASES.read_text().replace("   miss=cal_unequal_steps_no_room", ""))
    with pytest.raises(tables.TableError, match="steps_p3_dp5 is a listed miss in the output, but no listed miss"):
        tables.generate(folder / "run" / "report.json", RUN_NAME, folder / "datasheet.rst", folder / "readme.md",
                        CONFIG, case_list=cases)


def test_passed_case_whose_log_counts_failures_fails(folder):
    path = case_log(folder, "cal_fail")
    path.write_text(path.read_text().replace("case_failures = 0", "case_failures = 2"))
    assert_fails(folder, "case cal_fail passed, but its log counts failures")


def test_case_count_that_disagrees_fails(folder):
    path = folder / "run" / "spec" / "logic" / "tt" / "command.log"
    path.write_text(path.read_text().replace("cases = 9", "cases = 10"))
    assert_fails(folder, "bench logic ran 10 cases, where the case list has 9")


def test_unknown_case_kind_fails(folder, tmp_path):
    cases = tmp_path / "cases.txt"
    cases.write_text(LOGIC_CASES.read_text().replace("cal_ss_dm7                               cold ",
                                                     "cal_ss_dm7                               warm "))
    with pytest.raises(tables.TableError, match="case kind warm of case cal_ss_dm7 has no label"):
        tables.generate(folder / "run" / "report.json", RUN_NAME, folder / "datasheet.rst", folder / "readme.md",
                        CONFIG, case_list=cases)


# bench output as signoff leaves it (bench pumpcal at ss and bench logic, sample runs on this revision)

def test_reads_an_ngspice_log_and_a_command_log(folder):
    shutil.copy(CASES / "pumpcal_ss_run.log", folder / "run" / "spec" / "pumpcal" / "ss" / "run.log")
    run = tables.Run(folder / "run" / "report.json", CONFIG)
    assert run.printed("pumpcal", "cal_ratio", "ss") == pytest.approx(0.12338)
    assert run.seconds("pumpcal", "ss") == pytest.approx(13.637)
    times = {line[0]: line[1:] for line in rst_tables(generate(folder)[folder / "datasheet.rst"])["run_times"][1:]}
    assert times["``pumpcal``"] == ["20", "14", "18"]
    shutil.copy(CASES / "logic_command.log", folder / "run" / "spec" / "logic" / "tt" / "command.log")
    run = tables.Run(folder / "run" / "report.json", CONFIG)
    assert run.seconds("logic", "tt") == pytest.approx(117.027)
    assert run.printed("logic", "cases", "tt") == 98


# the case list of the run's revision

def test_run_name_without_revision_takes_the_checkouts_list():
    assert tables.revision_case_list("signoff sim of bench logic, 1 core") is None


def test_revision_that_git_does_not_know_fails():
    with pytest.raises(tables.TableError, match="of revision 0000000: "):
        tables.revision_case_list("whole .ci/run on revision 0000000, 8 cores")


def test_case_list_given_as_text_of_a_revision(folder):
    source = ("tests/cases/logic/cases.txt of revision 0dbf93b", LOGIC_CASES.read_text())
    documents = tables.generate(folder / "run" / "report.json", RUN_NAME, folder / "datasheet.rst",
                                folder / "readme.md", CONFIG, case_list=source)
    rows = {line[0]: line[1:] for line in rst_tables(documents[folder / "datasheet.rst"])["logic"][1:]}
    assert rows["``steps_p3_dp5``"][1] == "listed miss ``cal_unequal_steps_no_room``"
    with pytest.raises(tables.TableError, match="of revision 0dbf93b holds no case"):
        tables.read_case_list(("tests/cases/logic/cases.txt of revision 0dbf93b", "# no case\n"))
