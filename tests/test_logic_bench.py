import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
import measure  # noqa: E402


def test_reads_a_listed_miss(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("plain cold nominal_tt.txt - -\n"
                    "mirror cold nominal_tt.txt - - tree_bands=4.0 miss=cal_unequal_steps-2\n"
                    "bare cold nominal_tt.txt - - miss=stale\n")
    cases = logic.read_cases(path)
    assert [(case[0], case[5], case[6]) for case in cases] == [
        ("plain", {}, None),
        ("mirror", {"tree_bands": "4.0"}, "cal_unequal_steps-2"),
        ("bare", {}, "stale")]


@pytest.mark.parametrize("fields", [
    "miss=",
    "miss",
    "miss:key",
    "miss=Key",
    "miss=two.words",
    "miss=key__two",
    "miss=-key",
    "miss=key-",
    "miss=key--two",
    "miss=key tree_bands=4.0",
    "miss=one miss=two",
    "tree_bands=4.0 missed=key",
])
def test_refuses_a_garbled_miss(tmp_path, fields):
    path = tmp_path / "cases.txt"
    path.write_text(f"plain cold nominal_tt.txt - -\nmirror cold nominal_tt.txt - - {fields}\n")
    with pytest.raises(measure.MeasureError):
        logic.read_cases(path)


def test_counts_listed_misses_apart_from_failures():
    failures, listed, lines = logic.tally([
        ("clean", 0, None),
        ("broken", 2, None),
        ("known", 3, "cal-unequal-steps"),
        ("other", 1, "second-key"),
    ])
    assert (failures, listed) == (2, 2)
    assert lines == ["case clean: passed", "case broken: failed", "case known: failed, listed miss",
                     "case other: failed, listed miss"]


def test_a_listed_miss_that_passes_fails_the_bench():
    failures, listed, lines = logic.tally([("fixed", 0, "cal-unequal-steps"), ("clean", 0, None)])
    assert (failures, listed) == (1, 0)
    assert lines[0] == "case fixed: passed, but listed as miss cal-unequal-steps"
    assert logic.tally([("clean", 0, None)])[:2] == (0, 0)
