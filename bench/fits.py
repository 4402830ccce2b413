#!/usr/bin/env python3
"""Fits the real-number model's coefficients to transistor decks of each block at one corner, and writes its parameter file."""

import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError, column  # noqa: E402

PERIOD = 250e-12
EDGE = 20e-12
# largest time steps of the fit decks; against 1 ps, 2 ps moved the lines' delays by 0.3 ps at most at tt
# and halved their time, but it stalls the sensor decks on their tree inputs at 0 C
STEP = 2e-12
SENSOR_STEP = 1e-12
RAMP = 20e-12
SOURCE_OHMS = 200
SUPPLY_STEP = 0.035
MODEL_TEMPERATURES = (0.0, 50.0, 100.0)

# lines, one a band and one on the raised supply
# VC starts at its slowest level and steps up after a few falling edges, and the last edge of each level
# is read. A line's delay carries over from the edges before it, for several edges where it is long.
OFFSETS = (-0.1, -0.05, 0.0, 0.05, 0.1)
LEVEL_EDGES = (3, 2, 2, 2, 2)
BANDS = tuple(range(8))
# The clock starts low to leave each line's run latch transparent for the first edge. It gives one pulse
# for each edge of the staircase and stops low. The first pulse after a quiet clock is narrowed in the starved stages,
# and the slowest bands at ss and 0 C lose it, so a line may lose its first pulses up to the first edge read;
# its edges are then paired from the last one back.
LINE_FIRST_RISE = 20e-12
LINE_FIRST_FALL = LINE_FIRST_RISE + PERIOD / 2 + EDGE / 2
# VC steps after the edge read last has left the starved stages. Every level after the first is read on its
# second edge: at ss and 0 C the buffer and the starved stages hold an edge for up to 200 ps after its source
# falls, which leaves no room for a step before the rising edge behind it and a read of the next edge. The
# step falls just before the next falling source edge, and that edge is not read.
LINE_STEP_AFTER = 235e-12
LINE_STEP = 10e-12
LINE_EDGES = sum(LEVEL_EDGES)
# the last edge must reach the leaf of the slowest band at ss and 0 C
LINE_STOP = LINE_FIRST_FALL + (LINE_EDGES - 1) * PERIOD + 500e-12
# each copy: name, band, tree B, raised supply and the buffer output that drives it
LINE_BUFFERS = 4
LINE_COPIES = [(f"band{band}", band, band == 4, False, f"buf{band // 2}_{'ab'[band % 2]}") for band in BANDS] + \
    [("supply", 4, False, True, "buf3_div")]


# pump
# The held currents come from dc points with VCA and VCB at vmid. One transient with UP held at the default
# trim gives the slope there, and with it the capacitance on VCA that turns each held current into a slope.
# The calibration's share of the gain comes from pulse pairs with a net UP width, with cal set and without,
# since a held UP also loads the outputs with its switch nodes.
TRIMS = (0, 4, 8, 15)
DEFAULT_TRIM = 4
BALANCE_STEPS = 8
HELD = [(f"trim{trim}", trim, "up", 0) for trim in TRIMS] + \
    [("down", DEFAULT_TRIM, "dn", 0), ("down_plus", DEFAULT_TRIM, "dn", BALANCE_STEPS), ("down_minus", DEFAULT_TRIM, "dn", -BALANCE_STEPS)]
PUMP_ON = 30e-12
PUMP_SETTLE = 50e-12
PUMP_START = 0.07
PUMP_WINDOW = 0.02
# long enough for the ramp to cross the window at a quarter of the design current at ss and 0 C
PUMP_STOP = PUMP_ON + 1500e-12
# pulse pairs that end together, the wider one by SHARE_NET; VC is read at the same phase of two cycles, so
# the charge still moving into the added capacitance after a pulse cancels
SHARE_WIDTH = 25e-12
SHARE_NET = 10e-12
SHARE_EDGE = 10e-12
SHARE_FIRST_END = PUMP_ON + 200e-12
SHARE_UPDATES = 4
SHARE_READ_AFTER = 150e-12
SHARE_STOP = SHARE_FIRST_END + SHARE_UPDATES * PERIOD + SHARE_READ_AFTER + 10e-12
HOLD_SIEMENS = 0.01


# sensor
# Outside changes only for a skew clear of the window's edges, so each edge is approached from the middle of
# the window. The skew sweeps up and then down again, clearing outside in the middle each time and setting it
# past the far edge, and then each edge is crossed once more in finer steps.
SENSOR_FIRST_FALL = 100e-12
SENSOR_CLEAR_END = 60e-12
SENSOR_SETTLE_CYCLES = 2
SENSOR_SWEEP_PS = tuple(2.5 * step for step in range(-5, 6))
SENSOR_REFINE = (1 / 3, 2 / 3)
SENSOR_OFFSET_SPAN_PS = 3.0
SENSOR_LEAD_MARGIN_PS = 2.0


@dataclass
class Fits:
    corner: str
    vdd: float
    temperatures: list
    records: list = field(default_factory=list)
    residuals: list = field(default_factory=list)
    figures: list = field(default_factory=list)
    run_times: dict = field(default_factory=dict)
    cpu_times: dict = field(default_factory=dict)


def gray(band):
    return band ^ (band >> 1)


def subckt_ports(netlist_text):
    """{subcircuit: [ports]} from the .subckt cards of a netlist."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def instance(name, cell, ports, nets, extra=""):
    """An instance card with its nets in the subcircuit's own port order."""
    if cell not in ports:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    wanted = ports[cell]
    missing = [port for port in wanted if port not in nets]
    unknown = [port for port in nets if port not in wanted]
    if missing or unknown:
        raise MeasureError(f"{cell} has ports {' '.join(wanted)}; missing {missing}, unknown {unknown}")
    return " ".join([name] + [nets[port] for port in wanted] + [cell] + ([extra] if extra else []))


def band_nets(band):
    code = gray(band)
    return {f"band{bit}": "vdd" if code >> bit & 1 else "0" for bit in range(3)}


def trim_nets(trim):
    return {f"trim{bit}": "vdd" if trim >> bit & 1 else "0" for bit in range(4)}


def balance_nets(code):
    """The pump's balance pins for a signed code from -32 to +31, two's complement with bal5 the sign."""
    if not -32 <= code <= 31:
        raise MeasureError(f"balance code {code} is outside -32 to +31")
    return {f"bal{bit}": "vdd" if (code & 63) >> bit & 1 else "0" for bit in range(6)}


def pulses_pwl(first_rise, count, vdd):
    """A clock, low at the start, that gives count pulses of half a period from first_rise on and stays low."""
    points = [(0.0, 0.0)]
    for pulse in range(count):
        rise = first_rise + pulse * PERIOD
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points) + ")"


def falling_pwl(falls, vdd):
    """A clock, high at the start, that falls at each time and rises a half period later, with 20 ps edges."""
    points = [(0.0, vdd)]
    for start in falls:
        rise = start + PERIOD / 2 - EDGE
        points += [(start, vdd), (start + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    return "pwl(" + " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points) + ")"


def deck_head(title, header, netlist, temperature):
    return [title, f'.include "{header}"', f".temp {temperature:g}", f'.include "{netlist}"']


def deck_tail(name, stop, saved, uic=True, stepping="gmin", step=STEP):
    # decks that start from their dc point get 5000 Newton iterations for it and for each source step;
    # the pump at ss and 0 C needs more than the default hundred, and a thousand left the idle pump of
    # the calibration-slice fault's copy without a dc point
    return [".option method=trap" + (" gminsteps=0" if stepping == "source" else "") + ("" if uic else " itl1=5000 itl6=5000"),
            f".tran {step:.6g} {stop:.6g} 0 {step:.6g}" + (" uic" if uic else ""), ".save " + " ".join(saved),
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]


def supplies(vdd, names=("vdd",), step=0.0):
    return [f"v{name} {name} 0 pwl(0 0 {RAMP:.6g} {vdd + step:.6g})" for name in names]


def raw_inverter(name, node, supply, fins):
    return [f"N{name}n {name}_y {node} 0 0 nmos_rvt nfin={fins} l=20n",
            f"N{name}p {name}_y {node} {supply} {supply} pmos_rvt nfin={fins} l=20n"]


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def finer(text):
    """The deck at the 1 ps largest step of the sensor decks, or None where it already runs there."""
    coarse = f".tran {STEP:.6g} "
    if coarse not in text:
        return None
    return re.sub(rf"^\.tran {re.escape(f'{STEP:.6g}')} (\S+) 0 {re.escape(f'{STEP:.6g}')}",
                  rf".tran {SENSOR_STEP:.6g} \1 0 {SENSOR_STEP:.6g}", text, count=1, flags=re.M)


def run_deck(folder, name, text, stop, temperature, fits):
    began, used = time.monotonic(), child_seconds()
    try:
        try:
            data = measure.run_table(folder, name, text, stop)
        except MeasureError as error:
            # the kit's models now and then stall a 2 ps step on a source-driven input (the line deck at ff
            # and 50 C in one whole run), so such a deck runs once more at 1 ps
            slower = finer(text)
            if "Timestep too small" not in str(error) or slower is None:
                raise
            print(f"# {name}: the time step stalled at {STEP * 1e12:g} ps (see {name}.log); run again at "
                  f"{SENSOR_STEP * 1e12:g} ps")
            data = measure.run_table(folder, name, slower, stop)
    finally:
        fits.run_times[name] = time.monotonic() - began
        fits.cpu_times[name] = child_seconds() - used
    check_temperature(folder / f"{name}.log", temperature)
    return data


def check_temperature(log, temperature):
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", Path(log).read_text(errors="replace"))
    if not found or any(abs(float(value) - temperature) > 1e-6 for value in found):
        raise MeasureError(f"{log} does not run at {temperature:g} C: {found}")


# measurements

def linear_fit(xs, ys):
    """(slope, intercept, rms residual) of ys against xs by least squares."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a line fit needs two points or more")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise MeasureError("the points do not fix a line")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    rms = math.sqrt(sum((y - intercept - slope * x) ** 2 for x, y in zip(xs, ys)) / len(xs))
    return slope, intercept, rms


def quadratic_with_residuals(xs, ys):
    """Coefficients (c0, c1, c2) of c0 + c1 x + c2 x^2 and the residual at each point."""
    curve = measure.quadratic_fit(xs, ys)
    return curve, [y - (curve[0] + curve[1] * x + curve[2] * x * x) for x, y in zip(xs, ys)]


def chain_delays(inputs, outputs, count=None):
    """Delays of a chain from its first input edge on, n-th input edge to n-th output edge."""
    if not inputs:
        raise MeasureError("no input edge")
    return measure.index_delays(inputs, [moment for moment in outputs if moment > inputs[0]], count)


def paired_from_end(inputs, outputs, most_lost, what):
    """Delays from each input edge to its output edge for a chain that may lose its first pulses, up to
    most_lost of them, and no other: the last output belongs to the last input. None for a lost pulse."""
    lost = len(inputs) - len(outputs)
    if lost < 0 or lost > most_lost:
        raise MeasureError(f"{what} gave {len(outputs)} falling edges for {len(inputs)} input edges")
    return [None] * lost + measure.index_delays(inputs[lost:], outputs, len(outputs))


def ramp_slope(moments, values, centre, half_width, start):
    """Slope of a ramp over its samples after start that lie within centre +- half_width, in V/s."""
    chosen = [(moment, value) for moment, value in zip(moments, values)
              if moment >= start and abs(value - centre) <= half_width]
    if len(chosen) < 10:
        raise MeasureError(f"{len(chosen)} samples of the ramp near {centre:.4g} V")
    low, high = min(value for _, value in chosen), max(value for _, value in chosen)
    if low > centre - 0.9 * half_width or high < centre + 0.9 * half_width:
        raise MeasureError(f"the ramp spans {low:.4g} to {high:.4g} V of the window {centre:.4g} +- {half_width:.4g} V")
    slope, _, _ = linear_fit([moment for moment, _ in chosen], [value for _, value in chosen])
    return slope


def pulses(moments, values, level):
    """(rise time, width) of every whole high pulse."""
    rises = measure.crossings(moments, values, level, "rise")
    falls = measure.crossings(moments, values, level, "fall")
    found = []
    for rise in rises:
        fall = next((moment for moment in falls if moment > rise), None)
        if fall is not None:
            found.append((rise, fall - rise))
    return found


def pulse_after(found, start, span):
    """Width of the first pulse that rises within span after start."""
    for rise, width in found:
        if start <= rise <= start + span:
            return width
    raise MeasureError(f"no pulse rises within {span * 1e12:.0f} ps after {start * 1e12:.1f} ps")


def sensor_offset(skews, up_widths, down_widths, span):
    """Skew at which the UP and DN widths are equal, and that width, from lines through the pairs within
    span of the pair where they are closest."""
    nearest = min(zip(skews, up_widths, down_widths), key=lambda point: abs(point[1] - point[2]))[0]
    chosen = [(skew, up, down) for skew, up, down in zip(skews, up_widths, down_widths) if abs(skew - nearest) <= span]
    if not any(up > down for _, up, down in chosen) or not any(up < down for _, up, down in chosen):
        raise MeasureError(f"UP less DN keeps one sign within {span:g} ps of {nearest:.3g} ps")
    xs = [skew for skew, _, _ in chosen]
    up_slope, up_base, _ = linear_fit(xs, [up for _, up, _ in chosen])
    down_slope, down_base, _ = linear_fit(xs, [down for _, _, down in chosen])
    if up_slope <= down_slope:
        raise MeasureError(f"UP does not widen against DN as leaf A leads ({up_slope:.3g}, {down_slope:.3g})")
    offset = (down_base - up_base) / (up_slope - down_slope)
    return offset, up_base + up_slope * offset


def set_threshold(sizes, outside):
    """Size at which outside sets in a sweep outward from inside: midway between the largest inside and
    the smallest outside size."""
    inside = [size for size, flag in zip(sizes, outside) if not flag]
    beyond = [size for size, flag in zip(sizes, outside) if flag]
    if not inside or not beyond:
        raise MeasureError(f"the sweep does not cross the window edge ({len(inside)} inside, {len(beyond)} outside)")
    if max(inside) >= min(beyond):
        raise MeasureError(f"outside is set at {min(beyond):.3g} ps but clear further out at {max(inside):.3g} ps")
    return (max(inside) + min(beyond)) / 2


def crossing_run(skews, outside):
    """For a sweep that starts outside, passes through the window and leaves it: the first skew inside, and
    the last inside and first outside skews where it leaves."""
    flags = list(outside)
    if not flags or not flags[0]:
        raise MeasureError("the sweep does not start outside the window")
    span = f"from {skews[0]:.3g} to {skews[-1]:.3g} ps"
    first = flags.index(False) if False in flags else None
    if first is None:
        raise MeasureError(f"outside never clears in the sweep {span}")
    leave = flags.index(True, first) if True in flags[first:] else None
    if leave is None:
        raise MeasureError(f"outside clears and never sets again in the sweep {span}")
    if False in flags[leave:]:
        raise MeasureError(f"outside clears again after leaving the window in the sweep {span}")
    return skews[first], (skews[leave - 1], skews[leave])


def divider_delay(input_rises, output_rises, period):
    """From the last output rise back to the input rise before it."""
    if not output_rises:
        raise MeasureError("the divider gave no output edge")
    last = output_rises[-1]
    before = [moment for moment in input_rises if moment < last]
    if not before or last - before[-1] >= period:
        raise MeasureError("no input edge within a period before the divider's last output edge")
    return last - before[-1]


# bias and pump at dc

def dc_deck(name, header, netlist, ports, vdd, temperature, copies, stepping):
    """Bias and pump at their dc point with VCA and VCB held at vmid: idle with pump_en low and the macro's
    loads on VCA and VCB, or held with UP or DN on at a trim and a balance code."""
    lines = deck_head("abaskew fits: bias and pump at dc", header, netlist, temperature)
    lines += [f"vsup vdd 0 {vdd}"]
    saved = []
    for copy, trim, drive, balance in copies:
        nodes = {node: f"{node}_{copy}" for node in ("nb_min", "nb_band", "vmid", "vc_hi", "vc_lo", "vca", "vcb")}
        lines += [instance(f"xbias_{copy}", "replica_bias", ports, {
            "enable": "vdd", "nb_min": nodes["nb_min"], "nb_band": nodes["nb_band"], "iref_pump": f"iref_bias_{copy}",
            "vmid": nodes["vmid"], "vc_hi_ref": nodes["vc_hi"], "vc_lo_ref": nodes["vc_lo"], "vdd": "vdd", "vss": "0"}),
            f"viref_{copy} iref_bias_{copy} iref_{copy} 0",
            instance(f"xpump_{copy}", "charge_pump", ports, {
                "up": "vdd" if drive == "up" else "0", "dn": "vdd" if drive == "dn" else "0", "vca": nodes["vca"], "vcb": nodes["vcb"],
                **trim_nets(trim), **balance_nets(balance), "cal": "0", "pump_en": "0" if drive is None else "vdd", "preset": "0",
                "vmid": nodes["vmid"], "iref": f"iref_{copy}", "vdd": "vdd", "vss": "0"})]
        for side in ("a", "b"):
            lines += [f"ehold_{copy}_{side} hold_{copy}_{side} 0 {nodes['vmid']} 0 1",
                      f"vhold_{copy}_{side} hold_{copy}_{side} {nodes['vc' + side]} 0"]
        if drive is None:
            lines += vc_loads(copy, ports, nodes)
            saved += [f"v({nodes[node]})" for node in ("vmid", "vc_hi", "vc_lo", "nb_min", "nb_band")] + [f"i(viref_{copy})"]
        saved += [f"i(vhold_{copy}_a)", f"i(vhold_{copy}_b)"]
    return "\n".join(lines + deck_tail(name, 2e-12, saved, uic=False, stepping=stepping)) + "\n"


def run_stepped(folder, name, build, stop, temperature, fits):
    """Runs a deck that starts from its dc point: from the levels of the same circuit with 1 Gohm from every
    node, else by ngspice's own sequence, else by source stepping alone, because none of them finds every
    point at every corner and temperature. The guided start comes first because it is the quickest: 7 s
    against 56 s of gmin stepping for the held currents at tt and 50 C, with the same currents to 1e-6."""
    try:
        # the shunts would draw about 0.4 nA from each held node, as much as the pump's leakage, so they only
        # place the nodesets of a run without them
        measure.run_ngspice(folder, f"{name}_shunt", shunted(build(f"{name}_shunt", "gmin")))
        levels = measure.initial_solution((folder / f"{name}_shunt.log").read_text(errors="replace"))
        return run_deck(folder, f"{name}_guided", with_nodesets(build(f"{name}_guided", "gmin"), levels), stop, temperature, fits)
    except MeasureError:
        pass
    for stepping in ("gmin", "source"):
        try:
            return run_deck(folder, f"{name}_{stepping}", build(f"{name}_{stepping}", stepping), stop, temperature, fits)
        except MeasureError:
            if stepping == "source" and stop > STEP:
                raise
    # A dc point that none of them finds is read with 100 Gohm from every node, which draws 4 pA from a held
    # node at vmid, under a millionth of a held UP or DN current and added alike to the idle one. The held
    # DN copy at code -8 at tt and 0 C needed it once the balance had six bits.
    return run_deck(folder, f"{name}_fine", shunted(build(f"{name}_fine", "gmin"), FINE_SHUNT), stop, temperature, fits)


FINE_SHUNT = 1e11


def shunted(text, ohms=1e9):
    """The deck with a shunt from every node and a transient cut to its initial point, which goes straight to
    gmin stepping (noopiter). Without it ngspice first spent the 5000 plain Newton iterations of deck_tail,
    which none of these points met, before the same gmin stepping: 11 and 25 s for the idle and the held UP
    dc points at tt and 0 C, against 1.3 and 1.7 s with it, to the same levels within 1e-8 relative."""
    text, options = re.subn(r"^(\.option .*)$", rf"\1 rshunt={ohms:g} noopiter", text, count=1, flags=re.M)
    text, runs = re.subn(r"^\.tran (\S+) \S+", r".tran \1 2e-12", text, count=1, flags=re.M)
    if options != 1 or runs != 1:
        raise MeasureError("the deck has no .option or no .tran line to shunt")
    return text


def with_nodesets(text, levels, per_line=8):
    """The deck with a .nodeset of every given node, placed before its .option line."""
    if not levels:
        raise MeasureError("no levels to start the deck from")
    found = [f"v({node})={volts:.9g}" for node, volts in sorted(levels.items())]
    lines = [".nodeset " + " ".join(found[index:index + per_line]) for index in range(0, len(found), per_line)]
    match = re.search(r"^\.option ", text, flags=re.M)
    if not match:
        raise MeasureError("the deck has no .option line")
    return text[:match.start()] + "\n".join(lines) + "\n" + text[match.start():]


def dc_run(folder, tag, header, netlist, ports, vdd, temperature, fits):
    """Bias levels, pump reference current, and the current into VCA idle and with each held drive, in A."""
    point = {}
    # The UP copies run as one deck and each DN copy alone: all seven in one found no dc point at tt and
    # 100 C, and the three DN copies together none at 0 C with the reference fault's quarter current.
    groups = (("idle", [("idle", DEFAULT_TRIM, None, 0)]), ("up", [held for held in HELD if held[2] == "up"]),
              *((held[0], [held]) for held in HELD if held[2] == "dn"))
    for group, copies in groups:
        data = run_stepped(folder, f"{tag}_dc_{group}",
                           lambda name, stepping: dc_deck(name, header, netlist, ports, vdd, temperature, copies, stepping),
                           2e-12, temperature, fits)
        point |= {key.lower(): column(data, key)[0] for key in data if key.lower() != "time"}
    bias = {node: point[f"v({node}_idle)"] for node in ("vmid", "vc_hi", "vc_lo", "nb_min", "nb_band")}
    bias["iref"] = point["i(viref_idle)"]
    bias["held"] = {copy: point[f"i(vhold_{copy}_a)"] for copy in ["idle"] + [held[0] for held in HELD]}
    bias["held_b"] = point[f"i(vhold_trim{DEFAULT_TRIM}_b)"]
    return bias


def vc_loads(name, ports, nodes):
    """The macro's loads on VCA and VCB: a delay line's VC input on each, and the VC monitor on both."""
    lines = []
    for side in ("a", "b"):
        lines += [instance(f"xload_{name}_{side}", "delay_line", ports, {
            "in": "0", "out": f"load_out_{name}_{side}", "vc": nodes["vc" + side], **band_nets(4), "run": "vdd",
            "nb_min": nodes["nb_min"], "nb_band": nodes["nb_band"], "vdd": "vdd", "vss": "0"}),
            f"cload_{name}_{side} load_out_{name}_{side} 0 {{c_line_wire*cap_scale}}"]
    # the monitor's clock is held low to keep its kickback out of the slope
    lines += [instance(f"xmon_{name}", "vc_monitor", ports, {
        "vca": nodes["vca"], "vcb": nodes["vcb"], "vc_hi_ref": nodes["vc_hi"], "vc_lo_ref": nodes["vc_lo"], "clk": "0",
        "vc_high": f"vc_high_{name}", "vc_low": f"vc_low_{name}", "vdd": "vdd", "vss": "0"})]
    lines += [f"c{flag}_{name} {flag}_{name} 0 {{c_local*cap_scale}}" for flag in ("vc_high", "vc_low")]
    return lines


# lines and trees

def read_edges():
    """Index of the falling edge read at each VC level."""
    return [sum(LEVEL_EDGES[:level + 1]) - 1 for level in range(len(OFFSETS))]


def line_steps():
    """(edge after which VC steps, time of the step); the edge after each step is not read."""
    if any(count < 2 for count in LEVEL_EDGES[1:]):
        raise MeasureError("every VC level after the first needs two edges, one to settle and one to read")
    return [(edge, LINE_FIRST_FALL + edge * PERIOD + LINE_STEP_AFTER) for edge in read_edges()[:-1]]


def line_deck(name, header, netlist, ports, vdd, temperature, bias):
    lines = deck_head("abaskew fits: input buffer, one line a band, trees", header, netlist, temperature)
    lines += supplies(vdd) + supplies(vdd, ("vdd_up",), SUPPLY_STEP)
    lines += [f"vnb_min nb_min 0 {bias['nb_min']:.9g}", f"vnb_band nb_band 0 {bias['nb_band']:.9g}"]
    points = [(0.0, OFFSETS[0])]
    for (_, step), (before, after) in zip(line_steps(), zip(OFFSETS, OFFSETS[1:])):
        points += [(step, before), (step + LINE_STEP, after)]
    lines.append("vvc vc 0 pwl(" + " ".join(f"{moment:.6g} {bias['vmid'] + offset:.9g}" for moment, offset in points) + ")")
    saved = ["v(vc)"]
    for index in range(LINE_BUFFERS):
        buffer = f"buf{index}"
        lines += [f"v{buffer} {buffer}_src 0 {pulses_pwl(LINE_FIRST_RISE, LINE_EDGES, vdd)}",
                  f"r{buffer} {buffer}_src {buffer}_in {{{SOURCE_OHMS}*res_scale}}",
                  # the input's local net; without it the kit's models stalled a 2 ps step there at ff and 50 C
                  f"c{buffer}_in {buffer}_in 0 {{c_local*cap_scale}}",
                  instance(f"x{buffer}", "input_buffer", ports, {
                      "in": f"{buffer}_in", "out_a": f"{buffer}_a", "out_b": f"{buffer}_b", "out_div": f"{buffer}_div",
                      "vdd": "vdd", "vss": "0"})]
        lines += [f"c{buffer}_{out} {buffer}_{out} 0 {{c_local*cap_scale}}" for out in ("a", "b", "div")]
        saved += [f"v({buffer}_in)", f"v({buffer}_a)", f"v({buffer}_b)", f"v({buffer}_div)"]
    # divider, as in the macro on buffer 0's out_div
    lines += [instance("xdivider", "divider", ports, {"in": "buf0_div", "clk_logic": "clk_logic", "vdd": "vdd", "vss": "0"}),
              "cclk_logic clk_logic 0 {c_local*cap_scale}"]
    # monitor and logic clock inputs
    lines += raw_inverter("clk_load", "clk_logic", "vdd", 6)
    saved += ["v(clk_logic)"]
    for copy, band, tree_b, raised, source in LINE_COPIES:
        supply = "vdd_up" if raised else "vdd"
        lines += [instance(f"xline_{copy}", "delay_line", ports, {
            "in": source, "out": f"line_{copy}", "vc": "vc", **band_nets(band), "run": "vdd",
            "nb_min": "nb_min", "nb_band": "nb_band", "vdd": supply, "vss": "0"}),
            f"cline_{copy} line_{copy} 0 {{c_line_wire*cap_scale}}",
            instance(f"xtree_{copy}", "tile_tree", ports, {"in": f"line_{copy}", "leaf": f"leaf_{copy}", "vdd": supply, "vss": "0"},
                     "extra={c_tree_b_extra}" if tree_b else ""),
            f"cleaf_{copy} leaf_{copy} 0 {{c_leaf_wire*cap_scale}}"]
        lines += raw_inverter(f"sense_{copy}", f"leaf_{copy}", "vdd", 3)
        saved += [f"v(line_{copy})", f"v(leaf_{copy})", f"v(xline_{copy}.x3)"]
    return "\n".join(lines + deck_tail(name, LINE_STOP, saved)) + "\n"


def line_figures(data, vdd):
    """Buffer delay, line delays at each VC offset and mean tree delay of every copy, in seconds."""
    moments = column(data, "time")

    def falls(node):
        return measure.crossings(moments, column(data, f"v({node})"), vdd / 2, "fall")

    read = read_edges()
    figures = {"buffer": measure.mean(chain_delays(falls("buf0_in"), falls("buf0_a"), LINE_EDGES)[1:]), "line": {}, "tree": {},
               "lost": {}}
    figures["divider"] = divider_delay(measure.crossings(moments, column(data, "v(buf0_div)"), vdd / 2, "rise"),
                                       measure.crossings(moments, column(data, "v(clk_logic)"), vdd / 2, "rise"), PERIOD)
    late = []
    for name, _, _, _, source in LINE_COPIES:
        inputs = falls(source)
        if len(inputs) != LINE_EDGES:
            raise MeasureError(f"the clock of line {name} has {len(inputs)} falling edges where {LINE_EDGES} were given")
        outputs = [moment for moment in falls(f"line_{name}") if moment > inputs[0]]
        delays = paired_from_end(inputs, outputs, read[0], f"line {name}")
        figures["line"][name] = [delays[edge] for edge in read]
        # the tree too may lose the narrowed first pulse that the line passed
        leaves = [moment for moment in falls(f"leaf_{name}") if moment > outputs[0]]
        through = [delay for delay in paired_from_end(outputs, leaves, read[0], f"tree {name}") if delay is not None]
        figures["tree"][name] = measure.mean(through[1:])
        figures["lost"][name] = len(inputs) - len(leaves)
        # the edge has left the starved stages when the third stage falls
        exits = chain_delays(inputs, falls(f"xline_{name}.x3"), LINE_EDGES)
        if any(inputs[edge] + exits[edge] > step for edge, step in line_steps()):
            late.append(name)
    if late:
        raise MeasureError(f"VC steps while an edge is in the starved stages of {sorted(set(late))}")
    # A lost or added edge pairs a line's or a tree's edges a period away. Neighbouring bands, and the raised
    # supply against its own band, differ by far less than half a period, line and tree alike.
    for name, other in [(f"band{band}", f"band{band + 1}") for band in BANDS[:-1]] + [("band4", "supply")]:
        apart = max(abs(one - two) for one, two in zip(figures["line"][name], figures["line"][other]))
        apart = max(apart, abs(figures["tree"][name] - figures["tree"][other]))
        if apart > PERIOD / 2:
            raise MeasureError(f"lines {name} and {other} differ by {apart * 1e12:.0f} ps: an edge was lost or added")
    return figures


# pump

def pump_deck(name, header, netlist, ports, vdd, temperature, bias, stepping):
    """The pump at the default trim with its macro loads, VCA held above vmid and VCB below it until UP turns on."""
    lines = deck_head("abaskew fits: pump slope with UP held", header, netlist, temperature)
    lines += [f"vsup vdd 0 {vdd}"]
    lines += [f"vvmid vmid 0 {bias['vmid']:.9g}", f"vvc_hi vc_hi 0 {bias['vc_hi']:.9g}", f"vvc_lo vc_lo 0 {bias['vc_lo']:.9g}",
              f"vnb_min nb_min 0 {bias['nb_min']:.9g}", f"vnb_band nb_band 0 {bias['nb_band']:.9g}",
              f"vhold hold 0 pwl(0 1 {PUMP_ON - 10e-12:.6g} 1 {PUMP_ON:.6g} 0)",
              f"vup up_src 0 pwl(0 0 {PUMP_ON:.6g} 0 {PUMP_ON + EDGE:.6g} {vdd})",
              f"rup up_src up {{{SOURCE_OHMS}*res_scale}}",
              f"iref vdd iref {bias['iref']:.9g}",
              *(f"c{pin} {pin} 0 {{c_local*cap_scale}}" for pin in ("up", "iref")),
              instance("xpump", "charge_pump", ports, {
                  "up": "up", "dn": "0", "vca": "vca", "vcb": "vcb", **trim_nets(DEFAULT_TRIM), **balance_nets(0),
                  "cal": "0", "pump_en": "vdd", "preset": "0", "vmid": "vmid", "iref": "iref", "vdd": "vdd", "vss": "0"}),
              f"bhold_a vca 0 i={HOLD_SIEMENS:g}*(v(vca)-{bias['vmid'] + PUMP_START:.9g})*v(hold)",
              f"bhold_b vcb 0 i={HOLD_SIEMENS:g}*(v(vcb)-{bias['vmid'] - PUMP_START:.9g})*v(hold)"]
    nodes = {"vca": "vca", "vcb": "vcb", "vmid": "vmid", "vc_hi": "vc_hi", "vc_lo": "vc_lo", "nb_min": "nb_min", "nb_band": "nb_band"}
    lines += vc_loads("pump", ports, nodes)
    return "\n".join(lines + deck_tail(name, PUMP_STOP, ["v(vca)", "v(vcb)"], uic=False, stepping=stepping)) + "\n"


def share_pulses(wider, vdd):
    """A train of SHARE_UPDATES + 1 pulses that end at each update, wider by SHARE_NET where asked."""
    points = [(0.0, 0.0)]
    width = SHARE_WIDTH + (SHARE_NET if wider else 0.0)
    for update in range(SHARE_UPDATES + 1):
        end = SHARE_FIRST_END + update * PERIOD
        points += [(end - width - SHARE_EDGE / 2, 0.0), (end - width + SHARE_EDGE / 2, vdd), (end - SHARE_EDGE / 2, vdd),
                   (end + SHARE_EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points) + ")"


def share_deck(name, header, netlist, ports, vdd, temperature, bias, stepping, cal):
    """The pump at the default trim with its macro loads, VCA and VCB held at vmid until the pulses start, driven
    by UP and DN pulse pairs with UP the wider, with cal set or clear. Each case has its own deck, since at ss and
    0 C a deck with both found no dc point."""
    lines = deck_head("abaskew fits: pump gain with cal " + ("set" if cal else "clear"), header, netlist, temperature)
    lines += [f"vsup vdd 0 {vdd}", f"vvmid vmid 0 {bias['vmid']:.9g}", f"vvc_hi vc_hi 0 {bias['vc_hi']:.9g}",
              f"vvc_lo vc_lo 0 {bias['vc_lo']:.9g}", f"vnb_min nb_min 0 {bias['nb_min']:.9g}", f"vnb_band nb_band 0 {bias['nb_band']:.9g}",
              f"vhold hold 0 pwl(0 1 {PUMP_ON - 10e-12:.6g} 1 {PUMP_ON:.6g} 0)"]
    saved = []
    for copy in ("cal" if cal else "full",):
        nodes = {"vca": f"vca_{copy}", "vcb": f"vcb_{copy}", "vmid": "vmid", "vc_hi": "vc_hi", "vc_lo": "vc_lo",
                 "nb_min": "nb_min", "nb_band": "nb_band"}
        for pin, wider in (("up", True), ("dn", False)):
            lines += [f"v{pin}_{copy} {pin}_src_{copy} 0 {share_pulses(wider, vdd)}",
                      f"r{pin}_{copy} {pin}_src_{copy} {pin}_{copy} {{{SOURCE_OHMS}*res_scale}}",
                      f"c{pin}_{copy} {pin}_{copy} 0 {{c_local*cap_scale}}"]
        lines += [f"iref_{copy} vdd iref_{copy} {bias['iref']:.9g}", f"ciref_{copy} iref_{copy} 0 {{c_local*cap_scale}}",
                  instance(f"xpump_{copy}", "charge_pump", ports, {
                      "up": f"up_{copy}", "dn": f"dn_{copy}", "vca": nodes["vca"], "vcb": nodes["vcb"], **trim_nets(DEFAULT_TRIM),
                      **balance_nets(0), "cal": "vdd" if cal else "0", "pump_en": "vdd", "preset": "0", "vmid": "vmid",
                      "iref": f"iref_{copy}", "vdd": "vdd", "vss": "0"})]
        lines += [f"bhold_{copy}_{side} {nodes['vc' + side]} 0 i={HOLD_SIEMENS:g}*(v({nodes['vc' + side]})-{bias['vmid']:.9g})*v(hold)"
                  for side in ("a", "b")]
        lines += vc_loads(copy, ports, nodes)
        saved += [f"v({nodes['vca']})", f"v({nodes['vcb']})"]
    return "\n".join(lines + deck_tail(name, SHARE_STOP, saved, uic=False, stepping=stepping)) + "\n"


def share_reads():
    """Moments at which VC is read: a fixed time after the first and after the last pulse pair."""
    return SHARE_FIRST_END + SHARE_READ_AFTER, SHARE_FIRST_END + SHARE_UPDATES * PERIOD + SHARE_READ_AFTER


def cal_share(full_data, cal_data):
    """Differential gain with cal set over the gain without, from the run of each."""
    changes = {}
    for copy, data in (("full", full_data), ("cal", cal_data)):
        moments = column(data, "time")
        levels = []
        for moment in share_reads():
            index = next((k for k, time in enumerate(moments) if time >= moment), None)
            if index is None:
                raise MeasureError(f"the gain run ends before {moment * 1e12:.0f} ps")
            levels.append(column(data, f"v(vcb_{copy})")[index] - column(data, f"v(vca_{copy})")[index])
        changes[copy] = levels[1] - levels[0]
    full, cal = changes["full"], changes["cal"]
    if full <= 0 or cal <= 0:
        raise MeasureError(f"a net UP width does not move VCB above VCA ({full:.4g} V in full, {cal:.4g} V with cal)")
    return cal / full


def pump_slopes(data, vmid):
    """Slopes of VCA and VCB with UP held, in V/ns, from their samples within the window around vmid."""
    slopes = [ramp_slope(column(data, "time"), column(data, node), vmid, PUMP_WINDOW, PUMP_ON + PUMP_SETTLE) * 1e-9
              for node in ("v(vca)", "v(vcb)")]
    if slopes[0] >= 0 or slopes[1] <= 0:
        raise MeasureError(f"UP held moves VCA at {slopes[0]:.4g} V/ns and VCB at {slopes[1]:.4g} V/ns")
    return slopes


def pump_records(held, held_b, slopes, share):
    """pump, pump_cal, pump_balance, pump_mismatch, pump_leak and cap from the held currents into VCA (A), the
    held current into VCB at the default trim, the slopes of VCA and VCB with UP held there (V/ns), and the gain
    with cal set over the gain without."""
    unit = held[f"trim{DEFAULT_TRIM}"]
    if any(held[f"trim{trim}"] <= 0 for trim in TRIMS):
        raise MeasureError("a held UP current does not pull VCA down")
    if held["down"] >= 0 or held["down_plus"] >= 0 or held["down_minus"] >= 0 or held_b >= 0:
        raise MeasureError("a held current does not push VCA up with DN, or VCB with UP")
    if not held["down_plus"] < held["down"] < held["down_minus"]:
        raise MeasureError("the held DN current does not rise with the balance code")
    if not 0 < share < 1:
        raise MeasureError(f"cal leaves {share:.4g} of the gain")
    per_amp = -slopes[0] / unit
    gain, base, _ = linear_fit(list(TRIMS), [held[f"trim{trim}"] * per_amp for trim in TRIMS])
    balance = (held["down_plus"] - held["down_minus"]) / held["down"] / (2 * BALANCE_STEPS)
    return {"pump": [base, gain], "pump_cal": [share], "pump_balance": [balance],
            "pump_mismatch": [-held["down"] / unit], "pump_leak": [-held["idle"] * per_amp],
            "cap": [(-held_b / slopes[1]) / (unit / -slopes[0])]}


# sensor and divider

def sensor_stop(sweeps):
    return SENSOR_FIRST_FALL + max(len(skews) for skews in sweeps.values()) * PERIOD + 200e-12


def sensor_deck(name, header, netlist, ports, vdd, temperature, sweeps, lag):
    """Sensor copies fed from trees A and B, one skew in ps a cycle, the first cycles only settling the
    sensor. Tree B's source leads by lag, tree B's delay less tree A's."""
    lines = deck_head("abaskew fits: skew sensor from tree leaves, one skew a cycle", header, netlist, temperature)
    lines += supplies(vdd)
    lines += [f"vclear clear 0 pwl(0 {vdd} {SENSOR_CLEAR_END:.6g} {vdd} {SENSOR_CLEAR_END + EDGE:.6g} 0)"]
    saved = []
    for copy, skews in sweeps.items():
        falls_a = [SENSOR_FIRST_FALL + cycle * PERIOD for cycle in range(len(skews))]
        falls_b = [moment + skew * 1e-12 - lag for moment, skew in zip(falls_a, skews)]
        for side, falls, extra in (("a", falls_a, ""), ("b", falls_b, "extra={c_tree_b_extra}")):
            node = f"{copy}_{side}"
            lines += [f"vsrc_{node} src_{node} 0 {falling_pwl(falls, vdd)}",
                      f"rsrc_{node} src_{node} root_{node} {{{SOURCE_OHMS}*res_scale}}",
                      instance(f"xtree_{node}", "tile_tree", ports, {"in": f"root_{node}", "leaf": f"leaf_{node}", "vdd": "vdd", "vss": "0"}, extra),
                      f"cleaf_{node} leaf_{node} 0 {{c_leaf_wire*cap_scale}}"]
        lines += [instance(f"xsensor_{copy}", "skew_sensor", ports, {
            "leaf_a": f"leaf_{copy}_a", "leaf_b": f"leaf_{copy}_b", "cmp_arm": "0", "gated": "0", "clear": "clear",
            "up": f"up_{copy}", "dn": f"dn_{copy}", "lead": f"lead_{copy}", "outside": f"outside_{copy}", "vdd": "vdd", "vss": "0"})]
        # pump inputs and logic inputs
        for pin in ("up", "dn"):
            lines += raw_inverter(f"{pin}_load_{copy}", f"{pin}_{copy}", "vdd", 6)
        lines += [f"c{pin}_{copy} {pin}_{copy} 0 {{c_local*cap_scale}}" for pin in ("up", "dn", "lead", "outside")]
        saved += [f"v(leaf_{copy}_a)", f"v(leaf_{copy}_b)", f"v(up_{copy})", f"v(dn_{copy})", f"v(lead_{copy})", f"v(outside_{copy})"]
    return "\n".join(lines + deck_tail(name, sensor_stop(sweeps), saved, step=SENSOR_STEP)) + "\n"


def sensor_pairs(data, vdd, sweeps):
    """Skew, UP and DN widths in ps, lead and outside of every compared pair after the settling cycles."""
    moments = column(data, "time")
    level = vdd / 2
    compared = []
    for copy, skews in sweeps.items():
        leaf_a = measure.crossings(moments, column(data, f"v(leaf_{copy}_a)"), level, "fall")
        leaf_b = measure.crossings(moments, column(data, f"v(leaf_{copy}_b)"), level, "fall")
        if len(leaf_a) < len(skews) or len(leaf_b) < len(skews):
            raise MeasureError(f"sensor copy {copy}: {len(leaf_a)} and {len(leaf_b)} leaf edges of {len(skews)}")
        up = pulses(moments, column(data, f"v(up_{copy})"), level)
        down = pulses(moments, column(data, f"v(dn_{copy})"), level)
        lead, outside = column(data, f"v(lead_{copy})"), column(data, f"v(outside_{copy})")
        for cycle in range(SENSOR_SETTLE_CYCLES, len(skews)):
            edge_a, edge_b = leaf_a[cycle], leaf_b[cycle]
            sample = max(edge_a, edge_b) + PERIOD / 2
            index = next((k for k, moment in enumerate(moments) if moment >= sample), None)
            if index is None:
                raise MeasureError(f"sensor copy {copy} ends before cycle {cycle} is read")
            compared.append({
                "asked": skews[cycle], "skew": (edge_b - edge_a) * 1e12,
                "up": pulse_after(up, edge_a, PERIOD / 2) * 1e12,
                "down": pulse_after(down, edge_b, PERIOD / 2) * 1e12,
                "lead": lead[index] > level, "outside": outside[index] > level,
            })
    return compared


def check_lead(compared, offset):
    wrong = [round(pair["skew"], 2) for pair in compared
             if abs(pair["skew"] - offset) >= SENSOR_LEAD_MARGIN_PS and pair["lead"] != (pair["skew"] > offset)]
    if wrong:
        raise MeasureError(f"lead has the wrong sign at skews {wrong} ps against an offset of {offset:.3g} ps")


def coarse_sweeps():
    up = list(SENSOR_SWEEP_PS)
    return {"sweep": [up[0]] * SENSOR_SETTLE_CYCLES + up + up[-2::-1]}


def coarse_runs(compared):
    """The rising and falling halves of the sweep, each with its pairs, its first skew inside and the
    bracket where it leaves the window; the skew at the turn belongs to both."""
    turn = len(SENSOR_SWEEP_PS) - 1
    runs = {}
    for half, pairs in (("rising", compared[:turn + 1]), ("falling", compared[turn:])):
        first, leave = crossing_run([pair["skew"] for pair in pairs], [pair["outside"] for pair in pairs])
        runs[half] = {"pairs": pairs, "first": first, "leave": leave}
    return runs


def refine_sweeps(runs):
    """From the middle of the window, where both halves had cleared outside, out across the upper bracket,
    back to the middle, and out across the lower one."""
    centre = (runs["rising"]["first"] + runs["falling"]["first"]) / 2
    steps = {}
    for side, run in (("upper", runs["rising"]), ("lower", runs["falling"])):
        inside, beyond = run["leave"]
        steps[side] = [inside + (beyond - inside) * share for share in SENSOR_REFINE]
    return {"refine": [centre] * (SENSOR_SETTLE_CYCLES + 1) + steps["upper"] + [centre] + steps["lower"]}


def skew_error(compared):
    """Mean of the measured less the asked skew, in ps."""
    return measure.mean([pair["skew"] - pair["asked"] for pair in compared])


def sensor_figures(runs, fine):
    """Reset width, offset, and the skews above and below which outside sets, in ps; also where it clears."""
    coarse = runs["rising"]["pairs"] + runs["falling"]["pairs"][1:]
    offset, reset = sensor_offset([pair["skew"] for pair in coarse], [pair["up"] for pair in coarse],
                                  [pair["down"] for pair in coarse], SENSOR_OFFSET_SPAN_PS)
    check_lead(coarse + fine, offset)
    figures = {"reset": reset, "offset": offset}
    for side, sign, run in (("a", 1, runs["rising"]), ("b", -1, runs["falling"])):
        outward = [pair for pair in fine if sign * (pair["skew"] - offset) > 0] + \
                  [pair for pair in run["pairs"] if sign * (pair["skew"] - run["first"]) >= 0]
        figures[f"window_{side}"] = set_threshold([sign * pair["skew"] for pair in outward], [pair["outside"] for pair in outward])
    step = SENSOR_SWEEP_PS[1] - SENSOR_SWEEP_PS[0]
    figures["clear_a"] = runs["falling"]["first"] + step / 2
    figures["clear_b"] = -(runs["rising"]["first"] - step / 2)
    return figures


# fits at each temperature

def fit(header, netlist, vdd, corner, folder, temperatures):
    """Runs the block decks at each temperature and fits the model's records to them."""
    if not re.fullmatch(r"[A-Za-z_]+", corner):
        raise MeasureError(f"corner name {corner!r} is not a plain word")
    folder = Path(folder)
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist} does not exist")
    ports = subckt_ports(Path(netlist).read_text())
    fits = Fits(corner, vdd, list(temperatures))
    for index, temperature in enumerate(temperatures):
        try:
            fit_temperature(fits, folder, f"fit{index}", header, netlist, ports, vdd, temperature)
        except MeasureError as error:
            raise MeasureError(f"at {temperature:g} C: {error}") from None
    return fits


def fit_temperature(fits, folder, tag, header, netlist, ports, vdd, temperature):
    bias = dc_run(folder, tag, header, netlist, ports, vdd, temperature, fits)
    lines = line_figures(run_deck(folder, f"{tag}_lines", line_deck(f"{tag}_lines", header, netlist, ports, vdd, temperature, bias),
                                  LINE_STOP, temperature, fits), vdd)
    slopes = pump_slopes(run_stepped(folder, f"{tag}_pump",
                                   lambda name, stepping: pump_deck(name, header, netlist, ports, vdd, temperature, bias, stepping),
                                   PUMP_STOP, temperature, fits), bias["vmid"])
    share = cal_share(*[run_stepped(folder, f"{tag}_share_{'cal' if cal else 'full'}",
                                    lambda name, stepping, cal=cal: share_deck(name, header, netlist, ports, vdd, temperature, bias,
                                                                               stepping, cal),
                                    SHARE_STOP, temperature, fits)
                        for cal in (False, True)])
    lag = lines["tree"]["band4"] - (lines["tree"]["band3"] + lines["tree"]["band5"]) / 2
    sweeps = coarse_sweeps()
    data = run_deck(folder, f"{tag}_sensor", sensor_deck(f"{tag}_sensor", header, netlist, ports, vdd, temperature, sweeps, lag),
                    sensor_stop(sweeps), temperature, fits)
    coarse = sensor_pairs(data, vdd, sweeps)
    runs = coarse_runs(coarse)
    lag += skew_error(coarse) * 1e-12
    sweeps = refine_sweeps(runs)
    fine = sensor_pairs(run_deck(folder, f"{tag}_sensor_fine", sensor_deck(f"{tag}_sensor_fine", header, netlist, ports, vdd, temperature,
                                                                           sweeps, lag),
                                 sensor_stop(sweeps), temperature, fits), vdd, sweeps)
    sensor = sensor_figures(runs, fine)
    record, residuals = records(bias, lines, slopes, share, sensor)
    fits.records.append(record)
    fits.residuals.append(residuals)
    fits.figures.append({"sensor_clear_a_ps": sensor["clear_a"], "sensor_clear_b_ps": sensor["clear_b"],
                         "line_first_pulses_lost": sum(lines["lost"].values())})


def records(bias, lines, slopes, share, sensor):
    """The model's records at one temperature, and the rms and worst residual of the line fits in ps."""
    record = {"buffer": [lines["buffer"] * 1e12]}
    tree = lines["tree"]
    # The tree's delay follows the line's output edge, which each band shapes a little. Every line takes its
    # own tree's difference from tree A, so its sum with tree A is exact. Band 4 drives tree B, and tree A at
    # band 4 is read between bands 3 and 5.
    tree_a, tree_b = (tree["band3"] + tree["band5"]) / 2, tree["band4"]
    residuals = []
    for band in BANDS:
        name = f"band{band}"
        shift = 0.0 if band == 4 else tree[name] - tree_a
        curve, misses = quadratic_with_residuals(OFFSETS, [(delay + shift) * 1e12 for delay in lines["line"][name]])
        record[f"line {band}"] = list(curve)
        residuals += misses
    middle = OFFSETS.index(0.0)
    record["line_vdd"] = [(lines["line"]["supply"][middle] - lines["line"]["band4"][middle]) * 1e12 / SUPPLY_STEP]
    record["tree"] = [tree_a * 1e12, tree_b * 1e12]
    record["tree_vdd"] = [(tree["supply"] - tree_a) * 1e12 / SUPPLY_STEP]

    record |= pump_records(bias["held"], bias["held_b"], slopes, share)
    record["sensor"] = [sensor["reset"], sensor["offset"], sensor["window_a"], sensor["window_b"]]
    record["bias"] = [bias["vmid"], bias["vc_hi"], bias["vc_lo"]]
    record["divider"] = [lines["divider"] * 1e12]
    worst = max(abs(miss) for miss in residuals)
    rms = math.sqrt(sum(miss * miss for miss in residuals) / len(residuals))
    return record, (rms, worst)


def write_params(path, fits):
    """Writes the records in the model's parameter format."""
    lines = [f"# generated by bench/fits.py from block simulations at corner {fits.corner}",
             "# sensor windows are skews t_b - t_a at the leaves, outside set above window_a and below -window_b",
             f"corner {fits.corner}", f"vdd {fits.vdd:.6g}"]
    lines += [f"fit_temp {index} {temperature:g}" for index, temperature in enumerate(fits.temperatures)]
    for index, record in enumerate(fits.records):
        for name, values in record.items():
            words = name.split()
            lines.append(" ".join([words[0], str(index)] + words[1:] + [f"{value:.6g}" for value in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if sys.argv[1:] == ["model"]:
        temperatures = MODEL_TEMPERATURES
    elif not sys.argv[1:]:
        temperatures = (float(os.environ["SIGNOFF_TEMP"]),)
    else:
        print("usage: fits.py [model]", file=sys.stderr)
        sys.exit(2)
    began = time.monotonic()
    fits = fit(header, netlist, vdd, os.environ["SIGNOFF_CORNER"], folder, temperatures)
    write_params(folder / "params.txt", fits)
    print(f"fit_temperatures = {len(temperatures)}")
    for temperature, record, (rms, worst), extra in zip(temperatures, fits.records, fits.residuals, fits.figures):
        suffix = f"_{temperature:g}c".replace("-", "m")
        figures = {"line_residual_rms_ps": rms, "line_residual_worst_ps": worst,
                   "line4_delay_ps": record["line 4"][0], "line4_slope_ps_per_v": record["line 4"][1],
                   "band_step_ps": (record["line 7"][0] - record["line 0"][0]) / 7,
                   "tree_b_minus_a_ps": record["tree"][1] - record["tree"][0],
                   "pump_slope_default_v_per_ns": record["pump"][0] + DEFAULT_TRIM * record["pump"][1],
                   "pump_cal_share": record["pump_cal"][0], "pump_balance_step": record["pump_balance"][0],
                   "sensor_offset_ps": record["sensor"][1], "sensor_window_a_ps": record["sensor"][2],
                   "sensor_window_b_ps": record["sensor"][3], **extra, "divider_ps": record["divider"][0]}
        for name, value in figures.items():
            print(f"{name}{suffix} = {value:.6g}")
    for name, seconds in fits.run_times.items():
        print(f"run_time_{name}_s = {seconds:.1f}")
    print(f"fit_cpu_time_s = {sum(fits.cpu_times.values()):.1f}")
    print(f"fit_run_time_s = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"block fits failed: {error}", file=sys.stderr)
        sys.exit(1)
