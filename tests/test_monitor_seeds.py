import math
import re
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import monitor_seeds  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
SEEDS = (1001, 1002, 1003)
NETLIST = """.subckt vc_monitor vca vcb vc_hi_ref vc_lo_ref clk vc_high vc_low vdd vss
Nf vdd vca fa vss nmos_slvt nfin=4 l=20n
Ns fa vc_lo_ref vss vss nmos_sram nfin=4 l=20n
.ends vc_monitor
"""


def trip_table(trips):
    """A run function that answers each deck from made-up trip points, {(copy, comparison): volts}, and
    writes the log lines that the next round's dc start is read from."""
    decks = []

    def run(folder, name, text, stop):
        decks.append(name)
        sources = dict(re.findall(r"^v(\S+) \S+ 0 ([-\d.e]+)$", text, flags=re.M))
        columns = {"time": [0.0, stop]}
        solution = []
        for copy, pair in re.findall(r"^x(upper|lower)_(\S+) ", text, flags=re.M):
            pair, copy = copy, pair
            solution.append(f"x{pair}_{copy}.fa 0.4")
            for comparison, (port, where, prefix, sign) in monitor_seeds.COMPARISONS.items():
                if where != pair:
                    continue
                offset = float(sources[f"{port}_{pair}_{copy}"]) - monitor_seeds.REFERENCES[pair] * VDD
                holds = sign * (offset - trips.get((copy, comparison), 0.0)) > 0
                columns[f"v(x{pair}_{copy}.{prefix}_op)"] = [VDD, 0.0 if holds else VDD]
                columns[f"v(x{pair}_{copy}.{prefix}_on)"] = [VDD, VDD if holds else 0.0]
        (Path(folder) / f"{name}.log").write_text("Initial Transient Solution\n\nNode Voltage\n" + "\n".join(solution) + "\n\nSource\n")
        return columns

    return run, decks


def made_up_trips():
    trips = {}
    for index, seed in enumerate(SEEDS):
        for number, comparison in enumerate(monitor_seeds.COMPARISONS):
            trips[f"s{seed}", comparison] = (-1) ** (index + number) * (2.0 + 3.0 * index + number) * 1e-3
    return trips


def test_known_trip_points(tmp_path):
    trips = made_up_trips()
    run, decks = trip_table(trips)
    found = monitor_seeds.trip_offsets(tmp_path, "header.spice", "netlist.spice", NETLIST, VDD, SEEDS, run)
    assert decks[0] == "monitor_start"
    # worst is 2 + 3*2 + 3 = 11 mV, seed 1003
    assert found["monitor_offset_mv"] == pytest.approx(11.0, abs=monitor_seeds.RESOLUTION * 1e3 / 2)
    assert found["monitor_offset_seed"] == 1003
    assert found["monitor_seeds"] == 3
    spreads = []
    for comparison in monitor_seeds.COMPARISONS:
        values = [trips[f"s{seed}", comparison] for seed in SEEDS]
        spreads.append(abs(statistics.fmean(values)) + 3 * statistics.stdev(values))
    assert found["monitor_offset_3sigma_mv"] == pytest.approx(max(spreads) * 1e3, abs=2.0)


def test_a_copy_that_never_trips_gets_the_edge(tmp_path):
    trips = made_up_trips()
    trips["s1002", "vcb_below"] = -1.0
    run, _ = trip_table(trips)
    found = monitor_seeds.trip_offsets(tmp_path, "header.spice", "netlist.spice", NETLIST, VDD, SEEDS, run)
    assert found["monitor_offset_mv"] == pytest.approx(monitor_seeds.SPAN * 1e3)
    assert found["monitor_offset_seed"] == 1002


def test_a_garbled_table_fails(tmp_path):
    run, _ = trip_table(made_up_trips())

    def garbled(folder, name, text, stop):
        columns = run(folder, name, text, stop)
        if name != "monitor_start":
            key = next(key for key in columns if key.endswith("_op)"))
            columns[key] = [VDD, math.nan]
        return columns

    with pytest.raises(MeasureError, match="outside the supply"):
        monitor_seeds.trip_offsets(tmp_path, "header.spice", "netlist.spice", NETLIST, VDD, SEEDS, garbled)


def test_a_missing_column_fails(tmp_path):
    run, _ = trip_table(made_up_trips())

    def short(folder, name, text, stop):
        columns = run(folder, name, text, stop)
        if name != "monitor_start":
            del columns[next(key for key in columns if key.endswith("_on)"))]
        return columns

    with pytest.raises(MeasureError, match="no column"):
        monitor_seeds.trip_offsets(tmp_path, "header.spice", "netlist.spice", NETLIST, VDD, SEEDS, short)


def searched(trips):
    def evaluate(levels):
        return {key: monitor_seeds.COMPARISONS[key[1]][3] * (level - trips[key]) > 0 for key, level in levels.items()}
    return monitor_seeds.search(evaluate, list(trips))


@pytest.mark.parametrize("trip", [7.3e-3, -4.2e-3, 0.0, 41e-3, -95e-3, 0.119])
def test_search_finds_trips_of_either_sign_and_beyond_the_first_span(trip):
    trips = {("s1", comparison): trip for comparison in monitor_seeds.COMPARISONS}
    for key, found in searched(trips).items():
        assert found == pytest.approx(trip, abs=monitor_seeds.RESOLUTION / 2)


def test_search_gives_the_edge_on_the_side_where_it_would_trip():
    trips = {("s1", "vca_above"): 0.5, ("s1", "vca_below"): 0.5, ("s1", "vcb_above"): -0.5, ("s1", "vcb_below"): -0.5}
    found = searched(trips)
    assert found["s1", "vca_above"] == monitor_seeds.SPAN
    assert found["s1", "vca_below"] == monitor_seeds.SPAN
    assert found["s1", "vcb_above"] == -monitor_seeds.SPAN
    assert found["s1", "vcb_below"] == -monitor_seeds.SPAN


def test_worst_offset_in_either_order():
    seeds = (1, 2)
    for first, second in ((3e-3, -9e-3), (-9e-3, 3e-3)):
        trips = {(f"s{seed}", comparison): value * (1 + 0.1 * index) for comparison in monitor_seeds.COMPARISONS
                 for index, (seed, value) in enumerate(zip(seeds, (first, second)))}
        found = monitor_seeds.figures(trips, seeds)
        assert found["monitor_offset_mv"] == pytest.approx(9.0 * (1.1 if second == -9e-3 else 1.0))
        assert found["monitor_offset_seed"] == (2 if second == -9e-3 else 1)


def test_copies_that_all_trip_alike_fail():
    trips = {(f"s{seed}", comparison): 4e-3 for seed in SEEDS for comparison in monitor_seeds.COMPARISONS}
    with pytest.raises(MeasureError, match="delvtrand"):
        monitor_seeds.figures(trips, SEEDS)
