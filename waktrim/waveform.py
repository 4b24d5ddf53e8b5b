# ==============================================================================
# waveform.py    clock levels, edges and sampling of transient records
# ==============================================================================

import numpy as np

from waktrim.tables import MeasurementError


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasurementError("record has fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time


def clock_levels(clock):
    """Return the (low, high) levels of a clock as medians of each half."""
    clock = np.asarray(clock, dtype=float)
    bottom, top = float(clock.min()), float(clock.max())
    if top - bottom < 0.1 * max(abs(top), abs(bottom), 1e-3):
        raise MeasurementError(f"clock does not toggle ({bottom:.4g} to {top:.4g} V)")
    middle = 0.5 * (bottom + top)
    return float(np.median(clock[clock < middle])), float(np.median(clock[clock >= middle]))


def crossings(time, signal, level, rising=True):
    """Return interpolated times at which signal crosses level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    before, after = signal[index - 1], signal[index]
    fraction = (level - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def rising_edges(time, clock):
    """Return the rising edges of a clock at half swing, and its high level."""
    low, high = clock_levels(clock)
    return crossings(time, clock, 0.5 * (low + high)), high


def sample(time, signal, instants):
    """Linear interpolation of signal at instants, which must lie in the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instant outside the record")
    return np.interp(instants, time, signal)


def check_period(edges, tclk):
    """Refuse a clock whose measured period differs from tclk by over 2%."""
    if len(edges) < 2:
        raise MeasurementError("fewer than two clock edges in the record")
    measured = float(np.median(np.diff(edges)))
    if abs(measured - tclk) > 0.02 * tclk:
        raise MeasurementError(f"clock period {measured:.4g} s does not match "
                               f"tclk {tclk:.4g} s")
    return measured
