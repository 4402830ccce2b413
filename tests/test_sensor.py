import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import mismatch  # noqa: E402
import sensor  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sensor"
PS = 1e-12
GAIN = 9.6e-18


def staircase(zero, gain=GAIN, skews=(-24.0, -12.0, 0.0, 12.0, 24.0)):
    return list(skews), [gain * (skew - zero) for skew in skews]


def held_currents(moments, pulses):
    """Currents into VCA and VCB of a pump held at vmid: each (start, width, amps) pulse sinks from VCA and
    sources into VCB for a positive current (UP) and the reverse for a negative one (DN)."""
    into_a, into_b = [], []
    for moment in moments:
        amps = sum(current for start, width, current in pulses if start <= moment < start + width)
        into_a.append(-amps)
        into_b.append(amps)
    return into_a, into_b


def test_zero_skew_known_answer():
    skews, charges = staircase(-3.5)
    assert sensor.zero_skew(skews, charges) == pytest.approx(-3.5, abs=1e-9)
    skews, charges = staircase(7.25)
    assert sensor.zero_skew(skews, charges) == pytest.approx(7.25, abs=1e-9)


def test_zero_skew_catches_a_swapped_sign():
    skews, charges = staircase(5.0)
    with pytest.raises(MeasureError, match="falls"):
        sensor.zero_skew(skews, [-charge for charge in charges])


def test_zero_skew_is_not_scaled_by_the_gain():
    skews, charges = staircase(4.0, gain=2 * GAIN)
    assert sensor.zero_skew(skews, charges) == pytest.approx(4.0, abs=1e-9)


def test_zero_skew_with_unequal_slopes_on_either_side():
    # UP pumps 10 % more than DN; the zero lies on the DN side and is read between its own steps
    skews = [-24.0, -12.0, 0.0, 12.0, 24.0]
    balance, charge_at_balance = 0.0, 30e-18
    charges = [charge_at_balance + (1.1 if skew > balance else 1.0) * GAIN * (skew - balance) for skew in skews]
    assert sensor.zero_skew(skews, charges) == pytest.approx(-charge_at_balance / GAIN, abs=1e-9)


def test_zero_skew_beyond_the_staircase_is_extrapolated():
    skews, charges = staircase(-40.0)
    assert sensor.zero_skew(skews, charges) == pytest.approx(-40.0, abs=1e-9)
    skews, charges = staircase(31.0)
    assert sensor.zero_skew(skews, charges) == pytest.approx(31.0, abs=1e-9)


def test_zero_skew_far_beyond_the_staircase_is_driven_at_the_reach():
    skews, charges = staircase(-284.0)
    zero = sensor.zero_skew(skews, charges)
    assert zero == pytest.approx(-284.0, abs=1e-9)
    assert sensor.within_reach(zero) == -sensor.FARTHEST_PS
    assert sensor.within_reach(-zero) == sensor.FARTHEST_PS
    assert sensor.within_reach(7.5) == 7.5


def test_a_charge_that_does_not_rise_puts_the_zero_at_the_reach():
    skews = [-40.0, 40.0]
    assert sensor.zero_or_reach(skews, [348e-18, 331e-18])[0] == -sensor.FARTHEST_PS
    assert sensor.zero_or_reach(skews, [-30e-18, -50e-18])[0] == sensor.FARTHEST_PS
    zero, note = sensor.zero_or_reach(skews, [-40e-18, 40e-18])
    assert zero == pytest.approx(0.0) and note is None
    with pytest.raises(MeasureError):
        sensor.zero_or_reach(skews, [float("nan"), 1e-17])


@pytest.mark.parametrize("charges", [[1e-17, float("nan"), 2e-17], [1e-17, 2e-17], []])
def test_zero_skew_refuses_garbled_input(charges):
    with pytest.raises(MeasureError):
        sensor.zero_skew([-12.0, 0.0, 12.0], charges)


def test_zero_skew_refuses_skews_out_of_order():
    with pytest.raises(MeasureError, match="rise"):
        sensor.zero_skew([0.0, -12.0, 12.0], [0.0, -1e-17, 1e-17])


def test_net_charge_of_known_pulses():
    moments = [step * 0.5 * PS for step in range(601)]
    # a 40 ps UP pulse and a 30 ps DN pulse of 10 uA: 10 ps of net UP, 100 aC
    into_a, into_b = held_currents(moments, [(50 * PS, 40 * PS, 10e-6), (60 * PS, 30 * PS, -10e-6)])
    charge = sensor.net_charge(moments, into_a, into_b, 0.0, 250 * PS)
    assert charge == pytest.approx(100e-18, rel=1e-3)
    # the same pulses the other way round give the opposite sign
    into_a, into_b = held_currents(moments, [(50 * PS, 30 * PS, 10e-6), (60 * PS, 40 * PS, -10e-6)])
    assert sensor.net_charge(moments, into_a, into_b, 0.0, 250 * PS) == pytest.approx(-100e-18, rel=1e-3)


def test_net_charge_takes_only_its_window():
    moments = [step * 0.5 * PS for step in range(1201)]
    into_a, into_b = held_currents(moments, [(50 * PS, 20 * PS, 10e-6), (300 * PS, 20 * PS, 10e-6)])
    assert sensor.net_charge(moments, into_a, into_b, 0.0, 250 * PS) == pytest.approx(200e-18, rel=1e-3)


def test_cycle_charge_outside_the_run_fails():
    moments = [step * PS for step in range(100)]
    with pytest.raises(MeasureError, match="outside the run"):
        measure.window_integral(moments, [1e-6] * 100, 50 * PS, 150 * PS, "charge window")


def test_width_balance_known_answer():
    skews = [-24.0, -12.0, 0.0, 12.0, 24.0]
    # UP widens with leaf A leading, from a 35 ps minimum; the balance is at +1.5 ps
    up = [35.0 + max(0.0, skew - 1.5) for skew in skews]
    down = [35.0 + max(0.0, 1.5 - skew) for skew in skews]
    assert sensor.width_balance(skews, up, down) == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(MeasureError):
        sensor.width_balance(skews, down, up)


def test_worst_offset_in_both_orders():
    assert sensor.worst_offset({1: 2.0, 2: -7.5, 3: 7.0}) == (2, -7.5)
    assert sensor.worst_offset({3: 7.0, 2: -7.5, 1: 2.0}) == (2, -7.5)
    assert sensor.worst_offset({1: -3.0, 2: 9.0}) == (2, 9.0)
    assert sensor.worst_offset({2: 9.0, 1: -3.0}) == (2, 9.0)
    with pytest.raises(MeasureError):
        sensor.worst_offset({})


def test_three_sigma_known_answer():
    values = [1.0, 3.0] * 10
    sigma = math.sqrt(sum((value - 2.0) ** 2 for value in values) / (len(values) - 1))
    assert sensor.three_sigma(values) == pytest.approx(2.0 + 3 * sigma)
    assert sensor.three_sigma([-value for value in values]) == pytest.approx(2.0 + 3 * sigma)
    with pytest.raises(MeasureError):
        sensor.three_sigma([1.0])


def test_window_threshold_known_answer():
    assert sensor.window_threshold([0, 1, 2, 3, 4, 5, 6], [False] * 5 + [True] * 2) == pytest.approx(4.5)
    with pytest.raises(MeasureError, match="never sets"):
        sensor.window_threshold([0, 1, 2], [False] * 3)
    with pytest.raises(MeasureError, match="clears again"):
        sensor.window_threshold([0, 1, 2, 3], [False, True, False, True])
    with pytest.raises(MeasureError, match="start"):
        sensor.window_threshold([0, 1, 2], [True, True, True])


def test_mismatch_reaches_every_device_and_is_fixed_by_the_seed():
    text = (CASES / "mismatch.sp").read_text()
    first = mismatch.mismatched(text, "skew_sensor", 1001)
    again = mismatch.mismatched(text, "skew_sensor", 1001)
    other = mismatch.mismatched(text, "skew_sensor", 1002)
    assert first == again and first != other
    assert first[0].split()[1] == "skew_sensor_s1001"
    devices = [line for line in first if line[0] in "Nn"]
    assert len(devices) == 3 and all("delvtrand=" in line for line in devices)
    # the sigma follows 20 mV / sqrt(nfin): draws on 16 fins spread a quarter as far as on one
    spread = {1: [], 16: []}
    for seed in range(400):
        for line in mismatch.mismatched(text, "skew_sensor", seed):
            words = line.split()
            if words[0] in ("Nsmall", "Nlarge"):
                value = float(words[-1].split("=")[1])
                spread[1 if words[0] == "Nsmall" else 16].append(value)
    small = math.sqrt(sum(value * value for value in spread[1]) / len(spread[1]))
    large = math.sqrt(sum(value * value for value in spread[16]) / len(spread[16]))
    assert small == pytest.approx(0.020, rel=0.15)
    assert large == pytest.approx(0.005, rel=0.15)


@pytest.mark.parametrize("name", ["missing_nfin.sp", "has_delvtrand.sp", "no_ends.sp"])
def test_mismatch_refuses_garbled_netlists(name):
    with pytest.raises(MeasureError):
        mismatch.mismatched((CASES / name).read_text(), "skew_sensor", 1001)


def test_mismatch_refuses_a_missing_cell():
    with pytest.raises(MeasureError, match="no whole subcircuit"):
        mismatch.mismatched((CASES / "mismatch.sp").read_text(), "charge_pump", 1001)


def test_pulse_count_and_gated_arms():
    moments = [step * PS for step in range(1001)]

    def train(starts):
        return [0.7 if any(start <= moment < start + 40 * PS for start in starts) else 0.0 for moment in moments]
    assert sensor.pulse_count(moments, train([100 * PS, 350 * PS]), 0.35, 0.0, 1000 * PS) == 2
    assert sensor.pulse_count(moments, train([100 * PS, 350 * PS]), 0.35, 200 * PS, 1000 * PS) == 1


def test_sensor_balance_known_answer():
    skews = [-10.0, 10.0]
    # a gain of 1.01 about a balance at -1.2 ps, from a 35 ps narrowest pulse
    up = [35.0 + max(0.0, 1.01 * (skew + 1.2)) for skew in skews]
    down = [35.0 + max(0.0, -1.01 * (skew + 1.2)) for skew in skews]
    balance, gain, narrowest = sensor.sensor_balance(skews, up, down)
    assert balance == pytest.approx(-1.2, abs=1e-9)
    assert gain == pytest.approx(1.01, abs=1e-9)
    assert narrowest == pytest.approx(35.0, abs=1e-9)


def test_sensor_balance_refuses_garbled_widths():
    with pytest.raises(MeasureError):
        sensor.sensor_balance([-10.0, 10.0], [45.0, 35.0], [35.0, 45.0])
    with pytest.raises(MeasureError):
        sensor.sensor_balance([-10.0, 10.0], [35.0, float("nan")], [45.0, 35.0])
    with pytest.raises(MeasureError):
        sensor.sensor_balance([-10.0, 10.0], [35.0], [45.0])


def test_charge_zero_adds_the_pump_offset_as_a_skew():
    assert sensor.charge_zero(-1.2, 1.0, 4.0) == pytest.approx(2.8)
    assert sensor.charge_zero(0.5, 2.0, -3.0) == pytest.approx(-1.0)
    with pytest.raises(MeasureError, match="gain"):
        sensor.charge_zero(0.0, -1.0, 3.0)
    with pytest.raises(MeasureError):
        sensor.charge_zero(0.0, 1.0, float("nan"))


def pump_run(zero_of, differences=sensor.OFFSET_DIFFERENCES_PS, amps=10e-6, width=35 * PS):
    """A pump run of every seed: ideal pulses that end together at each difference, with an offset charge that
    puts each seed's zero at zero_of(seed) ps of width difference."""
    # samples between the half-ps edges, so that no edge falls on a sample
    moments = [(step + 0.5) * 0.5 * PS for step in range(int(2 * sensor.pump_ends(differences)[-1] / PS) + 262)]
    data = {"time": moments}
    for seed in sensor.SEEDS:
        pulses = []
        for end, difference in zip(sensor.pump_ends(differences), differences):
            up = width + max(0.0, difference) * PS
            down = width + max(0.0, -difference) * PS
            offset = -zero_of(seed) * PS
            pulses += [(end - up, up, amps), (end - down, down, -amps),
                       (end + 10 * PS, abs(offset), amps if offset > 0 else -amps)]
        data[f"i(vhold_a_s{seed})"], data[f"i(vhold_b_s{seed})"] = held_currents(moments, pulses)
    return data


LABELS = [f"s{seed}" for seed in sensor.SEEDS]


def test_pump_offset_and_slope_from_ideal_pulses():
    # a pump that injects 25 aC of UP charge on every pair pumps no net charge where DN is 2.5 ps wider
    zero_of = lambda seed: -2.5 if seed == 1019 else 1.0 + (seed % 3) / 2  # noqa: E731
    charges = sensor.pump_charges(pump_run(zero_of), LABELS, sensor.OFFSET_DIFFERENCES_PS)
    zero, note, slope = sensor.offset_and_slope(charges["s1019"])
    assert note is None
    assert zero == pytest.approx(-2.5, abs=0.02)
    # 10 uA for each ps of net width
    assert slope == pytest.approx(10e-6 * PS, rel=0.01)
    assert sensor.offset_and_slope(charges["s1001"])[0] == pytest.approx(2.0, abs=0.02)
    assert sensor.offset_and_slope(charges["s1030"])[0] == pytest.approx(1.5, abs=0.02)
    assert sensor.charge_zero(1.0, 1.0, zero) == pytest.approx(-1.5, abs=0.02)
    with pytest.raises(MeasureError):
        sensor.offset_and_slope(charges["s1019"][:1])


def test_equal_pulse_offset_uses_the_slope_of_code_0():
    zero_of = lambda seed: -2.5 if seed == 1019 else 1.5  # noqa: E731
    slope = sensor.offset_and_slope(sensor.pump_charges(pump_run(zero_of), LABELS, sensor.OFFSET_DIFFERENCES_PS)["s1019"])[2]
    equal = sensor.pump_charges(pump_run(zero_of, sensor.EQUAL_DIFFERENCES_PS), LABELS, sensor.EQUAL_DIFFERENCES_PS)
    assert sensor.equal_pulse_offset(equal["s1019"], slope) == pytest.approx(-2.5, abs=0.02)
    assert sensor.equal_pulse_offset(equal["s1001"], slope) == pytest.approx(1.5, abs=0.02)
    # a slope of the wrong sign, and charges that are not one pair's
    with pytest.raises(MeasureError):
        sensor.equal_pulse_offset(equal["s1019"], -slope)
    with pytest.raises(MeasureError):
        sensor.equal_pulse_offset(equal["s1019"] * 2, slope)
    with pytest.raises(MeasureError):
        sensor.equal_pulse_offset([float("nan")], slope)


def test_pump_charges_with_swapped_holds_put_the_zero_at_the_reach():
    data = pump_run(lambda seed: 1.0)
    for seed in sensor.SEEDS:
        data[f"i(vhold_a_s{seed})"], data[f"i(vhold_b_s{seed})"] = data[f"i(vhold_b_s{seed})"], data[f"i(vhold_a_s{seed})"]
    zero, note, slope = sensor.offset_and_slope(sensor.pump_charges(data, LABELS, sensor.OFFSET_DIFFERENCES_PS)["s1001"])
    assert zero == -sensor.FARTHEST_PS and "falls" in note and slope < 0


def test_pump_charges_need_every_case():
    data = pump_run(lambda seed: 1.0)
    del data["i(vhold_b_s1030)"]
    with pytest.raises(MeasureError, match="no column"):
        sensor.pump_charges(data, LABELS, sensor.OFFSET_DIFFERENCES_PS)


def linear_offsets(start, per_code):
    """Offsets at equal pulses of a pump whose offset moves by per_code ps a balance step."""
    return lambda code: start + per_code * code


def searched(offset_of):
    """The search over several seeds, each with its own offset law, and the codes asked for."""
    asked = []

    def offsets_at(round_index, wanted):
        asked.append(wanted)
        return {(seed, code): offset_of[seed](code) for seed, code in wanted}

    ends, known = sensor.search_codes(offsets_at, {seed: law(0) for seed, law in offset_of.items()})
    return ends, known, asked


def test_balance_search_stops_at_the_first_change_of_sign_either_way():
    ends, known, asked = searched({1: linear_offsets(3.1, 0.7), 2: linear_offsets(-2.0, 0.7), 3: linear_offsets(0.3, 0.7),
                                   4: linear_offsets(-9.0, 0.6)})
    # 3.1 - 0.7 b changes sign past b = -4.43, -2.0 + 0.7 b past 2.86
    assert ends == {1: ("found", -5), 2: ("found", 3), 3: ("found", -1), 4: ("found", 15)}
    assert known[1][-4] > 0 > known[1][-5]
    assert known[2][2] < 0 < known[2][3]
    # the first round probes 8 steps towards a smaller offset
    assert sorted(asked[0]) == [(1, -8), (2, 8), (3, -8), (4, 8)]
    assert len(asked) <= 3


def test_balance_search_counts_a_seed_that_never_changes_sign_as_stuck():
    ends, known, _ = searched({1: linear_offsets(15.0, 0.3), 2: linear_offsets(-15.0, 0.3), 3: linear_offsets(2.0, -0.5)})
    assert ends[1] == ("stuck", -32) and known[1][-32] > 0
    assert ends[2] == ("stuck", 31) and known[2][31] < 0
    # a pump whose offset grows as it is stepped runs to its end as well
    assert ends[3] == ("stuck", -32)


def test_balance_search_refuses_garbled_offsets(monkeypatch):
    with pytest.raises(MeasureError):
        sensor.balance_search({1: 0.5})
    with pytest.raises(MeasureError):
        sensor.balance_search({0: 1.0, -33: -0.5})
    with pytest.raises(MeasureError):
        sensor.balance_search({0: -1.0, 32: 0.5})
    with pytest.raises(MeasureError):
        sensor.balance_search({0: float("nan")})
    with pytest.raises(MeasureError):
        sensor.search_codes(lambda round_index, wanted: {}, {1001: 2.0})
    # a search that has not ended when the rounds run out
    monkeypatch.setattr(sensor, "BALANCE_ROUNDS", 1)
    with pytest.raises(MeasureError, match="did not end"):
        sensor.search_codes(lambda round_index, wanted: {pair: -1.0 for pair in wanted}, {1001: 2.0})


def test_balance_search_known_answer_from_known_offsets():
    assert sensor.balance_search({0: 2.0}) == ("run", [-8])
    assert sensor.balance_search({0: -2.0}) == ("run", [8])
    assert sensor.balance_search({0: 2.0, -8: -2.0}) == ("run", [-3, -4])
    assert sensor.balance_search({0: 2.0, -8: -2.0, -4: -0.1, -3: 0.4}) == ("found", -4)
    # code 15 is no longer an end: the search extrapolates past it
    assert sensor.balance_search({0: -1.0, 15: -0.2}) == ("run", [18, 19])
    assert sensor.balance_search({0: -1.0, 31: -0.2}) == ("stuck", 31)
    assert sensor.balance_search({0: 1.0, -8: 0.6, -32: 0.1}) == ("stuck", -32)


def sensor_values(balance=-1.2, gain=1.01, narrowest=35.0):
    names, values = {}, {}
    for copy, _ in sensor.sensor_copies():
        for pin, sign in (("up", 1), ("dn", -1)):
            names[copy, pin] = [f"w_{pin}_{copy}_{cycle}" for cycle in range(len(sensor.SENSOR_SKEWS_PS))]
            for name, skew in zip(names[copy, pin], sensor.SENSOR_SKEWS_PS):
                values[name] = (narrowest + max(0.0, sign * gain * (skew - balance))) * PS
    return values, names


def test_read_sensors_known_answer():
    values, names = sensor_values()
    found = sensor.read_sensors(values, names)
    assert set(found) == {copy for copy, _ in sensor.sensor_copies()}
    assert found["s1001"]["balance"] == pytest.approx(-1.2, abs=1e-9)
    assert found["nominal"]["gain"] == pytest.approx(1.01, abs=1e-9)
    assert found["s1030"]["narrowest"] == pytest.approx(35.0, abs=1e-9)


def test_read_sensors_refuses_swapped_and_broken_pulses():
    values, names = sensor_values()
    swapped = {(copy, pin): names[copy, "dn" if pin == "up" else "up"] for copy, pin in names}
    with pytest.raises(MeasureError):
        sensor.read_sensors(values, swapped)
    values[names["s1005", "up"][0]] = 200 * PS
    with pytest.raises(MeasureError, match="whole pulse"):
        sensor.read_sensors(values, names)


def test_pulse_widths_in_ps():
    assert sensor.pulse_widths([35.5 * PS, 40 * PS]) == pytest.approx([35.5, 40.0])
    for width in (0.0, -3 * PS, sensor.PERIOD / 2):
        with pytest.raises(MeasureError):
            sensor.pulse_widths([width])


def test_read_measures_from_a_log():
    text = (CASES / "measures.log").read_text()
    values = sensor.read_measures(text, ["w_up_s1001_0", "qa_s1001_1", "out_upper0_2"])
    assert values["w_up_s1001_0"] == pytest.approx(3.5427e-11)
    assert values["qa_s1001_1"] == pytest.approx(-1.93e-16)
    assert values["out_upper0_2"] == pytest.approx(0.7)
    with pytest.raises(MeasureError, match="no measure"):
        sensor.read_measures(text, ["w_up_s1002_0"])
    with pytest.raises(MeasureError, match="not a number"):
        sensor.read_measures(text, ["w_dn_s1001_1"])
    with pytest.raises(MeasureError):
        sensor.read_measures(text, ["qb_s1001_0"])


def test_stuck_seeds_in_both_orders():
    outside = {"s1001_full": [True], "s1001_cal": [True], "s1002_full": [False], "s1002_cal": [True],
               "s1003_full": [True], "s1003_cal": [False], "s1004_full": [False], "s1004_cal": [False]}
    assert sensor.stuck_seeds(outside, [1001, 1002, 1003, 1004]) == {"full": [1001, 1003], "cal": [1001, 1002]}
    assert sensor.stuck_seeds(outside, [1004, 1003]) == {"full": [1003], "cal": []}
    with pytest.raises(KeyError):
        sensor.stuck_seeds(outside, [1005])
    outside["s1001_cal"] = [True, False]
    with pytest.raises(MeasureError, match="one read"):
        sensor.stuck_seeds(outside, [1001])


def test_read_outside_at_half_supply():
    names = {"s1001": ["out_s1001_0", "out_s1001_1"]}
    values = {"out_s1001_0": 0.36, "out_s1001_1": 0.34}
    assert sensor.read_outside(values, names, 0.7) == {"s1001": [True, False]}
    assert sensor.read_outside(values, {"s1001": ["out_s1001_1", "out_s1001_0"]}, 0.7) == {"s1001": [False, True]}
    with pytest.raises(KeyError):
        sensor.read_outside(values, {"s1002": ["out_s1002_0"]}, 0.7)


def test_window_edges_known_answer():
    outside = {"upper0": [False, False, False], "upper1": [False, True, True],
               "lower0": [False, False, True], "lower1": [False, True, True]}
    edges = sensor.window_edges(outside)
    assert edges["upper"] == pytest.approx(5.75)
    assert edges["lower"] == pytest.approx(-4.25)
    outside["upper0"] = [True, True, True]
    with pytest.raises(MeasureError, match="balance point"):
        sensor.window_edges(outside)


def test_zero_cases_stay_within_reach():
    zeros = {"full": {1001: -7.9, 1002: 3.0}, "cal": {1001: -284.0, 1002: 25.8}}
    assert sensor.zero_cases(zeros, [1001, 1002]) == [
        ("s1001_full", 1001, [-7.9], True), ("s1001_cal", 1001, [-sensor.FARTHEST_PS], True),
        ("s1002_full", 1002, [3.0], True), ("s1002_cal", 1002, [25.8], True)]


def test_released_levels_and_start_state():
    levels = sensor.released_levels({"xsen_nominal.ready": 0.69, "la_nominal": 0.7, "up_load_nominal": 0.7,
                                     "leaf_a": 0.7, "xsen_nominal.n1#dint": 0.1})
    assert levels == {"xsen.ready": 0.69, "la_": 0.7, "up_load_": 0.7}
    text = " ".join(sensor.start_state(levels, "s1003", 0.7, outside=True))
    assert "v(xsen_s1003.ready)=0.69" in text and "v(la_s1003)=0.7" in text and "v(up_load_s1003)=0.7" in text
    assert "v(out_s1003)=0.7" in text and "v(xsen_s1003.inside)=0 " in text + " "
    text = " ".join(sensor.start_state(levels, "arm2", 0.7))
    assert "v(out_arm2)=0 " in text + " " and "v(xsen_arm2.inside)=0.7" in text
    with pytest.raises(MeasureError, match="no node"):
        sensor.released_levels({"la_nominal": 0.7})


def gated_data(extra=None, early=None):
    moments = [step * PS for step in range(sensor.ARM_WATCH_CYCLES * 250 + 300)]
    data = {"time": moments}
    for phase in range(sensor.ARM_PHASES):
        starts = [sensor.arm_time(phase) + 30 * PS]
        if phase == extra:
            starts.append(starts[0] + sensor.PERIOD)
        if phase == early:
            starts.append(sensor.arm_time(phase) - 60 * PS)
        train = [0.7 if any(start <= moment < start + 40 * PS for start in starts) else 0.0 for moment in moments]
        data[f"v(up_arm{phase})"] = train
        data[f"v(dn_arm{phase})"] = train
    return data, moments[-1]


def test_gated_errors_counts_pairs_after_and_before_each_arm():
    data, stop = gated_data()
    assert sensor.gated_errors(data, stop, 0.7) == []
    data, stop = gated_data(extra=5)
    assert sensor.gated_errors(data, stop, 0.7) == [(5, [2, 2], [0, 0])]
    data, stop = gated_data(early=9)
    assert sensor.gated_errors(data, stop, 0.7) == [(9, [1, 1], [1, 1])]
    del data["v(dn_arm3)"]
    with pytest.raises(MeasureError, match="no column"):
        sensor.gated_errors(data, stop, 0.7)


def test_main_refuses_an_unknown_bench():
    with pytest.raises(MeasureError, match="usage"):
        sensor.main(["pump"])
    with pytest.raises(MeasureError, match="usage"):
        sensor.main(["gated", "tt"])


def leaf_level(expression, moment):
    body = expression.split("v = ", 1)[1].replace("time", repr(moment))
    return eval(body, {"min": min, "max": max})


def test_leaf_expression_follows_the_falling_clock():
    falls = [80 * PS, 333 * PS]
    line = sensor.leaf_expression("leaf_b_s1001", falls, 0.7)
    assert line.startswith("bleaf_b_s1001 leaf_b_s1001 0 v = ")
    # high, half way down, low, back high, and the second fall
    for moment, volts in ((0.0, 0.7), (90 * PS, 0.35), (150 * PS, 0.0), (195 * PS, 0.35), (210 * PS, 0.7), (343 * PS, 0.35),
                          (400 * PS, 0.0), (600 * PS, 0.7)):
        assert leaf_level(line, moment) == pytest.approx(volts, abs=1e-9)


def test_copies_follow_the_seeds_in_order():
    text = (CASES / "mismatch.sp").read_text()
    joined = mismatch.copies(text, "skew_sensor", (1002, 1001))
    assert joined == mismatch.mismatched(text, "skew_sensor", 1002) + mismatch.mismatched(text, "skew_sensor", 1001)
    assert joined[0].split()[1] == "skew_sensor_s1002"
    assert mismatch.copies(text, "skew_sensor", ()) == []


# each seed's own window

CENTRES = {1001: 0.0, 1002: -1.5}


def edge_probe(edges, asked=None):
    """outside_at for copies whose windows end at the given distances (upper, lower) about their centres;
    asked collects the copies of each round."""
    def outside_at(round_index, cases):
        found = {}
        for copy, seed, skews, outside in cases:
            assert not outside and len(skews) == 1
            side = copy.split("_")[1]
            upper, lower = edges[seed]
            found[copy] = [skews[0] - CENTRES[seed] > upper if side == "upper" else CENTRES[seed] - skews[0] > lower]
            if asked is not None:
                asked.setdefault(round_index, []).append(copy)
        return found
    return outside_at


def test_probe_window_brackets_known_edges():
    asked = {}
    brackets = sensor.probe_window(edge_probe({1001: (6.3, 5.2), 1002: (3.4, 7.7)}, asked), CENTRES)
    assert brackets[1001, "upper"] == (5.0, 8.0)
    assert brackets[1001, "lower"] == (5.0, 8.0)
    assert brackets[1002, "upper"] == (2.75, 3.5)
    assert brackets[1002, "lower"] == (5.0, 8.0)
    assert sensor.window_margin(brackets) == (1002, "upper", 2.75)
    assert len(asked[0]) == 4 and asked[1] == asked[2] == ["s1002_upper"]


def test_probe_window_refines_every_edge_nearer_than_the_first_probe():
    brackets = sensor.probe_window(edge_probe({1001: (4.6, 3.1), 1002: (6.0, 4.4)}), CENTRES)
    assert brackets[1001, "upper"] == (3.5, 5.0)
    assert brackets[1001, "lower"] == (2.75, 3.5)
    assert brackets[1002, "lower"] == (3.5, 5.0)
    assert brackets[1002, "upper"] == (5.0, 8.0)
    assert sensor.window_margin(brackets) == (1001, "lower", 2.75)


def test_window_margin_in_both_orders():
    brackets = sensor.probe_window(edge_probe({1001: (3.4, 7.7), 1002: (6.3, 5.2)}), CENTRES)
    assert sensor.window_margin(brackets) == (1001, "upper", 2.75)
    brackets = sensor.probe_window(edge_probe({1001: (7.7, 6.3), 1002: (5.2, 3.4)}), CENTRES)
    assert sensor.window_margin(brackets) == (1002, "lower", 2.75)


def test_probe_window_with_every_edge_beyond_the_first_probe_stops_after_one_round():
    asked = {}
    brackets = sensor.probe_window(edge_probe({1001: (20.0, 6.0), 1002: (5.5, 7.0)}, asked), CENTRES)
    assert set(brackets.values()) == {(5.0, 8.0)}
    assert sensor.window_margin(brackets) == (1001, "upper", 5.0)
    assert list(asked) == [0]


def test_probe_window_edge_at_the_balance_point():
    brackets = sensor.probe_window(edge_probe({1001: (6.0, 0.2), 1002: (5.5, 5.5)}), CENTRES)
    assert brackets[1001, "lower"] == (2.0, 2.75)
    assert sensor.window_margin(brackets) == (1001, "lower", 0.0)


def test_probe_cases_step_about_each_centre():
    brackets = {(seed, side): (2.0, 6.0) for seed in CENTRES for side in ("upper", "lower")}
    cases = sensor.probe_cases(CENTRES, brackets, [(1001, "upper"), (1002, "lower")])
    assert cases == [("s1001_upper", 1001, [4.0], False), ("s1002_lower", 1002, [-5.5], False)]


def test_probe_window_refuses_missing_or_uneven_levels():
    with pytest.raises(MeasureError, match="s1002"):
        sensor.probe_window(lambda round_index, cases: {"s1001_upper": [False], "s1001_lower": [False]}, CENTRES)
    with pytest.raises(MeasureError, match="one probe"):
        sensor.probe_window(lambda round_index, cases: {copy: [False, True] for copy, _, _, _ in cases}, CENTRES)


@pytest.mark.parametrize("bracket", [(3.0, 3.0), (5.0, 2.0), (-1.0, 2.0), (math.nan, 4.0)])
def test_window_margin_refuses_garbled_brackets(bracket):
    with pytest.raises(MeasureError):
        sensor.window_margin({(1001, "upper"): bracket})
    with pytest.raises(MeasureError):
        sensor.window_margin({})


def test_mismatch_gives_each_copy_of_a_cell_its_own_draw():
    text = (CASES / "mismatch.sp").read_text().replace("skew_sensor", "delay_line")
    line_a = mismatch.mismatched(text, "delay_line", 1001, "delay_line_a")
    line_b = mismatch.mismatched(text, "delay_line", 1001, "delay_line_b")
    assert line_a[0].split()[1] == "delay_line_a_s1001" and line_b[0].split()[1] == "delay_line_b_s1001"
    assert line_a[1:] != line_b[1:]
    assert mismatch.mismatched(text, "delay_line", 1001, "delay_line_a") == line_a
    with pytest.raises(MeasureError, match="no mismatch stream"):
        mismatch.mismatched(text, "delay_line", 1001)
    with pytest.raises(MeasureError, match="no mismatch stream"):
        mismatch.mismatched(text, "delay_line", 1001, "nokit_line")
