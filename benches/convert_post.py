#!/usr/bin/env python3
"""Whole-converter figures from a convert run"""

import os
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

INPUTS = 8
# one more conversion after the eight, on a step to near negative full scale
CONVERSIONS = INPUTS + 1
REPLAYS = ["c8", "c7", "c6", "c5", "c0"]
# C8 to C4 of both halves, 7 + 4 x 6 bits each
CHAIN_BITS = 62
BITS = [f"d{bit}" for bit in range(9, -1, -1)]
# at least the check phase's replays and ten decisions in each of the eight conversions
MIN_DECISIONS = len(REPLAYS) + 10 * INPUTS


def figures(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    measure.check_log(log.read_text(errors="replace"))
    table = measure.read_table(folder / "convert.dat")
    needed = ["clk", "pre", "caldone", "tmode", "valid", "vd", "topd", "topp", "topn", "cmpclk", "compp",
              "vdd", "ivdd", "ivdc",
              "vref", "ivref", "vcm", "ivcm", *BITS]
    if missing := [name for name in needed if name not in table]:
        raise measure.MeasureError(f"convert.dat lacks {', '.join(missing)}")
    time = table[next(iter(table))]
    logic = max(table["vdd"]) / 2

    # clock period
    edges = measure.crossings(time, table["clk"], logic, "rise")
    if len(edges) < 10:
        raise measure.MeasureError("the clock has fewer than 10 edges")
    period = statistics.median(b - a for a, b in zip(edges, edges[1:]))

    # check-phase replays: the last five releases before cal_done
    done = measure.crossings(time, table["caldone"], logic, "rise")
    if not done:
        raise measure.MeasureError("cal_done never rose")
    releases = [t for t in measure.crossings(time, table["pre"], logic, "fall") if t < done[0]]
    if len(releases) < len(REPLAYS):
        raise measure.MeasureError(f"only {len(releases)} releases before cal_done")
    steps = {}
    for name, release in zip(REPLAYS, releases[-len(REPLAYS):]):
        before = measure.value_at(time, table["topd"], release + 0.45 * period)
        after = measure.value_at(time, table["topd"], release + 0.97 * period)
        steps[name] = after - before
    replayed = [steps[name] for name in REPLAYS[:-1]]
    out = {"residual_lsb": measure.residual_ratio(replayed, steps["c0"])}
    out |= {f"residual_{name}_lsb": steps[name] / steps["c0"] for name in REPLAYS[:-1]}
    out["c0_step_mv"] = 1e3 * steps["c0"]

    # every comparator decision of the run, against the top-plate difference just before it
    fires = measure.crossings(time, table["cmpclk"], logic, "rise")
    fires = [t for t in fires if t + 0.4 * period < time[-1]]
    if len(fires) < MIN_DECISIONS:
        raise measure.MeasureError(f"only {len(fires)} comparator decisions, {MIN_DECISIONS} expected at least")
    levels = [measure.value_at(time, table["topd"], t - 0.02 * period) for t in fires]
    decided = [measure.value_at(time, table["compp"], t + 0.4 * period) > logic for t in fires]
    out["decisions"] = len(fires)
    out["decision_error_mv"] = 1e3 * measure.decision_error(levels, decided)

    # conversions sampled after test mode
    mode_end = measure.crossings(time, table["tmode"], logic, "fall")
    if not mode_end:
        raise measure.MeasureError("test mode never ended")
    strobes = measure.crossings(time, table["valid"], logic, "rise")
    samples = measure.crossings(time, table["pre"], logic, "fall")
    inputs, codes, finished = [], [], []
    for strobe in strobes:
        sampled = [t for t in samples if t < strobe]
        if not sampled or sampled[-1] < mode_end[-1]:
            continue
        # Read the input just ahead of the sampling instant, where the top-plate switch's
        # turn-off does not yet disturb it, and check that it held still for a cycle before.
        instant = sampled[-1]
        level = measure.value_at(time, table["vd"], instant - 0.05 * period)
        earlier = measure.value_at(time, table["vd"], instant - period)
        lsb = measure.value_at(time, table["vref"], instant) / 512
        if abs(level - earlier) > 0.1 * lsb:
            raise measure.MeasureError(f"the input moved while it was sampled at {instant:g} s")
        read = strobe + 0.25 * period
        inputs.append(level)
        codes.append(measure.bits_to_code([measure.value_at(time, table[bit], read) for bit in BITS], logic))
        finished.append(strobe)
    if len(codes) != CONVERSIONS:
        raise measure.MeasureError(f"{len(codes)} conversions after test mode, {CONVERSIONS} expected")
    out["inl_lsb"] = measure.endpoint_inl(inputs[:INPUTS], codes[:INPUTS])
    out["_inputs"], out["_codes"] = inputs[:INPUTS], codes[:INPUTS]
    if "testout" in table:
        out["_stored"] = measure.shifted_out(time, table["clk"], table["tmode"], table["testout"], logic,
                                            bits=CHAIN_BITS)
    out["lsb_mv"] = 1e3 * measure.endpoint_lsb(inputs[:INPUTS], codes[:INPUTS])
    out |= {f"code{index + 1}": code for index, code in enumerate(codes)}

    # top plates inside the rails through every conversion, the full-scale step among them
    out["step_mv"] = 1e3 * (inputs[-1] - inputs[-2])
    first_track = finished[0] - (finished[1] - finished[0])
    margin = measure.rail_margin(time, [table["topp"], table["topn"]], table["vdd"], first_track, finished[-1])
    out["top_rail_margin_mv"] = 1e3 * margin

    # supply, Vref and Vcm power over the eight conversions
    spacing = (finished[INPUTS - 1] - finished[0]) / (INPUTS - 1)
    # The comparator has a supply of its own (ivdc) at the vdd voltage
    blocks = {"switches": ("vdd", "ivdd"), "comparator": ("vdd", "ivdc"), "vref": ("vref", "ivref"),
              "vcm": ("vcm", "ivcm")}
    window = (finished[0] - spacing, finished[INPUTS - 1])
    rails = {name: (table[volts], table[amps]) for name, (volts, amps) in blocks.items()}
    out["power_uw"] = 1e6 * measure.average_power(time, list(rails.values()), *window)
    for name, rail in rails.items():
        out[f"power_{name}_uw"] = 1e6 * measure.average_power(time, [rail], *window)

    # the same over the ninth conversion alone, near negative full scale
    last = (finished[INPUTS - 1], finished[INPUTS])
    out["power_fullscale_uw"] = 1e6 * measure.average_power(time, list(rails.values()), *last)
    out["power_fullscale_vref_uw"] = 1e6 * measure.average_power(time, [rails["vref"]], *last)
    return out


def corner_header(folder):
    """Make sure that $SIGNOFF_HEADER exists, taking it from the head of the run's deck if not.

    A deck bench's run gets the corner's models inlined ahead of `.include cells.spice`, with no
    header file of its own, while the model's parameter decks include the header by name."""
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER") or folder / "header.spice")
    if header.is_file():
        return
    deck = folder / "run.sp"
    if not deck.is_file():
        raise measure.MeasureError(f"neither {header} nor {deck} exists")
    lines = deck.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not ends or not any(line.lower().startswith(".temp") for line in lines[:ends[0]]):
        raise measure.MeasureError(f"{deck} has no corner header ahead of its cells")
    header.write_text("\n".join(lines[:ends[0]]) + "\n")
    os.environ["SIGNOFF_HEADER"] = str(header)


def model_figures(folder, found):
    """The model on the same inputs, with this corner's nominal parameters and the stored codes."""
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
    import run_model
    if "_stored" not in found:
        raise measure.MeasureError("convert.dat lacks testout, so the stored codes are unknown")
    corner_header(folder)
    try:
        return run_model.agreement(folder, found["_inputs"], found["_codes"], found["_stored"])
    except run_model.ModelError as error:
        raise measure.MeasureError(str(error)) from None


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    print(f"convert_post: reading {folder}", file=sys.stderr)
    try:
        found = figures(folder)
        # A mismatch sample's comparator has an offset that the nominal model lacks, and
        # model_agreement is held at the corners alone, so sample runs skip the model.
        if os.environ.get("SIGNOFF_SEED"):
            print("convert_post: mismatch sample, model comparison not run", file=sys.stderr)
        else:
            found |= model_figures(folder, found)
    except measure.MeasureError as error:
        print(f"convert_post: error: {error}", file=sys.stderr)
        return 1
    found = {name: value for name, value in found.items() if not name.startswith("_")}
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
