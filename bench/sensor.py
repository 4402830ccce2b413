#!/usr/bin/env python3
"""Bench sensor: the offset of skew sensor and pump over fixed mismatch seeds, the gated arm, and outside at
the skew where the pump's net charge is zero. Bench gated: the gated arm alone."""

import math
import os
import re
import resource
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import monitor_seeds  # noqa: E402
from fits import balance_nets, falling_pwl, instance, subckt_ports, trim_nets  # noqa: E402
from measure import MeasureError, column  # noqa: E402
from mismatch import copies  # noqa: E402

PERIOD = 250e-12
EDGE = 20e-12
SOURCE_OHMS = 200

# largest time steps, trapezoidal from the start: sensors that drive the pump's input gates stalled now and
# then at 2 ps and ran at every step up to 1.9 ps; the pumps and the unloaded gated sensors never stalled
# at 2 ps (doc/failures/skew_sensor.rst)
STEP = 1.5e-12
UNLOADED_STEP = 2e-12

# mismatch
SEEDS = tuple(range(1001, 1031))
MISMATCHED = ("skew_sensor", "charge_pump")
DEFAULT_TRIM = 4
# delvtrand must reach the model: the offsets of the seeds must spread by more than this
LEAST_SPREAD_PS = 0.3

# release: a nominal sensor is cleared, released by one pair of falls and left with both leaves high, and
# every copy starts from its levels, so the first fall of a deck is already compared
RELEASE_CLEAR_END = 20e-12
RELEASE_FALL = 60e-12
RELEASE_STOP = RELEASE_FALL + PERIOD - 20e-12
FIRST_FALL = 80e-12

# sensor run, one skew a cycle; a pulse is taken from a quarter period before leaf A falls
SENSOR_SKEWS_PS = (-10.0, 10.0)
READ_LEAD = PERIOD / 4
# the run ends this long after the last fall, when both pulses have ended at every corner
READ_SPAN = 100e-12

# pump alone: UP and DN pulses that end together, the first wider by each difference in turn, at the
# sensor's narrowest pulse. At code 0 two differences give each seed's offset and the slope of its net
# charge, and every other run takes one pair of equal pulses, whose net charge over that slope is the
# offset at the seed's balance code.
OFFSET_DIFFERENCES_PS = (-10.0, 10.0)
EQUAL_DIFFERENCES_PS = (0.0,)
PULSE_EDGE = 10e-12
FIRST_PULSE_END = 150e-12

# balance search, as the logic steps it: from code 0 towards a smaller offset until its sign changes
BALANCE_CODES = (-32, 31)
BALANCE_PROBE = 8
BALANCE_ROUNDS = 6

# a seed is driven no further than this from zero skew, which keeps leaf B's fall inside the run
FARTHEST_PS = 60.0

# outside at the zero-charge skews, read half a period after one fall by a copy of each seed for the full
# pump and another for the calibration slice, each with outside set at the start; six seeds a deck
ZERO_GROUP = 6

# window of the outside latch on a nominal sensor: out from 3.5 ps in steps of 1.5 ps, two steps to a
# copy after a cycle at the balance point; each copy starts inside, as a sweep does until outside sets
WINDOW_STEPS_PS = ((3.5, 5.0), (6.5, 8.0))

# each seed's own window about its balance point, by bisection from 2 to 8 ps: the first round takes every
# edge at 5 ps, and the later rounds only the edges that were found nearer, so the nearest is known to
# 0.75 ps and the others to 1.5 or 3 ps at the cost of about one round
PROBE_NEAREST_PS = 2.0
PROBE_REACH_PS = 8.0
PROBE_ROUNDS = 3
PROBE_GROUP = 12

# gated arm: 16 phases over one period, alternately at +20 and -20 ps, watched for two cycles after the
# last arm, which a second admitted pair needs
ARM_PHASES = 16
ARM_SKEW_PS = 20.0
ARM_FIRST = 20e-12
ARM_WATCH_CYCLES = 2


# sources and copies

def cycle_falls(cycles):
    return [FIRST_FALL + cycle * PERIOD for cycle in range(cycles)]


def leaf_b_source(name, falls, skews, vdd):
    return f"v{name} {name} 0 {falling_pwl([fall + skew * 1e-12 for fall, skew in zip(falls, skews)], vdd)}"


def ramp(start, width=EDGE):
    return f"min(max((time-{start:.6g})/{width:.6g},0),1)"


def leaf_expression(name, falls, vdd):
    """A leaf clock as falling_pwl draws it, from a B source: a PWL source puts its corners into the run as
    breakpoints, and a deck in which every copy has its own leaf B then takes several times the steps."""
    steps = "".join(f"-{ramp(fall)}+{ramp(fall + PERIOD / 2 - EDGE)}" for fall in falls)
    return f"b{name} {name} 0 v = {vdd:.6g}*(1{steps})"


def leaf(name, source):
    # the wire's RC also keeps the ideal source's corners from stalling the time step
    return [f"r{name} {source} {name} {{{SOURCE_OHMS}*res_scale}}", f"c{name} {name} 0 {{c_leaf_wire*cap_scale}}"]


def sensor_case(ports, copy, suffix, leaf_b, arm="0", gated="0", load=True):
    """A sensor on its own leaf wires, loaded by the pump's input gates (an inverter of six fins of each type
    on UP and on DN) where asked. The inverters' outputs carry a wire load, since a bare output switched
    within one time step and stalled the run."""
    lines = leaf(f"la_{copy}", "leaf_a") + leaf(f"lb_{copy}", leaf_b)
    lines.append(instance(f"xsen_{copy}", f"skew_sensor{suffix}", ports, {
        "leaf_a": f"la_{copy}", "leaf_b": f"lb_{copy}", "cmp_arm": arm, "gated": gated, "clear": "clear",
        "up": f"up_{copy}", "dn": f"dn_{copy}", "lead": f"lead_{copy}", "outside": f"out_{copy}", "vdd": "vdd", "vss": "0"}))
    lines += [f"c{pin}_{copy} {pin}_{copy} 0 {{c_local*cap_scale}}" for pin in ("up", "dn", "lead", "out")]
    for pin in ("up", "dn") if load else ():
        lines += [f"n{pin}_load_{copy}n {pin}_load_{copy} {pin}_{copy} 0 0 nmos_rvt nfin=6 l=20n",
                  f"n{pin}_load_{copy}p {pin}_load_{copy} {pin}_{copy} vdd vdd pmos_rvt nfin=6 l=20n",
                  f"c{pin}_load_{copy} {pin}_load_{copy} 0 {{c_local*cap_scale}}"]
    return lines


def sensor_copies():
    """(copy, subcircuit suffix) of every seed and of the nominal sensor."""
    return [(f"s{seed}", f"_s{seed}") for seed in SEEDS] + [("nominal", "")]


# decks

def deck(name, header, netlist, vdd, body, stop, saved=(), measures=(), shunt=True, step=STEP):
    lines = [f"abaskew bench sensor: {name}", f'.include "{header}"', f'.include "{netlist}"',
             *body, f"vsup vdd 0 {vdd:.6g}", *measures,
             ".option method=trap klu" + (" rshunt=1e9" if shunt else ""), f".tran 1p {stop:.6g} 0 {step:.6g}"]
    if saved:
        lines += [".save " + " ".join(saved), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "run", f"wrdata {name}.dat " + " ".join(saved)]
    else:
        # a measure deck saves only what its measures read, since ngspice reruns a deck whose measure misses
        # a vector, and it leaves the run to batch mode, which would otherwise run the deck a second time
        signals = sorted({signal for line in measures for signal in re.findall(r"\b[vi]\([^)]+\)", line)})
        lines += [".save " + " ".join(signals), ".control", "set num_threads=1"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def release_deck(name, header, netlist, ports, vdd, gated):
    """A nominal sensor released by one pair of falls, ending with both leaves high: continuous and loaded as
    in the sensor run, or gated and unloaded as in the gated run."""
    body = [f"vclear clear 0 pwl(0 {vdd:.6g} {RELEASE_CLEAR_END:.6g} {vdd:.6g} {RELEASE_CLEAR_END + EDGE:.6g} 0)",
            f"vleaf_a leaf_a 0 {falling_pwl([RELEASE_FALL], vdd)}", f"vleaf_b leaf_b 0 {falling_pwl([RELEASE_FALL], vdd)}"]
    body += sensor_case(ports, "nominal", "", "leaf_b", gated="vdd" if gated else "0", load=not gated)
    body += idle_state("nominal", vdd)
    lines = deck(name, header, netlist, vdd, body, RELEASE_STOP, saved=["all"], step=UNLOADED_STEP if gated else STEP).splitlines()
    # every level at the end of the run, in a raw file
    at = lines.index("run")
    lines[at + 1:at + 1] = ["set filetype=ascii", f"write {name}.raw"]
    return "\n".join(line for line in lines if not line.startswith("wrdata")) + "\n"


# the dynamic nodes of the sensor and their idle levels under clear, which its leakers give them at dc
IDLE_LOW = ("ready", "arm_ready")
IDLE_HIGH = ("up_n", "dn_n", "retime_s1", "retime_s2", "hold_q", "arm_n", "lead_n")


def idle_state(copy, vdd):
    levels = {**{node: 0.0 for node in IDLE_LOW}, **{node: vdd for node in IDLE_HIGH}, "inside": vdd}
    return [".ic " + " ".join(f"v(xsen_{copy}.{node})={volts:.6g}" for node, volts in levels.items()) +
            f" v(out_{copy})=0"]


def released_levels(levels):
    """Levels of the nominal copy's own nodes, by name inside the copy."""
    found = {}
    for name, volts in levels.items():
        if "#" in name:
            continue
        if name.startswith("xsen_nominal."):
            found["xsen." + name[len("xsen_nominal."):]] = volts
        elif name.endswith("_nominal"):
            found[name[:-len("nominal")]] = volts
    if not any(name.startswith("xsen.") for name in found):
        raise MeasureError("the release run holds no node of the nominal sensor")
    return found


def start_state(levels, copy, vdd, outside=False):
    """.ic lines that start a copy at the released nominal sensor's levels, with its outside latch set or
    clear as asked."""
    chosen = {}
    for name, volts in levels.items():
        node = f"xsen_{copy}." + name[len("xsen."):] if name.startswith("xsen.") else name + copy
        chosen[node] = volts
    chosen[f"xsen_{copy}.inside"] = 0.0 if outside else vdd
    chosen[f"out_{copy}"] = vdd if outside else 0.0
    words = [f"v({node})={volts:.6g}" for node, volts in sorted(chosen.items())]
    return [".ic " + " ".join(words[index:index + 8]) for index in range(0, len(words), 8)]


def sensor_sources(vdd, falls):
    return ["vclear clear 0 0", f"vleaf_a leaf_a 0 {falling_pwl(falls, vdd)}"]


def bias_deck(name, header, netlist, ports, vdd):
    """vmid and the pump reference from the replica bias, with an idle pump on it."""
    body = [instance("xbias", "replica_bias", ports, {
        "enable": "vdd", "nb_min": "nb_min", "nb_band": "nb_band", "iref_pump": "iref_bias", "vmid": "vmid",
        "vc_hi_ref": "vc_hi", "vc_lo_ref": "vc_lo", "vdd": "vdd", "vss": "0"}),
        "viref iref_bias iref 0",
        instance("xpump", "charge_pump", ports, {
            "up": "0", "dn": "0", "vca": "vca", "vcb": "vcb", **trim_nets(DEFAULT_TRIM), **balance_nets(0), "cal": "0", "pump_en": "0",
            "preset": "0", "vmid": "vmid", "iref": "iref", "vdd": "vdd", "vss": "0"}),
        "ehold_a vca 0 vmid 0 1", "ehold_b vcb 0 vmid 0 1"]
    return deck(name, header, netlist, vdd, body, 2e-12, saved=["v(vmid)", "i(viref)"], shunt=False)


def sensor_deck(name, header, netlist, netlist_text, ports, vdd, levels):
    """Each seed's sensor and a nominal one at each skew of SENSOR_SKEWS_PS, a cycle each: (deck, names of
    the UP and DN widths of each copy and cycle)."""
    falls = cycle_falls(len(SENSOR_SKEWS_PS))
    body = copies(netlist_text, "skew_sensor", SEEDS) + sensor_sources(vdd, falls)
    body.append(leaf_b_source("leaf_b", falls, SENSOR_SKEWS_PS, vdd))
    measures, names = [], {}
    for copy, suffix in sensor_copies():
        body += sensor_case(ports, copy, suffix, "leaf_b") + start_state(levels, copy, vdd)
        for pin in ("up", "dn"):
            names[copy, pin] = [f"w_{pin}_{copy}_{cycle}" for cycle in range(len(falls))]
            measures += [width_measure(label, f"v({pin}_{copy})", fall - READ_LEAD, vdd)
                         for label, fall in zip(names[copy, pin], falls)]
    return deck(name, header, netlist, vdd, body, falls[-1] + READ_SPAN, measures=measures), names


def width_measure(name, signal, start, vdd):
    return (f".meas tran {name} trig {signal} val={vdd / 2:.6g} rise=1 td={start:.6g} "
            f"targ {signal} val={vdd / 2:.6g} fall=1 td={start:.6g}")


def pulse_pwl(spans, vdd):
    """A pulse train, low at the start, high over each (start, end) measured at mid-edge."""
    points = [(0.0, 0.0)]
    for start, end in spans:
        points += [(start - PULSE_EDGE / 2, 0.0), (start + PULSE_EDGE / 2, vdd), (end - PULSE_EDGE / 2, vdd),
                   (end + PULSE_EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points) + ")"


def pump_ends(differences):
    return [FIRST_PULSE_END + cycle * PERIOD for cycle in range(len(differences))]


def pump_deck(name, header, netlist, netlist_text, ports, vdd, bias, width, cases, differences):
    """Pumps of the given seeds, each at its balance code and with cal set or clear, VCA and VCB held at vmid,
    driven by ideal UP and DN pulses of the given narrowest width that end together, one of them wider by each
    difference in turn. Cases are (label, seed, balance code, cal): (deck, stop)."""
    ends = pump_ends(differences)
    up = [(end - width - max(0.0, difference) * 1e-12, end) for end, difference in zip(ends, differences)]
    down = [(end - width - max(0.0, -difference) * 1e-12, end) for end, difference in zip(ends, differences)]
    if min(start for start, _ in up + down) < PULSE_EDGE + 10e-12:
        raise MeasureError(f"a {width * 1e12:.1f} ps pulse starts before the pump run does")
    if len({label for label, _, _, _ in cases}) != len(cases):
        raise MeasureError("two pump cases share a label")
    body = copies(netlist_text, "charge_pump", sorted({seed for _, seed, _, _ in cases}))
    body += [f"vup_drive up_drive 0 {pulse_pwl(up, vdd)}", f"vdn_drive dn_drive 0 {pulse_pwl(down, vdd)}",
             f"vvmid vmid 0 {bias['vmid']:.9g}"]
    saved = []
    for copy, seed, code, cal in cases:
        for pin in ("up", "dn"):
            body += [f"r{pin}_{copy} {pin}_drive {pin}_{copy} {{{SOURCE_OHMS}*res_scale}}",
                     f"c{pin}_{copy} {pin}_{copy} 0 {{c_local*cap_scale}}"]
        body += [f"iref_{copy} vdd iref_{copy} {bias['iref']:.9g}", f"ciref_{copy} iref_{copy} 0 {{c_local*cap_scale}}",
                 instance(f"xpump_{copy}", f"charge_pump_s{seed}", ports, {
                     "up": f"up_{copy}", "dn": f"dn_{copy}", "vca": f"vca_{copy}", "vcb": f"vcb_{copy}", **trim_nets(DEFAULT_TRIM),
                     **balance_nets(code), "cal": "vdd" if cal else "0", "pump_en": "vdd", "preset": "0", "vmid": "vmid",
                     "iref": f"iref_{copy}", "vdd": "vdd", "vss": "0"}),
                 f"vhold_a_{copy} vca_{copy} 0 {bias['vmid']:.9g}", f"vhold_b_{copy} vcb_{copy} 0 {bias['vmid']:.9g}"]
        saved += [f"i(vhold_a_{copy})", f"i(vhold_b_{copy})"]
    stop = ends[-1] + PERIOD / 2 + 5e-12
    return deck(name, header, netlist, vdd, body, stop, saved=saved, step=UNLOADED_STEP), stop


def outside_deck(name, header, netlist, netlist_text, ports, vdd, levels, cases):
    """Sensors that each see their own skews on leaf B, one a cycle, from outside set or clear at the
    start: cases are (copy, seed or None, skews, set at the start). Gives (deck, names of the outside
    levels of each copy and cycle, read half a period after each fall)."""
    falls = cycle_falls(len(cases[0][2]))
    seeds = sorted({seed for _, seed, _, _ in cases if seed is not None})
    body = copies(netlist_text, "skew_sensor", seeds) + ["vclear clear 0 0", leaf_expression("leaf_a", falls, vdd)]
    measures, names = [], {}
    for copy, seed, skews, outside in cases:
        if len(skews) != len(falls):
            raise MeasureError(f"copy {copy} has {len(skews)} skews for {len(falls)} cycles")
        body.append(leaf_expression(f"leaf_b_{copy}", [fall + skew * 1e-12 for fall, skew in zip(falls, skews)], vdd))
        body += sensor_case(ports, copy, "" if seed is None else f"_s{seed}", f"leaf_b_{copy}")
        body += start_state(levels, copy, vdd, outside=outside)
        names[copy] = [f"out_{copy}_{cycle}" for cycle in range(len(falls))]
        measures += [f".meas tran {label} find v(out_{copy}) at={fall + PERIOD / 2:.6g}"
                     for label, fall in zip(names[copy], falls)]
    return deck(name, header, netlist, vdd, body, falls[-1] + PERIOD / 2 + 5e-12, measures=measures), names


def zero_cases(zeros, seeds):
    """A copy of each seed at its zero-charge skew in tracking and one with cal set, each at the seed's balance
    code."""
    return [(f"s{seed}_{mode}", seed, [within_reach(zeros[mode][seed])], True) for seed in seeds for mode in ("full", "cal")]


def window_cases():
    """Nominal sensors that step out of their window from the balance point to either side."""
    return [(f"{side}{part}", None, window_skews(sign, steps), False)
            for side, sign in (("upper", 1), ("lower", -1)) for part, steps in enumerate(WINDOW_STEPS_PS)]


def probe_cases(centres, brackets, edges):
    """A copy for each (seed, side) edge that takes the middle of its bracket on its side of the seed's balance
    point."""
    cases = []
    for seed, side in edges:
        sign = 1 if side == "upper" else -1
        skew = centres[seed] + sign * probe_distance(brackets[seed, side])
        cases.append((f"s{seed}_{side}", seed, [within_reach(skew)], False))
    return cases


def open_edges(brackets):
    """The edges that have been seen outside and may still be the nearest one."""
    nearest = min(high for _, high in brackets.values())
    return [edge for edge, (low, high) in brackets.items() if high < PROBE_REACH_PS and low < nearest]


def probe_distance(bracket):
    low, high = bracket
    if not (math.isfinite(low) and math.isfinite(high) and 0 <= low < high):
        raise MeasureError(f"the window bracket {bracket} is not an interval out from the balance point")
    return (low + high) / 2


def narrowed(bracket, outside):
    """The bracket (farthest distance seen inside, nearest seen outside) after a probe at its middle."""
    low, high = bracket
    middle = probe_distance(bracket)
    return (low, middle) if outside else (middle, high)


def probe_window(outside_at, centres):
    """Each seed's window edges about its balance point: outside_at(round, cases) gives the outside level of
    each copy of probe_cases. Gives {(seed, side): (low, high)}, the farthest distance at which outside was
    seen clear and the nearest at which it was seen set, each left at its end of the search range where no
    probe saw it."""
    brackets = {(seed, side): (PROBE_NEAREST_PS, PROBE_REACH_PS) for seed in centres for side in ("upper", "lower")}
    edges = list(brackets)
    for round_index in range(PROBE_ROUNDS):
        if not edges:
            break
        cases = probe_cases(centres, brackets, edges)
        found = outside_at(round_index, cases)
        for (copy, _, _, _), edge in zip(cases, edges):
            levels = found.get(copy)
            if levels is None or len(levels) != 1:
                raise MeasureError(f"copy {copy} gave {levels} for one probe")
            brackets[edge] = narrowed(brackets[edge], levels[0])
        edges = open_edges(brackets)
    return brackets


def window_margin(brackets):
    """(seed, side, distance) of the nearest window edge over the seeds, taken as the farthest distance
    seen inside, so a lower bound within one bracket, and 0 where outside was set at every probe; the first
    seed wins a tie."""
    if not brackets:
        raise MeasureError("no window brackets")
    seen = {}
    for key, bracket in brackets.items():
        probe_distance(bracket)
        seen[key] = bracket[0] if bracket[0] > PROBE_NEAREST_PS else 0.0
    (seed, side), low = min(seen.items(), key=lambda item: item[1])
    return seed, side, low


def window_skews(sign, steps):
    return [0.0] + [sign * step for step in steps]


def within_reach(skew):
    """A zero-charge skew past the reach of the bench is driven at the reach, where outside must be set."""
    return max(-FARTHEST_PS, min(FARTHEST_PS, skew))


def arm_time(phase):
    return ARM_FIRST + phase * PERIOD / ARM_PHASES


def gated_deck(name, header, netlist, ports, vdd, levels):
    """Nominal sensors in the gated mode, armed at each of 16 phases, with no load since only their pulses are
    counted: (deck, stop)."""
    stop = arm_time(ARM_PHASES - 1) + ARM_WATCH_CYCLES * PERIOD
    falls = [fall for fall in cycle_falls(ARM_WATCH_CYCLES + 2) if fall < stop]
    body = sensor_sources(vdd, falls)
    saved = []
    for sign, tag in ((1, "plus"), (-1, "minus")):
        body.append(leaf_b_source(f"leaf_b_{tag}", falls, [sign * ARM_SKEW_PS] * len(falls), vdd))
    for phase in range(ARM_PHASES):
        arm = arm_time(phase)
        body.append(f"barm_{phase} arm_{phase} 0 v = {vdd:.6g}*{ramp(arm)}")
        body += sensor_case(ports, f"arm{phase}", "", "leaf_b_plus" if phase % 2 == 0 else "leaf_b_minus",
                            arm=f"arm_{phase}", gated="vdd", load=False)
        body += start_state(levels, f"arm{phase}", vdd)
        saved += [f"v(up_arm{phase})", f"v(dn_arm{phase})"]
    return deck(name, header, netlist, vdd, body, stop, saved=saved, step=UNLOADED_STEP), stop


# measurements

def read_measures(log_text, names):
    """Values of the named .meas results from an ngspice log; every one must be there as a number."""
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            found[words[0].lower()] = words[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise MeasureError(f"no measure {name} in the log")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise MeasureError(f"measure {name} is not a number: {found[name.lower()]}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"measure {name} is {values[name]}")
    return values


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


def net_charge(moments, into_a, into_b, start, stop):
    """Differential charge of one cycle, positive where UP outweighs DN (VCB up, VCA down)."""
    return (measure.window_integral(moments, into_b, start, stop, "charge window")
            - measure.window_integral(moments, into_a, start, stop, "charge window")) / 2


def pulse_widths(widths):
    """Widths in ps from .meas results in s; a pulse must end within half a period."""
    for width in widths:
        if not 0 < width < PERIOD / 2:
            raise MeasureError(f"a pulse {width * 1e12:.3g} ps wide is not one whole pulse of its cycle")
    return [width * 1e12 for width in widths]


def width_balance(skews, up_widths, down_widths):
    """Skew at which the UP and DN pulses are equally wide."""
    return zero_skew(skews, [up - down for up, down in zip(up_widths, down_widths)])


def sensor_balance(skews, up_widths, down_widths):
    """(skew at which UP and DN are equally wide, gain of their width difference over the skew, narrowest
    width) from the sensor run; the narrowest width is the mean of the lagging pulses."""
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


def search_codes(offsets_at, before):
    """Each seed's balance search: before holds each seed's offset at code 0 (ps), and offsets_at(round, wanted)
    gives the offsets of the wanted (seed, code) pairs. Gives ({seed: (state, code)}, {seed: {code: offset}}),
    with the state "found" or "stuck"."""
    known = {seed: {0: offset} for seed, offset in before.items()}
    ends = {}
    for round_index in range(BALANCE_ROUNDS):
        wanted = []
        for seed in known:
            if seed in ends:
                continue
            state, result = balance_search(known[seed])
            if state == "run":
                wanted += [(seed, code) for code in result]
            else:
                ends[seed] = (state, result)
        if not wanted:
            return ends, known
        measured = offsets_at(round_index, wanted)
        for seed, code in wanted:
            if (seed, code) not in measured:
                raise MeasureError(f"no offset of seed {seed} at balance code {code}")
            known[seed][code] = measured[seed, code]
    raise MeasureError(f"the balance search of seeds {sorted(set(known) - set(ends))} did not end in {BALANCE_ROUNDS} rounds")


def read_sensors(values, names):
    """Per copy: balance, gain and narrowest width from the sensor run."""
    results = {}
    for copy, _ in sensor_copies():
        widths = [pulse_widths([values[name] for name in names[copy, pin]]) for pin in ("up", "dn")]
        results[copy] = dict(zip(("balance", "gain", "narrowest"), sensor_balance(list(SENSOR_SKEWS_PS), *widths)))
    return results


def pump_charges(data, labels, differences):
    """Per case label: the net charge of each cycle."""
    moments = column(data, "time")
    charges = {}
    for label in labels:
        into_a, into_b = column(data, f"i(vhold_a_{label})"), column(data, f"i(vhold_b_{label})")
        charges[label] = [net_charge(moments, into_a, into_b, end - PERIOD / 2, end + PERIOD / 2) for end in pump_ends(differences)]
    return charges


def offset_and_slope(charges):
    """(zero-charge width difference in ps, note, net charge per ps of difference) from the two cycles of
    OFFSET_DIFFERENCES_PS."""
    if len(charges) != len(OFFSET_DIFFERENCES_PS):
        raise MeasureError(f"{len(charges)} charges for {len(OFFSET_DIFFERENCES_PS)} differences")
    zero, note = zero_or_reach(list(OFFSET_DIFFERENCES_PS), charges)
    slope = (charges[-1] - charges[0]) / (OFFSET_DIFFERENCES_PS[-1] - OFFSET_DIFFERENCES_PS[0])
    return zero, note, slope


def equal_pulse_offset(charges, slope):
    """Zero-charge width difference in ps from the net charge of one pair of equal pulses."""
    if len(charges) != 1 or not math.isfinite(charges[0]):
        raise MeasureError(f"one net charge expected for equal pulses, got {charges}")
    if not slope > 0:
        raise MeasureError(f"the net charge does not rise with the UP width ({slope:.3g} C/ps)")
    return -charges[0] / slope


def balance_direction(offset):
    """The code step that lowers the pump's own offset: DN too strong (UP must be wider) steps down."""
    return -1 if offset > 0 else 1


def balance_search(offsets):
    """Where the logic's search stops for one seed, from its offsets (ps) at the codes run so far, code 0
    among them: ("found", the first code at which the offset's sign has changed), ("stuck", the end code,
    where it has not), or ("run", the codes still needed). Offsets are taken to change monotonically with
    the code, and a code whose neighbour towards 0 keeps the sign settles the search."""
    if 0 not in offsets:
        raise MeasureError("the balance search needs the offset at code 0")
    for code, offset in offsets.items():
        if not BALANCE_CODES[0] <= code <= BALANCE_CODES[1]:
            raise MeasureError(f"balance code {code} is outside {BALANCE_CODES[0]} to {BALANCE_CODES[1]}")
        if not math.isfinite(offset):
            raise MeasureError(f"the offset at balance code {code} is {offset}")
    start = offsets[0]
    if start == 0:
        return "found", 0
    direction = balance_direction(start)
    last = abs(BALANCE_CODES[0] if direction < 0 else BALANCE_CODES[1])
    along = {abs(code): offset for code, offset in offsets.items() if code * direction >= 0}
    changed = sorted(step for step, offset in along.items() if offset * start <= 0)
    kept = sorted(step for step, offset in along.items() if offset * start > 0 and (not changed or step < changed[0]))
    below = kept[-1]
    if changed and changed[0] == below + 1:
        return "found", changed[0] * direction
    if not changed and below == last:
        return "stuck", last * direction
    if changed:
        high = changed[0]
        share = along[below] / (along[below] - along[high])
        guess = math.ceil(below + share * (high - below))
        guess = min(max(guess, below + 1), high)
    elif below == 0:
        return "run", [min(BALANCE_PROBE, last) * direction]
    else:
        first = kept[-2] if len(kept) > 1 else 0
        approach = along[first] - along[below]
        if approach * start <= 0:
            guess = last
        else:
            guess = math.ceil(below + along[below] / approach * (below - first))
            guess = min(max(guess, below + 1), last)
    wanted = sorted({guess, guess - 1} - set(along) - {0})
    return "run", [step * direction for step in wanted]


def read_outside(values, names, vdd):
    """Per copy: outside set (True) or clear after each cycle."""
    return {copy: [values[name] > vdd / 2 for name in labels] for copy, labels in names.items()}


def stuck_seeds(outside, seeds):
    """Seeds whose outside stays set at the zero-charge skew, for the full pump and for one slice."""
    stuck = {"full": [], "cal": []}
    for seed in seeds:
        for mode in stuck:
            levels = outside[f"s{seed}_{mode}"]
            if len(levels) != 1:
                raise MeasureError(f"seed {seed} ({mode}) has {len(levels)} outside levels for one read")
            if levels[0]:
                stuck[mode].append(seed)
    return stuck


def window_edges(outside):
    """Edges of the nominal sensor's outside window about its balance point, as skews."""
    windows = {}
    for side, sign in (("upper", 1), ("lower", -1)):
        parts = [([sign * skew for skew in window_skews(sign, steps)], outside[f"{side}{part}"])
                 for part, steps in enumerate(WINDOW_STEPS_PS)]
        windows[side] = sign * window_threshold(*joined_sweep(parts))
    return windows


def gated_errors(data, stop, vdd):
    """(phase, UP and DN pulses after the arm, before it) of every arm that admits other than one pair."""
    moments = column(data, "time")
    errors = []
    for phase in range(ARM_PHASES):
        arm = arm_time(phase)
        trains = [column(data, f"v({pin}_arm{phase})") for pin in ("up", "dn")]
        after = [pulse_count(moments, train, vdd / 2, arm, stop) for train in trains]
        before = [pulse_count(moments, train, vdd / 2, 0.0, arm) for train in trains]
        if after != [1, 1] or before != [0, 0]:
            errors.append((phase, after, before))
    return errors


# runs

def cpu_seconds():
    """Processor time of this script and of the simulations it has run."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def run(folder, name, text, stop=None):
    """Runs a deck: its table where it saves one, else the log of its measures."""
    began, used = time.monotonic(), cpu_seconds()
    if stop is None:
        measure.run_ngspice(folder, name, text)
        result = (folder / f"{name}.log").read_text(errors="replace")
    else:
        result = measure.run_table(folder, name, text, stop)
    print(f"run_time_{name}_s = {time.monotonic() - began:.1f}")
    print(f"cpu_time_{name}_s = {cpu_seconds() - used:.1f}")
    return result


class Bench:
    def __init__(self, cells):
        self.header, self.netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.netlist_text = Path(self.netlist).read_text()
        self.ports = subckt_ports(self.netlist_text)
        for cell in cells:
            if cell not in self.ports:
                raise MeasureError(f"no subcircuit {cell} in the netlist")
            for seed in SEEDS:
                self.ports[f"{cell}_s{seed}"] = self.ports[cell]

    def released(self, mode):
        """Levels of a nominal sensor released in the given mode, continuous or gated."""
        name = f"release_{mode}"
        run(self.folder, name, release_deck(name, self.header, self.netlist, self.ports, self.vdd, mode == "gated"))
        return released_levels(measure.read_raw_last(self.folder / f"{name}.raw"))

    def gated(self):
        """(arm errors, phases) of the deck of nominal gated sensors."""
        text, stop = gated_deck("gated", self.header, self.netlist, self.ports, self.vdd, self.released("gated"))
        errors = gated_errors(run(self.folder, "gated", text, stop), stop, self.vdd)
        for phase, after, before in errors:
            print(f"# arm phase {phase}: {after[0]} UP and {after[1]} DN pulses after the arm, {before[0]} and {before[1]} before it")
        return len(errors), ARM_PHASES

    def measured(self, name, deck_and_names):
        text, names = deck_and_names
        labels = [label for group in names.values() for label in group]
        return read_measures(run(self.folder, name, text), labels), names


def gated_bench():
    began = time.monotonic()
    errors, phases = Bench(("skew_sensor",)).gated()
    print(f"pair_errors = {errors}")
    print(f"phases = {phases}")
    print(f"run_time_s = {time.monotonic() - began:.1f}")
    print(f"cpu_time_s = {cpu_seconds():.1f}")


def main(arguments):
    """Bench sensor with no argument, bench gated with the argument gated."""
    if arguments == ["gated"]:
        gated_bench()
        return
    if arguments:
        raise MeasureError("usage: sensor.py [gated]")
    began = time.monotonic()
    bench = Bench(MISMATCHED)
    folder, header, netlist, ports, vdd, netlist_text = (bench.folder, bench.header, bench.netlist, bench.ports,
                                                         bench.vdd, bench.netlist_text)

    data = run(folder, "bias", bias_deck("bias", header, netlist, ports, vdd), 2e-12)
    bias = {"vmid": column(data, "v(vmid)")[0], "iref": column(data, "i(viref)")[0]}
    if not 1e-6 < bias["iref"] < 100e-6:
        raise MeasureError(f"the pump reference is {bias['iref']:.3g} A")
    print(f"vmid_v = {bias['vmid']:.6g}")
    print(f"iref_ua = {bias['iref'] * 1e6:.6g}")

    # sensors alone, then pumps alone at the nominal sensor's narrowest pulse
    levels = bench.released("continuous")
    sensors = read_sensors(*bench.measured("sensors", sensor_deck("sensors", header, netlist, netlist_text, ports, vdd, levels)))
    width = sensors["nominal"]["narrowest"] * 1e-12
    print(f"narrowest_pulse_ps = {width * 1e12:.6g}")

    def pump_run(name, cases, differences):
        text, stop = pump_deck(name, header, netlist, netlist_text, ports, vdd, bias, width, cases, differences)
        return pump_charges(run(folder, name, text, stop), [label for label, _, _, _ in cases], differences)

    charges = pump_run("pump_code0", [(f"s{seed}", seed, 0, False) for seed in SEEDS], OFFSET_DIFFERENCES_PS)
    before, slopes = {}, {}
    for seed in SEEDS:
        before[seed], note, slopes[seed] = offset_and_slope(charges[f"s{seed}"])
        if note:
            print(f"# s{seed}: {note} in the pump run, so its offset is taken at the reach of the bench")

    # zero-charge skews before trim
    print("# each zero-charge skew is the sensor's balance plus the pump's own offset, the pump's net charge "
          "at equal pulses over its current taken back to a skew through the sensor's gain")
    results = {}
    for seed in SEEDS:
        found = sensors[f"s{seed}"]
        found["own"] = before[seed] / found["gain"]
        found["zero"] = charge_zero(found["balance"], found["gain"], before[seed])
        results[seed] = found
        print(f"# s{seed}: zero-charge skew {found['zero']:.3f} ps before trim, UP and DN equally wide at "
              f"{found['balance']:.3f} ps, gain {found['gain']:.4f}")
    offsets = {seed: results[seed]["zero"] for seed in SEEDS}
    spread = max(offsets.values()) - min(offsets.values())
    print(f"offset_spread_ps = {spread:.6g}")
    if spread < LEAST_SPREAD_PS:
        raise MeasureError(f"the seeds' offsets spread by {spread:.3g} ps only, so delvtrand does not reach the devices")
    seed, offset = worst_offset(offsets)
    print(f"# worst offset {offset:.3f} ps at seed {seed}")
    print(f"offset_ps = {abs(offset):.6g}")
    print(f"offset_seed = {seed}")
    print(f"seeds = {len(offsets)}")

    # gated arms
    errors, phases = bench.gated()
    print(f"gated_pair_errors = {errors}")
    print(f"gated_phases = {phases}")

    # balance codes, stepped from 0 as the logic steps them, then each seed at its code with cal set
    def offsets_at(round_index, wanted):
        name = f"pump_balance{round_index}"
        cases = [(f"s{seed}_b{code + 32}", seed, code, False) for seed, code in wanted]
        found = pump_run(name, cases, EQUAL_DIFFERENCES_PS)
        return {(seed, code): equal_pulse_offset(found[label], slopes[seed]) for (label, seed, code, _) in cases}

    ends, known = search_codes(offsets_at, before)
    stuck_codes = sorted(seed for seed, (state, _) in ends.items() if state == "stuck")
    # a search that ends without a change of sign raises cal_fail, and the logic keeps code 0
    codes = {seed: 0 if state == "stuck" else code for seed, (state, code) in ends.items()}
    found = pump_run("pump_cal", [(f"s{seed}_cal", seed, codes[seed], True) for seed in SEEDS], EQUAL_DIFFERENCES_PS)
    residual = {"full": {seed: known[seed][codes[seed]] for seed in SEEDS},
                "cal": {seed: equal_pulse_offset(found[f"s{seed}_cal"], slopes[seed]) for seed in SEEDS}}
    for seed in SEEDS:
        gain = results[seed]["gain"]
        for mode in ("full", "cal"):
            results[seed][f"residual_{mode}"] = residual[mode][seed] / gain
            results[seed][mode] = charge_zero(results[seed]["balance"], gain, residual[mode][seed])
        state, code = ends[seed]
        print(f"# s{seed}: balance code {code}{' (stuck, code 0 kept)' if state == 'stuck' else ''}, residual "
              f"{results[seed]['residual_full']:.3f} ps, with cal {results[seed]['residual_cal']:.3f} ps, "
              f"{len(known[seed]) - 1} codes run")
    if stuck_codes:
        print(f"# the balance code reaches its end without a change of sign on seeds {' '.join(map(str, stuck_codes))}")
    print(f"balance_stuck_seeds = {len(stuck_codes)}")
    print(f"balance_code_min = {min(code for _, code in ends.values())}")
    print(f"balance_code_max = {max(code for _, code in ends.values())}")
    worst = worst_offset({seed: results[seed]["residual_full"] for seed in SEEDS})
    print(f"# worst residual {worst[1]:.3f} ps at seed {worst[0]}")
    print(f"residual_worst_ps = {abs(worst[1]):.6g}")
    print(f"residual_worst_cal_ps = {max(abs(results[seed]['residual_cal']) for seed in SEEDS):.6g}")
    print(f"sensor_balance_3sigma_ps = {three_sigma([results[seed]['balance'] for seed in SEEDS]):.6g}")

    # outside at the zero-charge skews after each seed's code, and the nominal window
    zeros = {mode: {seed: results[seed][mode] for seed in SEEDS} for mode in ("full", "cal")}
    stuck = {"full": [], "cal": []}
    for first in range(0, len(SEEDS), ZERO_GROUP):
        group = SEEDS[first:first + ZERO_GROUP]
        name = f"zero_{group[0]}"
        values, names = bench.measured(name, outside_deck(name, header, netlist, netlist_text, ports, vdd, levels,
                                                          zero_cases(zeros, group)))
        for mode, seeds in stuck_seeds(read_outside(values, names, vdd), group).items():
            stuck[mode] += seeds
    for mode in ("full", "cal"):
        if stuck[mode]:
            print(f"# outside stays set at the zero-charge skew ({mode}) of seeds {' '.join(map(str, stuck[mode]))}")
        print(f"outside_stuck_{mode}_seeds = {len(stuck[mode])}")
    values, names = bench.measured("window", outside_deck("window", header, netlist, netlist_text, ports, vdd, levels, window_cases()))
    windows = window_edges(read_outside(values, names, vdd))
    nominal = sensors["nominal"]["balance"]
    window = min(windows["upper"] - nominal, nominal - windows["lower"])
    print(f"window_upper_ps = {windows['upper'] - nominal:.6g}")
    print(f"window_lower_ps = {nominal - windows['lower']:.6g}")

    # each seed's own window about its balance point
    def outside_at(round_index, cases):
        found = {}
        for first in range(0, len(cases), PROBE_GROUP):
            name = f"probe{round_index}_{first // PROBE_GROUP}"
            values, names = bench.measured(name, outside_deck(name, header, netlist, netlist_text, ports, vdd, levels,
                                                              cases[first:first + PROBE_GROUP]))
            found.update(read_outside(values, names, vdd))
        return found

    centres = {seed: results[seed]["balance"] for seed in SEEDS}
    brackets = probe_window(outside_at, centres)
    for seed in SEEDS:
        upper, lower = brackets[seed, "upper"], brackets[seed, "lower"]
        print(f"# s{seed}: window edges between +{upper[0]:.2f} and +{upper[1]:.2f} ps and between -{lower[0]:.2f} and "
              f"-{lower[1]:.2f} ps about its balance point (searched from {PROBE_NEAREST_PS:g} to {PROBE_REACH_PS:g} ps), settled at "
              f"{results[seed]['full'] - centres[seed]:+.2f} ps, with cal {results[seed]['cal'] - centres[seed]:+.2f} ps")
    seed, side, margin = window_margin(brackets)
    print(f"# nearest window edge: seed {seed}, {side} side, outside clear out to {margin:.2f} ps")
    print(f"seed_window_min_ps = {margin:.6g}")
    print(f"seed_window_bracket_ps = {brackets[seed, side][1] - brackets[seed, side][0]:.6g}")
    print(f"pump_offset_3sigma_full_ps = {three_sigma([results[seed]['own'] for seed in SEEDS]):.6g}")
    for mode in ("full", "cal"):
        spread = three_sigma([results[seed][f"residual_{mode}"] for seed in SEEDS])
        print(f"pump_residual_3sigma_{mode}_ps = {spread:.6g}")
        print(f"pump_offset_margin_{mode}_ps = {window - spread:.6g}")

    # the VC monitor over the same seeds
    started = time.monotonic()
    for name, value in monitor_seeds.trip_offsets(folder, header, netlist, netlist_text, vdd, SEEDS, measure.run_table).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"run_time_monitor_seeds_s = {time.monotonic() - started:.1f}")

    print(f"run_time_s = {time.monotonic() - began:.1f}")
    print(f"cpu_time_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, ValueError) as error:
        print(f"bench sensor failed: {error}", file=sys.stderr)
        sys.exit(1)
