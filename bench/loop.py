#!/usr/bin/env python3
"""Benches model and loop: block fits, the real-number model with the logic, and the closed loop on transistors."""

import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import measure  # noqa: E402
import model_run  # noqa: E402
from measure import column, run_ngspice, run_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 250e-12
CLOCK_DELAY = 100e-12
STEP_AT = 12e-9
STOP = 20e-9
# the lines settle at the preset VC for a few edges before the first comparison
CLEAR_HOLD = 1.0e-9
RAMP = 100e-12
# The power-up ends with the clock low, 50 ps before a rising edge. Its 6 ns of preset were there for the
# bias, whose decoupling takes about 3.5 ns to charge, and the bias now settles before it. With 2 ns of
# preset and 16 cycles in all (4.3 ns) in place of 6 ns and 32 cycles, every skew of bench loop at tt moved
# by 0.001 ps or less, K by 0.00002 and the VC margin by about 0.01 mV.
POWER_UP_CYCLES = 16
POWER_UP = CLOCK_DELAY + POWER_UP_CYCLES * PERIOD + 200e-12
PRESET_END = 2e-9
# The bias settles first with the clock held, because vmid charges the pump's idle calibration units
# and, through the preset, VCA and VCB, with a time constant of about 11 ns at tt. An 8.3 ns power-up
# left vmid 25 to 150 mV low and the pump's sinks short of their current at the start of the loop run,
# and a clocked power-up long enough cost four minutes a corner. The supplies ramp at 2 ps steps, since
# 20 ps steps stalled the ramp at the clock input. With the clock held nothing switches while the bias
# settles, so it takes steps of up to 100 ps: at tt its last point agreed with that of 20 ps steps within
# 25 uV on every node, in 11 s against 57 s.
RAMP_SPAN = 1e-9
BIAS_SETTLE = 80e-9
BIAS_STEP = 100e-12
# pulls VC to its start values after the preset, 20 ps on 20 fF
PULL_SIEMENS = 1e-3
DRIVEN = {"vdd", "vdd_a", "vdd_b", "vdd_ta", "vdd_tb", "hi", "lo", "clk_src", "pump_en", "preset", "clear", "vca", "vcb", "pull"}
START_SKEW = 50e-12
# the start point comes from a fit of both whole paths at the chosen codes, every node of which gets
# 1 Gohm to ground, or its latches and self-biased loops find no dc point
START_OFFSETS = (-0.1, -0.05, 0.0, 0.05, 0.1)
START_FIT_STOP = 1.3e-9
# steps of up to the fits' 2 ps: at tt the fitted delays came within 0.12 ps and the start VC within
# 0.1 mV of those at 1 ps, in 54 s against 76 s
START_FIT_STEP = fits.STEP
DC_AID = ".option rshunt=1e9"
LOCK_LIMIT = 8e-12
LOCK_CYCLES = 20
SUPPLY_STEP = -0.035
WINDOW = 0.1
DEFAULT_TRIM = 4
GAIN_FIT_UPDATES = 40
# the standby case warms every block by 30 C and must end inside 0 to 100 C
RELOCK_START_C = {"tt": 25.0, "ss": 70.0, "ff": 0.0}


def clock_source(name, node, vdd, delay=CLOCK_DELAY):
    return (f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.6g} 20p 20p 105p {PERIOD})\n"
            f"r{name} {name}_src {node} {{200*res_scale}}\n")


def code_nodes(value, width, gray=False, signed=False):
    """Nodes tied high or low for a code, bit 0 first; bands leave the logic as Gray code and the balance
    as two's complement."""
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise measure.MeasureError(f"code {value} does not fit in {width} bits")
    code = value ^ (value >> 1) if gray else value & ((1 << width) - 1)
    return " ".join("hi" if code >> bit & 1 else "lo" for bit in range(width))


def start_deck(header, netlist, vdd, codes):
    """Each path, buffer to leaf with its own band and tree, once for each VC offset from vmid."""
    lines = ["abaskew path fit at the chosen codes",
             f'.include "{header}"', f'.include "{netlist}"',
             f"vsup vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
             "xbias hi nb_min nb_band iref vmid vc_hi vc_lo vdd 0 replica_bias",
             "* pump input as the bias load",
             "nload iref iref 0 0 nmos_rvt nfin=4 l=20n",
             clock_source("clk", "clk", vdd)]
    copies = [(f"{line}{index}", line, offset) for line in "ab" for index, offset in enumerate(START_OFFSETS)]
    for name, line, offset in copies:
        extra = " extra={c_tree_b_extra}" if line == "b" else ""
        lines += [
            f"bvc{name} vc{name} 0 v=v(vmid)+({offset})",
            f"xbuf{name} clk o{name} ob{name} od{name} vdd 0 input_buffer",
            *(f"c{node}{name} {node}{name} 0 {{c_local*cap_scale}}" for node in ("ob", "od")),
            f"xline{name} o{name} l{name} vc{name} {code_nodes(codes['band_' + line], 3, True)} hi nb_min nb_band vdd 0 delay_line",
            f"cl{name} l{name} 0 {{c_line_wire*cap_scale}}",
            f"xtree{name} l{name} leaf{name} vdd 0 tile_tree{extra}",
            "* leaf load in place of the sensor input",
            f"nloadn{name} sink{name} leaf{name} 0 0 nmos_rvt nfin=3 l=20n",
            f"nloadp{name} sink{name} leaf{name} vdd vdd pmos_rvt nfin=3 l=20n",
            f"cleaf{name} leaf{name} 0 {{c_leaf_wire*cap_scale}}",
        ]
    saved = ["v(clk)", "v(vmid)"] + [f"v(leaf{name})" for name, _, _ in copies]
    lines += [DC_AID, ".option method=trap", f".tran {START_FIT_STEP:.6g} {START_FIT_STOP} 0 {START_FIT_STEP:.6g}", ".save " + " ".join(saved),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata start.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_paths(folder, header, netlist, vdd, codes):
    """vmid and the quadratics in x = VC - vmid of the delay from the clock to leaf A and to leaf B (ps)."""
    data = run_table(folder, "start", start_deck(header, netlist, vdd, codes), START_FIT_STOP)
    moments = column(data, "time")
    clock_fall = measure.crossings(moments, column(data, "v(clk)"), vdd / 2, "fall")

    def delay(name):
        leaf = measure.crossings(moments, column(data, f"v(leaf{name})"), vdd / 2, "fall")
        # the third edge, once the line has settled
        return measure.index_delays(clock_fall, leaf, count=3)[2] * 1e12
    curves = [measure.quadratic_fit(START_OFFSETS, [delay(f"{line}{index}") for index in range(len(START_OFFSETS))])
              for line in "ab"]
    return column(data, "v(vmid)")[-1], curves[0], curves[1]


def loop_deck(header, netlist, vdd, codes, state=None, vca=None, vcb=None, phase="loop"):
    """The whole transistor deck at band and trim codes, in one of four phases, each from the last point of
    the one before: the supply ramp with the clock held ("ramp"), the bias settling ("bias"), the clocked
    power-up ("powerup") and the loop run ("loop").

    The whole deck finds no dc point at some corners, and a supply ramp disturbs any initial condition on
    VC through the pump's switches. So the bias settles with VC preset and the sensor clear, the power-up
    runs the clock with VC still preset for a while, then pulls VCA and VCB to their start values, and its
    last point starts the loop run.
    """
    if phase not in ("ramp", "bias", "powerup", "loop"):
        raise measure.MeasureError(f"no deck phase {phase}")
    if (state is None) != (phase == "ramp"):
        raise measure.MeasureError(f"the {phase} deck {'takes no' if phase == 'ramp' else 'needs a'} start state")
    stand_ins = [f'.include "{ROOT}/bench/behavioural/{name}.sp"' for name in os.environ.get("LOOP_STAND_INS", "").split()]
    titles = {"ramp": "supply ramp", "bias": "bias settling", "powerup": "power-up", "loop": "closed loop"}
    lines = ["abaskew " + titles[phase] + (" with behavioural stand-ins" if stand_ins else ""),
             # ngspice keeps the first definition of a subcircuit, so stand-ins go ahead of the netlist
             f'.include "{header}"', *stand_ins, f'.include "{netlist}"', f'.include "{ROOT}/spice/abaskew.sp"']
    if phase in ("ramp", "bias"):
        level = f"pwl(0 0 {RAMP} {vdd})" if phase == "ramp" else f"{vdd}"
        lines += [f"vsup vdd 0 {level}", f"va vdd_a 0 {level}", f"vb vdd_b 0 {level}", f"vhi hi 0 {level}",
                  f"ven pump_en 0 {level}", f"vclr clear 0 {level}", f"vpre preset 0 {level}",
                  "vclk clk_src 0 0", "rclk clk_src clk_in {200*res_scale}"]
    elif phase == "powerup":
        lines += [f"vsup vdd 0 {vdd}", f"va vdd_a 0 {vdd}", f"vb vdd_b 0 {vdd}", f"vhi hi 0 {vdd}",
                  f"ven pump_en 0 {vdd}", f"vclr clear 0 {vdd}",
                  f"vpre preset 0 pwl(0 {vdd} {PRESET_END} {vdd} {PRESET_END + 20e-12} 0)",
                  clock_source("clk", "clk_in", vdd),
                  # The start values are pulled in here, not set in the loop run alone, because the VC
                  # monitor's followers hold their gates' charge on VCA and VCB, and a set value with
                  # their outputs still at vmid would give that charge back at the start.
                  f"vpull pull 0 pwl(0 0 {PRESET_END + 40e-12} 0 {PRESET_END + 60e-12} 1)",
                  f"bpull_a vca 0 i={PULL_SIEMENS:g}*(v(vca)-({vca:.9g}))*v(pull)",
                  f"bpull_b vcb 0 i={PULL_SIEMENS:g}*(v(vcb)-({vcb:.9g}))*v(pull)"]
    else:
        step = vdd + SUPPLY_STEP
        lines += [f"vsup vdd 0 {vdd}", f"va vdd_a 0 {vdd}", f"vb vdd_b 0 pwl(0 {vdd} {STEP_AT} {vdd} {STEP_AT + 50e-12} {step})",
                  "vhi hi 0 {vdd}", "ven pump_en 0 {vdd}", "vpre preset 0 0",
                  "* edges launched before the start are not compared",
                  f"vclr clear 0 pwl(0 {vdd} {CLEAR_HOLD} {vdd} {CLEAR_HOLD + 20e-12} 0)",
                  clock_source("clk", "clk_in", vdd, CLOCK_DELAY + (POWER_UP_CYCLES + 1) * PERIOD - POWER_UP)]
    lines += ["vlo lo 0 0",
              "* trees fed through ammeters, oriented as the supplies so that a current drawn reads negative",
              "vta vdd_ta vdd_a 0", "vtb vdd_tb vdd_b 0",
              "xta line_a leaf_a vdd_ta 0 tile_tree",
              "xtb line_b leaf_b vdd_tb 0 tile_tree extra={c_tree_b_extra}",
              "xip clk_in line_a line_b leaf_a leaf_b",
              f"+ {code_nodes(codes['band_a'], 3, True)} {code_nodes(codes['band_b'], 3, True)} hi",
              f"+ {code_nodes(codes['trim'], 4)} {code_nodes(codes['balance'], 6, signed=True)} lo pump_en preset clear lo lo hi",
              "+ vca vcb lead outside vc_high vc_low clk_logic",
              "+ vdd vdd_a vdd_b 0 abaskew",
              "* loads of the logic inputs",
              *(f"c{node} {node} 0 {{c_local*cap_scale}}" for node in ("lead", "outside", "vc_high", "vc_low")),
              ".option method=trap"]
    if phase == "ramp":
        # the maximum step is given, or ngspice takes a fiftieth of the saved span; only the last point is kept
        lines += [f".tran {fits.STEP:.6g} {RAMP_SPAN:.6g} {RAMP_SPAN - 3 * fits.STEP:.6g} {fits.STEP:.6g} uic", ".control", "run",
                  "set filetype=ascii", "write ramp.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    state = {node: volts for node, volts in state.items() if node not in DRIVEN}
    if phase == "loop":
        state |= {"vca": vca, "vcb": vcb}
    # Without uic a run starts from a dc point with every node held at the level the run before left, so
    # each device's charge agrees with its voltages. With uic the kit's models took their first step from
    # other charges, and the monitor's followers threw VCA and VCB 0.1 V at once.
    lines += [f".ic v({node})={volts:.9g}" for node, volts in sorted(state.items())]
    if phase == "bias":
        lines += [f".tran {BIAS_STEP:.6g} {BIAS_SETTLE:.6g} {BIAS_SETTLE - 3 * BIAS_STEP:.6g} {BIAS_STEP:.6g}", ".control", "run",
                  "set filetype=ascii", "write bias.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    if phase == "powerup":
        # only the last point is kept, so the step is the fits' 2 ps
        lines += [f".tran {fits.STEP:.6g} {POWER_UP:.6g} {POWER_UP - 3e-12:.6g} {fits.STEP:.6g}", ".control", "run", "set filetype=ascii",
                  "write powerup.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    saved = ["v(leaf_a)", "v(leaf_b)", "v(vca)", "v(vcb)", "v(vdd_b)", "v(xip.vmid)", "v(xip.vc_hi_ref)", "v(xip.vc_lo_ref)",
             "v(xip.up)", "v(xip.dn)", "i(vsup)", "i(va)", "i(vb)", "i(vta)", "i(vtb)"]
    lines += [f".tran 1p {STOP}", ".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata loop.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_curves(record, codes):
    """Quadratics in x = VC - vmid of the delay from the buffer input to leaf A and to leaf B (ps)."""
    curves = []
    for line, tree in (("a", 0), ("b", 1)):
        curve = record[f"line {codes['band_' + line]}"]
        fixed = record["buffer"][0] + record["tree"][tree]
        curves.append((curve[0] + fixed, curve[1], curve[2]))
    return curves


def choose_start(vmid, curve_a, curve_b):
    """VCA = vmid + x and VCB = vmid - x that give the start skew, from the fitted delay curves (ps, volts)."""
    def delay(curve, offset):
        return curve[0] + curve[1] * offset + curve[2] * offset * offset

    def skew_error(offset):
        return delay(curve_b, -offset) - delay(curve_a, offset) - START_SKEW * 1e12

    offset = measure.solve_increasing(skew_error, -WINDOW, WINDOW)
    inside = offset is not None
    if offset is None:
        offset = WINDOW if skew_error(WINDOW) < 0 else -WINDOW
    return vmid + offset, vmid - offset, inside


def step_gain(skews_ps):
    """Loop gain, offset, residual and loop delay fitted to the first updates of a step response."""
    return measure.best_loop_gain(skews_ps[:GAIN_FIT_UPDATES])


def ripple(groups):
    """Largest peak-to-peak spread of the skews of any edge, from {edge: skews}."""
    if not groups or not all(groups.values()):
        raise measure.MeasureError("no skews to spread")
    if any(math.isnan(skew) for skews in groups.values() for skew in skews):
        raise measure.MeasureError("a skew is not a number")
    return max(max(skews) - min(skews) for skews in groups.values())


def window_margin(values, low, high):
    """Smallest distance of the values from the edges of [low, high], negative for a value outside."""
    if not values:
        raise measure.MeasureError("no values to place in the window")
    if any(math.isnan(value) for value in (low, high, *values)):
        raise measure.MeasureError("a value is not a number")
    if not low < high:
        raise measure.MeasureError(f"the window {low:g} to {high:g} is empty")
    return min(min(high - value, value - low) for value in values)


def judge(data, vdd):
    moments = column(data, "time")
    leaf_a, leaf_b = column(data, "v(leaf_a)"), column(data, "v(leaf_b)")
    pairs = {edge: measure.pair_skews(measure.crossings(moments, leaf_a, vdd / 2, edge),
                                      measure.crossings(moments, leaf_b, vdd / 2, edge), PERIOD)
             for edge in ("fall", "rise")}
    figures = {}
    # the sensor leaves clear on its own retimed edge, so the first compared pair is found from its first pulse
    pulses = [max(up, down) for up, down in zip(column(data, "v(xip.up)"), column(data, "v(xip.dn)"))]
    first = measure.first_compared(pairs["fall"], measure.crossings(moments, pulses, vdd / 2, "rise"))
    falling = [skew for _, skew in pairs["fall"][first:]]
    figures["start_skew_ps"] = falling[0] * 1e12
    figures["first_compare_ns"] = pairs["fall"][first][0] * 1e9
    before = {edge: measure.last_cycles(pairs[edge], STEP_AT, LOCK_CYCLES) for edge in pairs}
    ending = {edge: measure.last_cycles(pairs[edge], STOP, LOCK_CYCLES) for edge in pairs}
    settled = [abs(skew) for group in (before, ending) for edge in group for skew in group[edge]]
    figures["locked"] = int(max(settled) <= LOCK_LIMIT)
    figures["lock_window_max_ps"] = max(settled) * 1e12
    static = {edge: measure.mean(before[edge]) for edge in before}
    figures["static_skew_fall_ps"] = static["fall"] * 1e12
    figures["static_skew_rise_ps"] = static["rise"] * 1e12
    figures["static_skew_ps"] = abs(measure.worst(static["fall"], static["rise"])) * 1e12
    figures["settled_ripple_ps"] = ripple(before) * 1e12

    response = [skew * 1e12 for time, skew in pairs["fall"][first:] if time < STEP_AT]
    gain, offset, residual, delay = step_gain(response)
    figures["loop_gain"] = gain
    figures["fit_offset_ps"] = offset
    figures["fit_residual_ps"] = residual
    figures["fit_delay_cycles"] = delay

    deviation = [abs(skew - static[edge]) for edge in pairs for time, skew in pairs[edge] if time >= STEP_AT]
    figures["supply_skew_ps"] = max(deviation) * 1e12
    supply_b = column(data, "v(vdd_b)")
    settled_b = [v for t, v in zip(moments, supply_b) if t >= STEP_AT + 1e-9]
    before_b = [v for t, v in zip(moments, supply_b) if STEP_AT - 1e-9 <= t < STEP_AT]
    figures["supply_step_mv"] = abs(measure.mean(settled_b) - measure.mean(before_b)) * 1e3

    start, stop = STEP_AT - LOCK_CYCLES * PERIOD, STEP_AT
    flat = [vdd] * len(moments)

    def power(source, volts=flat):
        return measure.average_power(moments, volts, [-amps for amps in column(data, f"i({source})")], start, stop)
    lines = power("va") - power("vta") + power("vb", supply_b) - power("vtb", supply_b)
    figures["power_mw"] = (power("vsup") + lines) * 1e3
    figures["line_power_mw"] = lines * 1e3
    figures["tree_power_mw"] = (power("vta") + power("vtb", supply_b)) * 1e3

    vmid = column(data, "v(xip.vmid)")
    low, high = max(vmid) - WINDOW, min(vmid) + WINDOW
    for name in ("vca", "vcb"):
        values = column(data, f"v({name})")
        figures[f"{name}_min_v"], figures[f"{name}_max_v"] = min(values), max(values)
    figures["vc_window_low_v"], figures["vc_window_high_v"] = low, high
    figures["vc_inside_window"] = int(all(low <= figures[f"{n}_{e}_v"] <= high for n in ("vca", "vcb") for e in ("min", "max")))
    for name in ("vca", "vcb"):
        held = [v for t, v in zip(moments, column(data, f"v({name})")) if start <= t < stop]
        figures[f"{name}_settled_v"] = measure.mean(held)
    figures["vc_hi_ref_v"] = column(data, "v(xip.vc_hi_ref)")[-1]
    figures["vc_lo_ref_v"] = column(data, "v(xip.vc_lo_ref)")[-1]
    references = {}
    for name in ("vc_hi_ref", "vc_lo_ref"):
        held = [v for t, v in zip(moments, column(data, f"v(xip.{name})")) if start <= t < stop]
        references[name] = measure.mean(held)
    held_vc = [figures["vca_settled_v"], figures["vcb_settled_v"]]
    figures["settled_vc_margin_mv"] = window_margin(held_vc, references["vc_lo_ref"], references["vc_hi_ref"]) * 1e3

    # common mode against vmid, time-weighted, before the step and over the last cycles
    common = [(a + b) / 2 - mid for a, b, mid in zip(column(data, "v(vca)"), column(data, "v(vcb)"), vmid)]
    figures["cm_settled_mv"] = measure.window_mean(moments, common, start, stop) * 1e3
    figures["cm_end_mv"] = measure.window_mean(moments, common, STOP - LOCK_CYCLES * PERIOD, STOP) * 1e3
    return figures


class Corner:
    def __init__(self):
        self.header, self.netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.temp = float(os.environ["SIGNOFF_TEMP"])


def prepare_model(corner, temperatures):
    """Fits the blocks at the given temperatures, writes the parameter file and compiles the model."""
    fitted = fits.fit(corner.header, corner.netlist, corner.vdd, corner.name, corner.folder, temperatures)
    params = corner.folder / "params.txt"
    fits.write_params(params, fitted)
    binary = model_run.compile_bench(corner.folder, "tb/model_tb.sv", "model_tb", top="model_tb")
    return fitted, params, binary


def run_model(binary, corner, params, case, names, **plusargs):
    figures = model_run.run_case(binary, corner.folder, case, {"params": params, "case": case.split("_")[0]} | plusargs)
    return model_run.need(figures, names + ["assertion_failures"], case)


def cold_start(binary, corner, params, temp):
    """Band, trim and balance codes that the logic chooses on the model at one temperature."""
    cold = run_model(binary, corner, params, "cold", ["band_a", "band_b", "trim", "balance", "cal_fail", "cal_count",
                                                      "lock_ns", "k_untrimmed", "k_trimmed"], temp=temp)
    codes = {name: int(cold[name]) for name in ("band_a", "band_b", "trim", "balance")}
    return codes, cold


def model_step(binary, corner, params, name, codes, vca, vcb, temp):
    """The model's response to the start step from given codes and control voltages: (K, m, skews in ps)."""
    edges = corner.folder / f"{name}_edges.txt"
    figures = run_model(binary, corner, params, name, [], band_a=codes["band_a"], band_b=codes["band_b"],
                        trim=codes["trim"], balance=codes["balance"], vca=f"{vca:.6f}", vcb=f"{vcb:.6f}", temp=temp,
                        stop_ns=f"{STEP_AT * 1e9:g}", release_ps=f"{CLEAR_HOLD * 1e12:g}", edges=edges)
    skews = [skew * 1e12 for _, skew in model_run.read_edges(edges)]
    gain, _, _, delay = step_gain(skews)
    return gain, delay, skews, figures["assertion_failures"]


def record_at(fitted, temperature):
    """The fitted records at one temperature, linear between the fit temperatures and held past the ends."""
    points = sorted(zip(fitted.temperatures, fitted.records), key=lambda point: point[0])
    if temperature <= points[0][0]:
        return points[0][1]
    for (low, below), (high, above) in zip(points, points[1:]):
        if temperature <= high:
            share = (temperature - low) / (high - low)
            return {name: [a + (b - a) * share for a, b in zip(below[name], above[name])] for name in below}
    return points[-1][1]


def start_point(fitted, temperature, codes):
    record = record_at(fitted, temperature)
    curve_a, curve_b = path_curves(record, codes)
    vca, vcb, inside = choose_start(record["bias"][0], curve_a, curve_b)
    return vca, vcb, inside, curve_a, curve_b


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def model_bench(corner):
    """Bench model: fits at 0, 50 and 100 C, then cold start, step, relock and ramp on the model."""
    began = time.monotonic()
    fitted, params, binary = prepare_model(corner, fits.MODEL_TEMPERATURES)
    figures = {"fit_temperatures": len(fitted.temperatures)}
    for temperature, (rms, worst), extra in zip(fitted.temperatures, fitted.residuals, fitted.figures):
        label = f"{temperature:g}c"
        figures[f"fit_residual_rms_ps_{label}"], figures[f"fit_residual_worst_ps_{label}"] = rms, worst
        # first clock pulses that the line copies of the fit lost after the quiet start (see bench/fits.py)
        figures[f"fit_first_pulses_lost_{label}"] = extra["line_first_pulses_lost"]
    fits_done = time.monotonic()
    figures["fit_run_time_s"] = fits_done - began

    codes, cold = cold_start(binary, corner, params, corner.temp)
    figures |= {f"cold_{name}": value for name, value in cold.items()}
    vca, vcb, _, _, _ = start_point(fitted, corner.temp, codes)
    gain, delay, skews, fired = model_step(binary, corner, params, "step", codes, vca, vcb, corner.temp)
    figures |= {"loop_gain": gain, "loop_delay_cycles": delay, "step_start_skew_ps": skews[0]}
    assertions = cold["assertion_failures"] + fired

    start = RELOCK_START_C[corner.name]
    relock = run_model(binary, corner, params, "relock", ["relock_ns", "standby_us", "drift_c", "temp_min_c",
                                                          "temp_max_c", "band_steps_after_wake"], temp=start)
    figures |= {name: relock[name] for name in ("relock_ns", "standby_us", "drift_c", "band_steps_after_wake")}
    figures["relock_temp_min_c"], figures["relock_temp_max_c"] = relock["temp_min_c"], relock["temp_max_c"]

    ramp = run_model(binary, corner, params, "ramp", ["ramp_skew_ps", "ramp_span_c", "ramp_us", "ramp_band_switches",
                                                      "temp_min_c", "temp_max_c"])
    figures |= {name: ramp[name] for name in ("ramp_skew_ps", "ramp_span_c", "ramp_us", "ramp_band_switches")}
    figures["ramp_temp_min_c"], figures["ramp_temp_max_c"] = ramp["temp_min_c"], ramp["temp_max_c"]

    figures["assertion_failures"] = int(assertions + relock["assertion_failures"] + ramp["assertion_failures"])
    figures["model_run_time_s"] = time.monotonic() - fits_done
    figures["run_time_s"] = time.monotonic() - began
    print("model bench: block fits at 0, 50 and 100 C with .temp set after the corner's header")
    print_figures(figures)


def loop_bench(corner):
    """Bench loop: fits at the corner's temperature, the model's cold start, the transistor deck, the comparison."""
    began = time.monotonic()
    fitted, params, binary = prepare_model(corner, (corner.temp,))
    codes, cold = cold_start(binary, corner, params, corner.temp)
    figures = {f"{name}_code": value for name, value in codes.items()}
    figures["cal_fail"] = int(cold["cal_fail"])
    vmid, curve_a, curve_b = fit_paths(corner.folder, corner.header, corner.netlist, corner.vdd, codes)
    vca, vcb, inside = choose_start(vmid, curve_a, curve_b)
    figures["fit_vmid_v"] = vmid
    for line, curve in (("a", curve_a), ("b", curve_b)):
        figures[f"path_{line}_delay_ps"] = curve[0]
        figures[f"path_{line}_slope_ps_per_v"] = curve[1]
    figures["latency_ps"] = (curve_a[0] + curve_b[0]) / 2
    figures["vca_start_v"], figures["vcb_start_v"] = vca, vcb
    figures["start_inside_window"] = int(inside)

    cells = Path(corner.netlist).read_text()
    figures["devices"] = measure.count_devices(cells + (ROOT / "spice/abaskew.sp").read_text(), "abaskew") \
        + 2 * measure.count_devices(cells, "tile_tree")
    run_ngspice(corner.folder, "ramp", loop_deck(corner.header, corner.netlist, corner.vdd, codes, phase="ramp"))
    state = measure.read_raw_last(corner.folder / "ramp.raw")
    run_ngspice(corner.folder, "bias", loop_deck(corner.header, corner.netlist, corner.vdd, codes, state, phase="bias"))
    state = measure.read_raw_last(corner.folder / "bias.raw")
    figures["bias_vmid_v"] = state["xip.vmid"]
    run_ngspice(corner.folder, "powerup", loop_deck(corner.header, corner.netlist, corner.vdd, codes, state, vca, vcb, phase="powerup"))
    state = measure.read_raw_last(corner.folder / "powerup.raw")
    figures["powerup_vmid_v"] = state["xip.vmid"]
    data = run_table(corner.folder, "loop", loop_deck(corner.header, corner.netlist, corner.vdd, codes, state, vca, vcb), STOP)
    figures |= judge(data, corner.vdd)

    gain, delay, _, fired = model_step(binary, corner, params, "step", codes, vca, vcb, corner.temp)
    untrimmed = dict(codes, trim=DEFAULT_TRIM)
    untrimmed_gain, _, _, fired_untrimmed = model_step(binary, corner, params, "step_untrimmed", untrimmed,
                                                       vca, vcb, corner.temp)
    figures["model_loop_gain"] = gain
    figures["model_loop_delay_cycles"] = delay
    figures["model_loop_gain_untrimmed"] = untrimmed_gain
    figures["model_gain_error_pct"] = abs(gain - figures["loop_gain"]) / figures["loop_gain"] * 100
    figures["model_assertion_failures"] = int(cold["assertion_failures"] + fired + fired_untrimmed)
    figures["run_time_s"] = time.monotonic() - began
    print_figures(figures)


def main():
    benches = {"model": model_bench, "loop": loop_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print("usage: loop.py model|loop", file=sys.stderr)
        sys.exit(2)
    benches[sys.argv[1]](Corner())


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"{sys.argv[1]} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
