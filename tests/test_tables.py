import csv
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "tables"
CONFIG = CASES / "config.toml"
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
    for path, lines in logs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("# a comment line of the bench\n" + "\n".join(lines) + "\n")
    for path in (CASES / "logic").glob("*.log"):
        shutil.copy(path, folder / "spec" / "logic" / "tt" / path.name)
    for name in ("datasheet.rst", "readme.md"):
        shutil.copy(CASES / name, tmp_path / name)
    return folder


def run_main(tmp_path, run_name=RUN_NAME):
    return tables.main([run_name, "--report", str(tmp_path / "run" / "report.json"), "--config", str(CONFIG),
                        "--datasheet", str(tmp_path / "datasheet.rst"), "--readme", str(tmp_path / "readme.md")])


def generate(tmp_path):
    return tables.generate(tmp_path / "run" / "report.json", RUN_NAME, tmp_path / "datasheet.rst",
                           tmp_path / "readme.md", CONFIG)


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


# die cases of bench logic

def test_die_case_uses_the_settled_skew_after_the_relock(folder):
    dies = {line[0]: line[1:] for line in rst_tables(generate(folder)[folder / "datasheet.rst"])["dies"][1:]}
    # printed 2.006, 2.006, then relock_ns, then 1.639
    assert dies["``edge_high_sensor_m_pump_p``"] == ["+10.26 / -2.13", "13, 3", "0.263 / 0.343 / 0.303", "1.6, 8.31"]
    assert dies["``die_sensor_m_pump_m``"] == ["-10.26 / -2.13", "-14, 6", "0.375 / 0.259 / 0.317", "4.4, 7.32"]
    assert dies["``balance_fail_p20``"] == ["+20.00 / +2.13", "0, 4 (``cal_fail``)", "none", "none"]


def test_missing_die_case_fails(folder):
    (folder / "run" / "spec" / "logic" / "tt" / "logic_die_pump_m.log").unlink()
    assert_fails(folder, "no log of die case die_pump_m")


def test_unknown_die_case_fails(folder):
    logs = folder / "run" / "spec" / "logic" / "tt"
    shutil.copy(logs / "logic_die_pump_m.log", logs / "logic_die_pump_m2.log")
    assert_fails(folder, "die cases die_pump_m2 of bench logic have no line")


def test_die_case_without_relock_fails(folder):
    path = folder / "run" / "spec" / "logic" / "tt" / "logic_die_pump_p.log"
    path.write_text(path.read_text().replace("relock_ns", "relock_time_ns"))
    assert_fails(folder, "printed no relock_ns|after its relock_ns")


def test_die_case_figure_that_changes_fails(folder):
    path = folder / "run" / "spec" / "logic" / "tt" / "logic_edge_low_pump_p.log"
    path.write_text(path.read_text().replace("edge_trim = 3", "edge_trim = 3\nedge_trim = 4"))
    assert_fails(folder, "edge_trim is printed 2 times")


# bench output as signoff leaves it (bench pumpcal at ss and bench logic, sample runs on this revision)

def test_reads_an_ngspice_log_and_a_command_log(folder):
    shutil.copy(CASES / "pumpcal_ss_run.log", folder / "run" / "spec" / "pumpcal" / "ss" / "run.log")
    shutil.copy(CASES / "logic_command.log", folder / "run" / "spec" / "logic" / "tt" / "command.log")
    run = tables.Run(folder / "run" / "report.json", CONFIG)
    assert run.printed("pumpcal", "cal_ratio", "ss") == pytest.approx(0.12338)
    assert run.seconds("pumpcal", "ss") == pytest.approx(13.637)
    assert run.seconds("logic", "tt") == pytest.approx(48.3954)
    times = {line[0]: line[1:] for line in rst_tables(generate(folder)[folder / "datasheet.rst"])["run_times"][1:]}
    assert times["``pumpcal``"] == ["20", "14", "18"]
    assert times["``logic`` (no corner)"] == ["48", "n/a", "n/a"]
