"""Fixed-seed threshold mismatch for a copy of one subcircuit."""

import math
import random
import re

from measure import MeasureError

SIGMA_VT = 0.020
# each cell draws from its own stream of the seed, so a cell added later leaves the others' draws alone
# line A and line B are two copies of one cell, each with its own stream
STREAMS = {"skew_sensor": 0, "charge_pump": 1, "vc_monitor": 2, "replica_bias": 3, "run_retime": 4,
           "delay_line_a": 5, "delay_line_b": 6}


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


def mismatched(text, cell, seed, copy=None):
    """A renamed copy of the subcircuit in which every device carries delvtrand drawn with a sigma of
    20 mV / sqrt(nfin), from a stream fixed by the seed and the cell, or by the copy's name where one cell
    has several copies on a die. The copy is named <copy or cell>_s<seed>."""
    stream = copy or cell
    if stream not in STREAMS:
        raise MeasureError(f"no mismatch stream for {stream}")
    draw = random.Random(seed * 1000 + STREAMS[stream])
    copy, devices = [], 0
    for line in subckt_body(text, cell):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            words[1] = f"{stream}_s{seed}"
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


def copies(text, cell, seeds, copy=None):
    """The lines of one mismatched copy of the subcircuit for each seed."""
    return [line for seed in seeds for line in mismatched(text, cell, seed, copy)]
