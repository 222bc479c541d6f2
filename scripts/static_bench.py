# ==============================================================================
# static_bench.py        Static linearity from DC sweep and master offsets
# ==============================================================================
import os
import subprocess
import sys
import warnings

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nectar_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""
COMPARATORS   = 16
COLUMNS       = COMPARATORS + 2
SWEEP_STEP_V  = 0.0025
CLOCK_S       = 2e-9
OFFSETS_FILE  = "static_master_offsets.txt"

# Step the ramp 2 mV a period over +-20 mV, beyond the largest own offset of
# the 30 mismatch draws, 12.1 mV. The offset transient costs most of the
# bench's time, so resolution is paid in simulated periods.
RAMP_V        = 0.020
RAMP_CYCLES   = 20

# Start the ramp at 6 ns. The bias line and the latched levels of the masters
# have settled within 0.2 mV by the last edge before it, at 5.1 ns.
SETTLE_CYCLES = 3

# Read each master 700 ps after its latch edge, regenerated and still latched.
# Under a fifth of its 150 mV swing it counts as undecided.
READ_DELAY_S  = 0.7e-9
DECIDED_V     = 0.03


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def signals(prefix=""):
    return " ".join(f"{prefix}sp{p} {prefix}sn{p}" for p in range(COMPARATORS))


def common_lines(title, ramped):
    # A clocked run starts from zero and ramps its supplies, because the latches
    # leave no operating point to find. Both decks take their bias line from
    # forty diode-connected unit tails at 50 uA each. They charge the tail gates
    # within 2 ns, where the reference's start-up would take 40 ns of the run,
    # and they give the DC sweep an operating point under every mismatch draw,
    # where the reference's zero-current state defeated 27 of 30.
    supplies = ["vcca vcca 0 pwl(0 0 2n {vdd})", "vddd vddd 0 pwl(0 0 2n {vddd})"] if ramped else \
               ["vcca vcca 0 {vdd}", "vddd vddd 0 {vddd}"]
    return [f"* {title}",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT}/circuits/nectar_adc.spice"] + supplies + [
            "vpd pd 0 0",
            "vbench bench 0 10",
            "rbias bench nbias 4.575k",
            "xbiasdiode nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=40",
            "+ as=3.4p ad=3.4p ps=20.68u pd=20.68u"]


def sweep_deck():
    lines = common_lines("static: DC sweep of ladder, folders and interpolator", ramped=False)

    # Shunt every node with 1 Tohm, because the operating point at the sweep's
    # first input failed on singular internal nodes of the ladder's resistors.
    lines += [".option rshunt=1e12"]
    lines += ["vrefp vrefp_s 0 {vdd-0.1}",
              "vrefn vrefn_s 0 {vdd-0.7}",
              "rrefp vrefp_s vrefp 2",
              "rrefn vrefn_s vrefn 2",
              "vd vd 0 0",
              "bvinp inp_s 0 v = {vdd-0.4} + v(vd)/2",
              "bvinn inn_s 0 v = {vdd-0.4} - v(vd)/2",
              "rinp inp_s inp 25",
              "rinn inn_s inn 25",
              "xfront vcca 0 nbias inp inn vrefp vrefn vcmo t16 t24 t40 t56 t72 t80",
              f"+ {signals()} nectar_frontend",
              ".control",
              "set num_threads=1",
              f"dc vd -0.55 0.55 {SWEEP_STEP_V}",
              "wrdata static_sweep.txt " + " ".join(f"v(sp{p})-v(sn{p})" for p in range(COMPARATORS)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(descending=False, ramp_v=RAMP_V):
    # Every comparator sees one slow ramp through the ring's source resistance.
    # The model bench ramps back down over as many periods for the switching
    # levels from above.
    start = SETTLE_CYCLES * CLOCK_S
    stop = start + RAMP_CYCLES * CLOCK_S
    ramp = f"pwl(0 {-ramp_v} {start} {-ramp_v} {stop} {ramp_v})"
    if descending:
        ramp = f"pwl(0 {-ramp_v} {start} {-ramp_v} {stop} {ramp_v} {stop + RAMP_CYCLES * CLOCK_S} {-ramp_v})"
        stop += RAMP_CYCLES * CLOCK_S
    lines = common_lines("static: clocked offsets of the fine masters", ramped=True)
    lines += [f"vramp ramp 0 {ramp}",
              "bsp sp_s 0 v = (v(vcca) - 0.3 + v(ramp)/2)*v(vcca)/{vdd}",
              "bsn sn_s 0 v = (v(vcca) - 0.3 - v(ramp)/2)*v(vcca)/{vdd}"]
    for p in range(COMPARATORS):
        lines += [f"rsp{p} sp_s sp{p} 270", f"rsn{p} sn_s sn{p} 270"]
    # Give the clock 100 ps edges. With 60 ps, 3 of the first 16 mismatch draws
    # stopped on a timestep too small at a clock edge, each time in another
    # device of the receiver, the buffers or a converter.
    lines += [f"vclock clock 0 pulse(-1 1 {CLOCK_S / 2 - 50e-12} 100p 100p {CLOCK_S / 2 - 100e-12} {CLOCK_S})",
              "bclkp clkp_s 0 v = (v(vcca) - 0.4 + 0.1*v(clock))*v(vcca)/{vdd}",
              "bclkn clkn_s 0 v = (v(vcca) - 0.4 - 0.1*v(clock))*v(vcca)/{vdd}",
              "rclkp clkp_s clkp 50",
              "rclkn clkn_s clkn 50",
              "xclk vcca vddd 0 nbias pd clkp clkn ckfp ckfn ckcp ckcn encclk clock_buffer"]

    # Drive every column from the clock buffer without the spine's resistance.
    # With the spine's sub-ohm segments the typical run stopped at 2.1 ns on a
    # timestep too small in the encoder clock's converter, and ran through
    # without them.
    lines += ["xfine vcca vddd 0 nbias pd",
              "+ " + " ".join(["ckfp"] * COLUMNS),
              "+ " + " ".join(["ckfn"] * COLUMNS),
              f"+ {signals()}",
              "+ " + " ".join(f"fine{p}" for p in range(COMPARATORS)),
              "+ fine_columns"]
    for p in range(COMPARATORS):
        lines.append(f"cfine{p} fine{p} 0 5f")

    # Save the masters and the clock at the columns. End half a period after
    # the ramp, once the last latch edge is read.
    masters = [f"v(xfine.master{p}p) v(xfine.master{p}n)" for p in range(COMPARATORS)]
    lines += [".control",
              "set num_threads=1",
              "save v(ramp) v(ckfp) v(ckfn) " + " ".join(masters),
              f"tran 50p {stop + CLOCK_S / 2} uic",
              "wrdata static_offsets.txt v(ckfp)-v(ckfn) v(ramp) "
              + " ".join(f"v(xfine.master{p}p)-v(xfine.master{p}n)" for p in range(COMPARATORS)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def any_error(log):
    return "error" in log.lower()


def run(folder, name, text, failed=any_error):
    """Run a deck into NAME.log and return the log."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    if result.returncode != 0 or failed(text):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return text


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def read_vectors(path, count):
    """Time and the vectors of a wrdata file, which pairs every vector with time."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})")
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise BenchError(f"{path}: expected {count} vectors")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or np.any(data[:, 2::2] != time[:, None]):
        raise BenchError(f"{path}: time does not rise, or differs between vectors")
    return time, data[:, 1::2]


def rising_edges(time, wave):
    below = np.nonzero((wave[:-1] <= 0) & (wave[1:] > 0))[0]
    return time[below] - wave[below] * (time[below + 1] - time[below]) / (wave[below + 1] - wave[below])


def switching_levels(path, descending=False):
    """Ramp level between each master's last decision on one side and its first on the other."""
    time, vectors = read_vectors(path, COMPARATORS + 2)
    clock, ramp, masters = vectors[:, 0], vectors[:, 1], vectors[:, 2:]

    # latch edges from the last one before the ramp, or before its return
    start = (SETTLE_CYCLES + (RAMP_CYCLES if descending else 0)) * CLOCK_S
    edges = rising_edges(time, clock)
    edges = edges[edges > start - CLOCK_S][:RAMP_CYCLES + 1]
    if edges.size < RAMP_CYCLES + 1 or edges[-1] + READ_DELAY_S > time[-1]:
        raise BenchError(f"{path}: too few latch edges")
    levels = np.interp(edges, time, ramp)
    reads = edges + READ_DELAY_S

    switching = []
    for p in range(COMPARATORS):
        decisions = np.interp(reads, time, masters[:, p])
        high = decisions > 0
        if descending:
            high = ~high
        if high[0] or not high[-1]:
            raise BenchError(f"master {p}: the ramp does not cover its offset")
        last_low = np.nonzero(~high)[0][-1]

        # only the step that crosses the offset may leave a master undecided
        undecided = np.nonzero(np.abs(decisions) < DECIDED_V)[0]
        if np.any((undecided < last_low) | (undecided > last_low + 1)):
            raise BenchError(f"master {p}: undecided {READ_DELAY_S * 1e12:.0f} ps after a latch edge")
        switching.append(0.5 * (levels[last_low] + levels[last_low + 1]))
    return np.array(switching)


def master_offsets(path):
    """Switching level of each master on the rising ramp."""
    return switching_levels(path)


def master_transitions(path, offsets):
    """T_k for k = 0 to 64, comparator k mod 16 at its crossing nearest k."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (COMPARATORS,) or not np.all(np.isfinite(offsets)):
        raise BenchError(f"offsets: expected {COMPARATORS} finite values")
    volts, taps = read_vectors(path, COMPARATORS)
    crossings = [measure.zero_crossings(volts, taps[:, p] - offsets[p]) / measure.LSB_V + measure.CODES // 2
                 for p in range(COMPARATORS)]
    levels = []
    for k in range(measure.CODES + 1):
        near = crossings[k % COMPARATORS]
        near = near[np.abs(near - k) < COMPARATORS / 2]
        if near.size != 1:
            raise BenchError(f"transition {k}: {near.size} crossings of comparator {k % COMPARATORS} near it")
        levels.append(near[0])
    return np.array(levels)


def transitions(path, offsets):
    """Transition k at the median of T_k and its neighbours, as slave k mod 16 votes."""
    masters = master_transitions(path, offsets)
    return np.array([np.median(masters[k - 1:k + 2]) for k in range(1, measure.CODES)])


def write_offsets(path, offsets):
    with open(path, "w") as handle:
        handle.write("# master  offset_mv\n")
        for p, offset in enumerate(offsets):
            handle.write(f"{p:8d}  {1e3 * offset:9.3f}\n")


def read_offsets(path):
    """Offsets in volts, as write_offsets writes them."""
    try:
        # an empty file warns, and fails on its shape below
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})")
    if data.shape != (COMPARATORS, 2) or np.any(data[:, 0] != np.arange(COMPARATORS)):
        raise BenchError(f"{path}: expected masters 0 to {COMPARATORS - 1} in order, each with its offset")
    if not np.all(np.isfinite(data[:, 1])):
        raise BenchError(f"{path}: holds an offset that is not finite")
    return 1e-3 * data[:, 1]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(pdk=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")))

    run(folder, "static_sweep", sweep_deck())
    run(folder, "static_offsets", offset_deck())

    offsets = master_offsets(os.path.join(folder, "static_offsets.txt"))
    write_offsets(os.path.join(folder, OFFSETS_FILE), offsets)
    levels = transitions(os.path.join(folder, "static_sweep.txt"), offsets)
    dnl, inl = measure.linearity(levels)
    print(f"offset_max_mv = {1e3 * np.max(np.abs(offsets)):.4f}")
    print(f"dnl_lsb = {abs(measure.worst(dnl)):.4f}")
    print(f"inl_lsb = {abs(measure.worst(inl)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"static_bench: {error}", file=sys.stderr)
        sys.exit(1)
