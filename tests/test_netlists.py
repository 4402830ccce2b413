from pathlib import Path

import pytest

import netlists

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "netlists"

CELLS = [
    "input_buffer", "skew_sensor", "charge_pump", "replica_bias",
    "delay_line", "tile_tree", "divider", "vc_monitor", "run_retime", "abaskew",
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


@pytest.mark.parametrize("cell", CELLS)
def test_cell_has_no_large_resistor(cell):
    path = ROOT / "spice" / f"{cell}.sp"
    assert path.is_file(), f"{path} is missing"
    assert netlists.large_resistors(path) == []


# every instance of the pump, in the top level and the benches, has its ports, as has the behavioural pump

PUMP_DECKS = ["spice/abaskew.sp", "bench/pump.sp", "bench/pumpcal.sp"]


@pytest.mark.parametrize("deck", PUMP_DECKS)
def test_pump_instances_have_every_port(deck):
    ports = netlists.subckt_ports(ROOT / "spice" / "charge_pump.sp", "charge_pump")
    assert "bal5" in ports and ports.index("bal5") == ports.index("bal4") + 1
    assert netlists.wrong_instances(ROOT / deck, "charge_pump", ports) == []


def test_behavioural_pump_has_the_pump_ports():
    assert (netlists.subckt_ports(ROOT / "bench" / "behavioural" / "charge_pump.sp", "charge_pump")
            == netlists.subckt_ports(ROOT / "spice" / "charge_pump.sp", "charge_pump"))


# the checker on its own cases

def test_port_check_flags_short_and_long_instances():
    path = CASES / "ports.sp"
    ports = netlists.subckt_ports(path, "cell")
    assert ports == ["a", "b", "c"]
    assert names(netlists.wrong_instances(path, "cell", ports)) == ["Xlong", "Xshort"]
    with pytest.raises(netlists.NetlistError):
        netlists.subckt_ports(path, "missing")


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


@pytest.mark.parametrize("text, ohms", [
    ("10g", 1e10), ("10G", 1e10), ("10meg", 1e7), ("10Meg", 1e7), ("10m", 1e-2),
    ("2.5k", 2.5e3), ("1e10", 1e10), ("500", 500.0), (".5u", 5e-7),
])
def test_spice_number_reads_suffixes(text, ohms):
    assert netlists.spice_number(text) == pytest.approx(ohms)


@pytest.mark.parametrize("text", ["ten", "10x", "", "1e", "k10"])
def test_spice_number_rejects_garbled_values(text):
    with pytest.raises(netlists.NetlistError):
        netlists.spice_number(text)


def test_large_resistor_is_flagged_inside_a_subcircuit_only():
    found = netlists.large_resistors(CASES / "large_resistor.sp")
    # 10 Gohm scaled and 1e10 bare are flagged; 10 Mohm sits at the limit and the bench's 1 Gohm is outside
    assert names(found) == ["Rbare", "Rleak"]
    assert all(offence.subckt == "large_resistor" for offence in found)


def test_resistor_limit_is_ten_megohm():
    found = netlists.large_resistors(CASES / "large_resistor.sp", limit=5e6)
    assert names(found) == ["Rbare", "Rhold", "Rleak"]


def test_garbled_resistor_value_raises():
    with pytest.raises(netlists.NetlistError):
        netlists.large_resistors(CASES / "garbled_resistor.sp")
