# ==============================================================================
# plots.py        Datasheet plots from one sign-off run
# ==============================================================================
import argparse
import math
import os
import re
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_post as post  # noqa: E402
import nectar_measure as measure  # noqa: E402
import static_bench as static  # noqa: E402

SIZE_IN = (8, 5)
DPI     = 100

# As the post lines of the sine and wake benches in signoff/nectar.toml
SINE_START_S   = 36e-9
SINE_SAMPLES   = 64
SINE_CYCLES    = 31
WAKE_RELEASE_S = 10e-9
LATENCY        = 3

# As benches/wake.sp drives the converter
WAKE_INPUT     = "20 MHz sine of 0.72 V peak to peak"

# As the model bench writes its record
MODEL_SAMPLES  = 4096
MODEL_CYCLES   = 1987
MODEL_RATE_HZ  = 500e6

# As benches/ref_start.sp writes its waves and counts settling after PD falls
REF_RELEASE_NS = 600.05
REF_WAVES      = ["nbias", "eq", "iload"]


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def input_file(run, bench, corner, name):
    path = os.path.join(run, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    return path


def deck_settings(path):
    """Temperature and .param values of a run deck that signoff wrote."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    settings = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        settings[match.group(1)] = match.group(2)
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE)
    if len(temps) == 1:
        settings["temp"] = temps[0]
    return settings


def deck_number(path, name):
    value = deck_settings(path).get(name)
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PlotError(f"{path}: no numeric {name}")
    if not math.isfinite(number):
        raise PlotError(f"{path}: {name} is not finite")
    return number


def read_model_sine(path):
    """Inputs and codes of the model's record, one row per sample in order."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if line.startswith("#") or not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 3:
                    raise PlotError(f"{path}:{number}: expected sample, input and code")
                try:
                    sample, code = int(fields[0]), int(fields[2])
                    volts = float(fields[1])
                except ValueError:
                    raise PlotError(f"{path}:{number}: unreadable row")
                if not math.isfinite(volts) or not 0 <= code < measure.CODES:
                    raise PlotError(f"{path}:{number}: input not finite or code out of range")
                rows.append((sample, volts, code))
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    if len(rows) != MODEL_SAMPLES:
        raise PlotError(f"{path}: {len(rows)} samples, {MODEL_SAMPLES} expected")
    samples = np.array([row[0] for row in rows])
    if np.any(samples != np.arange(MODEL_SAMPLES)):
        raise PlotError(f"{path}: samples are not numbered 0 to {MODEL_SAMPLES - 1} in order")
    return np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def read_printed(path, names):
    """Figures that an ngspice deck printed, one 'name = value' a line."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{path}: {name} printed {len(found)} times, once expected")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise PlotError(f"{path}: {name} is not a number")
        if not math.isfinite(figures[name]):
            raise PlotError(f"{path}: {name} is not finite")
    return figures


def read_ref_start(path):
    """Time and the waveforms of benches/ref_start.sp's wrdata."""
    try:
        time, vectors = static.read_vectors(path, len(REF_WAVES))
    except static.BenchError as error:
        raise PlotError(str(error))
    waves = {name: vectors[:, index] for index, name in enumerate(REF_WAVES)}
    waves["iload"] = -waves["iload"]
    return time, waves


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
def figure():
    return plt.figure(figsize=SIZE_IN, dpi=DPI)


def save(fig, folder, name, source):
    fig.text(0.01, 0.01, f"Generated by scripts/plots.py from {source}", fontsize=7, color="0.35")
    path = os.path.join(folder, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------
def plot_static(run, folder):
    sweep = input_file(run, "static", "typical", "static_sweep.txt")
    offsets = static.read_offsets(input_file(run, "static", "typical", static.OFFSETS_FILE))
    levels = static.transitions(sweep, offsets) - measure.CODES // 2
    dnl, inl = measure.linearity(levels)

    fig = figure()
    grid = fig.add_gridspec(2, 2, width_ratios=[1.1, 1], left=0.08, right=0.97, top=0.9, bottom=0.14,
                            wspace=0.28, hspace=0.35)
    transfer = fig.add_subplot(grid[:, 0])
    edges = np.concatenate([[levels[0] - 2], levels, [levels[-1] + 2]])
    transfer.step(edges, np.arange(measure.CODES + 1).clip(0, measure.CODES - 1), where="post", lw=1,
                  label="measured")
    ideal = np.arange(1, measure.CODES) - measure.CODES // 2
    transfer.plot(ideal, np.arange(1, measure.CODES), ":", color="0.4", lw=1, label="ideal transitions")
    transfer.set_xlabel("input (LSB of 12.5 mV)")
    transfer.set_ylabel("code")
    transfer.set_xlim(-34, 34)
    transfer.set_ylim(-1, 64)
    transfer.grid(alpha=0.3)
    transfer.legend(loc="upper left", fontsize=8)
    transfer.set_title("Static transfer", fontsize=10)

    dnl_axis = fig.add_subplot(grid[0, 1])
    dnl_axis.bar(np.arange(1, measure.CODES - 1), dnl, width=0.8)
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_title(f"DNL, worst {abs(measure.worst(dnl)):.3f} LSB", fontsize=10)
    inl_axis = fig.add_subplot(grid[1, 1])
    inl_axis.plot(np.arange(1, measure.CODES), inl, ".-", ms=3, lw=0.8)
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    inl_axis.set_title(f"INL, worst {abs(measure.worst(inl)):.3f} LSB", fontsize=10)
    for axis in (dnl_axis, inl_axis):
        axis.set_xlim(0, measure.CODES)
        axis.axhline(0, color="0.4", lw=0.6)
        axis.grid(alpha=0.3)

    return save(fig, folder, "static_transfer.png",
                "bench static, corner typical: schematic front end, offsets of the extracted fine columns")


# ------------------------------------------------------------------------------
# Whole converter on the sine
# ------------------------------------------------------------------------------
def sine_record(run):
    path = input_file(run, "sine", "typical", "converter_run.txt")
    vddd = deck_number(input_file(run, "sine", "typical", "run.sp"), "vddd")
    samples, _, readouts, codes = post.sampled_codes(post.read_run(path, power=True), vddd)
    first = np.nonzero(samples > SINE_START_S)[0]
    if first.size == 0 or first[0] + SINE_SAMPLES > samples.size:
        raise PlotError(f"{path}: no full record after {SINE_START_S * 1e9:.0f} ns")
    record = post.align(samples, readouts, codes, LATENCY)[first[0]:first[0] + SINE_SAMPLES]
    if np.any(record < 0):
        raise PlotError(f"{path}: a sample of the record has no code")
    return record


def plot_sine(run, folder):
    record = sine_record(run)
    a, b, c, w = measure.sine_fit(record + 0.5, SINE_CYCLES)
    fit = measure.fitted_sine(record + 0.5, SINE_CYCLES)
    error = record - np.clip(np.floor(fit), 0, measure.CODES - 1)
    sinad = measure.sinad(record + 0.5, SINE_CYCLES)
    code_error = measure.sine_code_error(record, SINE_CYCLES)

    # Fold the coherent record onto one period of the fitted sine
    phase = np.degrees(np.mod(w * np.arange(SINE_SAMPLES), 2 * math.pi))
    grid = np.linspace(0, 2 * math.pi, 361)
    curve = a * np.cos(grid) + b * np.sin(grid) + c - 0.5

    fig = figure()
    top, bottom = fig.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1], "left": 0.09,
                                                               "right": 0.97, "top": 0.9, "bottom": 0.15})
    top.plot(np.degrees(grid), curve, color="0.5", lw=1, label="fitted sine")
    top.plot(phase, record, "o", ms=4, label="codes")
    top.set_ylabel("code")
    top.set_ylim(-1, 64)
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    top.set_title(f"242 MHz sine at 500 MS/s, {SINE_SAMPLES} samples: code error {code_error} LSB, "
                  f"SINAD {sinad:.2f} dB, ENOB {measure.effective_bits(sinad):.2f} bit", fontsize=10)
    bottom.stem(phase, error, basefmt="0.4")
    bottom.set_ylim(-2.5, 2.5)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("phase of the fitted sine (degrees)")
    bottom.set_xlim(0, 360)
    bottom.set_xticks(range(0, 361, 45))
    bottom.grid(alpha=0.3)

    return save(fig, folder, "sine_codes.png",
                "bench sine, corner typical: whole converter, extracted fine columns, schematic elsewhere")


# ------------------------------------------------------------------------------
# Wake-up after power-down
# ------------------------------------------------------------------------------
def wake_codes(run, corner):
    path = input_file(run, "wake", corner, "converter_run.txt")
    deck = input_file(run, "wake", corner, "run.sp")
    vddd = deck_number(deck, "vddd")
    data = post.read_run(path, power=False)
    samples, inputs, readouts, codes = post.sampled_codes(data, vddd)
    aligned = post.align(samples, readouts, codes, LATENCY)
    wake_ns = post.wake_figures(data, vddd, WAKE_RELEASE_S, LATENCY)["time_ns"]
    return {"time_ns": samples * 1e9, "codes": aligned, "ideal": measure.ideal_code(inputs),
            "wake_ns": wake_ns, "temp": deck_number(deck, "temp")}


def plot_wake(run, folder):
    corners = ["slow_cold", "fast_hot"]
    waves = [wake_codes(run, corner) for corner in corners]

    fig = figure()
    axes = fig.subplots(1, 2, sharey=True, gridspec_kw={"left": 0.08, "right": 0.98, "top": 0.84,
                                                        "bottom": 0.15, "wspace": 0.08})
    for axis, corner, wave in zip(axes, corners, waves):
        read = wave["codes"] >= 0
        wrong = read & (np.abs(wave["codes"] - wave["ideal"]) > 1)
        axis.step(wave["time_ns"], wave["ideal"], where="post", color="0.5", lw=1, label="ideal code of the input")
        axis.plot(wave["time_ns"][read & ~wrong], wave["codes"][read & ~wrong], "o", ms=3, label="code")
        axis.plot(wave["time_ns"][wrong], wave["codes"][wrong], "x", ms=5, color="tab:red",
                  label="more than 1 LSB off")
        axis.axvline(WAKE_RELEASE_S * 1e9, color="0.2", ls="--", lw=0.8)
        good = WAKE_RELEASE_S * 1e9 + wave["wake_ns"]
        axis.axvline(good, color="tab:green", lw=0.8)
        axis.text(WAKE_RELEASE_S * 1e9 + 0.5, 61, "PD released", fontsize=8)
        axis.text(good + 0.5, 45, f"good from +{wave['wake_ns']:.0f} ns", fontsize=8, color="tab:green")
        axis.set_title(f"{corner}, {wave['temp']:.0f} C", fontsize=10)
        axis.set_xlabel("sampling instant (ns)")
        axis.set_ylim(-1, 64)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("code")
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="upper center", ncol=3, fontsize=8, frameon=False, bbox_to_anchor=(0.5, 0.945))
    fig.suptitle(f"Codes after power-down release, {WAKE_INPUT}", fontsize=11)

    return save(fig, folder, "wake_codes.png",
                "bench wake, corners slow_cold and fast_hot: whole converter, extracted fine columns, "
                "schematic elsewhere")


# ------------------------------------------------------------------------------
# Reference start-up
# ------------------------------------------------------------------------------
def ref_start_runs(run):
    """Run folders of the reference start-up at typical, one per temperature."""
    bench = os.path.join(run, "spec", "ref_start")
    if not os.path.isdir(bench):
        raise PlotError(f"{bench}: missing")
    found = []
    for name in sorted(os.listdir(bench)):
        if name == "typical" or name.startswith("typical_"):
            deck = input_file(run, "ref_start", name, "run.sp")
            found.append((deck_number(deck, "temp"), os.path.join(bench, name)))
    if not found:
        raise PlotError(f"{bench}: no run at typical")
    return sorted(found)


def plot_ref_start(run, folder):
    runs = []
    for temp, path in ref_start_runs(run):
        time, waves = read_ref_start(os.path.join(path, "ref_start_run.txt"))
        printed = read_printed(os.path.join(path, "run.log"), ["settle_ramp_ns", "settle_wake_ns"])
        runs.append((temp, time * 1e9, waves, printed))

    fig = figure()
    axes = fig.subplots(3, 2, sharex="col", sharey="row", gridspec_kw={"left": 0.09, "right": 0.98, "top": 0.87,
                                                                       "bottom": 0.12, "hspace": 0.1,
                                                                       "wspace": 0.06})
    windows = [(0.0, 60.0, 0.0, "settle_ramp_ns", "after the supply ramp from 0 ns"),
               (REF_RELEASE_NS - 5, REF_RELEASE_NS + 55, REF_RELEASE_NS, "settle_wake_ns",
                "after PD release at 600 ns")]
    for column, (begin, end, origin, figure_name, title) in enumerate(windows):
        for index, (temp, ns, waves, printed) in enumerate(runs):
            color = f"C{index}"
            label = f"{temp:.0f} C, within 1 % at +{printed[figure_name]:.1f} ns"
            axes[0, column].plot(ns, waves["iload"] * 1e3, color=color, lw=1, label=label)
            axes[1, column].plot(ns, waves["eq"] * 1e3, color=color, lw=1)
            axes[2, column].plot(ns, waves["nbias"], color=color, lw=1)
            for axis in axes[:, column]:
                axis.axvline(origin + printed[figure_name], color=color, ls=":", lw=1)
        axes[0, column].set_title(title, fontsize=10)
        axes[0, column].legend(loc="lower right", fontsize=7)
        axes[2, column].set_xlabel("time (ns)")
        axes[2, column].set_xlim(begin, end)
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("1100 tails (mA)")
    axes[1, 0].set_ylabel("delta-Vbe (mV)")
    axes[1, 0].set_ylim(bottom=-10)
    axes[2, 0].set_ylabel("NBIAS (V)")
    fig.suptitle("Reference start-up, load and core current within 1 % at the dotted lines", fontsize=11)

    temps = " and ".join(f"{temp:.0f} C" for temp, _, _, _ in runs)
    return save(fig, folder, "ref_start.png", f"bench ref_start, corner typical at {temps}: schematic")


# ------------------------------------------------------------------------------
# Model spectrum
# ------------------------------------------------------------------------------
def plot_model(run, folder, path=None):
    if path is None:
        path = input_file(run, "model", "typical", "model_sine.txt")
        source = "bench model, corner typical: model"
    else:
        source = f"the file {path}, not from a run"
    _, codes = read_model_sine(path)
    bins = measure.spectrum(codes)
    peak = int(np.argmax(bins[1:])) + 1
    if peak != MODEL_CYCLES:
        raise PlotError(f"{path}: the largest bin is {peak}, the tone lies in {MODEL_CYCLES}")
    sinad = measure.sinad(codes + 0.5, MODEL_CYCLES)
    megahertz = np.arange(bins.size) * MODEL_RATE_HZ / MODEL_SAMPLES / 1e6

    fig = figure()
    axis = fig.add_axes([0.1, 0.14, 0.87, 0.76])
    axis.plot(megahertz, bins, lw=0.6)
    axis.plot(megahertz[peak], bins[peak], "v", color="tab:red")
    axis.text(megahertz[peak], bins[peak] + 3, f"{megahertz[peak]:.2f} MHz, {bins[peak]:.2f} dBFS",
              ha="right", fontsize=8)
    axis.text(0.02, 0.95, f"SINAD {sinad:.2f} dB\nENOB {measure.effective_bits(sinad):.2f} bit",
              transform=axis.transAxes, va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.6"})
    axis.set_xlim(0, MODEL_RATE_HZ / 2e6)
    axis.set_ylim(-130, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.grid(alpha=0.3)
    axis.set_title(f"Spectrum of {MODEL_SAMPLES} codes at 500 MS/s, {MODEL_CYCLES} cycles, no window",
                   fontsize=10)

    return save(fig, folder, "model_spectrum.png", source)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
PLOTS = {"static": plot_static, "sine": plot_sine, "wake": plot_wake, "ref_start": plot_ref_start,
         "model": plot_model}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/nectar", help="run folder with spec/BENCH/CORNER below it")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--model-sine", help="model record to draw in place of the run's")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=list(PLOTS))
    arguments = parser.parse_args()
    if not os.path.isdir(arguments.run):
        raise PlotError(f"{arguments.run}: no such run folder")

    failed = 0
    for name in arguments.only:
        try:
            if name == "model":
                path = plot_model(arguments.run, arguments.out, arguments.model_sine)
            else:
                path = PLOTS[name](arguments.run, arguments.out)
            print(f"wrote {path}")
        except (PlotError, static.BenchError, measure.MeasurementError, OSError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    if failed:
        raise PlotError(f"{failed} of {len(arguments.only)} plots failed")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
