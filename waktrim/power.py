# ==============================================================================
# power.py    mean pin power over a time window
# ==============================================================================

import numpy as np

from waktrim.tables import MeasurementError

PINS = ("avdd", "dvdd", "vrefp", "vrefn", "ibias")


def mean_over(time, values, start, stop):
    """Time average of values over [start, stop] by the trapezoid rule.

    The transient time step varies, so a plain mean of the samples would
    weight every fast edge far too heavily.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"power window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def pin_powers(table, start, stop):
    """Mean power into each pin in W, from v_<pin> and i_<pin> (current into the macro)."""
    return {pin: mean_over(table["time"], table[f"v_{pin}"] * table[f"i_{pin}"], start, stop)
            for pin in PINS}
