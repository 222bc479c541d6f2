# ==============================================================================
# static_bench.py        Static linearity from DC sweep and comparator offsets
# ==============================================================================
import os
import subprocess
import sys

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
COMPARATORS = 16
COLUMNS = COMPARATORS + 2
SWEEP_STEP_V = 0.0025
RAMP_V = 0.012
RAMP_CYCLES = 12
CLOCK_S = 2e-9

# Start the ramp at 10 ns, where the bench bias and the clock have settled. It
# steps 2 mV a cycle over three times the largest offset of the mismatch
# draws, as the offset transient costs most of the bench's time.
SETTLE_CYCLES = 5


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


def offset_deck():
    # Every comparator sees one slow ramp through the ring's source resistance.
    start = SETTLE_CYCLES * CLOCK_S
    stop = start + RAMP_CYCLES * CLOCK_S
    lines = common_lines("static: clocked offsets of the fine comparators", ramped=True)
    lines += [f"vramp ramp 0 pwl(0 {-RAMP_V} {start} {-RAMP_V} {stop} {RAMP_V})",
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
    lines += [".control",
              "set num_threads=1",
              "save v(ramp) v(clkp) v(clkn) v(encclk) " + " ".join(f"v(fine{p})" for p in range(COMPARATORS)),
              f"tran 50p {stop + 2 * CLOCK_S} uic",
              "wrdata static_offsets.txt v(clkp)-v(clkn) v(ramp) v(encclk) "
              + " ".join(f"v(fine{p})" for p in range(COMPARATORS)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    if result.returncode != 0 or "error" in text.lower():
        raise BenchError(f"{name}: ngspice failed, see {name}.log")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def comparator_offsets(path, vddd):
    """Ramp level at each comparator's first rise, read as the encoder reads."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * (COMPARATORS + 3):
        raise BenchError(f"{path}: expected {COMPARATORS + 3} vectors")
    time, clock, ramp, encoder_clock = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    outputs = data[:, 7::2]

    # sampling edges, and the encoder's capture edges on the falling encoder clock
    edges = time[np.nonzero((clock[:-1] <= 0) & (clock[1:] > 0))[0] + 1]
    half = 0.5 * vddd
    reads = time[np.nonzero((encoder_clock[:-1] >= half) & (encoder_clock[1:] < half))[0] + 1]
    reads = reads[reads > SETTLE_CYCLES * CLOCK_S]
    if edges.size < RAMP_CYCLES or reads.size < RAMP_CYCLES:
        raise BenchError(f"{path}: too few clock or encoder clock edges")

    # each capture reads the sample taken at the last edge a quarter period before it
    sampled = edges[np.searchsorted(edges, reads - CLOCK_S / 4, side="right") - 1]
    levels = np.interp(sampled, time, ramp)
    offsets = []
    for p in range(COMPARATORS):
        decisions = np.interp(reads, time, outputs[:, p]) > half
        if decisions[0] or not decisions[-1]:
            raise BenchError(f"comparator {p}: the ramp does not cover its offset")
        last_low = np.nonzero(~decisions)[0][-1]
        offsets.append(0.5 * (levels[last_low] + levels[last_low + 1]))
    return np.array(offsets)


def transitions(path, offsets):
    """Transition k from comparator k mod 16, at its crossing nearest k."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * COMPARATORS:
        raise BenchError(f"{path}: expected {COMPARATORS} vectors")
    volts = data[:, 0]
    crossings = [measure.zero_crossings(volts, data[:, 2 * p + 1] - offsets[p]) / measure.LSB_V + 32
                 for p in range(COMPARATORS)]
    levels = []
    for k in range(1, measure.CODES):
        near = crossings[k % COMPARATORS]
        near = near[np.abs(near - k) < COMPARATORS / 2]
        if near.size != 1:
            raise BenchError(f"transition {k}: {near.size} crossings of comparator {k % COMPARATORS} near it")
        levels.append(near[0])
    return np.array(levels)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vddd = float(os.environ["SIGNOFF_VDDD"])
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(pdk=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")))

    run(folder, "static_sweep", sweep_deck())
    run(folder, "static_offsets", offset_deck())

    offsets = comparator_offsets(os.path.join(folder, "static_offsets.txt"), vddd)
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
