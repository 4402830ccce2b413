#!/usr/bin/env python3
"""Bench loop: fits the lines at the preset band, then runs the closed loop on transistors."""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 250e-12
CLOCK_DELAY = 100e-12
STEP_AT = 12e-9
STOP = 20e-9
CLEAR_HOLD = 0.5e-9
RAMP = 100e-12
# the power-up ends with the clock low, 50 ps before a rising edge
POWER_UP_CYCLES = 32
POWER_UP = CLOCK_DELAY + POWER_UP_CYCLES * PERIOD + 200e-12
PRESET_END = 6e-9
DRIVEN = {"vdd", "vdd_a", "vdd_b", "vdd_ta", "vdd_tb", "hi", "lo", "clk_src", "pump_en", "preset", "clear", "vca", "vcb"}
FIT_STOP = 1.3e-9
# every node of the fit gets 1 Gohm to ground, or its latches and self-biased loops find no dc point
DC_AID = ".option rshunt=1e9"
START_SKEW = 50e-12
LOCK_LIMIT = 8e-12
LOCK_CYCLES = 20
SUPPLY_STEP = -0.035
OFFSETS = (-0.1, -0.05, 0.0, 0.05, 0.1)
WINDOW = 0.1

# preset codes: middle band (4, Gray 110) on both lines, trim 4
BAND_A = (0, 1, 1)
BAND_B = (0, 1, 1)
TRIM = (0, 0, 1, 0)


def clock_source(name, node, vdd, delay=CLOCK_DELAY):
    return (f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.6g} 20p 20p 105p {PERIOD})\n"
            f"r{name} {name}_src {node} {{200*res_scale}}\n")


def band_nodes(bits):
    return " ".join("hi" if bit else "lo" for bit in bits)


def fit_deck(header, netlist, vdd):
    """One line per VC offset into tree A, and one at vmid into tree B, so tree B's extra delay is known."""
    lines = ["abaskew line fit at the preset band",
             f'.include "{header}"', f'.include "{netlist}"',
             f"vsup vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
             "xbias hi nb_min nb_band iref vmid vc_hi vc_lo vdd 0 replica_bias",
             "* pump input as the bias load",
             "nload iref iref 0 0 nmos_rvt nfin=4 l=20n",
             clock_source("clk", "clk", vdd)]
    copies = [(f"a{index}", offset, "") for index, offset in enumerate(OFFSETS)] + [("b", 0.0, " extra={c_tree_b_extra}")]
    for name, offset, extra in copies:
        band = BAND_A if name.startswith("a") else BAND_B
        lines += [
            f"bvc{name} vc{name} 0 v=v(vmid)+({offset})",
            f"xbuf{name} clk o{name} ob{name} od{name} vdd 0 input_buffer",
            *(f"c{node}{name} {node}{name} 0 {{c_local*cap_scale}}" for node in ("ob", "od")),
            f"xline{name} o{name} l{name} vc{name} {band_nodes(band)} hi nb_min nb_band vdd 0 delay_line",
            f"cl{name} l{name} 0 {{c_line_wire*cap_scale}}",
            f"xtree{name} l{name} leaf{name} vdd 0 tile_tree{extra}",
            "* leaf load in place of the sensor input",
            f"nloadn{name} sink{name} leaf{name} 0 0 nmos_rvt nfin=3 l=20n",
            f"nloadp{name} sink{name} leaf{name} vdd vdd pmos_rvt nfin=3 l=20n",
            f"cleaf{name} leaf{name} 0 {{c_leaf_wire*cap_scale}}",
        ]
    saved = ["v(clk)", "v(vmid)"] + [f"v(leaf{name})" for name, _, _ in copies]
    lines += [DC_AID, ".option method=trap", f".tran 1p {FIT_STOP}", ".save " + " ".join(saved),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata fit.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, vdd, state=None, vca=None, vcb=None):
    """The whole transistor deck: the power-up when state is None, else the loop run from that state.

    The whole deck finds no dc point at some corners, and a supply ramp disturbs any initial condition on
    VC through the pump's switches. So the power-up ramps the supplies with VC preset for a while and the
    sensor clear, and its last point, with VCA and VCB set to give the start skew, starts the loop run.
    """
    stand_ins = [f'.include "{ROOT}/bench/behavioural/{name}.sp"' for name in os.environ.get("LOOP_STAND_INS", "").split()]
    lines = ["abaskew " + ("power-up" if state is None else "closed loop") + (" with behavioural stand-ins" if stand_ins else ""),
             # ngspice keeps the first definition of a subcircuit, so stand-ins go ahead of the netlist
             f'.include "{header}"', *stand_ins, f'.include "{netlist}"', f'.include "{ROOT}/spice/abaskew.sp"']
    if state is None:
        ramp = f"pwl(0 0 {RAMP} {vdd})"
        lines += [f"vsup vdd 0 {ramp}", f"va vdd_a 0 {ramp}", f"vb vdd_b 0 {ramp}", f"vhi hi 0 {ramp}",
                  f"ven pump_en 0 {ramp}", f"vclr clear 0 {ramp}",
                  f"vpre preset 0 pwl(0 0 {RAMP} {vdd} {PRESET_END} {vdd} {PRESET_END + 20e-12} 0)",
                  clock_source("clk", "clk_in", vdd)]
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
              f"+ {band_nodes(BAND_A)} {band_nodes(BAND_B)} hi",
              f"+ {band_nodes(TRIM)} lo pump_en preset clear lo lo hi",
              "+ vca vcb lead outside vc_high vc_low clk_logic",
              "+ vdd vdd_a vdd_b 0 abaskew",
              "* loads of the logic inputs",
              *(f"c{node} {node} 0 {{c_local*cap_scale}}" for node in ("lead", "outside", "vc_high", "vc_low")),
              ".option method=trap"]
    if state is None:
        # the maximum step is given, or ngspice takes a fiftieth of the saved span
        lines += [f".tran 1p {POWER_UP:.6g} {POWER_UP - 3e-12:.6g} 1p uic", ".control", "run", "set filetype=ascii",
                  "write powerup.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    state = {node: volts for node, volts in state.items() if node not in DRIVEN} | {"vca": vca, "vcb": vcb}
    lines += [f".ic v({node})={volts:.9g}" for node, volts in sorted(state.items())]
    saved = ["v(leaf_a)", "v(leaf_b)", "v(vca)", "v(vcb)", "v(vdd_b)", "v(xip.vmid)", "v(xip.vc_hi_ref)", "v(xip.vc_lo_ref)",
             "v(xip.up)", "v(xip.dn)", "i(vsup)", "i(va)", "i(vb)", "i(vta)", "i(vtb)"]
    lines += [f".tran 1p {STOP} uic", ".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata loop.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    """Runs the deck and fails on any error in its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    bad = [line for line in body.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise measure.MeasureError(f"ngspice failed on {deck.name} ({done.returncode}): {bad[:2]}; see {log}")


def run_table(folder, name, text, stop):
    """Runs the deck and reads the table that it writes, which must reach the stop time."""
    run_ngspice(folder, name, text)
    data = measure.read_table(folder / f"{name}.dat")
    reached = data[next(iter(data))][-1]
    if reached < stop * 0.999:
        raise measure.MeasureError(f"{name}.sp stopped at {reached:g} s of {stop:g} s; see {folder / name}.log")
    return data


def column(data, name):
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise measure.MeasureError(f"no column {name} in the results")


def fit_lines(folder, header, netlist, vdd):
    """Delays in ps from the clock source to the leaves of lines A and B at each VC offset."""
    data = run_table(folder, "fit", fit_deck(header, netlist, vdd), FIT_STOP)
    moments = column(data, "time")
    clock_fall = measure.crossings(moments, column(data, "v(clk)"), vdd / 2, "fall")

    def delay(name):
        leaf = measure.crossings(moments, column(data, f"v(leaf{name})"), vdd / 2, "fall")
        # the third edge, once the line has settled
        return measure.index_delays(clock_fall, leaf, count=3)[2] * 1e12
    line_a = [delay(f"a{index}") for index in range(len(OFFSETS))]
    tree_b = delay("b") - line_a[OFFSETS.index(0.0)]
    return column(data, "v(vmid)")[-1], {"a": line_a, "b": [value + tree_b for value in line_a]}


def choose_start(vmid, delays):
    """VCA = vmid + x and VCB = vmid - x that give the start skew, from the fitted delay curves (ps, volts)."""
    curve_a = measure.quadratic_fit(OFFSETS, delays["a"])
    curve_b = measure.quadratic_fit(OFFSETS, delays["b"])

    def delay(curve, offset):
        return curve[0] + curve[1] * offset + curve[2] * offset * offset

    def skew_error(offset):
        return delay(curve_b, -offset) - delay(curve_a, offset) - START_SKEW * 1e12

    offset = measure.solve_increasing(skew_error, -WINDOW, WINDOW)
    inside = offset is not None
    if offset is None:
        offset = WINDOW if skew_error(WINDOW) < 0 else -WINDOW
    return vmid + offset, vmid - offset, inside, curve_a, curve_b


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

    response = [skew * 1e12 for time, skew in pairs["fall"][first:] if time < STEP_AT]
    gain, offset, residual, delay = measure.best_loop_gain(response[:40])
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
    figures["vc_hi_ref_v"] = column(data, "v(xip.vc_hi_ref)")[-1]
    figures["vc_lo_ref_v"] = column(data, "v(xip.vc_lo_ref)")[-1]
    return figures


def main():
    began = time.monotonic()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}

    vmid, delays = fit_lines(folder, header, netlist, vdd)
    vca, vcb, inside, curve_a, curve_b = choose_start(vmid, delays)
    figures["fit_vmid_v"] = vmid
    for line, curve in (("a", curve_a), ("b", curve_b)):
        figures[f"line_{line}_delay_ps"] = curve[0]
        figures[f"line_{line}_slope_ps_per_v"] = curve[1]
        figures[f"line_{line}_range_ps"] = abs(delays[line][0] - delays[line][-1])
    latency = (curve_a[0] + curve_b[0]) / 2
    figures["latency_ps"] = latency
    figures["loop_delay_cycles"] = int(latency * 1e-12 // PERIOD) + 1
    figures["vca_start_v"], figures["vcb_start_v"] = vca, vcb
    figures["start_inside_window"] = int(inside)
    # band codes are held by dc sources in the loop deck
    figures["band_changes"] = 0

    cells = Path(netlist).read_text()
    figures["devices"] = measure.count_devices(cells + (ROOT / "spice/abaskew.sp").read_text(), "abaskew") \
        + 2 * measure.count_devices(cells, "tile_tree")
    run_ngspice(folder, "powerup", loop_deck(header, netlist, vdd))
    state = measure.read_raw_last(folder / "powerup.raw")
    figures["powerup_vmid_v"] = state["xip.vmid"]
    data = run_table(folder, "loop", loop_deck(header, netlist, vdd, state, vca, vcb), STOP)
    figures |= judge(data, vdd)
    figures["run_time_s"] = time.monotonic() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
