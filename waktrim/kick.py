# ==============================================================================
# kick.py    decision-dependent kick of the whole-ADC kick bench
# ==============================================================================

from dataclasses import dataclass
from itertools import combinations

import numpy as np

from waktrim.tables import MeasurementError, read_par_lines, read_params
from waktrim.waveform import check_period, check_time, clock_levels, crossings, sample

TRIPS = range(1, 16)
LSB = 0.05
SIGNALS = ("ck", "vrp", "vrm", "vip", "vim", "core")
COLUMNS = ["time", "vinp", "vinm"] + [f"{name}{k}" for k in TRIPS for name in SIGNALS]

# A core output under 50 mV at CK falling is no decision
DECIDED_V = 0.05

# The pins must sit within 5 mV of the scheduled level at every sampling edge
LEVEL_TOLERANCE = 0.005


def trip_level(trip):
    return (trip - 8) * LSB


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def read_schedule(path):
    """Return (tclk, first counted edge, input level of every edge)."""
    params = read_params(path, ("tclk", "first"), entries=("levels",))
    lines = [fields for _, fields in read_par_lines(path) if fields[0] == "levels"]
    if len(lines) != 1:
        raise MeasurementError(f"{path}: expected one 'levels' line, found {len(lines)}")
    try:
        levels = np.array([float(text) for text in lines[0][1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a level is not a number") from None
    if levels.size < 3 or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"{path}: too few levels or a level that is not finite")
    first = params["first"]
    if first != int(first) or not 1 <= first < levels.size - 1:
        raise MeasurementError(f"{path}: first counted edge {first} is out of range")
    if params["tclk"] <= 0:
        raise MeasurementError(f"{path}: tclk must be positive")
    return params["tclk"], int(first), levels


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

@dataclass
class SliceRecord:
    trip: int
    edges: np.ndarray
    vin: np.ndarray
    vref: np.ndarray
    decision: np.ndarray

    @property
    def effective(self):
        """Input against reference at the pair gates, which sets the decision."""
        return self.vin - self.vref


def sample_slice(table, trip, tclk, count):
    """Sample one slice at its own CK rising edges and read each decision at
    the CK falling edge that follows."""
    time = check_time(table["time"])
    ck = table[f"ck{trip}"]
    low, high = clock_levels(ck)
    middle = 0.5 * (low + high)
    rising = crossings(time, ck, middle, rising=True)
    falling = crossings(time, ck, middle, rising=False)
    if rising.size != count:
        raise MeasurementError(f"trip {trip}: {rising.size} sampling edges, "
                               f"the schedule has {count}")
    check_period(rising, tclk)

    reads = np.empty(count)
    for n, edge in enumerate(rising):
        after = falling[falling > edge]
        if after.size == 0 or after[0] - edge > tclk:
            raise MeasurementError(f"trip {trip}: no CK falling edge after sampling edge {n}")
        reads[n] = after[0]
    core = sample(time, table[f"core{trip}"], reads)
    undecided = np.flatnonzero(np.abs(core) < DECIDED_V)
    if undecided.size:
        n = int(undecided[0])
        raise MeasurementError(f"trip {trip}: edge {n} is undecided "
                               f"({1e3 * core[n]:.1f} mV at CK falling)")

    vin = sample(time, table[f"vip{trip}"] - table[f"vim{trip}"], rising)
    vref = sample(time, table[f"vrp{trip}"] - table[f"vrm{trip}"], rising)
    return SliceRecord(trip, rising, vin, vref, (core > 0).astype(int))


def check_levels(table, edges, levels):
    """The pin input at each sampling edge must match the schedule."""
    time = check_time(table["time"])
    pins = sample(time, table["vinp"] - table["vinm"], edges)
    worst = int(np.argmax(np.abs(pins - levels)))
    if abs(pins[worst] - levels[worst]) > LEVEL_TOLERANCE:
        raise MeasurementError(f"edge {worst}: input {1e3 * pins[worst]:.1f} mV, "
                               f"scheduled {1e3 * levels[worst]:.1f} mV")


# ------------------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------------------

@dataclass
class Kick:
    trip: int
    total_v: float
    reference_v: float
    input_v: float
    pairs: int


def previous_differ(records, first, second):
    """True when any slice decided differently before the two edges."""
    return any(record.decision[first - 1] != record.decision[second - 1] for record in records)


def slice_kicks(records, levels, first):
    """Worst change at the sampling instant between two edges of the same
    input level after different previous decisions, for every slice.

    The input and the ladder move with the input level itself, which is the
    same for both edges of a pair, so only a shift carried over from the
    previous sample remains. A pair counts when any slice decided
    differently before its two edges, because every slice kicks the shared
    input lines and the ladder. Every slice needs one such pair in which its
    own previous decision differs.
    """
    counted = range(first, len(levels))
    groups = {}
    for n in counted:
        groups.setdefault(float(levels[n]), []).append(n)

    kicks = []
    for record in records:
        total = reference = inputs = 0.0
        pairs, own = 0, False
        for edges in groups.values():
            for a, b in combinations(edges, 2):
                if not previous_differ(records, a, b):
                    continue
                pairs += 1
                own |= record.decision[a - 1] != record.decision[b - 1]
                total = max(total, abs(record.effective[a] - record.effective[b]))
                reference = max(reference, abs(record.vref[a] - record.vref[b]))
                inputs = max(inputs, abs(record.vin[a] - record.vin[b]))
        if not own:
            raise MeasurementError(f"trip {record.trip}: no pair of equal inputs "
                                   "after different own decisions")
        kicks.append(Kick(record.trip, total, reference, inputs, pairs))
    return kicks


def wrong_decisions(records, levels, first):
    count = 0
    for record in records:
        expected = (levels > trip_level(record.trip)).astype(int)
        count += int(np.sum(record.decision[first:] != expected[first:]))
    return count


def measure_kick(table, tclk, first, levels):
    records = [sample_slice(table, trip, tclk, levels.size) for trip in TRIPS]
    check_levels(table, records[7].edges, levels)
    kicks = slice_kicks(records, levels, first)
    return kicks, wrong_decisions(records, levels, first)


def kick_figures(kicks, wrong):
    worst = max(kicks, key=lambda kick: kick.total_v)
    return [("kick_mv", 1e3 * worst.total_v),
            ("kick_trip", worst.trip),
            ("reference_kick_mv", 1e3 * max(kick.reference_v for kick in kicks)),
            ("input_kick_mv", 1e3 * max(kick.input_v for kick in kicks)),
            ("wrong_decisions", wrong)]
