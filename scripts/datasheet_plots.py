#!/usr/bin/env python3
"""Datasheet plots from model bench runs

Reads the run folders of the model bench (RUNS/CORNER/ with linearity_before.txt,
linearity_after.txt and sndr.txt) and writes the datasheet's PNG plots.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SNDR_LIMIT_DB = 57.0


def read_columns(path, count):
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {count} expected")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return list(zip(*rows))


def linearity_plot(folder, out, corner):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for name, colour in (("before", "tab:red"), ("after", "tab:blue")):
        codes, dnl, inl = read_columns(folder / f"linearity_{name}.txt", 3)
        label = "before calibration (codes 32)" if name == "before" else "after calibration"
        axes[0].plot(codes, dnl, colour, linewidth=0.6, label=label)
        axes[1].plot(codes, inl, colour, linewidth=0.6, label=label)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[0].set_title(f"Model at {corner}, C8 1.5% large, draw 1", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def sndr_plot(runs, corners, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in corners:
        (values,) = read_columns(runs / corner / "sndr.txt", 1)
        axis.hist(values, bins=30, histtype="step", label=f"{corner} ({len(values)} draws)")
    axis.axvline(SNDR_LIMIT_DB, color="black", linestyle="--", linewidth=0.8, label="57 dB")
    axis.set_xlabel("SNDR after calibration (dB)")
    axis.set_ylabel("draws")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.set_title("Model, 200 mismatch draws a corner, -1 dBFS sine", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder of the model bench's corner folders")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    arguments = parser.parse_args()
    missing = [corner for corner in CORNERS if not (arguments.runs / corner / "sndr.txt").is_file()]
    if missing:
        print(f"datasheet_plots: no model run at {', '.join(missing)} in {arguments.runs}", file=sys.stderr)
        return 1
    try:
        print("datasheet_plots: DNL and INL at tt")
        linearity_plot(arguments.runs / "tt", arguments.out / "datasheet_linearity.png", "tt")
        print("datasheet_plots: SNDR distributions")
        sndr_plot(arguments.runs, CORNERS, arguments.out / "datasheet_sndr.png")
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: wrote {arguments.out}/datasheet_linearity.png and datasheet_sndr.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
