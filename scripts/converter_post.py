# ==============================================================================
# converter_post.py        Codes and figures from a whole-converter run
# ==============================================================================
import argparse
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nectar_measure as measure  # noqa: E402

COLUMNS = ["clock", "input", "dclk", "d0", "d1", "d2", "d3", "d4", "d5", "ovr"]
ENCODER_INPUTS = [f"fine{p}" for p in range(16)] + [f"coarse{n}" for n in range(6)]
POWER_COLUMNS = ["icca", "iddd", "encclk"] + ENCODER_INPUTS


# ------------------------------------------------------------------------------
# Run file
# ------------------------------------------------------------------------------
def read_run(path, power):
    names = COLUMNS + (POWER_COLUMNS if power else [])
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}")
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise measure.MeasurementError(f"{path}: expected {len(names)} vectors, read {data.shape[1] // 2}")
    run = {"time": data[:, 0]}
    for index, name in enumerate(names):
        run[name] = data[:, 2 * index + 1]
    return run


def rising_edges(time, signal, threshold):
    above = signal > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([time[i] + (threshold - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
                     for i in edges])


def sampled_codes(run, vddd):
    """Sampling instants, the input there, and the code at each DCLK edge."""
    samples = rising_edges(run["time"], run["clock"], 0.0)
    readouts = rising_edges(run["time"], run["dclk"], 0.5 * vddd)
    if samples.size < 8 or readouts.size < 8:
        raise measure.MeasurementError("fewer than 8 clock or DCLK edges in the run")
    inputs = np.interp(samples, run["time"], run["input"])
    bits = np.column_stack([np.interp(readouts, run["time"], run[f"d{b}"]) for b in range(6)])
    codes = measure.codes_from_bits(bits, vddd)
    return samples, inputs, readouts, codes


def align(samples, readouts, codes, latency):
    """Code of each sample, taken at the DCLK edge latency cycles after it."""
    period = np.median(np.diff(samples))
    aligned = np.full(samples.size, -1)
    for readout, code in zip(readouts, codes):
        index = int(math.floor((readout - samples[0]) / period + 1e-3)) - latency
        if 0 <= index < samples.size:
            aligned[index] = code
    return aligned


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def best_latency(samples, readouts, codes, score):
    """Latency of 1 to 6 cycles that scores lowest, reported for information.

    A coherent sine scores alike at every latency, so only a ramp reports it.
    """
    scores = {}
    for latency in range(1, 7):
        try:
            scores[latency] = score(align(samples, readouts, codes, latency))
        except measure.MeasurementError:
            continue
    if not scores:
        raise measure.MeasurementError("no latency reads a code for every sample")
    return min(scores, key=scores.get)


def ramp_figures(run, vddd, start, stop, latency):
    samples, inputs, readouts, codes = sampled_codes(run, vddd)
    window = (samples > start) & (samples < stop)

    def score(aligned):
        if np.any(aligned[window] < 0):
            raise measure.MeasurementError("a sample of the window has no code")
        return measure.code_error(aligned[window], inputs[window])

    error = score(align(samples, readouts, codes, latency))
    found = best_latency(samples, readouts, codes, score)
    return {"code_error_lsb": error, "latency_cycles": found, "samples": int(window.sum())}


def sine_figures(run, vddd, start, samples_in_record, cycles, latency):
    samples, _, readouts, codes = sampled_codes(run, vddd)
    first = np.nonzero(samples > start)[0]
    if first.size == 0 or first[0] + samples_in_record > samples.size:
        raise measure.MeasurementError("the run holds no full record after its start")
    record = slice(first[0], first[0] + samples_in_record)

    def score(aligned):
        if np.any(aligned[record] < 0):
            raise measure.MeasurementError("a sample of the record has no code")
        return measure.sine_code_error(aligned[record], cycles)

    aligned = align(samples, readouts, codes, latency)
    error = score(aligned)
    sinad_db = measure.sinad(aligned[record] + 0.5, cycles)
    begin, end = samples[record][0], samples[record][-1]
    figures = {"code_error_lsb": error, "sinad_db": sinad_db, "enob": measure.effective_bits(sinad_db),
               "record_ns": (begin * 1e9, end * 1e9)}
    figures["icca_ma"] = -1e3 * average(run["time"], run["icca"], begin, end)
    figures["iddd_ma"] = -1e3 * average(run["time"], run["iddd"], begin, end)
    return figures


def average(time, values, begin, end):
    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    return np.trapezoid(np.interp(grid, time, values), grid) / (end - begin)


def encoder_activity(run, vddd, begin, end):
    """Toggles per cycle of each encoder input, read at its capture edges."""
    falling = rising_edges(run["time"], -run["encclk"], -0.5 * vddd)
    captures = falling[(falling >= begin) & (falling <= end)]
    if captures.size < 16:
        raise measure.MeasurementError("fewer than 16 encoder capture edges in the record")
    activity = {}
    for name in ENCODER_INPUTS:
        bits = np.interp(captures, run["time"], run[name]) > 0.5 * vddd
        activity[name] = float(np.mean(bits[1:] != bits[:-1]))
    return activity


def encoder_power(activity, period, folder):
    """Encoder power in mW from OpenSTA on its synthesised netlist."""
    path = os.path.join(folder, "encoder_activity.txt")
    with open(path, "w") as handle:
        handle.write("# toggles per cycle from this run, written by converter_post.py\n")
        handle.write("pd 0\n")
        for name, value in activity.items():
            port = name.rstrip("0123456789")
            handle.write(f"{port}[{name[len(port):]}] {value:.6f}\n")
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "encoder_power.sh")
    environment = dict(os.environ, ENCODER_POWER_WORK=os.path.join(folder, "power"))
    result = subprocess.run(["bash", script, path, f"{period * 1e9:.6f}"], capture_output=True, text=True,
                            env=environment)
    for line in result.stdout.splitlines():
        if line.startswith("encoder_mw = "):
            if result.returncode == 0:
                return float(line.split("=")[1])
    raise measure.MeasurementError(f"encoder power failed: {result.stderr.strip()}")


def wake_figures(run, vddd, release, latency):
    samples, inputs, readouts, codes = sampled_codes(run, vddd)
    aligned = align(samples, readouts, codes, latency)
    after = samples > release
    if after.sum() < 8:
        raise measure.MeasurementError("fewer than 8 samples after power-down release")
    read = np.nonzero(aligned >= 0)[0]
    if read.size == 0:
        raise measure.MeasurementError("no code was read")
    after &= np.arange(samples.size) <= read[-1]
    ideal = measure.ideal_code(inputs)
    bad = after & ((aligned < 0) | (np.abs(aligned - ideal) > 1))
    indices = np.nonzero(after)[0]
    if bad[indices[-4:]].any():
        raise measure.MeasurementError("codes are still wrong at the end of the run")
    good_from = indices[0] if not bad.any() else np.nonzero(bad)[0][-1] + 1
    return {"time_ns": (samples[good_from] - release) * 1e9}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["ramp", "sine", "wake"])
    parser.add_argument("--file", default="converter_run.txt")
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "nan")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--stop", type=float, default=1.0)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--latency", type=int, default=3)
    arguments = parser.parse_args()
    if not math.isfinite(arguments.vddd):
        raise measure.MeasurementError("the logic supply is not known")

    folder = os.environ.get("SIGNOFF_DIR", ".")
    run = read_run(os.path.join(folder, arguments.file), power=arguments.mode == "sine")
    if arguments.mode == "ramp":
        figures = ramp_figures(run, arguments.vddd, arguments.start, arguments.stop, arguments.latency)
    elif arguments.mode == "sine":
        if not math.isfinite(arguments.vdd):
            raise measure.MeasurementError("the analog supply is not known")
        figures = sine_figures(run, arguments.vddd, arguments.start, arguments.samples, arguments.cycles,
                               arguments.latency)
        begin, end = (1e-9 * value for value in figures.pop("record_ns"))
        period = (end - begin) / (arguments.samples - 1)
        figures["encoder_mw"] = encoder_power(encoder_activity(run, arguments.vddd, begin, end), period, folder)
        figures["power_mw"] = (figures["icca_ma"] * arguments.vdd + figures["iddd_ma"] * arguments.vddd
                               + figures["encoder_mw"])
    else:
        figures = wake_figures(run, arguments.vddd, arguments.start, arguments.latency)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"converter_post: {error}", file=sys.stderr)
        sys.exit(1)
