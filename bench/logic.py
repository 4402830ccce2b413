#!/usr/bin/env python3
"""Bench logic: the Icarus reset test and the self-checking logic testbench closed around the model."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_run  # noqa: E402


def main():
    began = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)

    reset = model_run.compile_bench(folder, "tb/reset_tb.sv", "reset", top="reset_tb", with_model=False)
    figures = model_run.need(model_run.run_case(reset, folder, "reset", {}), ["reset_unknowns"], "reset")

    bench = model_run.compile_bench(folder, "tb/logic_tb.sv", "logic", top="logic_tb")
    cases = model_run.run_case(bench, folder, "logic", {"cases": model_run.ROOT / "tests/cases/logic"})
    figures |= model_run.need(cases, ["failures", "cases", "cal_fail_flagged"], "logic")

    figures["run_time_s"] = time.monotonic() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
