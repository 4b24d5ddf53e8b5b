# ==============================================================================
# cal_logic.py    CAL search and trim register of the co-simulated logic
# ==============================================================================

from dataclasses import dataclass

from waktrim.tables import MeasurementError, read_par_lines

TRIPS = 15
CODE_BITS = 4
REGISTER_BITS = 2 * TRIPS * CODE_BITS + TRIPS
FLAG_NAMES = ("flag_a", "high_a", "flag_b", "high_b", "fail")
PIN_NAMES = ("pin_cal", "pin_sel", "pin_a0", "pin_a1", "pin_a2", "pin_a3",
             "pin_b0", "pin_b1", "pin_b2", "pin_b3")
BIT_NAMES = ("rst_n", "start", "busy", "done", "cal", "shift", "sdi", "sdo", "pd", "d1")
COLUMNS = ("cycle", "time_ps") + BIT_NAMES + ("register",) + FLAG_NAMES + PIN_NAMES

# trips whose DOUT the bench ties high: both twins fail high at code 0, and
# A is kept at code 0
TIED_HIGH = {"code_a": 0, "code_b": 0, "sel": 0, "flag_a": 1, "high_a": 1,
             "flag_b": 1, "high_b": 1, "fail": 1}


@dataclass
class Edge:
    """What the controller samples at one rising clock edge, and the
    register and pins as they stood up to it. An unknown bit is None."""
    cycle: int
    time_ps: float
    bits: dict
    register: int
    flags: dict
    pins: dict


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def _bit(text, where, name):
    if text in ("0", "1"):
        return int(text)
    if text.lower() in ("x", "z"):
        return None
    raise MeasurementError(f"{where}: {name} '{text}' is not a bit")


def _hex(text, where, name, width):
    try:
        value = int(text, 16)
    except ValueError:
        raise MeasurementError(f"{where}: {name} '{text}' is not a known "
                               "hexadecimal value") from None
    if value >> width:
        raise MeasurementError(f"{where}: {name} '{text}' is wider than {width} bits")
    return value


def read_ctrl_log(path):
    """Return the edges of the logic's record, which must end with 'end'."""
    entries = read_par_lines(path)
    where, header = entries[0]
    if tuple(header) != COLUMNS:
        raise MeasurementError(f"{where}: unexpected header")
    if entries[-1][1] != ["end"]:
        raise MeasurementError(f"{path}: the record stops before the host "
                               "finished (no 'end' line)")

    edges = []
    for where, fields in entries[1:-1]:
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{where}: {len(fields)} fields, header has "
                                   f"{len(COLUMNS)}")
        values = dict(zip(COLUMNS, fields))
        try:
            cycle = int(values["cycle"])
            time_ps = float(values["time_ps"])
        except ValueError:
            raise MeasurementError(f"{where}: cycle or time is not a number") from None
        if edges and (cycle != edges[-1].cycle + 1 or time_ps <= edges[-1].time_ps):
            raise MeasurementError(f"{where}: edges out of order")
        bits = {name: _bit(values[name], where, name) for name in BIT_NAMES}
        register = _hex(values["register"], where, "register", REGISTER_BITS)
        flags = {name: _hex(values[name], where, name, TRIPS) for name in FLAG_NAMES}
        pins = {name: _bit(values[name], where, name) for name in PIN_NAMES}
        edges.append(Edge(cycle, time_ps, bits, register, flags, pins))
    if not edges:
        raise MeasurementError(f"{path}: no edges recorded")
    return edges


def read_seeds(path):
    """Return the seeded threshold shifts {'a': volts, 'b': volts}."""
    seeds = {}
    for where, fields in read_par_lines(path):
        if len(fields) != 3 or fields[0] != "seed" or fields[1] not in ("a", "b"):
            raise MeasurementError(f"{where}: expected 'seed a|b value'")
        try:
            seeds[fields[1]] = float(fields[2])
        except ValueError:
            raise MeasurementError(f"{where}: '{fields[2]}' is not a number") from None
    for twin in ("a", "b"):
        if twin not in seeds:
            raise MeasurementError(f"{path}: seed of twin {twin.upper()} is missing")
    return seeds


# ------------------------------------------------------------------------------
# Register
# ------------------------------------------------------------------------------

def code_a(register, trip):
    return (register >> (CODE_BITS * (trip - 1))) & 0xF


def code_b(register, trip):
    return (register >> (TRIPS * CODE_BITS + CODE_BITS * (trip - 1))) & 0xF


def select(register, trip):
    return (register >> (2 * TRIPS * CODE_BITS + trip - 1)) & 1


def trip_state(register, flags, trip):
    state = {"code_a": code_a(register, trip), "code_b": code_b(register, trip),
             "sel": select(register, trip)}
    for name in FLAG_NAMES:
        state[name] = (flags[name] >> (trip - 1)) & 1
    return state


def expected_pins(register, cal):
    """Levels that trip 1's pins must carry: C0 is a code's LSB, SEL low
    keeps twin A."""
    pins = {"pin_cal": cal, "pin_sel": select(register, 1)}
    for bit in range(CODE_BITS):
        pins[f"pin_a{bit}"] = (code_a(register, 1) >> bit) & 1
        pins[f"pin_b{bit}"] = (code_b(register, 1) >> bit) & 1
    return pins


# ------------------------------------------------------------------------------
# Search and shifts
# ------------------------------------------------------------------------------

def search_end(edges):
    """Index of the first edge after the search: DONE high after BUSY."""
    started = False
    for index, edge in enumerate(edges):
        if edge.bits["busy"] == 1:
            started = True
        elif started and edge.bits["done"] == 1:
            return index
    raise MeasurementError("the search never started or never ended")


def search_result(edges, trip=1):
    end = edges[search_end(edges)]
    return trip_state(end.register, end.flags, trip)


def tied_high_errors(edges):
    """Trip points 2 to 15 whose outcome is not that of a DOUT held high."""
    end = edges[search_end(edges)]
    return sum(trip_state(end.register, end.flags, trip) != TIED_HIGH
               for trip in range(2, TRIPS + 1))


def shift_errors(edges, expected_shifts):
    """SDO bits that differ from a register shifted as the ports define it.

    The model starts from the search result and takes SDI at every edge
    with SHIFT high, {sel, code_b, code_a} <= {sdi, sel, code_b, code_a >> 1},
    so the first pass reads the search result out in register order and the
    second reads the first pass's SDI back.
    """
    start = search_end(edges)
    shifting = [edge for edge in edges[start:] if edge.bits["shift"] is not None
                and edge.bits["shift"] == 1]
    if len(shifting) != expected_shifts:
        raise MeasurementError(f"{len(shifting)} shift edges after the search, "
                               f"expected {expected_shifts}")
    model = edges[start].register
    errors = 0
    for edge in shifting:
        if edge.bits["sdi"] is None:
            raise MeasurementError(f"cycle {edge.cycle}: SDI is unknown")
        errors += edge.bits["sdo"] != (model & 1)
        model = (model >> 1) | (edge.bits["sdi"] << (REGISTER_BITS - 1))
    return errors


def pin_errors(edges):
    """Pin levels that differ from the controller's register and CAL, from
    the release of reset on. An unknown level counts as an error."""
    errors = 0
    released = False
    for edge in edges:
        released = released or edge.bits["rst_n"] == 1
        if not released:
            continue
        if edge.bits["cal"] is None:
            raise MeasurementError(f"cycle {edge.cycle}: CAL is unknown")
        expected = expected_pins(edge.register, edge.bits["cal"])
        errors += sum(edge.pins[name] != level for name, level in expected.items())
    if not released:
        raise MeasurementError("reset was never released")
    return errors


def cal_logic_figures(edges, seeds, expected_shifts):
    figures = [(f"seed_{twin}_mv", 1e3 * seeds[twin]) for twin in ("a", "b")]
    figures += list(search_result(edges).items())
    figures += [("tied_high_errors", tied_high_errors(edges)),
                ("shift_errors", shift_errors(edges, expected_shifts)),
                ("pin_errors", pin_errors(edges)),
                ("search_cycles", search_end(edges))]
    return figures
