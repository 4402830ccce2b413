import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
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
