#!/usr/bin/env python3
"""Model bench: block parameters at the corner, then seeded draws of the model"""

import argparse
import os
import pathlib
import statistics
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import analysis  # noqa: E402

BENCH = ROOT / "build/model/model_bench"
DRAWS = 200
SAMPLES = 512
PERIODS = 53
# -1 dBFS of the differential full scale, which is plus or minus vref
AMPLITUDE_DBFS = -1.0
# C8 of both halves 1.5% large (3.84 units), as in the calibration rows
EXTRA_C8_UNITS = 3.84
# Every CDAC at its middle code (64 for CDAC8, 32 for the others) on both halves
HALF_CODES = [("8", 7, 64), ("7", 6, 32), ("6", 6, 32), ("5", 6, 32), ("4", 6, 32)]
CHAIN_BITS = 2 * sum(width for _, width, _ in HALF_CODES)
RAMP_SEED = 1
PER_CODE = 16


class ModelError(Exception):
    """The model run cannot give its figures."""


def chain_hex(codes):
    """The code chain as model_bench's +force= takes it, from {half: {cdac: code}}."""
    value = 0
    for half in ("p", "n"):
        for cdac, width, _ in HALF_CODES:
            code = codes[half][cdac]
            if not 0 <= code < 2 ** width:
                raise ModelError(f"code {code} does not fit CDAC{cdac}")
            value = (value << width) | code
    return f"{value:0{(CHAIN_BITS + 3) // 4}x}"


ALL_MIDDLE = chain_hex({half: {cdac: middle for cdac, _, middle in HALF_CODES} for half in ("p", "n")})


def read_params(path):
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]} is not a number") from None
    return values


def run_bench(params, out, mode, *settings, bench=BENCH):
    if not bench.is_file():
        raise ModelError(f"{bench} is missing; build it with make model")
    command = [str(bench), f"+params={params}", f"+out={out}", f"+mode={mode}", *settings]
    result = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.stem}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "model_bench: done" not in result.stdout:
        raise ModelError(f"model_bench {mode} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def read_runs(path):
    """Calibration lines and their code records from a model_bench output file."""
    runs = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "draw":
                entry = dict(zip(fields[0::2], fields[1::2]))
                runs.append({"seed": int(entry["draw"]), "saturated": int(entry["saturated"]),
                             "codes": entry["codes"], "offset_mv": float(entry["offset_mv"]), "record": None})
            elif fields[0] == "codes" and runs and runs[-1]["record"] is None:
                runs[-1]["record"] = [int(word) for word in fields[1:]]
            else:
                raise ValueError(fields[0])
        except (KeyError, ValueError, IndexError):
            raise ModelError(f"{path}:{number}: unreadable line") from None
    if not runs or any(run["record"] is None for run in runs):
        raise ModelError(f"{path} holds no complete run")
    return runs


def sine_figures(runs, draws):
    if len(runs) != draws:
        raise ModelError(f"{len(runs)} draws, {draws} expected")
    sndr = [analysis.sndr_db(run["record"], PERIODS) for run in runs]
    offsets = [statistics.fmean(run["record"]) - 511.5 for run in runs]
    return {
        "sndr_db": analysis.exceeded_by(sndr, 0.95),
        "sndr_median_db": statistics.median(sndr),
        "sndr_worst_db": min(sndr),
        "saturated_searches": sum(run["saturated"] for run in runs),
        "offset_mean_lsb": statistics.fmean(offsets),
        "offset_sigma_lsb": statistics.stdev(offsets),
    }, sndr


def ramp_figures(runs, name):
    dnl, inl = analysis.linearity(runs[0]["record"])
    return {f"dnl_{name}_lsb": float(max(abs(dnl))), f"inl_{name}_lsb": float(max(abs(inl))),
            f"missing_codes_{name}": analysis.missing_codes(dnl)}, dnl, inl


def measure_params(folder, nominal, extra=None):
    import params
    try:
        found = params.measure(nominal, extra)
        params.write(found, folder / "model_params.txt")
    except params.ParamsError as error:
        raise ModelError(f"block parameters: {error}") from None
    return found


def largest_difference(model_codes, codes):
    """Largest difference, in codes, of two records of the same inputs."""
    if len(model_codes) != len(codes) or not codes:
        raise ModelError(f"the model gave {len(model_codes)} codes for {len(codes)} inputs")
    return max(abs(m - t) for m, t in zip(model_codes, codes))


def bench_extra(folder):
    """The capacitor that the run's deck adds to C8, as (name, device)."""
    import params
    deck = folder / "run.sp"
    try:
        return params.bench_capacitor(deck.read_text())
    except (OSError, params.ParamsError) as error:
        raise ModelError(f"{deck}: {error}") from None


def agreement(folder, inputs, codes, stored):
    """Largest difference of model and transistor codes on the same inputs, in LSB."""
    if len(inputs) != len(codes) or not inputs:
        raise ModelError(f"{len(inputs)} inputs but {len(codes)} codes")
    extra = bench_extra(folder)
    print("model: measuring the nominal block parameters", file=sys.stderr, flush=True)
    values = measure_params(folder, nominal=True, extra=extra)
    # The model's unit is a 511th of C8..C0 with their wiring, not a kit unit, so the bench's
    # added capacitor is taken in those units as measured through the core at this corner.
    added = values["extra_c8_units"]
    (folder / "model_inputs.txt").write_text("".join(f"{value:.9f}\n" for value in inputs))
    run_bench(folder / "model_params.txt", folder / "model_codes.txt", "inputs", "+seed=0",
              f"+extra_c8={added:.6f}", f"+force={stored:0{(CHAIN_BITS + 3) // 4}x}", f"+inputs={folder / 'model_inputs.txt'}")
    model_codes = read_runs(folder / "model_codes.txt")[0]["record"]
    found = {"model_error_lsb": largest_difference(model_codes, codes), "model_extra_c8_units": added}
    found |= {f"model_code{index + 1}": code for index, code in enumerate(model_codes)}
    return found


def sine_settings(values, draws):
    amplitude = 2 * values["vref"] * 10 ** (AMPLITUDE_DBFS / 20) / 2
    return [f"+draws={draws}", "+seed=1", f"+samples={SAMPLES}", f"+periods={PERIODS}",
            f"+amplitude={amplitude:.6f}", f"+extra_c8={EXTRA_C8_UNITS}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="take the parameters from this file instead of simulating")
    parser.add_argument("--draws", type=int, default=DRAWS)
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model/run"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "none")

    try:
        if arguments.params:
            params_path = pathlib.Path(arguments.params).resolve()
        else:
            print(f"model: measuring the block parameters at {corner}", flush=True)
            measure_params(folder, nominal=False)
            params_path = folder / "model_params.txt"
        values = read_params(params_path)
        for name in ("offset_systematic_mv", "offset_memory_mv", "noise_mv"):
            if name not in values:
                raise ModelError(f"the parameters lack {name}")
        for name in ("unit_sigma", "offset_sigma_mv"):
            if values.get(name, 0.0) <= 0.0:
                raise ModelError(f"{name} is {values.get(name)}: the spread decks carried no mismatch")

        print(f"model: {arguments.draws} draws at {corner}, each calibrated and converting a sine", flush=True)
        run_bench(params_path, folder / "sine.txt", "sine", *sine_settings(values, arguments.draws))
        figures, sndr = sine_figures(read_runs(folder / "sine.txt"), arguments.draws)
        (folder / "sndr.txt").write_text("".join(f"{value:.4f}\n" for value in sndr))

        print("model: ramps before and after calibration", flush=True)
        for name, force in (("before", [f"+force={ALL_MIDDLE}"]), ("after", [])):
            run_bench(params_path, folder / f"ramp_{name}.txt", "ramp", f"+seed={RAMP_SEED}",
                      f"+per_code={PER_CODE}", f"+extra_c8={EXTRA_C8_UNITS}", *force)
            found, dnl, inl = ramp_figures(read_runs(folder / f"ramp_{name}.txt"), name)
            figures |= found
            (folder / f"linearity_{name}.txt").write_text(
                "".join(f"{code} {d:.5f} {i:.5f}\n" for code, d, i in zip(range(1, 1023), dnl, inl)))
    except (ModelError, analysis.AnalysisError, OSError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"model: figures at {corner}")
    figures["unit_sigma_pct"] = 100 * values["unit_sigma"]
    figures["offset_sigma_mv"] = values["offset_sigma_mv"]
    figures["offset_systematic_mv"] = values["offset_systematic_mv"]
    figures["offset_memory_mv"] = values["offset_memory_mv"]
    figures["noise_mv"] = values["noise_mv"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
