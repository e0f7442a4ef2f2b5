#!/usr/bin/env python3
"""SNDR of the model against the unit's mismatch, with four and five capacitors calibrated

Runs the model bench's 200 draws with the unit mismatch of the given parameters scaled 1, 2, 4
and 8 times, once with C8 to C5 calibrated (CDAC4 and its bridge left out of the model) and
once with C8 to C4, prints a Markdown table and draws the 5th percentile against the scale.
"""

import argparse
import datetime
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

SCALES = [1, 2, 4, 8]
CALIBRATED = {4: "C8 to C5", 5: "C8 to C4"}
SNDR_LIMIT_DB = 57.0


def plot(rows, sigma_pct, out):
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    for calibrated, label in CALIBRATED.items():
        points = [(scale * sigma_pct, p5) for scale, count, p5, _, _ in rows if count == calibrated]
        axes.plot(*zip(*points), "o-", label=f"{label} calibrated")
    axes.axhline(SNDR_LIMIT_DB, color="grey", linestyle="--", linewidth=0.8, label="specification, 57 dB")
    axes.set_xscale("log", base=2)
    axes.set_xticks([scale * sigma_pct for scale in SCALES], [f"{scale * sigma_pct:.2f}" for scale in SCALES])
    axes.set_xlabel("unit mismatch, 1 sigma (%)")
    axes.set_ylabel("SNDR, 5th percentile (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=pathlib.Path, help="model_params.txt of a model bench run")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/mismatch_study")
    parser.add_argument("--plot", type=pathlib.Path, default=ROOT / "doc/mismatch_study.png")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    values = run_model.read_params(arguments.params)
    sigma_pct = 100 * values["unit_sigma"]

    # Run each scale with both calibrations
    rows = []
    for scale in SCALES:
        for calibrated, label in CALIBRATED.items():
            out = arguments.out / f"sine_x{scale}_c{calibrated}.txt"
            print(f"mismatch_study: unit mismatch x{scale}, {label} calibrated", file=sys.stderr, flush=True)
            run_model.run_bench(arguments.params.resolve(), out, "sine",
                                *run_model.sine_settings(values, run_model.DRAWS),
                                f"+sigma_scale={scale}", f"+calibrated={calibrated}")
            figures, _ = run_model.sine_figures(run_model.read_runs(out), run_model.DRAWS)
            rows.append((scale, calibrated, figures["sndr_db"], figures["sndr_median_db"],
                         figures["saturated_searches"]))

    # Print the table and draw the plot
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    print(f"Run: make mismatch-study on {today}, with the parameters of the model bench at tt "
          f"(unit mismatch {sigma_pct:.3f} %)")
    print()
    print("| unit mismatch (%) | calibrated | SNDR, 5th percentile (dB) | median (dB) | saturated searches |")
    print("|---|---|---|---|---|")
    for scale, calibrated, p5, median, saturated in rows:
        print(f"| {scale * sigma_pct:.2f} (x{scale}) | {CALIBRATED[calibrated]} | {p5:.2f} | {median:.2f} | {saturated} |")
    plot(rows, sigma_pct, arguments.plot)
    print(f"mismatch_study: wrote {arguments.plot}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
