# ==============================================================================
# model_bench.py        Model parameters from blocks, model against schematic
# ==============================================================================
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nectar_measure as measure  # noqa: E402
import static_bench as static  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDERS      = 4
CDPS         = 6
COMPARATORS  = 16
POLARITY     = np.array([-1.0, 1.0, -1.0, 1.0, -1.0, 1.0])
COARSE_K     = [0, 8, 24, 40, 56, 64]
TAPS         = [2, 6, 10, 14, 16, 18, 22, 24, 26, 30, 34, 38, 40, 42, 46, 48, 50, 54, 56, 58, 62,
                66, 70, 72, 74, 78, 80, 82, 86, 90, 94]

# Hold the folder's outputs at the ring's common level, so the block gives
# its Norton current, and read its output conductance 10 mV either side.
HOLD_DROP_V  = 0.3
HOLD_STEP_V  = 0.01
RING_TEST_A  = 1e-3

# Ramp the masters over +-5 mV in 0.5 mV steps, up and then down, as fine as
# the hysteresis bench's window. The nominal corners' masters switch within
# 1.1 mV of zero, and a master outside the ramp stops the bench.
OFFSET_RAMP_V = 0.005

# Sine near 240 MHz, coherent over 4096 samples, and a ramp of 0.02 LSB a
# sample over the whole range through the encoder
SINE_SAMPLES = 4096
SINE_CYCLES  = 1987
SINE_VOLTS   = 0.4
RAMP_SAMPLES = 3400
RAMP_VOLTS   = 0.425

# The sine bench's record of 31 cycles in 64 samples, its first sample at
# 37 ns, where the whole converter gave its SINAD
CHECK_SAMPLES = 64
CHECK_CYCLES  = 31
CHECK_PHASE   = 2 * np.pi * (31 / 128 * 37 % 1)

PARAMETERS   = "model_parameters.txt"


class BenchError(RuntimeError):
    pass


def threshold_k(j, i):
    """Transition level k read by CDP i of folder j."""
    return 4 * j + 2 + 16 * (i - 1)


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------
def block_deck():
    taps = " ".join("VCMO" if t == 48 else f"T{t}" for t in TAPS)
    folder_taps = []
    for i in range(CDPS):
        k = threshold_k(0, i)
        folder_taps += [f"T{16 + k}", f"T{80 - k}"]
    ring = " ".join(f"r_sp{p} r_sn{p}" for p in range(COMPARATORS))
    lines = [
        "* model: ladder, one folding block and the interpolator ring",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".option rshunt=1e12",
        "vcca vcca 0 {vdd}",
        "vbench bench 0 10",
        "rbias bench nbias 4.575k",
        "xbiasdiode nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=40",
        "+ as=3.4p ad=3.4p ps=20.68u pd=20.68u",

        # ladder from the bench reference, input through the driver's resistance
        "vrefp vrefp_s 0 {vdd-0.1}",
        "vrefn vrefn_s 0 {vdd-0.7}",
        "rrefp vrefp_s vrefp 2",
        "rrefn vrefn_s vrefn 2",
        f"xlad vrefn vrefp 0 {taps} ref_ladder",
        "vd vd 0 dc 0 ac 1",
        "bvinp inp_s 0 v = {vdd-0.4} + v(vd)/2",
        "bvinn inn_s 0 v = {vdd-0.4} - v(vd)/2",
        "rinp inp_s inp 25",
        "rinn inn_s inn 25",

        # folder 0 as in the front end, outputs held at the ring's level
        "xf0 vcca 0 nbias inp inn " + " ".join(folder_taps) + " outp outn folder",
        "vstep outp hold_p 0",
        "vhp hold_p 0 {vdd-" + f"{HOLD_DROP_V}" + "}",
        "vhn outn 0 {vdd-" + f"{HOLD_DROP_V}" + "}",

        # ring alone, a test current across one folder's nodes
        f"xring 0 {ring} interpolator",
        f"iring 0 r_sp2 dc {RING_TEST_A}",
        "vring r_sn2 0 0",
    ]
    saved = ["v(xf0.fp)-v(xf0.fn)", "i(vhp)-i(vhn)", "v(r_sp2)"]
    for j in range(FOLDERS):
        for i in range(CDPS):
            k = threshold_k(j, i)
            saved.append(f"v(t{16 + k})-v(t{80 - k})")
    for k in COARSE_K:
        saved.append(f"v(t{16 + k})-v(t{80 - k})")
    crossing = (threshold_k(0, 1) - 32) * measure.LSB_V
    lines += [
        ".control",
        "set num_threads=1",
        f"dc vd -0.55 0.55 {static.SWEEP_STEP_V}",
        "wrdata model_folder.txt " + " ".join(saved),
        f"dc vstep {-HOLD_STEP_V} {HOLD_STEP_V} {HOLD_STEP_V}",
        "wrdata model_load.txt i(vhp)",
        f"alter vd dc = {crossing}",
        "ac dec 20 1e7 1e11",
        "wrdata model_folder_ac.txt mag(i(vhp)-i(vhn))",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def aperture_deck():
    """The aperture bench's deck, as signoff assembles a deck bench."""
    with open(os.path.join(ROOT, "benches", "aperture.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    return ("* model: aperture delays of the front end and comparators\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            + body.replace("$ROOT", ROOT))


def error_line(log):
    """An ngspice error opens its line, where the aperture deck's figures hold the word too."""
    return re.search(r"^\s*error", log, re.I | re.M) is not None


# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------
def fit_folding(volts, folding, thresholds):
    """A, V_c and B of folding = B + A sum(s_i tanh((v - theta_i) / V_c))."""
    best = None
    for scale in np.arange(0.005, 0.2, 0.0001):
        shape = (POLARITY * np.tanh((volts[:, None] - thresholds[None, :]) / scale)).sum(axis=1)
        basis = np.column_stack([shape, np.ones_like(shape)])
        (amplitude, offset), *_ = np.linalg.lstsq(basis, folding, rcond=None)
        error = np.sqrt(np.mean((basis @ [amplitude, offset] - folding) ** 2))
        if best is None or error < best[0]:
            best = (error, amplitude, scale, offset)
    if best[1] <= 0:
        raise BenchError("folding fit: the folding node does not follow the CDPs' polarity")
    return best[1], best[2], best[3], best[0]


def fit_post(folding, current):
    """I_p, V_p and V_o of current = I_p tanh((folding - V_o) / V_p)."""
    best = None
    for scale in np.arange(0.005, 0.3, 0.0005):
        for offset in np.arange(-0.02, 0.02, 0.0002):
            shape = np.tanh((folding - offset) / scale)
            gain = float(shape @ current / (shape @ shape))
            error = np.sqrt(np.mean((gain * shape - current) ** 2))
            if best is None or error < best[0]:
                best = (error, gain, scale, offset)
    if best[1] <= 0:
        raise BenchError("post-amplifier fit: the current falls as the folding node rises")
    return best[1], best[2], best[3], best[0]


def time_constant(frequency, magnitude):
    """First-order time constant from the -3 dB frequency of a magnitude."""
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise BenchError("AC response: expected rising frequencies and a positive magnitude")
    corner = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("AC response: no -3 dB frequency inside the sweep")
    n = below[0]
    x = np.interp(corner, [magnitude[n], magnitude[n - 1]],
                  [np.log(frequency[n]), np.log(frequency[n - 1])])
    return 1.0 / (2 * np.pi * np.exp(x))


APERTURE_LINE = re.compile(r"^(transition|coarse k) (\d+) (?:master \d+ )?level_mv \S+ "
                           r"delay_up_ps (\S+) delay_down_ps (\S+)$", re.M)


def aperture_skews(log):
    """Each transition's and coarse level's delay less the median fine delay, in s."""
    medians = {}
    for name in ("median_delay_up_ps", "median_delay_down_ps"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"aperture: no single '{name}' line")
        medians[name] = float(found[0])
    fine, coarse = {}, {}
    for kind, k, up, down in APERTURE_LINE.findall(log):
        table = fine if kind == "transition" else coarse
        table[int(k)] = ((float(up) - medians["median_delay_up_ps"]) * 1e-12,
                         (float(down) - medians["median_delay_down_ps"]) * 1e-12)
    if sorted(fine) != list(range(1, 64)) or sorted(coarse) != COARSE_K:
        raise BenchError("aperture: expected transitions 1 to 63 and six coarse levels")
    return fine, [coarse[k] for k in COARSE_K]


def hysteresis(rising, falling):
    """Switching level from below less that from above, never under zero.

    A latch's memory only ever favours its last decision. The two levels lie
    on two grids of ramp steps, so a difference under zero is the grids'
    quantization and reads as none.
    """
    rising = measure._finite_array(rising, "rising levels")
    falling = measure._finite_array(falling, "falling levels", rising.size)
    return np.maximum(rising - falling, 0.0)


def write_parameters(path, scalars, arrays, corner):
    with open(path, "w") as handle:
        handle.write(f"# model parameters at {corner}, written by scripts/model_bench.py\n")
        for name, value in scalars.items():
            handle.write(f"{name:18s} 0 {value:.9e}\n")
        for name, values in arrays.items():
            for index, value in values:
                handle.write(f"{name:18s} {index} {value:.9e}\n")


# ------------------------------------------------------------------------------
# Model runs and figures
# ------------------------------------------------------------------------------
def run_model(folder, name, mode, arguments):
    """Run the model into model_NAME.txt, its log into model_NAME.log."""
    binary = os.path.join(folder, "nectar_model_run.vvp")
    if not os.path.exists(binary):
        result = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", binary,
                                 os.path.join(ROOT, "model", "nectar_model_run.sv"),
                                 os.path.join(ROOT, "model", "nectar_model.sv"),
                                 os.path.join(ROOT, "rtl", "nectar_encoder.sv")],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    command = ["vvp", "-n", binary, f"+model_parameters={os.path.join(folder, PARAMETERS)}",
               f"+mode={mode}", f"+output={os.path.join(folder, f'model_{name}.txt')}"] + arguments
    with open(os.path.join(folder, f"model_{name}.log"), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"model_{name}.log")) as log:
        text = log.read()
    if result.returncode != 0 or "samples_written" not in text or "FATAL" in text:
        raise BenchError(f"model {name} run failed, see model_{name}.log")
    return os.path.join(folder, f"model_{name}.txt")


def read_rows(path, first, count, what):
    """Rows numbered first to first + count - 1 in order, each with finite values."""
    try:
        data = np.loadtxt(path, ndmin=2, comments="#")
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})")
    if data.shape[0] != count or data.shape[1] < 2 or np.any(data[:, 0] != np.arange(first, first + count)):
        raise BenchError(f"{path}: expected rows {first} to {first + count - 1}, each with {what}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: holds a value that is not finite")
    return data[:, 1:]


def read_record(path, samples):
    """Inputs and codes of a model record."""
    data = read_rows(path, 0, samples, "input and code")
    if data.shape[1] != 2:
        raise BenchError(f"{path}: expected sample, input and code")
    return data[:, 0], measure._codes(data[:, 1])


def read_levels(path):
    """The model's static transition levels 1 to 63, on the LSB scale."""
    data = read_rows(path, 1, measure.CODES - 1, "its level")
    if data.shape[1] != 1:
        raise BenchError(f"{path}: expected transition and level")
    return data[:, 0] / measure.LSB_V + measure.CODES // 2


def ramp_transitions(volts, codes):
    """Transition k = 1 to 63 midway between the last sample below k and the next."""
    levels = np.asarray(volts, dtype=float) / measure.LSB_V + measure.CODES // 2
    codes = np.asarray(codes)
    if levels.size != codes.size or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise BenchError("ramp: expected a rising input with one code per sample")
    found = []
    for k in range(1, measure.CODES):
        reached = np.nonzero(codes >= k)[0]
        if reached.size == 0 or reached[0] == 0:
            raise BenchError(f"ramp: transition {k} lies outside the ramp")
        n = reached[0]
        found.append(0.5 * (levels[n - 1] + levels[n]))
    return np.array(found)


def transition_error(model, schematic):
    """Largest |model - schematic| over the 63 transitions, and its transition."""
    a = measure._finite_array(model, "model transitions", measure.CODES - 1)
    b = measure._finite_array(schematic, "schematic transitions", measure.CODES - 1)
    k = int(np.argmax(np.abs(a - b)))
    return float(abs(a[k] - b[k])), k + 1


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(static.SPICEINIT.format(pdk=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")))

    # blocks
    static.run(folder, "model_blocks", block_deck())
    volts, vectors = static.read_vectors(os.path.join(folder, "model_folder.txt"), 3 + FOLDERS * CDPS + 6)
    folding, current, ring_volts = vectors[:, 0], vectors[:, 1], vectors[:, 2]
    thresholds = vectors[:, 3:3 + FOLDERS * CDPS].mean(axis=0)
    coarse_thresholds = vectors[:, 3 + FOLDERS * CDPS:].mean(axis=0)
    amplitude, cdp_scale, fold_offset, fold_error = fit_folding(volts, folding, thresholds[:CDPS])
    model_folding = fold_offset + amplitude * (
        POLARITY * np.tanh((volts[:, None] - thresholds[None, :CDPS]) / cdp_scale)).sum(axis=1)
    post_current, post_scale, post_offset, post_error = fit_post(model_folding, current)

    steps, load = static.read_vectors(os.path.join(folder, "model_load.txt"), 1)
    if steps.size != 3:
        raise BenchError("model_load.txt: expected three hold levels")
    load_ohm = abs((steps[-1] - steps[0]) / (load[-1, 0] - load[0, 0]))
    frequency, magnitude = static.read_vectors(os.path.join(folder, "model_folder_ac.txt"), 1)
    post_tau = time_constant(frequency, magnitude[:, 0])
    segment_ohm = float(np.mean(ring_volts)) / RING_TEST_A / 8

    # comparators, both directions
    static.run(folder, "model_offsets", static.offset_deck(descending=True, ramp_v=OFFSET_RAMP_V))
    offsets_path = os.path.join(folder, "static_offsets.txt")
    rising = static.switching_levels(offsets_path)
    falling = static.switching_levels(offsets_path, descending=True)

    # aperture delays
    log = static.run(folder, "model_aperture", aperture_deck(), failed=error_line)
    fine_skews, coarse_skews = aperture_skews(log)

    scalars = {"cdp_amplitude": amplitude, "cdp_scale": cdp_scale, "fold_offset": fold_offset,
               "post_current": post_current, "post_scale": post_scale, "post_offset": post_offset,
               "post_tau": post_tau, "load_ohm": load_ohm, "segment_ohm": segment_ohm}
    arrays = {"threshold": enumerate(thresholds),
              "coarse_threshold": enumerate(coarse_thresholds),
              "offset": enumerate(0.5 * (rising + falling)),
              "hysteresis": enumerate(hysteresis(rising, falling)),
              "skew_up": [(k, fine_skews[k][0]) for k in range(1, 64)],
              "skew_down": [(k, fine_skews[k][1]) for k in range(1, 64)],
              "coarse_skew_up": enumerate(s[0] for s in coarse_skews),
              "coarse_skew_down": enumerate(s[1] for s in coarse_skews)}
    write_parameters(os.path.join(folder, PARAMETERS), scalars, arrays, corner)

    # model
    sine = run_model(folder, "sine", "sine", [f"+samples={SINE_SAMPLES}", f"+amplitude={SINE_VOLTS}",
                                             f"+cycles={SINE_CYCLES}"])
    _, sine_codes = read_record(sine, SINE_SAMPLES)
    sinad = measure.sinad(sine_codes, SINE_CYCLES)
    check = run_model(folder, "sine64", "sine", [f"+samples={CHECK_SAMPLES}", f"+amplitude={SINE_VOLTS}",
                                                 f"+cycles={CHECK_CYCLES}", f"+phase={CHECK_PHASE}"])
    _, check_codes = read_record(check, CHECK_SAMPLES)
    check_sinad = measure.sinad(check_codes + 0.5, CHECK_CYCLES)
    ramp = run_model(folder, "ramp", "ramp", [f"+samples={RAMP_SAMPLES}", f"+start={-RAMP_VOLTS}",
                                             f"+stop={RAMP_VOLTS}"])
    ramp_levels = ramp_transitions(*read_record(ramp, RAMP_SAMPLES))
    model_levels = read_levels(run_model(folder, "levels", "levels", []))
    dnl, inl = measure.linearity(model_levels)

    # schematic transitions, as the static bench finds them
    static.run(folder, "static_sweep", static.sweep_deck())
    schematic_levels = static.transitions(os.path.join(folder, "static_sweep.txt"), rising)
    error, worst = transition_error(model_levels, schematic_levels)
    ramp_error, _ = transition_error(ramp_levels, schematic_levels)

    print(f"cdp_scale_mv = {1e3 * cdp_scale:.2f}")
    print(f"folding_fit_error_mv = {1e3 * fold_error:.3f}")
    print(f"post_fit_error_ua = {1e6 * post_error:.3f}")
    print(f"post_tau_ps = {1e12 * post_tau:.2f}")
    print(f"load_ohm = {load_ohm:.1f}")
    print(f"segment_ohm = {segment_ohm:.2f}")
    print(f"hysteresis_max_mv = {1e3 * np.max(hysteresis(rising, falling)):.3f}")
    print(f"model_dnl_lsb = {abs(measure.worst(dnl)):.4f}")
    print(f"model_inl_lsb = {abs(measure.worst(inl)):.4f}")
    print(f"worst_transition = {worst}")
    print(f"ramp_error_lsb = {ramp_error:.4f}")
    print(f"sine64_sinad_db = {check_sinad:.3f}")
    print(f"sinad_db = {sinad:.3f}")
    print(f"enob = {measure.effective_bits(sinad):.4f}")
    print(f"transition_error_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, static.BenchError, measure.MeasurementError, OSError, KeyError,
            ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
