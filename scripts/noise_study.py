#!/usr/bin/env python3
"""SNDR of the model against comparator noise, with and without the majorities of three

Runs the model bench's 200 draws at 0.3 and 0.5 mV of comparator noise with the controller as
built and with a copy in which the last two bits of every search take one decision each.
"""

import argparse
import datetime
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

SINGLE = ROOT / "build/model/single/model_bench"
NOISES_MV = [0.3, 0.5]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=pathlib.Path, help="model_params.txt of a model bench run")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/noise_study")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    values = run_model.read_params(arguments.params)
    amplitude = values["vref"] * 10 ** (run_model.AMPLITUDE_DBFS / 20)
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    print(f"Run: make noise-study on {today}, with the parameters of the model bench at tt")
    print()
    print("| noise (mV) | decisions on the last two bits | SNDR, 5th percentile (dB) | median (dB) | saturated searches |")
    print("|---|---|---|---|---|")
    for noise in NOISES_MV:
        for name, bench in (("majority of three", run_model.BENCH), ("one", SINGLE)):
            out = arguments.out / f"sine_{noise}_{'majority' if bench == run_model.BENCH else 'single'}.txt"
            print(f"noise_study: {noise} mV, {name}", file=sys.stderr, flush=True)
            run_model.run_bench(arguments.params.resolve(), out, "sine", f"+draws={run_model.DRAWS}", "+seed=1",
                                f"+samples={run_model.SAMPLES}", f"+periods={run_model.PERIODS}",
                                f"+amplitude={amplitude:.6f}", f"+extra_c8={run_model.EXTRA_C8_UNITS}",
                                f"+noise_mv={noise}", bench=bench)
            figures, _ = run_model.sine_figures(run_model.read_runs(out), run_model.DRAWS)
            print(f"| {noise} | {name} | {figures['sndr_db']:.2f} | {figures['sndr_median_db']:.2f} | "
                  f"{figures['saturated_searches']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
