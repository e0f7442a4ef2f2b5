#!/usr/bin/env python3
"""Datasheet from a sign-off run

Fills the @NAME@ fields of doc/datasheet.md.in with the figures that the benches printed in a
`signoff run` of signoff/daecal.toml and signoff/cap_array.toml, and writes doc/datasheet.md.
Every field must be found; a missing run, log or figure stops the script.
"""

import argparse
import csv
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {"TT": "tt", "SS": "ss_cold", "FF": "ff_hot"}
# `print` writes "name = value"; `.meas` pads the name: "decision_ns         =  4.21915e+01"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")


class DatasheetError(Exception):
    """A figure that the datasheet needs is missing."""


def printed(path):
    """The `name = number` lines of a bench log."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise DatasheetError(f"{path} holds no figures")
    return found


def bench(runs, name, folder, log):
    return printed(runs / name / folder / log)


def figure(values, name, where):
    if name not in values:
        raise DatasheetError(f"{where} printed no {name}")
    return values[name]


def text(value, digits):
    return f"{value:.{digits}f}"


def fields(runs, array_values, noise_study, mismatch_study, flow_log, run_name):
    out = {"CI_RUN": run_name}
    sndr = {}
    for key, corner in CORNERS.items():
        model = bench(runs, "model", corner, "command.log")
        convert = bench(runs, "convert", corner, "post.log")
        where = f"model at {corner}"
        sndr[corner] = figure(model, "sndr_db", where)
        out[f"SNDR_{key}"] = text(sndr[corner], 1)
        out[f"SNDR_MED_{key}"] = text(figure(model, "sndr_median_db", where), 1)
        out[f"SNDR_MIN_{key}"] = text(figure(model, "sndr_worst_db", where), 1)
        out[f"SAT_{key}"] = str(int(figure(model, "saturated_searches", where)))
        out[f"UNIT_{key}"] = text(figure(model, "unit_sigma_pct", where), 2)
        out[f"OFFSETMV_{key}"] = text(figure(model, "offset_sigma_mv", where), 2)
        out[f"SYSOFF_{key}"] = text(figure(model, "offset_systematic_mv", where), 2)
        out[f"MEMORY_{key}"] = text(figure(model, "offset_memory_mv", where), 2)
        out[f"NOISE_{key}"] = text(figure(model, "noise_mv", where), 3)
        for name in ("before", "after"):
            out[f"DNL_{name.upper()}_{key}"] = text(figure(model, f"dnl_{name}_lsb", where), 2)
            out[f"INL_{name.upper()}_{key}"] = text(figure(model, f"inl_{name}_lsb", where), 2)
        out[f"MISSING_{key}"] = str(int(figure(model, "missing_codes_after", where)))
        lsb = figure(convert, "lsb_mv", f"convert at {corner}")
        offset = figure(model, "offset_sigma_lsb", where)
        out[f"OFFSET_LSB_{key}"] = text(offset, 2)
        out[f"OFFSET_INMV_{key}"] = text(offset * lsb, 2)
        out[f"LSB_{key}"] = text(lsb, 3)
        out[f"INL8_{key}"] = text(figure(convert, "inl_lsb", f"convert at {corner}"), 2)
        out[f"AGREE_{key}"] = str(int(figure(convert, "model_error_lsb", f"convert at {corner}")))
        noise = bench(runs, "comparator_noise", f"{corner}_temp_85", "run.log")
        out[f"NOISE85_{key}"] = text(figure(noise, "noise_mv", f"comparator_noise at {corner}, 85 C"), 3)
    out["SNDR_WORST"] = text(min(sndr.values()), 1)

    hold = bench(runs, "comparator_hold", "tt", "run.log")
    out["CMP_ENERGY_TT"] = text(figure(hold, "energy_pj", "comparator_hold at tt"), 2)
    for key, corner in (("FF", "ff_hot"), ("SS", "ss_cold")):
        delay = bench(runs, "comparator_delay", corner, "run.log")
        out[f"CMP_DECISION_{key}"] = text(figure(delay, "decision_ns", f"comparator_delay at {corner}"), 1)

    convert = bench(runs, "convert", "tt", "post.log")
    out["POWER_TT"] = text(figure(convert, "power_uw", "convert at tt"), 2)
    for key, name in (("P_SWITCHES", "switches"), ("P_COMPARATOR", "comparator"), ("P_VREF", "vref"),
                      ("P_VCM", "vcm")):
        out[key] = text(figure(convert, f"power_{name}_uw", "convert at tt"), 4)
    out["POWER_FS"] = text(figure(convert, "power_fullscale_uw", "convert at tt"), 2)
    out["P_VREF_FS"] = text(figure(convert, "power_fullscale_vref_uw", "convert at tt"), 4)

    steps = {(row["row"], row["where"]): float(row["value"]) for row in array_values}
    for key, row, digits in (("CDAC_STEP", "cdac_step", 3), ("CDAC_RANGE", "cdac_range", 2),
                             ("CDAC4_STEP", "cdac4_step", 3), ("CDAC4_RANGE", "cdac4_range", 2)):
        if (row, "tt") not in steps:
            raise DatasheetError(f"the capacitor array's values hold no {row} at tt")
        out[key] = text(steps[(row, "tt")], digits)

    for key, study, target in (("NOISE", noise_study, "noise-study"), ("MISMATCH", mismatch_study, "mismatch-study")):
        lines = study.read_text().splitlines() if study.is_file() else []
        table = [line for line in lines if line.startswith("|")]
        runs_line = [line for line in lines if line.startswith("Run:")]
        if not table or not runs_line:
            raise DatasheetError(f"{study} is missing or holds no table and run line (make {target})")
        out[f"{key}_TABLE"] = "\n".join(table)
        out[f"{key}_RUN"] = runs_line[0][len("Run:"):].strip()

    flow = printed(flow_log)
    rows = [("routing, antenna and design-rule violations", "violations", "", 0),
            ("setup slack, slow corner, 5 % derate (ns)", "setup_slack_slow_ns", "", 2),
            ("hold slack, slow corner (ns)", "hold_slack_slow_ns", "", 2),
            ("setup slack, fast corner (ns)", "setup_slack_fast_ns", "", 2),
            ("hold slack, fast corner (ns)", "hold_slack_fast_ns", "", 2)]
    table = ["| figure (routed) | value |", "|---|---|"]
    for label, name, _, digits in rows:
        value = figure(flow, name, "flow")
        table.append(f"| {label} | {int(value) if digits == 0 else text(value, digits)} |")
    out["FLOW_TABLE"] = "\n".join(table)
    return out


def fill(template, values):
    def replace(match):
        name = match.group(1)
        if name not in values:
            raise DatasheetError(f"the template asks for {name}, which no run gave")
        return values[name]
    return re.sub(r"@([A-Z0-9_]+)@", replace, template)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build/signoff/daecal/spec")
    parser.add_argument("--array", type=pathlib.Path, default=ROOT / "build/signoff/cap_array/spec/values.csv")
    parser.add_argument("--noise-study", type=pathlib.Path, default=ROOT / "doc/noise_study.md")
    parser.add_argument("--mismatch-study", type=pathlib.Path, default=ROOT / "doc/mismatch_study.md")
    parser.add_argument("--flow", type=pathlib.Path, default=None, help="log of the flow bench")
    parser.add_argument("--run-name", required=True, help="words that name the run, for the datasheet")
    parser.add_argument("--template", type=pathlib.Path, default=ROOT / "doc/datasheet.md.in")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args()
    flow_log = arguments.flow or arguments.runs / "flow" / "tt" / "command.log"
    try:
        if not arguments.array.is_file():
            raise DatasheetError(f"{arguments.array} is missing")
        with arguments.array.open() as handle:
            array_values = list(csv.DictReader(handle))
        print(f"datasheet: figures from {arguments.runs}")
        values = fields(arguments.runs, array_values, arguments.noise_study, arguments.mismatch_study, flow_log,
                        arguments.run_name)
        body = fill(arguments.template.read_text(), values)
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    header = "<!-- Generated by scripts/datasheet.py from doc/datasheet.md.in; edit those, not this file. -->\n"
    arguments.out.write_text(header + body)
    print(f"datasheet: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
