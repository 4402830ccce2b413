#!/usr/bin/env python3
"""Bench logic: the Icarus reset test, then every case of the logic testbench closed around the model."""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_run  # noqa: E402

CASES = model_run.ROOT / "tests/cases/logic/cases.txt"
PARAMS = model_run.ROOT / "tests/cases/model"

# balance step per code of the pump at every corner, in place of the fitted one
BALANCE_STEP = 0.0225

# a listed miss is marked by a last field miss=KEY, the key in lower-case words joined by _ or -
MISS = re.compile(r"miss=([a-z0-9]+(?:[-_][a-z0-9]+)*)")


def read_cases(path):
    """(name, testbench case, parameter file, [override files], die file or None, {plusarg: value}, miss key or
    None) for each line of a case list."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} does not exist")
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < 5:
            raise measure.MeasureError(f"{path}:{number}: expected a name, a case, parameters, overrides and a die")
        name, case, params, overrides, die = fields[:5]
        miss = None
        if any(field.startswith("miss") for field in fields[5:]):
            match = MISS.fullmatch(fields[-1])
            if not match or any(field.startswith("miss") for field in fields[5:-1]):
                raise measure.MeasureError(f"{path}:{number}: expected a listed miss as the last field miss=KEY, "
                                           f"the key in lower-case words joined by _ or -")
            miss = match.group(1)
            fields = fields[:-1]
        options = {}
        for option in fields[5:]:
            key, equals, value = option.partition("=")
            if not equals or not key or not value or key in options:
                raise measure.MeasureError(f"{path}:{number}: expected options as name=value, each once: {option}")
            options[key] = value
        params = PARAMS / params
        if not params.is_file():
            raise measure.MeasureError(f"{path}:{number}: no parameter file {params}")
        files = [] if overrides == "-" else [path.parent / file for file in overrides.split(",")]
        missing = [str(file) for file in files if not file.is_file()]
        if missing:
            raise measure.MeasureError(f"{path}:{number}: no override file {missing[0]}")
        die = None if die == "-" else path.parent / die
        if die is not None and not die.is_file():
            raise measure.MeasureError(f"{path}:{number}: no die file {die}")
        cases.append((name, case, params, files, die, options, miss))
    if not cases:
        raise measure.MeasureError(f"{path} holds no case")
    if len({case[0] for case in cases}) != len(cases):
        raise measure.MeasureError(f"{path} names a case twice")
    return cases


def case_failures(binary, folder, name, case, params, overrides, die=None, options=None):
    """Failures of one case; a case that stops, or prints no count, counts as one failure."""
    plusargs = {"params": params, "case": case, "pump_balance": BALANCE_STEP} | (options or {})
    if overrides:
        plusargs["overrides"] = ",".join(str(file) for file in overrides)
    if die is not None:
        plusargs["die"] = die
    try:
        figures = model_run.run_case(binary, folder, f"logic_{name}", plusargs)
        counted = model_run.need(figures, ["case_failures"], name)["case_failures"]
    except measure.MeasureError as error:
        print(f"case {name}: did not finish: {error}")
        return 1, {}
    return int(counted), figures


def tally(results):
    """(failures, listed misses, report lines) from (name, failures, miss key or None) of each case. A listed
    miss that fails is reported and not counted, and one that passes counts as a failure, so the list cannot
    go stale."""
    failures, listed, lines = 0, 0, []
    for name, count, miss in results:
        if miss is None:
            failures += count
            lines.append(f"case {name}: {'failed' if count else 'passed'}")
        elif count:
            listed += 1
            lines.append(f"case {name}: failed, listed miss")
        else:
            failures += 1
            lines.append(f"case {name}: passed, but listed as miss {miss}")
    return failures, listed, lines


def main():
    began = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)

    reset = model_run.compile_bench(folder, "tb/reset_tb.sv", "reset", top="reset_tb", with_model=False)
    figures = model_run.need(model_run.run_case(reset, folder, "reset", {}), ["reset_unknowns"], "reset")

    binary = model_run.compile_bench(folder, "tb/logic_tb.sv", "logic", top="logic_tb")
    cases = read_cases(CASES)
    flagged, results = None, []
    for name, case, params, overrides, die, options, miss in cases:
        count, case_figures = case_failures(binary, folder, name, case, params, overrides, die, options)
        results.append((name, count, miss))
        if case == "cal_fail":
            flagged = case_figures.get("cal_fail_flagged", 0)
        print(tally([(name, count, miss)])[2][0])
    if flagged is None:
        raise measure.MeasureError(f"{CASES} holds no calibration case that cannot succeed")

    failures, listed, _ = tally(results)
    figures |= {"failures": failures, "listed_misses": listed, "cases": len(cases), "cal_fail_flagged": int(flagged)}
    failed = [name for name, count, miss in results if bool(count) != (miss is not None)]
    if failed:
        print("failed cases: " + " ".join(failed))
    figures["run_time_s"] = time.monotonic() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
