# ==============================================================================
# nectar_measure.py        Converter measurements from codes and transitions
# ==============================================================================
import math

import numpy as np

BITS = 6
CODES = 1 << BITS
LSB_V = 0.0125


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _finite_array(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numbers ({error})")
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty list of numbers")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name}: expected {length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds a value that is not finite")
    return array


def _codes(values, name="codes"):
    array = _finite_array(values, name)
    if np.any(array != np.round(array)) or np.any(array < 0) or np.any(array >= CODES):
        raise MeasurementError(f"{name}: every code must be an integer from 0 to {CODES - 1}")
    return array.astype(int)


def worst(values):
    """Value of largest magnitude, sign kept."""
    array = _finite_array(values, "values")
    return float(array[np.argmax(np.abs(array))])


# ------------------------------------------------------------------------------
# Ideal quantizer
# ------------------------------------------------------------------------------
def ideal_code(volts, lsb=LSB_V):
    """Transition k lies at (k - 32) LSB; codes saturate at 0 and 63."""
    array = _finite_array(np.atleast_1d(volts), "input")
    code = np.floor(array / lsb) + CODES // 2
    return np.clip(code, 0, CODES - 1).astype(int)


def code_error(codes, volts, lsb=LSB_V):
    """Largest |code - ideal code| for a known input."""
    measured = _codes(codes)
    ideal = ideal_code(volts, lsb)
    if measured.size != ideal.size:
        raise MeasurementError(f"{measured.size} codes against {ideal.size} inputs")
    return int(np.max(np.abs(measured - ideal)))


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------
def linearity(transitions):
    """End-point DNL of codes 1 to 62 and INL of the 63 transitions, in LSB."""
    levels = _finite_array(transitions, "transitions", CODES - 1)
    span = levels[-1] - levels[0]
    if span <= 0:
        raise MeasurementError("transitions: the last lies at or below the first")
    lsb = span / (CODES - 2)
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl


def sort_crossings(crossings, low=0.5, high=CODES - 0.5):
    """Keep the crossings inside the range of transitions 1 to 63, in order."""
    levels = _finite_array(crossings, "crossings")
    inside = np.sort(levels[(levels > low) & (levels < high)])
    if inside.size != CODES - 1:
        raise MeasurementError(f"crossings: {inside.size} transitions found, {CODES - 1} expected")
    return inside


def zero_crossings(x, y):
    """Every x where y changes sign, by linear interpolation."""
    xs = _finite_array(x, "x")
    ys = _finite_array(y, "y", xs.size)
    found = []
    for i in np.nonzero(np.sign(ys[:-1]) * np.sign(ys[1:]) < 0)[0]:
        found.append(xs[i] - ys[i] * (xs[i + 1] - xs[i]) / (ys[i + 1] - ys[i]))
    return np.array(found)


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------
def _three_parameter_fit(samples, cycles_per_record):
    """Samples, frequency, basis and coefficients of a fit at a known frequency."""
    y = _finite_array(samples, "samples")
    if y.size < 8:
        raise MeasurementError("samples: a fit needs at least 8 samples")
    n = np.arange(y.size)
    w = 2 * math.pi * cycles_per_record / y.size
    basis = np.column_stack([np.cos(w * n), np.sin(w * n), np.ones_like(y)])
    return y, w, basis, np.linalg.lstsq(basis, y, rcond=None)[0]


def sine_fit(samples, cycles_per_record, iterations=8):
    """Four-parameter least-squares fit (IEEE 1057); returns a, b, c, w."""
    y, w, _, (a, b, c) = _three_parameter_fit(samples, cycles_per_record)
    n = np.arange(y.size)
    for _ in range(iterations):
        basis = np.column_stack([np.cos(w * n), np.sin(w * n), np.ones_like(y),
                                 n * (-a * np.sin(w * n) + b * np.cos(w * n))])
        a, b, c, dw = np.linalg.lstsq(basis, y, rcond=None)[0]
        w += dw
    return a, b, c, w


def fitted_sine(samples, cycles_per_record):
    a, b, c, w = sine_fit(samples, cycles_per_record)
    n = np.arange(len(samples))
    return a * np.cos(w * n) + b * np.sin(w * n) + c


def sine_code_error(codes, cycles_per_record):
    """Largest |code - ideal quantizer of the sine fitted to the codes|."""
    measured = _codes(codes)
    fit = fitted_sine(measured.astype(float) + 0.5, cycles_per_record)
    ideal = np.clip(np.floor(fit), 0, CODES - 1)
    return int(np.max(np.abs(measured - ideal)))


def enob(samples, cycles_per_record):
    """Effective bits from the residual of the four-parameter fit."""
    y = _finite_array(samples, "samples")
    fit = fitted_sine(y, cycles_per_record)
    a, b, _, _ = sine_fit(y, cycles_per_record)
    amplitude = math.hypot(a, b)
    noise = math.sqrt(np.mean((y - fit) ** 2))
    if noise == 0:
        raise MeasurementError("samples: no residual, so no effective bits")
    sinad = 20 * math.log10(amplitude / math.sqrt(2) / noise)
    return (sinad - 1.76) / 6.02


def sinad(samples, cycles_per_record):
    """SINAD in dB from a three-parameter fit at the known frequency."""
    y, _, basis, coefficients = _three_parameter_fit(samples, cycles_per_record)
    residual = y - basis @ coefficients
    amplitude = math.hypot(coefficients[0], coefficients[1])
    noise = math.sqrt(np.mean(residual ** 2))
    if noise <= 1e-9 * amplitude:
        raise MeasurementError("samples: no residual, so no SINAD")
    return 20 * math.log10(amplitude / math.sqrt(2) / noise)


def effective_bits(sinad_db):
    return (sinad_db - 1.76) / 6.02


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def spectrum(codes):
    """Bins 0 to N/2 of a coherent record of codes, in dB of a full-scale sine.

    No window is applied, so the record must hold a whole number of cycles. A
    sine of 32 codes amplitude reads 0 dBFS in its bin.
    """
    measured = _codes(codes)
    count = measured.size
    if count < 16 or count & (count - 1):
        raise MeasurementError(f"codes: a spectrum needs a power of two of at least 16 samples, got {count}")
    magnitude = np.abs(np.fft.rfft(measured.astype(float))) / count
    magnitude[1:-1] *= 2

    # empty bins sit at the floor rather than at minus infinity
    full_scale = CODES / 2
    return 20 * np.log10(np.maximum(magnitude / full_scale, 1e-15))


# ------------------------------------------------------------------------------
# Codes from bit waveforms
# ------------------------------------------------------------------------------
def codes_from_bits(bits, high):
    """Binary codes from an array of bit levels, bit 0 first in each row."""
    levels = np.asarray(bits, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != BITS:
        raise MeasurementError(f"bits: expected rows of {BITS} levels")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("bits: holds a value that is not finite")
    undecided = (levels > 0.2 * high) & (levels < 0.8 * high)
    if np.any(undecided):
        raise MeasurementError("bits: a level lies between 20 and 80 percent of the supply")
    weights = 1 << np.arange(BITS)
    return ((levels > 0.5 * high).astype(int) * weights).sum(axis=1)
