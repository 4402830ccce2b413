#!/usr/bin/env python3
"""Runs every case of the logic bench on one compiled simulation and prints the bench's figures."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)", re.MULTILINE)


class CaseError(Exception):
    pass


def read_cases(path):
    """(name, bench case, [override files]) for each line of a case list."""
    cases = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise CaseError(f"{path} line {number}: expected a name, a case and overrides")
        name, bench, overrides = fields
        cases.append((name, bench, [] if overrides == "-" else overrides.split(",")))
    if not cases:
        raise CaseError(f"{path} holds no case")
    return cases


def judge(log, status):
    """The failure count of one case from its log. A missing count or a bad exit is one failure."""
    figures = dict(FIGURE.findall(log))
    if status != 0 or "case_failures" not in figures:
        return max(1, int(float(figures.get("case_failures", 1))))
    return int(float(figures["case_failures"]))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("simulation", help="compiled logic bench for vvp")
    parser.add_argument("cases", help="case list")
    parser.add_argument("params", help="base parameter file of the model")
    parser.add_argument("--logs", default="build/tb", help="folder for the case logs")
    parser.add_argument("--vvp", default="vvp")
    arguments = parser.parse_args()

    folder = Path(arguments.cases).parent
    logs = Path(arguments.logs)
    logs.mkdir(parents=True, exist_ok=True)
    failed = []
    flagged = 0
    total_failures = 0
    cases = read_cases(arguments.cases)
    for name, bench, overrides in cases:
        command = [arguments.vvp, "-n", arguments.simulation, f"+params={arguments.params}", f"+case={bench}"]
        if overrides:
            command.append("+overrides=" + ",".join(str(folder / file) for file in overrides))
        before = cpu_seconds()
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=600)
            log, status = result.stdout + result.stderr, result.returncode
        except (OSError, subprocess.TimeoutExpired) as error:
            log, status = f"case could not run: {error}\n", 1
        spent = cpu_seconds() - before
        (logs / f"logic_{name}.log").write_text(log)
        failures = judge(log, status)
        total_failures += failures
        if failures:
            failed.append(name)
        if bench == "cal_fail":
            flagged = int(float(dict(FIGURE.findall(log)).get("cal_fail_flagged", 0)))
        print(f"case {name}: {'failed' if failures else 'passed'}, {spent:.1f} s of CPU")
        for line in log.splitlines():
            if line.startswith("check failed") or line.startswith("assertion "):
                print(f"  {line}")

    print(f"failures = {total_failures}")
    print(f"cases = {len(cases)}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if failed:
        print("failed cases: " + " ".join(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
