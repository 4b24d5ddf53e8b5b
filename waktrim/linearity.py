# ==============================================================================
# linearity.py    DNL and ENOB of coherent sine records
# ==============================================================================

import math

import numpy as np

from waktrim.tables import MeasurementError

CODES = 16


# ------------------------------------------------------------------ tones
def coherent_cycles(frequency, rate, samples):
    """Return the whole number of tone cycles in a record, or fail.

    A tone is coherent when the record holds a whole number of its cycles
    and that number shares no factor with the record length, so that every
    sample falls on its own phase. Exactly fs/5 (or any tone that repeats
    within the record) fails, because it folds the quantisation error onto
    a few bins and reads an ideal quantiser as about 5 bits.
    """
    cycles = frequency * samples / rate
    whole = round(cycles)
    if whole <= 0 or abs(cycles - whole) > 1e-9 * samples:
        raise MeasurementError(f"{frequency:g} Hz is not coherent with {samples} samples at {rate:g} S/s")
    if math.gcd(whole, samples) != 1:
        raise MeasurementError(f"{whole} cycles in {samples} samples repeat every "
                               f"{samples // math.gcd(whole, samples)} samples")
    return whole


def check_codes(codes, samples=None):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2 * CODES:
        raise MeasurementError("a record must be one row of codes, 32 or more")
    if samples is not None and codes.size != samples:
        raise MeasurementError(f"record holds {codes.size} codes, {samples} expected")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise MeasurementError("codes must be whole numbers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError(f"codes must lie in 0 to {CODES - 1}")
    return codes


# ------------------------------------------------------------------ ENOB
def enob(codes, cycles, lsb=1.0):
    """Return the effective number of bits of a coherent sine record.

    A sine of the known frequency (cos, sin and offset) is fitted by least
    squares to the code centres, and ENOB = (SINAD - 1.76 dB) / 6.02 dB with
    SINAD the fitted tone's power over the residual's.
    """
    codes = check_codes(codes)
    samples = codes.size
    if math.gcd(int(cycles), samples) != 1 or cycles != int(cycles):
        raise MeasurementError(f"{cycles} cycles in {samples} samples is not a coherent tone")
    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(samples)])
    levels = (codes - (CODES - 1) / 2.0) * lsb
    fit, *_ = np.linalg.lstsq(basis, levels, rcond=None)
    residual = levels - basis @ fit
    noise = float(np.mean(residual ** 2))
    signal = float(fit[0] ** 2 + fit[1] ** 2) / 2.0
    if noise <= 0.0:
        raise MeasurementError("the record fits a sine exactly: not a quantised record")
    sinad = 10.0 * math.log10(signal / noise)
    return (sinad - 1.76) / 6.02


# ------------------------------------------------------------------ DNL
def sine_transitions(codes, amplitude, centre=0.0):
    """Return the 15 transition levels of a coherent sine record.

    Code-density method for a sine of known amplitude and centre: with H the
    share of samples below code k, transition k sits at
    centre - amplitude * cos(pi * H).
    """
    codes = check_codes(codes)
    counts = np.bincount(codes, minlength=CODES)
    below = np.cumsum(counts)[:-1] / codes.size
    return centre - amplitude * np.cos(np.pi * below)


def dnl(codes, amplitude, centre=0.0):
    """Return the DNL of codes 1 to 14 in LSB of the mean code width.

    A missing code has zero width and reads -1.
    """
    levels = sine_transitions(codes, amplitude, centre)
    widths = np.diff(levels)
    mean = (levels[-1] - levels[0]) / (CODES - 2)
    if mean <= 0.0:
        raise MeasurementError("transitions do not rise: no usable record")
    return widths / mean - 1.0


def worst_dnl(codes, amplitude, centre=0.0):
    values = dnl(codes, amplitude, centre)
    return float(values[np.argmax(np.abs(values))])
