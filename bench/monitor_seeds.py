#!/usr/bin/env python3
"""Trip offsets of the VC monitor's four comparisons over fixed mismatch seeds."""

import math
import os
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from fits import instance, subckt_ports  # noqa: E402
from measure import MeasureError, column  # noqa: E402
from mismatch import copies  # noqa: E402

CELL = "vc_monitor"

# references at the replica bias's ratios of vdd, as in bench monitor
REFERENCES = {"upper": 0.731, "lower": 0.421}

# Each copy runs twice in a deck, with VCA and VCB both near vc_hi_ref (upper) or both near vc_lo_ref
# (lower), so each run decides two of the four comparisons. Each is read on its own comparator's outputs,
# of which <prefix>_op falls when the comparison holds and <prefix>_on when it does not.
# name: (input, pair, comparator, +1 if the comparison holds above the reference)
COMPARISONS = {
    "vca_above": ("vca", "upper", "above_a", 1),
    "vcb_above": ("vcb", "upper", "above_b", 1),
    "vca_below": ("vca", "lower", "below_a", -1),
    "vcb_below": ("vcb", "lower", "below_b", -1),
}
OUTPUTS = ("vc_high", "vc_low")

# Search about each reference: first over the first span, widened twofold up to the whole span for a trip
# beyond it, until the bracket is no wider than the resolution. Each round is a deck of the copies that are
# still searched, and the first rounds, which take every copy, set the run time.
FIRST_SPAN = 0.016
SPAN = 0.120
RESOLUTION = 1e-3

# One decision a deck: the inputs are dc from the start, the clock rises once, and the comparators are
# read while they regenerate. The sign of op - on is set well before the outputs reach the rails.
CLOCK_RISE = 10e-12
EDGE = 20e-12
READ_AFTER = 100e-12
CLOCK_OHMS = 200
STOP = CLOCK_RISE + EDGE + READ_AFTER
STEP = 5e-12

# Copies run a few to a deck. Where the dc point of one copy cannot be reached from its start, ngspice
# falls back on gmin stepping for the whole deck, which took a deck of 30 copies about 50 s at tt
# against about 8 s for six decks of five.
GROUP = 5

# delvtrand must reach the devices: the trip points of the seeds must spread by more than this
LEAST_SPREAD = 1e-3


def node(pair, port, copy):
    return f"{port}_{pair}_{copy}"


def comparator_node(pair, prefix, side, copy):
    return f"v(x{pair}_{copy}.{prefix}_{side})"


def deck(name, header, netlist, copies_text, ports, vdd, levels, start=None, stop=STOP, step=STEP):
    """One decision of each copy's runs at their own input levels; levels maps (copy, comparison) to the
    offset from its reference and holds both comparisons of every run. start maps each run, (copy,
    pair), to the node levels from which its dc point is searched."""
    runs = sorted({(copy, COMPARISONS[comparison][1]) for copy, comparison in levels})
    lines = [f"abaskew monitor seeds: {name}", f'.include "{header}"', f'.include "{netlist}"', *copies_text,
             f"vsup vdd 0 {vdd:.6g}",
             f"vclk clk_src 0 pwl(0 0 {CLOCK_RISE:.6g} 0 {CLOCK_RISE + EDGE:.6g} {vdd:.6g})",
             f"rclk clk_src clk {{{CLOCK_OHMS}*res_scale}}"]
    lines += [f"vref_{pair} ref_{pair} 0 {ratio * vdd:.9g}" for pair, ratio in REFERENCES.items()]
    saved = []
    for copy, pair in runs:
        cell = CELL if copy == "nominal" else f"{CELL}_{copy}"
        nets = {"vc_hi_ref": "ref_upper", "vc_lo_ref": "ref_lower", "clk": "clk", "vdd": "vdd", "vss": "0"}
        nets.update({output: node(pair, output, copy) for output in OUTPUTS})
        for comparison, (port, where, prefix, _) in COMPARISONS.items():
            if where != pair:
                continue
            if (copy, comparison) not in levels:
                raise MeasureError(f"{copy} runs {pair} without a level for {comparison}")
            nets[port] = node(pair, port, copy)
            lines.append(f"v{nets[port]} {nets[port]} 0 {REFERENCES[pair] * vdd + levels[copy, comparison]:.9g}")
            saved += [comparator_node(pair, prefix, side, copy) for side in ("op", "on")]
        lines.append(instance(f"x{pair}_{copy}", cell, {cell: ports[CELL]}, nets))
        if start:
            lines += nodesets(start[copy, pair], pair, copy)
    # The latches of 60 monitors defeat gmin and source stepping from the nominal levels. 10 Gohm on
    # every node finds the dc point at once, and draws 70 pA, against 0.1 uA or more in every follower.
    lines += [".option method=gear klu rshunt=1e10", f".tran 1p {stop:.6g} 0 {step:.6g}", ".save " + " ".join(saved),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_levels(log_text, runs):
    """{(copy, pair): {node inside the run or output: volts}} of the given runs, from the initial solution in
    a run's log."""
    solution = measure.initial_solution(log_text)
    levels = {}
    for copy, pair in runs:
        inner = f"x{pair}_{copy}."
        found = {name[len(inner):]: volts for name, volts in solution.items() if name.startswith(inner)}
        if not found:
            raise MeasureError(f"the initial solution holds no node of {copy} ({pair})")
        found.update({output: solution[node(pair, output, copy)] for output in OUTPUTS if node(pair, output, copy) in solution})
        levels[copy, pair] = found
    return levels


def nodesets(levels, pair, copy):
    """.nodeset lines that start one run's nodes at the given levels."""
    found = [f"v({node(pair, name, copy) if name in OUTPUTS else f'x{pair}_{copy}.{name}'})={volts:.6g}"
             for name, volts in sorted(levels.items())]
    return [".nodeset " + " ".join(found[index:index + 8]) for index in range(0, len(found), 8)]


def decisions(data, levels, vdd):
    """{(copy, comparison): holds or not} from the comparators at the end of the deck."""
    found = {}
    for copy, comparison in levels:
        _, pair, prefix, _ = COMPARISONS[comparison]
        ends = []
        for side in ("op", "on"):
            name = comparator_node(pair, prefix, side, copy)
            values = column(data, name)
            if not values or not math.isfinite(values[-1]) or not -0.2 * vdd < values[-1] < 1.2 * vdd:
                raise MeasureError(f"{name} ends at {values[-1] if values else None!r} V, outside the supply")
            ends.append(values[-1])
        found[copy, comparison] = ends[0] < ends[1]
    return found


class Bracket:
    """Search for one trip point, in the direction in which the comparison comes to hold: clear at lower,
    holding at upper. An edge that has not been run yet is only assumed."""

    def __init__(self):
        self.lower, self.upper = -FIRST_SPAN, FIRST_SPAN
        self.lower_known = self.upper_known = False
        self.trip = None

    def probe(self):
        if self.upper - self.lower > RESOLUTION:
            return (self.lower + self.upper) / 2
        if not self.lower_known:
            return self.lower
        if not self.upper_known:
            return self.upper
        return None

    def take(self, level, holds):
        if self.lower < level < self.upper:
            if holds:
                self.upper, self.upper_known = level, True
            else:
                self.lower, self.lower_known = level, True
        elif level == self.lower and not holds:
            self.lower_known = True
        elif level == self.upper and holds:
            self.upper_known = True
        elif level == self.lower:
            # holds at its lower edge, so the trip lies below it
            if self.lower <= -SPAN:
                self.trip = -SPAN
                return
            self.upper, self.upper_known = self.lower, True
            self.lower, self.lower_known = max(-SPAN, 2 * self.lower), False
        else:
            if self.upper >= SPAN:
                self.trip = SPAN
                return
            self.lower, self.lower_known = self.upper, True
            self.upper, self.upper_known = min(SPAN, 2 * self.upper), False
        if self.lower_known and self.upper_known and self.upper - self.lower <= RESOLUTION:
            self.trip = (self.lower + self.upper) / 2


def search(evaluate, keys):
    """Trip offset of each key, bisected from a narrow bracket that widens where a trip lies beyond it, up to
    the span. evaluate({key: offset}) gives {key: holds or not} and must be given both comparisons of a
    run. A key whose decision does not change over the span gets the edge at which it would change, so it
    fails."""
    signs = {key: COMPARISONS[key[1]][3] for key in keys}
    brackets = {key: Bracket() for key in keys}
    while any(bracket.trip is None for bracket in brackets.values()):
        probes = {key: bracket.probe() for key, bracket in brackets.items() if bracket.trip is None}
        runs = {(copy, COMPARISONS[comparison][1]) for copy, comparison in probes}
        levels = {}
        for key, bracket in brackets.items():
            copy, comparison = key
            if (copy, COMPARISONS[comparison][1]) in runs:
                level = probes[key] if key in probes else bracket.trip
                levels[key] = signs[key] * level
        found = evaluate(levels)
        for key, level in probes.items():
            brackets[key].take(level, found[key])
    return {key: signs[key] * bracket.trip for key, bracket in brackets.items()}


def three_sigma(values):
    """|mean| + 3 sigma of the values."""
    if len(values) < 2:
        raise MeasureError("a spread needs two values or more")
    return abs(statistics.fmean(values)) + 3 * statistics.stdev(values)


def figures(trips, seeds):
    """The printed figures from {(copy, comparison): trip offset in volts}."""
    offsets = {comparison: {seed: trips[f"s{seed}", comparison] for seed in seeds} for comparison in COMPARISONS}
    for comparison, found in offsets.items():
        if max(found.values()) - min(found.values()) < LEAST_SPREAD:
            raise MeasureError(f"the trip points of {comparison} spread by less than {LEAST_SPREAD * 1e3:g} mV over "
                               "the seeds, so delvtrand does not reach the devices")
    worst = max(((abs(offset), seed, comparison) for comparison, found in offsets.items() for seed, offset in found.items()),
                key=lambda item: item[0])
    spreads = {comparison: three_sigma(list(found.values())) for comparison, found in offsets.items()}
    result = {"monitor_offset_mv": worst[0] * 1e3, "monitor_offset_seed": worst[1],
              "monitor_offset_3sigma_mv": max(spreads.values()) * 1e3, "monitor_seeds": len(seeds)}
    for comparison, found in offsets.items():
        values = list(found.values())
        print(f"# {comparison}: mean {statistics.fmean(values) * 1e3:+.2f} mV, sigma {statistics.stdev(values) * 1e3:.2f} mV, "
              f"|mean| + 3 sigma {spreads[comparison] * 1e3:.2f} mV, {min(values) * 1e3:+.1f} to {max(values) * 1e3:+.1f} mV")
    print(f"# worst trip offset {worst[0] * 1e3:.2f} mV, {worst[2]} of seed {worst[1]}")
    return result


def trip_offsets(folder, header, netlist, netlist_text, vdd, seeds, run):
    """Trip offsets of the four comparisons of mismatched monitors against nominal references."""
    folder = Path(folder)
    seeds = tuple(seeds)
    if not seeds:
        raise MeasureError("no seeds")
    ports = subckt_ports(netlist_text)
    if CELL not in ports:
        raise MeasureError(f"no subcircuit {CELL} in the netlist")
    copies_text = copies(netlist_text, CELL, seeds)
    keys = [(f"s{seed}", comparison) for seed in seeds for comparison in COMPARISONS]
    rounds = []

    # The nominal monitor's dc point, from which every copy's is searched in the first round. Each later
    # round starts a copy from its own dc point in the round before, which is near enough to reach
    # without gmin stepping.
    zero = {("nominal", comparison): 0.0 for comparison in COMPARISONS}
    run(folder, "monitor_start", deck("monitor_start", header, netlist, [], ports, vdd, zero, stop=STEP), STEP)
    nominal = run_levels((folder / "monitor_start.log").read_text(errors="replace"), [("nominal", pair) for pair in REFERENCES])
    start = {(f"s{seed}", pair): nominal["nominal", pair] for seed in seeds for pair in REFERENCES}

    steps = [STEP]

    def evaluate(levels):
        copies = sorted({copy for copy, _ in levels})
        found = {}
        for first in range(0, len(copies), GROUP):
            group = set(copies[first:first + GROUP])
            part = {key: level for key, level in levels.items() if key[0] in group}
            name = f"monitor_seeds_{len(rounds)}_{first // GROUP}"
            try:
                data = run(folder, name, deck(name, header, netlist, copies_text, ports, vdd, part, start, step=steps[-1]), STOP)
            except MeasureError as error:
                # The kit's models now and then stall on the clock edge, at ff on most decks. Half the
                # largest step gets past it, and is kept for the decks that follow.
                if "Timestep too small" not in str(error) or len(steps) > 1:
                    raise
                steps.append(STEP / 2)
                print(f"# {name}: the time step stalled on the clock edge; run again with a largest step of {steps[-1]:.3g} s")
                data = run(folder, name, deck(name, header, netlist, copies_text, ports, vdd, part, start, step=steps[-1]), STOP)
            found.update(decisions(data, part, vdd))
            runs = {(copy, COMPARISONS[comparison][1]) for copy, comparison in part}
            start.update(run_levels((folder / f"{name}.log").read_text(errors="replace"), runs))
        rounds.append(len(copies))
        return found

    trips = search(evaluate, keys)
    print(f"# {len(rounds)} rounds, of {' '.join(map(str, rounds))} copies")
    return figures(trips, seeds)


def main():
    began = time.monotonic()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = Path(netlist).read_text()
    found = trip_offsets(folder, header, netlist, netlist_text, vdd, tuple(range(1001, 1031)), measure.run_table)
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"run_time_monitor_seeds_s = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"monitor seeds: {error}", file=sys.stderr)
        sys.exit(1)
