#!/usr/bin/env python3
"""Margins of the specification rows with the wire loads at 1x and at 2x, as doc/wires2x.rst."""

import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE_INCLUDE = re.compile(r'^\.include\s+"?\S*wire_scale_(\w+)\.sp"?\s*$', re.I | re.M)
NO_BENCH = re.compile(r"there is no \[\[bench\]\] named (\w+)")


class MarginError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"{path}: {error}") from None


def load_config(config, root=ROOT):
    """Rows, corners and benches of a configuration, with those of its includes first."""
    rows, corners, benches = {}, {}, []

    def load(path):
        data = read_toml(path)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(root / name)
        corners.update({corner["name"]: corner for corner in data.get("corner", [])})
        benches.extend(bench["name"] for bench in data.get("bench", []))
        for entry in data.get("spec", []):
            if entry["name"] in rows:
                raise MarginError(f"row {entry['name']} is written twice")
            rows[entry["name"]] = dict(entry)

    load(Path(config))
    if not corners:
        raise MarginError(f"{config} and its includes give no corner")
    for row in rows.values():
        row["corners"] = row.get("corners", list(corners))
        row["bench"] = row["figure"].split(".", 1)[0]
    return rows, corners, benches


def margin(value, low=None, high=None):
    """Distance to the nearer limit, negative for a miss, with that limit and the distance in percent of it."""
    if not math.isfinite(value):
        raise MarginError(f"value {value} is not a number")
    distances = []
    if low is not None:
        distances.append((value - low, low))
    if high is not None:
        distances.append((high - value, high))
    if not distances:
        return None
    distance, limit = min(distances, key=lambda pair: pair[0])
    percent = None if limit == 0 else 100 * distance / abs(limit)
    return distance, limit, percent


def worst(values, row):
    """The value with the least margin, and that margin; the largest value of a row with no limit."""
    pairs = [(value, margin(value, row.get("min"), row.get("max"))) for value in values]
    if pairs[0][1] is None:
        return max(pairs, key=lambda pair: pair[0])
    return min(pairs, key=lambda pair: pair[1][0])


def has_limit(row):
    return row.get("min") is not None or row.get("max") is not None


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "no limit"


def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.4g}"


class Run:
    """One signoff run folder: its figures, its report where there is one, and the record that make wrote."""

    def __init__(self, given, wires):
        path = Path(given)
        self.folder = path.parent if path.name == "report.json" else path
        if not self.folder.is_dir():
            raise MarginError(f"{given}: no run folder")
        self.record = self.read_record()
        self.benches = self.record.get("benches", "all").split()
        self.whole = self.benches == ["all"]
        self.report = self.read_report()
        self.values = self.read_values()
        self.check_scale(wires)

    def read_record(self):
        path = self.folder / "run.txt"
        if not path.is_file():
            return {}
        record = {}
        for line in path.read_text().splitlines():
            if not line.strip():
                continue
            key, equals, value = line.partition("=")
            if not equals:
                raise MarginError(f"{path}: unreadable line {line!r}")
            record[key.strip()] = value.strip()
        return record

    def read_report(self):
        path = self.folder / "report.json"
        if not path.is_file():
            if self.whole:
                raise MarginError(f"{path} is missing")
            return None
        try:
            report = json.loads(path.read_text())
            items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
            report["notes"] = [str(note) for note in report["checks"]["spec"].get("notes", [])]
            skipped = "spec" in report.get("not_run", [])
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise MarginError(f"{path} is unreadable: {error!r}") from None
        if skipped:
            raise MarginError(f"{path}: the spec check was not run")
        report["items"] = items
        return report

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise MarginError(f"{path} is missing")
        values = {}
        with open(path, newline="") as stream:
            table = csv.DictReader(stream)
            if table.fieldnames is None or not {"row", "where", "value", "unit"} <= set(table.fieldnames):
                raise MarginError(f"{path}: no header of row, where, value, unit")
            for line, entry in enumerate(table, 2):
                try:
                    value = float(entry["value"])
                    corner = entry["where"].split()[0]
                except (TypeError, ValueError, IndexError, AttributeError):
                    raise MarginError(f"{path}:{line}: unreadable entry {entry}") from None
                if not math.isfinite(value):
                    raise MarginError(f"{path}:{line}: value {entry['value']} is not a number")
                values.setdefault(entry["row"], {}).setdefault(corner, []).append((value, entry["unit"]))
        return values

    def check_scale(self, wires):
        decks = sorted(self.folder.glob("spec/*/*/run.sp")) + sorted(self.folder.glob("spec/*/*/header.spice"))
        scales = {match for deck in decks for match in SCALE_INCLUDE.findall(deck.read_text())}
        if self.report is not None:
            scales |= {match for name in self.report.get("inputs", {}) for match in SCALE_INCLUDE.findall(f'.include "{name}"')}
        if scales != {wires}:
            raise MarginError(f"{self.folder}: the wire scale of its decks is {sorted(scales) or 'not found'}, not {wires}")

    def date(self):
        if "date" in self.record:
            return self.record["date"]
        source = self.folder / ("report.json" if self.report is not None else "spec/values.csv")
        moment = datetime.datetime.fromtimestamp(source.stat().st_mtime, datetime.timezone.utc)
        return moment.strftime("%Y-%m-%d %H:%M UTC")

    def describe(self):
        command = self.record.get("command")
        revision = self.record.get("revision")
        words = f"``{command}``" if command else f"a run whose command was not recorded (``{self.folder}``)"
        words += f" on revision {revision}" if revision else ", revision not recorded"
        return words + f", taken {self.date()}"

    def entry(self, name, row, corner):
        """The worst (value, margin) at the corner, or a word and a reason where the run has no figure."""
        found = self.values.get(name, {}).get(corner)
        if found:
            for _, unit in found:
                if unit != row.get("unit", ""):
                    raise MarginError(f"{self.folder}: row {name} is in {unit!r}, the limits say {row.get('unit', '')!r}")
            return worst([value for value, _ in found], row)
        item = self.report["items"].get(name) if self.report is not None else None
        if item is None and self.report is not None and row.get("stretch"):
            notes = [note for note in self.report["notes"] if note.startswith(f"stretch row {name}, not measured: ")]
            if notes:
                item = {"status": "not measured", "text": notes[0].split(": ", 1)[1]}
        if item is None or item.get("status") == "pass":
            raise MarginError(f"{self.folder}: row {name} has no figure at {corner}")
        if NO_BENCH.search(item.get("text", "")):
            return "not run", item["text"]
        return "no value", item.get("text", "") or f"status {item.get('status')}"


def compare(base, doubled, rows, corners):
    chosen = [name for name, row in rows.items() if doubled.whole or row["bench"] in doubled.benches]
    if not chosen:
        raise MarginError(f"no row uses the benches {' '.join(doubled.benches)}")
    if not base.whole:
        if missing := sorted({rows[name]["bench"] for name in chosen} - set(base.benches)):
            raise MarginError(f"the 1x run in {base.folder} has no bench {' '.join(missing)}; remove it or give another")
    if base.report is not None and doubled.report is not None:
        inputs = [base.report.get("inputs", {}), doubled.report.get("inputs", {})]
        changed = sorted(name for name in set(inputs[0]) & set(inputs[1])
                         if "wire_scale_" not in name and inputs[0][name] != inputs[1][name])
        if changed:
            raise MarginError(f"the runs differ in {', '.join(changed)} besides the wire scale")
    netlists = [{path.name: path.read_bytes() for path in run.folder.glob("netlists/*.spice")} for run in (base, doubled)]
    if changed := sorted(name for name in set(netlists[0]) & set(netlists[1]) if netlists[0][name] != netlists[1][name]):
        raise MarginError(f"the runs simulated different netlists of {', '.join(changed)}")
    lines = []
    for name in chosen:
        row = rows[name]
        for corner in [corner for corner in corners if corner in row["corners"]]:
            lines.append((name, corner, base.entry(name, row, corner), doubled.entry(name, row, corner)))
    return lines


def figure_cells(entry, unit):
    if isinstance(entry[0], str):
        return [entry[0], ""]
    value, found = entry
    if found is None:
        return [number(value), "no limit"]
    distance, _, percent = found
    text = f"{signed(distance)} {unit}".rstrip() + (f", {signed(percent)} %" if percent is not None else "")
    bold = "**" if distance < 0 else ""
    return [f"{bold}{number(value)}{bold}", f"{bold}{text}{bold}"]


def missed(entry):
    return entry[0] == "no value" or not isinstance(entry[0], str) and entry[1] is not None and entry[1][0] < 0


def render(lines, rows, base, doubled, command):
    used = {rows[name]["bench"] for name, *_ in lines}
    out = [f".. generated by ``{command}`` (doc/margins.py); do not edit", "", "Margins with doubled wire loads", "=" * 31, ""]
    out += [
        "The 2x run sets ``wires = 2x``, which includes ``spice/wire_scale_2x.sp`` and so doubles every wire "
        "load of ``spice/wire_loads.sp`` on the lines, the trees, the leaves and each local net, with the "
        "corner's ``cap_scale`` still applied. The transistor and block bench figures are from the schematic."
        + " Bench ``model`` gives the real-number model fitted to the schematic at the same wire scale." * ("model" in used)
        + " Bench ``logic`` runs the RTL on the model's own parameter cases, so the wire loads do not reach it." * ("logic" in used),
        "",
        f"The 1x figures are from {base.describe()}. The 2x figures are from {doubled.describe()}.",
        "",
    ]
    if not doubled.whole:
        names = [f"``{name}``" for name in doubled.benches]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        out += [f"Only bench{'es' * (len(names) > 1)} {listed} {'were' if len(names) > 1 else 'was'} run with "
                f"doubled loads, so the table holds the rows of {'those benches' if len(names) > 1 else 'that bench'} alone.", ""]
    out += [
        "The margin is the distance to the nearer limit in the row's unit, and in percent of that limit where "
        "the limit is not zero. A negative margin is a miss and is set in bold. A two-sided row gives its "
        "margin to the nearer limit, and where a corner has more than one value the worst is given.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["row", "corner", "limit", "1x", "margin at 1x", "2x", "margin at 2x"]
    notes = {}
    for index, cells in enumerate([header] + [
            [f"``{name}``", corner, limit_text(rows[name]) + f" {rows[name].get('unit', '')}" * has_limit(rows[name])]
            + figure_cells(first, rows[name].get("unit", "")) + figure_cells(second, rows[name].get("unit", ""))
            for name, corner, first, second in lines]):
        out += [f"   * - {cells[0]}"] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    for name, corner, first, second in lines:
        for wires, entry in (("1x", first), ("2x", second)):
            if isinstance(entry[0], str):
                notes.setdefault((name, *entry), []).append(f"{corner} {wires}")
    out.append("")
    misses = [f"``{name}`` at {corner}" + " (stretch)" * bool(rows[name].get("stretch"))
              for name, corner, _, second in lines if missed(second)]
    out += ["Rows missed with doubled wire loads", "-" * 35, ""]
    out += [f"- {line}" for line in misses] if misses else ["No row misses its limit at 2x."]
    out.append("")
    if notes:
        out += ["Rows without a figure", "-" * 21, ""]
        out += [f"- ``{name}`` ({', '.join(where)}): {word}, {reason}" for (name, word, reason), where in notes.items()] + [""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=str(ROOT / "signoff" / "abaskew.toml"))
    parser.add_argument("--base", required=True, help="1x run folder or its report.json")
    parser.add_argument("--doubled", required=True, help="2x run folder or its report.json")
    parser.add_argument("--command", default="make wires2x")
    parser.add_argument("--out", help="file to write, in place of standard output")
    args = parser.parse_args(argv)
    try:
        rows, corners, _ = load_config(args.config)
        base, doubled = Run(args.base, "1x"), Run(args.doubled, "2x")
        text = render(compare(base, doubled, rows, corners), rows, base, doubled, args.command)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
