import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import fits  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
PS = 1e-12


def wave(moments, events, edge=10e-12):
    """Levels between 0 and VDD, starting low, with a linear edge centred on each (time, high) event."""
    values = []
    for moment in moments:
        level = 0.0
        for when, high in events:
            target = VDD if high else 0.0
            if moment >= when + edge / 2:
                level = target
            elif moment > when - edge / 2:
                level += (target - level) * (moment - (when - edge / 2)) / edge
                break
            else:
                break
        values.append(level)
    return values


def clock(moments, falls, high_for=fits.PERIOD / 2):
    """A clock that rises high_for before each fall."""
    events = []
    for fall in falls:
        events += [(fall - high_for, True), (fall, False)]
    return wave(moments, events)


def grid(stop, step=1e-12):
    return [index * step for index in range(int(stop / step) + 1)]


# fits and small measurements

def test_linear_fit_recovers_slope_and_intercept():
    slope, intercept, rms = fits.linear_fit([0.0, 1.0, 2.0, 3.0], [1.5, -0.5, -2.5, -4.5])
    assert slope == pytest.approx(-2.0)
    assert intercept == pytest.approx(1.5)
    assert rms == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        fits.linear_fit([1.0], [2.0])
    with pytest.raises(measure.MeasureError):
        fits.linear_fit([1.0, 1.0], [2.0, 3.0])


def test_quadratic_fit_recovers_curve_and_residuals():
    xs = fits.OFFSETS
    curve, misses = fits.quadratic_with_residuals(xs, [130 - 250 * x + 1200 * x * x for x in xs])
    assert curve == pytest.approx((130, -250, 1200))
    assert max(abs(miss) for miss in misses) < 1e-9
    bent = [130 - 250 * x + 1200 * x * x + (1.0 if x == xs[0] else 0.0) for x in xs]
    _, misses = fits.quadratic_with_residuals(xs, bent)
    assert misses[0] > 0.1
    assert sum(misses) == pytest.approx(0.0, abs=1e-9)


def test_ramp_slope_in_window():
    moments = grid(400e-12)
    falling = [0.45 - 0.4e9 * max(moment - 50e-12, 0.0) for moment in moments]
    assert fits.ramp_slope(moments, falling, 0.42, 0.02, 60e-12) == pytest.approx(-0.4e9, rel=1e-9)
    rising = [0.39 + 0.25e9 * moment for moment in moments]
    assert fits.ramp_slope(moments, rising, 0.42, 0.02, 0.0) == pytest.approx(0.25e9, rel=1e-9)
    # a ramp that stops inside the window
    stalled = [max(value, 0.41) for value in falling]
    with pytest.raises(measure.MeasureError):
        fits.ramp_slope(moments, stalled, 0.42, 0.02, 60e-12)
    with pytest.raises(measure.MeasureError):
        fits.ramp_slope(moments, [0.7] * len(moments), 0.42, 0.02, 0.0)


def test_pulses_and_the_pulse_after_an_edge():
    moments = grid(600e-12)
    values = wave(moments, [(100e-12, True), (130e-12, False), (350e-12, True), (400e-12, False), (550e-12, True)])
    found = fits.pulses(moments, values, VDD / 2)
    assert [rise for rise, _ in found] == pytest.approx([100e-12, 350e-12])
    assert [width for _, width in found] == pytest.approx([30e-12, 50e-12])
    assert fits.pulse_after(found, 330e-12, 125e-12) == pytest.approx(50e-12)
    with pytest.raises(measure.MeasureError):
        fits.pulse_after(found, 160e-12, 125e-12)


def test_chain_delays_pair_edges_in_order_and_ignore_early_outputs():
    inputs = [100e-12, 350e-12, 600e-12]
    outputs = [20e-12, 360e-12, 610e-12, 860e-12]
    assert fits.chain_delays(inputs, outputs) == pytest.approx([260e-12, 260e-12, 260e-12])
    with pytest.raises(measure.MeasureError):
        fits.chain_delays([], outputs)
    with pytest.raises(measure.MeasureError):
        fits.chain_delays(inputs, outputs, 4)


def test_divider_delay_from_the_input_edge_before_the_output():
    inputs = [index * fits.PERIOD for index in range(20)]
    assert fits.divider_delay(inputs, [2e-9 + 80e-12, 4e-9 + 80e-12], fits.PERIOD) == pytest.approx(80e-12)
    with pytest.raises(measure.MeasureError):
        fits.divider_delay(inputs, [], fits.PERIOD)
    with pytest.raises(measure.MeasureError):
        fits.divider_delay([0.0], [1e-9], fits.PERIOD)


# sensor

def test_sensor_offset_with_unequal_widths_in_both_orders():
    skews = [-4.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0]
    offset, reset = fits.sensor_offset(skews, [50 + 0.6 * (skew - 0.7) for skew in skews],
                                       [50 - 0.5 * (skew - 0.7) for skew in skews], 2.5)
    assert offset == pytest.approx(0.7)
    assert reset == pytest.approx(50.0)
    # leaf B first: the same sensor mirrored
    offset, reset = fits.sensor_offset([-skew for skew in skews], [50 - 0.5 * (skew - 0.7) for skew in skews],
                                       [50 + 0.6 * (skew - 0.7) for skew in skews], 2.5)
    assert offset == pytest.approx(-0.7)
    assert reset == pytest.approx(50.0)
    with pytest.raises(measure.MeasureError):
        fits.sensor_offset(skews, [60.0] * len(skews), [50.0] * len(skews), 2.5)
    with pytest.raises(measure.MeasureError):
        fits.sensor_offset(skews, [50 - skew for skew in skews], [50 + skew for skew in skews], 2.5)


def test_set_threshold_from_an_outward_sweep():
    assert fits.set_threshold([1.0, 2.0, 3.0, 4.0], [False, False, True, True]) == pytest.approx(2.5)
    assert fits.set_threshold([4.0, 1.0, 3.0, 2.0], [True, False, True, False]) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        fits.set_threshold([1.0, 2.0, 3.0], [False, True, False])
    with pytest.raises(measure.MeasureError):
        fits.set_threshold([1.0, 2.0], [False, False])


def test_crossing_run_finds_where_a_sweep_clears_and_leaves():
    skews = [-8.0, -6.0, -4.0, -2.0, 0.0, 2.0]
    first, leave = fits.crossing_run(skews, [True, True, False, False, True, True])
    assert first == -4.0
    assert leave == (-2.0, 0.0)
    with pytest.raises(measure.MeasureError):
        fits.crossing_run(skews, [True] * 6)
    with pytest.raises(measure.MeasureError):
        fits.crossing_run(skews, [True, False, False, False, False, False])
    with pytest.raises(measure.MeasureError):
        fits.crossing_run(skews, [True, False, True, False, True, True])
    with pytest.raises(measure.MeasureError):
        fits.crossing_run(skews, [False, False, True, True, True, True])


def sensor_model(skew, state, upper=1.0, lower=-6.0, dead=1.5, offset=-3.0):
    """A sensor whose outside sets beyond upper or lower and clears only dead ps inside them."""
    if skew > upper or skew < lower:
        state = True
    elif lower + dead < skew < upper - dead:
        state = False
    up = 50 + 0.6 * (skew - offset)
    down = 50 - 0.5 * (skew - offset)
    return state, {"asked": skew, "skew": skew, "up": up, "down": down, "lead": skew > offset, "outside": state}


def sweep_pairs(sweeps):
    pairs = []
    for skews in sweeps.values():
        state = True
        for cycle, skew in enumerate(skews):
            state, pair = sensor_model(skew, state)
            if cycle >= fits.SENSOR_SETTLE_CYCLES:
                pairs.append(pair)
    return pairs


def test_sensor_windows_from_synthetic_sweeps():
    sweeps = fits.coarse_sweeps()
    assert sweeps["sweep"][fits.SENSOR_SETTLE_CYCLES] == -12.5 and sweeps["sweep"][-1] == -12.5
    runs = fits.coarse_runs(sweep_pairs(sweeps))
    assert runs["rising"]["leave"] == (0.0, 2.5)
    assert runs["falling"]["leave"] == (-5.0, -7.5)
    refine = fits.refine_sweeps(runs)["refine"]
    centre = refine[0]
    assert -6.0 + 1.5 < centre < 1.0 - 1.5
    steps = fits.SENSOR_SETTLE_CYCLES + 1
    assert all(0.0 < skew < 2.5 for skew in refine[steps:steps + 2])
    assert refine[steps + 2] == centre
    assert all(-7.5 < skew < -5.0 for skew in refine[steps + 3:])
    figures = fits.sensor_figures(runs, sweep_pairs({"refine": refine}))
    assert figures["offset"] == pytest.approx(-3.0)
    assert figures["reset"] == pytest.approx(50.0)
    assert figures["window_a"] == pytest.approx(1.0, abs=0.42)
    assert figures["window_b"] == pytest.approx(6.0, abs=0.42)
    assert figures["clear_a"] == pytest.approx(1.0 - 1.5, abs=1.25)
    assert figures["clear_b"] == pytest.approx(6.0 - 1.5, abs=1.25)


def test_sensor_lead_with_the_wrong_sign_fails():
    pairs = sweep_pairs(fits.coarse_sweeps())
    pairs[0]["lead"] = not pairs[0]["lead"]
    with pytest.raises(measure.MeasureError):
        fits.sensor_figures(fits.coarse_runs(pairs), [])


def sensor_data(sweeps, skews_seen, outside_after):
    """Leaves, UP, DN, lead and outside of each copy, for the given skews in ps."""
    stop = fits.sensor_stop(sweeps)
    moments = grid(stop)
    data = {"time": moments}
    for copy, skews in sweeps.items():
        falls_a = [fits.SENSOR_FIRST_FALL + 100e-12 + cycle * fits.PERIOD for cycle in range(len(skews))]
        falls_b = [moment + skew * PS for moment, skew in zip(falls_a, skews_seen[copy])]
        up, down, lead, outside = [], [], [], []
        for cycle, (edge_a, edge_b) in enumerate(zip(falls_a, falls_b)):
            end = max(edge_a, edge_b) + 40e-12
            up += [(edge_a + 15e-12, True), (end, False)]
            down += [(edge_b + 15e-12, True), (end, False)]
            lead.append((end, edge_a < edge_b))
            outside.append((end, outside_after(skews_seen[copy][cycle])))
        data[f"v(leaf_{copy}_a)"] = clock(moments, falls_a)
        data[f"v(leaf_{copy}_b)"] = clock(moments, falls_b)
        data[f"v(up_{copy})"] = wave(moments, up)
        data[f"v(dn_{copy})"] = wave(moments, down)
        data[f"v(lead_{copy})"] = wave(moments, lead)
        data[f"v(outside_{copy})"] = wave(moments, outside)
    return data


def test_sensor_pairs_read_skew_widths_and_flags():
    sweeps = {"upper": [0.0, 0.0, 0.0, 2.0, -3.0]}
    data = sensor_data(sweeps, {"upper": [0.0, 0.0, 0.5, 2.5, -3.0]}, lambda skew: abs(skew) > 2)
    pairs = fits.sensor_pairs(data, VDD, sweeps)
    assert [pair["skew"] for pair in pairs] == pytest.approx([0.5, 2.5, -3.0], abs=1e-3)
    assert [pair["asked"] for pair in pairs] == [0.0, 2.0, -3.0]
    assert [pair["up"] - pair["down"] for pair in pairs] == pytest.approx([0.5, 2.5, -3.0], abs=1e-3)
    assert [pair["lead"] for pair in pairs] == [True, True, False]
    assert [pair["outside"] for pair in pairs] == [False, True, True]
    assert fits.skew_error(pairs) == pytest.approx((0.5 + 0.5) / 3, abs=1e-3)
    del data["v(dn_upper)"]
    with pytest.raises(measure.MeasureError):
        fits.sensor_pairs(data, VDD, sweeps)


def test_sensor_pairs_fail_on_a_missing_leaf_edge():
    sweeps = {"upper": [0.0, 0.0, 0.0, 2.0]}
    data = sensor_data(sweeps, {"upper": [0.0, 0.0, 0.0, 2.0]}, lambda skew: False)
    data["v(leaf_upper_b)"] = [VDD] * len(data["time"])
    with pytest.raises(measure.MeasureError):
        fits.sensor_pairs(data, VDD, sweeps)


# lines

def line_delay_ps(band, offset):
    return 130 + 8 * band - 250 * offset + 1200 * offset * offset


def line_data(late_exit=False):
    """The line deck's columns for lines with known delays: tree A 100 ps (0.2 ps more a band), tree B 127 ps."""
    moments = grid(fits.LINE_STOP)
    levels = [offset for offset, count in zip(fits.OFFSETS, fits.LEVEL_EDGES) for _ in range(count)]
    clock_falls = [fits.LINE_FIRST_FALL + edge * fits.PERIOD for edge in range(fits.LINE_EDGES)]
    buffered = [moment + 18 * PS for moment in clock_falls]
    data = {"time": moments, "v(vc)": [0.42] * len(moments)}
    for index in range(fits.LINE_BUFFERS):
        data[f"v(buf{index}_in)"] = clock(moments, clock_falls)
        for out in ("a", "b", "div"):
            data[f"v(buf{index}_{out})"] = clock(moments, buffered)
    divider_rise = buffered[3] + fits.PERIOD / 2 + 80 * PS
    data["v(clk_logic)"] = wave(moments, [(divider_rise, True), (divider_rise + 1e-9, False)])
    for name, band, tree_b, raised, _ in fits.LINE_COPIES:
        shift = -4.0 if raised else 0.0
        line = [moment + (line_delay_ps(band, offset) + shift) * PS for moment, offset in zip(buffered, levels)]
        tree = 127.0 if tree_b else 100.0 + 0.2 * (band - 4) - (7.0 if raised else 0.0)
        data[f"v(line_{name})"] = clock(moments, line)
        data[f"v(leaf_{name})"] = clock(moments, [moment + tree * PS for moment in line])
        exit_ps = 230.0 if late_exit else 40.0
        data[f"v(xline_{name}.x3)"] = clock(moments, [moment + exit_ps * PS for moment in buffered])
    return data


def test_line_figures_and_records_recover_known_delays():
    figures = fits.line_figures(line_data(), VDD)
    assert figures["buffer"] == pytest.approx(18 * PS, abs=1e-15)
    assert figures["divider"] == pytest.approx(80 * PS, abs=1e-15)
    assert [delay / PS for delay in figures["line"]["band7"]] == pytest.approx([line_delay_ps(7, x) for x in fits.OFFSETS], abs=1e-3)
    assert figures["tree"]["band4"] == pytest.approx(127 * PS, abs=1e-15)
    held = {"idle": 0.0, "down": -7e-6, "down_plus": -8e-6, "down_minus": -6e-6, **{f"trim{trim}": 1e-6 * (8 + trim) for trim in fits.TRIMS}}
    sensor = {"reset": 50.0, "offset": -3.0, "window_a": 1.0, "window_b": 6.0}
    bias = {"vmid": 0.42, "vc_hi": 0.52, "vc_lo": 0.32, "held": held}
    record, (rms, worst) = fits.records(bias | {"held_b": -12e-6}, figures, (-0.36, 0.4), 0.125, sensor)
    assert record["tree"] == pytest.approx([100.0, 127.0], abs=1e-3)
    # each line carries its own tree's difference from tree A
    assert record["line 7"] == pytest.approx([130 + 56 + 0.6, -250, 1200], abs=1e-3)
    assert record["line 4"] == pytest.approx([130 + 32, -250, 1200], abs=1e-3)
    assert record["line_vdd"][0] == pytest.approx(-4.0 / fits.SUPPLY_STEP, abs=0.05)
    assert record["tree_vdd"][0] == pytest.approx(-7.0 / fits.SUPPLY_STEP, abs=0.05)
    assert rms < 1e-3 and worst < 1e-3
    assert record["divider"] == pytest.approx([80.0], abs=1e-3)


def test_line_figures_fail_when_vc_steps_on_an_edge():
    with pytest.raises(measure.MeasureError):
        fits.line_figures(line_data(late_exit=True), VDD)


def without_first_pulses(data, name, count):
    falls = measure.crossings(data["time"], data[f"v(line_{name})"], VDD / 2, "fall")
    data[f"v(line_{name})"] = clock(data["time"], falls[count:])
    return data


def test_line_figures_pair_from_the_end_when_a_line_loses_its_first_pulse():
    figures = fits.line_figures(without_first_pulses(line_data(), "band7", 1), VDD)
    assert figures["lost"]["band7"] == 1 and figures["lost"]["band6"] == 0
    assert [delay / PS for delay in figures["line"]["band7"]] == pytest.approx([line_delay_ps(7, x) for x in fits.OFFSETS], abs=1e-3)


def test_line_figures_pair_the_tree_from_the_end_when_it_loses_the_first_pulse():
    data = line_data()
    falls = measure.crossings(data["time"], data["v(leaf_band6)"], VDD / 2, "fall")
    data["v(leaf_band6)"] = clock(data["time"], falls[1:])
    figures = fits.line_figures(data, VDD)
    assert figures["lost"]["band6"] == 1
    assert figures["tree"]["band6"] == pytest.approx(100.4 * PS, abs=1e-15)


def test_line_figures_fail_when_a_read_edge_is_lost_or_an_edge_added():
    lost = fits.read_edges()[0] + 1
    with pytest.raises(measure.MeasureError, match="band7"):
        fits.line_figures(without_first_pulses(line_data(), "band7", lost), VDD)
    data = line_data()
    falls = measure.crossings(data["time"], data["v(line_band3)"], VDD / 2, "fall")
    data["v(line_band3)"] = clock(data["time"], falls + [falls[-1] + fits.PERIOD])
    with pytest.raises(measure.MeasureError, match="band3"):
        fits.line_figures(data, VDD)


def test_line_figures_fail_when_lines_are_paired_a_period_apart():
    # band 7 a period slower than band 6 is a lost edge that the count cannot see
    data = line_data()
    falls = measure.crossings(data["time"], data["v(line_band7)"], VDD / 2, "fall")
    data["v(line_band7)"] = clock(data["time"], [fall + fits.PERIOD for fall in falls])
    with pytest.raises(measure.MeasureError):
        fits.line_figures(data, VDD)


def test_line_figures_fail_when_a_tree_loses_a_pulse_after_the_first():
    data = line_data()
    falls = measure.crossings(data["time"], data["v(leaf_band6)"], VDD / 2, "fall")
    data["v(leaf_band6)"] = clock(data["time"], falls[:5] + falls[6:])
    with pytest.raises(measure.MeasureError):
        fits.line_figures(data, VDD)


def test_line_figures_fail_when_neighbouring_trees_differ_by_half_a_period():
    data = line_data()
    falls = measure.crossings(data["time"], data["v(leaf_band6)"], VDD / 2, "fall")
    data["v(leaf_band6)"] = clock(data["time"], [fall + 130 * PS for fall in falls])
    with pytest.raises(measure.MeasureError, match="band6"):
        fits.line_figures(data, VDD)


def test_line_figures_fail_on_a_missing_column():
    data = line_data()
    del data["v(leaf_band6)"]
    with pytest.raises(measure.MeasureError):
        fits.line_figures(data, VDD)


def test_line_figures_fail_on_a_garbled_table(tmp_path):
    table = tmp_path / "lines.dat"
    table.write_text(" time v(buf0_in)\n 0 0\n 1e-12 oops\n 2e-12 0.7\n")
    with pytest.raises(measure.MeasureError):
        fits.line_figures(measure.read_table(table), VDD)
    with pytest.raises(measure.MeasureError):
        fits.line_figures(measure.read_table(tmp_path / "missing.dat"), VDD)


# pump

def test_pump_records_from_held_currents():
    held = {"idle": -2e-12, "down": -8.8e-6, "down_plus": -10.3e-6, "down_minus": -7.5e-6,
            **{f"trim{trim}": 1e-6 * (8 + trim) for trim in fits.TRIMS}}
    records = fits.pump_records(held, -11e-6, (-0.36, 0.3), 0.11)
    # 12 uA at trim 4 gives 0.36 V/ns, so each uA is 0.03 V/ns
    assert records["pump"] == pytest.approx([0.24, 0.03])
    assert records["pump_cal"] == pytest.approx([0.11])
    # DN at +8 and -8 against 0: (10.3 - 7.5) / 8.8 / 16 a step
    assert records["pump_balance"] == pytest.approx([2.8 / 8.8 / 16])
    assert records["pump_mismatch"] == pytest.approx([8.8 / 12])
    assert records["pump_leak"] == pytest.approx([2e-12 * 0.03e6])
    # 33.3 fF on VCA and 36.7 fF on VCB
    assert records["cap"] == pytest.approx([(11 / 0.3) / (12 / 0.36)])
    with pytest.raises(measure.MeasureError):
        fits.pump_records(held | {"down": 8.8e-6}, -11e-6, (-0.36, 0.3), 0.11)
    with pytest.raises(measure.MeasureError):
        fits.pump_records(held | {"trim0": -1e-6}, -11e-6, (-0.36, 0.3), 0.11)
    with pytest.raises(measure.MeasureError):
        fits.pump_records(held, 11e-6, (-0.36, 0.3), 0.11)
    # the balance swapped: DN falls as the code rises
    with pytest.raises(measure.MeasureError):
        fits.pump_records(held | {"down_plus": -7.5e-6, "down_minus": -10.3e-6}, -11e-6, (-0.36, 0.3), 0.11)
    for share in (0.0, 1.2):
        with pytest.raises(measure.MeasureError):
            fits.pump_records(held, -11e-6, (-0.36, 0.3), share)


def test_pump_slopes_need_vca_falling_and_vcb_rising():
    moments = grid(fits.PUMP_STOP)
    vca = [0.42 + fits.PUMP_START - 0.36e9 * max(moment - fits.PUMP_ON - 20e-12, 0.0) for moment in moments]
    vcb = [0.42 - fits.PUMP_START + 0.3e9 * max(moment - fits.PUMP_ON - 20e-12, 0.0) for moment in moments]
    data = {"time": moments, "v(vca)": vca, "v(vcb)": vcb}
    assert fits.pump_slopes(data, 0.42) == pytest.approx([-0.36, 0.3])
    with pytest.raises(measure.MeasureError):
        fits.pump_slopes(data | {"v(vca)": vcb, "v(vcb)": vca}, 0.42)
    with pytest.raises(measure.MeasureError):
        fits.pump_slopes({"time": moments, "v(vca)": vca}, 0.42)


# decks and the parameter file

NETLIST = """.subckt inner a b vdd vss extra=0
Nm1 b a vss vss nmos_rvt nfin=1 l=20n
.ends
.subckt outer in out
+ vdd vss
x1 in mid vdd vss inner
.ends
"""


def test_instances_follow_the_port_order_of_the_netlist():
    ports = fits.subckt_ports(NETLIST)
    assert ports == {"inner": ["a", "b", "vdd", "vss"], "outer": ["in", "out", "vdd", "vss"]}
    card = fits.instance("xo", "outer", ports, {"vss": "0", "out": "y", "in": "x", "vdd": "vdd"})
    assert card == "xo x y vdd 0 outer"
    assert fits.instance("xi", "inner", ports, {"a": "p", "b": "q", "vdd": "vdd", "vss": "0"}, "extra=1") == "xi p q vdd 0 inner extra=1"
    with pytest.raises(measure.MeasureError):
        fits.instance("xo", "outer", ports, {"in": "x", "out": "y", "vdd": "vdd"})
    with pytest.raises(measure.MeasureError):
        fits.instance("xo", "outer", ports, {"in": "x", "out": "y", "vdd": "vdd", "vss": "0", "spare": "z"})
    with pytest.raises(measure.MeasureError):
        fits.instance("xm", "missing", ports, {})


def test_band_and_trim_codes():
    assert [fits.gray(band) for band in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert fits.band_nets(4) == {"band0": "0", "band1": "vdd", "band2": "vdd"}
    assert fits.band_nets(1) == {"band0": "vdd", "band1": "0", "band2": "0"}
    assert fits.trim_nets(4) == {"trim0": "0", "trim1": "0", "trim2": "vdd", "trim3": "0"}
    assert fits.trim_nets(15) == {f"trim{bit}": "vdd" for bit in range(4)}
    assert fits.balance_nets(0) == {f"bal{bit}": "0" for bit in range(6)}
    assert fits.balance_nets(-1) == {f"bal{bit}": "vdd" for bit in range(6)}
    assert fits.balance_nets(5) == {"bal0": "vdd", "bal1": "0", "bal2": "vdd", "bal3": "0", "bal4": "0", "bal5": "0"}
    assert fits.balance_nets(-16) == {"bal0": "0", "bal1": "0", "bal2": "0", "bal3": "0", "bal4": "vdd", "bal5": "vdd"}
    assert fits.balance_nets(16) == {"bal0": "0", "bal1": "0", "bal2": "0", "bal3": "0", "bal4": "vdd", "bal5": "0"}
    assert fits.balance_nets(-32) == {"bal0": "0", "bal1": "0", "bal2": "0", "bal3": "0", "bal4": "0", "bal5": "vdd"}
    assert fits.balance_nets(31) == {"bal0": "vdd", "bal1": "vdd", "bal2": "vdd", "bal3": "vdd", "bal4": "vdd", "bal5": "0"}
    for code in (-33, 32):
        with pytest.raises(measure.MeasureError):
            fits.balance_nets(code)


def test_staircase_reads_the_last_edge_of_each_level():
    assert fits.read_edges()[-1] == fits.LINE_EDGES - 1
    assert len(fits.read_edges()) == len(fits.OFFSETS)
    steps = fits.line_steps()
    assert [edge for edge, _ in steps] == fits.read_edges()[:-1]
    assert all(fits.LINE_FIRST_FALL + edge * fits.PERIOD < moment < fits.LINE_FIRST_FALL + (edge + 1) * fits.PERIOD
               for edge, moment in steps)


def test_check_temperature_reads_the_log(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Doing analysis at TEMP = 50.000000 and TNOM = 27.000000\n")
    fits.check_temperature(log, 50.0)
    with pytest.raises(measure.MeasureError):
        fits.check_temperature(log, 0.0)
    log.write_text("no analysis\n")
    with pytest.raises(measure.MeasureError):
        fits.check_temperature(log, 50.0)


def test_write_params_in_the_model_format(tmp_path):
    result = fits.Fits("tt", 0.7, [0.0, 50.0], records=[{"buffer": [16.2], "line 3": [127.0, -300.0, 1200.0]},
                                                         {"buffer": [17.1], "line 3": [128.0, -290.0, 1100.0]}])
    path = tmp_path / "params.txt"
    fits.write_params(path, result)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and "bench/fits.py" in lines[0] and "tt" in lines[0]
    assert lines[1].startswith("#")
    assert lines[2:6] == ["corner tt", "vdd 0.7", "fit_temp 0 0", "fit_temp 1 50"]
    assert "buffer 1 17.1" in lines
    assert "line 0 3 127 -300 1200" in lines
    for line in lines[2:]:
        words = line.split()
        assert words[0] == "corner" or all(float(word) == float(word) for word in words[1:])


def test_fit_fails_on_a_bad_corner_or_netlist(tmp_path):
    with pytest.raises(measure.MeasureError):
        fits.fit("header.sp", str(tmp_path / "cells.sp"), 0.7, "t1", tmp_path, [25.0])
    with pytest.raises(measure.MeasureError):
        fits.fit("header.sp", str(tmp_path / "missing.sp"), 0.7, "tt", tmp_path, [25.0])
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST)
    with pytest.raises(measure.MeasureError):
        fits.fit("header.sp", str(netlist), 0.7, "tt", tmp_path, [25.0])


def test_stepped_runs_start_guided_then_fall_back_to_gmin_and_source(monkeypatch, tmp_path):
    asked = []

    def run_deck(folder, name, text, stop, temperature, result):
        asked.append(name)
        if name.endswith(("guided", "gmin")):
            raise measure.MeasureError("no dc point")
        return {"time": [0.0]}

    def run_ngspice(folder, name, text):
        asked.append(name)
        (folder / f"{name}.log").write_text("Initial Transient Solution\n-----\nNode Voltage\n----\nvdd 0.7\n\n")
    monkeypatch.setattr(fits, "run_deck", run_deck)
    monkeypatch.setattr(measure, "run_ngspice", run_ngspice)
    monkeypatch.setattr(fits, "shunted", lambda text, ohms=1e9: text)
    monkeypatch.setattr(fits, "with_nodesets", lambda text, levels: text)
    result = fits.Fits("tt", VDD, [25.0])
    assert fits.run_stepped(tmp_path, "deck", lambda name, stepping: stepping, 1e-12, 25.0, result) == {"time": [0.0]}
    assert asked == ["deck_shunt", "deck_guided", "deck_gmin", "deck_source"]
    asked.clear()
    monkeypatch.setattr(fits, "run_deck", lambda folder, name, *args: asked.append(name) or {"time": [1.0]})
    assert fits.run_stepped(tmp_path, "deck", lambda name, stepping: stepping, 1e-12, 25.0, result) == {"time": [1.0]}
    assert asked == ["deck_shunt", "deck_guided"]

    # a dc point that no start finds unshunted is read with the fine shunt, and a longer run is not
    asked.clear()

    def shunt_only(folder, name, *args):
        asked.append(name)
        if not name.endswith("fine"):
            raise measure.MeasureError("no dc point")
        return {"time": [2.0]}
    monkeypatch.setattr(fits, "run_deck", shunt_only)
    assert fits.run_stepped(tmp_path, "deck", lambda name, stepping: stepping, 1e-12, 25.0, result) == {"time": [2.0]}
    assert asked == ["deck_shunt", "deck_guided", "deck_gmin", "deck_source", "deck_fine"]
    asked.clear()
    with pytest.raises(measure.MeasureError):
        fits.run_stepped(tmp_path, "deck", lambda name, stepping: stepping, 1e-9, 25.0, result)
    assert "deck_fine" not in asked

    def failing(*args):
        raise measure.MeasureError("no dc point")
    monkeypatch.setattr(fits, "run_deck", failing)
    with pytest.raises(measure.MeasureError):
        fits.run_stepped(tmp_path, "deck", lambda name, stepping: stepping, 1e-12, 25.0, result)


def test_dc_run_reads_bias_and_held_currents(monkeypatch, tmp_path):
    def run_deck(folder, name, text, stop, temperature, result):
        saved = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
        values = {"v(vmid_idle)": 0.42, "v(vc_hi_idle)": 0.52, "v(vc_lo_idle)": 0.32, "v(nb_min_idle)": 0.35,
                  "v(nb_band_idle)": 0.29, "i(viref_idle)": 10e-6, "i(vhold_idle_a)": 3e-12, "i(vhold_idle_b)": 2e-12,
                  "i(vhold_trim4_b)": -11e-6, "i(vhold_down_a)": -11e-6}
        return {"time": [0.0]} | {name: [values.get(name, 1e-6)] for name in saved}
    monkeypatch.setattr(fits, "run_deck", run_deck)
    netlist = Path(__file__).resolve().parent.parent / "spice"
    ports = fits.subckt_ports("".join((netlist / f"{cell}.sp").read_text()
                                      for cell in ("replica_bias", "charge_pump", "delay_line", "vc_monitor")))
    bias = fits.dc_run(tmp_path, "fit0", "header.sp", "cells.sp", ports, VDD, 25.0, fits.Fits("tt", VDD, [25.0]))
    assert bias["vmid"] == 0.42 and bias["vc_hi"] == 0.52 and bias["nb_band"] == 0.29
    assert bias["iref"] == 10e-6
    assert bias["held"]["idle"] == 3e-12 and bias["held"]["down"] == -11e-6 and bias["held"]["trim15"] == 1e-6
    assert bias["held_b"] == -11e-6


DC_DECK = "abaskew fits: bias and pump at dc\nvsup vdd 0 0.7\n.option method=trap\n.tran 1p 3e-09 0 1p\n.end\n"


def test_shunted_adds_the_shunt_and_cuts_the_run_to_its_initial_point():
    text = fits.shunted(DC_DECK)
    assert ".option method=trap rshunt=1e+09 noopiter\n" in text
    assert ".tran 1p 2e-12 0 1p\n" in text


def test_fine_shunt_is_a_hundred_gohm():
    assert ".option method=trap rshunt=1e+11 noopiter\n" in fits.shunted(DC_DECK, fits.FINE_SHUNT)


def test_shunted_without_an_option_line_fails():
    with pytest.raises(measure.MeasureError):
        fits.shunted(DC_DECK.replace(".option method=trap\n", ""))


def test_with_nodesets_places_every_level_before_the_options():
    levels = {f"n{index:02d}": 0.01 * index for index in range(20)}
    text = fits.with_nodesets(DC_DECK, levels)
    lines = text.splitlines()
    sets = [line for line in lines if line.startswith(".nodeset ")]
    assert len(sets) == 3
    assert lines.index(sets[-1]) < lines.index(".option method=trap")
    assert "v(n07)=0.07" in sets[0] and "v(n08)=0.08" in sets[1] and "v(n19)=0.19" in sets[2]


def test_with_nodesets_without_levels_fails():
    with pytest.raises(measure.MeasureError):
        fits.with_nodesets(DC_DECK, {})


def test_finer_runs_a_two_ps_deck_at_one_ps():
    deck = "\n".join(fits.deck_tail("lines", 3e-9, ["v(a)"]))
    slower = fits.finer(deck)
    assert ".tran 1e-12 3e-09 0 1e-12 uic" in slower.splitlines()
    assert ".tran 2e-12" not in slower


def test_finer_leaves_a_deck_already_at_one_ps_or_without_tran():
    deck = "\n".join(fits.deck_tail("lines", 3e-9, ["v(a)"], step=fits.SENSOR_STEP))
    assert fits.finer(deck) is None
    assert fits.finer("title\n.end\n") is None


def share_data(copy, step, stop=None):
    """VCB less VCA of one run, rising by one step at each update."""
    moments = [moment * 1e-12 for moment in range(int((stop or fits.SHARE_STOP) * 1e12))]
    updates = [sum(1 for update in range(fits.SHARE_UPDATES + 1) if moment > fits.SHARE_FIRST_END + update * fits.PERIOD)
               for moment in moments]
    return {"time": moments, f"v(vca_{copy})": [0.4 - count * step / 2 for count in updates],
            f"v(vcb_{copy})": [0.4 + count * step / 2 for count in updates]}


def test_cal_share_is_the_ratio_of_the_differential_steps():
    assert fits.cal_share(share_data("full", 8e-3), share_data("cal", 1e-3)) == pytest.approx(0.125)
    assert fits.cal_share(share_data("full", 4e-3), share_data("cal", 1e-3)) == pytest.approx(0.25)
    # the net width moving VC the wrong way, with cal or without
    with pytest.raises(measure.MeasureError):
        fits.cal_share(share_data("full", -8e-3), share_data("cal", 1e-3))
    with pytest.raises(measure.MeasureError):
        fits.cal_share(share_data("full", 8e-3), share_data("cal", -1e-3))
    # the runs swapped, a run that ends before the last read, or one without VCA
    with pytest.raises(measure.MeasureError):
        fits.cal_share(share_data("cal", 1e-3), share_data("full", 8e-3))
    with pytest.raises(measure.MeasureError):
        fits.cal_share(share_data("full", 8e-3), share_data("cal", 1e-3, stop=fits.share_reads()[1] - 5e-12))
    data = share_data("cal", 1e-3)
    del data["v(vca_cal)"]
    with pytest.raises(measure.MeasureError):
        fits.cal_share(share_data("full", 8e-3), data)


def test_share_pulses_end_together_and_differ_by_the_net_width():
    def highs(text):
        values = [float(word) for word in text[4:-1].split()]
        points = list(zip(values[0::2], values[1::2]))
        rises = [moment for (moment, volts), (_, before) in zip(points[1:], points) if volts > before]
        falls = [moment for (moment, volts), (_, before) in zip(points[1:], points) if volts < before]
        return rises, falls
    wide, narrow = highs(fits.share_pulses(True, VDD)), highs(fits.share_pulses(False, VDD))
    assert wide[1] == pytest.approx(narrow[1])
    assert len(wide[0]) == fits.SHARE_UPDATES + 1
    assert [a - b for a, b in zip(narrow[0], wide[0])] == pytest.approx([fits.SHARE_NET] * (fits.SHARE_UPDATES + 1))
