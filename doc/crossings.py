#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges, as doc/crossings.rst."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from margins import ROOT, MarginError, load_config  # noqa: E402

CROSSINGS = {
    "ss_cold": ("ss", {"temp": 0}, "slow and cold"),
    "ff_hot_low_supply": ("ff", {"temp": 100, "vdd": 0.665}, "fast and hot at low supply"),
    "ss_low_passives": ("ss", {"res_scale": 0.85, "cap_scale": 0.85}, "slow with low passives"),
    "ff_high_passives": ("ff", {"res_scale": 1.15, "cap_scale": 1.15}, "fast with high passives"),
}

BLOCKS = [
    ("input buffer", "buffer"),
    ("tile tree", "tree"),
    ("divider", "divider"),
    ("VC monitor", "monitor"),
    ("charge pump", "pump"),
    ("charge pump", "pumpcal"),
    ("replica bias", "bias"),
    ("delay line", "tune"),
    ("skew sensor", "pfd"),
    ("skew sensor", "sensor"),
    ("delay line", "line"),
]
LATER = ("sensor", "line")

FIGURES = {
    "buffer": ["delay_a_rise_ps", "delay_a_fall_ps", "out_a_fall_edge_ps", "buffer_power_uw"],
    "tree": ["tree_a_rise_ps", "tree_a_fall_ps", "b_minus_a_rise_ps", "b_minus_a_fall_ps", "supply_b_fall_ps",
             "leaf_b_fall_edge_ps"],
    "divider": ["out_period_ns", "out_duty_pct", "divider_power_uw"],
    "monitor": ["decision_errors", "kick_rise_mv", "kick_fall_mv", "clk_to_high_fall_ps", "monitor_power_uw"],
    "pump": ["vca_gain_mv_ps", "gain_high_dev_pct", "trim0_ratio", "trim15_ratio", "cm_settled_mv", "power_uw"],
    "pumpcal": ["cal_ratio"],
    "bias": ["vmid", "vc_hi_mv", "vc_lo_mv", "iref_pump_ua", "vmid_settle_ns"],
    "tune": ["slope_ps_per_v", "range_b4_ps", "step_b3_b4_ps", "step_b4_b5_ps", "supply_35mv_ps"],
    "pfd": ["gain", "offset_ps", "min_p0_ps", "power_uw", "clear_wrong_sign", "clear_released_ok"],
}

PROCESS_MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.M)
ROW_LINE = re.compile(r"^row (\w+), ([\w ]+): (.*)$", re.M)


def bench_list(config):
    _, _, configured = load_config(config)
    return [bench for _, bench in BLOCKS if bench not in LATER or bench in configured]


def arguments(name):
    corner, settings, _ = CROSSINGS[name]
    return ["--corner", corner] + [word for key, value in settings.items() for word in ("--at", f"{key}={value}")]


def conditions(name, corners):
    """Process, supply, temperature and passive scales of a crossing, from its corner and what it changes."""
    corner, settings, _ = CROSSINGS[name]
    base = corners[corner]
    found = {"process": base["process"], "vdd": base["vdd"], "temp": base["temp"]} | dict(base.get("params", {}))
    return found | settings


def heading(name, corners):
    found = conditions(name, corners)
    passives = f"R x{found['res_scale']:g}, C x{found['cap_scale']:g}"
    return f"{found['process']}, {found['temp']:g} C, {found['vdd']:g} V, {passives}"


def deck_figures(bench):
    """Names that a bench's deck measures, to hold the figure lists to the decks."""
    text = (ROOT / "bench" / f"{bench}.sp").read_text()
    names = set(re.findall(r"^\.meas(?:ure)?\s+\w+\s+(\w+)", text, re.I | re.M))
    names |= set(re.findall(r"^\s*echo\s+(\w+)\s*=", text, re.I | re.M))

    # names printed inside a control loop carry the loop's case in {$case}
    cases = [word for line in re.findall(r"^\s*foreach\s+case\s+(.+)$", text, re.M) for word in line.split()]
    for pattern in re.findall(r"^\s*echo\s+(\w*\{\$case\}\w*)\s*=", text, re.M):
        names |= {pattern.replace("{$case}", case) for case in cases}
    return names


def read_record(folder):
    path = folder / "run.txt"
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    record = {}
    for line in path.read_text().splitlines():
        key, equals, value = line.partition("=")
        if line.strip() and not equals:
            raise MarginError(f"{path}: unreadable line {line!r}")
        if equals:
            record[key.strip()] = value.strip()
    return record


def read_status(path):
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        try:
            found[key.strip()] = int(value)
        except ValueError:
            raise MarginError(f"{path}: unreadable line {line!r}") from None
    if set(found) != {"status", "seconds"}:
        raise MarginError(f"{path} lacks its status or its time")
    return found["status"], found["seconds"]


def check_deck(folder, expected, keys):
    decks = list(folder.glob("run.sp")) + list(folder.glob("header.spice"))
    if not decks:
        raise MarginError(f"{folder}: no run.sp or header.spice to show the conditions")
    text = decks[0].read_text()
    model = PROCESS_MODELS[expected["process"]]
    if model not in text:
        raise MarginError(f"{decks[0]} does not include {model}")
    for key, pattern in (("temp", r"^\.temp\s+(\S+)"), ("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"),
                         ("res_scale", r"^\.param\s+res_scale\s*=\s*(\S+)"),
                         ("cap_scale", r"^\.param\s+cap_scale\s*=\s*(\S+)")):
        values = {float(value) for value in re.findall(pattern, text, re.M | re.I)}
        if key in keys and values != {float(expected[key])}:
            raise MarginError(f"{decks[0]} sets {key} to {sorted(values) or 'nothing'}, not {expected[key]}")


class Outcome:
    """What one signoff sim run of a bench at a crossing printed and measured."""

    def __init__(self, runs, bench, crossing, expected):
        stem = f"{bench}.{crossing}"
        self.status, self.seconds = read_status(runs / f"{stem}.status")
        log = runs / f"{stem}.log"
        if not log.is_file():
            raise MarginError(f"{log} is missing")
        text = log.read_text()
        self.rows = ROW_LINE.findall(text)
        summaries = re.findall(rf"^{re.escape(bench)} \S+(?: [\w.]+=\S+)*: (.*)$", text, re.M)
        faults = [line for line in summaries if not re.match(rf"\w+=(?:{NUMBER}|none)(?:,|$| and)", line)]
        self.printed, self.fault = {}, ""
        if faults:
            self.fault = faults[0]
        elif summaries:
            for line in summaries:
                for name, value in re.findall(rf"(\w+)=({NUMBER}|none)(?:\.\.\S+)?", line):
                    self.printed.setdefault(name, []).append(value)
        else:
            lines = [line for line in text.splitlines() if line.strip()]
            self.fault = lines[-1] if lines else "signoff printed nothing"
        if self.status == 0 and self.fault:
            raise MarginError(f"{log}: exit status 0 but the run failed: {self.fault}")
        if self.status not in (0, 1) and not self.fault:
            self.fault = f"signoff sim exited with {self.status}"
        if self.status == 1 and not self.fault and not any(status.startswith("missed") for _, status, _ in self.rows):
            raise MarginError(f"{log}: exit status 1 with figures printed and no row missed")
        self.figures = {}
        if not self.fault:
            self.read_figures(runs / stem / "spec" / bench, crossing, expected)

    def read_figures(self, folder, crossing, expected):
        points = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not points:
            raise MarginError(f"{folder}: no run folder")
        found = {}
        for point in points:
            keys = set(expected) if len(points) == 1 else set(CROSSINGS[crossing][1])
            check_deck(point, expected, keys)
            logs = [point / name for name in ("run.log", "command.log") if (point / name).is_file()]
            if not logs:
                raise MarginError(f"{point}: no run.log or command.log")
            for name, value in LOG_FIGURE.findall(logs[0].read_text()):
                found.setdefault(name.lower(), []).append(float(value))
        for name, values in self.printed.items():
            for value in values:
                close = [number for number in found.get(name, []) if abs(number - float(value)) <= 1e-4 * abs(number)]
                if value != "none" and not close:
                    raise MarginError(f"{folder}: {name} reads {found.get(name)}, signoff printed {value}")
        self.figures = found


def value_cell(values):
    if not values:
        return "no value"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def render(runs, benches, corners, record):
    names = list(CROSSINGS)
    outcomes = {(bench, name): Outcome(runs, bench, name, conditions(name, corners)) for bench in benches for name in names}
    out = [f".. generated by ``{record['command']}`` (doc/crossings.py); do not edit", "",
           "Block benches at the crossings", "=" * 30, ""]
    out += [
        "Each block's shortest bench was run once on the schematic at four crossings of the specification's "
        "ranges that the corners do not reach: slow and cold, fast and hot at the low supply, and each process "
        "corner with the passive spread of the other. The figures are from "
        f"``{record['command']}`` on revision {record['revision']}, taken {record['date']}, with every bench run "
        "by ``signoff sim`` as the table's headings give.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - condition",
        "     - " + "\n     - ".join(f"``{name}``" for name in names),
        "   * - process, temperature, supply, passives",
        "     - " + "\n     - ".join(heading(name, corners) for name in names),
        "   * - ``signoff sim`` options",
        "     - " + "\n     - ".join("``" + " ".join(arguments(name)) + "``" for name in names),
        "",
    ]
    if missing := [bench for _, bench in BLOCKS if bench not in LATER and bench not in benches]:
        absent = [f"``{bench}``" for bench in missing]
        listed = absent[0] if len(absent) == 1 else ", ".join(absent[:-1]) + " and " + absent[-1]
        out += [f"Bench{'es' * (len(absent) > 1)} {listed} {'were' if len(absent) > 1 else 'was'} not part of this run.", ""]
    if "tune" in benches:
        out += ["Bench ``tune`` takes vmid from replica biases of its own at the crossing's supply and temperature, "
                "and steps VC about it.", ""]
    out += [".. list-table::", "   :header-rows: 1", "",
            "   * - block (bench)", "     - figure"] + [f"     - ``{name}``" for name in names]
    failures, misses = [], []
    for block, bench in [pair for pair in BLOCKS if pair[1] in benches]:
        chosen = FIGURES.get(bench) or sorted({figure for name in names for figure in outcomes[(bench, name)].printed})
        lines = [[f"``{figure}``"] + [("failed" if outcomes[(bench, name)].fault
                                       else value_cell(outcomes[(bench, name)].figures.get(figure)))
                                      for name in names] for figure in chosen]
        rows = sorted({row for name in names for row, _, _ in outcomes[(bench, name)].rows})
        for row in rows:
            cells = []
            for name in names:
                outcome = outcomes[(bench, name)]
                status = {found: words for found, words, _ in outcome.rows}.get(row)
                cells.append("failed" if outcome.fault else status.replace(" on the schematic", "") if status else "not judged")
                if status and status.startswith("missed"):
                    detail = {found: text for found, _, text in outcome.rows}[row]
                    misses.append(f"``{row}`` at ``{name}``: {detail}")
            lines.append([f"row ``{row}``"] + cells)
        lines.append(["run time (s)"] + [str(outcomes[(bench, name)].seconds) for name in names])
        for name in names:
            outcome = outcomes[(bench, name)]
            if outcome.fault:
                failures.append(f"``{bench}`` at ``{name}`` (exit status {outcome.status}): {outcome.fault}")
            for figure in chosen:
                if not outcome.fault and not outcome.figures.get(figure):
                    failures.append(f"``{bench}`` at ``{name}``: no value for ``{figure}``")
        for index, cells in enumerate(lines):
            out.append(f"   * - {block} (``{bench}``)" if index == 0 else "   * -")
            out += [f"     - {cell}" for cell in cells]
    out.append("")
    out += ["Rows missed", "-" * 11, ""] + ([f"- {line}" for line in misses] or ["No row of these benches is missed."]) + [""]
    out += ["Failed runs", "-" * 11, ""] + ([f"- {line}" for line in failures] or ["Every bench ran at every crossing."]) + [""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("names")
    listing = commands.add_parser("benches")
    listing.add_argument("config")
    options = commands.add_parser("args")
    options.add_argument("crossing", choices=list(CROSSINGS))
    table = commands.add_parser("table")
    table.add_argument("runs")
    table.add_argument("benches", nargs="+")
    table.add_argument("--config", default=str(ROOT / "signoff" / "abaskew.toml"))
    table.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        if args.action == "names":
            print(" ".join(CROSSINGS))
        elif args.action == "benches":
            print(" ".join(bench_list(args.config)))
        elif args.action == "args":
            print(" ".join(arguments(args.crossing)))
        else:
            _, corners, _ = load_config(args.config)
            runs = Path(args.runs)
            text = render(runs, args.benches, corners, read_record(runs))
            if args.out:
                Path(args.out).write_text(text)
            else:
                sys.stdout.write(text)
    except MarginError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
