"""Edge timing, skew and loop-gain measurements on simulated waveforms."""

import math
import re
import subprocess
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def crossings(time, values, level, edge):
    """Times at which values cross level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def pair_skews(edges_a, edges_b, period):
    """(time of the A edge, t_b - t_a) for each A edge that has a B edge within half a period."""
    pairs, start = [], 0
    for edge_a in edges_a:
        best = None
        for index in range(start, len(edges_b)):
            distance = edges_b[index] - edge_a
            if distance < -period / 2:
                start = index + 1
                continue
            if distance > period / 2:
                break
            if best is None or abs(distance) < abs(best):
                best = distance
        if best is not None:
            pairs.append((edge_a, best))
    return pairs


def first_compared(pairs, pulses, lead=60e-12):
    """Index of the pair that gave the first detector pulse: its earlier edge comes at most lead before the pulse."""
    if not pulses:
        raise MeasureError("the detector gave no pulse")
    for index, (time, skew) in enumerate(pairs):
        earlier = time + min(0.0, skew)
        if pulses[0] - lead <= earlier <= pulses[0]:
            return index
    raise MeasureError(f"no edge pair explains the first detector pulse at {pulses[0]:g} s")


def last_cycles(pairs, before, count):
    """Skews of the last count pairs whose A edge comes before the given time."""
    chosen = [skew for time, skew in pairs if time < before][-count:]
    if len(chosen) < count:
        raise MeasureError(f"only {len(chosen)} of {count} compared edges before {before:g} s")
    return chosen


def mean(values):
    if not values:
        raise MeasureError("no values to average")
    return sum(values) / len(values)


def worst(*values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("no values to compare")
    return max(values, key=abs)


def fit_loop_gain(errors, delay):
    """Loop gain K and offset of e[k+1] = e[k] - K (e[k+1-delay] - offset), by least squares.

    errors[0] is the first compared error, so the first delay-1 steps carry no correction at all.
    delay is the loop delay m in updates (1 for a correction that reaches the very next edge).
    Returns (K, offset, rms residual).
    """
    if delay < 1:
        raise MeasureError("loop delay must be one update or more")
    if len(errors) < delay + 4:
        raise MeasureError(f"{len(errors)} samples are too few for a fit")
    # y = a x + b c, where c marks a step that a comparison has reached
    rows = []
    for k in range(len(errors) - 1):
        reached = k + 1 - delay >= 0
        rows.append((errors[k + 1 - delay] if reached else 0.0, 1.0 if reached else 0.0, errors[k + 1] - errors[k]))
    sum_xx = sum(x * x for x, _, _ in rows)
    sum_xc = sum(x * c for x, c, _ in rows)
    sum_cc = sum(c * c for _, c, _ in rows)
    sum_xy = sum(x * y for x, _, y in rows)
    sum_cy = sum(c * y for _, c, y in rows)
    spread = sum_xx * sum_cc - sum_xc * sum_xc
    if spread <= 1e-12 * max(sum_xx * sum_cc, 1e-300):
        raise MeasureError("the samples do not move, so no gain can be fitted")
    slope = (sum_xy * sum_cc - sum_cy * sum_xc) / spread
    intercept = (sum_cy * sum_xx - sum_xy * sum_xc) / spread
    gain = -slope
    offset = intercept / gain if gain else math.nan
    residual = math.sqrt(sum((y - slope * x - intercept * c) ** 2 for x, c, y in rows) / len(rows))
    return gain, offset, residual


def best_loop_gain(errors, delays=(1, 2, 3)):
    """The fit of fit_loop_gain with the smallest residual over the candidate loop delays: (K, offset, residual, m)."""
    fits = [(*fit_loop_gain(errors, delay), delay) for delay in delays]
    return min(fits, key=lambda fit: fit[2])


def covered_integral(time, values, start, stop, what="window"):
    """(integral of values over the part of [start, stop] that the run covers, the length of that part),
    trapezoidal and interpolated at both ends."""
    if stop <= start:
        raise MeasureError(f"empty {what}")
    total, kept = 0.0, 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        width = time[index] - time[index - 1]

        def at(moment):
            share = (moment - time[index - 1]) / width
            return values[index - 1] * (1 - share) + values[index] * share
        total += (at(left) + at(right)) / 2 * (right - left)
        kept += right - left
    return total, kept


def window_integral(time, values, start, stop, what="window"):
    """Integral of values over [start, stop], which the run must cover."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the {what} {start:.4g} to {stop:.4g} s lies outside the run")
    return covered_integral(time, values, start, stop, what)[0]


def window_mean(time, values, start, stop, what="window"):
    """Time-weighted mean of values over [start, stop]; a run that stops within 0.1 % of the window's end,
    as a run is allowed to, still gives it."""
    total, kept = covered_integral(time, values, start, stop, what)
    if kept < (stop - start) * 0.999:
        raise MeasureError(f"the {what} lies outside the run")
    return total / kept


def average_power(time, volts, amps, start, stop):
    """Mean of volts*amps over [start, stop], trapezoidal, in watts."""
    return window_mean(time, [volt * amp for volt, amp in zip(volts, amps)], start, stop, "power window")


def count_devices(netlist_text, top):
    """Transistors under one instance of subcircuit top, with every level below expanded."""
    subcircuits, current = {}, None
    joined = re.sub(r"\n\+", " ", netlist_text)
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subcircuits[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            subcircuits[current].append(words)
    if top.lower() not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")

    def count(name, seen):
        if name in seen:
            raise MeasureError(f"subcircuit {name} holds itself")
        total = 0
        for words in subcircuits[name]:
            kind = words[0][0].lower()
            if kind in "nm":
                total += 1
            elif kind == "x":
                model = next((word for word in reversed(words[1:]) if "=" not in word), "").lower()
                if model in subcircuits:
                    total += count(model, seen | {name})
                elif model.endswith("_asap7_75t_r") or model.endswith("_asap7_75t_l") or model.endswith("_asap7_75t_sl"):
                    raise MeasureError(f"kit cell {model} is not in the netlist")
                else:
                    raise MeasureError(f"unknown subcircuit {model} in {name}")
        return total
    return count(top.lower(), frozenset())


def index_delays(inputs, outputs, count=None):
    """Delays from the n-th input edge to the n-th output edge, for a chain with no lost or added edge."""
    usable = min(len(inputs), len(outputs))
    if count is not None:
        if usable < count:
            raise MeasureError(f"{usable} edge pairs where {count} are needed")
        usable = count
    if usable == 0:
        raise MeasureError("no edges to pair")
    delays = [outputs[index] - inputs[index] for index in range(usable)]
    if any(delay <= 0 for delay in delays):
        raise MeasureError("an output edge comes before its input edge")
    return delays


def solve_increasing(function, low, high, steps=60):
    """x in [low, high] where the increasing function is zero, by bisection; None if it keeps one sign."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def quadratic_fit(xs, ys):
    """Coefficients (a, b, c) of a + b x + c x^2 by least squares."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise MeasureError("a quadratic fit needs three points or more")
    sums = [sum(x ** power for x in xs) for power in range(5)]
    moments = [sum(y * x ** power for x, y in zip(xs, ys)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] + [moments[row]] for row in range(3)]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda row: abs(matrix[row][pivot]))
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        if abs(matrix[pivot][pivot]) < 1e-300:
            raise MeasureError("the points do not fix a quadratic")
        for row in range(3):
            if row != pivot:
                ratio = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - ratio * b for a, b in zip(matrix[row], matrix[pivot])]
    return tuple(matrix[row][3] / matrix[row][row] for row in range(3))


def read_raw_last(path):
    """{node: volts} at the last point of an ascii ngspice raw file, voltages only."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path} is not an ascii raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) != 3:
            raise MeasureError(f"{path}: unreadable variable line {line!r}")
        names.append((words[1], words[2]))
    numbers = " ".join(lines[values_at:]).split()
    if not numbers or len(numbers) % (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} words do not make whole points of {count} values")
    try:
        last = [float(word) for word in numbers[-count:]]
    except ValueError:
        raise MeasureError(f"{path}: not a number in the last point") from None
    return {name[2:-1]: value for (name, kind), value in zip(names, last)
            if kind == "voltage" and name.startswith("v(") and name.endswith(")")}


def initial_solution(log_text):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    lines = log_text.splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise MeasureError("the log holds no initial transient solution") from None
    levels = {}
    for line in lines[first + 1:]:
        words = line.split()
        if words[:1] == ["Source"]:
            break
        if len(words) != 2 or words == ["Node", "Voltage"] or not words[0].strip("-"):
            continue
        try:
            levels[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"unreadable level in the initial solution: {line.strip()}") from None
    if not levels:
        raise MeasureError("the initial solution holds no node")
    return levels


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
        raise MeasureError(f"ngspice failed on {deck.name} ({done.returncode}): {bad[:2]}; see {log}")


def run_table(folder, name, text, stop):
    """Runs the deck and reads the table that it writes, which must reach the stop time."""
    run_ngspice(folder, name, text)
    data = read_table(folder / f"{name}.dat")
    reached = data[next(iter(data))][-1]
    if reached < stop * 0.999:
        raise MeasureError(f"{name}.sp stopped at {reached:g} s of {stop:g} s; see {folder / name}.log")
    return data


def column(data, name):
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} in the results")
