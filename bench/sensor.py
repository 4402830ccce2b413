#!/usr/bin/env python3
"""Bench sensor: the offset of skew sensor and pump over fixed mismatch seeds, the gated arm, and outside at
the skew where the pump's net charge is zero."""

import math
import os
import random
import re
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from fits import instance, pulses, subckt_ports  # noqa: E402
from measure import MeasureError, column  # noqa: E402

PERIOD = 250e-12
EDGE = 20e-12
SOURCE_OHMS = 200
FIRST_FALL = 150e-12
CLEAR_END = 60e-12

# largest time step; 4 ps stalls the kit's models on the leaf edges
STEP = 2e-12

# mismatch
SEEDS = tuple(range(1001, 1031))
SIGMA_VT = 0.020
MISMATCHED = ("skew_sensor", "charge_pump")
DEFAULT_TRIM = 4
# delvtrand must reach the model: the offsets of the seeds must spread by more than this
LEAST_SPREAD_PS = 0.3

# staircase, one skew a cycle: the calibration slice alone from the dc point, then the full pump after a
# cycle in which its bias settles; the first fall after the release of clear is not compared
CAL_SKEWS_PS = (-40.0, 40.0)
FULL_SKEWS_PS = (-10.0, 10.0)
# the read cycle runs from a quarter period before leaf A falls
READ_LEAD = PERIOD / 4
# the calibration slice is turned off after the last pulse that it pumps
CAL_OFF_AFTER = PERIOD / 2
# a seed is driven no further than this from zero skew, so that its leaf B keeps a high phase after a
# large skew of the other sign
FARTHEST_PS = 60.0

# window of the outside latch on a nominal sensor: two cycles at the balance point, then out from
# 3.5 ps in steps of 1.5 ps
WINDOW_FIRST_PS = 3.5
WINDOW_STEP_PS = 1.5

# outside at the zero-charge skews: set by a large skew of either sign before each zero is read
SET_SKEW_PS = 30.0

# gated arm: 16 phases over one period from just after the release of clear, alternately at +20 and
# -20 ps, watched until the end of the run
ARM_PHASES = 16
ARM_SKEW_PS = 20.0
ARM_FIRST = CLEAR_END + EDGE + 10e-12
ARM_WATCH_CYCLES = 3
# the last read ends this long after the last fall
TAIL = PERIOD - READ_LEAD + 5e-12


def subckt_body(text, cell):
    """The lines of one subcircuit, .subckt to .ends, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found, inside = [], False
    for line in joined.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        if inside:
            found.append(line)
            if words[:1] and words[0].lower() == ".ends":
                return found
    raise MeasureError(f"no whole subcircuit {cell} in the netlist")


def fins(words):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            try:
                count = float(value)
            except ValueError:
                raise MeasureError(f"unreadable nfin in {' '.join(words)}") from None
            if count < 1:
                raise MeasureError(f"nfin below one in {' '.join(words)}")
            return count
    raise MeasureError(f"device without nfin: {' '.join(words)}")


def mismatched(text, cell, seed):
    """A renamed copy of the subcircuit in which every device carries delvtrand drawn with a sigma of
    20 mV / sqrt(nfin), from a stream fixed by the seed and the cell."""
    draw = random.Random(seed * 1000 + MISMATCHED.index(cell))
    copy, devices = [], 0
    for line in subckt_body(text, cell):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            words[1] = f"{cell}_s{seed}"
        elif head[0] in "nm":
            if any(word.lower().startswith("delvtrand=") for word in words):
                raise MeasureError(f"{cell} already carries delvtrand: {line}")
            words.append(f"delvtrand={draw.gauss(0.0, SIGMA_VT / math.sqrt(fins(words))):.6g}")
            devices += 1
        elif head[0] == "x":
            raise MeasureError(f"{cell} holds a subcircuit instance, which would take no mismatch: {line}")
        copy.append(" ".join(words))
    if not devices:
        raise MeasureError(f"{cell} has no devices")
    return copy


# sources

def falling_pwl(falls, vdd):
    """A leaf, high at the start, that falls at each time and rises half a period later."""
    points = [(0.0, vdd)]
    for start in falls:
        rise = start + PERIOD / 2 - EDGE
        points += [(start, vdd), (start + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    return "pwl(" + " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points) + ")"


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


# the dynamic nodes of the sensor and their idle levels, which its 1 Gohm bleeders give them at dc
IDLE_LOW = ("ready", "arm_ready")
IDLE_HIGH = ("up_n", "dn_n", "retime_s1", "retime_s2", "hold_q", "arm_n", "lead_n")


def idle_state(copy, vdd, outside=False):
    """Initial levels of a sensor's dynamic nodes and of its outside latch."""
    levels = {**{node: 0.0 for node in IDLE_LOW}, **{node: vdd for node in IDLE_HIGH}, "inside": 0.0 if outside else vdd}
    return [".ic " + " ".join(f"v(xsen_{copy}.{node})={volts:.6g}" for node, volts in levels.items()) +
            f" v(out_{copy})={vdd if outside else 0.0:.6g}"]


def deck(name, header, netlist, vdd, body, stop, saved, shunt=False):
    # 1 Gohm from every node to ground gives the many copies a dc point at once, but it would put the
    # sensor's dynamic nodes at mid-supply, so every copy sets those nodes at the dc point
    lines = [f"abaskew bench sensor: {name}", f'.include "{header}"', f'.include "{netlist}"', *body,
             f"vsup vdd 0 {vdd:.6g}",
             ".option method=trap klu" + (" rshunt=1e9" if shunt else ""),
             f".tran 1p {stop:.6g} 0 {STEP:.6g}", ".save " + " ".join(saved),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def copies_text(netlist_text, seeds):
    lines = []
    for seed in seeds:
        for cell in MISMATCHED:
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


def stair_cycles():
    """(cal, skew in ps, read) of every cycle of the staircase run."""
    return ([(True, CAL_SKEWS_PS[0], False)] + [(True, skew, True) for skew in CAL_SKEWS_PS] +
            [(False, FULL_SKEWS_PS[0], False)] + [(False, skew, True) for skew in FULL_SKEWS_PS])


def window_sweep(sign, cycles):
    return [0.0, 0.0] + [sign * (WINDOW_FIRST_PS + WINDOW_STEP_PS * step) for step in range(cycles - 2)]


def stair_deck(name, header, netlist, netlist_text, ports, vdd, bias):
    cycles = stair_cycles()
    falls = cycle_falls(len(cycles))
    last_cal = max(index for index, (cal, _, _) in enumerate(cycles) if cal)
    off = falls[last_cal] + CAL_OFF_AFTER
    body = copies_text(netlist_text, SEEDS) + common_sources(vdd, bias, falls, f"pwl(0 {vdd:.6g} {off:.6g} {vdd:.6g} {off + EDGE:.6g} 0)")
    body.append(f"vleaf_b leaf_b 0 {falling_pwl([fall + skew * 1e-12 for fall, (_, skew, _) in zip(falls, cycles)], vdd)}")
    saved = ["v(leaf_a)", "v(leaf_b)"]
    for copy, suffix in [(f"s{seed}", f"_s{seed}") for seed in SEEDS] + [("nominal", "")]:
        body += case(ports, copy, suffix, "leaf_a", "leaf_b", bias) + idle_state(copy, vdd)
        saved += [f"i(vhold_a_{copy})", f"i(vhold_b_{copy})", f"v(up_{copy})", f"v(dn_{copy})"]
    for side, sign in (("upper", 1), ("lower", -1)):
        skews = window_sweep(sign, len(cycles))
        body.append(f"vleaf_b_{side} leaf_b_{side} 0 {falling_pwl([fall + skew * 1e-12 for fall, skew in zip(falls, skews)], vdd)}")
        body += case(ports, side, "", "leaf_a", f"leaf_b_{side}", bias, pump=False) + idle_state(side, vdd)
        saved += [f"v(out_{side})"]
    return deck(name, header, netlist, vdd, body, falls[-1] + TAIL, saved, shunt=True), cycles, falls


def zero_cycles(index):
    """Skews of one seed's cycles in the zero run, as labels (the first fall is not compared), and the sign of
    the large skew."""
    return ["set", "full", "set", "cal"], 1 if index % 2 == 0 else -1


def zero_deck(name, header, netlist, netlist_text, ports, vdd, bias, zeros):
    """Each seed's sensor at its zero-charge skew with the full pump, from outside set at the dc point, and
    then at its skew with one slice after a cycle at a large skew that sets outside again; and a nominal
    sensor in the gated mode armed at each of 16 phases. outside depends on the pump only through its input
    gates, so the sensors drive that load alone."""
    labels, _ = zero_cycles(0)
    falls = cycle_falls(len(labels))
    body = copies_text(netlist_text, SEEDS) + common_sources(vdd, bias, falls, "0")
    saved = ["v(leaf_a)"]
    for index, seed in enumerate(SEEDS):
        labels, sign = zero_cycles(index)
        skews = [sign * SET_SKEW_PS if label == "set" else within_reach(zeros[label][seed]) for label in labels]
        body.append(f"vleaf_b_s{seed} leaf_b_s{seed} 0 {falling_pwl([fall + skew * 1e-12 for fall, skew in zip(falls, skews)], vdd)}")
        body += case(ports, f"s{seed}", f"_s{seed}", "leaf_a", f"leaf_b_s{seed}", bias, pump=False)
        body += idle_state(f"s{seed}", vdd, outside=True)
        saved += [f"v(out_s{seed})"]
    stop = falls[-1] + TAIL
    for sign, tag in ((1, "plus"), (-1, "minus")):
        body.append(f"vleaf_b_{tag} leaf_b_{tag} 0 {falling_pwl([fall + sign * ARM_SKEW_PS * 1e-12 for fall in falls], vdd)}")
    for phase in range(ARM_PHASES):
        arm = arm_time(phase)
        body.append(f"varm_{phase} arm_{phase} 0 pwl(0 0 {arm:.6g} 0 {arm + EDGE:.6g} {vdd:.6g})")
        body += case(ports, f"arm{phase}", "", "leaf_a", "leaf_b_plus" if phase % 2 == 0 else "leaf_b_minus", bias,
                     arm=f"arm_{phase}", gated="vdd", pump=False) + idle_state(f"arm{phase}", vdd)
        saved += [f"v(up_arm{phase})", f"v(dn_arm{phase})"]
    if stop < arm_time(ARM_PHASES - 1) + ARM_WATCH_CYCLES * PERIOD:
        raise MeasureError("the zero run ends too soon after the last arm")
    return deck(name, header, netlist, vdd, body, stop, saved, shunt=True), falls, stop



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


def read_stairs(data, cycles, falls, vdd):
    """Per copy: the zero-charge skews with the full pump and with one slice, the charge gains, and the skew
    at which the UP and DN pulses are equally wide; and the nominal window's edges."""
    moments = column(data, "time")
    level = vdd / 2
    results = {}
    for copy in [f"s{seed}" for seed in SEEDS] + ["nominal"]:
        into_a, into_b = column(data, f"i(vhold_a_{copy})"), column(data, f"i(vhold_b_{copy})")
        up = pulses(moments, column(data, f"v(up_{copy})"), level)
        down = pulses(moments, column(data, f"v(dn_{copy})"), level)
        found = {}
        for mode, cal in (("full", False), ("cal", True)):
            chosen = [(fall - READ_LEAD, skew) for fall, (on, skew, read) in zip(falls, cycles) if read and on == cal]
            charges = [net_charge(moments, into_a, into_b, start, start + PERIOD) for start, _ in chosen]
            skews = [skew for _, skew in chosen]
            found[mode], found[f"note_{mode}"] = zero_or_reach(skews, charges)
            if not cal:
                widths = [[cycle_width(train, start, PERIOD, copy) * 1e12 for start, _ in chosen] for train in (up, down)]
                found["balance"] = width_balance(skews, *widths)
        results[copy] = found
    windows = {}
    for side, sign in (("upper", 1), ("lower", -1)):
        skews = window_sweep(sign, len(cycles))
        outside = [level_at(moments, column(data, f"v(out_{side})"), fall + PERIOD / 2) > level for fall in falls]
        windows[side] = sign * window_threshold([sign * skew for skew in skews[1:]], outside[1:])
    return results, windows


def read_zero(data, falls, vdd):
    """Seeds whose outside stays set at the zero-charge skew, for the full pump and for one slice."""
    moments = column(data, "time")
    stuck = {"full": [], "cal": []}
    for index, seed in enumerate(SEEDS):
        labels, _ = zero_cycles(index)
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
    """Runs a deck, and once more at half the largest time step if ngspice stalls on a step below its
    floor, which the kit's models do now and then at 2 ps."""
    began = time.monotonic()
    try:
        data = measure.run_table(folder, name, text, stop)
    except MeasureError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"# {name}: {error}; run again with a largest step of {STEP / 2:.3g} s")
        text = re.sub(r"^(\.tran \S+ \S+ 0) \S+$", rf"\g<1> {STEP / 2:.6g}", text, flags=re.M)
        data = measure.run_table(folder, name, text, stop)
    print(f"run_time_{name}_s = {time.monotonic() - began:.1f}")
    return data


def main():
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

    text, cycles, falls = stair_deck("stairs", header, netlist, netlist_text, ports, vdd, bias)
    results, windows = read_stairs(run(folder, "stairs", text, falls[-1] + TAIL), cycles, falls, vdd)
    for copy, found in results.items():
        print(f"# {copy}: zero-charge skew {found['full']:.3f} ps, with one slice {found['cal']:.3f} ps, "
              f"UP and DN equally wide at {found['balance']:.3f} ps")
        for mode in ("full", "cal"):
            if found[f"note_{mode}"]:
                print(f"# {copy} ({mode}): {found[f'note_{mode}']}, so its zero is taken at the reach of the bench")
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

    nominal = results["nominal"]["balance"]
    window = min(windows["upper"] - nominal, nominal - windows["lower"])
    print(f"window_upper_ps = {windows['upper'] - nominal:.6g}")
    print(f"window_lower_ps = {nominal - windows['lower']:.6g}")
    for mode in ("full", "cal"):
        own = [results[f"s{seed}"][mode] - results[f"s{seed}"]["balance"] for seed in SEEDS]
        print(f"pump_offset_3sigma_{mode}_ps = {three_sigma(own):.6g}")
        print(f"pump_offset_margin_{mode}_ps = {window - three_sigma(own):.6g}")

    zeros = {mode: {seed: results[f"s{seed}"][mode] for seed in SEEDS} for mode in ("full", "cal")}
    text, zero_falls, stop = zero_deck("zero", header, netlist, netlist_text, ports, vdd, bias, zeros)
    data = run(folder, "zero", text, stop)
    stuck = read_zero(data, zero_falls, vdd)
    for mode in ("full", "cal"):
        if stuck[mode]:
            print(f"# outside stays set at the zero-charge skew ({mode}) of seeds {' '.join(map(str, stuck[mode]))}")
        print(f"outside_stuck_{mode}_seeds = {len(stuck[mode])}")
    errors = gated_errors(data, stop, vdd)
    for phase, after, before in errors:
        print(f"# arm phase {phase}: {after[0]} UP and {after[1]} DN pulses after the arm, {before[0]} and {before[1]} before it")
    print(f"gated_pair_errors = {len(errors)}")
    print(f"gated_phases = {ARM_PHASES}")
    print(f"run_time_s = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"bench sensor failed: {error}", file=sys.stderr)
        sys.exit(1)
