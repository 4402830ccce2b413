import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import bias  # noqa: E402
from measure import MeasureError  # noqa: E402

SEEDS = (1001, 1002, 1003)
LINE = """.subckt delay_line in out vc band0 band1 band2 run nb_min nb_band vdd vss
Nvr pfine vc vss vss nmos_rvt nfin=2 l=40n
Nmr pfine nb_min vss vss nmos_rvt nfin=2 l=40n $ floor
Nub pband nb_band vss vss nmos_rvt nfin=26 l=40n
Nu1 d1 nb_band vss vss nmos_rvt nfin=68 l=40n
Nlong d2 nb_band vss vss nmos_rvt nfin=3 l=80n
.ends delay_line
"""


def signals(iref, band, minimum, vmid, high, low, nb_band=0.29, nb_min=0.35):
    return {"iref": iref, "probe_band": -band, "probe_min": -minimum, "vmid": vmid, "vc_hi": vmid + high,
            "vc_lo": vmid - low, "nb_band": nb_band, "nb_min": nb_min}


def measured(copies):
    """Seed-run measures from {seed: (first read, last read)} of signals."""
    found = {}
    for seed, reads in copies.items():
        for index, read in enumerate(reads):
            for name, value in read.items():
                found[f"{name}_s{seed}_{index}"] = value
    return found


def test_outputs_known_answer():
    found = bias.outputs(signals(10e-6, 0.18e-6, 2e-6, 0.4, 0.108, 0.107))
    assert found["iref_pump"] == pytest.approx(10.0)
    assert found["band_current"] == pytest.approx(0.18)
    assert found["min_current"] == pytest.approx(2.0)
    assert found["vmid"] == pytest.approx(400.0)
    assert found["window_high"] == pytest.approx(108.0)
    assert found["window_low"] == pytest.approx(107.0)


def test_outputs_keep_high_and_low_apart():
    found = bias.outputs(signals(10e-6, 0.18e-6, 2e-6, 0.4, 0.120, 0.100))
    assert (found["window_high"], found["window_low"]) == pytest.approx((120.0, 100.0))


def test_spread_known_answer_in_percent():
    values = [9.0, 10.0, 11.0, 12.0]
    found = bias.spread(values, 10.0, "ua")
    sigma = statistics.stdev(values)
    assert found["mean"] == pytest.approx(10.5)
    assert found["sigma"] == pytest.approx(sigma)
    assert (found["min"], found["max"]) == (9.0, 12.0)
    assert found["3sigma_pct"] == pytest.approx(100 * (0.5 + 3 * sigma) / 10.0)


def test_spread_counts_a_mean_below_nominal_alike():
    above = bias.spread([10.5, 11.5], 10.0, "ua")["3sigma_pct"]
    below = bias.spread([8.5, 9.5], 10.0, "ua")["3sigma_pct"]
    assert above == pytest.approx(below)
    assert above == pytest.approx(100 * (1.0 + 3 * statistics.stdev([10.5, 11.5])) / 10.0)


def test_spread_in_millivolts():
    found = bias.spread([400.0, 402.0], 400.0, "mv")
    assert found["3sigma_mv"] == pytest.approx(1.0 + 3 * statistics.stdev([400.0, 402.0]))
    assert "3sigma_pct" not in found


def test_spread_refuses_bad_input():
    with pytest.raises(MeasureError):
        bias.spread([10.0], 10.0, "ua")
    with pytest.raises(MeasureError):
        bias.spread([10.0, float("nan")], 10.0, "ua")
    with pytest.raises(MeasureError):
        bias.spread([10.0, 11.0], 0.0, "ua")
    with pytest.raises(MeasureError):
        bias.spread([10.0, 11.0], 10.0, "ps")


def test_worst_seed_either_order():
    assert bias.worst_seed({1001: 9.0, 1002: 12.0}, 10.0) == (1002, 12.0)
    assert bias.worst_seed({1001: 12.0, 1002: 9.0}, 10.0) == (1001, 12.0)
    assert bias.worst_seed({1001: 7.0, 1002: 12.0}, 10.0) == (1001, 7.0)
    with pytest.raises(MeasureError):
        bias.worst_seed({}, 10.0)


def test_settled_tolerance():
    assert bias.settled(10.0, 10.01, "ua")
    assert not bias.settled(10.0, 10.05, "ua")
    assert bias.settled(400.0, 400.05, "mv")
    assert not bias.settled(400.0, 401.0, "mv")


def test_seed_values_flag_a_moving_and_a_dead_seed():
    nominal = {"iref_pump": 10.0}
    steady = signals(10e-6, 0.18e-6, 2e-6, 0.4, 0.108, 0.107)
    moving = signals(9e-6, 0.18e-6, 2e-6, 0.4, 0.108, 0.107)
    dead = signals(1e-9, 1e-12, 1e-11, 0.4, 0.108, 0.107)
    found, unsettled = bias.seed_values(measured({1001: (steady, steady), 1002: (moving, steady), 1003: (dead, dead)}),
                                        SEEDS, nominal)
    assert found["iref_pump"] == pytest.approx({1001: 10.0, 1002: 10.0, 1003: 0.001})
    assert sorted(unsettled) == [1002, 1003]
    assert "has not started" in unsettled[1003]


def test_seed_values_need_every_read():
    steady = signals(10e-6, 0.18e-6, 2e-6, 0.4, 0.108, 0.107)
    found = measured({1001: (steady, steady), 1002: (steady, steady)})
    with pytest.raises(KeyError):
        bias.seed_values(found, SEEDS, {"iref_pump": 10.0})


def test_line_gate_loads_sum_by_gate_and_length():
    assert bias.line_gate_loads(LINE) == [("nb_band", "nmos_rvt", "40n", 94.0), ("nb_band", "nmos_rvt", "80n", 3.0),
                                          ("nb_min", "nmos_rvt", "40n", 2.0)]


def test_line_gate_loads_refuse_a_line_without_them():
    with pytest.raises(MeasureError):
        bias.line_gate_loads(LINE.replace("nb_min vss vss", "vc vss vss"))
    with pytest.raises(MeasureError):
        bias.line_gate_loads("* no line here\n")


def test_read_measures_known_answer_and_failures():
    log = "vmid                =  4.033080e-01\nsupply_ua_one_enabled=  4.492147e+01\nlate_t90 = failed\n"
    assert bias.read_measures(log, ["vmid", "supply_ua_one_enabled"]) == pytest.approx(
        {"vmid": 0.403308, "supply_ua_one_enabled": 44.92147})
    with pytest.raises(MeasureError):
        bias.read_measures(log, ["late_t90"])
    with pytest.raises(MeasureError):
        bias.read_measures(log, ["vmid_settle_ns"])
    with pytest.raises(MeasureError):
        bias.read_measures("vmid = nan\n", ["vmid"])


def test_renamed_measures_reach_the_bench_nodes():
    line = bias.renamed(".meas tran late_t90 when par('i(vpump2)-0.9*i(vpump)')=0 rise=1 from=10n",
                        {"vpump": "vpump_on", "vpump2": "vpump_late"})
    assert "i(vpump_late)" in line and "i(vpump_on)" in line
