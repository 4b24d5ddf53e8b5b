# ==============================================================================
# conftest.py    synthetic bench records and script runner
# ==============================================================================

import os
import runpy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DVDD = 1.2
TCLK = 2e-9
EDGE = 30e-12
SPIKE_WIDTH = 100e-12


# ------------------------------------------------------------------------------
# File writers
# ------------------------------------------------------------------------------

def write_table(path, columns):
    """Write columns in the layout of ngspice wrdata with wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="% .8e", header=header, comments="")


def write_par(path, lines):
    Path(path).write_text("".join(f"{line}\n" for line in lines))


@pytest.fixture
def table_writer():
    return write_table


@pytest.fixture
def par_writer():
    return write_par


@pytest.fixture
def run_script():
    def run(script, folder, *arguments, environ=None):
        env = dict(os.environ)
        env.pop("SIGNOFF_CORNER", None)
        env.pop("SIGNOFF_DIR", None)
        if folder is not None:
            env["SIGNOFF_DIR"] = str(folder)
        env.update(environ or {})
        return subprocess.run([sys.executable, f"benches/{script}", *map(str, arguments)],
                              cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    return run


class Finished:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


@pytest.fixture
def call_script(monkeypatch, capsys):
    """Run a bench script in this interpreter, which saves the start-up of
    a fresh one for every failure case."""
    def call(script, folder, *arguments):
        path = ROOT / "benches" / script
        monkeypatch.chdir(ROOT)
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder) if folder is not None else "")
        monkeypatch.setattr(sys, "argv", [str(path), *map(str, arguments)])
        capsys.readouterr()
        code = 0
        try:
            runpy.run_path(str(path), run_name="__main__")
        except SystemExit as stop:
            code = stop.code
        captured = capsys.readouterr()
        stderr = captured.err
        if isinstance(code, str):
            stderr, code = stderr + code + "\n", 1
        return Finished(code or 0, captured.out, stderr)
    return call


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures.setdefault(name, []).append(float(value))
    return figures


@pytest.fixture
def figures_of():
    return parse_figures


# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

def clock_wave(time, period, delay, high=DVDD):
    """50% duty clock with linear 30 ps edges, rising through half swing at
    delay + n x period."""
    phase = np.mod(time - delay + EDGE / 2, period)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - period / 2) / EDGE, 0, 1)
    return high * (rise - fall)


def time_grid(stop, step, period, delay):
    """A uniform grid with extra points around every clock edge, so the
    time step varies as it does in a transient."""
    base = np.arange(0, stop + step / 2, step)
    edges = np.arange(delay, stop, period / 2)
    offsets = np.concatenate([np.linspace(-EDGE, EDGE, 13), [-SPIKE_WIDTH / 2, SPIKE_WIDTH / 2]])
    dense = (edges[:, None] + offsets[None, :]).ravel()
    grid = np.unique(np.concatenate([base, dense[(dense > 0) & (dense < stop)]]))
    return grid


# ------------------------------------------------------------------------------
# Ramp record
# ------------------------------------------------------------------------------

RAMP_SETTLE = 3
RAMP_LATENCY = 1.6
RAMP_SAMPLES = 128
RAMP_DELAY = 0.3e-9
RAMP_START = -0.425
RAMP_STOP = 0.425

# Pin conditions of the synthetic ramp: (voltage, steady current into the pin).
PINS = {"avdd": (1.2, 5e-3), "dvdd": (1.2, 2e-3), "vrefp": (0.9, 0.5e-3),
        "vrefn": (0.5, -0.5e-3), "ibias": (0.6, 50e-6)}
DVDD_SPIKE = 10e-3


def ramp_record(levels, period=TCLK, samples=RAMP_SAMPLES, falling=False,
                latency=RAMP_LATENCY):
    """Whole-ADC ramp whose trip k flips exactly when the input sampled at a
    rising clock edge is above levels[k-1].

    Returns (columns, params, sample_inputs). The first edge samples the top
    of full scale and the other settle edges the bottom, as in the deck. DOUT
    of the sample taken at edge n is valid from latency to latency + 1
    periods after that edge, so a read at another latency lands on a
    neighbouring sample.
    """
    levels = np.asarray(levels, dtype=float)
    # Stop 2.5 periods after the last sampled edge, so the edge after it
    # lacks a full latency of data
    stop = RAMP_DELAY + (RAMP_SETTLE + samples + 1.5) * period
    time = time_grid(stop, period / 20, period, RAMP_DELAY)

    # Marker in the settle time, then the ramp across the sampled window
    first_edge = RAMP_DELAY + RAMP_SETTLE * period
    start, end = (RAMP_STOP, RAMP_START) if falling else (RAMP_START, RAMP_STOP)
    slope = (end - start) / ((samples - 1) * period)

    def input_at(t):
        marker = np.where(t < RAMP_DELAY + 0.25 * period, RAMP_STOP, RAMP_START)
        return np.where(t < first_edge - 0.25 * period, marker,
                        start + slope * (t - first_edge))

    vin = input_at(time)
    edges = RAMP_DELAY + period * np.arange(RAMP_SETTLE + samples + 2)
    sample_inputs = input_at(edges)

    # DOUT, one sample held per period
    index = np.floor((time - RAMP_DELAY - latency * period) / period).astype(int)
    held = np.where(index >= 0, sample_inputs[np.clip(index, 0, None)], RAMP_START)
    columns = {"time": time, "vinp": 0.7 + vin / 2, "vinm": 0.7 - vin / 2,
               "ck": clock_wave(time, period, RAMP_DELAY)}
    for k, level in enumerate(levels, 1):
        columns[f"dout{k}"] = np.where(held > level, DVDD, 0.0)

    # Supplies, with a triangular DVDD spike centred on every rising edge
    distance = np.abs(np.mod(time - RAMP_DELAY + period / 2, period) - period / 2)
    spike = DVDD_SPIKE * np.clip(1 - distance / (SPIKE_WIDTH / 2), 0, None)
    for pin, (volts, amps) in PINS.items():
        columns[f"v_{pin}"] = np.full_like(time, volts)
        columns[f"i_{pin}"] = np.full_like(time, amps) + (spike if pin == "dvdd" else 0)

    params = {"tclk": period, "settle": RAMP_SETTLE}
    usable = sample_inputs[RAMP_SETTLE:RAMP_SETTLE + samples]
    return columns, params, usable


def ramp_power_mw():
    """Expected pin powers of ramp_record in mW."""
    power = {pin: 1e3 * volts * amps for pin, (volts, amps) in PINS.items()}
    power["dvdd"] += 1e3 * PINS["dvdd"][0] * DVDD_SPIKE * SPIKE_WIDTH / 2 / TCLK
    return power


@pytest.fixture
def ramp():
    return ramp_record


@pytest.fixture
def ramp_power():
    return ramp_power_mw()


def write_ramp_run(folder, columns, params):
    write_table(folder / "ramp.dat", columns)
    write_par(folder / "ramp.par", [f"{name} {value}" for name, value in params.items()])


@pytest.fixture
def ramp_run_writer():
    return write_ramp_run


# ------------------------------------------------------------------------------
# Resolve record
# ------------------------------------------------------------------------------

RESOLVE_DELAY = 0.2e-9
SWING_TIME = 100e-12
CORE_SWING = 0.25


def resolve_record(decisions, starts, lags, period=TCLK, read_levels=None, swings=None):
    """First-latch outputs of a slice for a list of decisions, one an edge.

    A change of decision after edge n starts at edge + starts[n]: the output
    that rises ramps linearly from 0 to DVDD in 100 ps, and the one that
    falls does the same lags[n] later. The expected resolve time of a changed
    decision is starts[n] + 90 ps + max(lags[n], 0). read_levels, where given,
    overrides both outputs from edge + 0.6 period for one period (a latch
    stuck half way). The core holds swings[n] (default 0.25 V) toward
    decision n from 0.3 to 0.7 periods after edge n, across CK falling.
    """
    count = len(decisions)
    stop = RESOLVE_DELAY + (count + 2) * period
    time = time_grid(stop, period / 1000, period, RESOLVE_DELAY)
    ck = clock_wave(time, period, RESOLVE_DELAY)

    state = 1 - decisions[0]
    positive = np.full_like(time, DVDD * state)
    negative = np.full_like(time, DVDD * (1 - state))
    for n, decision in enumerate(decisions):
        if decision == state:
            continue
        edge = RESOLVE_DELAY + n * period
        up = np.clip((time - edge - starts[n]) / SWING_TIME, 0, 1)
        down = np.clip((time - edge - starts[n] - lags[n]) / SWING_TIME, 0, 1)
        after = time >= edge
        rising, falling = (positive, negative) if decision == 1 else (negative, positive)
        rising[after] = DVDD * up[after]
        falling[after] = DVDD * (1 - down[after])
        state = decision

    core = np.zeros_like(time)
    for n, decision in enumerate(decisions):
        edge = RESOLVE_DELAY + n * period
        held = (time >= edge + 0.3 * period) & (time < edge + 0.7 * period)
        swing = CORE_SWING if swings is None else swings[n]
        core[held] = swing * (1 if decision == 1 else -1)

    for n, (p, m) in (read_levels or {}).items():
        window = (time >= RESOLVE_DELAY + (n + 0.6) * period) & \
                 (time < RESOLVE_DELAY + (n + 1.6) * period)
        positive[window], negative[window] = p, m
    return {"time": time, "ck": ck, "l1p": positive, "l1m": negative,
            "outp": 0.8 + core / 2, "outm": 0.8 - core / 2}


@pytest.fixture
def resolve():
    return resolve_record
