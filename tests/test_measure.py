import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402

PERIOD = 250e-12


def square(moments, falls, edge=10e-12, high=0.7, low_for=125e-12):
    """A clock that falls at each given time and rises low_for later, with linear edges."""
    values = []
    marks = sorted([(t, -1) for t in falls] + [(t + low_for, +1) for t in falls])
    index, level = 0, high
    for moment in moments:
        while index < len(marks) and moment >= marks[index][0] + edge:
            level = high if marks[index][1] > 0 else 0.0
            index += 1
        if index < len(marks) and moment > marks[index][0]:
            share = (moment - marks[index][0]) / edge
            start = high if marks[index][1] < 0 else 0.0
            end = 0.0 if marks[index][1] < 0 else high
            values.append(start + (end - start) * share)
        else:
            values.append(level)
    return values


def test_crossings_find_each_edge_apart():
    moments = [i * 1e-12 for i in range(1000)]
    wave = square(moments, [100e-12, 600e-12])
    falls = measure.crossings(moments, wave, 0.35, "fall")
    rises = measure.crossings(moments, wave, 0.35, "rise")
    assert falls == pytest.approx([105e-12, 605e-12], abs=1e-15)
    assert rises == pytest.approx([230e-12, 730e-12], abs=1e-15)


def test_crossings_reject_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_pair_skews_keep_sign():
    edges_a = [k * PERIOD for k in range(5)]
    late_b = [t + 50e-12 for t in edges_a]
    assert [s for _, s in measure.pair_skews(edges_a, late_b, PERIOD)] == pytest.approx([50e-12] * 5)
    assert [s for _, s in measure.pair_skews(late_b, edges_a, PERIOD)] == pytest.approx([-50e-12] * 5)


def test_pair_skews_skip_unpaired_edges():
    edges_a = [k * PERIOD for k in range(4)]
    edges_b = [t + 20e-12 for t in edges_a[2:]]
    pairs = measure.pair_skews(edges_a, edges_b, PERIOD)
    assert [t for t, _ in pairs] == pytest.approx(edges_a[2:])


def test_worst_keeps_largest_magnitude_in_both_orders():
    assert measure.worst(3.0, -7.0) == -7.0
    assert measure.worst(-7.0, 3.0) == -7.0
    assert measure.worst(2.0, 1.0) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.worst()


def response(gain, delay, offset=0.0, start=50.0, count=40):
    errors = [start] * delay
    while len(errors) < count:
        k = len(errors) - 1
        errors.append(errors[k] - gain * (errors[k + 1 - delay] - offset))
    return errors


def test_loop_gain_fit_recovers_gain_and_offset():
    gain, offset, residual = measure.fit_loop_gain(response(0.3, 1, offset=2.0), 1)
    assert gain == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(2.0, abs=1e-6)
    assert residual < 1e-9


def test_loop_gain_fit_picks_the_loop_delay():
    gain, _, _, delay = measure.best_loop_gain(response(0.25, 2))
    assert delay == 2
    assert gain == pytest.approx(0.25, abs=1e-9)


def test_loop_gain_fit_needs_movement():
    with pytest.raises(measure.MeasureError):
        measure.fit_loop_gain([1.0] * 10, 1)
    with pytest.raises(measure.MeasureError):
        measure.fit_loop_gain([1.0, 0.5], 1)


def test_average_power():
    moments = [0.0, 1.0, 2.0, 3.0]
    assert measure.average_power(moments, [1.0] * 4, [2.0, 2.0, 4.0, 4.0], 0.0, 1.0) == pytest.approx(2.0)
    assert measure.average_power(moments, [1.0] * 4, [2.0, 2.0, 4.0, 4.0], 1.0, 2.0) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.average_power(moments, [1.0] * 4, [1.0] * 4, 2.0, 5.0)


def test_read_table(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    assert measure.read_table(good)["v(a)"] == [1.0, 2.0, 3.0]
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 1\n 1e-12 x\n 2e-12 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 1\n 1e-12\n 2e-12 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short)


def test_count_devices_expands_levels():
    text = """
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt nfin=2
Np y a vdd vdd pmos_rvt nfin=2
C1 y vss 1f
.ends
.subckt top a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
Nextra y y vss vss nmos_rvt nfin=1
.ends
"""
    assert measure.count_devices(text, "top") == 5
    with pytest.raises(measure.MeasureError):
        measure.count_devices(text + ".subckt bad a\nx1 a missing\n.ends\n", "bad")
    with pytest.raises(measure.MeasureError):
        measure.count_devices(text, "absent")


def test_index_delays_and_fits():
    assert measure.index_delays([0.0, 1.0], [0.3, 1.3]) == pytest.approx([0.3, 0.3])
    with pytest.raises(measure.MeasureError):
        measure.index_delays([1.0], [0.5])
    with pytest.raises(measure.MeasureError):
        measure.index_delays([0.0], [0.5], count=3)
    xs = [-0.1, -0.05, 0.0, 0.05, 0.1]
    curve = measure.quadratic_fit(xs, [130 - 300 * x + 200 * x * x for x in xs])
    assert curve == pytest.approx((130, -300, 200))
    assert measure.solve_increasing(lambda x: x - 0.03, -0.1, 0.1) == pytest.approx(0.03)
    assert measure.solve_increasing(lambda x: x + 1, -0.1, 0.1) is None


def synthetic_run(gain=0.3, offset_ps=2.0, rise_extra_ps=3.0, kick_ps=5.0):
    """Leaf waveforms of a loop that settles with the given gain, then meets a supply step."""
    count = int(loop.STOP / PERIOD)
    # one pair passes before the sensor leaves clear
    held = 1
    errors = [60.0] * held + response(gain, 1, offset=offset_ps, count=count - held)
    step_index = int(loop.STEP_AT / PERIOD) + 1
    for k in range(step_index, count):
        errors[k] += kick_ps * (1 - gain) ** (k - step_index)
    moments = [i * 1e-12 for i in range(int(loop.STOP / 1e-12) + 1)]
    falls_a = [k * PERIOD + 60e-12 for k in range(count)]
    falls_b = [t + e * 1e-12 for t, e in zip(falls_a, errors)]
    leaf_a = square(moments, falls_a)
    leaf_b = square(moments, falls_b, low_for=125e-12 + rise_extra_ps * 1e-12)
    supply = [0.7 if t < loop.STEP_AT else 0.665 for t in moments]
    first_pulse = falls_a[held] + 15e-12
    up = [0.7 if first_pulse <= t < first_pulse + 60e-12 else 0.0 for t in moments]
    data = {"time": moments, "v(leaf_a)": leaf_a, "v(leaf_b)": leaf_b, "v(vdd_b)": supply,
            "v(vca)": [0.44] * len(moments), "v(vcb)": [0.40] * len(moments),
            "v(xip.up)": up, "v(xip.dn)": [0.0] * len(moments),
            "v(xip.vmid)": [0.42] * len(moments), "v(xip.vc_hi_ref)": [0.52] * len(moments),
            "v(xip.vc_lo_ref)": [0.32] * len(moments),
            "i(vsup)": [-100e-6] * len(moments), "i(va)": [-300e-6] * len(moments), "i(vb)": [-300e-6] * len(moments),
            "i(vta)": [-100e-6] * len(moments), "i(vtb)": [-100e-6] * len(moments)}
    return data, errors


def test_judge_on_a_known_loop():
    data, errors = synthetic_run()
    figures = loop.judge(data, 0.7)
    assert figures["start_skew_ps"] == pytest.approx(50.0, abs=0.05)
    assert figures["loop_gain"] == pytest.approx(0.3, abs=0.01)
    assert figures["static_skew_fall_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["static_skew_rise_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["static_skew_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["supply_skew_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["supply_step_mv"] == pytest.approx(35.0, abs=0.01)
    assert figures["locked"] == 1
    # powers are read over the 20 cycles before the step, all at 0.7 V
    assert figures["power_mw"] == pytest.approx(0.07 + 0.14 + 0.14, rel=0.001)
    assert figures["tree_power_mw"] == pytest.approx(0.14, rel=0.001)
    assert figures["vc_inside_window"] == 1


def test_judge_sees_a_loop_that_never_settles():
    data, _ = synthetic_run(gain=0.02)
    figures = loop.judge(data, 0.7)
    assert figures["locked"] == 0
    assert figures["loop_gain"] == pytest.approx(0.02, abs=0.005)


def test_judge_sees_wrong_sign_start():
    data, _ = synthetic_run()
    data["v(leaf_a)"], data["v(leaf_b)"] = data["v(leaf_b)"], data["v(leaf_a)"]
    figures = loop.judge(data, 0.7)
    assert figures["start_skew_ps"] == pytest.approx(-50.0, abs=0.05)


def test_judge_needs_a_compared_edge():
    data, _ = synthetic_run()
    data["v(xip.up)"] = [0.0] * len(data["time"])
    with pytest.raises(measure.MeasureError):
        loop.judge(data, 0.7)


def test_first_compared_pair():
    pairs = [(0.0, 50e-12), (250e-12, 45e-12), (500e-12, -40e-12)]
    assert measure.first_compared(pairs, [260e-12, 515e-12]) == 1
    assert measure.first_compared(pairs, [475e-12]) == 2
    with pytest.raises(measure.MeasureError):
        measure.first_compared(pairs, [])
    with pytest.raises(measure.MeasureError):
        measure.first_compared(pairs, [900e-12])


def test_judge_fails_on_missing_column():
    data, _ = synthetic_run()
    del data["i(vtb)"]
    with pytest.raises(measure.MeasureError):
        loop.judge(data, 0.7)


def test_loop_gain_fit_tells_one_update_from_two():
    gain, _, _, delay = measure.best_loop_gain(response(0.3, 1, offset=-2.0))
    assert delay == 1
    assert gain == pytest.approx(0.3, abs=1e-9)
    gain, _, _, delay = measure.best_loop_gain(response(0.2, 2, offset=1.0))
    assert delay == 2
    assert gain == pytest.approx(0.2, abs=1e-9)


RAW = """Title: test
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
\t2\ti(v1)\tcurrent
\t3\tv(x1.n)\tvoltage
Values:
 0\t1e-12
\t0.1
\t1e-4
\t0.2
 1\t2e-12
\t0.3
\t2e-4
\t0.4
"""


def test_read_raw_last_takes_the_last_point_of_each_voltage(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text(RAW)
    assert measure.read_raw_last(raw) == {"out": 0.3, "x1.n": 0.4}


def test_read_raw_last_fails_on_bad_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw_last(tmp_path / "missing.raw")
    cut = tmp_path / "cut.raw"
    cut.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw_last(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(RAW.replace("\t0.4", "\tx"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw_last(garbled)
    plain = tmp_path / "plain.raw"
    plain.write_text("time v(out)\n0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw_last(plain)


# codes, start point and record interpolation of the loop bench

def test_code_nodes_put_bit_zero_first_and_gray_bands():
    assert loop.code_nodes(4, 3, gray=True) == "lo hi hi"
    assert loop.code_nodes(4, 4) == "lo lo hi lo"
    assert loop.code_nodes(1, 4) == "hi lo lo lo"


def test_code_nodes_give_the_balance_in_twos_complement():
    assert loop.code_nodes(-1, 5, signed=True) == "hi hi hi hi hi"
    assert loop.code_nodes(-16, 5, signed=True) == "lo lo lo lo hi"
    assert loop.code_nodes(15, 5, signed=True) == "hi hi hi hi lo"
    assert loop.code_nodes(3, 5, signed=True) == "hi hi lo lo lo"
    assert loop.code_nodes(-32, 6, signed=True) == "lo lo lo lo lo hi"
    assert loop.code_nodes(31, 6, signed=True) == "hi hi hi hi hi lo"
    assert loop.code_nodes(-3, 6, signed=True) == "hi lo hi hi hi hi"


@pytest.mark.parametrize("value, signed", [(16, True), (-17, True), (-1, False), (16, False)])
def test_code_nodes_refuse_a_code_that_does_not_fit(value, signed):
    with pytest.raises(measure.MeasureError):
        loop.code_nodes(value, 5 if signed else 4, signed=signed)


class Fitted:
    temperatures = (0.0, 50.0, 100.0)
    records = [{"bias": [0.40]}, {"bias": [0.42]}, {"bias": [0.46]}]


def test_records_interpolate_linearly_and_hold_past_the_ends():
    assert loop.record_at(Fitted, 25.0)["bias"] == pytest.approx([0.41])
    assert loop.record_at(Fitted, 75.0)["bias"] == pytest.approx([0.44])
    assert loop.record_at(Fitted, -10.0)["bias"] == pytest.approx([0.40])
    assert loop.record_at(Fitted, 120.0)["bias"] == pytest.approx([0.46])


def test_path_curves_add_buffer_and_own_tree():
    record = {"buffer": [15.0], "tree": [65.0, 80.0], "line 3": [100.0, -300.0, 10.0], "line 5": [120.0, -280.0, 5.0]}
    curve_a, curve_b = loop.path_curves(record, {"band_a": 3, "band_b": 5})
    assert curve_a == pytest.approx((180.0, -300.0, 10.0))
    assert curve_b == pytest.approx((215.0, -280.0, 5.0))


def test_start_point_gives_the_start_skew_with_vca_above_vmid():
    # B is 20 ps late at vmid and each line moves 300 ps/V, so x = 30 ps / 600 ps/V
    vca, vcb, inside = loop.choose_start(0.4, (200.0, -300.0, 0.0), (220.0, -300.0, 0.0))
    assert inside
    assert vca == pytest.approx(0.45, abs=1e-6)
    assert vcb == pytest.approx(0.35, abs=1e-6)


def test_start_point_outside_the_window_is_flagged():
    vca, vcb, inside = loop.choose_start(0.4, (200.0, -100.0, 0.0), (200.0, -100.0, 0.0))
    assert not inside
    assert vca == pytest.approx(0.5)


SOLUTION_LOG = """Note: Starting dynamic gmin stepping
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xbias_idle.core_a                     0.299187
vmid_idle                             0.403308

Source                                 Current
------                                 -------

vsup#branch                           -1.2e-05
"""


def test_initial_solution_reads_every_node_and_no_branch():
    levels = measure.initial_solution(SOLUTION_LOG)
    assert levels == {"vdd": 0.7, "xbias_idle.core_a": 0.299187, "vmid_idle": 0.403308}


def test_initial_solution_without_the_section_fails():
    with pytest.raises(measure.MeasureError):
        measure.initial_solution("Note: Transient op failed\n")


def test_initial_solution_with_a_garbled_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.initial_solution(SOLUTION_LOG.replace("0.299187", "0.29x"))


def test_window_integral_interpolates_both_ends():
    moments = [0.0, 1.0, 2.0, 3.0]
    assert measure.window_integral(moments, [0.0, 2.0, 2.0, 0.0], 0.5, 2.5) == pytest.approx(3.5)
    assert measure.window_mean(moments, [0.0, 2.0, 2.0, 0.0], 1.0, 2.0) == pytest.approx(2.0)
    assert measure.window_mean(moments, [4.0, 4.0, 0.0, 0.0], 0.0, 2.0) == pytest.approx(3.0)


def test_window_integral_fails_outside_the_run_or_on_an_empty_window():
    with pytest.raises(measure.MeasureError):
        measure.window_integral([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.window_integral([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)


def test_window_mean_takes_a_run_that_stops_just_short_of_the_window():
    assert measure.window_mean([0.0, 0.9995], [1.0, 3.0], 0.0, 1.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean([0.0, 0.99], [1.0, 3.0], 0.0, 1.0)
