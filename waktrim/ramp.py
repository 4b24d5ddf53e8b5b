# ==============================================================================
# ramp.py    codes, transitions and power from the whole-ADC ramp
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from waktrim.power import PINS, pin_powers
from waktrim.tables import MeasurementError
from waktrim.transitions import histogram_level
from waktrim.waveform import check_period, check_time, crossings, rising_edges, sample

TRIPS = 15
LSB = 0.05

COLUMNS = (["time", "vinp", "vinm", "ck"]
           + [f"dout{k}" for k in range(1, TRIPS + 1)]
           + [f"{kind}_{pin}" for pin in PINS for kind in ("v", "i")])


# The marker is a full-scale step down between two sampling edges in the
# settle time. Its inputs must clear the outer trips by half an LSB.
MARKER_LEVEL = (TRIPS - 8) * LSB + LSB / 2
MARKER_SEARCH = 4


def ideal_level(trip):
    return (trip - 8) * LSB


@dataclass
class RampResult:
    inputs: np.ndarray
    bits: np.ndarray
    codes: np.ndarray
    levels: np.ndarray
    errors_lsb: np.ndarray
    bubbles: int
    codes_seen: int
    power: dict
    latency: float


def bubble_count(bits):
    """Count words that are not thermometer words (a 1 above a 0)."""
    return int(np.count_nonzero(np.any(bits[:, :-1] < bits[:, 1:], axis=1)))


def find_latency(table, edges, tclk, high):
    """Periods from the marker's sampling edge until DOUT shows its word.

    The marker edge is the first one that samples below every trip after an
    edge that sampled above every trip. Within MARKER_SEARCH periods of it,
    every bit must show the full-scale word of an earlier sample and then
    fall. The latency is the last bit's fall.
    """
    time = table["time"]
    inputs = sample(time, table["vinp"] - table["vinm"], edges[edges <= time[-1]])
    marks = np.flatnonzero((inputs[:-1] > MARKER_LEVEL) & (inputs[1:] < -MARKER_LEVEL)) + 1
    if marks.size == 0:
        raise MeasurementError("no full-scale marker step between two sampling edges")
    edge = edges[marks[0]]
    if edge + MARKER_SEARCH * tclk > time[-1]:
        raise MeasurementError("record ends before the marker has reached DOUT")

    window = (time >= edge) & (time <= edge + MARKER_SEARCH * tclk)
    falls = []
    for k in range(1, TRIPS + 1):
        dout = table[f"dout{k}"][window]
        high_points = np.flatnonzero(dout >= 0.5 * high)
        if high_points.size == 0:
            raise MeasurementError(f"dout{k} stays low after the marker edge, so the "
                                   "full-scale word before it never reached DOUT")
        first = high_points[0]
        fall = crossings(time[window][first:], dout[first:], 0.5 * high, rising=False)
        if fall.size == 0:
            raise MeasurementError(f"dout{k} does not fall within {MARKER_SEARCH} periods "
                                   "of the marker edge")
        falls.append(fall[0])
    return float((max(falls) - edge) / tclk)


def sample_ramp(table, tclk, settle, latency):
    """Return sampling instants, inputs and bits (samples x trips) of a ramp run.

    Each word is read half a period after it reaches DOUT, which is the
    middle of the period it is held for.
    """
    if tclk <= 0 or latency <= 0 or settle < 0:
        raise MeasurementError(f"bad ramp parameters: tclk {tclk}, settle {settle}, "
                               f"latency {latency}")
    time = check_time(table["time"])
    edges, high = rising_edges(time, table["ck"])
    check_period(edges, tclk)

    # Allow a part-per-million of slack so that an edge placed exactly at
    # the end of the settle time is kept despite rounding in the record.
    start = time[0] + settle * tclk - 1e-6 * tclk
    delay = (latency + 0.5) * tclk
    instants = edges[(edges >= start) & (edges + delay <= time[-1])]
    if instants.size < 2:
        raise MeasurementError(f"only {instants.size} sampling edges after settle "
                               "with a full latency of data")

    inputs = sample(time, table["vinp"] - table["vinm"], instants)
    bits = np.column_stack([
        sample(time, table[f"dout{k}"], instants + delay) > 0.5 * high
        for k in range(1, TRIPS + 1)]).astype(int)
    return edges, instants, inputs, bits


def measure_ramp(table, tclk, settle):
    if tclk <= 0:
        raise MeasurementError(f"bad ramp period {tclk}")
    time = check_time(table["time"])
    edges, high = rising_edges(time, table["ck"])
    check_period(edges, tclk)
    latency = find_latency(table, edges, tclk, high)
    edges, instants, inputs, bits = sample_ramp(table, tclk, settle, latency)
    codes = bits.sum(axis=1)

    levels = np.empty(TRIPS)
    for k in range(1, TRIPS + 1):
        try:
            levels[k - 1] = histogram_level(inputs, bits[:, k - 1])
        except MeasurementError as error:
            raise MeasurementError(f"trip {k}: {error}") from None
    ideal = ideal_level(np.arange(1, TRIPS + 1))
    errors = np.abs(levels - ideal) / LSB

    # Power over whole clock periods, from the first sampling edge after
    # settle to the last rising edge in the record.
    periods = edges[edges >= instants[0]]
    power = pin_powers(table, periods[0], periods[-1])
    for pin in ("avdd", "dvdd"):
        if power[pin] <= 0:
            raise MeasurementError(f"{pin} power is {power[pin]:.4g} W, so the current "
                                   "sign looks reversed (i_* must flow into the macro)")

    return RampResult(inputs=inputs, bits=bits, codes=codes, levels=levels,
                      errors_lsb=errors, bubbles=bubble_count(bits),
                      codes_seen=int(np.unique(codes).size), power=power,
                      latency=latency)


def ramp_figures(result):
    power_mw = {pin: 1e3 * watts for pin, watts in result.power.items()}
    figures = [("codes_seen", result.codes_seen), ("latency_cycles", result.latency)]
    figures += [("transition_error_lsb", float(error)) for error in result.errors_lsb]
    figures += [
        ("bubbles", result.bubbles),
        ("power_mw", sum(power_mw.values())),
        ("power_avdd_mw", power_mw["avdd"]),
        ("power_dvdd_mw", power_mw["dvdd"]),
        ("power_ref_mw", power_mw["vrefp"] + power_mw["vrefn"]),
        ("power_bias_mw", power_mw["ibias"]),
    ]
    return figures


def write_codes(path, result):
    lines = ["input_v,code"]
    lines += [f"{x:.9e},{int(c)}" for x, c in zip(result.inputs, result.codes)]
    path.write_text("\n".join(lines) + "\n")
