# ==============================================================================
# test_cal_logic.py    co-simulated CAL search and trim register record
# ==============================================================================

from pathlib import Path

import pytest

from waktrim.cal_logic import (COLUMNS, REGISTER_BITS, TIED_HIGH, TRIPS, cal_logic_figures,
                               code_a, code_b, pin_errors, read_ctrl_log, read_seeds,
                               search_result, select, shift_errors, tied_high_errors)
from waktrim.tables import MeasurementError

SHIFTS = 2 * REGISTER_BITS
PERIOD_PS = 4000


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def register_of(codes_a, codes_b, selects):
    value = 0
    for trip in range(TRIPS):
        value |= codes_a[trip] << (4 * trip)
        value |= codes_b[trip] << (60 + 4 * trip)
        value |= selects[trip] << (120 + trip)
    return value


def tied_high_register(trip1_a, trip1_b, trip1_sel):
    codes_a = [trip1_a] + [TIED_HIGH["code_a"]] * (TRIPS - 1)
    codes_b = [trip1_b] + [TIED_HIGH["code_b"]] * (TRIPS - 1)
    selects = [trip1_sel] + [TIED_HIGH["sel"]] * (TRIPS - 1)
    return register_of(codes_a, codes_b, selects)


def tied_high_flags(trip1):
    flags = {}
    for name in ("flag_a", "high_a", "flag_b", "high_b", "fail"):
        others = sum(TIED_HIGH[name] << trip for trip in range(1, TRIPS))
        flags[name] = others | trip1[name]
    return flags


def pattern(count, seed=0xACE1):
    bits = []
    state = seed
    for _ in range(count):
        bits.append(state & 1)
        feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
        state = (state >> 1) | (feedback << 15)
    return bits


def pins_of(register, cal, order=(0, 1, 2, 3), sel_inverted=False):
    """Trip 1's pin levels; order and sel_inverted plant a wiring slip."""
    a = register & 0xF
    b = (register >> 60) & 0xF
    sel = (register >> 120) & 1
    pins = [cal, sel ^ sel_inverted]
    pins += [(a >> bit) & 1 for bit in order]
    pins += [(b >> bit) & 1 for bit in order]
    return pins


def record(result, trip1_flags, shifts=SHIFTS, order=(0, 1, 2, 3), sel_inverted=False,
           sdo_from_top=False, end=True, unknown_pin_at=None):
    """Lines of a run in the layout of tb/cal_cosim.sv: reset, start, a
    search that ends with `result` (code A, code B, SEL of trip 1), then
    `shifts` edges of SDI."""
    final = tied_high_register(*result)
    flags = tied_high_flags(trip1_flags)
    zero_flags = dict.fromkeys(flags, 0)
    rows = []

    def add(rst_n, start, busy, done, cal, shift, sdi, register, flag_values, pd=0, d1=0):
        sdo = (register >> (REGISTER_BITS - 1)) & 1 if sdo_from_top else register & 1
        bits = [rst_n, start, busy, done, cal, shift, sdi, sdo, pd, d1]
        pins = pins_of(register, cal, order, sel_inverted)
        if unknown_pin_at == len(rows):
            pins[2] = "x"
        fields = [len(rows), 780 + PERIOD_PS * len(rows)] + bits + [f"{register:034x}"]
        fields += [f"{flag_values[name]:04x}" for name in flag_values] + pins
        rows.append(" ".join(str(field) for field in fields))

    for _ in range(3):
        add(0, 0, 0, 0, 0, 0, 0, 0, zero_flags)
    for _ in range(3):
        add(1, 1, 0, 0, 0, 0, 0, 0, zero_flags)
    for code in range(4):
        add(1, 0, 1, 0, 1, 0, 0, code, zero_flags)
    add(1, 0, 0, 1, 0, 0, 0, final, flags)
    add(1, 0, 0, 1, 0, 0, 0, final, flags, pd=1)

    register = final
    for bit in pattern(shifts):
        add(1, 0, 0, 1, 0, 1, bit, register, flags, pd=1)
        register = (register >> 1) | (bit << (REGISTER_BITS - 1))
    add(1, 0, 0, 1, 0, 0, 0, register, flags, pd=1)
    lines = [" ".join(COLUMNS)] + rows + (["end"] if end else [])
    return "\n".join(lines) + "\n"


RESULT = (0, 3, 1)
TRIP1 = {"flag_a": 1, "high_a": 1, "flag_b": 0, "high_b": 0, "fail": 0}


@pytest.fixture
def write_log(tmp_path):
    def write(text, name="cal_logic_ctrl.dat"):
        path = tmp_path / name
        path.write_text(text)
        return path
    return write


# ------------------------------------------------------------------------------
# Register layout
# ------------------------------------------------------------------------------

def test_register_fields():
    codes_a = list(range(1, 16))
    codes_b = [15 - code for code in range(15)]
    selects = [trip % 2 for trip in range(15)]
    register = register_of(codes_a, codes_b, selects)
    assert [code_a(register, trip) for trip in range(1, 16)] == codes_a
    assert [code_b(register, trip) for trip in range(1, 16)] == codes_b
    assert [select(register, trip) for trip in range(1, 16)] == selects


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_clean_record(write_log):
    edges = read_ctrl_log(write_log(record(RESULT, TRIP1)))
    figures = dict(cal_logic_figures(edges, {"a": -0.045, "b": -0.025}, SHIFTS))
    assert figures["code_a"] == 0
    assert figures["code_b"] == 3
    assert figures["sel"] == 1
    assert (figures["flag_a"], figures["high_a"]) == (1, 1)
    assert (figures["flag_b"], figures["high_b"], figures["fail"]) == (0, 0, 0)
    assert figures["shift_errors"] == 0
    assert figures["pin_errors"] == 0
    assert figures["tied_high_errors"] == 0
    assert figures["seed_a_mv"] == pytest.approx(-45)
    assert figures["seed_b_mv"] == pytest.approx(-25)


@pytest.mark.parametrize("result", [(5, 10, 0), (10, 5, 1)])
def test_codes_of_both_twins_in_both_orders(write_log, result):
    edges = read_ctrl_log(write_log(record(result, TRIP1)))
    state = search_result(edges)
    assert (state["code_a"], state["code_b"], state["sel"]) == result


def test_tied_high_trip_that_differs(write_log):
    text = record(RESULT, TRIP1)
    lines = text.splitlines()
    # trip 2 reported as kept on B at the end of the search
    done = next(i for i, line in enumerate(lines[1:], 1) if line.split()[5] == "1")
    fields = lines[done].split()
    register = int(fields[12], 16) | (1 << 121)
    fields[12] = f"{register:034x}"
    lines[done] = " ".join(fields)
    edges = read_ctrl_log(write_log("\n".join(lines) + "\n"))
    assert tied_high_errors(edges) == 1


# ------------------------------------------------------------------------------
# Slips that the bench exists to catch
# ------------------------------------------------------------------------------

def test_code_bits_reversed_at_the_pins(write_log):
    edges = read_ctrl_log(write_log(record(RESULT, TRIP1, order=(3, 2, 1, 0))))
    assert pin_errors(edges) > 0


def test_two_code_bits_swapped_at_the_pins(write_log):
    edges = read_ctrl_log(write_log(record(RESULT, TRIP1, order=(1, 0, 2, 3))))
    assert pin_errors(edges) > 0


def test_select_inverted_at_the_pin(write_log):
    edges = read_ctrl_log(write_log(record(RESULT, TRIP1, sel_inverted=True)))
    # every edge from the release of reset on
    released = sum(edge.bits["rst_n"] == 1 for edge in edges)
    assert pin_errors(edges) == released


def test_sdo_from_the_wrong_end(write_log):
    edges = read_ctrl_log(write_log(record(RESULT, TRIP1, sdo_from_top=True)))
    assert shift_errors(edges, SHIFTS) > 0


def test_unknown_pin_level_counts(write_log):
    edges = read_ctrl_log(write_log(record(RESULT, TRIP1, unknown_pin_at=20)))
    assert pin_errors(edges) == 1


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_record(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_ctrl_log(tmp_path / "cal_logic_ctrl.dat")


def test_record_without_end(write_log):
    with pytest.raises(MeasurementError, match="'end'"):
        read_ctrl_log(write_log(record(RESULT, TRIP1, end=False)))


def test_short_shift(write_log):
    edges = read_ctrl_log(write_log(record(RESULT, TRIP1, shifts=SHIFTS - 1)))
    with pytest.raises(MeasurementError, match="shift edges"):
        shift_errors(edges, SHIFTS)


def test_garbled_register(write_log):
    text = record(RESULT, TRIP1).replace(f"{0:034x}", "x" * 34, 1)
    with pytest.raises(MeasurementError, match="register"):
        read_ctrl_log(write_log(text))


def test_truncated_line(write_log):
    lines = record(RESULT, TRIP1).splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    with pytest.raises(MeasurementError, match="fields"):
        read_ctrl_log(write_log("\n".join(lines) + "\n"))


def test_search_that_never_ends(write_log):
    lines = record(RESULT, TRIP1).splitlines()
    kept = [lines[0]] + [line for line in lines[1:-1] if line.split()[5] == "0"] + ["end"]
    for number, line in enumerate(kept[1:-1]):
        fields = line.split()
        fields[0], fields[1] = str(number), str(780 + PERIOD_PS * number)
        kept[number + 1] = " ".join(fields)
    with pytest.raises(MeasurementError, match="never"):
        search_result(read_ctrl_log(write_log("\n".join(kept) + "\n")))


@pytest.mark.parametrize("text, message", [
    ("seed a 0.045\n", "twin B"),
    ("seed a 0.045\nseed b nan-ish\n", "not a number"),
    ("seed a 0.045\nseed c 0.01\n", "expected"),
])
def test_bad_seeds(write_log, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_seeds(write_log(text, "cal_logic.par"))


# ------------------------------------------------------------------------------
# Recorded run
# ------------------------------------------------------------------------------

# cal_logic bench at tt on the extracted front end: twin A high at code 0,
# twin B flipped at code 3
CASES = Path(__file__).resolve().parent / "cases" / "cal_logic"


def test_recorded_run():
    edges = read_ctrl_log(CASES / "cal_logic_ctrl.dat")
    figures = dict(cal_logic_figures(edges, read_seeds(CASES / "cal_logic.par"), SHIFTS))
    assert (figures["code_a"], figures["code_b"], figures["sel"]) == (0, 3, 1)
    assert (figures["flag_a"], figures["high_a"], figures["flag_b"], figures["fail"]) == \
        (1, 1, 0, 0)
    assert figures["shift_errors"] == 0
    assert figures["pin_errors"] == 0
    assert figures["tied_high_errors"] == 0
    assert figures["seed_b_mv"] == pytest.approx(-20)


def test_recorded_run_with_one_pin_stuck(write_log):
    lines = (CASES / "cal_logic_ctrl.dat").read_text().splitlines()
    column = COLUMNS.index("pin_a1")
    stuck = []
    for line in lines[1:-1]:
        fields = line.split()
        fields[column] = "0"
        stuck.append(" ".join(fields))
    edges = read_ctrl_log(write_log("\n".join([lines[0]] + stuck + ["end"]) + "\n"))
    ones = sum(edge.register >> 1 & 1 for edge in edges if edge.bits["rst_n"] == 1)
    assert ones > 0
    assert pin_errors(edges) == ones
