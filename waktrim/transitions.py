# ==============================================================================
# transitions.py    transition levels from digital and analog records
# ==============================================================================

import numpy as np

from waktrim.tables import MeasurementError


def histogram_level(inputs, bits):
    """Return the transition level of one trip point from its output bits.

    With n0 samples at 0, the level is the sorted input at index n0 - 0.5,
    which on a rising ramp is the middle of the step where the bit flips.
    """
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits)
    if inputs.shape != bits.shape or inputs.size < 2:
        raise MeasurementError("inputs and bits must be equal records of two samples or more")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bits must be 0 or 1")
    zeros = int(np.count_nonzero(bits == 0))
    if zeros in (0, bits.size):
        state = "0" if zeros else "1"
        raise MeasurementError(f"missing transition (bit is {state} in every sample)")
    ordered = np.sort(inputs)
    return float(np.interp(zeros - 0.5, np.arange(ordered.size), ordered))


def zero_crossing_level(inputs, analog, rising=True):
    """Return the input at which an analog record crosses zero.

    Samples are put in input order and the level is interpolated linearly
    between the two that bracket the one crossing. The record must cross in
    the stated direction exactly once.
    """
    inputs = np.asarray(inputs, dtype=float)
    analog = np.asarray(analog, dtype=float)
    if inputs.shape != analog.shape or inputs.size < 2:
        raise MeasurementError("inputs and analog values must be equal records of two samples or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(analog))):
        raise MeasurementError("record holds a value that is not finite")

    order = np.argsort(inputs, kind="stable")
    x, y = inputs[order], analog[order]
    positive = y > 0
    index = np.flatnonzero(positive[:-1] != positive[1:])
    if index.size == 0:
        raise MeasurementError("missing transition (analog value never crosses zero)")
    if index.size > 1:
        places = ", ".join(f"{1e3 * x[i]:.2f}" for i in index[:5])
        raise MeasurementError(f"{index.size} zero crossings (near {places} mV)")

    i = int(index[0])
    if positive[i] == rising:
        raise MeasurementError(f"zero crossing at {1e3 * x[i]:.2f} mV has the wrong direction")
    return float(x[i] + (x[i + 1] - x[i]) * (0 - y[i]) / (y[i + 1] - y[i]))
