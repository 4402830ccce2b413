#!/usr/bin/env python3
"""Result tables of doc/datasheet.rst and README.md, written from the report of one whole signoff run."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/tables.py"
CORNERS = ("tt", "ss", "ff")
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)
RST_MARKER = re.compile(r"^\.\. (begin|end) generated table (\w+) \((.*)\)\s*$")
MD_MARKER = re.compile(r"^<!-- (begin|end) generated table (\w+) \((.*)\) -->\s*$")


class TableError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def load_config(config, root=ROOT):
    """Rows and benches of a configuration, with those of its includes."""
    rows, benches, faults = {}, {}, {}

    def load(path):
        data = read_toml(path)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(root / name)
        corners = [corner["name"] for corner in data.get("corner", [])]
        if corners:
            rows.setdefault("", {})["corners"] = corners
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for fault in data.get("fault", []):
            faults[fault["name"]] = fault
        for entry in data.get("spec", []):
            rows[entry["name"]] = dict(entry)

    config = Path(config)
    load(config if config.is_absolute() else root / config)
    corners = rows.pop("", {}).get("corners")
    if not corners:
        raise TableError(f"{config} and its includes give no corner")
    for row in rows.values():
        row["corners"] = row.get("corners", corners)
        row["bench"], row["printed"] = row["figure"].split(".", 1)
    return rows, benches, faults


# numbers

def finite(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise TableError(f"{what} is {value!r}, not a number")
    return value


def unsigned_zero(text):
    return text[1:] if re.fullmatch(r"-0(\.0*)?", text) else text


def fixed(decimals):
    def form(value, what):
        return unsigned_zero(f"{finite(value, what):.{decimals}f}")
    return form


def signed(decimals):
    def form(value, what):
        text = f"{finite(value, what):+.{decimals}f}"
        return text[1:] if float(text) == 0 else text
    return form


def integer(value, what):
    finite(value, what)
    if abs(value - round(value)) > 1e-6:
        raise TableError(f"{what} is {value:g}, not a whole number")
    return str(int(round(value)))


def significant(value, what):
    """Three significant figures, or one decimal from 100 up."""
    finite(value, what)
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return unsigned_zero(f"{value:.1f}")
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    if abs(float(text)) >= 100:
        text = f"{value:.1f}"
    return unsigned_zero(text)


def limit_number(value):
    return f"{value:g}"


def log_span(path):
    """Seconds from the creation of a file to its last write, as the file system keeps them."""
    try:
        result = subprocess.run(["stat", "-c", "%.3W %.3Y", str(path)], capture_output=True, text=True, check=True)
        born, written = (float(field) for field in result.stdout.split())
    except (OSError, subprocess.CalledProcessError, ValueError):
        raise TableError(f"{path}: no elapsed time in the log, and stat cannot read its times") from None
    if born <= 0 or written < born:
        raise TableError(f"{path}: no elapsed time in the log, and the file system keeps no creation time")
    return written - born


# the run

class Run:
    """A signoff run folder: its report, the rows' values, and each bench's printed output."""

    def __init__(self, report, config=ROOT / "signoff/abaskew.toml", root=ROOT):
        self.path = Path(report)
        self.folder = self.path.parent
        self.rows, self.benches, self.faults = load_config(config, root)
        self.report = self.read_report()
        self.items = self.check_items("spec")
        self.values = self.read_values(self.folder / "spec/values.csv")
        self.logs = {}

    def read_report(self):
        if not self.path.is_file():
            raise TableError(f"{self.path}: no report; a whole signoff run writes it")
        try:
            report = json.loads(self.path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise TableError(f"{self.path}: not a readable report: {error}") from None
        if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
            raise TableError(f"{self.path}: no verdict or checks, so not a signoff report")
        if report["verdict"] == "PARTIAL":
            raise TableError(f"{self.path}: the report is of a partial run (--only or --early), not a whole one")
        return report

    def check_items(self, check):
        entry = self.report["checks"].get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            raise TableError(f"{self.path}: the report holds no {check} check with items")
        items = {}
        for item in entry["items"]:
            if not isinstance(item, dict) or "name" not in item or "status" not in item:
                raise TableError(f"{self.path}: an item of the {check} check has no name or status")
            items[item["name"]] = item
        return items

    def check_seconds(self, check):
        entry = self.report["checks"].get(check)
        if not isinstance(entry, dict):
            raise TableError(f"{self.path}: the report holds no {check} check")
        return finite(entry.get("seconds"), f"the seconds of the {check} check")

    def read_values(self, path):
        if not path.is_file():
            raise TableError(f"{path}: no table of the rows' values beside the report")
        values = {}
        try:
            with open(path, newline="") as stream:
                reader = csv.DictReader(stream)
                if not {"row", "where", "value"} <= set(reader.fieldnames or []):
                    raise TableError(f"{path}: no row, where and value columns")
                for number, line in enumerate(reader, 2):
                    try:
                        value = float(line["value"])
                    except (TypeError, ValueError):
                        raise TableError(f"{path}:{number}: value {line['value']!r} is not a number") from None
                    values[line["row"], line["where"]] = finite(value, f"{path}:{number}")
        except (OSError, UnicodeDecodeError, csv.Error) as error:
            raise TableError(f"{path}: {error}") from None
        return values

    def row(self, name):
        if name not in self.rows:
            raise TableError(f"no row {name} in the configuration")
        return self.rows[name]

    def judged(self, name, corner):
        return corner in self.row(name)["corners"]

    def row_value(self, name, corner):
        """A row's value at a corner; where the row is not held there, the figure its bench printed."""
        row = self.row(name)
        if not self.judged(name, corner):
            return self.printed(row["bench"], row["printed"], corner)
        if (name, corner) not in self.values:
            raise TableError(f"row {name} has no value at {corner} in {self.folder / 'spec/values.csv'}")
        return self.values[name, corner]

    def missed(self, name, corner, value):
        """True where a row fails at this corner; a miss that signoff/pending does not list stops the tables."""
        if not self.judged(name, corner):
            return False
        # a row reported with no bound is not an item of the spec check
        if self.row(name).get("min") is None and self.row(name).get("max") is None:
            return False
        if name not in self.items:
            raise TableError(f"{self.path}: the spec check has no item {name}")
        row, item = self.row(name), self.items[name]
        outside = (row.get("min") is not None and value < row["min"]) or \
                  (row.get("max") is not None and value > row["max"])
        if item["status"] == "pass":
            if outside:
                raise TableError(f"row {name} passed in the report but its value {value:g} at {corner} "
                                 "is outside its limits")
            return False
        if outside and not item.get("pending"):
            raise TableError(f"row {name} missed at {corner} and is not listed in signoff/pending")
        return outside

    def log(self, bench, corner, fault=None):
        base = self.folder / "faults" / fault / "run" if fault else self.folder
        if bench not in self.benches:
            raise TableError(f"no bench {bench} in the configuration")
        name = "command.log" if "command" in self.benches[bench] else "run.log"
        path = base / "spec" / bench / corner / name
        if path not in self.logs:
            if not path.is_file():
                raise TableError(f"{path}: no output of bench {bench} at {corner}")
            self.logs[path] = path.read_text(errors="replace")
        return path, self.logs[path]

    def printed(self, bench, name, corner, fault=None):
        """A figure that a bench printed as 'name = number' in its output at a corner."""
        path, text = self.log(bench, corner, fault)
        found = []
        for line in text.splitlines():
            match = NUMBER.match(line)
            if match and match.group(1) == name:
                try:
                    found.append(float(match.group(2)))
                except ValueError:
                    raise TableError(f"{path}: cannot read {line.strip()!r}") from None
        if not found:
            raise TableError(f"{path}: bench {bench} printed no {name}")
        if len(set(found)) > 1:
            raise TableError(f"{path}: {name} is printed {len(found)} times with different values")
        return finite(found[0], f"{name} in {path}")

    def seconds(self, bench, corner, fault=None):
        """A bench's run time at one corner: the time it printed, or ngspice's elapsed time in its log."""
        path, text = self.log(bench, corner, fault)
        if "command" in self.benches[bench]:
            return self.printed(bench, "run_time_s", corner, fault)
        # ngspice prints its elapsed time since the start, so the last one is the run's. A deck that ends
        # ngspice from its own control section prints none, and its log's life on disk stands in.
        found = ELAPSED.findall(text)
        if not found:
            return log_span(path)
        try:
            return finite(float(found[-1]), f"the elapsed time in {path}")
        except ValueError:
            raise TableError(f"{path}: cannot read the elapsed time {found[-1]!r}") from None

    def corners_run(self, bench, fault=None):
        """Every folder in which a bench ran, a corner or a point of a row's 'at'."""
        base = (self.folder / "faults" / fault / "run" if fault else self.folder) / "spec" / bench
        if not base.is_dir():
            raise TableError(f"{base}: bench {bench} did not run")
        found = [path.name for path in base.iterdir() if path.is_dir()]
        return sorted(found, key=lambda name: (CORNERS.index(name) if name in CORNERS else len(CORNERS), name))

    def fault_item(self, fault):
        items = self.check_items("faults")
        if fault not in items:
            raise TableError(f"{self.path}: the faults check has no item {fault}")
        return items[fault]


# cells: each takes the run and a corner and gives the cell's text

def bold(text):
    return f"**{text}**"


def row(name, form=significant):
    def cell(run, corner):
        value = run.row_value(name, corner)
        text = form(value, f"row {name} at {corner}")
        return bold(text) if run.missed(name, corner, value) else text
    return cell


def block_row(name, form=significant):
    """A row of the blocks table, which leaves the corners that the row does not hold."""
    inner = row(name, form)

    def cell(run, corner):
        return inner(run, corner) if run.judged(name, corner) else "n/a"
    return cell


def printed(bench, name, form, target=None):
    """A figure that no row judges; a design target, where given, makes a figure outside it bold."""
    def cell(run, corner):
        value = run.printed(bench, name, corner)
        text = form(value, f"{name} of bench {bench} at {corner}")
        if target is not None and not target[0] <= value <= target[1]:
            return bold(text)
        return text
    return cell


def worst(pick, names, form):
    """The smallest (pick=min) or largest (pick=max) of several rows' values."""
    def cell(run, corner):
        values = [(run.row_value(name, corner), name) for name in names]
        value, name = pick(values, key=lambda pair: pair[0])
        text = form(value, f"row {name} at {corner}")
        return bold(text) if run.missed(name, corner, value) else text
    return cell


def joined(separator, *cells):
    def cell(run, corner):
        return separator.join(part(run, corner) for part in cells)
    return cell


def wrapped(before, inner, after):
    def cell(run, corner):
        return f"{before}{inner(run, corner)}{after}"
    return cell


def locked(run, corner):
    rows = ["lock_typical", "lock"] if run.judged("lock_typical", corner) else ["lock"]
    values = [run.row_value(name, corner) for name in rows]
    if all(value == 1 for value in values):
        return "locked"
    missed = [run.missed(name, corner, value) for name, value in zip(rows, values)]
    return bold("not locked") if any(missed) else "not locked"


def fixed_cell(text):
    return lambda run, corner: text


def printed_sign(run, bench, name, corner):
    sign = run.printed(bench, name, corner)
    if sign not in (1, -1):
        raise TableError(f"{name} of bench {bench} at {corner} is {sign:g}, not +1 or -1")
    return sign


def signed_row(name, bench, sign_name, form):
    """A row that holds a largest magnitude, given with the sign that its bench printed beside it."""
    def cell(run, corner):
        value = run.row_value(name, corner)
        text = form(printed_sign(run, bench, sign_name, corner) * value, f"row {name} at {corner}")
        return bold(text) if run.missed(name, corner, value) else text
    return cell


def signed_printed(bench, key, form):
    """A largest magnitude that no row judges (key_max_ps), with its printed sign (key_sign)."""
    def cell(run, corner):
        value = run.printed(bench, f"{key}_max_ps", corner)
        sign = printed_sign(run, bench, f"{key}_sign", corner)
        return form(sign * value, f"{key}_max_ps of bench {bench} at {corner}")
    return cell


def row_limit(name):
    """The limit of a row as the configuration holds it."""
    return lambda run: limit_text(run.row(name))


def row_bound(name):
    """The limit of a row as a bare number, the form of the README's table."""
    def limit(run):
        low, high = run.row(name).get("min"), run.row(name).get("max")
        if low is not None and high is not None:
            return f"{limit_number(low)} to {limit_number(high)}"
        if low is None and high is None:
            return "reported"
        return limit_number(high if low is None else low)
    return limit


# tables

def table(label, limit, cell):
    return {"label": label, "limit": limit, "cell": cell}


MODEL = [
    table("band A, band B, trim and balance after the cold start, calibration count", "",
          joined(", ", *(printed("model", f"cold_{name}", integer)
                         for name in ("band_a", "band_b", "trim", "balance", "cal_count")))),
    table("``cal_fail`` after the cold start", "0", row("model_calibration", integer)),
    table("loop gain at the default trim 4, and after the logic's trim (cold start)", "",
          joined(", ", printed("model", "cold_k_untrimmed", fixed(3)), printed("model", "cold_k_trimmed", fixed(3)))),
    table("loop gain after the logic's trim (step response)", "0.2 to 0.4", row("model_loop_gain", fixed(3))),
    table("relock after 20 us of standby with 30 C of drift (ns)", "40", row("relock", fixed(2))),
    table("temperatures of the relock case (C)", "0 to 100",
          joined(" to ", printed("model", "relock_temp_min_c", fixed(0)), printed("model", "relock_temp_max_c", fixed(0)))),
    table("peak skew through the ramp (ps), band changes in it", "25, at least 1",
          joined(", ", row("ramp_skew", fixed(1)), row("ramp_band_switches", integer))),
    table("assertions fired", "0", row("model_assertions", integer)),
    table("line fit residual at 50 C, rms / worst (ps)", "",
          joined(" / ", printed("model", "fit_residual_rms_ps_50c", fixed(2)),
                 printed("model", "fit_residual_worst_ps_50c", fixed(2)))),
    table("first clock pulses lost by the fit's line copies at 0 C", "",
          printed("model", "fit_first_pulses_lost_0c", integer)),
    table("bench run time (s, one core, with other benches beside it), of which the block fits", "",
          joined(", ", printed("model", "run_time_s", fixed(0)), printed("model", "fit_run_time_s", fixed(0)))),
]

LOOP_CODES = joined(", ", *(printed("loop", f"{name}_code", integer) for name in ("band_a", "band_b", "trim", "balance")))
MODEL_GAIN = joined(", ", printed("loop", "model_loop_gain", fixed(3)), row("model_agreement", fixed(1)))

LOOP = [
    table("band A, band B, trim and balance chosen by the logic on the model", "", LOOP_CODES),
    table("locked", "1", row("lock", integer)),
    table("skew at the first compared edge (ps)", "45 to 55", row("start_skew", fixed(1))),
    table("static skew at the model's balance code, falling / rising edge (ps)", "8",
          joined(" / ", printed("loop", "static_skew_fall_ps", fixed(1), (-8, 8)),
                 printed("loop", "static_skew_rise_ps", fixed(1), (-8, 8)))),
    table("settled skew ripple, peak to peak (ps)", "0.5", row("loop_ripple", fixed(2))),
    table("settled VCA and VCB inside the VC window, smallest margin (mV)", "0", row("loop_vc_margin", fixed(1))),
    table("common mode less vmid, before the step / over the last 20 cycles (mV)", "",
          joined(" / ", printed("loop", "cm_settled_mv", fixed(1)), printed("loop", "cm_end_mv", fixed(1)))),
    table("loop gain K per update after trim, transistors", "0.2 to 0.4", row("loop_gain", fixed(3))),
    table("loop gain K after trim, model, and its error against transistors (%)", "20 %", MODEL_GAIN),
    table("loop gain K at the default trim 4, model", "", printed("loop", "model_loop_gain_untrimmed", fixed(3))),
    table("loop delay m fitted, model", "", printed("loop", "model_loop_delay_cycles", integer)),
    table("peak skew deviation after the supply step (ps)", "12", row("supply_step", fixed(1))),
    table("power of the IP without trees (mW)", "0.8 at tt", row("power", fixed(3))),
    table("power of both trees (mW)", "reported", row("tree_power", fixed(3))),
    table("bench run time (s, one core, with other benches beside it)", "", printed("loop", "run_time_s", fixed(0))),
]

SUPPLY = [
    table("line B plus tree B, band 2, falling edge, +35 / -35 mV (ps)", "",
          joined(" / ", printed("supply", "line_tree_band2_fall_up_ps", signed(1)),
                 printed("supply", "line_tree_band2_fall_down_ps", signed(1)))),
    table("worst change over bands 0, 2 and 4 and both edges (ps)", "6", row("line_tree_supply", fixed(1))),
]

LINE = [
    table("correction range from the preset point, smaller of the two signs (ps)", "50",
          row("correction_range", fixed(1))),
    table("worst overlap of adjacent bands (%)", "20", row("band_overlap", fixed(1))),
    table("smallest fine range of any band over the VC window (ps)", "60", row("line_fine_range", fixed(1))),
    table("band step, smallest to largest (ps)", "8 to 15 (design target)",
          joined(" to ", printed("line", "band_step_min_ps", fixed(1), (8, 15)),
                 printed("line", "band_step_max_ps", fixed(1), (8, 15)))),
    table("line A delay on band 4 at vmid (ps)", "", printed("line", "line_a4_delay_ps", fixed(1))),
    table("clock phases of the band changes, of the ``run`` toggles, of the releases", "16",
          joined(", ", row("band_switch_phases", integer), row("run_toggle_phases", integer),
                 row("wake_release_phases", integer))),
    table("runts and missing or added edges, band changes, toggles and releases", "0",
          joined(", ", row("band_runts", integer), row("band_missing_edges", integer))),
    table("pump pulses over half a period after the wake", "0", row("wake_mispairs", integer)),
    table("skew at the wake (ps)", "50", row("wake_skew", fixed(1))),
    table("retime flop, clock to output (ps)", "",
          joined(" to ", printed("line", "retime_clock_to_q_min_ps", fixed(0)),
                 printed("line", "retime_clock_to_q_max_ps", fixed(0)))),
]

BLOCK_ROWS = [
    "buffer_delay_rise", "buffer_delay_fall", "buffer_power", "tree_delay_rise", "tree_delay_fall", "tree_rise_fall",
    "divider_period", "divider_duty", "divider_power", "monitor_decisions", "monitor_kick", "monitor_power",
    "pump_gain", "pump_gain_flatness", "pump_common_mode", "pump_common_mode_settling", "pump_trim_bottom",
    "pump_trim_top", "pump_cal_share", "pump_balance_step", "pump_balance_range", "pump_power", "bias_vmid",
    "bias_window_high", "bias_window_low", "bias_pump_reference", "bias_settle",
    "line_delay_rise", "line_delay_fall", "line_slope", "tune_fine_range", "line_band_step_low", "line_band_step_high",
    "line_supply_fall", "line_supply_rise",
]
COUNTED_UNITS = {"decisions", "flag", "seeds", "arms", "pulses", "edges", "phases", "comparisons", "releases",
                 "failures", "cases", "outputs", "switches", "firings"}

PFD = [
    table("gain (ps/ps) and offset (ps)", None,
          joined(", ", printed("pfd", "gain", fixed(3)), printed("pfd", "offset_ps", fixed(2)))),
    table("wrong-sign comparisons and tracking releases after 16 releases of ``clear``", None,
          joined(" and ", row("clear_release_wrong_sign", integer), row("clear_release_tracking", integer))),
    table("UP and DN pulse at zero skew (ps)", None, printed("pfd", "min_p0_ps", fixed(0))),
    table("power of one sensor (uW)", None, printed("pfd", "power_uw", fixed(1))),
]

MISMATCH = [
    table("worst offset before trim, and its seed (ps)", "12",
          joined(" ", row("sensor_offset", fixed(2)), wrapped("(", printed("sensor", "offset_seed", integer), ")"))),
    table("seeds", "30", row("sensor_seeds", integer)),
    table("gated arms with other than one falling-edge pair, bench ``sensor`` and bench ``gated``", "0",
          joined(", ", row("gated_pairs", integer), row("gated_arm_pairs", integer))),
    table("balance codes, lowest and highest, and seeds whose code reached an end without a change of sign",
          "0 stuck",
          joined(", ", joined(" to ", printed("sensor", "balance_code_min", integer),
                              printed("sensor", "balance_code_max", integer)),
                 printed("sensor", "balance_stuck_seeds", integer, (0, 0)))),
    table("seeds where ``outside`` stays set at the zero-charge skew after each seed's code, tracking / ``cal`` set",
          "0", joined(" / ", row("outside_stuck_full", integer), row("outside_stuck_cal", integer))),
    table("the pump's own offset before trim, \\|mean\\| + 3 sigma (ps)", "",
          printed("sensor", "pump_offset_3sigma_full_ps", fixed(2))),
    table("the residual offset after each seed's code, worst, and \\|mean\\| + 3 sigma, tracking / ``cal`` set (ps)",
          "below the window",
          joined(", ", printed("sensor", "residual_worst_ps", fixed(2)),
                 joined(" / ", printed("sensor", "pump_residual_3sigma_full_ps", fixed(2)),
                        printed("sensor", "pump_residual_3sigma_cal_ps", fixed(2))))),
    table("smallest ``outside`` window of the nominal sensor less that residual "
          "(ps, rows ``pump_offset_window_full`` and ``_cal``)", "0",
          worst(min, ["pump_offset_window_full", "pump_offset_window_cal"], fixed(2))),
    table("the sensors' own balance, \\|mean\\| + 3 sigma (ps)", "",
          printed("sensor", "sensor_balance_3sigma_ps", fixed(2))),
    table("``outside`` window of the nominal sensor, upper and lower (ps)", "4 to 8",
          joined(", ", printed("sensor", "window_upper_ps", fixed(2), (4, 8)),
                 printed("sensor", "window_lower_ps", fixed(2), (4, 8)))),
    table("smallest distance from a seed's balance point to its own window edge (ps)", "",
          printed("sensor", "seed_window_min_ps", fixed(2))),
    table("narrowest pulse of the nominal sensor (ps)", "", printed("sensor", "narrowest_pulse_ps", fixed(1))),
    table("VC monitor, worst trip offset of its four comparisons, and its seed (mV)", "20",
          joined(" ", row("monitor_offset", fixed(2)),
                 wrapped("(", printed("sensor", "monitor_offset_seed", integer), ")"))),
    table("VC monitor, largest \\|mean\\| + 3 sigma of its four comparisons (mV)", "20",
          row("monitor_offset_3sigma", fixed(1))),
    table("bench ``sensor`` run time, of which the monitor's seeds (s)", "",
          joined(", ", printed("sensor", "run_time_s", fixed(0)), printed("sensor", "run_time_monitor_seeds_s", fixed(0)))),
    table("bench ``gated`` run time (s)", "", printed("gated", "run_time_s", fixed(0))),
]

LINE_POINTS = [(7, "vc_lo"), (0, "vc_hi"), (4, "vmid")]

LINE_SEEDS = [
    table("leaf edges lost or added, all seeds and points", row_limit("line_seed_missing_edges"),
          row("line_seed_missing_edges", integer)),
    table("of which band 7 at ``vc_lo_ref``, band 0 at ``vc_hi_ref``, band 4 at vmid", "",
          joined(", ", *(printed("line", f"seed_missing_edges_b{band}_{level}", integer)
                         for band, level in LINE_POINTS))),
    table("seeds that lost or added an edge", "", printed("line", "seed_missing_seeds", integer)),
    table("rising-edge skew at the falling-edge null, B less A, largest and its seed (ps)",
          row_limit("line_seed_rise_skew"),
          joined(" ", signed_row("line_seed_rise_skew", "line", "seed_rise_skew_sign", signed(1)),
                 wrapped("(", printed("line", "seed_rise_skew_seed", integer), ")"))),
    table("rising-edge skew at the falling-edge null, mean / sigma (ps)", "",
          joined(" / ", printed("line", "seed_rise_skew_mean_ps", signed(1)),
                 printed("line", "seed_rise_skew_sigma_ps", fixed(1)))),
    table("falling leaf difference B less A at vmid less the nominal die's, largest and its seed (ps)", "",
          joined(" ", signed_printed("line", "seed_delay_difference", signed(1)),
                 wrapped("(", printed("line", "seed_delay_difference_seed", integer), ")"))),
    table("falling leaf difference less the nominal die's, mean / sigma (ps)", "",
          joined(" / ", printed("line", "seed_delay_difference_mean_ps", signed(1)),
                 printed("line", "seed_delay_difference_sigma_ps", fixed(1)))),
    table("correction range left, smallest and its seed (ps)", row_limit("line_seed_range"),
          joined(" ", row("line_seed_range", fixed(1)),
                 wrapped("(", printed("line", "seed_range_left_seed", integer), ")"))),
    table("seeds read at vmid, seeds read at both ends", "",
          joined(", ", printed("line", "seed_rise_skew_seeds", integer), printed("line", "seed_range_seeds", integer))),
    table("seeds that gave both a skew and a range, of the seeds run", row_limit("line_seed_count"),
          joined(" of ", row("line_seed_count", integer), printed("line", "seeds_run", integer))),
    table("bench ``line`` run time, of which the seed run (s)", "",
          joined(", ", printed("line", "run_time_s", fixed(0)), printed("line", "run_time_seeds_s", fixed(0)))),
]

RESULTS = [
    table("band A, band B, trim and balance chosen by the logic on the model", "", LOOP_CODES),
    table("lock on transistors (`lock_typical`, `lock`)", "locked", locked),
    table("skew at the first compared edge (ps)", "45 to 55", row("start_skew", fixed(1))),
    table("static skew at the model's balance code, larger edge (ps)", "8", row("static_skew", fixed(1))),
    table("loop gain per update after trim, transistors", "0.2 to 0.4", row("loop_gain", fixed(3))),
    table("loop gain after trim, model, and its error against transistors (%)", "20", MODEL_GAIN),
    table("skew deviation after a 35 mV step on tile B (ps)", "12", row("supply_step", fixed(1))),
    table("settled skew ripple, peak to peak (ps)", "0.5", row("loop_ripple", fixed(2))),
    table("common mode of VCA and VCB less vmid, settled before the step and at the end (mV)", "",
          joined(", ", printed("loop", "cm_settled_mv", fixed(1)), printed("loop", "cm_end_mv", fixed(1)))),
    table("power without trees (mW)", "0.8 at tt", row("power", fixed(3))),
    table("tree power, both trees (mW)", "reported", row("tree_power", fixed(3))),
    table("correction range A to B, smaller sign (ps)", "50", row("correction_range", fixed(1))),
    table("worst overlap of adjacent bands (%)", "20", row("band_overlap", fixed(1))),
    table("runts, missing edges, pump pulses over half a period after a wake", "0",
          joined(", ", row("band_runts", integer), row("band_missing_edges", integer), row("wake_mispairs", integer))),
    table("sensor and pump offset over 30 mismatch seeds, before trim (ps, bench `sensor`)", "12",
          row("sensor_offset", fixed(1))),
    table("seeds where outside stays set after their own balance code, tracking and with cal (bench `sensor`)", "0",
          joined(", ", row("outside_stuck_full", integer), row("outside_stuck_cal", integer))),
    table("smallest window less the residual pump offset after the balance code, \\|mean\\| + 3 sigma (ps)", "0",
          worst(min, ["pump_offset_window_full", "pump_offset_window_cal"], fixed(2))),
    table("VC monitor trip offset over the 30 seeds, worst and largest \\|mean\\| + 3 sigma (mV)", "20",
          joined(", ", row("monitor_offset", fixed(2)), row("monitor_offset_3sigma", fixed(1)))),
    table("rising-edge skew at the falling-edge null over 30 line seeds, largest (ps, bench `line`)",
          row_bound("line_seed_rise_skew"),
          signed_row("line_seed_rise_skew", "line", "seed_rise_skew_sign", signed(1))),
    table("leaf edges lost or added over the line seeds at their three points (bench `line`)",
          row_bound("line_seed_missing_edges"), row("line_seed_missing_edges", integer)),
    table("pump common mode settled at lock, bench `pump` (mV)", "-10 to 10", row("pump_common_mode", fixed(1))),
    table("model: loop gain after the logic's trim", "0.2 to 0.4", row("model_loop_gain", fixed(3))),
    table("model: relock after 20 us of standby with 30 C of drift (ns)", "40", row("relock", fixed(2))),
    table("model: peak skew through the 0 to 100 C ramp (ps), band changes", "25, at least 1",
          joined(", ", row("ramp_skew", fixed(1)), row("ramp_band_switches", integer))),
    table("model: assertions fired", "0", row("model_assertions", integer)),
    table("wrong-sign comparisons after a clear release (bench `pfd`)", "0", row("clear_release_wrong_sign", integer)),
]

# benches and faults of the run-time table, in the order of their time
TIMED_BENCHES = ["loop", "line", "model", "pump", "sensor", "pfd", "supply", "tune", "gated", "monitor", "pumpcal",
                 "divider", "bias", "tree", "buffer", "logic"]
FAULT_DESCRIPTIONS = {
    "logic_no_blanking": "the band search takes ``vc_high`` and ``vc_low`` straight after a band step, "
                         "without the blanking of R2",
    "pump_ref_mirror": "the pump's reference diode drawn with four times its fins (136 in place of 34), "
                       "so every trim leg mirrors a quarter of its current",
    "pump_cal_units": "the calibration capacitance drawn with six units on each control node in place of seven, "
                      "so ``cal`` leaves about a seventh of the gain rather than an eighth",
    "sensor_arm_clear": "the pull-down that clears the sensor's arm takes its gate from ``clear`` in place of "
                        "``release``, so in gated mode nothing disarms the detector while ``cmp_arm`` stays high "
                        "and every pair is compared",
}


# table text

def corner_cells(run, cell):
    return [cell(run, corner) for corner in CORNERS]


def list_table(run_name, header, rows):
    lines = [f".. list-table:: Generated by ``{GENERATOR}``, run: {run_name}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {text}" if text else "     -" for text in cells[1:])
    return lines


def markdown_table(run_name, header, rows):
    lines = [f"*Generated by `{GENERATOR}`, run: {run_name}.*", ""]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    lines.extend("| " + " | ".join(cells) + " |" for cells in rows)
    return lines


def limit_cell(run, entry):
    return entry["limit"](run) if callable(entry["limit"]) else entry["limit"]


def figure_rows(run, entries, limits=True):
    rows = []
    for entry in entries:
        cells = [entry["label"]] + ([limit_cell(run, entry)] if limits else []) + corner_cells(run, entry["cell"])
        rows.append(cells)
    return rows


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{limit_number(low)} to {limit_number(high)}{unit}"
    if low is not None:
        return f"at least {limit_number(low)}{unit}"
    if high is not None:
        return f"at most {limit_number(high)}{unit}"
    return "reported"


def blocks_rows(run):
    rows = []
    for name in BLOCK_ROWS:
        row_entry = run.row(name)
        form = integer if row_entry.get("unit") in COUNTED_UNITS else significant
        rows.append([f"``{row_entry['bench']}``", f"``{name}``", limit_text(row_entry)] +
                    corner_cells(run, block_row(name, form)))
    return rows


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def fault_result(run, name):
    fault = run.faults[name]
    item = run.fault_item(name)
    row_name = fault["fails"].split(":", 1)[1]
    row_entry = run.row(row_name)
    if item["status"] != "pass":
        return row_name, bold("not caught")
    bench, figure = row_entry["bench"], row_entry["printed"]
    form = integer if row_entry.get("unit") in COUNTED_UNITS else fixed(3)
    corners = run.corners_run(bench, name)
    values = [form(run.printed(bench, figure, corner, name), f"{figure} under fault {name} at {corner}")
              for corner in corners]
    text = values[0] if len(set(values)) == 1 else listed(values)
    if row_entry.get("unit"):
        text += f" {row_entry['unit']}"
    if "no_corners" not in run.benches[bench]:
        text += f" at {listed(corners)}"
    if bench == "model":
        flagged = [corner for corner in corners if run.printed(bench, "cold_cal_fail", corner, name) == 1]
        if flagged == corners:
            text += ", each with ``cal_fail``"
        elif flagged:
            text += f", with ``cal_fail`` at {listed(flagged)}"
    return row_name, f"caught: {text}"


def faults_rows(run):
    rows = []
    for name in run.faults:
        if name not in FAULT_DESCRIPTIONS:
            raise TableError(f"fault {name} has no slip in FAULT_DESCRIPTIONS of {GENERATOR}")
        row_name, result = fault_result(run, name)
        rows.append([f"``{name}``", FAULT_DESCRIPTIONS[name], f"``{row_name}``", result])
    return rows


def bench_seconds(run, bench, fault=None):
    """{folder: seconds} of every run of a bench."""
    return {folder: run.seconds(bench, folder, fault) for folder in run.corners_run(bench, fault)}


def point_text(where):
    """'temp_0.0' as '0 C', 'vdd_0.665' as '0.665 V', other parameters as they are."""
    fields, words = where.split("_"), []
    units = {"temp": "C", "vdd": "V"}
    while fields:
        name = fields.pop(0)
        while fields and not re.fullmatch(r"-?[\d.]+", fields[0]):
            name += "_" + fields.pop(0)
        if not fields:
            raise TableError(f"bench folder point {where} is not a list of names and values")
        value = float(fields.pop(0))
        words.append(f"{value:g} {units[name]}" if name in units else f"{name} {value:g}")
    return ", ".join(words)


def run_time_cell(times, corner):
    parts = []
    for where, seconds in times.items():
        if where == corner:
            parts.insert(0, f"{seconds:.0f}")
        elif where.startswith(corner + "_"):
            parts.append(f"{seconds:.0f} ({point_text(where[len(corner) + 1:])})")
    return ", ".join(parts) if parts else "n/a"


def timed_rows(label, times):
    unknown = [where for where in times if not any(where == c or where.startswith(c + "_") for c in CORNERS)]
    if unknown:
        raise TableError(f"bench folders {', '.join(sorted(unknown))} match no corner of the run-time table")
    return [label] + [run_time_cell(times, corner) for corner in CORNERS]


def run_time_rows(run):
    rows, totals = [], {"rows": 0.0, "faults": 0.0}
    order = [name for name in TIMED_BENCHES if name in run.benches]
    order += [name for name in run.benches if name not in order]
    for bench in order:
        times = bench_seconds(run, bench)
        totals["rows"] += sum(times.values())
        label = f"``{bench}``" + (" (no corner)" if "no_corners" in run.benches[bench] else "")
        rows.append(timed_rows(label, times))
    for name, fault in run.faults.items():
        bench = run.row(fault["fails"].split(":", 1)[1])["bench"]
        times = bench_seconds(run, bench, name)
        totals["faults"] += sum(times.values())
        rows.append(timed_rows(f"fault ``{name}`` (bench ``{bench}``)", times))
    return rows, totals


def totals_rows(run, totals):
    spec, faults = run.check_seconds("spec"), run.check_seconds("faults")
    return [
        ["benches of the rows, core-minutes", f"{totals['rows'] / 60:.1f}"],
        ["benches of the faults, core-minutes", f"{totals['faults'] / 60:.1f}"],
        ["all benches, core-minutes", f"{(totals['rows'] + totals['faults']) / 60:.1f}"],
        ["spec check, wall minutes", f"{spec / 60:.1f}"],
        ["faults check, wall minutes", f"{faults / 60:.1f}"],
    ]


# cases of bench logic

LOGIC_CASES = ROOT / "tests/cases/logic/cases.txt"
DASH = "\u2013"

CASE_KINDS = {
    "cold": "cold start",
    "cal": "calibration",
    "relock": "standby relock",
    "stale_up": "wake with a stale UP",
    "ramp": "temperature ramp",
    "ramp_gated": "temperature ramp, gated tracking",
    "hold_loss": "loss of lock in the hold mode",
    "registers": "registers",
    "cal_fail": "calibration that cannot succeed",
    "die": "die",
    "die_edge_high": "die, lock near the high VC limit",
    "die_edge_low": "die, lock near the low VC limit",
    "balance_fail": "die beyond the balance range",
    "standby_in_cal": "standby during calibration",
    "wake_balance": "balance search at the wake",
}

# figures that a case of each kind must print once it passes
KIND_FIGURES = {
    "cold": ("balance", "trim", "gain", "settled"),
    "cal": ("balance", "trim", "gain", "settled"),
    "relock": ("settled", "relock"),
    "stale_up": ("relock",),
    "ramp": (),
    "ramp_gated": (),
    "hold_loss": (),
    "registers": (),
    "cal_fail": ("balance", "settled"),
    "die": ("balance", "trim", "gains", "settled", "relock"),
    "die_edge_high": ("balance", "trim", "gains", "settled", "relock"),
    "die_edge_low": ("balance", "trim", "gains", "settled", "relock"),
    "balance_fail": ("balance", "trim"),
    "standby_in_cal": ("balance", "trim", "settled", "relock"),
    "wake_balance": ("balance", "settled", "relock"),
}

# a die case's second calibration (edge_) is the one it checks, so it comes first
CALIBRATIONS = ("edge_", "cold_", "standby_", "wake_", "")

OVERRIDES = (
    (r"step_(\d+)", lambda match: f"band step {int(match[1])} ps"),
    (r"window_(\d+)", lambda match: f"window {int(match[1])} ps"),
    (r"gain_(\d+)", lambda match: f"untrimmed K {int(match[1]) / 100:g}"),
    (r"steps_([pm])(\d+)",
     lambda match: f"unequal band steps ({'+' if match[1] == 'p' else '-'}{match[2]} sigma first)"),
    (r"ramp_stress", lambda match: "steep line temperature slope"),
    (r"trees_matched", lambda match: "matched trees"),
)

CASE_RESULT = re.compile(r"^case (\S+): (.*?)\s*$")


def revision_case_list(run_name):
    """(where, text) of the case list at the revision that a run's name gives, or None where it names none."""
    match = re.search(r"\brevision ([0-9a-f]{7,40})\b", run_name)
    if not match:
        return None
    where = f"{LOGIC_CASES.relative_to(ROOT)} of revision {match[1]}"
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "show", f"{match[1]}:{LOGIC_CASES.relative_to(ROOT)}"],
                                capture_output=True, text=True)
    except OSError as error:
        raise TableError(f"{where}: {error}") from None
    if result.returncode:
        raise TableError(f"{where}: git cannot show it ({result.stderr.strip()}); give the list with --cases")
    return where, result.stdout


def read_case_list(source):
    """Each case of a logic case list in order: name, kind, parameter file, overrides, die, options and miss key.
    The source is a file or the (where, text) of a list at a revision."""
    if isinstance(source, tuple):
        path, text = source
    else:
        path = Path(source)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
    cases = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < 5:
            raise TableError(f"{path}:{number}: expected a name, a kind, parameters, overrides and a die")
        name, kind, params, overrides, die = fields[:5]
        options = {}
        for field in fields[5:]:
            key, equals, value = field.partition("=")
            if not equals or not key or not value or key in options:
                raise TableError(f"{path}:{number}: cannot read option {field!r}")
            options[key] = value
        cases.append({"name": name, "kind": kind, "params": params,
                      "overrides": [] if overrides == "-" else overrides.split(","),
                      "die": None if die == "-" else die, "miss": options.pop("miss", None), "options": options})
    if not cases:
        raise TableError(f"{path} holds no case")
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise TableError(f"{path} names a case twice")
    return cases


def stem(name):
    return name[:-len(".txt")] if name.endswith(".txt") else name


def case_corner(case):
    corner = re.fullmatch(r"(?:nominal|fitted)_(tt|ss|ff)\.txt", case["params"])
    if not corner:
        raise TableError(f"parameter file {case['params']} of case {case['name']} names no corner")
    return corner[1]


def group_label(case):
    """A short label from a case's kind, parameter file, overrides, die and options."""
    if case["kind"] not in CASE_KINDS:
        raise TableError(f"case kind {case['kind']} of case {case['name']} has no label in CASE_KINDS of {GENERATOR}")
    words = [CASE_KINDS[case["kind"]], case_corner(case)]
    for override in case["overrides"]:
        for pattern, label in OVERRIDES:
            match = re.fullmatch(pattern, stem(override))
            if match:
                words.append(label(match))
                break
        else:
            raise TableError(f"override {override} of case {case['name']} has no label in OVERRIDES of {GENERATOR}")
    if case["die"]:
        words.append(f"die ``{stem(case['die']).removeprefix('die_')}``")
    for key, value in case["options"].items():
        if key == "tree_bands":
            words.append(f"tree B moved {float(value):+g} bands")
        elif key == "standby_at":
            words.append(f"standby at ``{value}``")
        else:
            raise TableError(f"option {key} of case {case['name']} has no label in {GENERATOR}")
    return ", ".join(words)


def read_results(path, text):
    """(name, result, key) of each case line of bench logic's output, in order."""
    results = []
    for line in text.splitlines():
        match = CASE_RESULT.match(line)
        if not match:
            continue
        name, said = match.groups()
        if said.startswith("did not finish"):
            continue
        stale = re.fullmatch(r"passed, but listed as miss (\S+)", said)
        if said in ("passed", "failed"):
            results.append((name, said, None))
        elif said == "failed, listed miss":
            results.append((name, "listed", None))
        elif stale:
            results.append((name, "stale", stale[1]))
        else:
            raise TableError(f"{path}: cannot read {line.strip()!r}")
    return results


def case_figures(path):
    """(name, value) of every figure of a case log in order, since a case prints some names once per check."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    figures = []
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            try:
                figures.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise TableError(f"{path}: cannot read {line.strip()!r}") from None
    return figures


class CaseLog:
    """The figures that one case of bench logic printed."""

    def __init__(self, name, path):
        self.name, self.path = name, path
        self.ordered = case_figures(path)
        self.figures = {}
        for figure, value in self.ordered:
            self.figures.setdefault(figure, []).append(value)

    def one(self, figure):
        values = self.figures.get(figure)
        if not values:
            return None
        if len(set(values)) > 1:
            raise TableError(f"{self.path}: {figure} is printed {len(values)} times with different values")
        return values[0]

    def calibrated(self, suffix):
        """(prefix, value) of the first calibration that printed a figure, such as edge_trim before trim."""
        for prefix in CALIBRATIONS:
            value = self.one(prefix + suffix)
            if value is not None:
                return prefix, value
        return None, None

    def settled(self):
        """The settled skew, which a case with a standby relock prints once more after its relock time."""
        names = [figure for figure, _ in self.ordered]
        after = names.index("relock_ns") + 1 if "relock_ns" in names else 0
        values = [value for figure, value in self.ordered[after:] if figure == "settled_skew_ps"]
        if len(set(values)) > 1:
            raise TableError(f"{self.path}: settled_skew_ps is printed {len(values)} times with different values"
                             + (" after relock_ns" if after else ""))
        return values[0] if values else None


def case_cells(case, log, passed):
    """Balance, trim, gain, settled skew and relock cells of one case; a figure that a passed case of its kind
    must print and did not stops the tables."""
    expected = KIND_FIGURES[case["kind"]]

    def cell(key, value, form):
        if value is None:
            if passed and key in expected:
                raise TableError(f"{log.path}: case {case['name']} passed but printed no {key} figure")
            return DASH
        return form(value, f"{key} of case {case['name']}")

    _, balance = log.calibrated("balance")
    _, trim = log.calibrated("trim")
    prefix, gain = log.calibrated("k_trimmed")
    gains = DASH
    if gain is not None:
        parts = [gain, log.one(prefix + "k_trimmed_dn"), log.one(prefix + "k_trimmed_mean")]
        if parts[1] is None and parts[2] is None:
            gains = fixed(4)(gain, f"k_trimmed of case {case['name']}")
        elif None in parts:
            raise TableError(f"{log.path}: case {case['name']} printed only part of its gains on UP, DN and mean")
        else:
            gains = " / ".join(fixed(4)(part, f"gain of case {case['name']}") for part in parts)
    if gains == DASH and passed and {"gain", "gains"} & set(expected):
        raise TableError(f"{log.path}: case {case['name']} passed but printed no gain figure")
    if passed and "gains" in expected and "/" not in gains:
        raise TableError(f"{log.path}: case {case['name']} printed its gain on UP alone, where UP, DN and mean are due")
    return [cell("balance", balance, integer), cell("trim", trim, integer), gains,
            cell("settled", log.settled(), fixed(1)), cell("relock", log.one("relock_ns"), fixed(2))]


class LogicCases:
    """The cases of bench logic in one run: the case list, each case's result and its log."""

    def __init__(self, run, case_list):
        folders = run.corners_run("logic")
        if len(folders) != 1:
            raise TableError(f"bench logic ran in {len(folders)} folders, where it has one")
        self.folder = run.folder / "spec" / "logic" / folders[0]
        path, text = run.log("logic", folders[0])
        self.cases = read_case_list(case_list)
        self.logs = {}
        for case in self.cases:
            log = self.folder / f"logic_{case['name']}.log"
            if not log.is_file():
                raise TableError(f"{self.folder}: no log of case {case['name']} of bench logic")
            self.logs[case["name"]] = CaseLog(case["name"], log)
        results = read_results(path, text)
        if results:
            self.source = "the output of bench logic"
            self.results = self.check_results(path, results)
        else:
            self.source = "the case list, and each result from the count of failures in the case's log"
            self.results = {case["name"]: self.logged_result(case) for case in self.cases}
        self.check_counts(run, folders[0])

    def logged_result(self, case):
        failures = self.logs[case["name"]].one("case_failures")
        failed = failures is None or failures != 0
        if case["miss"]:
            return "listed" if failed else "stale"
        return "failed" if failed else "passed"

    def check_results(self, path, results):
        listed = [case["name"] for case in self.cases]
        named = [name for name, _, _ in results]
        if named != listed:
            for index, (said, wanted) in enumerate(zip(named + [None] * len(listed), listed + [None] * len(named))):
                if said != wanted:
                    raise TableError(f"{path}: case {index + 1} of the output is {said or 'missing'}, where the case "
                                     f"list has {wanted or 'no more cases'}")
        found = {}
        for case, (name, result, key) in zip(self.cases, results):
            marked = result in ("listed", "stale")
            if marked != bool(case["miss"]) or (key is not None and key != case["miss"]):
                raise TableError(f"{path}: case {name} is {'a' if marked else 'no'} listed miss in the output, "
                                 f"but {'miss=' + case['miss'] if case['miss'] else 'no listed miss'} in the case list")
            if result in ("passed", "stale") and self.logged_result(case) != result:
                raise TableError(f"{path}: case {name} passed, but its log counts failures")
            found[name] = result
        return found

    def check_counts(self, run, folder):
        if run.printed("logic", "cases", folder) != len(self.cases):
            raise TableError(f"bench logic ran {run.printed('logic', 'cases', folder):g} cases, where the case list "
                             f"has {len(self.cases)}")
        failed = [name for name, result in self.results.items() if result in ("failed", "stale")]
        if (run.printed("logic", "failures", folder) == 0) != (not failed):
            raise TableError(f"bench logic printed failures = {run.printed('logic', 'failures', folder):g}, "
                             f"against {len(failed)} failed cases")

    def result_cell(self, case):
        result = self.results[case["name"]]
        text = {"passed": "passed", "failed": bold("failed"), "listed": f"listed miss ``{case['miss']}``",
                "stale": bold(f"passed, listed as miss ``{case['miss']}``")}[result]
        if self.logs[case["name"]].one("cal_fail_flagged") == 1:
            text += ", ``cal_fail`` set"
        return text

    def rows(self):
        rows = []
        for case in self.cases:
            passed = self.results[case["name"]] in ("passed", "stale")
            rows.append([f"``{case['name']}``", group_label(case), self.result_cell(case)] +
                        case_cells(case, self.logs[case["name"]], passed))
        return rows

    def die_rows(self):
        rows = []
        for case in self.cases:
            if not case["die"]:
                continue
            log = self.logs[case["name"]]

            def figure(name, form):
                value = log.one(name)
                if value is None:
                    raise TableError(f"{log.path}: case {case['name']} printed no {name}")
                return form(value, f"{name} of case {case['name']}")

            prefix, null = log.calibrated("balance_null")
            code = log.one(prefix + "balance") if prefix is not None else None
            balance = DASH
            if null is not None:
                code = DASH if code is None else integer(code, f"balance of case {case['name']}")
                balance = f"{fixed(2)(null, 'balance null of case ' + case['name'])}, {code}"
            rows.append([f"``{case['name']}``", case_corner(case),
                         f"{figure('die_pump_offset_ps', signed(2))} / {figure('die_sensor_offset_ps', signed(2))}",
                         f"{figure('die_monitor_high_mv', signed(1))} / {figure('die_monitor_low_mv', signed(1))}",
                         balance])
        return rows


FIGURE_HEADER = ["figure", "limit", "tt", "ss", "ff"]


def datasheet_tables(run, run_name, case_list=LOGIC_CASES):
    times, totals = run_time_rows(run)
    logic = LogicCases(run, case_list)
    source = [f"Case names, their order and their results are read from {logic.source}.", ""]
    return {
        "model": list_table(run_name, FIGURE_HEADER, figure_rows(run, MODEL)),
        "logic": source + list_table(run_name, ["case", "group", "result", "balance", "trim",
                                                "K on UP / DN / mean", "settled skew (ps)", "relock (ns)"],
                                     logic.rows()),
        "dies": list_table(run_name, ["case", "parameters", "pump / sensor offset (ps)",
                                      "monitor offset high / low (mV)", "balance null, balance"], logic.die_rows()),
        "faults": list_table(run_name, ["fault", "slip", "row", "result"], faults_rows(run)),
        "loop": list_table(run_name, FIGURE_HEADER, figure_rows(run, LOOP)),
        "supply": list_table(run_name, FIGURE_HEADER, figure_rows(run, SUPPLY)),
        "line": list_table(run_name, FIGURE_HEADER, figure_rows(run, LINE)),
        "blocks": list_table(run_name, ["bench", "row", "limit", "tt", "ss", "ff"], blocks_rows(run)),
        "pfd": list_table(run_name, ["figure", "tt", "ss", "ff"], figure_rows(run, PFD, limits=False)),
        "mismatch": list_table(run_name, FIGURE_HEADER, figure_rows(run, MISMATCH)),
        "line_seeds": list_table(run_name, FIGURE_HEADER, figure_rows(run, LINE_SEEDS)),
        "run_times": list_table(run_name, ["bench", "tt", "ss", "ff"], times),
        "run_totals": list_table(run_name, ["figure", "value"], totals_rows(run, totals)),
    }


def readme_tables(run, run_name):
    rows = [[entry["label"], limit_cell(run, entry)] + corner_cells(run, entry["cell"]) for entry in RESULTS]
    return {"results": markdown_table(run_name, ["row", "limit", "tt", "ss", "ff"], rows)}


# documents

def replace_tables(path, text, tables, marker, begin_line, end_line):
    """The text with each marked table replaced; markers that are missing, unknown or unbalanced stop it."""
    lines = text.splitlines()
    out, open_name, seen = [], None, []
    for number, line in enumerate(lines, 1):
        match = marker.match(line)
        if not match:
            if open_name is None:
                out.append(line)
            continue
        kind, name, _ = match.groups()
        if kind == "begin":
            if open_name is not None:
                raise TableError(f"{path}:{number}: table {name} begins inside table {open_name}")
            if name not in tables:
                raise TableError(f"{path}:{number}: no table named {name} is generated")
            if name in seen:
                raise TableError(f"{path}:{number}: table {name} is marked twice")
            open_name = name
            seen.append(name)
            out.extend([begin_line(name), ""] + tables[name] + [""])
        else:
            if open_name != name:
                raise TableError(f"{path}:{number}: end of table {name} without its beginning")
            out.append(end_line(name))
            open_name = None
    if open_name is not None:
        raise TableError(f"{path}: table {open_name} has no end marker")
    missing = [name for name in tables if name not in seen]
    if missing:
        raise TableError(f"{path}: no markers for table {', '.join(missing)}")
    return "\n".join(out) + "\n"


def check_run_name(run_name):
    if not run_name.strip():
        raise TableError("the run needs a name, such as 'whole .ci/run on revision abc1234, 8 cores'")
    if re.search(r"[\n\r`*|]|-->", run_name):
        raise TableError(f"the run's name {run_name!r} holds a character that the tables cannot carry")
    return run_name.strip()


def generate(report, run_name, datasheet, readme, config=ROOT / "signoff/abaskew.toml", root=ROOT,
             case_list=LOGIC_CASES):
    """Both documents' new text; nothing is written here."""
    run_name = check_run_name(run_name)
    run = Run(report, config, root)
    label = f"{GENERATOR}, {run_name}"
    documents = {}
    for path, tables, marker, begin, end in (
            (Path(datasheet), datasheet_tables(run, run_name, case_list), RST_MARKER,
             lambda name: f".. begin generated table {name} ({label})",
             lambda name: f".. end generated table {name} ({label})"),
            (Path(readme), readme_tables(run, run_name), MD_MARKER,
             lambda name: f"<!-- begin generated table {name} ({label}) -->",
             lambda name: f"<!-- end generated table {name} ({label}) -->")):
        if not path.is_file():
            raise TableError(f"{path}: no such document")
        documents[path] = replace_tables(path, path.read_text(), tables, marker, begin, end)
    return documents


def write(documents):
    for path, text in documents.items():
        temporary = path.with_name(path.name + ".new")
        temporary.write_text(text)
        os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's name, e.g. 'whole .ci/run on revision abc1234, 8 cores'")
    parser.add_argument("--report", default=str(ROOT / "build/signoff/abaskew/report.json"))
    parser.add_argument("--config", default=str(ROOT / "signoff/abaskew.toml"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.rst"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--cases", help="bench logic's case list as of the run's revision; by default the list "
                        "at the revision that the run's name gives, or the checkout's where it names none")
    args = parser.parse_args(argv)
    try:
        case_list = Path(args.cases) if args.cases else revision_case_list(args.run) or LOGIC_CASES
        documents = generate(args.report, args.run, args.datasheet, args.readme, args.config, case_list=case_list)
    except TableError as error:
        print(f"tables: {error}; nothing written", file=sys.stderr)
        return 1
    write(documents)
    for path in documents:
        print(f"tables: rewrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
