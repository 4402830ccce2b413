#!/usr/bin/env python3
"""Bench sensor: the offset of skew sensor and pump over fixed mismatch seeds, the gated arm, and outside at
the skew where the pump's net charge is zero."""

import math
import os
import re
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from fits import falling_pwl, instance, pulses, subckt_ports  # noqa: E402
from measure import MeasureError, column  # noqa: E402
from mismatch import mismatched  # noqa: E402

PERIOD = 250e-12
EDGE = 20e-12
SOURCE_OHMS = 200
FIRST_FALL = 150e-12
CLEAR_END = 60e-12

# largest time step; 4 ps stalls the kit's models on the leaf edges
STEP = 2e-12

# mismatch
SEEDS = tuple(range(1001, 1031))
MISMATCHED = ("skew_sensor", "charge_pump")
DEFAULT_TRIM = 4
# delvtrand must reach the model: the offsets of the seeds must spread by more than this
LEAST_SPREAD_PS = 0.3

# sensor staircase, one skew a cycle; the first fall after the release of clear is not compared
SENSOR_SKEWS_PS = (-10.0, 10.0)

# pump alone: UP and DN pulses that end together, the first wider by each difference in turn, at the
# sensor's narrowest pulse; the calibration slice pumps an eighth as much and needs the wider steps
PUMP_DIFFERENCES_PS = {"full": (-10.0, 10.0), "cal": (-40.0, 40.0)}
PULSE_EDGE = 10e-12
FIRST_PULSE_END = 150e-12

# combined staircase of sensor and pump, kept to check the sum of their offsets on a few seeds: the
# calibration slice alone from the dc point, then the full pump after a cycle in which its bias settles
CAL_SKEWS_PS = (-40.0, 40.0)
FULL_SKEWS_PS = (-10.0, 10.0)
# the read cycle runs from a quarter period before leaf A falls
READ_LEAD = PERIOD / 4
# the calibration slice is turned off after the last pulse that it pumps
CAL_OFF_AFTER = PERIOD / 2
# a seed is driven no further than this from zero skew, so that its leaf B keeps a high phase after a
# large skew of the other sign
FARTHEST_PS = 60.0

# window of the outside latch on a nominal sensor: out from 3.5 ps in steps of 1.5 ps, two steps to a
# copy after two cycles at the balance point; each copy starts inside, as a sweep does until outside sets
WINDOW_STEPS_PS = ((3.5, 5.0), (6.5, 8.0))

# outside at the zero-charge skews: set by a large skew of either sign before each zero is read. Each
# seed's leaf B puts its own breakpoints into the run, so the seeds run six to a deck: the time points of a
# deck grow with its seeds, and its run time with the square of them.
ZERO_GROUP = 6
SET_SKEW_PS = 30.0

# gated arm: 16 phases over one period from just after the release of clear, alternately at +20 and
# -20 ps, watched for two cycles after the last arm, which a second admitted pair needs
ARM_PHASES = 16
ARM_SKEW_PS = 20.0
ARM_FIRST = CLEAR_END + EDGE + 10e-12
ARM_WATCH_CYCLES = 2
# the last read ends this long after the last fall
TAIL = PERIOD - READ_LEAD + 5e-12


# sources

def cycle_falls(cycles):
    return [FIRST_FALL + cycle * PERIOD for cycle in range(cycles)]


# decks

def trim_nets(trim):
    return {f"trim{bit}": "vdd" if trim >> bit & 1 else "0" for bit in range(4)}


def leaf(name, source):
    # the wire's RC also keeps the ideal source's corners from stalling the time step
    return [f"r{name} {source} {name} {{{SOURCE_OHMS}*res_scale}}", f"c{name} {name} 0 {{c_leaf_wire*cap_scale}}"]


def case(ports, copy, suffix, leaf_a, leaf_b, bias, cal="cal", arm="0", gated="0", pump=True):
    """A sensor on its own leaf wires, driving a pump whose VCA and VCB are held at vmid, or else a load of
    the pump's input gates (six fins of each type on UP and on DN)."""
    lines = leaf(f"la_{copy}", leaf_a) + leaf(f"lb_{copy}", leaf_b)
    lines += [instance(f"xsen_{copy}", f"skew_sensor{suffix}", ports, {
        "leaf_a": f"la_{copy}", "leaf_b": f"lb_{copy}", "cmp_arm": arm, "gated": gated, "clear": "clear",
        "up": f"up_{copy}", "dn": f"dn_{copy}", "lead": f"lead_{copy}", "outside": f"out_{copy}", "vdd": "vdd", "vss": "0"})]
    lines += [f"c{pin}_{copy} {pin}_{copy} 0 {{c_local*cap_scale}}" for pin in ("up", "dn", "lead", "out")]
    if pump:
        lines += [f"iref_{copy} vdd iref_{copy} {bias['iref']:.9g}", f"ciref_{copy} iref_{copy} 0 {{c_local*cap_scale}}",
                  instance(f"xpump_{copy}", f"charge_pump{suffix}", ports, {
                      "up": f"up_{copy}", "dn": f"dn_{copy}", "vca": f"vca_{copy}", "vcb": f"vcb_{copy}", **trim_nets(DEFAULT_TRIM),
                      "cal": cal, "pump_en": "vdd", "preset": "0", "vmid": "vmid", "iref": f"iref_{copy}", "vdd": "vdd", "vss": "0"}),
                  f"vhold_a_{copy} vca_{copy} 0 {bias['vmid']:.9g}", f"vhold_b_{copy} vcb_{copy} 0 {bias['vmid']:.9g}"]
    else:
        for pin in ("up", "dn"):
            lines += [f"n{pin}_load_{copy}n {pin}_load_{copy} {pin}_{copy} 0 0 nmos_rvt nfin=6 l=20n",
                      f"n{pin}_load_{copy}p {pin}_load_{copy} {pin}_{copy} vdd vdd pmos_rvt nfin=6 l=20n"]
    return lines


# the dynamic nodes of the sensor and their idle levels, which its leakers give them at dc
IDLE_LOW = ("ready", "arm_ready")
IDLE_HIGH = ("up_n", "dn_n", "retime_s1", "retime_s2", "hold_q", "arm_n", "lead_n")


def idle_state(copy, vdd, outside=False):
    """Initial levels of a sensor's dynamic nodes and of its outside latch."""
    levels = {**{node: 0.0 for node in IDLE_LOW}, **{node: vdd for node in IDLE_HIGH}, "inside": 0.0 if outside else vdd}
    return [".ic " + " ".join(f"v(xsen_{copy}.{node})={volts:.6g}" for node, volts in levels.items()) +
            f" v(out_{copy})={vdd if outside else 0.0:.6g}"]


def held_nodes(copy):
    return {f"xsen_{copy}.{node}" for node in IDLE_LOW + IDLE_HIGH + ("inside",)} | {f"out_{copy}"}


def deck(name, header, netlist, vdd, body, stop, saved, shunt=False, method="trap"):
    # 1 Gohm from every node to ground gives the many copies a dc point at once, but it would put the
    # sensor's dynamic nodes at mid-supply, so every copy sets those nodes at the dc point
    lines = [f"abaskew bench sensor: {name}", f'.include "{header}"', f'.include "{netlist}"', *body,
             f"vsup vdd 0 {vdd:.6g}",
             f".option method={method} klu" + (" rshunt=1e9" if shunt else ""),
             f".tran 1p {stop:.6g} 0 {STEP:.6g}", ".save " + " ".join(saved),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(name, header, netlist, ports, vdd, bias, gated):
    """One nominal sensor at the dc point of the bench, in the continuous or the gated mode."""
    body = common_sources(vdd, bias, [FIRST_FALL], "0") + [f"vleaf_b leaf_b 0 {vdd:.6g}"]
    body += case(ports, "nominal", "", "leaf_a", "leaf_b", bias, gated="vdd" if gated else "0", pump=False)
    body += idle_state("nominal", vdd)
    return deck(name, header, netlist, vdd, body, 2e-12, ["v(up_nominal)"], shunt=True)


def start_levels(log_text):
    """Node voltages of the nominal sensor's copy from the initial transient solution of a run's log."""
    levels = {name: volts for name, volts in measure.initial_solution(log_text).items()
              if name.startswith("xsen_nominal.") or name.endswith("_nominal")}
    if not any(name.startswith("xsen_nominal.") for name in levels):
        raise MeasureError("the initial solution holds no node of the nominal sensor")
    return levels


def nodesets(levels, copy, held):
    """.nodeset lines that start a copy's nodes at the nominal sensor's levels, except the nodes set by .ic."""
    found = []
    for name, volts in sorted(levels.items()):
        if name.startswith("xsen_nominal."):
            node = f"xsen_{copy}." + name[len("xsen_nominal."):]
        else:
            node = name[:-len("nominal")] + copy
        if node not in held:
            found.append(f"v({node})={volts:.6g}")
    return [".nodeset " + " ".join(found[index:index + 8]) for index in range(0, len(found), 8)]


def copies_text(netlist_text, seeds, cells=MISMATCHED):
    lines = []
    for seed in seeds:
        for cell in cells:
            lines += mismatched(netlist_text, cell, seed)
    return lines


def common_sources(vdd, bias, falls, cal):
    return [f"vclear clear 0 pwl(0 {vdd:.6g} {CLEAR_END:.6g} {vdd:.6g} {CLEAR_END + EDGE:.6g} 0)",
            f"vvmid vmid 0 {bias['vmid']:.9g}", f"vleaf_a leaf_a 0 {falling_pwl(falls, vdd)}", f"vcal cal 0 {cal}"]


def bias_deck(name, header, netlist, ports, vdd):
    """vmid and the pump reference from the replica bias, with an idle pump on it."""
    body = [instance("xbias", "replica_bias", ports, {
        "enable": "vdd", "nb_min": "nb_min", "nb_band": "nb_band", "iref_pump": "iref_bias", "vmid": "vmid",
        "vc_hi_ref": "vc_hi", "vc_lo_ref": "vc_lo", "vdd": "vdd", "vss": "0"}),
        "viref iref_bias iref 0",
        instance("xpump", "charge_pump", ports, {
            "up": "0", "dn": "0", "vca": "vca", "vcb": "vcb", **trim_nets(DEFAULT_TRIM), "cal": "0", "pump_en": "0",
            "preset": "0", "vmid": "vmid", "iref": "iref", "vdd": "vdd", "vss": "0"}),
        "ehold_a vca 0 vmid 0 1", "ehold_b vcb 0 vmid 0 1"]
    return deck(name, header, netlist, vdd, body, 2e-12, ["v(vmid)", "i(viref)"])


def copies():
    """(copy, subcircuit suffix) of every seed and of the nominal block."""
    return [(f"s{seed}", f"_s{seed}") for seed in SEEDS] + [("nominal", "")]


def sensor_cycles():
    """(skew in ps, read) of every cycle of the sensor staircase."""
    return [(SENSOR_SKEWS_PS[0], False)] + [(skew, True) for skew in SENSOR_SKEWS_PS]


def sensor_deck(name, header, netlist, netlist_text, ports, vdd, bias, levels):
    """Each seed's sensor and a nominal one, loaded by the pump's input gates, on a staircase of skews."""
    cycles = sensor_cycles()
    falls = cycle_falls(len(cycles))
    body = copies_text(netlist_text, SEEDS, ("skew_sensor",)) + common_sources(vdd, bias, falls, "0")
    body.append(f"vleaf_b leaf_b 0 {falling_pwl([fall + skew * 1e-12 for fall, (skew, _) in zip(falls, cycles)], vdd)}")
    saved = []
    for copy, suffix in copies():
        body += case(ports, copy, suffix, "leaf_a", "leaf_b", bias, pump=False) + idle_state(copy, vdd)
        body += nodesets(levels, copy, held_nodes(copy))
        saved += [f"v(up_{copy})", f"v(dn_{copy})"]
    stop = falls[-1] + PERIOD / 2 + 5e-12
    return deck(name, header, netlist, vdd, body, stop, saved, shunt=True), cycles, falls, stop


def pulse_pwl(spans, vdd):
    """A pulse train, low at the start, high over each (start, end) measured at mid-edge."""
    points = [(0.0, 0.0)]
    for start, end in spans:
        points += [(start - PULSE_EDGE / 2, 0.0), (start + PULSE_EDGE / 2, vdd), (end - PULSE_EDGE / 2, vdd),
                   (end + PULSE_EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points) + ")"


def pump_ends(mode):
    return [FIRST_PULSE_END + cycle * PERIOD for cycle in range(len(PUMP_DIFFERENCES_PS[mode]))]


def pump_deck(name, header, netlist, netlist_text, ports, vdd, bias, mode, width):
    """Each seed's pump and a nominal one, VCA and VCB held at vmid, driven by ideal UP and DN pulses of the
    given narrowest width that end together, one of them wider by each difference in turn."""
    ends = pump_ends(mode)
    differences = PUMP_DIFFERENCES_PS[mode]
    up = [(end - width - max(0.0, difference) * 1e-12, end) for end, difference in zip(ends, differences)]
    down = [(end - width - max(0.0, -difference) * 1e-12, end) for end, difference in zip(ends, differences)]
    if min(start for start, _ in up + down) < PULSE_EDGE + 10e-12:
        raise MeasureError(f"a {width * 1e12:.1f} ps pulse starts before the pump run does")
    body = copies_text(netlist_text, SEEDS, ("charge_pump",))
    body += [f"vup_drive up_drive 0 {pulse_pwl(up, vdd)}", f"vdn_drive dn_drive 0 {pulse_pwl(down, vdd)}",
             f"vvmid vmid 0 {bias['vmid']:.9g}", f"vcal cal 0 {vdd if mode == 'cal' else 0:.6g}"]
    saved = []
    for copy, suffix in copies():
        for pin in ("up", "dn"):
            body += [f"r{pin}_{copy} {pin}_drive {pin}_{copy} {{{SOURCE_OHMS}*res_scale}}",
                     f"c{pin}_{copy} {pin}_{copy} 0 {{c_local*cap_scale}}"]
        body += [f"iref_{copy} vdd iref_{copy} {bias['iref']:.9g}", f"ciref_{copy} iref_{copy} 0 {{c_local*cap_scale}}",
                 instance(f"xpump_{copy}", f"charge_pump{suffix}", ports, {
                     "up": f"up_{copy}", "dn": f"dn_{copy}", "vca": f"vca_{copy}", "vcb": f"vcb_{copy}", **trim_nets(DEFAULT_TRIM),
                     "cal": "cal", "pump_en": "vdd", "preset": "0", "vmid": "vmid", "iref": f"iref_{copy}", "vdd": "vdd", "vss": "0"}),
                 f"vhold_a_{copy} vca_{copy} 0 {bias['vmid']:.9g}", f"vhold_b_{copy} vcb_{copy} 0 {bias['vmid']:.9g}"]
        saved += [f"i(vhold_a_{copy})", f"i(vhold_b_{copy})"]
    stop = ends[-1] + PERIOD / 2 + 5e-12
    return deck(name, header, netlist, vdd, body, stop, saved, shunt=True), ends, stop


def stair_cycles():
    """(cal, skew in ps, read) of every cycle of the combined staircase."""
    return ([(True, CAL_SKEWS_PS[0], False)] + [(True, skew, True) for skew in CAL_SKEWS_PS] +
            [(False, FULL_SKEWS_PS[0], False)] + [(False, skew, True) for skew in FULL_SKEWS_PS])


def stair_deck(name, header, netlist, netlist_text, ports, vdd, bias, seeds):
    """The chosen seeds' sensors, each driving its own pump, on the combined staircase."""
    cycles = stair_cycles()
    falls = cycle_falls(len(cycles))
    last_cal = max(index for index, (cal, _, _) in enumerate(cycles) if cal)
    off = falls[last_cal] + CAL_OFF_AFTER
    body = copies_text(netlist_text, seeds) + common_sources(vdd, bias, falls, f"pwl(0 {vdd:.6g} {off:.6g} {vdd:.6g} {off + EDGE:.6g} 0)")
    body.append(f"vleaf_b leaf_b 0 {falling_pwl([fall + skew * 1e-12 for fall, (_, skew, _) in zip(falls, cycles)], vdd)}")
    saved = []
    for seed in seeds:
        copy = f"s{seed}"
        body += case(ports, copy, f"_s{seed}", "leaf_a", "leaf_b", bias) + idle_state(copy, vdd)
        saved += [f"i(vhold_a_{copy})", f"i(vhold_b_{copy})"]
    return deck(name, header, netlist, vdd, body, falls[-1] + TAIL, saved, shunt=True), cycles, falls


def zero_cycles(index):
    """Skews of one seed's cycles in the zero run, as labels (the first fall is not compared), and the sign of
    the large skew."""
    return ["set", "full", "set", "cal"], 1 if index % 2 == 0 else -1


def zero_deck(name, header, netlist, netlist_text, ports, vdd, bias, zeros, levels, seeds, window=False):
    """The given seeds' sensors at their zero-charge skews with the full pump, from outside set at the dc
    point, and then at their skews with one slice after a cycle at a large skew that sets outside again;
    and, where asked, nominal sensors that step out of their window from the balance point to either side.
    outside depends on the pump only through its input gates, so the sensors drive that load alone."""
    labels, _ = zero_cycles(0)
    falls = cycle_falls(len(labels))
    body = copies_text(netlist_text, seeds, ("skew_sensor",)) + common_sources(vdd, bias, falls, "0")
    saved = []
    for seed in seeds:
        labels, sign = zero_cycles(SEEDS.index(seed))
        skews = [sign * SET_SKEW_PS if label == "set" else within_reach(zeros[label][seed]) for label in labels]
        body.append(f"vleaf_b_s{seed} leaf_b_s{seed} 0 {falling_pwl([fall + skew * 1e-12 for fall, skew in zip(falls, skews)], vdd)}")
        body += case(ports, f"s{seed}", f"_s{seed}", "leaf_a", f"leaf_b_s{seed}", bias, pump=False)
        body += idle_state(f"s{seed}", vdd, outside=True) + nodesets(levels, f"s{seed}", held_nodes(f"s{seed}"))
        saved += [f"v(out_s{seed})"]
    if window and len(falls) != 2 + len(WINDOW_STEPS_PS[0]):
        raise MeasureError("the window copies need as many cycles as the zero run has")
    for side, sign in (("upper", 1), ("lower", -1)) if window else ():
        for part, steps in enumerate(WINDOW_STEPS_PS):
            copy = f"{side}{part}"
            skews = window_skews(sign, steps)
            body.append(f"vleaf_b_{copy} leaf_b_{copy} 0 {falling_pwl([fall + skew * 1e-12 for fall, skew in zip(falls, skews)], vdd)}")
            body += case(ports, copy, "", "leaf_a", f"leaf_b_{copy}", bias, pump=False) + idle_state(copy, vdd)
            body += nodesets(levels, copy, held_nodes(copy))
            saved += [f"v(out_{copy})"]
    # gear, since with trap at 2 ps a copy's leaf wire node stalled the time step in two of the five zero
    # runs at tt, and the rerun at 1 ps took twice as long
    stop = falls[-1] + PERIOD / 2 + 5e-12
    return deck(name, header, netlist, vdd, body, stop, saved, shunt=True, method="gear"), falls, stop


def window_skews(sign, steps):
    return [0.0, 0.0] + [sign * step for step in steps]


def gated_deck(name, header, netlist, ports, vdd, bias, levels):
    """Nominal sensors in the gated mode, armed at each of 16 phases."""
    stop = arm_time(ARM_PHASES - 1) + ARM_WATCH_CYCLES * PERIOD
    falls = [fall for fall in cycle_falls(ARM_WATCH_CYCLES + 2) if fall < stop]
    body = common_sources(vdd, bias, falls, "0")
    saved = []
    for sign, tag in ((1, "plus"), (-1, "minus")):
        body.append(f"vleaf_b_{tag} leaf_b_{tag} 0 {falling_pwl([fall + sign * ARM_SKEW_PS * 1e-12 for fall in falls], vdd)}")
    for phase in range(ARM_PHASES):
        arm = arm_time(phase)
        body.append(f"varm_{phase} arm_{phase} 0 pwl(0 0 {arm:.6g} 0 {arm + EDGE:.6g} {vdd:.6g})")
        body += case(ports, f"arm{phase}", "", "leaf_a", "leaf_b_plus" if phase % 2 == 0 else "leaf_b_minus", bias,
                     arm=f"arm_{phase}", gated="vdd", pump=False) + idle_state(f"arm{phase}", vdd)
        body += nodesets(levels, f"arm{phase}", held_nodes(f"arm{phase}"))
        saved += [f"v(up_arm{phase})", f"v(dn_arm{phase})"]
    return deck(name, header, netlist, vdd, body, stop, saved, shunt=True), stop


def within_reach(skew):
    """A zero-charge skew past the reach of the bench is driven at the reach, where outside must be set."""
    return max(-FARTHEST_PS, min(FARTHEST_PS, skew))


def arm_time(phase):
    return ARM_FIRST + phase * PERIOD / ARM_PHASES


# measurements

def cycle_charge(moments, amps, start, stop):
    """Charge into a held node between start and stop, trapezoidal, in coulombs."""
    if stop <= start:
        raise MeasureError("empty charge window")
    if moments[0] > start or moments[-1] < stop:
        raise MeasureError(f"the charge window {start:.4g} to {stop:.4g} s lies outside the run")
    total = 0.0
    for index in range(1, len(moments)):
        left, right = max(moments[index - 1], start), min(moments[index], stop)
        if right <= left:
            continue
        width = moments[index] - moments[index - 1]

        def at(moment):
            share = (moment - moments[index - 1]) / width
            return amps[index - 1] * (1 - share) + amps[index] * share
        total += (at(left) + at(right)) / 2 * (right - left)
    return total


def net_charge(moments, into_a, into_b, start, stop):
    """Differential charge of one cycle, positive where UP outweighs DN (VCB up, VCA down)."""
    return (cycle_charge(moments, into_b, start, stop) - cycle_charge(moments, into_a, start, stop)) / 2


def zero_skew(skews, charges):
    """Skew at which the net charge crosses zero, interpolated between the two steps that bracket it, or
    extrapolated from the two end steps nearest it when the staircase does not reach it."""
    if len(skews) != len(charges) or len(skews) < 2:
        raise MeasureError("a zero needs two steps or more, each with its charge")
    if any(not math.isfinite(value) for value in list(skews) + list(charges)):
        raise MeasureError("a skew or charge is not a number")
    if any(b <= a for a, b in zip(skews, skews[1:])):
        raise MeasureError("the staircase skews must rise")
    falling = [skews[index] for index in range(len(skews) - 1) if charges[index + 1] <= charges[index]]
    if falling:
        raise MeasureError(f"the net charge falls from {falling[0]:g} ps as leaf A leads more")
    if charges[0] > 0:
        index = 0
    elif charges[-1] < 0:
        index = len(skews) - 2
    else:
        index = next(k for k in range(len(skews) - 1) if charges[k + 1] >= 0)
    (s0, s1), (q0, q1) = skews[index:index + 2], charges[index:index + 2]
    return s0 - q0 * (s1 - s0) / (q1 - q0)


def zero_or_reach(skews, charges):
    """(zero-charge skew, None), or, where the net charge does not rise across the staircase, the reach of the
    bench on the side where the zero would lie and the reason."""
    try:
        return zero_skew(skews, charges), None
    except MeasureError as error:
        if "falls" not in str(error):
            raise
        return (-FARTHEST_PS if statistics.fmean(charges) > 0 else FARTHEST_PS), str(error)


def cycle_width(train, start, span, copy):
    """Width of the one pulse of a train that rises within span after start."""
    found = [width for rise, width in train if start <= rise < start + span]
    if len(found) != 1:
        raise MeasureError(f"copy {copy}: {len(found)} pulses rise in the cycle from {start * 1e12:.1f} ps")
    return found[0]


def width_balance(skews, up_widths, down_widths):
    """Skew at which the UP and DN pulses are equally wide."""
    return zero_skew(skews, [up - down for up, down in zip(up_widths, down_widths)])


def sensor_balance(skews, up_widths, down_widths):
    """(skew at which UP and DN are equally wide, gain of their width difference over the skew, narrowest
    width) from the sensor staircase; the narrowest width is the mean of the lagging pulses."""
    balance = width_balance(skews, up_widths, down_widths)
    differences = [up - down for up, down in zip(up_widths, down_widths)]
    gain = (differences[-1] - differences[0]) / (skews[-1] - skews[0])
    narrowest = statistics.fmean(min(up, down) for up, down in zip(up_widths, down_widths))
    return balance, gain, narrowest


def charge_zero(balance, gain, pump_zero):
    """Skew at which the pump's net charge is zero: the sensor's balance, moved by the width difference at
    which the pump alone pumps no net charge, taken back through the sensor's gain to a skew."""
    if not all(math.isfinite(value) for value in (balance, gain, pump_zero)):
        raise MeasureError("a balance, gain or pump offset is not a number")
    if gain <= 0:
        raise MeasureError(f"the sensor's gain is {gain:.3g}, so its widths do not follow the skew")
    return balance + pump_zero / gain


def joined_sweep(parts):
    """One sweep out from the balance point from copies that each start inside at the balance point and then
    take their own steps: (skews, outside) with the balance point first."""
    if not parts:
        raise MeasureError("no window copies")
    skews, outside = [0.0], [False]
    for part_skews, part_outside in parts:
        if len(part_skews) != len(part_outside) or len(part_skews) < 2:
            raise MeasureError("a window copy is empty or uneven")
        if part_skews[0] != 0.0:
            raise MeasureError(f"a window copy starts at {part_skews[0]:g} ps, not at the balance point")
        if part_outside[0]:
            raise MeasureError("outside is set at the balance point before a window copy steps out")
        skews += list(part_skews[1:])
        outside += list(part_outside[1:])
    return skews, outside


def worst_offset(offsets):
    """(seed, offset) of the largest |offset|, sign kept; the first seed wins a tie."""
    if not offsets:
        raise MeasureError("no seed gave an offset")
    return max(offsets.items(), key=lambda item: abs(item[1]))


def three_sigma(values):
    """|mean| + 3 sigma of the values."""
    if len(values) < 2:
        raise MeasureError("a spread needs two values or more")
    return abs(statistics.fmean(values)) + 3 * statistics.stdev(values)


def window_threshold(skews, outside):
    """Skew midway between the last inside and the first outside step of a sweep out from the balance point."""
    if len(skews) != len(outside) or not skews:
        raise MeasureError("the window sweep is empty or uneven")
    if outside[0]:
        raise MeasureError(f"outside is set at the start of the sweep ({skews[0]:g} ps)")
    if True not in outside:
        raise MeasureError(f"outside never sets out to {skews[-1]:g} ps")
    first = outside.index(True)
    if False in outside[first:]:
        raise MeasureError(f"outside clears again after it set at {skews[first]:g} ps")
    return (skews[first - 1] + skews[first]) / 2


def pulse_count(moments, values, level, start, stop):
    """Pulses that rise within [start, stop]."""
    return sum(1 for rise in measure.crossings(moments, values, level, "rise") if start <= rise <= stop)


def level_at(moments, values, moment):
    index = next((k for k, value in enumerate(moments) if value >= moment), None)
    if index is None:
        raise MeasureError(f"the run ends before {moment:.4g} s")
    return values[index]


def read_sensors(data, cycles, falls, vdd):
    """Per copy: balance, gain and narrowest width from the sensor staircase."""
    moments = column(data, "time")
    chosen = [(fall - READ_LEAD, skew) for fall, (skew, read) in zip(falls, cycles) if read]
    skews = [skew for _, skew in chosen]
    results = {}
    for copy, _ in copies():
        trains = [pulses(moments, column(data, f"v({pin}_{copy})"), vdd / 2) for pin in ("up", "dn")]
        widths = [[cycle_width(train, start, PERIOD, copy) * 1e12 for start, _ in chosen] for train in trains]
        results[copy] = dict(zip(("balance", "gain", "narrowest"), sensor_balance(skews, *widths)))
    return results


def read_pumps(data, ends, mode):
    """Per copy: (width difference at which the pump alone pumps no net charge, note)."""
    moments = column(data, "time")
    differences = list(PUMP_DIFFERENCES_PS[mode])
    results = {}
    for copy, _ in copies():
        into_a, into_b = column(data, f"i(vhold_a_{copy})"), column(data, f"i(vhold_b_{copy})")
        charges = [net_charge(moments, into_a, into_b, end - PERIOD / 2, end + PERIOD / 2) for end in ends]
        results[copy] = zero_or_reach(differences, charges)
    return results


def read_combined(data, cycles, falls, seeds):
    """Per seed: the zero-charge skews of the combined staircase, with the full pump and with one slice."""
    moments = column(data, "time")
    results = {}
    for seed in seeds:
        into_a, into_b = column(data, f"i(vhold_a_s{seed})"), column(data, f"i(vhold_b_s{seed})")
        found = {}
        for mode, cal in (("full", False), ("cal", True)):
            chosen = [(fall - READ_LEAD, skew) for fall, (on, skew, read) in zip(falls, cycles) if read and on == cal]
            charges = [net_charge(moments, into_a, into_b, start, start + PERIOD) for start, _ in chosen]
            found[mode] = zero_or_reach([skew for _, skew in chosen], charges)[0]
        results[seed] = found
    return results


def read_windows(data, falls, vdd):
    """Edges of the nominal sensor's outside window, as skews."""
    moments = column(data, "time")
    windows = {}
    for side, sign in (("upper", 1), ("lower", -1)):
        parts = []
        for part, steps in enumerate(WINDOW_STEPS_PS):
            skews = window_skews(sign, steps)
            values = column(data, f"v(out_{side}{part})")
            outside = [level_at(moments, values, fall + PERIOD / 2) > vdd / 2 for fall in falls]
            parts.append(([sign * skew for skew in skews[1:]], outside[1:]))
        windows[side] = sign * window_threshold(*joined_sweep(parts))
    return windows


def read_zero(data, falls, vdd, seeds):
    """Seeds whose outside stays set at the zero-charge skew, for the full pump and for one slice."""
    moments = column(data, "time")
    stuck = {"full": [], "cal": []}
    for seed in seeds:
        labels, _ = zero_cycles(SEEDS.index(seed))
        values = column(data, f"v(out_s{seed})")
        for label, fall in zip(labels, falls):
            high = level_at(moments, values, fall + PERIOD / 2) > vdd / 2
            if label == "set" and fall != falls[0] and not high:
                raise MeasureError(f"seed {seed}: outside is clear after a pair at {SET_SKEW_PS:g} ps")
            if label != "set" and high:
                stuck[label].append(seed)
    return stuck


def gated_errors(data, stop, vdd):
    """(phase, UP and DN pulses after the arm, before it) of every arm that admits other than one pair."""
    moments = column(data, "time")
    errors = []
    for phase in range(ARM_PHASES):
        arm = arm_time(phase)
        after = [pulse_count(moments, column(data, f"v({pin}_arm{phase})"), vdd / 2, arm, stop) for pin in ("up", "dn")]
        before = [pulse_count(moments, column(data, f"v({pin}_arm{phase})"), vdd / 2, 0.0, arm) for pin in ("up", "dn")]
        if after != [1, 1] or before != [0, 0]:
            errors.append((phase, after, before))
    return errors


# runs

def run(folder, name, text, stop):
    """Runs a deck, and again if ngspice stalls on a step below its floor, which the kit's models do now and
    then at 2 ps: first with gear at the same step, then trapezoidal at half the step."""
    began = time.monotonic()
    retries = [("gear", STEP), ("trap", STEP / 2)]
    if re.search(r"^\.option method=gear", text, flags=re.M):
        retries = retries[1:]
    while True:
        try:
            data = measure.run_table(folder, name, text, stop)
            break
        except MeasureError as error:
            if "Timestep too small" not in str(error) or not retries:
                raise
            method, step = retries.pop(0)
            # signoff voids a run whose output names an ngspice failure, so the stall is put in other words
            print(f"# {name}: the time step stalled (see {name}.log); run again with {method} and a largest "
                  f"step of {step:.3g} s")
            text = re.sub(r"^\.option method=\w+", f".option method={method}", text, flags=re.M)
            text = re.sub(r"^(\.tran \S+ \S+ 0) \S+$", rf"\g<1> {step:.6g}", text, flags=re.M)
    print(f"run_time_{name}_s = {time.monotonic() - began:.1f}")
    return data


def main(check_seeds=()):
    began = time.monotonic()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = Path(netlist).read_text()
    ports = subckt_ports(netlist_text)
    for cell in MISMATCHED:
        if cell not in ports:
            raise MeasureError(f"no subcircuit {cell} in the netlist")
        for seed in SEEDS:
            ports[f"{cell}_s{seed}"] = ports[cell]

    data = run(folder, "bias", bias_deck("bias", header, netlist, ports, vdd), 2e-12)
    bias = {"vmid": column(data, "v(vmid)")[0], "iref": column(data, "i(viref)")[0]}
    if not 1e-6 < bias["iref"] < 100e-6:
        raise MeasureError(f"the pump reference is {bias['iref']:.3g} A")
    print(f"vmid_v = {bias['vmid']:.6g}")
    print(f"iref_ua = {bias['iref'] * 1e6:.6g}")

    # a nominal sensor's dc point, from which every copy's dc point is searched; from no start at all the
    # search falls back on gmin stepping, which took about 80 s of the 170 s of the sensor run at tt
    levels = {}
    for mode in ("continuous", "gated"):
        run(folder, f"start_{mode}", start_deck(f"start_{mode}", header, netlist, ports, vdd, bias, mode == "gated"), 2e-12)
        levels[mode] = start_levels((folder / f"start_{mode}.log").read_text(errors="replace"))

    # sensors alone, then pumps alone at the nominal sensor's narrowest pulse
    text, cycles, falls, stop = sensor_deck("sensors", header, netlist, netlist_text, ports, vdd, bias, levels["continuous"])
    sensors = read_sensors(run(folder, "sensors", text, stop), cycles, falls, vdd)
    width = sensors["nominal"]["narrowest"] * 1e-12
    print(f"narrowest_pulse_ps = {width * 1e12:.6g}")
    pumps = {}
    for mode in ("full", "cal"):
        text, ends, stop = pump_deck(f"pump_{mode}", header, netlist, netlist_text, ports, vdd, bias, mode, width)
        pumps[mode] = read_pumps(run(folder, f"pump_{mode}", text, stop), ends, mode)

    # zero-charge skews
    print("# each zero-charge skew is the sensor's balance plus the pump's own offset, the pump's net charge "
          "at equal pulses over its current taken back to a skew through the sensor's gain")
    results = {}
    for copy, _ in copies():
        found = sensors[copy]
        for mode in ("full", "cal"):
            pump_zero, note = pumps[mode][copy]
            found[f"own_{mode}"] = pump_zero / found["gain"]
            found[mode] = charge_zero(found["balance"], found["gain"], pump_zero)
            if note:
                print(f"# {copy} ({mode}): {note} in the pump run, so its offset is taken at the reach of the bench")
        results[copy] = found
        print(f"# {copy}: zero-charge skew {found['full']:.3f} ps, with one slice {found['cal']:.3f} ps, UP and DN "
              f"equally wide at {found['balance']:.3f} ps, gain {found['gain']:.4f}")
    offsets = {seed: results[f"s{seed}"]["full"] for seed in SEEDS}
    spread = max(offsets.values()) - min(offsets.values())
    print(f"offset_spread_ps = {spread:.6g}")
    if spread < LEAST_SPREAD_PS:
        raise MeasureError(f"the seeds' offsets spread by {spread:.3g} ps only, so delvtrand does not reach the devices")
    seed, offset = worst_offset(offsets)
    print(f"# worst offset {offset:.3f} ps at seed {seed}")
    print(f"offset_ps = {abs(offset):.6g}")
    print(f"offset_seed = {seed}")
    print(f"seeds = {len(offsets)}")
    print(f"offset_nominal_ps = {results['nominal']['full']:.6g}")

    # sum against the combined staircase on chosen seeds, in place of the rest of the bench
    if check_seeds:
        chosen = [seed for seed in SEEDS if seed in check_seeds]
        if len(chosen) != len(check_seeds):
            raise MeasureError(f"only seeds {SEEDS[0]} to {SEEDS[-1]} can be checked")
        text, cycles, falls = stair_deck("stairs", header, netlist, netlist_text, ports, vdd, bias, chosen)
        combined = read_combined(run(folder, "stairs", text, falls[-1] + TAIL), cycles, falls, chosen)
        for seed in chosen:
            for mode in ("full", "cal"):
                summed, whole = results[f"s{seed}"][mode], combined[seed][mode]
                print(f"# seed {seed} ({mode}): sum {summed:.3f} ps, combined staircase {whole:.3f} ps, "
                      f"difference {summed - whole:+.3f} ps")
        return

    # gated arms
    text, stop = gated_deck("gated", header, netlist, ports, vdd, bias, levels["gated"])
    errors = gated_errors(run(folder, "gated", text, stop), stop, vdd)
    for phase, after, before in errors:
        print(f"# arm phase {phase}: {after[0]} UP and {after[1]} DN pulses after the arm, {before[0]} and {before[1]} before it")
    print(f"gated_pair_errors = {len(errors)}")
    print(f"gated_phases = {ARM_PHASES}")

    # outside at the zero-charge skews, and the nominal window
    zeros = {mode: {seed: results[f"s{seed}"][mode] for seed in SEEDS} for mode in ("full", "cal")}
    stuck = {"full": [], "cal": []}
    for first in range(0, len(SEEDS), ZERO_GROUP):
        group = SEEDS[first:first + ZERO_GROUP]
        name = f"zero_{group[0]}"
        text, zero_falls, stop = zero_deck(name, header, netlist, netlist_text, ports, vdd, bias, zeros, levels["continuous"], group)
        for mode, seeds in read_zero(run(folder, name, text, stop), zero_falls, vdd, group).items():
            stuck[mode] += seeds
    for mode in ("full", "cal"):
        if stuck[mode]:
            print(f"# outside stays set at the zero-charge skew ({mode}) of seeds {' '.join(map(str, stuck[mode]))}")
        print(f"outside_stuck_{mode}_seeds = {len(stuck[mode])}")
    text, zero_falls, stop = zero_deck("window", header, netlist, netlist_text, ports, vdd, bias, zeros, levels["continuous"], (), window=True)
    data = run(folder, "window", text, stop)
    windows = read_windows(data, zero_falls, vdd)
    nominal = results["nominal"]["balance"]
    window = min(windows["upper"] - nominal, nominal - windows["lower"])
    print(f"window_upper_ps = {windows['upper'] - nominal:.6g}")
    print(f"window_lower_ps = {nominal - windows['lower']:.6g}")
    for mode in ("full", "cal"):
        own = [results[f"s{seed}"][f"own_{mode}"] for seed in SEEDS]
        print(f"pump_offset_3sigma_{mode}_ps = {three_sigma(own):.6g}")
        print(f"pump_offset_margin_{mode}_ps = {window - three_sigma(own):.6g}")
    print(f"run_time_s = {time.monotonic() - began:.1f}")



if __name__ == "__main__":
    try:
        main({int(word) for word in sys.argv[1:]})
    except (MeasureError, KeyError, ValueError) as error:
        print(f"bench sensor failed: {error}", file=sys.stderr)
        sys.exit(1)
