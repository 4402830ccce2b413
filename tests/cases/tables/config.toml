include = "tests/cases/tables/limits.toml"

[vars]
wires = "1x"

[library]
cells = ["input_buffer", "skew_sensor", "charge_pump", "replica_bias", "delay_line", "tile_tree", "divider", "vc_monitor", "run_retime"]
schematic = ["spice/{cell}.sp"]

[spice]
include = ["spice/wire_scale_$wires.sp", "spice/wire_loads.sp"]

[[bench]]
name = "buffer"
deck = "bench/buffer.sp"

[[bench]]
name = "tree"
deck = "bench/tree.sp"

[[bench]]
name = "divider"
deck = "bench/divider.sp"

[[bench]]
name = "monitor"
deck = "bench/monitor.sp"
as_printed = ["kick_uv"]

[[bench]]
name = "pfd"
deck = "bench/pfd.sp"

[[bench]]
name = "pump"
deck = "bench/pump.sp"

# the gain that cal leaves, apart from bench pump so that its planted fault reruns a short deck
[[bench]]
name = "pumpcal"
deck = "bench/pumpcal.sp"

[[bench]]
name = "bias"
cell = ["replica_bias", "delay_line"]
command = "python3 bench/bias.py"
minutes = 5

[[bench]]
name = "tune"
deck = "bench/tune.sp"

[[bench]]
name = "model"
cell = ["input_buffer", "skew_sensor", "charge_pump", "replica_bias", "delay_line", "tile_tree", "divider", "vc_monitor", "run_retime"]
command = "python3 bench/loop.py model"
minutes = 30

[[bench]]
name = "loop"
cell = ["input_buffer", "skew_sensor", "charge_pump", "replica_bias", "delay_line", "tile_tree", "divider", "vc_monitor", "run_retime"]
command = "python3 bench/loop.py loop"
minutes = 60

[[bench]]
name = "line"
cell = ["input_buffer", "skew_sensor", "charge_pump", "replica_bias", "delay_line", "tile_tree", "run_retime"]
command = "python3 bench/line.py"
minutes = 15

# skew sensor and pump under mismatch: 30 fixed seeds, the gated arm, each seed's balance code, and outside
# where the pump's net charge is zero
[[bench]]
name = "sensor"
cell = ["skew_sensor", "charge_pump", "replica_bias", "vc_monitor"]
command = "python3 bench/sensor.py"
minutes = 10

[[spec]]
name = "outside_stuck_full"
figure = "sensor.outside_stuck_full_seeds"
max = 0
unit = "seeds"
about = "block bench: seeds whose outside stays set at the skew where the pump's net charge per cycle is zero, each seed at the balance code that the logic's search from code 0 stops at (code 0 where it reaches an end without a change of sign)"

[[spec]]
name = "outside_stuck_cal"
figure = "sensor.outside_stuck_cal_seeds"
max = 0
unit = "seeds"
about = "block bench: as outside_stuck_full, with cal set and the added capacitance in, each seed at its own balance code"

[[spec]]
name = "pump_offset_window_full"
figure = "sensor.pump_offset_margin_full_ps"
min = 0
unit = "ps"
about = "block bench: smallest outside window of the nominal sensor less the pump's own residual offset after each seed's balance code (|mean| + 3 sigma over the seeds)"

[[spec]]
name = "pump_offset_window_cal"
figure = "sensor.pump_offset_margin_cal_ps"
min = 0
unit = "ps"
about = "block bench: as pump_offset_window_full, with cal set and the added capacitance in at each seed's balance code"

[[spec]]
name = "monitor_offset"
figure = "sensor.monitor_offset_mv"
max = 20
unit = "mV"
about = "block bench: worst |trip point less reference| of the VC monitor's four comparisons (VCA and VCB against both references) over the fixed seeds; 20 mV, the architecture's monitor offset"

[[spec]]
name = "monitor_offset_3sigma"
figure = "sensor.monitor_offset_3sigma_mv"
max = 20
unit = "mV"
about = "block bench: largest |mean| + 3 sigma of the VC monitor's four trip offsets over the fixed seeds; 20 mV at 3 sigma, the architecture's monitor offset"

[[spec]]
name = "monitor_seeds"
figure = "sensor.monitor_seeds"
min = 30
unit = "seeds"
about = "block bench: mismatch samples in the VC monitor's offset run"

# nominal gated sensors armed at 16 phases, the deck of bench sensor run alone for the planted fault
[[bench]]
name = "gated"
cell = ["skew_sensor"]
command = "python3 bench/sensor.py gated"
minutes = 5

[[spec]]
name = "gated_arm_pairs"
figure = "gated.pair_errors"
max = 0
unit = "arms"
about = "block bench: gated-mode arms that admitted other than exactly one falling-edge pair, the deck of row gated_pairs alone"

[[spec]]
name = "gated_arm_phases"
figure = "gated.phases"
min = 16
unit = "phases"
about = "block bench: arm phases over one period in the deck of row gated_arm_pairs"

# bench line: the correction range is read from the preset point, both lines on band 4 with VCA and VCB
# at vmid, where the band search starts and a wake presets VC
[[spec]]
name = "line_fine_range"
figure = "line.fine_range_min_ps"
min = 60
unit = "ps"
about = "delay-line bench: smallest fine range of any band of either line, leaf falling edge, VCA from the monitor's low to its high limit with VCB mirrored about vmid"

[[spec]]
name = "run_toggle_phases"
figure = "line.run_toggle_phases"
min = 16
unit = "phases"
about = "delay-line bench: distinct phases of the retime flop's clock at which run rises, and at which it falls, both lines on the flop"

[[spec]]
name = "wake_release_phases"
figure = "line.release_phases"
min = 16
unit = "phases"
about = "lines and sensor: distinct clock phases at which clear is released after the wake"

[[spec]]
name = "wake_skew"
figure = "line.wake_skew_ps"
min = 50
unit = "ps"
about = "lines and sensor: smallest skew at the leaves before a release, both lines preset to vmid; the second sensor reads it with the opposite sign"

# bench line over the 30 fixed seeds: each die with its own replica bias, retime flop and two lines, held at
# its own bias levels, at band 7 with VC at the seed's vc_lo_ref, band 0 at its vc_hi_ref and band 4 at its vmid
[[spec]]
name = "line_seed_count"
figure = "line.seeds"
min = 30
unit = "seeds"
about = "delay-line seeds: dies that gave both a rising-edge skew and a correction range; a die whose line stops at a point gives neither"

[[spec]]
name = "line_seed_missing_edges"
figure = "line.seed_missing_edges"
max = 0
unit = "edges"
about = "delay-line seeds: leaf edges lost or added against the line's input edges once run has risen through the seed's retime flop, both edges of both lines at all three points, summed over the seeds"

[[spec]]
name = "line_seed_rise_skew"
figure = "line.seed_rise_skew_max_ps"
max = 8
unit = "ps"
about = "delay-line seeds: largest |rising-edge skew at the falling-edge null| over the seeds, the rising less the falling leaf difference B less A on band 4 at the seed's vmid; the static skew limit"

[[spec]]
name = "line_seed_range"
figure = "line.seed_range_left_ps"
min = 50
unit = "ps"
about = "delay-line seeds: smallest correction range left over the seeds, the smaller of (slow B less fast A) less the nominal preset difference and that difference less (fast B less slow A), falling leaf delays, slow being band 7 at vc_lo_ref and fast band 0 at vc_hi_ref; the correction_range limit"

[[bench]]
name = "logic"
command = "python3 bench/logic.py"
no_corners = "the logic and its testbench are digital and run on the model's own parameter cases, so no process corner bears on them"
minutes = 20

# line B with tree B against a step on their supply
[[bench]]
name = "supply"
deck = "bench/supply.sp"

[[spec]]
name = "line_tree_supply"
figure = "supply.line_tree_shift_ps"
max = 6
unit = "ps"
about = "block bench: largest change of the line B plus tree B delay for +35 and -35 mV on their supply, bands 0, 2 and 4, both edges; half the 12 ps supply_step limit, which leaves room for the settled ripple, the loop's overshoot after the step and the spread of the band that the logic picks"

# the sensor's clear is released at any leaf phase; it must still pair A(k) with B(k)
[[spec]]
name = "clear_release_wrong_sign"
figure = "pfd.clear_wrong_sign"
max = 0
unit = "comparisons"
about = "block bench: comparisons of the wrong sign in the four cycles after clear is released at 8 phases, at +50 and -50 ps of skew"

[[spec]]
name = "clear_release_tracking"
figure = "pfd.clear_released_ok"
min = 16
unit = "releases"
about = "block bench: of the 16 releases, those followed by two or more comparisons within 5 ps of the skew in the four cycles after it"

# the model's assertions: one band step per crossing, one pair per arm, no long pulse after a wake, VC in compliance
[[spec]]
name = "model_assertions"
figure = "model.assertion_failures"
max = 0
unit = "firings"
about = "model: assertions fired over the cold start, the relock and the ramp"

# the cold start's calibration must end with a trim, not with cal_fail and the default code
[[spec]]
name = "model_calibration"
figure = "model.cold_cal_fail"
max = 0
unit = "flag"
about = "model: cal_fail raised by the cold start's calibration"

# block benches and the settled loop, each held to its design target
[[spec]]
name = "buffer_delay_rise"
figure = "buffer.delay_a_rise_ps"
max = 15
corners = ["tt"]
reason = "the architecture gives the latency budget at typical"
unit = "ps"
about = "block bench: clk_in to out_a, rising; target 15 ps, the buffer's share of the architecture's latency budget"

[[spec]]
name = "buffer_delay_fall"
figure = "buffer.delay_a_fall_ps"
max = 15
corners = ["tt"]
reason = "the architecture gives the latency budget at typical"
unit = "ps"
about = "block bench: clk_in to out_a, falling; target 15 ps, the buffer's share of the architecture's latency budget"

[[spec]]
name = "buffer_power"
figure = "buffer.buffer_power_uw"
max = 60
corners = ["tt"]
reason = "the architecture gives the power budget at typical, as the specification gives power"
unit = "uW"
about = "block bench: input buffer supply power at 4 GHz; target 60 uW, the architecture's power budget"

# crossing kept as a row: the bench found no operating point at ss and 0 C before its dc aid
[[spec]]
name = "buffer_power_cold"
figure = "buffer.buffer_power_uw"
max = 60
at = {temp = [0]}
corners = ["ss"]
reason = "slow and cold is the crossing where the bench stopped"
unit = "uW"
about = "block bench: input buffer supply power at 4 GHz at ss and 0 C; target 60 uW, the architecture's power budget"

[[spec]]
name = "tree_delay_rise"
figure = "tree.tree_a_rise_ps"
max = 90
corners = ["tt"]
reason = "the architecture gives the latency budget at typical"
unit = "ps"
about = "block bench: tree A, rising; target 90 ps, the tree's share of the architecture's latency budget"

[[spec]]
name = "tree_delay_fall"
figure = "tree.tree_a_fall_ps"
max = 90
corners = ["tt"]
reason = "the architecture gives the latency budget at typical"
unit = "ps"
about = "block bench: tree A, falling; target 90 ps, the tree's share of the architecture's latency budget"

[[spec]]
name = "tree_rise_fall"
figure = "tree.rise_fall_ps"
max = 3
unit = "ps"
about = "block bench: |tree B less tree A, rising, less the same falling|; target 3 ps, the rising-against-falling share of the architecture's static skew budget"

[[spec]]
name = "divider_period"
figure = "divider.out_period_ns"
min = 1.995
max = 2.005
unit = "ns"
about = "block bench: clk_logic period from the 250 ps clock; target 2.000 ns (divide by 8, 500 MHz), with 5 ps for the edge interpolation"

[[spec]]
name = "divider_duty"
figure = "divider.out_duty_pct"
min = 45
max = 55
unit = "%"
about = "block bench: clk_logic high time; no budget gives one, and 45 to 55 % keeps the half cycle of the logic's falling-edge flop within 10 % of 1 ns"

[[spec]]
name = "divider_power"
figure = "divider.divider_power_uw"
max = 60
corners = ["tt"]
reason = "the architecture gives the power budget at typical, as the specification gives power"
unit = "uW"
about = "block bench: divider supply power; target 60 uW, the architecture's power budget"

[[spec]]
name = "monitor_decisions"
figure = "monitor.decision_errors"
max = 0
unit = "decisions"
about = "block bench: wrong vc_high or vc_low decisions with VCA and VCB 5 and 20 mV to each side of each reference; target none"

[[spec]]
name = "monitor_kick"
figure = "monitor.kick_uv"
max = 1000
unit = "uV"
about = "block bench: larger VCA or VCB step on 20 fF at a clock edge; target 1 mV, the step that gives R15's 0.5 ps skew ripple at the 0.48 ps/mV that bench loop showed (2.5 mV for 1.2 ps)"

[[spec]]
name = "monitor_power"
figure = "monitor.monitor_power_uw"
max = 20
corners = ["tt"]
reason = "the architecture gives the power budget at typical, as the specification gives power"
unit = "uW"
about = "block bench: monitor supply power at 500 MHz; target 20 uW, the architecture's power budget"

[[spec]]
name = "pump_gain"
figure = "pump.vcb_gain_mv_ps"
min = 0.417
max = 0.583
unit = "mV/ps"
about = "block bench: gain per side at vmid, trim 4; target 0.5 mV/ps (the architecture's 10 uA into 20 fF) within the 0.25 to 0.35 spread of K about 0.3"

[[spec]]
name = "pump_gain_flatness"
figure = "pump.gain_high_dev_pct"
min = -5
max = 5
unit = "%"
about = "block bench: gain change at vmid + 120 mV against vmid; target 5 %"

[[spec]]
name = "pump_common_mode"
figure = "pump.cm_settled_mv"
min = -10
max = 10
unit = "mV"
about = "block bench: settled (VCA + VCB)/2 less vmid, the largest of three cases (equal pulses as at lock, UP 10 ps wider, DN 10 ps wider); target 10 mV, since at ss 15 mV puts VCB, mirrored about it, at the pump's compliance (vdd - 0.15 V) with VCA on the window's low edge"

[[spec]]
name = "pump_common_mode_settling"
figure = "pump.cm_settled_taus"
min = 5
unit = "time constants"
about = "block bench: time from the start of the settled cases to the start of their averaging window, in time constants of the common-mode loop at lock, so that pump_common_mode is read settled and not extrapolated"

[[spec]]
name = "pump_trim_bottom"
figure = "pump.trim0_ratio"
min = 0.4375
max = 0.5625
unit = ""
about = "block bench: current at trim 0 against trim 4; target 0.5 from the trim law (4 + trim) / 8, within half a trim unit (0.0625)"

[[spec]]
name = "pump_trim_top"
figure = "pump.trim15_ratio"
min = 2.3125
max = 2.4375
unit = ""
about = "block bench: current at trim 15 against trim 4; target 2.375 from the trim law (4 + trim) / 8, within half a trim unit (0.0625)"

[[spec]]
name = "pump_cal_share"
figure = "pumpcal.cal_ratio"
min = 0.11875
max = 0.13125
unit = ""
about = "block bench: differential gain at trim 4 with cal set, which joins the added capacitance, over the gain without, both with the loop's loads on VCA and VCB; target one eighth within 5 %, as the pump's gain flatness"

[[spec]]
name = "pump_balance_step"
figure = "pump.balance_step"
min = 0.015
max = 0.025
unit = ""
about = "block bench: mean fractional change of the DN charge per balance step, from code -16 to +15 against code 0; target 0.02"

[[spec]]
name = "pump_balance_range"
figure = "pump.balance_range"
min = 0.28
unit = ""
about = "block bench: the smaller distance from 1 of the DN charge at balance codes -16 and +15 against code 0; the balance must reach about 30 % either way"

[[spec]]
name = "pump_power"
figure = "pump.power_uw"
max = 60
corners = ["tt"]
reason = "the architecture gives the power budget at typical, as the specification gives power"
unit = "uW"
about = "block bench: pump supply power at 4 GHz updates; target 60 uW, the architecture's power budget"

[[spec]]
name = "bias_vmid"
figure = "bias.vmid_per_vdd"
min = 0.57
max = 0.582
unit = ""
about = "block bench: vmid over vdd; target 0.576 (the datasheet's ratio) within the 1 % of vdd that the string's switch may drop"

[[spec]]
name = "bias_window_high"
figure = "bias.vc_hi_mv"
min = 100
unit = "mV"
about = "block bench: vc_hi_ref above vmid; target 100 mV or more, the architecture's VC window"

[[spec]]
name = "bias_window_low"
figure = "bias.vc_lo_mv"
min = 100
unit = "mV"
about = "block bench: vmid above vc_lo_ref; target 100 mV or more, the architecture's VC window"

[[spec]]
name = "bias_pump_reference"
figure = "bias.iref_pump_ua"
min = 8.33
max = 11.67
unit = "uA"
about = "block bench: pump reference current; target 10 uA (the architecture's pump) within the 0.25 to 0.35 spread of K about 0.3"

[[spec]]
name = "bias_settle"
figure = "bias.vmid_settle_ns"
max = 32
unit = "ns"
about = "block bench: enable to vmid at 90 %; target 32 ns, the sequencer's 16 logic cycles in its bias state"

[[spec]]
name = "line_delay_rise"
figure = "tune.delay_b4_rise_ps"
min = 60
max = 215
corners = ["tt"]
reason = "the architecture gives the latency budget at typical"
unit = "ps"
about = "block bench: line on band 4 at vmid, rising; target 60 to 215 ps, the line's share of the architecture's latency budget"

[[spec]]
name = "line_delay_fall"
figure = "tune.delay_b4_fall_ps"
min = 60
max = 215
corners = ["tt"]
reason = "the architecture gives the latency budget at typical"
unit = "ps"
about = "block bench: line on band 4 at vmid, falling; target 60 to 215 ps, the line's share of the architecture's latency budget"

[[spec]]
name = "line_slope"
figure = "tune.slope_ps_per_v"
min = 150
max = 500
unit = "ps/V"
about = "block bench: delay slope on band 4 over vmid +-50 mV; target 300 ps/V (the architecture's 600 ps/V for both lines), within the untrimmed K of 0.15 to 0.5 that the trim can bring to 0.3"

[[spec]]
name = "tune_fine_range"
figure = "tune.range_b4_ps"
min = 60
unit = "ps"
about = "block bench: delay span on band 4 over vmid +-100 mV; target 60 ps or more at every corner, the architecture's fine range"

[[spec]]
name = "line_band_step_low"
figure = "tune.step_b3_b4_ps"
min = 8
max = 15
unit = "ps"
about = "block bench: band 3 to band 4 at vmid; target 8 to 15 ps, the architecture's band step"

[[spec]]
name = "line_band_step_high"
figure = "tune.step_b4_b5_ps"
min = 8
max = 15
unit = "ps"
about = "block bench: band 4 to band 5 at vmid; target 8 to 15 ps, the architecture's band step"

[[spec]]
name = "line_supply_fall"
figure = "tune.supply_35mv_ps"
min = 3
max = 5
corners = ["tt"]
reason = "the architecture gives the line's share of the supply step at typical"
unit = "ps"
about = "block bench: falling delay change for +35 mV on the line's supply; target +3 to +5 ps, the architecture's line share against the tree"

[[spec]]
name = "line_supply_rise"
figure = "tune.supply_35mv_rise_ps"
min = 3
max = 5
corners = ["tt"]
reason = "the architecture gives the line's share of the supply step at typical"
unit = "ps"
about = "block bench: rising delay change for +35 mV on the line's supply; target +3 to +5 ps, the architecture's line share against the tree"

[[spec]]
name = "loop_ripple"
figure = "loop.settled_ripple_ps"
max = 0.5
unit = "ps"
about = "transistors: larger peak-to-peak skew of either leaf edge over the 20 cycles before the supply step; target 0.5 ps (R15)"

[[spec]]
name = "loop_vc_margin"
figure = "loop.settled_vc_margin_mv"
min = 0
unit = "mV"
about = "transistors: smallest distance of the settled VCA and VCB from vc_lo_ref and vc_hi_ref, negative outside; target inside the window (R14)"

# planted faults, each a patch applied to a copy
[[fault]]
name = "logic_no_blanking"
patch = "tests/faults/logic_no_blanking.patch"
fails = "spec:logic_bench"

[[fault]]
name = "pump_cal_units"
patch = "tests/faults/pump_cal_units.patch"
fails = "spec:pump_cal_share"

[[fault]]
name = "pump_ref_mirror"
patch = "tests/faults/pump_ref_mirror.patch"
fails = "spec:model_loop_gain"

[[fault]]
name = "sensor_arm_clear"
patch = "tests/faults/sensor_arm_clear.patch"
fails = "spec:gated_arm_pairs"
