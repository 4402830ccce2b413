#!/usr/bin/env python3
"""Bench bias: start-up, outputs and settling of the nominal replica bias, then the spread of its outputs
over fixed mismatch seeds."""

import math
import os
import re
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from fits import instance, subckt_ports  # noqa: E402
from measure import MeasureError  # noqa: E402
from mismatch import copies, fins, subckt_body  # noqa: E402
from sensor import cpu_seconds  # noqa: E402

SEEDS = tuple(range(1001, 1031))

# nominal run: xon is enabled with the supply, xlate 10 ns later through the enable pin
STOP = 150e-9
LATE_ENABLE = 10e-9

# seed run: every copy enabled with the supply and read twice near the end, which must agree. Each run's
# last reads lie within 0.5 ns of its end, so a run that stops early fails its measures.
SEED_STOP = 100e-9
SEED_READS = (90e-9, 99.5e-9)
SETTLED_PCT = 0.2

# probes, nominal l=40n devices on nb_band and nb_min: one band fin and the line's two-fin minimum leg;
# the lines' gate loads sit at the band probe's drain level
BAND_DRAIN = 0.25
MIN_DRAIN = 0.28

NOMINAL_MEASURES = [
    ".meas tran vmid find v(vmid) at=149.5n",
    ".meas tran vmid_per_vdd param='vmid/vdd'",
    ".meas tran vc_hi_ref find v(vc_hi) at=149.5n",
    ".meas tran vc_lo_ref find v(vc_lo) at=149.5n",
    ".meas tran vc_hi_mv find par('(v(vc_hi)-v(vmid))*1000') at=149.5n",
    ".meas tran vc_lo_mv find par('(v(vmid)-v(vc_lo))*1000') at=149.5n",
    ".meas tran nb_min find v(nb_min) at=149.5n",
    ".meas tran nb_band find v(nb_band) at=149.5n",
    ".meas tran iref_pump_ua find par('i(vpump)*1e6') at=149.5n",
    ".meas tran pump_in find v(pump_in) at=149.5n",
    ".meas tran band_current_ua find par('-i(vprobe_band)*1e6') at=149.5n",
    ".meas tran min_current_ua find par('-i(vprobe_min)*1e6') at=149.5n",
    ".meas tran cell_ua find par('i(vcell)*1e6') at=149.5n",
    ".meas tran supply_ua_one_enabled find par('-i(vsup)*1e6') at=9.5n",
    ".meas tran supply_ua find par('-i(vsup)*1e6') at=149.5n",
    ".meas tran late_off_ua find par('i(vpump2)*1e6') at=9.5n",
    ".meas tran late_off_vmid find v(vmid2) at=9.5n",
    ".meas tran late_iref_ua find par('i(vpump2)*1e6') at=149.5n",
    ".meas tran late_vmid find v(vmid2) at=149.5n",
    # xlate against the settled xon, from its enable edge
    ".meas tran late_t90 when par('i(vpump2)-0.9*i(vpump)')=0 rise=1 from=10n",
    ".meas tran enable_settle_ns param='(late_t90-10.02e-9)*1e9'",
    ".meas tran late_vmid_t90 when par('v(vmid2)-0.9*v(vmid)')=0 rise=1 from=10n",
    ".meas tran vmid_settle_ns param='(late_vmid_t90-10.02e-9)*1e9'",
]
NOMINAL_FIGURES = [line.split()[2] for line in NOMINAL_MEASURES]

# seed run: the signals read from each copy, then each output from them with its unit; currents go in %
# of nominal, voltages in mV. A current out of a probe's drain source reads negative.
SIGNALS = {"iref": "i(vpump_{copy})", "probe_band": "i(vprobe_band_{copy})", "probe_min": "i(vprobe_min_{copy})",
           "vmid": "v(vmid_{copy})", "vc_hi": "v(vc_hi_{copy})", "vc_lo": "v(vc_lo_{copy})",
           "nb_band": "v(nb_band_{copy})", "nb_min": "v(nb_min_{copy})"}
UNITS = {"iref_pump": "ua", "band_current": "ua", "min_current": "ua", "vmid": "mv", "window_high": "mv",
         "window_low": "mv", "nb_band": "mv", "nb_min": "mv"}


def outputs(signals):
    """The outputs of one copy, in uA and mV, from its signals in A and V."""
    return {"iref_pump": signals["iref"] * 1e6, "band_current": -signals["probe_band"] * 1e6,
            "min_current": -signals["probe_min"] * 1e6, "vmid": signals["vmid"] * 1e3,
            "window_high": (signals["vc_hi"] - signals["vmid"]) * 1e3,
            "window_low": (signals["vmid"] - signals["vc_lo"]) * 1e3,
            "nb_band": signals["nb_band"] * 1e3, "nb_min": signals["nb_min"] * 1e3}


# a seed whose pump reference is under this share of nominal has not started
STARTED_SHARE = 0.1


# decks

def line_gate_loads(netlist_text):
    """[(gate, model, length, fins)] of the devices of one delay line whose gates hang on nb_band or nb_min,
    summed over devices of one model and length."""
    groups = {}
    for line in subckt_body(netlist_text, "delay_line"):
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() not in "nm" or len(words) < 6:
            continue
        gate, model = words[2].lower(), words[5].lower()
        if gate not in ("nb_band", "nb_min"):
            continue
        if not model.startswith("nmos"):
            raise MeasureError(f"{gate} drives a device other than an NMOS: {line}")
        length = next((word.split("=")[1] for word in words if word.lower().startswith("l=")), None)
        if length is None:
            raise MeasureError(f"device without a length: {line}")
        key = (gate, model, length)
        groups[key] = groups.get(key, 0) + fins(words)
    if {gate for gate, _, _ in groups} != {"nb_band", "nb_min"}:
        raise MeasureError("the delay line has no device on nb_band or on nb_min")
    return [(*key, count) for key, count in sorted(groups.items())]


def loads(copy, ports, cell, gate_loads):
    """The loads of one bias copy: the pump's reference diode, the gates of two lines on nb_band and nb_min,
    the probes, the window comparators, the preset switch and the pump's idle calibration units
    (2 x 7 x 24.3 fF)."""
    # The lines' gates stand in for two held delay_line instances. With the real lines on each bias the
    # nominal run gave the same currents and settling within 0.02 ns at tt, in 45 s against 6 s.
    nodes = {port: f"{port}_{copy}" for port in ("nb_min", "nb_band", "iref_pump", "vmid", "vc_hi", "vc_lo")}
    lines = [instance(f"x{copy}", cell, ports, {
        "enable": "vdd" if copy != "late" else "en_late", "nb_min": nodes["nb_min"], "nb_band": nodes["nb_band"],
        "iref_pump": nodes["iref_pump"], "vmid": nodes["vmid"], "vc_hi_ref": nodes["vc_hi"], "vc_lo_ref": nodes["vc_lo"],
        "vdd": "vdd", "vss": "0"}),
        f"vpump_{copy} {nodes['iref_pump']} pump_in_{copy} 0",
        f"Npump_{copy} pump_in_{copy} pump_in_{copy} 0 0 nmos_rvt nfin=34 l=40n",
        f"vprobe_band_{copy} probe_band_{copy} 0 {BAND_DRAIN}",
        f"Nprobe_band_{copy} probe_band_{copy} {nodes['nb_band']} 0 0 nmos_rvt nfin=1 l=40n",
        f"vprobe_min_{copy} probe_min_{copy} 0 {MIN_DRAIN}",
        f"Nprobe_min_{copy} probe_min_{copy} {nodes['nb_min']} 0 0 nmos_rvt nfin=2 l=40n",
        f"cwin_hi_{copy} {nodes['vc_hi']} 0 {{1f*cap_scale}}",
        f"cwin_lo_{copy} {nodes['vc_lo']} 0 {{1f*cap_scale}}",
        f"cpreset_{copy} {nodes['vmid']} 0 {{2f*cap_scale}}",
        f"ccal_units_{copy} {nodes['vmid']} 0 {{340.2f*cap_scale}}"]
    for index, (gate, model, length, fins) in enumerate(gate_loads):
        lines.append(f"Nline{index}_{copy} line_drain {nodes[gate]} 0 0 {model} nfin={2 * fins:g} l={length}")
    return lines


def nominal_deck(header, netlist, ports, gate_loads):
    """xon enabled with the supply and xlate 10 ns later, each with its loads; a line cell's fine reference
    at vmid on xon, on its own supply so that it stays out of the supply current."""
    body = ["abaskew bench bias: nominal", f'.include "{header}"', f'.include "{netlist}"',
            "vsup vdd 0 pwl(0 0 2n {vdd})", f"vline_drain line_drain 0 {BAND_DRAIN}",
            "rlate en_src en_late {200*res_scale}", f"vlate en_src 0 pwl(0 0 {LATE_ENABLE:.6g} 0 10.02n {{vdd}})"]
    body += loads("on", ports, "replica_bias", gate_loads) + loads("late", ports, "replica_bias", gate_loads)
    body += ["vcsup vdd_cell 0 pwl(0 0 2n {vdd})",
             "Ncell_p cell_d cell_d vdd_cell vdd_cell pmos_rvt nfin=2 l=20n",
             "vcell cell_d cell 0",
             "Ncell_vc cell vmid_on 0 0 nmos_rvt nfin=2 l=40n",
             "Ncell_min cell nb_min_on 0 0 nmos_rvt nfin=2 l=40n"]
    names = {"vpump": "vpump_on", "pump_in": "pump_in_on", "vpump2": "vpump_late", "vmid2": "vmid_late",
             "vmid": "vmid_on", "vc_hi": "vc_hi_on", "vc_lo": "vc_lo_on", "nb_min": "nb_min_on", "nb_band": "nb_band_on",
             "vprobe_band": "vprobe_band_on", "vprobe_min": "vprobe_min_on"}
    measures = [renamed(line, names) for line in NOMINAL_MEASURES]
    return "\n".join(body + measures + tail(measures, STOP, 10e-12)) + "\n"


def tail(measures, stop, step):
    # only what the measures read is saved, and batch mode runs the deck: a run command in the control
    # block would run it a second time for the measures
    signals = sorted({signal for line in measures for signal in re.findall(r"\b[vi]\([^)]+\)", line)})
    return [".option method=trap", f".tran 1p {stop:.6g} 0 {step:.6g}", ".save " + " ".join(signals),
            ".control", "set num_threads=1", ".endc", ".end"]


def renamed(line, names):
    """A measure with the bench's node and source names in place of those of the nominal figures."""
    for old, new in names.items():
        line = line.replace(f"({old})", f"({new})")
    return line


def seed_deck(header, netlist, netlist_text, ports, gate_loads):
    """Each seed's bias enabled with the supply, loaded as the nominal one, read twice near the end."""
    body = ["abaskew bench bias: seeds", f'.include "{header}"', f'.include "{netlist}"',
            "vsup vdd 0 pwl(0 0 2n {vdd})", f"vline_drain line_drain 0 {BAND_DRAIN}"]
    body += copies(netlist_text, "replica_bias", SEEDS)
    measures = []
    for seed in SEEDS:
        copy = f"s{seed}"
        body += loads(copy, ports, f"replica_bias_{copy}", gate_loads)
        for name, signal in SIGNALS.items():
            for index, moment in enumerate(SEED_READS):
                measures.append(f".meas tran {name}_{copy}_{index} find {signal.format(copy=copy)} at={moment:.6g}")
    return "\n".join(body + measures + tail(measures, SEED_STOP, 20e-12)) + "\n"


# figures

def spread(values, nominal, unit):
    """nominal, mean, sigma, min, max and |mean - nominal| + 3 sigma of one output over the seeds; the last in
    % of nominal for a current, in the values' own mV for a voltage."""
    if len(values) < 2:
        raise MeasureError("a spread needs two seeds or more")
    if not all(math.isfinite(value) for value in [*values, nominal]):
        raise MeasureError("a seed's value or the nominal is not a number")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    figures = {"nominal": nominal, "mean": mean, "sigma": sigma, "min": min(values), "max": max(values)}
    reach = abs(mean - nominal) + 3 * sigma
    if unit == "ua":
        if nominal <= 0:
            raise MeasureError(f"nominal current {nominal:g} uA is not positive")
        figures["3sigma_pct"] = 100 * reach / nominal
    elif unit == "mv":
        figures["3sigma_mv"] = reach
    else:
        raise MeasureError(f"unknown unit {unit!r}")
    return figures


def settled(first, last, unit):
    """Whether two reads of an output agree within SETTLED_PCT of the later or 0.1 mV (1 nA)."""
    return abs(last - first) <= max(abs(last) * SETTLED_PCT / 100, 0.1 if unit == "mv" else 1e-3)


def seed_values(measured, seeds, nominal):
    """({output: {seed: value at the later read}}, {seed: why it has not settled}) from the seed run's
    measures: a core that has not started, or an output that still moves between the two reads."""
    found, unsettled = {name: {} for name in UNITS}, {}
    for seed in seeds:
        reads = [outputs({name: measured[f"{name}_s{seed}_{index}"] for name in SIGNALS}) for index in range(len(SEED_READS))]
        for name, unit in UNITS.items():
            found[name][seed] = reads[-1][name]
            if not settled(reads[0][name], reads[-1][name], unit):
                unsettled.setdefault(seed, f"{name} moves from {reads[0][name]:.4g} to {reads[-1][name]:.4g} {unit}")
        if found["iref_pump"][seed] < STARTED_SHARE * nominal["iref_pump"]:
            unsettled[seed] = f"the core has not started ({found['iref_pump'][seed]:.3g} uA)"
    return found, unsettled


def worst_seed(values, nominal):
    """(seed, value) farthest from nominal, sign kept; the first seed wins a tie."""
    if not values:
        raise MeasureError("no seed to compare")
    return max(values.items(), key=lambda item: abs(item[1] - nominal))


def read_measures(log_text, names):
    """Values of the named .meas results from an ngspice log, each a finite number. A measure is printed
    as name = value, with no space before the sign where the name is long."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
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


# runs

def run(folder, name, text):
    began, used = time.monotonic(), cpu_seconds()
    measure.run_ngspice(folder, name, text)
    print(f"run_time_{name}_s = {time.monotonic() - began:.1f}")
    print(f"cpu_time_{name}_s = {cpu_seconds() - used:.1f}")
    return (folder / f"{name}.log").read_text(errors="replace")


def main():
    began = time.monotonic()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist_text = Path(netlist).read_text()
    ports = subckt_ports(netlist_text)
    if "replica_bias" not in ports:
        raise MeasureError("no subcircuit replica_bias in the netlist")
    gate_loads = line_gate_loads(netlist_text)
    for gate, model, length, count in gate_loads:
        print(f"# two lines load {gate} with {2 * count:g} fins of {model} at l={length}")
    for seed in SEEDS:
        ports[f"replica_bias_s{seed}"] = ports["replica_bias"]

    figures = read_measures(run(folder, "nominal", nominal_deck(header, netlist, ports, gate_loads)), NOMINAL_FIGURES)
    for name in NOMINAL_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    nominal = {"iref_pump": figures["iref_pump_ua"], "band_current": figures["band_current_ua"],
               "min_current": figures["min_current_ua"], "vmid": figures["vmid"] * 1000,
               "window_high": figures["vc_hi_mv"], "window_low": figures["vc_lo_mv"],
               "nb_band": figures["nb_band"] * 1000, "nb_min": figures["nb_min"] * 1000}

    names = [f"{name}_s{seed}_{index}" for name in SIGNALS for seed in SEEDS for index in range(len(SEED_READS))]
    measured = read_measures(run(folder, "seeds", seed_deck(header, netlist, netlist_text, ports, gate_loads)), names)
    values, unsettled = seed_values(measured, SEEDS, nominal)
    for seed, why in unsettled.items():
        print(f"# seed {seed} has not settled by {SEED_READS[-1] * 1e9:g} ns: {why}")
    print(f"seeds = {len(SEEDS)}")
    print(f"seed_unsettled = {len(unsettled)}")
    for name, unit in UNITS.items():
        seed, value = worst_seed(values[name], nominal[name])
        print(f"# {name}: farthest from nominal on seed {seed}, {value:.4g} {unit} against {nominal[name]:.4g}")
        for key, figure in spread(list(values[name].values()), nominal[name], unit).items():
            print(f"seed_{name}_{key}{'' if key.startswith('3sigma') else '_' + unit} = {figure:.6g}")
    print(f"run_time_s = {time.monotonic() - began:.1f}")
    print(f"cpu_time_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"bench bias failed: {error}", file=sys.stderr)
        sys.exit(1)
