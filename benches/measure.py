"""Converter measurements

Figures of the whole-converter benches, taken from ngspice's wrdata tables
and logs.  Every function refuses input that it cannot judge.
"""

import math
import re


class MeasureError(Exception):
    """The input cannot give the figure asked for."""


# Solver faults after which the run's waveforms are not the circuit's
SOLVER_FAULTS = re.compile(
    r"singular matrix|Transient op|gmin stepping failed|source stepping failed|"
    r"Timestep too small|simulation\(s\) aborted|doAnalyses: .*failed", re.I)


def check_log(text):
    """Raise on a log that shows a singular matrix or a transient operating point."""
    if not text.strip():
        raise MeasureError("the ngspice log is empty")
    found = SOLVER_FAULTS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise MeasureError(f"ngspice reports: {line.strip()}")


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no data")
    names = rows[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def _finite(values, what):
    values = list(values)
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError(f"{what} is empty or not finite")
    return values


def value_at(time, values, when):
    """Linear interpolation of a waveform at one time inside the run."""
    if not time or when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, edge):
    """Times at which a waveform crosses a level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (edge == "rise" and before < 0 <= after) or (edge == "fall" and before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def endpoint_inl(inputs, codes):
    """Largest distance of the codes from the line through the first and last input, in codes."""
    inputs, codes = _finite(inputs, "inputs"), _finite(codes, "codes")
    if len(inputs) != len(codes):
        raise MeasureError(f"{len(inputs)} inputs but {len(codes)} codes")
    if len(inputs) < 3:
        raise MeasureError("the endpoint line needs three points or more")
    pairs = sorted(zip(inputs, codes))
    (first_in, first_code), (last_in, last_code) = pairs[0], pairs[-1]
    if last_in == first_in:
        raise MeasureError("the inputs span no range")
    slope = (last_code - first_code) / (last_in - first_in)
    if slope <= 0:
        raise MeasureError("the codes do not rise with the input")
    return max(abs(code - (first_code + slope * (value - first_in))) for value, code in pairs)


def endpoint_lsb(inputs, codes):
    """Input step of one code along the endpoint line, in the inputs' unit."""
    inputs, codes = _finite(inputs, "inputs"), _finite(codes, "codes")
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise MeasureError("the endpoint line needs two matching points or more")
    pairs = sorted(zip(inputs, codes))
    (first_in, first_code), (last_in, last_code) = pairs[0], pairs[-1]
    if last_code <= first_code or last_in == first_in:
        raise MeasureError("the codes do not rise with the input")
    return (last_in - first_in) / (last_code - first_code)


def residual_ratio(steps, unit_step):
    """Largest capacitor replay step over the unit (C0) step, in LSB."""
    steps = _finite(steps, "replay steps")
    (unit_step,) = _finite([unit_step], "unit step")
    if abs(unit_step) < 1e-12:
        raise MeasureError("the unit step is zero, so the replay did not move C0")
    return max(abs(step) for step in steps) / abs(unit_step)


def average_power(time, rails, start, stop):
    """Mean power drawn from the rails over a window, in watts.

    rails: (volts, amps) waveform pairs, with the current drawn from the rail positive.
    """
    time = _finite(time, "time")
    if not rails:
        raise MeasureError("no rails given")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    total = 0.0
    for volts, amps in rails:
        volts, amps = _finite(volts, "rail voltage"), _finite(amps, "rail current")
        if not len(volts) == len(amps) == len(time):
            raise MeasureError("rail waveforms and time differ in length")
        power = [v * i for v, i in zip(volts, amps)]
        # Integrate over the window, cutting the end intervals.
        points = [(start, value_at(time, power, start))]
        points += [(t, p) for t, p in zip(time, power) if start < t < stop]
        points.append((stop, value_at(time, power, stop)))
        total += sum((t1 - t0) * (p0 + p1) / 2 for (t0, p0), (t1, p1) in zip(points, points[1:]))
    return total / (stop - start)


def decision_error(levels, decisions):
    """Largest input, in magnitude, on which the comparator decided against its sign; 0 if none.

    levels: differential inputs (top_p - top_n) just before each decision.
    decisions: True where the comparator found top_p above top_n.
    """
    levels = _finite(levels, "decision inputs")
    decisions = list(decisions)
    if len(decisions) != len(levels):
        raise MeasureError(f"{len(levels)} decision inputs but {len(decisions)} decisions")
    if not all(isinstance(d, bool) for d in decisions):
        raise MeasureError("decisions must be true or false")
    wrong = [abs(level) for level, high in zip(levels, decisions) if (level > 0) != high]
    return max(wrong, default=0.0)


def rail_margin(time, waveforms, rail, start, stop):
    """Smallest distance of the waveforms from ground and from the rail within a window, in volts.

    Negative where a waveform leaves the rails. rail: the rail's waveform, sampled with time.
    """
    time = _finite(time, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    rail = _finite(rail, "rail")
    if not waveforms:
        raise MeasureError("no waveforms given")
    margin = math.inf
    for values in waveforms:
        values = _finite(values, "waveform")
        if not len(values) == len(rail) == len(time):
            raise MeasureError("waveforms and time differ in length")
        inside = [(v, r) for t, v, r in zip(time, values, rail) if start <= t <= stop]
        if not inside:
            raise MeasureError("the window holds no samples")
        margin = min(margin, min(min(v, r - v) for v, r in inside))
    return margin


def bits_to_code(levels, threshold):
    """Unsigned code from bit voltages, most significant first."""
    levels = _finite(levels, "bit levels")
    code = 0
    for level in levels:
        code = 2 * code + (level > threshold)
    return code


def shifted_out(time, clock, mode, data, threshold, bits=48):
    """Bits read on a serial output at each rising clock edge while the mode line is high.

    The value is sampled a quarter period after each edge, ahead of the shift at the falling
    edge, and the first bit read is the most significant.
    """
    time = _finite(time, "time")
    starts = crossings(time, mode, threshold, "rise")
    ends = crossings(time, mode, threshold, "fall")
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise MeasureError("the mode line must rise once and fall once after it")
    edges = crossings(time, clock, threshold, "rise")
    if len(edges) < 2:
        raise MeasureError("the clock has too few edges")
    period = edges[1] - edges[0]
    inside = [t for t in edges if starts[0] < t < ends[0]]
    if len(inside) != bits:
        raise MeasureError(f"{len(inside)} clock edges while shifting, {bits} expected")
    value = 0
    for edge in inside:
        value = 2 * value + (value_at(time, data, edge + 0.25 * period) > threshold)
    return value
