import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import line  # noqa: E402
import measure  # noqa: E402
import netlists  # noqa: E402

VDD = 0.7
PS = 1e-12
T = line.PERIOD


def grid(stop, step=1e-12):
    return [index * step for index in range(int(stop / step) + 1)]


def wave(moments, events, first=0.0, edge=10e-12):
    """Piecewise-linear levels from (time, volts) targets, each reached over one edge centred on its time."""
    values, level, pending = [], first, sorted(events)
    start_level = first
    for moment in moments:
        while pending and moment >= pending[0][0] + edge / 2:
            start_level = level = pending.pop(0)[1]
        if pending and moment > pending[0][0] - edge / 2:
            when, target = pending[0]
            level = start_level + (target - start_level) * (moment - (when - edge / 2)) / edge
        values.append(level)
    return values


def clock_events(rises, high=T / 2):
    return [event for rise in rises for event in ((rise, VDD), (rise + high, 0.0))]


# phases

def test_distinct_phases_counts_within_tolerance_and_round_the_period():
    values = [0.0, 0.4 * PS, 20 * PS, 20.5 * PS, 100 * PS, T - 0.3 * PS, T + 40 * PS]
    # 0, 0.4 and 249.7 ps are one phase round the period; 290 ps is 40 ps
    assert line.distinct_phases(values, T) == 4
    assert line.distinct_phases([], T) == 0
    assert line.distinct_phases([k * T / 17 for k in range(17)], T) == 17


def test_phases_after_the_last_clock_rise():
    rises = [10 * PS + k * T for k in range(6)]
    found = line.phases([10 * PS + 2 * T + 30 * PS, 10 * PS + 4 * T + 200 * PS], rises, T)
    assert found == pytest.approx([30 * PS, 200 * PS])
    with pytest.raises(measure.MeasureError):
        line.phases([5 * PS], rises, T)
    with pytest.raises(measure.MeasureError):
        line.phases([10 * PS + 8 * T], rises, T)


def test_band_changes_decode_gray_bits_and_direction():
    moments = grid(2e-9)
    walk = [(300 * PS, 1), (700 * PS, 2), (1100 * PS, 3), (1500 * PS, 2)]
    bits = []
    for bit in range(3):
        events, level = [], 0
        for when, band in walk:
            now = line.gray(band) >> bit & 1
            if now != level:
                events.append((when, VDD if now else 0.0))
                level = now
        bits.append(wave(moments, events))
    found = line.band_changes(moments, bits, VDD)
    assert [(before, after) for _, before, after in found] == [(0, 1), (1, 2), (2, 3), (3, 2)]
    assert [when for when, _, _ in found] == pytest.approx([when for when, _ in walk], abs=1 * PS)


def test_band_changes_fail_on_two_bits_at_once():
    moments = grid(1e-9)
    # gray 000 to 011 moves band 0 to band 2 in one change
    bits = [wave(moments, [(400 * PS, VDD)]), wave(moments, [(400 * PS, VDD)]), [0.0] * len(moments)]
    with pytest.raises(measure.MeasureError):
        line.band_changes(moments, bits, VDD)


def test_levels_at_interpolates_and_refuses_outside():
    assert line.levels_at([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], [0.5, 1.5, 2.0]) == pytest.approx([0.5, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        line.levels_at([0.0, 1.0], [0.0, 1.0], [1.5])


# runts

def runts_of(events, stop=3e-9):
    moments = grid(stop)
    return line.runts(moments, wave(moments, events), VDD, T / 2, 0.0, stop)


def test_clean_clock_has_no_runt():
    assert runts_of(clock_events([100 * PS + k * T for k in range(10)])) == 0


def test_narrow_high_and_low_pulses_are_runts():
    events = clock_events([100 * PS + k * T for k in range(10)])
    # pulse 3 is 60 ps wide, under 75 ps
    events = [(when, level) for when, level in events if when != 100 * PS + 3 * T + T / 2] + [(100 * PS + 3 * T + 60 * PS, 0.0)]
    assert runts_of(events) == 1
    # a low gap of 50 ps between pulses 5 and 6
    events = clock_events([100 * PS + k * T for k in range(6)]) + \
        clock_events([100 * PS + 5 * T + T / 2 + 50 * PS + k * T for k in range(4)])
    assert runts_of(events) == 1


def test_pulse_short_of_ninety_percent_is_a_runt():
    events = clock_events([100 * PS + k * T for k in range(8)])
    events.append((100 * PS + 8 * T, 0.55))
    events.append((100 * PS + 8 * T + T / 2, 0.0))
    events += clock_events([100 * PS + k * T for k in range(9, 11)])
    assert runts_of(events) == 1


def test_dip_that_turns_back_before_half_vdd_is_a_runt():
    events = clock_events([100 * PS + k * T for k in range(8)])
    events += [(100 * PS + 2 * T + 60 * PS, 0.45), (100 * PS + 2 * T + 80 * PS, VDD)]
    assert runts_of(events) == 1


def test_runts_refuse_a_garbled_waveform():
    with pytest.raises(measure.MeasureError):
        line.runts([0.0, 1.0, 2.0], [0.0, 1.0], VDD, T / 2, 0.0, 2.0)


# lost and added edges

def test_edge_errors_count_lost_added_and_disabled_edges():
    inputs = [k * T for k in range(20)]
    delays = [180 * PS] * 20
    outputs = [edge + 180 * PS + 3 * PS for edge in inputs]
    enabled = [True] * 20
    assert line.edge_errors(inputs, enabled, outputs, delays, T) == 0
    assert line.edge_errors(inputs, enabled, outputs[:7] + outputs[8:], delays, T) == 1
    assert line.edge_errors(inputs, enabled, sorted(outputs + [outputs[9] + 40 * PS]), delays, T) == 1
    # a delay past one period is still paired with its own input edge
    late = [edge + 300 * PS for edge in inputs]
    assert line.edge_errors(inputs, enabled, late, [300 * PS] * 20, T) == 0
    # an expected delay 150 ps short gives each output edge to the next input edge, so the first is lost
    assert line.edge_errors(inputs, enabled, late, [150 * PS] * 20, T) == 1
    # two disabled inputs: one passes an edge, the other rightly does not
    enabled = [True] * 5 + [False, False] + [True] * 13
    assert line.edge_errors(inputs, enabled, outputs[:6] + outputs[7:], delays, T) == 1


def test_edge_errors_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        line.edge_errors([0.0, T], [True], [100 * PS], [100 * PS, 100 * PS], T)
    with pytest.raises(measure.MeasureError):
        line.edge_errors([], [], [], [], T)


# pump pulses

def test_long_pulses_counted_in_the_window_only():
    moments = grid(2e-9)
    events = [(100 * PS, VDD), (150 * PS, 0.0), (400 * PS, VDD), (600 * PS, 0.0), (1200 * PS, VDD), (1900 * PS, 0.0)]
    found = line.whole_pulses(moments, wave(moments, events), VDD / 2, moments[-1])
    assert [round(width / PS) for _, width in found] == [50, 200, 700]
    assert line.long_pulses(found, 0.0, 1e-9, T / 2) == 1
    assert line.long_pulses(found, 300 * PS, 2e-9, T / 2) == 2
    assert line.pulses_within(found, 0.0, 1e-9) == 2
    # a pulse still high at the end of the run ends there
    found = line.whole_pulses(moments, wave(moments, [(1800 * PS, VDD)]), VDD / 2, moments[-1])
    assert found[0][1] == pytest.approx(200 * PS, abs=1 * PS)


# static figures

def delays_of(base, step, fine, steps=None):
    """Delays at VCA low, vmid and high on every band; band b is slowed by the sum of its steps."""
    steps = steps or [step] * 7
    found = {}
    for band in range(8):
        centre = base + sum(steps[:band])
        found[band] = [centre + fine / 2, centre, centre - fine / 2]
    return found


def test_fine_ranges_and_band_steps():
    delays = delays_of(100 * PS, 10 * PS, 60 * PS)
    assert all(value == pytest.approx(60 * PS) for value in line.fine_ranges(delays).values())
    assert line.band_steps(delays, 1) == pytest.approx([10 * PS] * 7)
    with pytest.raises(measure.MeasureError):
        line.fine_ranges({})


def test_band_overlap_known_answer():
    # two bands of 60 ps fine range 10 ps apart share 50 ps
    assert line.band_overlap(delays_of(100 * PS, 10 * PS, 60 * PS)) == pytest.approx(50 / 60 * 100)
    # bands 70 ps apart leave a 10 ps gap
    assert line.band_overlap(delays_of(100 * PS, 70 * PS, 60 * PS)) == pytest.approx(-10 / 60 * 100)


@pytest.mark.parametrize("wide", [0, 6])
def test_band_overlap_picks_the_worst_pair_wherever_it_is(wide):
    steps = [10 * PS] * 7
    steps[wide] = 40 * PS
    assert line.band_overlap(delays_of(100 * PS, 10 * PS, 60 * PS, steps)) == pytest.approx(20 / 60 * 100)


def test_band_overlap_refuses_gapped_bands():
    delays = delays_of(100 * PS, 10 * PS, 60 * PS)
    del delays[3]
    with pytest.raises(measure.MeasureError):
        line.band_overlap(delays)


def test_correction_spans_known_answer_and_sign():
    # line A over VCA low to high, line B mirrored (VCB high to low)
    # band 7 of line A is 10 ps slower than the steps give
    delays_a = delays_of(100 * PS, 10 * PS, 60 * PS, [10 * PS] * 6 + [20 * PS])
    delays_b = {band: list(reversed(values)) for band, values in delays_of(110 * PS, 10 * PS, 60 * PS).items()}
    positive, negative = line.correction_spans(delays_a, delays_b, 4, 1)
    # preset 150 - 140 = 10 ps; B band 7 slow less A band 0 fast is 210 - 70 = 140 ps, 130 ps above the preset;
    # B band 0 fast less A band 7 slow is 80 - 210 = -130 ps, 140 ps below it
    assert positive == pytest.approx(130 * PS)
    assert negative == pytest.approx(140 * PS)
    swapped = line.correction_spans(delays_b, delays_a, 4, 1)
    assert swapped == pytest.approx((negative, positive))


def test_correction_spans_refuse_unequal_levels():
    delays_a = delays_of(100 * PS, 10 * PS, 60 * PS)
    delays_b = {band: values[:2] for band, values in delays_a.items()}
    with pytest.raises(measure.MeasureError):
        line.correction_spans(delays_a, delays_b, 4, 1)


def test_wake_bands_choose_the_smallest_skew_past_fifty_two_ps():
    leaf = {"a": delays_of(300 * PS, 10 * PS, 60 * PS), "b": delays_of(311 * PS, 10 * PS, 60 * PS)}
    band_a, band_b, skew = line.wake_bands({"leaf": leaf})
    # B on band 7 is 81 ps behind A on band 0; A on band 2 leaves 61 ps and band 3 only 51 ps, short of 52
    assert (band_a, band_b) == (2, 7)
    assert skew == pytest.approx(61 * PS)


def test_clock_to_q_and_nearest_distance():
    rises = [k * T for k in range(5)]
    assert line.clock_to_q(rises, [T + 40 * PS, 3 * T + 55 * PS], T) == pytest.approx([40 * PS, 55 * PS])
    assert line.nearest_distance([T + 40 * PS, 3 * T - 20 * PS], rises) == pytest.approx(20 * PS)
    with pytest.raises(measure.MeasureError):
        line.nearest_distance([], rises)


def test_sweep_figures_fail_on_missing_columns():
    with pytest.raises(measure.MeasureError):
        line.sweep_figures({"time": [0.0, 1e-12, 2e-12]}, VDD)


# decks

def test_clock_has_rounded_edges_through_the_source_impedance():
    source, resistor = line.clock_source("clk", VDD, 3 * T)
    assert source.startswith("vclk clk_src 0 pwl(0 0 ")
    values = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()]
    moments, volts = values[0::2], values[1::2]
    assert all(later > moment for moment, later in zip(moments, moments[1:]))
    # first rise: 20 ps from low to high through the rounded corners, then high for the rest of the half period
    start = moments.index(line.FIRST_RISE)
    assert volts[start:start + 5] == pytest.approx([0.0, 0.146 * VDD, 0.5 * VDD, 0.854 * VDD, VDD], abs=1e-4)
    assert moments[start + 4] - moments[start] == pytest.approx(line.EDGE)
    assert volts[start + 5] == pytest.approx(VDD) and moments[start + 5] == pytest.approx(line.FIRST_RISE + T / 2)
    assert resistor == "rclk clk_src clk {200*res_scale}"


# schedules

def test_every_band_change_meets_seventeen_phases():
    times = line.switch_times()
    bands = line.band_walk()
    seen = {}
    for before, after, moment in zip([line.SWITCH_WALK[0]] + bands, bands, times):
        assert abs(after - before) == 1
        seen.setdefault((before, after), []).append((moment - line.FIRST_RISE) % T)
    assert len(seen) == 14
    assert min(line.distinct_phases(values, T) for values in seen.values()) == line.SWITCH_PHASES


def test_run_toggles_at_sixteen_phases_with_time_to_stop():
    times = line.toggle_times()
    for column in range(2):
        assert line.distinct_phases([(moment[column] - line.FIRST_RISE) % T for moment in times], T) == line.TOGGLES
    # run stays high and low for more than a period, so the flop samples every toggle
    assert all(fall - rise > T for rise, fall in times)
    assert all(later[0] - fall > T for (_, fall), later in zip(times, times[1:]))


def test_releases_at_sixteen_phases_a_window_apart():
    times = line.release_times()
    assert line.distinct_phases([(moment - line.FIRST_RISE) % T for moment in times], T) == line.RELEASES
    assert all(later - moment > (line.RELEASE_WINDOW_CYCLES + 1) * T for moment, later in zip(times, times[1:]))


# the bench and its flop

def test_bench_fails_without_its_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7", SIGNOFF_CORNER="tt", SIGNOFF_TEMP="25")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "line.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "line bench failed" in done.stderr


def test_run_retime_is_transistors_with_a_reason_on_every_device():
    path = ROOT / "spice" / "run_retime.sp"
    assert netlists.subckt_names(path) == ["run_retime"]
    assert netlists.offending(path) == []
    assert netlists.unscaled_passives(path) == []
    devices = [text for text in path.read_text().splitlines() if text[:1].upper() == "N"]
    assert devices and all("$" in text for text in devices)


# seeds

def test_own_delay_moves_the_anchor_to_the_outputs():
    inputs = [k * T for k in range(6)]
    outputs = [edge + 320 * PS for edge in inputs[1:]]
    assert line.own_delay(inputs, outputs, 280 * PS, T) == pytest.approx(320 * PS)
    # a line 70 ps faster than the anchor is not paired with the input before
    assert line.own_delay(inputs, [edge + 210 * PS for edge in inputs], 280 * PS, T) == pytest.approx(210 * PS)
    assert line.own_delay(inputs, [], 280 * PS, T) == pytest.approx(280 * PS)
    with pytest.raises(measure.MeasureError):
        line.own_delay([], outputs, 280 * PS, T)


def test_leaf_read_counts_and_reads_from_the_source_edge():
    sources = [k * T for k in range(10)]
    inputs = [edge + 20 * PS for edge in sources[2:8]]
    enabled = [False, False, True, True, True, True]
    outputs = [edge + 330 * PS for edge in inputs[2:]]
    errors, delay = line.leaf_read(inputs, enabled, outputs, sources, 280 * PS, T)
    assert errors == 0
    assert delay == pytest.approx(350 * PS)
    # the last edge lost: counted, and no delay read
    errors, delay = line.leaf_read(inputs, enabled, outputs[:-1], sources, 280 * PS, T)
    assert (errors, delay) == (1, None)
    # an edge from a disabled input is added
    errors, _ = line.leaf_read(inputs, enabled, [inputs[1] + 330 * PS] + outputs, sources, 280 * PS, T)
    assert errors == 1


def test_leaf_read_counts_every_edge_of_a_stopped_line():
    sources = [k * T for k in range(10)]
    inputs = [edge + 20 * PS for edge in sources[2:8]]
    enabled = [False] + [True] * 5
    assert line.leaf_read(inputs, enabled, [], sources, 280 * PS, T) == (5, None)
    # a line that passes one pulse and stops
    assert line.leaf_read(inputs, enabled, [inputs[1] + 300 * PS], sources, 280 * PS, T) == (4, None)


def seed_data(stopped=False, run_q_rises=True):
    """One die: both line inputs clocked, line A's leaf 300 ps behind its input with the rise 10 ps later,
    line B's 320 ps behind, or stopped."""
    moments = grid(2.0e-9, 0.5e-12)
    rises = [line.FIRST_RISE + 15 * PS + k * T for k in range(7)]
    clock = wave(moments, clock_events(rises))
    run_on = line.SEED_RUN_RISE + T / 2
    run_q = wave(moments, [(run_on, VDD)] if run_q_rises else [])
    # pulses that the retimed run lets through open on a rise with run_q high
    passing = [rise for rise in rises if run_q_rises and rise > run_on]
    leaf_a = wave(moments, [event for rise in passing for event in ((rise + 310 * PS, VDD), (rise + T / 2 + 300 * PS, 0.0))])
    leaf_b = [0.0] * len(moments) if stopped else \
        wave(moments, [event for rise in passing for event in ((rise + 320 * PS, VDD), (rise + T / 2 + 320 * PS, 0.0))])
    return {"time": moments, "v(x1001.a)": clock, "v(x1001.b)": clock, "v(x1001.run_q)": run_q,
            "v(x1001.leafa)": leaf_a, "v(x1001.leafb)": leaf_b}


SEED_ANCHORS = {("a", "rise"): 280 * PS, ("a", "fall"): 280 * PS, ("b", "rise"): 290 * PS, ("b", "fall"): 290 * PS}


def test_seed_point_reads_both_edges_of_a_running_die():
    found = line.seed_point(seed_data(), VDD, 1001, SEED_ANCHORS)
    assert all(errors == 0 for errors, _ in found.values())
    # the source's edges cross half the supply 10 ps after they start and the line inputs 5 ps after that
    assert found["a", "rise"][1] == pytest.approx(315 * PS, abs=0.5 * PS)
    assert found["a", "fall"][1] == pytest.approx(305 * PS, abs=0.5 * PS)
    assert found["b", "fall"][1] == pytest.approx(325 * PS, abs=0.5 * PS)


def test_seed_point_counts_a_stopped_line():
    found = line.seed_point(seed_data(stopped=True), VDD, 1001, SEED_ANCHORS)
    assert found["a", "rise"][0] == 0
    assert found["b", "rise"][0] >= line.SEED_EDGES and found["b", "fall"][0] >= line.SEED_EDGES
    assert found["b", "rise"][1] is None and found["b", "fall"][1] is None


def test_seed_point_counts_a_die_whose_flop_never_starts_the_lines():
    found = line.seed_point(seed_data(run_q_rises=False), VDD, 1001, SEED_ANCHORS)
    assert all(errors >= line.SEED_EDGES - 1 for errors, _ in found.values())
    assert all(delay is None for _, delay in found.values())


def test_seed_point_fails_on_a_missing_column():
    data = seed_data()
    del data["v(x1001.leafb)"]
    with pytest.raises(measure.MeasureError):
        line.seed_point(data, VDD, 1001, SEED_ANCHORS)


def test_rise_skew_is_the_rise_less_the_fall_difference():
    delays = {("a", "rise"): 200 * PS, ("a", "fall"): 190 * PS, ("b", "rise"): 230 * PS, ("b", "fall"): 205 * PS}
    # rises 30 ps apart, falls 15 ps apart
    assert line.rise_skew(delays) == pytest.approx(15 * PS)
    swapped = {("a", "rise"): 190 * PS, ("a", "fall"): 200 * PS, ("b", "rise"): 205 * PS, ("b", "fall"): 230 * PS}
    assert line.rise_skew(swapped) == pytest.approx(-15 * PS)


def test_range_left_takes_the_smaller_end():
    slow = {"a": 300 * PS, "b": 320 * PS}
    fast = {"a": 140 * PS, "b": 150 * PS}
    # slow B less fast A is 180 ps and fast B less slow A -150 ps: 164 and 166 ps about a preset of 16 ps
    assert line.range_left(slow, fast, 16 * PS) == pytest.approx(164 * PS)
    # 190 and 140 ps about -10 ps
    assert line.range_left(slow, fast, -10 * PS) == pytest.approx(140 * PS)


def test_worst_seed_keeps_the_sign_in_either_order():
    assert line.worst_seed({1001: 3.0, 1002: -7.0, 1003: 5.0}) == (1002, -7.0)
    assert line.worst_seed({1001: -5.0, 1002: 7.0, 1003: 3.0}) == (1002, 7.0)
    assert line.worst_seed({1003: 2.0, 1001: -2.0}) == (1001, -2.0)
    with pytest.raises(measure.MeasureError):
        line.worst_seed({})


def seed_reads(skews, stopped=()):
    """Reads of seeds whose lines differ only in the rising delay of line B at the preset point."""
    reads = {}
    for seed, skew in skews.items():
        good = {("a", "rise"): (0, 200 * PS), ("a", "fall"): (0, 200 * PS), ("b", "rise"): (0, 216 * PS + skew),
                ("b", "fall"): (0, 216 * PS)}
        slow = {("a", "rise"): (0, 300 * PS), ("a", "fall"): (0, 300 * PS), ("b", "rise"): (0, 320 * PS), ("b", "fall"): (0, 320 * PS)}
        fast = {("a", "rise"): (0, 140 * PS), ("a", "fall"): (0, 140 * PS), ("b", "rise"): (0, 150 * PS), ("b", "fall"): (0, 150 * PS)}
        if seed in stopped:
            slow[("b", "fall")] = (3, None)
            slow[("b", "rise")] = (2, None)
        reads[seed] = {line.CI_POINTS["preset"]: good, line.CI_POINTS["slow"]: slow, line.CI_POINTS["fast"]: fast}
    return reads


def test_seed_figures_known_answer():
    figures, losing = line.seed_figures(seed_reads({1001: 4 * PS, 1002: -9 * PS, 1003: 2 * PS}), 16 * PS)
    assert figures["seeds"] == 3 and figures["seeds_run"] == 3 and losing == []
    assert figures["seed_missing_edges"] == 0
    assert figures["seed_rise_skew_max_ps"] == pytest.approx(9)
    assert figures["seed_rise_skew_sign"] == -1 and figures["seed_rise_skew_seed"] == 1002
    assert figures["seed_rise_skew_mean_ps"] == pytest.approx(-1)
    assert figures["seed_rise_skew_sigma_ps"] == pytest.approx(7, abs=0.01)
    assert figures["seed_delay_difference_max_ps"] == pytest.approx(0, abs=1e-9)
    # slow B less fast A 180 ps is 164 above the preset of 16 ps; fast B less slow A -150 ps is 166 below
    assert figures["seed_range_left_ps"] == pytest.approx(164)


def test_seed_figures_count_a_stopped_line_and_leave_its_seed_out():
    figures, losing = line.seed_figures(seed_reads({1001: 4 * PS, 1002: -9 * PS, 1003: 2 * PS}, stopped=(1002,)), 16 * PS)
    assert figures["seed_missing_edges"] == 5
    assert figures["seed_missing_edges_b7_vc_lo"] == 5 and figures["seed_missing_edges_b0_vc_hi"] == 0
    assert losing == [1002] and figures["seed_missing_seeds"] == 1
    assert figures["seeds"] == 2 and figures["seed_range_seeds"] == 2
    # its preset point still reads
    assert figures["seed_rise_skew_seeds"] == 3


def test_seed_figures_with_no_seed_give_no_worst():
    reads = seed_reads({1001: 0.0}, stopped=(1001,))
    reads[1001][line.CI_POINTS["preset"]][("a", "fall")] = (3, None)
    figures, _ = line.seed_figures(reads, 16 * PS)
    assert figures["seeds"] == 0
    assert "seed_rise_skew_max_ps" not in figures and "seed_range_left_ps" not in figures


def test_null_skew_interpolates_the_falling_null():
    levels = [0.3, 0.4, 0.5]
    # line A's fall speeds up 100 ps/V, B's the same, B 12 ps behind at vmid: with VCA up and VCB down by x
    # the difference is 12 ps + 2 * 100 ps/V * x, zero at x = -60 mV
    fall_a = [210 * PS, 200 * PS, 190 * PS]
    fall_b = [222 * PS, 212 * PS, 202 * PS]
    # rises 10 ps later than falls on B only
    rise_a = list(fall_a)
    rise_b = [value + 10 * PS for value in fall_b]
    assert line.null_skew(levels, fall_a, fall_b, rise_a, rise_b, 0.4) == pytest.approx(10 * PS)
    # the lines swapped meet at x = +60 mV with the rising difference reversed
    assert line.null_skew(levels, fall_b, fall_a, rise_b, rise_a, 0.4) == pytest.approx(-10 * PS)
    # a rising difference that moves with VC is read where the falls meet, not at vmid
    rise_b = [value + 10 * PS + offset for value, offset in zip(fall_b, (6 * PS, 0.0, -6 * PS))]
    # at x = -60 mV VCB is 0.46 V, 3.6 ps below its vmid offset
    assert line.null_skew(levels, fall_a, fall_b, rise_a, rise_b, 0.4) == pytest.approx(6.4 * PS)


def test_null_skew_none_outside_the_window_and_garbled_input_fails():
    levels = [0.3, 0.4, 0.5]
    fall_a = [210 * PS, 200 * PS, 190 * PS]
    far = [value + 50 * PS for value in fall_a]
    assert line.null_skew(levels, fall_a, far, fall_a, far, 0.4) is None
    with pytest.raises(measure.MeasureError):
        line.null_skew(levels, fall_a, far[:2], fall_a, far, 0.4)
    with pytest.raises(measure.MeasureError):
        line.null_skew([0.5, 0.4, 0.3], fall_a, far, fall_a, far, 0.4)


def test_spread_needs_two_seeds():
    assert line.spread([1.0, 3.0]) == pytest.approx((2.0, 2 ** 0.5))
    with pytest.raises(measure.MeasureError):
        line.spread([1.0])


def test_reads_round_trip_and_refuse_garbled_files(tmp_path):
    reads = seed_reads({1001: 4 * PS, 1002: -9 * PS})
    levels = {seed: {"vmid": 0.4, "vc_lo": 0.3, "vc_hi": 0.5} for seed in reads}
    line.save_reads(tmp_path / "one.json", reads, levels, 16 * PS)
    loaded, loaded_levels, preset = line.load_reads([tmp_path / "one.json"])
    assert loaded == reads and loaded_levels == levels and preset == pytest.approx(16 * PS)
    # the same point twice
    with pytest.raises(measure.MeasureError):
        line.load_reads([tmp_path / "one.json", tmp_path / "one.json"])
    (tmp_path / "bad.json").write_text('{"preset": 1e-11, "levels": {}, "reads": {"1001": {"4": {}}}}')
    with pytest.raises(measure.MeasureError):
        line.load_reads([tmp_path / "bad.json"])
    (tmp_path / "cut.json").write_text((tmp_path / "one.json").read_text()[:200])
    with pytest.raises(measure.MeasureError):
        line.load_reads([tmp_path / "cut.json"])
    with pytest.raises(measure.MeasureError):
        line.load_reads([tmp_path / "none.json"])
    with pytest.raises(measure.MeasureError):
        line.load_reads([])


def test_merge_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "line.py"), "merge", str(tmp_path / "none.json")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "line bench failed" in done.stderr


def test_bench_refuses_an_unknown_mode():
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "line.py"), "band9"], capture_output=True, text=True)
    assert done.returncode == 2


def cells_text():
    return "\n".join((ROOT / "spice" / f"{cell}.sp").read_text()
                     for cell in ("input_buffer", "delay_line", "tile_tree", "run_retime", "replica_bias", "charge_pump"))


def test_seed_decks_take_each_seed_its_own_copies_and_levels(tmp_path):
    text = cells_text()
    ports = line.seed_ports(fits.subckt_ports(text), [1001, 1002])
    corner = line.Corner("header.spice", "cells.spice", tmp_path, VDD, "tt", 25.0)
    cells = line.seed_cells(text, ports, [1001])
    levels = {1001: {"nb_min": 0.31, "nb_band": 0.27, "vmid": 0.4, "vc_lo": 0.2951, "vc_hi": 0.51}}
    deck = line.seed_deck("seeds", corner, ports, cells, levels, 7, "vc_lo", [1001], 2e-9)
    for name in ("delay_line_a_s1001", "delay_line_b_s1001", "run_retime_s1001"):
        assert f".subckt {name} " in deck
    assert "vvc_1001 vc_1001 0 0.2951" in deck
    assert "x1001 clk_src run_src vc_1001 nb_min_1001 nb_band_1001 0 0 vdd vdd seed_die_s1001" in deck
    bias = line.seed_bias_deck("bias", corner, ports, text, [1001, 1002], "gmin")
    assert bias.count("replica_bias_s100") == 4
    assert "Nref_1002 iref_1002 iref_1002 0 0 nmos_rvt" in bias


def test_reference_load_is_the_pump_diode():
    assert line.reference_load(cells_text())[1:4] == ["iref", "iref", "vss"]
    with pytest.raises(measure.MeasureError):
        line.reference_load(".subckt charge_pump iref vss\nNx a iref vss vss nmos_rvt nfin=2\n.ends\n")


def band_reads(fall_a, fall_b, rise_a, rise_b, band=4):
    """Reads of one seed on one band at the three VC levels."""
    return {(band, level): {("a", "fall"): (0, fall_a[index]), ("b", "fall"): (0, fall_b[index]),
                            ("a", "rise"): (0, rise_a[index]), ("b", "rise"): (0, rise_b[index])}
            for index, level in enumerate(line.LEVEL_NAMES)}


def test_null_figures_known_answer_and_counts():
    levels = {seed: {"vc_lo": 0.3, "vmid": 0.4, "vc_hi": 0.5} for seed in (1001, 1002, 1003, 1004)}
    fall_a = [210 * PS, 200 * PS, 190 * PS]
    fall_b = [222 * PS, 212 * PS, 202 * PS]
    reads = {1001: band_reads(fall_a, fall_b, fall_a, [value + 10 * PS for value in fall_b]),
             1002: band_reads(fall_a, fall_b, [value + 4 * PS for value in fall_a], fall_b),
             1003: band_reads(fall_a, [value + 50 * PS for value in fall_b], fall_a, fall_b),
             1004: band_reads(fall_a, fall_b, fall_a, fall_b)}
    reads[1004][4, "vc_hi"][("b", "rise")] = (2, None)
    figures = line.null_figures(reads, levels)
    assert figures["seed_null_skew_seeds"] == 2
    assert figures["seed_null_skew_max_ps"] == pytest.approx(10)
    assert figures["seed_null_skew_sign"] == 1
    assert (figures["seed_null_skew_seed"], figures["seed_null_skew_band"]) == (1001, 4)
    assert figures["seed_null_skew_mean_ps"] == pytest.approx(3)
    assert figures["seed_null_outside"] == 1 and figures["seed_null_unread"] == 1


def test_anchors_read_line_b_at_the_mirrored_level():
    sweep = {"line_rise": {"a": {7: [300e-12, 200e-12, 150e-12]}, "b": {7: [160e-12, 210e-12, 310e-12]}},
             "line_fall": {"a": {7: [290e-12, 190e-12, 140e-12]}, "b": {7: [150e-12, 200e-12, 300e-12]}},
             "tree": {"a": {7: 60e-12}, "b": {7: 80e-12}}}
    anchors = line.point_anchors(sweep, 7, "vc_lo")
    assert anchors["a", "rise"] == pytest.approx(360e-12) and anchors["a", "fall"] == pytest.approx(350e-12)
    assert anchors["b", "rise"] == pytest.approx(390e-12) and anchors["b", "fall"] == pytest.approx(380e-12)


def test_source_edges_cross_half_way_through_the_clock_edges():
    rises, falls = line.source_edges("rise", 1e-9), line.source_edges("fall", 1e-9)
    assert rises[0] == pytest.approx(line.FIRST_RISE + line.EDGE / 2)
    assert falls[0] == pytest.approx(line.FIRST_RISE + T / 2 + line.EDGE / 2)
    assert rises[1] - rises[0] == pytest.approx(T)
