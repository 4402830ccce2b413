#!/usr/bin/env python3
"""Bench line: both lines over every band and the VC window, band changes and run toggles at many clock
phases, and the sensor's release after a wake."""

import bisect
import json
import os
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import measure  # noqa: E402
from fits import band_nets, gray, instance, raw_inverter  # noqa: E402
from measure import MeasureError, column  # noqa: E402
from mismatch import copies, mismatched, subckt_body  # noqa: E402

PERIOD = 250e-12
EDGE = 20e-12
SOURCE_OHMS = 200
# ASAP7 stops on a time step too small in these decks with a maximum step of 4 ps or more, and at ff with
# 1.9 ps at the buffer input just after a rising clock edge. With the clock's corners rounded and the
# trapezoidal rule damped (xmu 0.2) the decks run through, and a deck that still stops so is run again
# with the next step. KLU ran the sweep in four fifths of the time of the default solver, with the same figures.
TRAP = ".option method=trap xmu=0.2 klu"
MAX_STEPS = ("1.9p", "1.3p", "0.9p")
BANDS = tuple(range(8))
PRESET_BAND = 4
DEFAULT_TRIM = 4
# The clock starts low and first rises here, and the control edges are placed against its rising edges.
# The decks start from zero with the supplies ramped, and at ss a line and its tree give a pulse of
# their own until about 200 ps, so the clock waits a period.
FIRST_RISE = 270.37e-12
# The bias and the pump's reference come from one dc point of the replica bias loaded by the pump. The
# other decks hold those levels and start from zero with the supplies ramped, because a dc point of sixteen
# lines with their latches takes longer than their transient.
DC_AID = ".option rshunt=1e9"
BIAS_NODES = ("nb_min", "nb_band", "vmid", "vc_hi", "vc_lo")
SUPPLY_RAMP = 20e-12

# sweep
# VCA goes low, vmid, high and VCB mirrors it about vmid, as the pump moves them. Each level is read on
# its third falling edge, because a line may lose its first pulses after the quiet start. VC ramps to the
# next level between the two edges that follow a read, once the read edge has left the line (up to 380 ps
# after its clock edge at ss and 0 C), and the ramp is slow enough that no pulse in flight is squeezed to
# nothing.
SWEEP_EDGES = (3, 3, 3)
MID_LEVEL = 1
SWEEP_STEP_AFTER = 400e-12
SWEEP_STEP = 300e-12
SWEEP_TAIL = 600e-12

# band changes
# Line A walks its bands up and down, a change every 9/17 of a period, so the changes go round 17 phases
# of the clock, and 17 is prime to the 14 changes of a walk, so every change meets all 17. Changes come
# closer than the logic ever makes them (one step a logic cycle), and an edge may pass two.
SWITCH_PHASES = 17
SWITCH_SPACING = 9 / 17
SWITCH_WALK = list(range(8)) + list(range(6, 0, -1))
SWITCH_FIRST_CYCLE = 4
SWITCH_TAIL_CYCLES = 3

# run toggles
# The retime flop drives both lines, on the two slowest bands, and run rises and falls at 16 phases of
# the flop's clock. Each rise lets two pulses through and each fall stops two.
TOGGLES = 16
TOGGLE_BANDS = (6, 7)
TOGGLE_FIRST_CYCLE = 2
TOGGLE_CYCLES = 4
TOGGLE_FALL_CYCLE = 2
TOGGLE_TAIL_CYCLES = 3
FALL_ORDER = 3

# releases after a wake
# Run rises through the retime flop with VC preset, the pump off and the sensor in clear, as on a wake.
# Once the leaves toggle, clear is released 16 times, 4 1/16 periods apart so that the releases go round
# 16 phases of the clock, and held again for a period after the cycles that are judged. The pump stays
# off and VC preset throughout, so every release meets the full wake skew. The second sensor reads the
# leaves swapped, so it sees the opposite skew on the same lines.
RELEASES = 16
WAKE_SKEW = 50e-12
WAKE_SKEW_MARGIN = 2e-12
WAKE_CYCLE = 2
RELEASE_FIRST_CYCLE = 7
RELEASE_CYCLES = 4 + 1 / 16
RELEASE_WINDOW_CYCLES = 3
RELEASE_TAIL_CYCLES = 2

# seeds
# Each seed is one die: its own replica bias, run retime flop and two lines, each line drawn from its own
# stream and into a nominal tree, held at the seed's bias levels with VCA and VCB at one level. Run rises
# through the seed's flop and every edge that leaves the line afterwards must reach the leaf exactly once.
# CI runs the binding points and make line-seeds every band at the three levels.
SEEDS = tuple(range(1001, 1031))
SEED_COPIES = {"run_retime": "run_retime", "delay_line_a": "delay_line", "delay_line_b": "delay_line"}
LEVEL_NAMES = ("vc_lo", "vmid", "vc_hi")
CI_POINTS = {"slow": (7, "vc_lo"), "fast": (0, "vc_hi"), "preset": (PRESET_BAND, "vmid")}
# one seed a deck: a deck's time steps follow every edge in it, and ten seeds a deck took 6.5 s a seed at tt
# where one alone took 3.8 s
SEEDS_PER_DECK = 1
# run rises ahead of the clock's first rise, which passes it to the lines, and the next three pulses are judged
# after that first one
SEED_RUN_RISE = FIRST_RISE - 2 * PERIOD / 3
SEED_EDGES = 3
# a seed's delay may exceed the nominal one by this much and still be judged on every edge
SEED_SLACK = 100e-12
# an edge this many periods after run rises must pass, whatever the retimed run does
SEED_START_LIMIT = 2.5

# judgement
RUNT_WIDTH = 0.6
RUNT_LOW = 0.1
RUNT_HIGH = 0.9
PHASE_TOLERANCE = 1e-12
LONG_PULSE = PERIOD / 2
MIN_COMPARES = 1


@dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    vdd: float
    name: str
    temp: float

    @classmethod
    def from_environment(cls):
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ.get("SIGNOFF_DIR", ".")),
                   float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]))


# measurements

def levels_at(moments, values, when):
    """Linear interpolation of a waveform at each time."""
    found = []
    for moment in when:
        if moment < moments[0] or moment > moments[-1]:
            raise MeasureError(f"{moment:g} s lies outside the run")
        index = min(max(bisect.bisect_right(moments, moment) - 1, 0), len(moments) - 2)
        share = (moment - moments[index]) / (moments[index + 1] - moments[index])
        found.append(values[index] + share * (values[index + 1] - values[index]))
    return found


def band_changes(moments, bits, vdd, settle=60e-12):
    """(time, band before, band after) at each crossing of vdd/2 by one of the Gray-coded band bits, bit 0
    first. Each change must move one band."""
    crossings = sorted((moment, bit) for bit, values in enumerate(bits)
                       for edge in ("rise", "fall") for moment in measure.crossings(moments, values, vdd / 2, edge))

    def band(moment):
        code = sum(1 << bit for bit, values in enumerate(bits) if levels_at(moments, values, [moment])[0] > vdd / 2)
        binary = 0
        while code:
            binary ^= code
            code >>= 1
        return binary
    changes = []
    for moment, bit in crossings:
        before, after = band(moment - settle), band(moment + settle)
        if abs(after - before) != 1:
            raise MeasureError(f"band bit {bit} at {moment * 1e9:.4f} ns moves band {before} to {after}")
        changes.append((moment, before, after))
    return changes


def phases(events, clock_rises, period):
    """Phase of each event after the last clock rise before it, in seconds."""
    found = []
    for event in events:
        before = [rise for rise in clock_rises if rise <= event]
        if not before or event - before[-1] > period * 1.05:
            raise MeasureError(f"no clock rise within a period before {event * 1e9:.4f} ns")
        found.append((event - before[-1]) % period)
    return found


def distinct_phases(values, period, tolerance=PHASE_TOLERANCE):
    """Number of phases that differ from every other by more than the tolerance, round the period."""
    if not values:
        return 0
    ordered = sorted(value % period for value in values)
    count = 1
    for before, after in zip(ordered, ordered[1:]):
        if after - before > tolerance:
            count += 1
    if count > 1 and ordered[0] + period - ordered[-1] <= tolerance:
        count -= 1
    return count


def runts(moments, values, vdd, half_period, start, stop):
    """Runts between start and stop: whole pulses, high or low, narrower at vdd/2 than 60 % of the half
    period or short of 90 % (high) or 10 % (low) of vdd, and dips past 90 % or 10 % that turn back before
    vdd/2."""
    if len(moments) != len(values) or len(moments) < 2:
        raise MeasureError("a waveform needs as many values as times, and two or more")
    middle, high, low = vdd / 2, RUNT_HIGH * vdd, RUNT_LOW * vdd
    edges = sorted([(moment, "rise") for moment in measure.crossings(moments, values, middle, "rise")] +
                   [(moment, "fall") for moment in measure.crossings(moments, values, middle, "fall")])
    edges = [(moment, kind) for moment, kind in edges if start <= moment <= stop]
    found = 0
    for (begin, kind), (end, _) in zip(edges, edges[1:]):
        inside = values[bisect.bisect_right(moments, begin):bisect.bisect_left(moments, end)]
        if kind == "rise":
            short = not inside or max(inside) < high
            beyond = [value >= high for value in inside]
        else:
            short = not inside or min(inside) > low
            beyond = [value <= low for value in inside]
        if end - begin < RUNT_WIDTH * half_period or short:
            found += 1
            continue
        # a dip back past the level and out again
        reached, dipped = False, False
        for now in beyond:
            if now:
                found += dipped
                reached, dipped = True, False
            elif reached:
                dipped = True
    return found


def edge_errors(inputs, enabled, outputs, delays, period):
    """Output edges lost or added against the input edges of one kind, in time order.

    Each output edge is given to the input edge whose expected delay it fits best, within half a period. An
    enabled input edge must get exactly one output edge and a disabled one none. Output edges outside the
    span of the inputs' windows are not judged.
    """
    if not len(inputs) == len(enabled) == len(delays):
        raise MeasureError("every input edge needs an enable flag and an expected delay")
    if not inputs:
        raise MeasureError("no input edges to judge")
    centres = [edge + delay for edge, delay in zip(inputs, delays)]
    if any(after <= before for before, after in zip(centres, centres[1:])):
        raise MeasureError("the expected output edges are not in time order")
    counts = [0] * len(inputs)
    stray = 0
    for output in outputs:
        if output < centres[0] - period / 2 or output >= centres[-1] + period / 2:
            continue
        index = bisect.bisect_left(centres, output)
        best = min((candidate for candidate in (index - 1, index) if 0 <= candidate < len(centres)),
                   key=lambda candidate: abs(output - centres[candidate]))
        if abs(output - centres[best]) < period / 2:
            counts[best] += 1
        else:
            stray += 1
    lost = sum(1 for count, flag in zip(counts, enabled) if flag and count == 0)
    added = sum(count - 1 if flag else count for count, flag in zip(counts, enabled) if count > (1 if flag else 0))
    return lost + added + stray


def whole_pulses(moments, values, level, stop):
    """(rise, width) of every high pulse; one still high at the end of the run ends there."""
    rises = measure.crossings(moments, values, level, "rise")
    falls = measure.crossings(moments, values, level, "fall")
    found = []
    for rise in rises:
        fall = next((moment for moment in falls if moment > rise), stop)
        found.append((rise, fall - rise))
    return found


def long_pulses(pulse_list, start, span, limit):
    """Pulses that rise within span after start and last longer than the limit."""
    return sum(1 for rise, width in pulse_list if start <= rise <= start + span and width > limit)


def pulses_within(pulse_list, start, span):
    return sum(1 for rise, _ in pulse_list if start <= rise <= start + span)


def fine_ranges(delays):
    """{band: largest less smallest delay over the VC levels} of one line."""
    if not delays:
        raise MeasureError("no band delays")
    return {band: max(values) - min(values) for band, values in delays.items()}


def band_overlap(delays):
    """Worst overlap of adjacent bands of one line, in %: the span that two neighbouring bands share over
    the VC levels, over the larger of their two fine ranges."""
    bands = sorted(delays)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasureError(f"bands {bands} are not adjacent")
    ranges = fine_ranges(delays)
    worst = None
    for band in bands[:-1]:
        low, high = delays[band], delays[band + 1]
        shared = min(max(low), max(high)) - max(min(low), min(high))
        larger = max(ranges[band], ranges[band + 1])
        if larger <= 0:
            raise MeasureError(f"bands {band} and {band + 1} do not move with VC")
        share = shared / larger * 100
        worst = share if worst is None else min(worst, share)
    return worst


def correction_spans(delays_a, delays_b, preset_band, preset_level):
    """How far the A-to-B difference (line B's delay less line A's) moves up and down from the preset point,
    over every pair of bands and the VC levels, which both lists give in the same order of VCA."""
    levels = {len(values) for values in list(delays_a.values()) + list(delays_b.values())}
    if len(levels) != 1:
        raise MeasureError("the lines were not read at the same VC levels")
    preset = delays_b[preset_band][preset_level] - delays_a[preset_band][preset_level]
    differences = [delays_b[band_b][level] - delays_a[band_a][level]
                   for level in range(levels.pop()) for band_a in delays_a for band_b in delays_b]
    return max(differences) - preset, preset - min(differences)


def band_steps(delays, level):
    """Delay steps between adjacent bands of one line at one VC level."""
    bands = sorted(delays)
    return [delays[band + 1][level] - delays[band][level] for band in bands[:-1]]


def clock_to_q(clock_rises, outputs, period):
    """Delay from the last clock rise to each output edge."""
    return [event - before for event, before in zip(outputs, [max([rise for rise in clock_rises if rise <= event] or [None])
                                                              for event in outputs])
            if before is not None and event - before < period]


def nearest_distance(events, references):
    """Smallest distance from any event to any reference time."""
    if not events or not references:
        raise MeasureError("no events or no reference edges")
    return min(abs(event - reference) for event in events for reference in references)


# decks

def head(title, corner):
    return [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"',
            f"vsup vdd 0 pwl(0 0 {SUPPLY_RAMP:.6g} {corner.vdd})"]


def tail(name, stop, saved):
    return [TRAP, f".tran 1p {stop:.6g} 0 {MAX_STEPS[0]} uic", ".save " + " ".join(saved),
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]


def bias(ports):
    nodes = {"nb_min": "nb_min", "nb_band": "nb_band", "iref_pump": "iref", "vmid": "vmid", "vc_hi_ref": "vc_hi",
             "vc_lo_ref": "vc_lo"}
    return [instance("xbias", "replica_bias", ports, {"enable": "vdd", **nodes, "vdd": "vdd", "vss": "0"}),
            *(f"c{node} {node} 0 {{c_local*cap_scale}}" for node in nodes.values())]


def clock_source(node, vdd, stop):
    """The core clock through the source impedance, low at the start, its 20 ps edges rounded at the
    corners."""
    shape = [0.0, 0.146, 0.5, 0.854, 1.0]
    points = [(0.0, 0.0)]
    rise = FIRST_RISE
    while rise < stop:
        for start, low, high in ((rise, 0.0, vdd), (rise + PERIOD / 2, vdd, 0.0)):
            points += [(start + EDGE * step / 4, low + (high - low) * share) for step, share in enumerate(shape)]
        rise += PERIOD
    # The corners stay breakpoints. Given as a function of time the same wave took a sixth fewer steps, but
    # the buffer input, 200 ohm into a gate, then stopped the band-change deck at tt on a time step too
    # small, with or without the local wire load.
    wave = "pwl(" + " ".join(f"{moment:.9g} {volts:.6g}" for moment, volts in points) + ")"
    return [f"v{node} {node}_src 0 {wave}", f"r{node} {node}_src {node} {{{SOURCE_OHMS}*res_scale}}"]


def driven(node, first, points, vdd):
    """A logic input driven through the source impedance from its first level, with a 20 ps edge at each
    (time, high) point that changes it."""
    wave = [(0.0, vdd if first else 0.0)]
    for moment, high in sorted(points):
        if (wave[-1][1] > 0) != high:
            wave += [(moment, wave[-1][1]), (moment + EDGE, vdd if high else 0.0)]
    text = " ".join(f"{moment:.9g} {volts:.6g}" for moment, volts in wave)
    return [f"v{node} {node}_src 0 pwl({text})", f"r{node} {node}_src {node} {{{SOURCE_OHMS}*res_scale}}",
            f"c{node} {node} 0 {{c_local*cap_scale}}"]


def line_with_tree(ports, side, clock, vc, band_pins, run, supply="vdd", cell="delay_line"):
    """One line into its tile tree, with the line's wire and the leaf wire."""
    out, leaf = f"l{side}", f"leaf{side}"
    lines = [instance(f"xline{side}", cell, ports, {
        "in": clock, "out": out, "vc": vc, **band_pins, "run": run, "nb_min": "nb_min", "nb_band": "nb_band",
        "vdd": supply, "vss": "0"}),
        f"c{out} {out} 0 {{c_line_wire*cap_scale}}",
        instance(f"xtree{side}", "tile_tree", ports, {"in": out, "leaf": leaf, "vdd": supply, "vss": "0"},
                 "extra={c_tree_b_extra}" if side == "b" else ""),
        f"c{leaf} {leaf} 0 {{c_leaf_wire*cap_scale}}"]
    return lines, out, leaf


def buffer(ports, vdd, stop):
    lines = clock_source("clk", vdd, stop)
    lines += [instance("xbuf", "input_buffer", ports, {
        "in": "clk", "out_a": "a", "out_b": "b", "out_div": "d", "vdd": "vdd", "vss": "0"})]
    lines += [f"c{node} {node} 0 {{c_local*cap_scale}}" for node in "abd"]
    return lines


def source_fall(edge):
    return FIRST_RISE + PERIOD / 2 + EDGE / 2 + edge * PERIOD


def sweep_reads():
    return [sum(SWEEP_EDGES[:level + 1]) - 1 for level in range(len(SWEEP_EDGES))]


def sweep_steps():
    return [source_fall(edge) + SWEEP_STEP_AFTER for edge in sweep_reads()[:-1]]


def sweep_stop():
    return source_fall(sum(SWEEP_EDGES) - 1) + SWEEP_TAIL


def bias_deck(name, corner, ports, stepping):
    """The replica bias at its dc point, loaded by the idle pump held in preset."""
    lines = ["abaskew line bench: bias levels", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f"vsup vdd 0 {corner.vdd}"]
    lines += [line.replace(" iref ", " iref_bias ") for line in bias(ports)]
    lines += ["viref iref_bias iref 0",
              instance("xpump", "charge_pump", ports, {
                  "up": "0", "dn": "0", "vca": "vca", "vcb": "vcb", **fits.trim_nets(DEFAULT_TRIM), **fits.balance_nets(0), "cal": "0",
                  "pump_en": "0", "preset": "vdd", "vmid": "vmid", "iref": "iref", "vdd": "vdd", "vss": "0"})]
    saved = [f"v({node})" for node in BIAS_NODES] + ["i(viref)"]
    return "\n".join(lines + dc_tail(name, saved, stepping)) + "\n"


def dc_tail(name, saved, stepping):
    """The end of a dc deck, whose point is the first step of a transient: by ngspice's own sequence, or by
    source stepping alone."""
    return [DC_AID, ".option method=trap" + (" gminsteps=0" if stepping == "source" else ""),
            ".tran 1p 2p", ".save " + " ".join(saved), ".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", "run", f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]


def held_bias(levels, pump=False):
    """The bias levels, and the pump's reference current where there is a pump, held by sources."""
    return [f"v{node} {node} 0 {levels[node]:.9g}" for node in BIAS_NODES] + \
        ([f"iiref vdd iref {levels['iref']:.9g}"] if pump else [])


def sweep_levels(levels):
    """VCA at the window's low limit, vmid and its high limit."""
    return [levels["vc_lo"], levels["vmid"], levels["vc_hi"]]


def sweep_deck(name, corner, ports, levels):
    lines = head("abaskew line bench: both lines on every band over the VC window", corner)
    lines += held_bias(levels)
    points = {"a": [(0.0, sweep_levels(levels)[0])], "b": [(0.0, 2 * levels["vmid"] - sweep_levels(levels)[0])]}
    for step, (before, after) in zip(sweep_steps(), zip(sweep_levels(levels), sweep_levels(levels)[1:])):
        points["a"] += [(step, before), (step + SWEEP_STEP, after)]
        points["b"] += [(step, 2 * levels["vmid"] - before), (step + SWEEP_STEP, 2 * levels["vmid"] - after)]
    for side in "ab":
        lines.append(f"vvc{side} vc{side} 0 pwl(" + " ".join(f"{moment:.9g} {volts:.9g}" for moment, volts in points[side]) + ")")
    lines += band_case(ports)
    lines.append(f"vclk clk_src 0 {fits.pulses_pwl(FIRST_RISE, sum(SWEEP_EDGES), corner.vdd)}")
    saved = ["v(vca)", "v(vcb)"]
    for band in BANDS:
        bits = " ".join(f"bit{bit}={gray(band) >> bit & 1}" for bit in range(3))
        lines.append(f"xcase{band} clk_src vca vcb nb_min nb_band vdd band_case {bits}")
        saved.append(f"v(xcase{band}.clk)")
        saved += [f"v(xcase{band}.{node}{side})" for side in "ab" for node in ("", "l", "leaf")]
    return "\n".join(lines + tail(name, sweep_stop(), saved)) + "\n"


def band_case(ports):
    """One case of the sweep: a buffer driving both lines on the band that the parameters give in Gray code,
    each into its tree, with the sensor inputs as leaf loads."""
    lines = [".subckt band_case clk_src vca vcb nb_min nb_band vdd bit0=0 bit1=0 bit2=0",
             f"rsource clk_src clk {{{SOURCE_OHMS}*res_scale}}"]
    lines += [f"vbit{bit} band{bit} 0 pwl(0 0 {SUPPLY_RAMP:.6g} {{bit{bit}*vdd}})" for bit in range(3)]
    lines += [instance("xbuf", "input_buffer", ports, {"in": "clk", "out_a": "a", "out_b": "b", "out_div": "d", "vdd": "vdd", "vss": "0"})]
    lines += [f"c{node} {node} 0 {{c_local*cap_scale}}" for node in "abd"]
    pins = {f"band{bit}": f"band{bit}" for bit in range(3)}
    for side in "ab":
        body, _, leaf = line_with_tree(ports, side, side, f"vc{side}", pins, "vdd")
        lines += body + raw_inverter(f"sense{side}", leaf, "vdd", 3)
    return lines + [".ends band_case"]


def sweep_figures(data, vdd):
    """Leaf and line delays of both lines on every band at each VC level, and the VC levels."""
    moments = column(data, "time")

    def edges(node, edge):
        return measure.crossings(moments, column(data, f"v({node})"), vdd / 2, edge)

    reads = sweep_reads()
    total = sum(SWEEP_EDGES)
    result = {"leaf": {"a": {}, "b": {}}, "line_fall": {"a": {}, "b": {}}, "line_rise": {"a": {}, "b": {}}, "tree": {"a": {}, "b": {}}}
    steps = sweep_steps() + [moments[-1]]
    for band in BANDS:
        sources = edges(f"xcase{band}.clk", "fall")
        if len(sources) != total:
            raise MeasureError(f"clock {band} has {len(sources)} falling edges where {total} were given")
        for side in "ab":
            clock, out, leaf = (f"xcase{band}.{node}{side}" for node in ("", "l", "leaf"))
            for kind, key in (("fall", "line_fall"), ("rise", "line_rise")):
                inputs = edges(clock, kind)
                if len(inputs) != total:
                    raise MeasureError(f"line {side} input on band {band} has {len(inputs)} {kind}s where {total} were given")
                outputs = [moment for moment in edges(out, kind) if moment > inputs[0]]
                delays = fits.paired_from_end(inputs, outputs, reads[0], f"line {side} on band {band}")
                result[key][side][band] = [delays[edge] for edge in reads]
            # the read edge must have left the line before VC steps
            falls = edges(clock, "fall")
            exits = [falls[edge] + delay for edge, delay in zip(reads, result["line_fall"][side][band])]
            if any(exit > step for exit, step in zip(exits, steps)):
                raise MeasureError(f"VC steps while the read edge is in line {side} on band {band}")
            # A VC step can squeeze the pulse in flight to a runt that the tree drops, so each read edge is
            # followed from the line's output to the leaf, which it reaches within a period.
            leaves = edges(leaf, "fall")
            reached = [next((moment for moment in leaves if exit < moment < exit + PERIOD), None) for exit in exits]
            if None in reached:
                raise MeasureError(f"a read edge of line {side} on band {band} does not reach the leaf within a period")
            result["leaf"][side][band] = [moment - sources[edge] for moment, edge in zip(reached, reads)]
            result["tree"][side][band] = measure.mean([moment - exit for moment, exit in zip(reached, exits)])
    when = [source_fall(edge) for edge in reads]
    result["vca"] = levels_at(moments, column(data, "v(vca)"), when)
    result["vcb"] = levels_at(moments, column(data, "v(vcb)"), when)
    if not result["vca"][0] < result["vca"][1] < result["vca"][2]:
        raise MeasureError(f"VCA does not step up through the window: {result['vca']}")
    return result


# band changes

def switch_times():
    events = len(SWITCH_WALK) * SWITCH_PHASES
    first = FIRST_RISE + SWITCH_FIRST_CYCLE * PERIOD
    return [first + change * SWITCH_SPACING * PERIOD for change in range(events)]


def switch_stop():
    return switch_times()[-1] + SWITCH_TAIL_CYCLES * PERIOD


def band_walk():
    """The band of the walk after each change."""
    return [SWITCH_WALK[(change + 1) % len(SWITCH_WALK)] for change in range(len(switch_times()))]


def band_pins(side, first, bands, times, vdd):
    """Sources for the three Gray-coded band pins of one line."""
    lines, nets = [], {}
    for bit in range(3):
        node = f"band_{side}{bit}"
        points, level = [], bool(gray(first) >> bit & 1)
        for moment, band in zip(times, bands):
            now = bool(gray(band) >> bit & 1)
            if now != level:
                points.append((moment, now))
                level = now
        lines += driven(node, gray(first) >> bit & 1, points, vdd)
        nets[f"band{bit}"] = node
    return lines, nets


def switch_deck(name, corner, ports, levels):
    lines = head("abaskew line bench: band changes at many clock phases", corner)
    lines += held_bias(levels) + [f"vvc vc 0 {levels['vmid']:.9g}"]
    lines += buffer(ports, corner.vdd, switch_stop())
    pins, nets = band_pins("a", SWITCH_WALK[0], band_walk(), switch_times(), corner.vdd)
    body, out, leaf = line_with_tree(ports, "a", "a", "vc", nets, "vdd")
    lines += pins + body + raw_inverter("sensea", leaf, "vdd", 3)
    lines += ["* line B input as the buffer's load"] + raw_inverter("line_b_input", "b", "vdd", 2)
    saved = ["v(a)", f"v({out})"] + [f"v({net})" for net in nets.values()]
    return "\n".join(lines + tail(name, switch_stop(), saved)) + "\n"


def bands_at(changes, first_band, moments):
    """Band in force at each time, from the decoded changes."""
    times = [when for when, _, _ in changes]
    return [changes[index - 1][2] if index else first_band for index in (bisect.bisect_right(times, moment) for moment in moments)]


def switch_figures(data, vdd, sweep):
    moments = column(data, "time")
    stop = moments[-1]
    figures = {"phases": {}, "runts": 0, "missing": 0, "changes": 0}
    for side, first in (("a", SWITCH_WALK[0]),):
        clock = column(data, f"v({side})")
        rises = measure.crossings(moments, clock, vdd / 2, "rise")
        changes = band_changes(moments, [column(data, f"v(band_{side}{bit})") for bit in range(3)], vdd)
        if len(changes) != len(switch_times()):
            raise MeasureError(f"line {side} saw {len(changes)} band changes where {len(switch_times())} were applied")
        figures["changes"] += len(changes)
        found = phases([when for when, _, _ in changes], rises, PERIOD)
        for (_, before, after), phase in zip(changes, found):
            figures["phases"].setdefault((side, before, after), []).append(phase)

        start = changes[0][0] - 2 * PERIOD
        out = column(data, f"v(l{side})")
        figures["runts"] += runts(moments, out, vdd, PERIOD / 2, start, stop)
        for kind in ("rise", "fall"):
            inputs = [edge for edge in measure.crossings(moments, clock, vdd / 2, kind) if edge >= start]
            delays = [sweep[f"line_{kind}"][side][band][MID_LEVEL] for band in bands_at(changes, first, inputs)]
            kept = [index for index, (edge, delay) in enumerate(zip(inputs, delays)) if edge + delay + PERIOD / 2 < stop]
            outputs = measure.crossings(moments, out, vdd / 2, kind)
            figures["missing"] += edge_errors([inputs[index] for index in kept], [True] * len(kept), outputs,
                                              [delays[index] for index in kept], PERIOD)
    expected = [("a", band, band + step) for band in BANDS for step in (-1, 1) if band + step in BANDS]
    figures["switch_phases"] = min(distinct_phases(figures["phases"].get(change, []), PERIOD) for change in expected)
    return figures


# run toggles

def toggle_times():
    """(run rise, run fall) of each toggle; rises and falls go round the phases in different orders."""
    found = []
    for toggle in range(TOGGLES):
        base = FIRST_RISE + (TOGGLE_FIRST_CYCLE + toggle * TOGGLE_CYCLES) * PERIOD
        found.append((base + toggle * PERIOD / TOGGLES, base + TOGGLE_FALL_CYCLE * PERIOD + (toggle * FALL_ORDER % TOGGLES) * PERIOD / TOGGLES))
    return found


def toggle_stop():
    return FIRST_RISE + (TOGGLE_FIRST_CYCLE + TOGGLES * TOGGLE_CYCLES + TOGGLE_TAIL_CYCLES) * PERIOD


def retime(ports, cell="run_retime"):
    """The retime flop on the divider's clock, with the divider's input as that clock's load."""
    return [instance("xretime", cell, ports, {"clk": "d", "run": "run", "run_q": "run_q", "vdd": "vdd", "vss": "0"}),
            "crun_q run_q 0 {c_line_wire*cap_scale}", "* divider input in place of the divider",
            *raw_inverter("divider", "d", "vdd", 4)]


def toggle_deck(name, corner, ports, levels):
    lines = head("abaskew line bench: run toggled through the retime flop at many clock phases", corner)
    lines += held_bias(levels) + [f"vvc vc 0 {levels['vmid']:.9g}"]
    lines += buffer(ports, corner.vdd, toggle_stop()) + retime(ports)
    lines += driven("run", False, [(rise, True) for rise, _ in toggle_times()] + [(fall, False) for _, fall in toggle_times()],
                    corner.vdd)
    saved = ["v(a)", "v(b)", "v(d)", "v(run)", "v(run_q)"]
    for side, band in zip("ab", TOGGLE_BANDS):
        body, out, leaf = line_with_tree(ports, side, side, "vc", fits.band_nets(band), "run_q")
        lines += body + raw_inverter(f"sense{side}", leaf, "vdd", 3)
        saved += [f"v({out})", f"v({leaf})"]
    return "\n".join(lines + tail(name, toggle_stop(), saved)) + "\n"


def passed(moments, data, vdd, side, kind, first, delay, enable):
    """Input edges of one kind from first on, each with its enable, that leave time for their output."""
    half = vdd / 2
    stop = moments[-1]
    clock = column(data, f"v({side})")
    rises = [edge for edge in measure.crossings(moments, clock, half, "rise") if edge >= first - PERIOD]
    inputs = [edge for edge in measure.crossings(moments, clock, half, kind) if edge >= first and edge + delay + PERIOD / 2 < stop]
    # a pulse passes when the retimed run is high at the rising edge that opens it
    opening = [max([rise for rise in rises if rise <= edge + 1e-15] or [edge]) for edge in inputs]
    return inputs, [level > half for level in levels_at(moments, enable, opening)]


def toggle_figures(data, vdd, sweep):
    moments = column(data, "time")
    stop = moments[-1]
    half = vdd / 2

    def edges(node, kind):
        return measure.crossings(moments, column(data, f"v({node})"), half, kind)

    figures = {}
    divider_rises = edges("d", "rise")
    run_rises, run_falls = edges("run", "rise"), edges("run", "fall")
    if len(run_rises) != TOGGLES or len(run_falls) != TOGGLES:
        raise MeasureError(f"run rose {len(run_rises)} and fell {len(run_falls)} times where {TOGGLES} were given")
    figures["run_toggle_phases"] = min(distinct_phases(phases(run_rises, divider_rises, PERIOD), PERIOD),
                                       distinct_phases(phases(run_falls, divider_rises, PERIOD), PERIOD))
    retimed = sorted(edges("run_q", "rise") + edges("run_q", "fall"))
    if len(retimed) != 2 * TOGGLES:
        raise MeasureError(f"the retimed run moved {len(retimed)} times where run moved {2 * TOGGLES} times")
    delays = clock_to_q(divider_rises, retimed, PERIOD)
    if len(delays) != len(retimed):
        raise MeasureError("a retimed run edge has no clock rise within a period before it")
    figures["retime_clock_to_q_min_ps"] = min(delays) * 1e12
    figures["retime_clock_to_q_max_ps"] = max(delays) * 1e12
    figures["retime_margin_ps"] = min(nearest_distance(retimed, edges(side, "rise")) for side in "ab") * 1e12

    run_q = column(data, "v(run_q)")
    figures["runts"], figures["missing"], figures["leaf_missing"] = 0, 0, 0
    first = run_rises[0] - PERIOD
    for side, band in zip("ab", TOGGLE_BANDS):
        out = column(data, f"v(l{side})")
        figures["runts"] += runts(moments, out, vdd, PERIOD / 2, first, stop)
        for kind in ("rise", "fall"):
            delay = sweep[f"line_{kind}"][side][band][MID_LEVEL]
            inputs, enabled = passed(moments, data, vdd, side, kind, first, delay, run_q)
            figures["missing"] += edge_errors(inputs, enabled, edges(f"l{side}", kind), [delay] * len(inputs), PERIOD)
            # every pulse that leaves the line must reach the leaf
            tree = sweep["tree"][side][band]
            outputs = [edge for edge in edges(f"l{side}", kind) if edge >= first and edge + tree + PERIOD / 2 < stop]
            if outputs:
                figures["leaf_missing"] += edge_errors(outputs, [True] * len(outputs), edges(f"leaf{side}", kind),
                                                       [tree] * len(outputs), PERIOD)
    return figures


# releases after a wake

def wake_bands(sweep):
    """Bands for +52 ps at vmid: line B on its slowest band, where a restart is hardest, and line A on the
    slowest band that still leaves line B that far behind."""
    leaf = sweep["leaf"]
    skews = {band: leaf["b"][7][MID_LEVEL] - leaf["a"][band][MID_LEVEL] for band in BANDS}
    reach = [band for band in BANDS if skews[band] >= WAKE_SKEW + WAKE_SKEW_MARGIN]
    band_a = max(reach) if reach else min(BANDS)
    return band_a, 7, skews[band_a]


def release_times():
    """Times at which clear falls."""
    return [FIRST_RISE + (RELEASE_FIRST_CYCLE + release * RELEASE_CYCLES) * PERIOD for release in range(RELEASES)]


def release_stop():
    return release_times()[-1] + (RELEASE_WINDOW_CYCLES + RELEASE_TAIL_CYCLES) * PERIOD


def release_deck(name, corner, ports, levels, band_a, band_b):
    lines = head("abaskew line bench: a wake through the run retime flop, sensor released at many phases", corner)
    lines += held_bias(levels, pump=True)
    lines += buffer(ports, corner.vdd, release_stop()) + retime(ports)
    wake = FIRST_RISE + WAKE_CYCLE * PERIOD + PERIOD / 3
    releases = release_times()
    holds = [release + RELEASE_WINDOW_CYCLES * PERIOD for release in releases]
    lines += driven("run", False, [(wake, True)], corner.vdd)
    lines += driven("clear", True, [(moment, False) for moment in releases] + [(moment, True) for moment in holds], corner.vdd)
    leaves = {}
    for side, band in (("a", band_a), ("b", band_b)):
        body, out, leaf = line_with_tree(ports, side, side, f"vc{side}", fits.band_nets(band), "run_q")
        lines += body
        leaves[side] = leaf
    for copy, first, second in (("1", "a", "b"), ("2", "b", "a")):
        lines += [instance(f"xsense{copy}", "skew_sensor", ports, {
            "leaf_a": leaves[first], "leaf_b": leaves[second], "cmp_arm": "0", "gated": "0", "clear": "clear",
            "up": f"up{copy}", "dn": f"dn{copy}", "lead": f"lead{copy}", "outside": f"outside{copy}", "vdd": "vdd", "vss": "0"})]
        lines += [f"c{pin}{copy} {pin}{copy} 0 {{c_local*cap_scale}}" for pin in ("up", "dn", "lead", "outside")]
    lines += [instance("xpump", "charge_pump", ports, {
        "up": "up1", "dn": "dn1", "vca": "vca", "vcb": "vcb", **fits.trim_nets(DEFAULT_TRIM), **fits.balance_nets(0), "cal": "0",
        "pump_en": "0", "preset": "vdd", "vmid": "vmid", "iref": "iref", "vdd": "vdd", "vss": "0"})]
    lines += ["* pump inputs on the second sensor"]
    for pin in ("up2", "dn2"):
        lines += raw_inverter(f"load_{pin}", pin, "vdd", 6)
    saved = ["v(a)", "v(b)", "v(run)", "v(run_q)", "v(clear)", "v(la)", "v(lb)", "v(leafa)", "v(leafb)",
             "v(up1)", "v(dn1)", "v(up2)", "v(dn2)", "v(vca)", "v(vcb)"]
    return "\n".join(lines + tail(name, release_stop(), saved)) + "\n"


def release_figures(data, vdd, sweep, bands):
    moments = column(data, "time")
    stop = moments[-1]
    half = vdd / 2

    def edges(node, kind):
        return measure.crossings(moments, column(data, f"v({node})"), half, kind)

    figures = {}
    wake = edges("run", "rise")
    if len(wake) != 1:
        raise MeasureError(f"run rose {len(wake)} times where once was given")
    run_q = column(data, "v(run_q)")
    figures["runts"], figures["missing"] = 0, 0
    for side, band in zip("ab", bands):
        figures["runts"] += runts(moments, column(data, f"v(l{side})"), vdd, PERIOD / 2, wake[0], stop)
        for kind in ("rise", "fall"):
            delay = sweep[f"line_{kind}"][side][band][MID_LEVEL]
            inputs, enabled = passed(moments, data, vdd, side, kind, wake[0], delay, run_q)
            figures["missing"] += edge_errors(inputs, enabled, edges(f"l{side}", kind), [delay] * len(inputs), PERIOD)
    # both lines start on the same clock pulse
    starts = [edges(f"leaf{side}", "fall")[0] for side in "ab"]
    figures["wake_start_skew_ps"] = (starts[1] - starts[0]) * 1e12

    releases = edges("clear", "fall")
    if len(releases) != RELEASES:
        raise MeasureError(f"clear was released {len(releases)} times where {RELEASES} were given")
    figures["release_phases"] = distinct_phases(phases(releases, edges("a", "rise"), PERIOD), PERIOD)
    pairs = measure.pair_skews(edges("leafa", "fall"), edges("leafb", "fall"), PERIOD)
    span = RELEASE_WINDOW_CYCLES * PERIOD
    figures["mispairs"], compares, skews = 0, [], []
    for copy in ("1", "2"):
        found = {pin: whole_pulses(moments, column(data, f"v({pin}{copy})"), half, stop) for pin in ("up", "dn")}
        for release in releases:
            figures["mispairs"] += sum(long_pulses(found[pin], release, span, LONG_PULSE) for pin in found)
            compares.append(max(pulses_within(found[pin], release, span) for pin in found))
            # skew of the first pair that the first sensor compares after the release
            first = sorted(rise for pin in found for rise, _ in found[pin] if release <= rise <= release + span)
            if copy == "1" and first:
                skews.append(pairs[measure.first_compared(pairs, first[:1])][1])
    if not skews:
        raise MeasureError("the first sensor compared no pair after any release")
    figures["wake_skew_ps"] = min(skews) * 1e12
    figures["wake_compares_min"] = min(compares)
    if figures["wake_compares_min"] < MIN_COMPARES:
        raise MeasureError(f"a release was followed by only {figures['wake_compares_min']} compared pairs")
    return figures


# seeds

def seed_ports(ports, seeds):
    """Ports of every mismatched copy, which are those of its cell."""
    found = dict(ports)
    for seed in seeds:
        for copy, cell in [*SEED_COPIES.items(), ("replica_bias", "replica_bias")]:
            found[f"{copy}_s{seed}"] = ports[cell]
    return found


def reference_load(text):
    """The pump's reference diode, the load of the bias's iref_pump output."""
    for line in subckt_body(text, "charge_pump"):
        words = line.split("$")[0].split()
        if len(words) > 4 and words[0][0] in "nN" and [word.lower() for word in words[1:4]] == ["iref", "iref", "vss"]:
            return words
    raise MeasureError("the charge pump has no reference diode on iref")


def seed_bias_deck(name, corner, ports, text, seeds, stepping):
    """The replica bias of every seed at its dc point, each loaded by a copy of the pump's reference diode."""
    load = reference_load(text)
    lines = ["abaskew line bench: bias levels of the seeds", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f"vsup vdd 0 {corner.vdd}"]
    lines += copies(text, "replica_bias", seeds)
    saved = []
    for seed in seeds:
        nodes = {"nb_min": f"nb_min_{seed}", "nb_band": f"nb_band_{seed}", "iref_pump": f"iref_bias_{seed}",
                 "vmid": f"vmid_{seed}", "vc_hi_ref": f"vc_hi_{seed}", "vc_lo_ref": f"vc_lo_{seed}"}
        lines += [instance(f"xbias{seed}", f"replica_bias_s{seed}", ports, {"enable": "vdd", **nodes, "vdd": "vdd", "vss": "0"})]
        lines += [f"c{node} {node} 0 {{c_local*cap_scale}}" for node in nodes.values()]
        lines += [f"viref{seed} iref_bias_{seed} iref_{seed} 0",
                  " ".join([f"{load[0]}_{seed}", f"iref_{seed}", f"iref_{seed}", "0", "0"] + load[5:])]
        saved += [f"v({node}_{seed})" for node in BIAS_NODES] + [f"i(viref{seed})"]
    return "\n".join(lines + dc_tail(name, saved, stepping)) + "\n"


def seed_levels(corner, ports, text, seeds, times):
    """{seed: bias levels} from one dc point of every seed's bias, by ngspice's own sequence or else by source
    stepping alone."""
    def read(data):
        return {seed: {**{node: column(data, f"v({node}_{seed})")[0] for node in BIAS_NODES},
                       "iref": column(data, f"i(viref{seed})")[0]} for seed in seeds}
    return stepped_levels(corner, "seed_bias", lambda name, stepping: seed_bias_deck(name, corner, ports, text, seeds, stepping),
                          read, times)


def seed_die(ports, seed):
    """One die of a seed: a buffer, the seed's retime flop and its two lines, each into a nominal tree."""
    lines = [f".subckt seed_die_s{seed} clk_src run_src vc nb_min nb_band band0 band1 band2 vdd",
             f"rclock clk_src clk {{{SOURCE_OHMS}*res_scale}}", f"rrun run_src run {{{SOURCE_OHMS}*res_scale}}",
             "crun run 0 {c_local*cap_scale}",
             instance("xbuf", "input_buffer", ports, {"in": "clk", "out_a": "a", "out_b": "b", "out_div": "d", "vdd": "vdd", "vss": "0"})]
    lines += [f"c{node} {node} 0 {{c_local*cap_scale}}" for node in "abd"]
    lines += retime(ports, f"run_retime_s{seed}")
    pins = {f"band{bit}": f"band{bit}" for bit in range(3)}
    for side in "ab":
        body, _, leaf = line_with_tree(ports, side, side, "vc", pins, "run_q", cell=f"delay_line_{side}_s{seed}")
        lines += body + raw_inverter(f"sense{side}", leaf, "vdd", 3)
    return lines + [f".ends seed_die_s{seed}"]


def seed_cells(text, ports, seeds):
    """The mismatched copies and the die of each seed."""
    lines = []
    for seed in seeds:
        for copy, cell in SEED_COPIES.items():
            lines += mismatched(text, cell, seed, copy if copy != cell else None)
        lines += seed_die(ports, seed)
    return lines


def seed_stop(anchors):
    """End of a point's run: the last judged pulse falls and reaches the leaf, with room for a slower seed."""
    last_fall = FIRST_RISE + SEED_EDGES * PERIOD + PERIOD / 2
    return last_fall + max(anchors.values()) + SEED_SLACK + PERIOD / 2 + 2 * EDGE


def level_index(side, level):
    """Index of the sweep's VC level at which a line sat nearest the level, with VCB mirrored about vmid."""
    index = LEVEL_NAMES.index(level)
    return index if side == "a" else len(LEVEL_NAMES) - 1 - index


def point_anchors(sweep, band, level):
    """{(side, kind): nominal delay from the line's input to its leaf} at a band and VC level."""
    return {(side, kind): sweep[f"line_{kind}"][side][band][level_index(side, level)] + sweep["tree"][side][band]
            for side in "ab" for kind in ("rise", "fall")}


def seed_deck(name, corner, ports, cells, levels, band, level, seeds, stop):
    lines = head(f"abaskew line bench: seeds {seeds[0]} to {seeds[-1]} on band {band} with VC at {level}", corner)
    lines += cells
    lines.append(clock_source("clk", corner.vdd, stop)[0])
    lines.append(f"vrun run_src 0 pwl(0 0 {SEED_RUN_RISE:.9g} 0 {SEED_RUN_RISE + EDGE:.9g} {corner.vdd})")
    pins = band_nets(band)
    saved = []
    for seed in seeds:
        lines += [f"vnb_min_{seed} nb_min_{seed} 0 {levels[seed]['nb_min']:.9g}",
                  f"vnb_band_{seed} nb_band_{seed} 0 {levels[seed]['nb_band']:.9g}",
                  f"vvc_{seed} vc_{seed} 0 {levels[seed][level]:.9g}",
                  f"x{seed} clk_src run_src vc_{seed} nb_min_{seed} nb_band_{seed} {pins['band0']} {pins['band1']} {pins['band2']} vdd"
                  f" seed_die_s{seed}"]
        saved += [f"v(x{seed}.{node})" for node in ("a", "b", "run_q", "leafa", "leafb")]
    return "\n".join(lines + tail(name, stop, saved)) + "\n"


def source_edges(kind, stop):
    """Middle of each edge of one kind of the clock source."""
    first = FIRST_RISE + EDGE / 2 + (PERIOD / 2 if kind == "fall" else 0.0)
    return [first + cycle * PERIOD for cycle in range(int((stop - first) / PERIOD) + 1)]


def own_delay(inputs, outputs, anchor, period):
    """The delay that pairs the output edges with the input edges best: the anchor moved by the median offset of
    the outputs from their nearest expected edges, within half a period. With no output near it stays the anchor."""
    if not inputs:
        raise MeasureError("no input edges to pair")
    offsets = []
    for output in outputs:
        nearest = min((output - edge - anchor for edge in inputs), key=abs)
        if abs(nearest) < period / 2:
            offsets.append(nearest)
    return anchor + statistics.median(offsets) if offsets else anchor


def leaf_read(inputs, enabled, outputs, sources, anchor, period):
    """Leaf edges lost or added against the input edges of one kind, paired at the line's own delay, and the
    delay of the last enabled input edge's leaf edge from its source edge, None where that edge has not exactly
    one leaf edge."""
    passing = [edge for edge, flag in zip(inputs, enabled) if flag]
    if not passing:
        return edge_errors(inputs, enabled, outputs, [anchor] * len(inputs), period), None
    delay = own_delay(passing, outputs, anchor, period)
    errors = edge_errors(inputs, enabled, outputs, [delay] * len(inputs), period)
    last = passing[-1]
    found = [output for output in outputs if abs(output - last - delay) < period / 2]
    before = [source for source in sources if source <= last]
    if not before:
        raise MeasureError(f"no source edge before the input edge at {last * 1e9:.4f} ns")
    return errors, (found[0] - before[-1] if len(found) == 1 else None)


def seed_point(data, vdd, seed, anchors):
    """{(side, kind): (edges lost or added, leaf delay or None)} of one seed at one point. Every input edge that
    comes 2.5 periods after run rises must pass, so a die whose flop never lets the lines start is counted."""
    moments = column(data, "time")
    stop = moments[-1]
    start = SEED_RUN_RISE
    run_q = column(data, f"v(x{seed}.run_q)")
    found = {}
    for (side, kind), anchor in anchors.items():
        clock = f"x{seed}.{side}"
        inputs, enabled = passed(moments, data, vdd, clock, kind, start - PERIOD, anchor + SEED_SLACK, run_q)
        if len(inputs) < SEED_EDGES + 1:
            raise MeasureError(f"the input of line {side} of seed {seed} has {len(inputs)} {kind}s to judge")
        outputs = measure.crossings(moments, column(data, f"v(x{seed}.leaf{side})"), vdd / 2, kind)
        errors, delay = leaf_read(inputs, enabled, outputs, source_edges(kind, stop), anchor, PERIOD)
        errors += sum(1 for edge, flag in zip(inputs, enabled) if not flag and edge >= start + SEED_START_LIMIT * PERIOD)
        found[side, kind] = (errors, delay)
    return found


def rise_skew(delays):
    """Rising-edge skew at the falling-edge null, B less A, from {(side, kind): leaf delay}."""
    return (delays["b", "rise"] - delays["a", "rise"]) - (delays["b", "fall"] - delays["a", "fall"])


def range_left(slow, fast, preset):
    """Correction range left at the smaller end: the lines' falling leaf delays {side: delay} on band 7 at the low
    end of the VC window (slow) and on band 0 at the high end (fast) span B less A from fast B less slow A to slow
    B less fast A, about the nominal die's preset difference."""
    most = slow["b"] - fast["a"]
    least = fast["b"] - slow["a"]
    return min(most - preset, preset - least)


def worst_seed(values):
    """(seed, value) of the largest |value|, sign kept; the lowest seed wins a tie."""
    if not values:
        raise MeasureError("no seed gave the figure")
    return max(sorted(values.items()), key=lambda item: abs(item[1]))


def null_skew(levels, fall_a, fall_b, rise_a, rise_b, vmid):
    """Rising-edge skew at the falling-edge null with VCA = vmid + x and VCB = vmid - x: the falling leaf
    difference B less A is interpolated linearly over VC between the levels at which both lines were read, and
    the rising difference is read at its zero. None where the falling difference keeps one sign over the window."""
    if not len(levels) == len(fall_a) == len(fall_b) == len(rise_a) == len(rise_b) or len(levels) < 2:
        raise MeasureError("each line needs a delay at every VC level")
    if any(after <= before for before, after in zip(levels, levels[1:])):
        raise MeasureError("the VC levels do not rise")

    def at(values, level):
        return levels_at(levels, values, [level])[0]
    reach = min(levels[-1] - vmid, vmid - levels[0])
    offsets = sorted({level - vmid for level in levels if abs(level - vmid) <= reach} |
                     {vmid - level for level in levels if abs(level - vmid) <= reach} | {-reach, reach})
    falls = [at(fall_b, vmid - offset) - at(fall_a, vmid + offset) for offset in offsets]
    for (before, after), (low, high) in zip(zip(offsets, offsets[1:]), zip(falls, falls[1:])):
        if low == 0 or (low < 0) != (high < 0):
            offset = before + (after - before) * low / (low - high) if low != high else before
            return at(rise_b, vmid - offset) - at(rise_a, vmid + offset)
    if falls[-1] == 0:
        return at(rise_b, vmid - offsets[-1]) - at(rise_a, vmid + offsets[-1])
    return None


def spread(values):
    """Mean and sigma over the seeds."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} seeds are too few for a sigma")
    return statistics.fmean(values), statistics.stdev(values)


def seed_figures(reads, preset):
    """Figures over the seeds from reads[seed][(band, level)] = {(side, kind): (errors, leaf delay or None)};
    preset is the nominal die's falling leaf difference B less A on the preset band at vmid. Gives the figures
    and the seeds that lost or added an edge."""
    points = sorted({point for found in reads.values() for point in found})
    figures = {"seeds_run": len(reads)}
    lost = {point: sum(count for found in reads.values() for count, _ in found.get(point, {}).values()) for point in points}
    figures["seed_missing_edges"] = sum(lost.values())
    for (band, level), count in lost.items():
        figures[f"seed_missing_edges_b{band}_{level}"] = count
    losing = sorted(seed for seed, found in reads.items() if any(count for read in found.values() for count, _ in read.values()))
    figures["seed_missing_seeds"] = len(losing)

    def delays(seed, name):
        read = reads[seed].get(CI_POINTS[name])
        if read is None:
            return None
        values = {key: delay for key, (_, delay) in read.items()}
        return None if None in values.values() else values
    skews, differences, ranges = {}, {}, {}
    for seed in reads:
        at_preset = delays(seed, "preset")
        if at_preset is not None:
            skews[seed] = rise_skew(at_preset)
            differences[seed] = at_preset["b", "fall"] - at_preset["a", "fall"] - preset
        slow, fast = delays(seed, "slow"), delays(seed, "fast")
        if slow is not None and fast is not None:
            ranges[seed] = range_left({side: slow[side, "fall"] for side in "ab"}, {side: fast[side, "fall"] for side in "ab"}, preset)
    figures["seeds"] = sum(1 for seed in reads if seed in skews and seed in ranges)
    for key, values in (("seed_rise_skew", skews), ("seed_delay_difference", differences)):
        figures.update(worst_figures(key, values))
    figures["seed_range_seeds"] = len(ranges)
    if ranges:
        seed = min(sorted(ranges), key=lambda key: ranges[key])
        figures["seed_range_left_ps"], figures["seed_range_left_seed"] = ranges[seed] * 1e12, seed
    return figures, losing


def worst_figures(key, values):
    """How many seeds gave a figure, its largest |value| with that value's sign and seed, and its mean and sigma."""
    figures = {f"{key}_seeds": len(values)}
    if values:
        seed, worst = worst_seed(values)
        figures[f"{key}_max_ps"] = abs(worst) * 1e12
        figures[f"{key}_sign"] = 1 if worst >= 0 else -1
        figures[f"{key}_seed"] = seed
    if len(values) > 1:
        middle, sigma = spread(list(values.values()))
        figures[f"{key}_mean_ps"], figures[f"{key}_sigma_ps"] = middle * 1e12, sigma * 1e12
    return figures


def null_figures(reads, levels):
    """Rising-edge skew at the falling-edge null of each seed on each band that was read at every VC level,
    both lines on the band. A band whose null lies outside the VC window gives none, and one with a missing read
    is counted apart."""
    skews, unread, outside = {}, 0, 0
    for seed, found in reads.items():
        for band in sorted({band for band, _ in found}):
            read = [found.get((band, level)) for level in LEVEL_NAMES]
            if any(point is None or any(delay is None for _, delay in point.values()) for point in read):
                unread += 1
                continue
            series = {key: [point[key][1] for point in read] for key in read[0]}
            skew = null_skew([levels[seed][level] for level in LEVEL_NAMES], series["a", "fall"], series["b", "fall"],
                             series["a", "rise"], series["b", "rise"], levels[seed]["vmid"])
            if skew is None:
                outside += 1
            else:
                skews[seed, band] = skew
    figures = worst_figures("seed_null_skew", skews)
    if skews:
        figures["seed_null_skew_seed"], figures["seed_null_skew_band"] = worst_seed(skews)[0]
    figures["seed_null_unread"], figures["seed_null_outside"] = unread, outside
    return figures


def seed_groups(seeds):
    return [seeds[start:start + SEEDS_PER_DECK] for start in range(0, len(seeds), SEEDS_PER_DECK)]


def seed_run(corner, ports, text, sweep, times, points):
    """reads[seed][(band, level)] at every point, a deck for each point and group of seeds, and the seeds' bias
    levels."""
    ports = seed_ports(ports, SEEDS)
    levels = seed_levels(corner, ports, text, SEEDS, times)
    decks = []
    for group in seed_groups(list(SEEDS)):
        cells = seed_cells(text, ports, group)
        for band, level in points:
            anchors = point_anchors(sweep, band, level)
            stop = seed_stop(anchors)
            name = f"seeds_b{band}_{level}_{group[0]}"
            decks.append((name, seed_deck(name, corner, ports, cells, levels, band, level, group, stop), stop, group, (band, level), anchors))

    reads = {seed: {} for seed in SEEDS}
    for name, deck_text, stop, group, point, anchors in decks:
        data = run(corner, name, deck_text, stop, times)
        for seed in group:
            reads[seed][point] = seed_point(data, corner.vdd, seed, anchors)
    return reads, levels


def save_reads(path, reads, levels, preset):
    """The reads of a seed run, so that runs over other bands can be judged together."""
    table = {str(seed): {f"{band} {level}": {f"{side} {kind}": list(value) for (side, kind), value in read.items()}
                         for (band, level), read in found.items()} for seed, found in reads.items()}
    Path(path).write_text(json.dumps({"preset": preset, "levels": {str(seed): values for seed, values in levels.items()},
                                      "reads": table}, indent=1) + "\n")


def load_reads(paths):
    """reads, levels and the nominal preset difference of several seed runs at one corner. Each run must hold
    the same seeds and the same preset difference, and no point twice."""
    reads, levels, presets = {}, {}, set()
    if not paths:
        raise MeasureError("no seed runs to merge")
    for path in paths:
        try:
            saved = json.loads(Path(path).read_text())
            presets.add(saved["preset"])
            for seed, values in saved["levels"].items():
                levels[int(seed)] = values
            for seed, found in saved["reads"].items():
                into = reads.setdefault(int(seed), {})
                for point, read in found.items():
                    band, level = point.split()
                    key = (int(band), level)
                    if key in into:
                        raise MeasureError(f"{path} reads seed {seed} at band {band}, {level} again")
                    if level not in LEVEL_NAMES:
                        raise MeasureError(f"{path} holds an unknown level {level}")
                    into[key] = {tuple(name.split()): (int(value[0]), value[1]) for name, value in read.items()}
        except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
            raise MeasureError(f"{path} is not a readable seed run: {error}") from None
    if len(presets) != 1:
        raise MeasureError(f"the runs give {len(presets)} different nominal preset differences")
    if set(reads) != set(levels):
        raise MeasureError("the runs do not hold the same seeds in their reads and their bias levels")
    return reads, levels, presets.pop()


# bench

def bias_levels(corner, ports, times):
    """Bias levels from the dc point, found by ngspice's own sequence or else by source stepping alone."""
    def read(data):
        levels = {node: column(data, f"v({node})")[0] for node in BIAS_NODES}
        levels["iref"] = column(data, "i(viref)")[0]
        if levels["iref"] <= 0:
            raise MeasureError(f"the replica bias gives the pump {levels['iref']:.3g} A")
        return levels
    return stepped_levels(corner, "bias", lambda name, stepping: bias_deck(name, corner, ports, stepping), read, times)


def stepped_levels(corner, prefix, build, read, times):
    """What read takes from a dc deck built for a stepping, by ngspice's own sequence first and by source
    stepping alone where that run or its read fails."""
    for stepping in ("gmin", "source"):
        name = f"{prefix}_{stepping}"
        try:
            return read(run(corner, name, build(name, stepping), 2e-12, times))
        except MeasureError:
            if stepping == "source":
                raise


def run(corner, name, text, stop, times):
    """Runs a deck, again with a smaller maximum step after a time step too small, and reads its table."""
    began = time.monotonic()
    try:
        for attempt, step in enumerate(MAX_STEPS):
            deck = name if attempt == 0 else f"{name}_{attempt}"
            try:
                data = measure.run_table(corner.folder, deck, text.replace(f" 0 {MAX_STEPS[0]} uic", f" 0 {step} uic")
                                         .replace(f"wrdata {name}.dat", f"wrdata {deck}.dat"), stop)
                break
            except MeasureError as error:
                if "Timestep too small" not in str(error) or step == MAX_STEPS[-1]:
                    raise
    finally:
        times[name] = time.monotonic() - began
    fits.check_temperature(corner.folder / f"{deck}.log", corner.temp)
    return data


def line_bench(corner, seed_band=None):
    """The nominal parts and the seeds at the binding points, or with a band given the nominal sweep and the
    seeds on that band at the three VC levels, whose reads are kept for make line-seeds."""
    began = time.monotonic()
    if not Path(corner.netlist).is_file():
        raise MeasureError(f"{corner.netlist} does not exist")
    text = Path(corner.netlist).read_text()
    ports = fits.subckt_ports(text)
    times = {}
    figures = {}

    levels = bias_levels(corner, ports, times)
    sweep = sweep_figures(run(corner, "sweep", sweep_deck("sweep", corner, ports, levels), sweep_stop(), times), corner.vdd)
    leaf = sweep["leaf"]
    mid = MID_LEVEL
    positive, negative = correction_spans(leaf["a"], leaf["b"], PRESET_BAND, mid)
    figures["preset_skew_ps"] = (leaf["b"][PRESET_BAND][mid] - leaf["a"][PRESET_BAND][mid]) * 1e12
    figures["range_positive_ps"], figures["range_negative_ps"] = positive * 1e12, negative * 1e12
    figures["range_ps"] = min(positive, negative) * 1e12
    figures["overlap_pct"] = min(band_overlap(leaf[side]) for side in "ab")
    ranges = {side: fine_ranges(leaf[side]) for side in "ab"}
    figures["fine_range_min_ps"] = min(min(values.values()) for values in ranges.values()) * 1e12
    for side in "ab":
        for band in BANDS:
            figures[f"fine_range_{side}{band}_ps"] = ranges[side][band] * 1e12
    steps = [step for side in "ab" for step in band_steps(leaf[side], mid)]
    figures["band_step_min_ps"], figures["band_step_max_ps"] = min(steps) * 1e12, max(steps) * 1e12
    figures["vmid_v"], figures["vc_low_v"], figures["vc_high_v"] = levels["vmid"], levels["vc_lo"], levels["vc_hi"]
    for side in "ab":
        figures[f"line_{side}{PRESET_BAND}_delay_ps"] = sweep["line_fall"][side][PRESET_BAND][mid] * 1e12

    if seed_band is None:
        figures.update(other_figures(corner, ports, levels, sweep, times))
    preset = leaf["b"][PRESET_BAND][mid] - leaf["a"][PRESET_BAND][mid]
    points = list(CI_POINTS.values()) if seed_band is None else [(seed_band, level) for level in LEVEL_NAMES]
    seeds_began = time.monotonic()
    reads, seed_bias = seed_run(corner, ports, text, sweep, times, points)
    seeded, losing = seed_figures(reads, preset)
    figures.update(seeded)
    save_reads(corner.folder / "seed_reads.json", reads, seed_bias, preset)
    if seed_band is not None:
        figures.update(null_figures(reads, seed_bias))
    figures["run_time_seeds_s"] = time.monotonic() - seeds_began

    for name, seconds in times.items():
        figures[f"run_time_{name}_s"] = seconds
    figures["run_time_s"] = time.monotonic() - began
    print("line bench: schematic at the corner's temperature; the correction range is read from the preset point,"
          " both lines on band 4 with VCA and VCB at vmid")
    print(f"seed run: seeds {SEEDS[0]} to {SEEDS[-1]}, each with its own bias, retime flop and lines, both lines at "
          + ", ".join(f"band {point[0]} with VC at {point[1]}" for point in points))
    print("seeds that lost or added an edge: " + (" ".join(str(seed) for seed in losing) or "none"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def other_figures(corner, ports, levels, sweep, times):
    """Band changes, run toggles and releases after a wake, on the nominal die."""
    figures = {}
    switched = switch_figures(run(corner, "switch", switch_deck("switch", corner, ports, levels), switch_stop(), times),
                              corner.vdd, sweep)
    figures["band_changes"] = switched["changes"]
    figures["switch_phases"] = switched["switch_phases"]
    figures["switch_runts"], figures["switch_missing_edges"] = switched["runts"], switched["missing"]

    toggled = toggle_figures(run(corner, "toggle", toggle_deck("toggle", corner, ports, levels), toggle_stop(), times),
                             corner.vdd, sweep)
    figures["run_toggles"] = TOGGLES
    for name in ("run_toggle_phases", "retime_clock_to_q_min_ps", "retime_clock_to_q_max_ps", "retime_margin_ps"):
        figures[name] = toggled[name]
    figures["toggle_runts"], figures["toggle_missing_edges"] = toggled["runts"], toggled["missing"]
    figures["toggle_leaf_missing_edges"] = toggled["leaf_missing"]

    band_a, band_b, _ = wake_bands(sweep)
    figures["wake_band_a"], figures["wake_band_b"] = band_a, band_b
    released = release_figures(run(corner, "release", release_deck("release", corner, ports, levels, band_a, band_b),
                                   release_stop(), times), corner.vdd, sweep, (band_a, band_b))
    figures["releases"] = RELEASES
    for name in ("release_phases", "wake_start_skew_ps", "wake_skew_ps", "wake_compares_min"):
        figures[name] = released[name]
    figures["release_runts"], figures["release_missing_edges"] = released["runts"], released["missing"]
    figures["wake_mispairs"] = released["mispairs"]

    figures["runts"] = switched["runts"] + toggled["runts"] + released["runts"]
    figures["missing_edges"] = switched["missing"] + toggled["missing"] + released["missing"]
    return figures


def merge(paths):
    """Figures of the seed runs of make line-seeds, judged together."""
    reads, levels, preset = load_reads(paths)
    figures, losing = seed_figures(reads, preset)
    figures.update(null_figures(reads, levels))
    print("seeds that lost or added an edge: " + (" ".join(str(seed) for seed in losing) or "none"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments):
    """line.py [ci] runs the bench, line.py band<N> the nominal sweep and the seeds on band N at every VC level,
    and line.py merge FILE... judges the kept reads of such runs together."""
    if arguments[:1] == ["merge"]:
        merge(arguments[1:])
        return
    arguments = arguments or ["ci"]
    if len(arguments) != 1 or not re.fullmatch(r"ci|band[0-7]", arguments[0]):
        print("usage: line.py [ci|band<0-7>] | line.py merge FILE...", file=sys.stderr)
        sys.exit(2)
    line_bench(Corner.from_environment(), None if arguments[0] == "ci" else int(arguments[0][4:]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, OSError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
