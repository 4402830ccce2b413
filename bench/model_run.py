"""Compiles and runs the real-number model and the logic in Icarus, and reads what they print."""

import re
import subprocess
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"^\s*(FATAL|ERROR|Error|error)\b|syntax error|Unable to|I give up")


def sources(bench, with_model=True):
    """The logic, the model and one testbench, in a fixed order."""
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    # the parameter package goes ahead of the blocks that import it
    model = sorted((ROOT / "model").glob("*.sv"), key=lambda path: (path.name != "abaskew_params.sv", path.name)) \
        if with_model else []
    if not logic or (with_model and not model):
        raise MeasureError("rtl/ or model/ holds no source")
    if not (ROOT / bench).is_file():
        raise MeasureError(f"{bench} does not exist")
    return logic + model + [ROOT / bench]


def compile_bench(folder, bench, name, top=None, with_model=True):
    """Compiles the logic, the model and the testbench into folder/name.vvp with iverilog."""
    folder = Path(folder)
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-I", str(ROOT / "tb"), "-I", str(ROOT / "model")]
    if top:
        command += ["-s", top]
    log = folder / f"{name}.compile.log"
    with open(log, "w") as stream:
        done = subprocess.run(command + [str(path) for path in sources(bench, with_model)], stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not binary.is_file():
        raise MeasureError(f"iverilog failed on {bench} ({done.returncode}); see {log}")
    return binary


def parse_figures(text):
    """{name: number} from lines of the form 'name = number'; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"not a number in {line.strip()!r}") from None
    return figures


def run_case(binary, folder, name, plusargs):
    """Runs one case with vvp and returns its figures; any error line or a non-zero exit fails."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    command = ["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in plusargs.items()]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise MeasureError(f"model case {name} failed ({done.returncode}): {bad[:2]}; see {log}")
    figures = parse_figures(text)
    if not figures:
        raise MeasureError(f"model case {name} printed no figure; see {log}")
    return figures


def read_edges(path):
    """[(time in s, skew in s)] from a file of 'time_ps skew_ps' lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    edges = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected time and skew, got {line!r}")
        try:
            time, skew = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if edges and time <= edges[-1][0] * 1e12:
            raise MeasureError(f"{path}:{number}: time does not increase")
        edges.append((time * 1e-12, skew * 1e-12))
    if not edges:
        raise MeasureError(f"{path} holds no edges")
    return edges


def need(figures, names, case):
    """The named figures of one case, failing on any that was not printed."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"model case {case} did not print {', '.join(missing)}")
    return {name: figures[name] for name in names}
