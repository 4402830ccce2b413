import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402
from test_measure import PERIOD, synthetic_run  # noqa: E402


# settled ripple

def test_ripple_is_the_spread_of_the_worse_edge_in_both_orders():
    falling, rising = [-2.0e-12, -2.6e-12, -2.2e-12], [-3.5e-12, -3.7e-12]
    assert loop.ripple({"fall": falling, "rise": rising}) == pytest.approx(0.6e-12)
    assert loop.ripple({"rise": rising, "fall": falling}) == pytest.approx(0.6e-12)
    assert loop.ripple({"fall": rising, "rise": falling}) == pytest.approx(0.6e-12)


def test_ripple_keeps_sign_out_of_the_spread():
    assert loop.ripple({"fall": [1e-12, -1e-12]}) == pytest.approx(2e-12)
    assert loop.ripple({"fall": [5e-12, 5e-12]}) == 0.0


@pytest.mark.parametrize("groups", [{}, {"fall": []}, {"fall": [1e-12], "rise": []}, {"fall": [1e-12, math.nan]}])
def test_ripple_fails_on_missing_or_garbled_skews(groups):
    with pytest.raises(measure.MeasureError):
        loop.ripple(groups)


# settled control voltages against the window

def test_window_margin_is_the_nearer_edge_in_both_orders():
    assert loop.window_margin([0.41, 0.39], 0.30, 0.50) == pytest.approx(0.09)
    assert loop.window_margin([0.39, 0.41], 0.30, 0.50) == pytest.approx(0.09)
    assert loop.window_margin([0.32, 0.45], 0.30, 0.50) == pytest.approx(0.02)
    assert loop.window_margin([0.45, 0.32], 0.30, 0.50) == pytest.approx(0.02)


def test_window_margin_is_negative_outside():
    assert loop.window_margin([0.40, 0.296], 0.30, 0.50) == pytest.approx(-0.004)
    assert loop.window_margin([0.51, 0.40], 0.30, 0.50) == pytest.approx(-0.01)


@pytest.mark.parametrize("values, low, high", [
    ([], 0.3, 0.5), ([0.4], 0.5, 0.3), ([0.4], 0.4, 0.4), ([0.4, math.nan], 0.3, 0.5),
])
def test_window_margin_fails_on_missing_or_garbled_input(values, low, high):
    with pytest.raises(measure.MeasureError):
        loop.window_margin(values, low, high)


# both figures from a whole run

def rippled_run(ripple_ps, vcb=0.40):
    """The known loop with leaf B ripple_ps later in the second half of every logic period from cycle 16 on."""
    data, _ = synthetic_run()
    moments, leaf_b = data["time"], data["v(leaf_b)"]
    lag = round(ripple_ps * 1e-12 / (moments[1] - moments[0]))

    def late(moment):
        cycle = int((moment - 60e-12) // PERIOD)
        return cycle >= 16 and cycle % 8 >= 4
    data["v(leaf_b)"] = [leaf_b[index - lag] if late(moment) else leaf_b[index] for index, moment in enumerate(moments)]
    data["v(vcb)"] = [vcb] * len(moments)
    return data


def test_judge_prints_the_settled_ripple():
    assert loop.judge(rippled_run(0), 0.7)["settled_ripple_ps"] == pytest.approx(0.0, abs=0.02)
    assert loop.judge(rippled_run(1), 0.7)["settled_ripple_ps"] == pytest.approx(1.0, abs=0.02)
    assert loop.judge(rippled_run(3), 0.7)["settled_ripple_ps"] == pytest.approx(3.0, abs=0.02)


def test_judge_prints_the_settled_vc_margin():
    # VCA at 0.44 V and VCB at 0.40 V in a window of 0.32 to 0.52 V
    assert loop.judge(rippled_run(0), 0.7)["settled_vc_margin_mv"] == pytest.approx(80.0, abs=0.01)
    assert loop.judge(rippled_run(0, vcb=0.30), 0.7)["settled_vc_margin_mv"] == pytest.approx(-20.0, abs=0.01)


# common mode of the control voltages

def common_mode_run(before_mv, after_mv):
    """The known loop with (VCA + VCB)/2 before_mv above vmid until 1 ns after the step and after_mv from then."""
    data, _ = synthetic_run()
    shifts = [(after_mv if moment >= loop.STEP_AT + 1e-9 else before_mv) * 1e-3 for moment in data["time"]]
    data["v(vca)"] = [0.47 + shift for shift in shifts]
    data["v(vcb)"] = [0.37 + shift for shift in shifts]
    return data


@pytest.mark.parametrize("before_mv, after_mv", [(3.0, -7.0), (-7.0, 3.0), (0.0, 12.0)])
def test_judge_prints_the_common_mode_before_the_step_and_at_the_end(before_mv, after_mv):
    figures = loop.judge(common_mode_run(before_mv, after_mv), 0.7)
    assert figures["cm_settled_mv"] == pytest.approx(before_mv, abs=0.01)
    assert figures["cm_end_mv"] == pytest.approx(after_mv, abs=0.01)


def test_judge_common_mode_follows_vmid():
    data = common_mode_run(0.0, 0.0)
    data["v(xip.vmid)"] = [0.425] * len(data["time"])
    figures = loop.judge(data, 0.7)
    assert figures["cm_settled_mv"] == pytest.approx(-5.0, abs=0.01)
    assert figures["cm_end_mv"] == pytest.approx(-5.0, abs=0.01)


def test_judge_fails_without_vcb():
    data = common_mode_run(0.0, 0.0)
    del data["v(vcb)"]
    with pytest.raises(measure.MeasureError):
        loop.judge(data, 0.7)


def test_judge_fails_on_a_run_that_stops_early():
    data = common_mode_run(0.0, 0.0)
    kept = sum(moment <= loop.STOP - 2e-9 for moment in data["time"])
    for name in data:
        data[name] = data[name][:kept]
    with pytest.raises(measure.MeasureError):
        loop.judge(data, 0.7)


CODES = {"band_a": 4, "band_b": 4, "trim": 4, "balance": -3}


def test_phases_chain_from_the_ramp_to_the_loop():
    ramp = loop.loop_deck("h", "n", 0.7, CODES, phase="ramp")
    assert " uic" in ramp and "write ramp.raw" in ramp and "vclk clk_src 0 0" in ramp
    state = {"xip.vmid": 0.4, "vdd": 0.7, "clk_src": 0.0}
    bias = loop.loop_deck("h", "n", 0.7, CODES, state, phase="bias")
    assert " uic" not in bias and "write bias.raw" in bias and ".ic v(xip.vmid)=0.4" in bias
    assert "v(vdd)=" not in bias and "v(clk_src)=" not in bias
    assert f".tran {loop.BIAS_STEP:.6g} {loop.BIAS_SETTLE:.6g}" in bias
    powerup = loop.loop_deck("h", "n", 0.7, CODES, state, 0.5, 0.3, phase="powerup")
    assert "write powerup.raw" in powerup and "pulse(0 0.7" in powerup and "bpull_a vca 0" in powerup
    run = loop.loop_deck("h", "n", 0.7, CODES, state, 0.5, 0.3)
    assert ".ic v(vca)=0.5" in run and ".ic v(vcb)=0.3" in run and "wrdata loop.dat" in run


def test_balance_pins_follow_the_trim_pins_in_twos_complement():
    deck = loop.loop_deck("h", "n", 0.7, CODES, phase="ramp")
    assert "+ lo lo hi lo hi lo hi hi hi hi lo pump_en" in deck


@pytest.mark.parametrize("phase, state", [("bias", None), ("ramp", {"x": 0.1}), ("settle", None)])
def test_phases_fail_without_their_start_state_or_name(phase, state):
    with pytest.raises(measure.MeasureError):
        loop.loop_deck("h", "n", 0.7, CODES, state, phase=phase)
