#!/usr/bin/env python3
"""Model parameters from block simulations"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_cap_array  # noqa: E402
import gen_core  # noqa: E402

MODEL = ROOT / "model"
CORE = ROOT / "cells" / "daecal_core.spice"
NOISE_BENCH = ROOT / "benches" / "comparator_noise.sp"
KIT_LIBRARY = pathlib.Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_1")

# Mismatch draws
SEED = 2412
UNIT_COUNT = 400
UNIT_FREQ = 1e6
OFFSET_COUNT = 20
# Each comparator's offset is found by a binary search of its own input, as a converter's
# search finds a sample: after one period far below the range, the first trial is at zero and
# each decision moves the next trial by half the step before, down after a 1 and up after a 0.
# Eight trials reach plus or minus 15.9 mV with 0.0625 mV left, in nine clock periods where a
# ramp at 0.5 mV over that range took 61.
SEARCH_FIRST_MV = 8.0
SEARCH_STEPS = 8
FLUSH_MV = -20.0
# Each decision is sampled from 150 to 100 ns before the end of its period, while the output
# latch holds it, onto a hold capacitor that sets the next trials.
STROBE_NS = (150.0, 100.0)
HOLD_FF = 100.0
# The holds leak through their 1 TOhm by 2 uV of input over a search; the last step is 62.5 uV.
SEARCH_TOLERANCE = 10e-6
SYSTEMATIC_MV = 1.0
SYSTEMATIC_STEP_MV = 0.02
PERIOD_NS = 1428.6

# Array
HALVES = gen_core.HALVES
MEASURED_HALF = "p"
MAIN_LINES = gen_core.LINES
CDACS = gen_core.CDACS
MAIN_UNITS = 511
ARRAY_UNITS = 512
BRIDGE_UNITS = gen_cap_array.BRIDGE_UNITS


def cdac_bits(cdac):
    """Bits of one CDAC, highest first."""
    return tuple(range(gen_core.CDAC_BITS[cdac] - 1, -1, -1))


def cdac_units(cdac):
    """Units of a CDAC's bits, 63 or 127; the node adds the terminating unit."""
    return 2 ** gen_core.CDAC_BITS[cdac] - 1


def idle_code(cdac):
    return 2 ** (gen_core.CDAC_BITS[cdac] - 1)
ALPHA_RANGE = (0.05, 0.5)

# Line-step schedule within one slot (ns)
# After pre opens, Vcm recovers from the switches' charge through 1 kOhm and 100 pF, and every
# bottom plate at Vcm carries that tail onto the top plate, so the line waits 5 time constants.
SLOT_NS = 1650.0
PRE_OPEN_NS = 400.0
EDGE_NS = 900.0
BEFORE_NS = 880.0
AFTER_NS = 1620.0
RETURN_NS = 20.0
RISE_NS = 2.0

# Solver faults after which a run's results are not the circuit's
LOG_FAULTS = re.compile(
    r"singular matrix|Transient op|gmin stepping failed|source stepping failed|"
    r"Timestep too small|simulation\(s\) aborted|doAnalyses: .*failed|failed!|"
    r"^\s*error\b|not available or has zero length|no such vector|unknown subckt|"
    r"could not find|cannot open", re.I | re.M)
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")


class ParamsError(Exception):
    """A simulation failed or its output cannot give the parameter."""


# Simulator output

def check_log(text):
    """Raise on an empty ngspice log or one that reports an error or a solver fault."""
    if not text or not text.strip():
        raise ParamsError("the ngspice log is empty")
    found = LOG_FAULTS.search(text)
    if found:
        start = text.rfind("\n", 0, found.start()) + 1
        end = text.find("\n", found.end())
        line = text[start:end if end >= 0 else len(text)]
        raise ParamsError(f"ngspice reports: {line.strip()}")


def printed_values(text, names):
    """Values printed as 'name = number', the last one of each name."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", text, re.M):
        found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise ParamsError(f"no value printed for {name}")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise ParamsError(f"{name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(value):
            raise ParamsError(f"{name} is not finite")
        values[name] = value
    return values


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise ParamsError(f"{path} holds no data")
    names = rows[0]
    if len(set(names)) != len(names):
        raise ParamsError(f"{path}: repeated column names")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ParamsError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ParamsError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise ParamsError(f"{path}: values not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ParamsError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise ParamsError(f"the table has no column {name}")
    return table[name]


def value_at(time, values, when):
    """Linear interpolation of a waveform at one time inside the run."""
    if len(time) < 2 or when < time[0] or when > time[-1]:
        raise ParamsError(f"time {when:g} s lies outside the run")
    return float(np.interp(when, time, values))


# Spreads

def spread(values):
    """Mean, standard deviation (one degree of freedom less) and count of a sample."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ParamsError("a spread needs at least two values")
    if not np.all(np.isfinite(values)):
        raise ParamsError("a spread holds values that are not finite")
    return float(values.mean()), float(values.std(ddof=1)), len(values)


def unit_spread(capacitances):
    """Mean unit capacitance in fF and its relative standard deviation, from farads."""
    mean, sigma, count = spread(capacitances)
    if mean <= 0:
        raise ParamsError("the mean unit capacitance is not positive")
    return mean * 1e15, sigma / mean, count


def decisions(high, low, threshold):
    """Decisions (1: comp_p high) from the two buffered outputs sampled together."""
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    if high.shape != low.shape or high.ndim != 1 or not len(high):
        raise ParamsError("the two outputs hold different or no samples")
    if not (np.all(np.isfinite(high)) and np.all(np.isfinite(low))):
        raise ParamsError("an output sample is not finite")
    ones = high > threshold
    if np.any(ones == (low > threshold)):
        raise ParamsError("both outputs on one side of the threshold")
    return ones.astype(int)


def ramp_record(inputs, record):
    """The inputs and decisions of a ramp as arrays, once they are checked.

    The inputs must rise, the decisions be 0 or 1, and the record start at 0 and end at 1.
    """
    inputs = np.asarray(inputs, dtype=float)
    record = np.asarray(record)
    if inputs.ndim != 1 or inputs.shape != record.shape or len(inputs) < 2:
        raise ParamsError("inputs and decisions differ in length or are too short")
    if not np.all(np.isfinite(inputs)) or np.any(np.diff(inputs) <= 0):
        raise ParamsError("the inputs do not rise")
    if not np.all((record == 0) | (record == 1)):
        raise ParamsError("a decision is neither 0 nor 1")
    if record[0] != 0 or record[-1] != 1:
        raise ParamsError("the comparator never flips within the ramp")
    return inputs, record


# Line steps to model weights

class Line(NamedTuple):
    port: str
    half: str
    group: str
    key: object
    idle: int
    swing: str


def step_lines(half):
    """Every controller line of one half, with its idle level (0 or 1) and bottom-plate swing.

    Main lines and terminating units move from Vcm to Vref ('half'), CDAC bits between ground
    and Vref ('up' from ground, 'down' from Vref, by their level at the middle code).
    """
    lines = []
    for index, line in enumerate(MAIN_LINES):
        lines.append(Line(f"up_{half}{9 - index}", half, "main", line, 0, "half"))
    for cdac in CDACS:
        for bit in cdac_bits(cdac):
            port = f"cd_{half}{gen_core.cd_index(cdac, bit)}"
            idle = 0 if (idle_code(cdac) >> bit) & 1 else 1
            lines.append(Line(port, half, "cdac", (cdac, bit), idle, "up" if idle else "down"))
    for cdac in CDACS:
        lines.append(Line(f"ctu_{half}{gen_core.ct_index(cdac)}", half, "term", cdac, 0, "half"))
    return lines


def swing(kind, vref, vcm):
    """Bottom-plate move of a line in volts."""
    moves = {"half": vref - vcm, "up": vref, "down": -vref}
    if kind not in moves:
        raise ParamsError(f"unknown swing {kind}")
    return moves[kind]


def _positive_finite(values, what):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ParamsError(f"{what}: a value is not finite")
    if sum(values) <= 0:
        raise ParamsError(f"{what}: the steps do not add up to a positive step")
    return values


def main_weights(gains):
    """Weights of C8..C0 and Cd in units, C8..C0 scaled to 511, from steps per volt."""
    if len(gains) != len(MAIN_LINES):
        raise ParamsError(f"expected {len(MAIN_LINES)} main lines, got {len(gains)}")
    gains = _positive_finite(gains, "main lines")
    total = sum(_positive_finite(gains[:9], "C8..C0"))
    return [MAIN_UNITS * gain / total for gain in gains]


def cdac_weights(bit_gains, term_gain, cdac):
    """Bit weights of one CDAC scaled to its 63 or 127 units, and its terminating unit on that scale."""
    if len(bit_gains) != len(cdac_bits(cdac)):
        raise ParamsError(f"expected {len(cdac_bits(cdac))} bits of CDAC{cdac}, got {len(bit_gains)}")
    bit_gains = _positive_finite(bit_gains, "CDAC bits")
    if not math.isfinite(term_gain):
        raise ParamsError("terminating unit: the step is not finite")
    total = sum(bit_gains)
    units = cdac_units(cdac)
    return [units * gain / total for gain in bit_gains], units * term_gain / total


def bridge_coupling(bit_gains, main_gains, cdac):
    """Top-plate step of one CDAC unit over that of one main unit, at equal swing."""
    bits = _positive_finite(bit_gains, "CDAC bits")
    main = _positive_finite(main_gains[:9], "main lines")
    return (sum(bits) / cdac_units(cdac)) / (sum(main) / MAIN_UNITS)


def cdac_parasitic_ff(alpha, unit_ff, cdac):
    """CDAC node to ground beyond its units and bridge, from alpha = Cb / (Cnode + Cb + Cpx)."""
    if not (math.isfinite(alpha) and alpha > 0 and math.isfinite(unit_ff) and unit_ff > 0):
        raise ParamsError("alpha and the unit must be positive and finite")
    bridge = BRIDGE_UNITS[cdac] * unit_ff
    return bridge / alpha - bridge - (cdac_units(cdac) + 1) * unit_ff


def top_parasitic_ff(unit_gain, alphas, unit_ff):
    """Top plate beyond 512 main units and the bridges, from one main unit's step per volt.

    alphas maps each CDAC to its coupling. The step is Cu / Ceff, with
    Ceff = Ctot - sum(Cb^2 / Cx) and Cb^2 / Cx = Cb * alpha.
    """
    if not (math.isfinite(unit_gain) and unit_gain > 0 and math.isfinite(unit_ff) and unit_ff > 0):
        raise ParamsError("the unit step and the unit must be positive and finite")
    if not alphas or not all(math.isfinite(alpha) and alpha > 0 for alpha in alphas.values()):
        raise ParamsError("the bridge couplings must be positive and finite")
    bridges = {cdac: BRIDGE_UNITS[cdac] * unit_ff for cdac in alphas}
    total = unit_ff / unit_gain + sum(bridges[cdac] * alpha for cdac, alpha in alphas.items())
    return total - ARRAY_UNITS * unit_ff - sum(bridges.values())


def half_parameters(half, steps, vref, vcm, unit_ff):
    """Weights, couplings and parasitics of one half from its lines' top-plate steps (V)."""
    gains = {}
    for line in step_lines(half):
        if line.port not in steps:
            raise ParamsError(f"no step for {line.port}")
        gains[(line.group, line.key)] = steps[line.port] / swing(line.swing, vref, vcm)

    params = {}
    main = [gains[("main", line)] for line in MAIN_LINES]
    for line, weight in zip(MAIN_LINES, main_weights(main)):
        params[f"w_{half}_{line}"] = weight

    alphas = {}
    for cdac in CDACS:
        bits = [gains[("cdac", (cdac, bit))] for bit in cdac_bits(cdac)]
        weights, term = cdac_weights(bits, gains[("term", cdac)], cdac)
        for bit, weight in zip(cdac_bits(cdac), weights):
            params[f"c_{half}_{cdac}_{bit}"] = weight
        params[f"c_{half}_{cdac}_t"] = term
        alpha = bridge_coupling(bits, main, cdac)
        alphas[cdac] = alpha
        params[f"alpha_{half}_{cdac}"] = alpha
        params[f"xpar_{half}_{cdac}_ff"] = cdac_parasitic_ff(alpha, unit_ff, cdac)

    unit_gain = sum(main[:9]) / MAIN_UNITS
    params[f"top_{half}_ff"] = top_parasitic_ff(unit_gain, alphas, unit_ff)
    return params


def check_bounds(params, nominal):
    """Raise on a gross fault: a weight below zero, a zero spread, alpha out of range."""
    for name, value in params.items():
        if not math.isfinite(value):
            raise ParamsError(f"{name} is not finite")
        if re.fullmatch(r"[wc]_[pn]_.*", name) and value < 0:
            raise ParamsError(f"{name} = {value:.6g} is negative")
        if name.startswith("alpha_") and not ALPHA_RANGE[0] <= value <= ALPHA_RANGE[1]:
            raise ParamsError(f"{name} = {value:.6g} lies outside {ALPHA_RANGE}")
    if not nominal:
        for name in ("unit_sigma", "offset_sigma_mv"):
            if params.get(name, 0) <= 0:
                raise ParamsError(f"{name} is zero: the mismatch section was not loaded")


# Decks

def fill(template, **values):
    """Replace every @NAME@ of a deck template; every one must be given and used."""
    used = set()

    def replace(match):
        name = match.group(1)
        if name not in values:
            raise ParamsError(f"template field @{name}@ has no value")
        used.add(name)
        return str(values[name])

    text = PLACEHOLDER.sub(replace, template)
    unused = set(values) - used
    if unused:
        raise ParamsError(f"template lacks the fields {sorted(unused)}")
    return text


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    switch = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.I | re.M)
    if len(switch.findall(text)) != 1:
        raise ParamsError("the header does not set MC_MM_SWITCH=0 exactly once")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = re.sub(r"(?im)^(\s*\.options?\b.*?)\s+seed\s*=\s*\S+", r"\1", text)
    text = re.sub(r"(?im)^\s*\.options?\s*$\n?", "", text)
    lines = text.split("\n")
    return "\n".join([lines[0], f".option seed={seed}", *lines[1:]])


def kit_subcircuits(library, names):
    """The named subcircuits, copied from the kit's cell library."""
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", library,
                          re.I | re.M | re.S)
        if not match:
            raise ParamsError(f"the kit library lacks {name}")
        blocks.append(match.group(0))
    return "* kit cells\n" + "\n\n".join(blocks) + "\n"


def noise_deck(bench, includes, tail):
    """The comparator noise bench without its cell include, on the run's models and cells."""
    lines = bench.split("\n")
    cell = [index for index, line in enumerate(lines)
            if re.fullmatch(r"\s*\.include\s+\S*comparator\.spice\s*", line, re.I)]
    if len(cell) != 1:
        raise ParamsError("the noise bench does not include comparator.spice exactly once")
    del lines[cell[0]]
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(controls) != 1 or len(ends) != 1:
        raise ParamsError("the noise bench has no single .control section and .end")
    lines.insert(ends[0], tail)
    lines.insert(controls[0] + 1, "set num_threads=1")
    return "\n".join([lines[0], *includes, *lines[1:]])


def corner_tail(settings):
    # The bench sets its own vdd, vref and vcm; the corner's come last and win.
    return f".param vdd={settings['vdd']} vref={settings['vref']} vcm={settings['vcm']}"


def unit_deck(header):
    template = (MODEL / "unit_spread.sp").read_text()
    units, saves, prints = [], [], []
    for index in range(UNIT_COUNT):
        units.append(f"xunit{index} drive meter{index} sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
        units.append(f"vmeter{index} meter{index} 0 0")
        saves.append(f"i(vmeter{index})")
        prints.append(f"let cap{index} = mag(i(vmeter{index}))/(2*pi*{UNIT_FREQ:g})")
        prints.append(f"print cap{index}")
    return fill(template, HEADER=header, UNITS="\n".join(units), SAVES=wrap_points(saves),
                FREQ=f"{UNIT_FREQ:g}", PRINTS="\n".join(prints))


def ramp_inputs(span_mv, step_mv):
    """The differential inputs of an offset ramp in V, one a clock period."""
    count = int(round(2 * span_mv / step_mv)) + 1
    return (-span_mv + step_mv * np.arange(count)) * 1e-3


def ramp_points(inputs, sign):
    """PWL points of one comparator input, sign +1 for inp and -1 for inn."""
    points = [f"0 {{vcm{sign * inputs[0] / 2:+.9g}}}"]
    for index in range(1, len(inputs)):
        # Each input holds from 5% into its period, so it is settled before the clock rises.
        start = (index + 0.05) * PERIOD_NS
        points += [f"{start:.6g}n {{vcm{sign * inputs[index - 1] / 2:+.9g}}}",
                   f"{start + RISE_NS:.6g}n {{vcm{sign * inputs[index] / 2:+.9g}}}"]
    return points


def systematic_inputs():
    """The fine ramp about zero, after one flush period at FLUSH_MV.

    The first decision after the operating point is taken with the output latch metastable,
    whose resolving edge kicks the set nodes by more than the fine ramp's millivolt, so that
    decision is given a large input, as is the first of a search.
    """
    return np.r_[FLUSH_MV * 1e-3, ramp_inputs(SYSTEMATIC_MV, SYSTEMATIC_STEP_MV)]


def comparator_lines(index, inp, inn):
    """Comparator index of an offset deck on the inputs inp and inn, with its output buffers."""
    return [f"xcmp{index} {inp} {inn} ck outp{index} outn{index} avdd 0 comparator",
            f"xlp{index} outp{index} 0 0 avdd avdd dp{index} sky130_fd_sc_hd__buf_1",
            f"xln{index} outn{index} 0 0 avdd avdd dn{index} sky130_fd_sc_hd__buf_1"]


def comparator_deck(header, netlist, kit, name, stimulus, instances, vectors, count, steps,
                    start=""):
    """An offset deck of count comparators over steps clock periods (model/comparator_offset.sp)."""
    template = (MODEL / "comparator_offset.sp").read_text()
    return fill(template, HEADER=header, NETLIST=netlist, KIT=kit,
                CLOCK_DELAY=f"{0.25 * PERIOD_NS:.6g}n", CLOCK_HIGH=f"{0.5 * PERIOD_NS - 2:.6g}n",
                PERIOD=f"{PERIOD_NS:.6g}n", STIMULUS="\n".join(stimulus),
                INSTANCES="\n".join(instances), SAVES=wrap_points(vectors),
                VECTORS=wrap_points(vectors), COUNT=count, NAME=name, STEPS=steps,
                STOP=f"{steps * PERIOD_NS:.6g}n", MAXSTEP="50n", START=start)


def offset_deck(header, netlist, kit, name, inputs, count):
    """Count comparators on one differential ramp about vcm, one step a clock period."""
    stimulus = ["* differential ramp about vcm, one step per clock period",
                f"vrampp inp 0 pwl({wrap_points(ramp_points(inputs, 1))})",
                f"vrampn inn 0 pwl({wrap_points(ramp_points(inputs, -1))})"]
    instances, vectors = [], []
    for index in range(count):
        instances += comparator_lines(index, "inp", "inn")
        vectors += [f"v(dp{index})", f"v(dn{index})"]
    return comparator_deck(header, netlist, kit, name, stimulus, instances, vectors, count,
                           len(inputs))


def search_steps_mv():
    """The search's steps in mV, the first at SEARCH_FIRST_MV and each half the one before."""
    return [SEARCH_FIRST_MV / 2 ** index for index in range(SEARCH_STEPS)]


def search_trials(record):
    """Trial inputs in V of a search whose decisions (1: comp_p high) are record, and the
    input that would follow the last, which is the search's estimate of the threshold."""
    record = np.asarray(record)
    if record.shape != (SEARCH_STEPS,) or not np.all((record == 0) | (record == 1)):
        raise ParamsError(f"a search needs {SEARCH_STEPS} decisions of 0 or 1")
    trials = [0.0]
    for step, decision in zip(search_steps_mv(), record):
        trials.append(trials[-1] + step * (1e-3 if decision == 0 else -1e-3))
    return np.array(trials[:-1]), trials[-1]


def search_timing():
    """PWL sources of the flush, strobe and step-enable nodes, 0 to 1 V."""
    def pwl(points):
        return "pwl(" + " ".join(f"{time:.6g}n {level}" for time, level in points) + ")"

    # Inputs move 5% into a period, as on the ramp decks.
    first = 0.05 * PERIOD_NS
    lines = [f"vfl fl 0 {pwl([(0, 1), (PERIOD_NS + first, 1), (PERIOD_NS + first + RISE_NS, 0)])}"]
    for index in range(SEARCH_STEPS):
        # Trial index is taken in period index + 1, after the flush period.
        end = (index + 2) * PERIOD_NS
        on, off = end - STROBE_NS[0], end - STROBE_NS[1]
        lines.append(f"vstrobe{index} strobe{index} 0 "
                     f"{pwl([(0, 0), (on, 0), (on + RISE_NS, 1), (off, 1), (off + RISE_NS, 0)])}")
        start = end + first
        lines.append(f"ven{index} en{index} 0 {pwl([(0, 0), (start, 0), (start + RISE_NS, 1)])}")
    return lines


def search_instance(index):
    """One comparator of a search deck with its loads, holds and input sources."""
    lines = comparator_lines(index, f"inp{index}", f"inn{index}")
    terms = [f"{FLUSH_MV * 1e-3:.6g}*v(fl)"]
    for bit, step in enumerate(search_steps_mv()):
        hold = f"h{index}_{bit}"
        lines += [f"bh{index}_{bit} 0 {hold} i = 1m*v(strobe{bit})*(v(dp{index})-v({hold}))",
                  f"ch{index}_{bit} {hold} 0 {HOLD_FF:g}f",
                  f"rh{index}_{bit} {hold} 0 1T"]
        terms.append(f"{step * 1e-3:.6g}*v(en{bit})*(1-2*v({hold})/{{vdd}})")
    difference = " + ".join(terms)
    lines += [f"bip{index} inp{index} 0 v = {{vcm}} + 0.5*({difference})",
              f"bin{index} inn{index} 0 v = {{vcm}} - 0.5*({difference})"]
    return lines


SEARCH_NOTES = [
    "* Timing, common to every comparator (0 to 1 V): fl holds the flush input through the first",
    "* period, strobe<i> samples decision i late in its period, en<i> adds its step from early in",
    "* the next period. Each comparator has one hold capacitor a decision, which charges through",
    "* a current of 1 mS times the strobe (0.1 ns with 100 fF) and keeps its charge while the",
    "* strobe is low; the 1 TOhm keeps the node from floating.",
    "* The operating point of twenty latches, each at rest between its two states, failed to",
    "* converge at ss_cold, so the run starts from zero (uic); the flush period settles every",
    "* latch and hold before the first trial."]


def search_deck(header, netlist, kit, name="offset_spread", count=OFFSET_COUNT):
    """Count comparators, each searching its own input (search_instance), from zero (uic)."""
    instances, vectors = [], []
    for index in range(count):
        instances += search_instance(index)
        vectors += [f"v(dp{index})", f"v(dn{index})", f"v(inp{index})", f"v(inn{index})"]
    return comparator_deck(header, netlist, kit, name, SEARCH_NOTES + search_timing(), instances,
                           vectors, count, SEARCH_STEPS + 1, start=" uic")


def wrap_points(points, width=8):
    rows = [" ".join(points[start:start + width]) for start in range(0, len(points), width)]
    return "\n+ ".join(rows)


def step_schedule():
    """Lines of the measured half in slot order, with a slot at each end in which no line moves.

    The halves are one netlist mirrored, and their steps agreed within 2e-5 when both were
    measured, so the other half takes the measured half's steps (mirrored_steps)."""
    return [None, *step_lines(MEASURED_HALF), None]


def mirrored_steps(steps):
    """The measured half's steps, and the same steps under the other half's port names."""
    out = dict(steps)
    for half in HALVES:
        if half == MEASURED_HALF:
            continue
        for measured, other in zip(step_lines(MEASURED_HALF), step_lines(half)):
            if measured.port not in steps:
                raise ParamsError(f"no step of {measured.port}")
            out[other.port] = steps[measured.port]
    return out


def slot_move(slot, idle, moved):
    """PWL points of a line that moves in its slot and returns while the next slot is parked."""
    edge = slot * SLOT_NS + EDGE_NS
    back = (slot + 1) * SLOT_NS + RETURN_NS
    return [f"{edge:.6g}n {idle}", f"{edge + RISE_NS:.6g}n {moved}",
            f"{back:.6g}n {moved}", f"{back + RISE_NS:.6g}n {idle}"]


def step_deck(name, header, netlist, kit, slots, moves, extra="* no added capacitor"):
    """The core on the slot schedule: moves gives the (idle, moved) levels and slot of each moving
    port, every other line rests at its level for code 32."""
    resting = {line.port: line.idle for half in HALVES for line in step_lines(half)}
    level = {0: "0", 1: "{vdd}"}

    # Park the top plates and CDAC nodes at the start of every slot
    pre = ["0 {vdd}"]
    for slot in range(slots):
        opened = slot * SLOT_NS + PRE_OPEN_NS
        closed = (slot + 1) * SLOT_NS
        pre += [f"{opened:.6g}n {{vdd}}", f"{opened + RISE_NS:.6g}n 0",
                f"{closed:.6g}n 0", f"{closed + RISE_NS:.6g}n {{vdd}}"]

    sources = []
    for port in gen_core.control_ports():
        if port == "pre":
            source = "pwl(" + wrap_points(pre) + ")"
        elif port in moves:
            slot, idle, moved = moves[port]
            source = "pwl(" + " ".join([f"0 {idle}", *slot_move(slot, idle, moved)]) + ")"
        else:
            source = f"dc {level[resting.get(port, 0)]}"
        sources.append(f"vl_{port} {port}_s 0 {source}")
        sources.append(f"rl_{port} {port}_s {port} {gen_core.LINE_OHMS}")

    rails = {"vdd": "avdd", "vdc": "avdd", "vref": "avref", "vcm": "avcm", "vdl": "dvdd", "vss": "0"}
    nodes = [rails.get(port, port) for port in gen_core.core_ports()]
    instance = gen_core.wrap(nodes, "xcore")
    instance[-1] += " daecal_core"
    return fill((MODEL / "line_steps.sp").read_text(), NAME=name, HEADER=header, NETLIST=netlist,
                KIT=kit, CORE=CORE, LINES="\n".join(sources), CORE_INSTANCE="\n".join(instance),
                EXTRA=extra, SLOTS=slots, STOP=f"{slots * SLOT_NS:.6g}n", MAXSTEP="20n")


def line_deck(header, netlist, kit):
    schedule = step_schedule()
    level = {0: "0", 1: "{vdd}"}
    moves = {line.port: (slot, level[line.idle], level[1 - line.idle])
             for slot, line in enumerate(schedule) if line}
    return step_deck("line_steps", header, netlist, kit, len(schedule), moves)


def slot_moves(time, plates, schedule):
    """Each slot's top-plate move on both halves, and each half's mean move in the quiet slots."""
    time = np.asarray(time, dtype=float)
    raw = []
    for slot in range(len(schedule)):
        start = slot * SLOT_NS * 1e-9
        moves = {}
        for half in HALVES:
            if half not in plates:
                raise ParamsError(f"no top-plate waveform of the {half} half")
            before = value_at(time, plates[half], start + BEFORE_NS * 1e-9)
            after = value_at(time, plates[half], start + AFTER_NS * 1e-9)
            moves[half] = after - before
        raw.append(moves)
    quiet = [moves for line, moves in zip(schedule, raw) if line is None]
    if not quiet:
        raise ParamsError("the schedule has no slot without a moving line")
    drift = {half: float(np.mean([moves[half] for moves in quiet])) for half in HALVES}
    return raw, drift


def line_steps(time, plates, schedule):
    """Top-plate step of every line on its own half (V), keyed by port, and each half's drift.

    A slot's step is the top plate at AFTER_NS less that at BEFORE_NS. The mean step of the
    slots in which no line moves is the drift, and is taken off every step of that half.
    """
    raw, drift = slot_moves(time, plates, schedule)
    steps = {}
    for line, moves in zip(schedule, raw):
        if line is not None:
            if line.port in steps:
                raise ParamsError(f"{line.port} moves in two slots")
            steps[line.port] = moves[line.half] - drift[line.half]
    return steps, drift


# Balance steps

EXTRA_SLOTS = ("up_n9", "dn_n9", "extra_up", "extra_dn")


def bench_capacitor(deck):
    """Name and device of the capacitor that a deck adds from top_n to c8_n at its top level."""
    text = re.sub(r"\n\+", " ", deck)
    text = re.sub(r"^\s*\.subckt\b.*?^\s*\.ends\b.*?$", "", text, flags=re.I | re.M | re.S)
    found = re.findall(r"^\s*([xc]\S*)\s+top_n\s+c8_n\s+(\S.*?)\s*$", text, re.I | re.M)
    if len(found) != 1:
        raise ParamsError(f"the deck adds {len(found)} capacitors from top_n to c8_n, not one")
    name, device = found[0]
    return name, " ".join(device.split())


def balance_schedule(extra):
    """Slot names of the balance deck, with a slot at each end in which nothing moves.

    Every main line of the p half steps down from Vcm to ground. With the bench's capacitor, the
    n half's C8 steps up and down and then the capacitor's own node does, on the same plate.
    """
    slots = [f"dn_p{9 - index}" for index in range(len(MAIN_LINES))]
    if extra:
        slots += EXTRA_SLOTS
    return [None, *slots, None]


def balance_deck(header, netlist, kit, extra=None):
    """The core with the balance schedule; extra is the (name, device) of the bench's capacitor."""
    schedule = balance_schedule(extra)
    moving = {name: slot for slot, name in enumerate(schedule) if name}
    moves = {port: (slot, "0", "{vdd}") for port, slot in moving.items() if not port.startswith("extra")}

    # Drive the added capacitor's own node from Vcm to Vref and to ground
    added = "* no added capacitor"
    if extra:
        name, device = extra
        points = ["0 {vcm}", *slot_move(moving["extra_up"], "{vcm}", "{vref}"),
                  *slot_move(moving["extra_dn"], "{vcm}", "0")]
        added = "\n".join([f"vextra extra_n 0 pwl({' '.join(points)})",
                           f"{name} top_n extra_n {device}"])
    return step_deck("balance_steps", header, netlist, kit, len(schedule), moves, added)


def balance_steps(time, plates, schedule):
    """Step of every slot on its own half (V), less that half's drift in the quiet slots."""
    own = {name: ("p" if name.startswith("dn_p") else "n") for name in schedule if name}
    raw, drift = slot_moves(time, plates, schedule)
    return {name: moves[own[name]] - drift[own[name]] for name, moves in zip(schedule, raw) if name}


def balanced(steps, down, vref, vcm):
    """Main-line steps rescaled to the gain of a full swing from ground to Vref.

    The top plate's capacitance rises with its voltage, so a line's step up from Vcm comes out
    short and its step down long, by a share that grows with the step. A conversion moves the
    two halves in opposite directions and sees the mean, which is what the weights must carry.
    The p half's downward steps serve both halves.
    """
    share = (vref - vcm) / vref
    out = dict(steps)
    for index in range(len(MAIN_LINES)):
        bit = 9 - index
        up, fall = steps.get(f"up_p{bit}"), down.get(f"dn_p{bit}")
        if up is None or fall is None:
            raise ParamsError(f"no upward and downward step of main line {bit} of the p half")
        if not (math.isfinite(up) and math.isfinite(fall) and up > 0 > fall):
            raise ParamsError(f"main line {bit} does not step up and down ({up:.6g}, {fall:.6g} V)")
        factor = (1 - fall / up) * share
        for half in HALVES:
            port = f"up_{half}{bit}"
            if port in steps:
                out[port] = steps[port] * factor
    return out


def extra_units(down, weight):
    """The bench's added C8 capacitor in the model's units, from its steps beside C8's."""
    missing = [name for name in EXTRA_SLOTS if name not in down]
    if missing:
        raise ParamsError(f"no step for {', '.join(missing)}")
    c8 = down["up_n9"] - down["dn_n9"]
    added = down["extra_up"] - down["extra_dn"]
    if not (math.isfinite(c8) and math.isfinite(added) and c8 > 0 and added > 0):
        raise ParamsError(f"the C8 and added steps are not both positive ({c8:.6g}, {added:.6g} V)")
    return weight * added / c8


def period_ends(first, count):
    """Moments in s of count period ends from the end of period first, where linearize put its
    points and where each reading of an offset deck is taken."""
    return (np.arange(count) + first + 1) * PERIOD_NS * 1e-9


def readings(table, name, moments):
    time = column(table, "time")
    return np.array([value_at(time, column(table, name), moment) for moment in moments])


def decisions_at(table, index, moments, threshold):
    """Decisions of comparator index of an offset deck at the given moments."""
    return decisions(readings(table, f"v(dp{index})", moments),
                     readings(table, f"v(dn{index})", moments), threshold)


def ramp_decisions(table, inputs, index, threshold):
    """Decisions of comparator index along a ramp deck's inputs, one a clock period."""
    return decisions_at(table, index, period_ends(0, len(inputs)), threshold)


# Runs

def environment():
    """The corner's settings from signoff's environment, voltages and temperature as floats."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParamsError(f"the environment lacks {', '.join(missing)}")
    settings = {name.replace("SIGNOFF_", "").lower(): os.environ[name] for name in names}
    for name in ("vdd", "temp", "vref", "vcm"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise ParamsError(f"SIGNOFF_{name.upper()} = {settings[name]} is not a number") from None
        if not math.isfinite(settings[name]):
            raise ParamsError(f"SIGNOFF_{name.upper()} is not finite")
    return settings


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(folder, name, process, outputs=()):
    code = process.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code:
        raise ParamsError(f"{name}: ngspice exited with {code} (see {name}.log)")
    try:
        check_log(text)
    except ParamsError as error:
        raise ParamsError(f"{name}: {error}") from None
    for output in outputs:
        if not (folder / output).is_file():
            raise ParamsError(f"{name}: ngspice wrote no {output}")
    return text


def run(folder, name, text, outputs=()):
    return finish(folder, name, start(folder, name, text), outputs)


def measure_units(folder, header):
    text = run(folder, "unit_spread", unit_deck(header))
    capacitances = printed_values(text, [f"cap{index}" for index in range(UNIT_COUNT)])
    return unit_spread(list(capacitances.values()))


def searched_offsets_mv(table, count, threshold):
    """Offset of every comparator of a search deck in mV: the input (top_p - top_n) at which
    comp_p turns high.

    A positive offset means that the comparator needs top_p above top_n by that much, as in
    the model's decision comp_n = (top_n - top_p + offset) > 0.

    The decisions and the deck's own inputs are read at the end of each trial's period, where
    linearize put its points, and the inputs must be the trials that the decisions give, to
    SEARCH_TOLERANCE: a deck that does not follow its decisions fails. A search whose decisions
    all agree ran out of its range.
    """
    # Trial 0 is taken in period 1, after the flush period.
    moments = period_ends(1, SEARCH_STEPS)
    offsets = []
    for index in range(count):
        try:
            record = decisions_at(table, index, moments, threshold)
            if np.all(record == record[0]):
                raise ParamsError(f"every decision is {record[0]}: the threshold lies beyond "
                                  f"the search's {2 * SEARCH_FIRST_MV:g} mV")
            trials, estimate = search_trials(record)
            applied = (readings(table, f"v(inp{index})", moments)
                       - readings(table, f"v(inn{index})", moments))
            if np.max(np.abs(applied - trials)) > SEARCH_TOLERANCE:
                raise ParamsError("the deck's inputs did not follow its decisions")
            offsets.append(1e3 * estimate)
        except ParamsError as error:
            raise ParamsError(f"comparator {index}: {error}") from None
    return offsets


def measure_offsets(folder, header, netlist, kit, threshold):
    run(folder, "offset_spread", search_deck(header, netlist, kit), ["offset_spread.dat"])
    table = read_table(folder / "offset_spread.dat")
    return spread(searched_offsets_mv(table, OFFSET_COUNT, threshold))


def flip_span(inputs, record):
    """Centre and width of the band in which a comparator's decisions turn from 0 to 1.

    A comparator that remembers its last decision alternates while the input is within that
    memory of its threshold, so on a fine ramp the record may change several times. The band
    runs from midway before the first 1 to midway after the last 0, and its centre is the
    threshold; a record that changes once gives the midpoint of that change and a width of
    zero. The record must start at 0 and end at 1, and the band may take at most half the ramp.
    """
    inputs, record = ramp_record(inputs, record)
    first_one = int(np.flatnonzero(record == 1)[0])
    last_zero = int(np.flatnonzero(record == 0)[-1])
    low = (inputs[first_one - 1] + inputs[first_one]) / 2
    high = (inputs[last_zero] + inputs[last_zero + 1]) / 2
    low, high = min(low, high), max(low, high)
    if high - low > (inputs[-1] - inputs[0]) / 2:
        raise ParamsError(f"the decisions alternate over {1e3 * (high - low):.3g} mV, "
                          "half the ramp or more")
    return float((low + high) / 2), float(high - low)


def systematic_offset(folder, threshold):
    """Offset and memory of one comparator without mismatch in mV, from the finished fine ramp.

    The memory is the width of the band in which the decisions alternate (flip_span).
    """
    table = read_table(folder / "offset_systematic.dat")
    inputs = systematic_inputs()
    centre, width = flip_span(inputs, ramp_decisions(table, inputs, 0, threshold))
    return 1e3 * centre, 1e3 * width


def measure_noise(folder, header, netlist, kit, settings):
    includes = [f".include {header}", f".include {netlist}", f".include {kit}"]
    deck = noise_deck(NOISE_BENCH.read_text(), includes, corner_tail(settings))
    text = run(folder, "comparator_noise", deck)
    if re.search(r"Using KLU", text):
        raise ParamsError("comparator_noise: ran on KLU, which breaks .noise")
    return printed_values(text, ["noise_mv"])["noise_mv"]


def measure(nominal, extra=None):
    """Every model parameter at the corner in the environment, as a dict of floats.

    With extra, the (name, device) of a bench's capacitor from top to C8 of each half, the
    parameters also hold that capacitor in the model's units (extra_c8_units).
    """
    settings = environment()
    folder = pathlib.Path(settings["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(settings["header"]).resolve()
    netlist = pathlib.Path(settings["netlist"]).resolve()

    # Copy the kit cells that the netlist lacks
    library = (pathlib.Path(settings["pdk_root"]) / KIT_LIBRARY).read_text()
    defined = netlist.read_text().lower()
    needed = [cell for cell in KIT_CELLS if f".subckt {cell} " not in defined]
    kit = folder / "kit_cells.spice"
    kit.write_text(kit_subcircuits(library, needed) if needed else "* kit cells\n")

    # Start the line steps, the longest run, beside the others
    print(f"line_steps: {len(step_schedule())} slots through the core", flush=True)
    lines_run = start(folder, "line_steps", line_deck(header, netlist, kit))
    print(f"balance_steps: {len(balance_schedule(extra))} slots through the core", flush=True)
    balance_run = start(folder, "balance_steps", balance_deck(header, netlist, kit, extra))
    params = {"vref": settings["vref"], "vcm": settings["vcm"]}
    systematic_run = None
    try:
        if nominal:
            # A nominal model has no mismatch, and a transient carries no device noise.
            print(f"unit_spread: {UNIT_COUNT} units, nominal", flush=True)
            unit_ff, _, count = measure_units(folder, header)
            params.update(unit_ff=unit_ff, unit_sigma=0.0, unit_count=float(count),
                          offset_sigma_mv=0.0, offset_mean_mv=0.0, offset_count=0.0,
                          noise_mv=0.0)
        else:
            # The nominal comparator's offset is that of its drawing alone.
            inputs = systematic_inputs()
            print(f"offset_systematic: one comparator without mismatch, {len(inputs)} clock periods",
                  flush=True)
            systematic_run = start(folder, "offset_systematic",
                                   offset_deck(header, netlist, kit, "offset_systematic", inputs, 1))
            spread_header = folder / "header_mismatch.spice"
            spread_header.write_text(mismatch_header(header.read_text(), SEED))
            print(f"unit_spread: {UNIT_COUNT} units with mismatch, seed {SEED}", flush=True)
            unit_ff, sigma, count = measure_units(folder, spread_header)
            params.update(unit_ff=unit_ff, unit_sigma=sigma, unit_count=float(count))

            print(f"offset_spread: {OFFSET_COUNT} comparators with mismatch, a search of "
                  f"{SEARCH_STEPS + 1} clock periods each", flush=True)
            mean, sigma, count = measure_offsets(folder, spread_header, netlist, kit,
                                                 settings["vdd"] / 2)
            params.update(offset_sigma_mv=sigma, offset_mean_mv=mean, offset_count=float(count))

            print("comparator_noise: .noise estimate", flush=True)
            params["noise_mv"] = measure_noise(folder, header, netlist, kit, settings)

            print("offset_systematic: waiting", flush=True)
            finish(folder, "offset_systematic", systematic_run, ["offset_systematic.dat"])
            offset, memory = systematic_offset(folder, settings["vdd"] / 2)
            params.update(offset_systematic_mv=offset, offset_memory_mv=memory)

        print("line_steps: waiting", flush=True)
        finish(folder, "line_steps", lines_run, ["line_steps.dat"])
        finish(folder, "balance_steps", balance_run, ["balance_steps.dat"])
    finally:
        for process in (lines_run, balance_run, systematic_run):
            if process is None:
                continue
            if process.poll() is None:
                process.kill()
                process.wait()

    # Turn the steps into weights
    table = read_table(folder / "line_steps.dat")
    plates = {half: column(table, f"v(top_{half})") for half in HALVES}
    steps, drift = line_steps(column(table, "time"), plates, step_schedule())
    steps = mirrored_steps(steps)
    print("line_steps: drift with no line moving " +
          ", ".join(f"{half} {1e6 * drift[half]:.3f} uV" for half in HALVES), flush=True)
    table = read_table(folder / "balance_steps.dat")
    plates = {half: column(table, f"v(top_{half})") for half in HALVES}
    down = balance_steps(column(table, "time"), plates, balance_schedule(extra))
    print(f"balance_steps: C8 of the p half steps {1e3 * steps['up_p9']:.4f} mV up and "
          f"{1e3 * down['dn_p9']:.4f} mV down", flush=True)
    steps = balanced(steps, down, settings["vref"], settings["vcm"])
    for half in HALVES:
        params.update(half_parameters(half, steps, settings["vref"], settings["vcm"], unit_ff))
    if extra:
        params["extra_c8_units"] = extra_units(down, params["w_n_8"])
        print(f"balance_steps: added C8 capacitor {params['extra_c8_units']:.4f} units", flush=True)
    check_bounds(params, nominal)
    return params


def write(params, path):
    """Write the parameters as one name and value a line, the form the model reads."""
    pathlib.Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))


def main():
    parser = argparse.ArgumentParser(description="Model parameters from block simulations")
    parser.add_argument("--nominal", action="store_true",
                        help="only what a model without mismatch needs")
    parser.add_argument("--out", help="parameter file (default $SIGNOFF_DIR/model_params.txt)")
    args = parser.parse_args()
    try:
        params = measure(args.nominal)
        out = pathlib.Path(args.out) if args.out else \
            pathlib.Path(os.environ["SIGNOFF_DIR"]) / "model_params.txt"
        write(params, out)
    except (ParamsError, OSError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1

    mode = "nominal" if args.nominal else "with mismatch"
    print(f"model parameters at {os.environ['SIGNOFF_CORNER']} ({mode}), written to {out}")
    for name, value in params.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
