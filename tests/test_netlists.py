from pathlib import Path

import pytest

import netlists

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "netlists"

CELLS = [
    "input_buffer", "skew_sensor", "charge_pump", "replica_bias",
    "delay_line", "tile_tree", "divider", "vc_monitor", "abaskew",
]


def names(found):
    return sorted(offence.name for offence in found)


# project netlists

@pytest.mark.parametrize("cell", CELLS)
def test_cell_has_no_ideal_element(cell):
    path = ROOT / "spice" / f"{cell}.sp"
    assert path.is_file(), f"{path} is missing"
    assert cell in netlists.subckt_names(path)
    assert netlists.offending(path) == []


@pytest.mark.parametrize("cell", CELLS)
def test_cell_passives_carry_scale(cell):
    path = ROOT / "spice" / f"{cell}.sp"
    assert path.is_file(), f"{path} is missing"
    assert netlists.unscaled_passives(path) == []


# the checker on its own cases

def test_clean_case_passes():
    path = CASES / "clean.sp"
    assert netlists.subckt_names(path) == ["clean"]
    assert netlists.offending(path) == []
    assert netlists.unscaled_passives(path) == []


@pytest.mark.parametrize("case, expected", [
    ("vcvs_inside", ["Ebuf"]),
    ("switch", ["Sreset"]),
    ("xspice", ["Ainv", "inv_ideal"]),
    ("vsource_inside", ["Vref"]),
    ("continuation", ["Bdrive"]),
])
def test_offending_case_is_flagged(case, expected):
    found = netlists.offending(CASES / f"{case}.sp")
    assert names(found) == expected
    assert all(offence.subckt == case for offence in found)


def test_continuation_is_joined():
    cards = netlists.read_cards(CASES / "continuation.sp")
    header, drive = cards[0].text, cards[2].text
    assert header.split()[-2:] == ["vdd", "vss"]
    assert drive.startswith("Bdrive") and "v(in)" in drive


def test_unscaled_passive_is_flagged():
    assert names(netlists.unscaled_passives(CASES / "unscaled.sp")) == ["Cwrong", "Rbad"]


def test_subckt_without_ends_raises():
    with pytest.raises(netlists.NetlistError):
        netlists.offending(CASES / "garbled.sp")


def test_missing_file_raises():
    with pytest.raises(OSError):
        netlists.offending(CASES / "no_such_file.sp")
