# ==============================================================================
# test_posts.py    post scripts end to end on synthetic run folders
# ==============================================================================

import numpy as np
import pytest

from test_resolve import DECISIONS, LAGS, STARTS, expected_resolve
from test_threshold import BASES, STEPS, trim_table

LEVELS = (np.arange(1, 16) - 8) * 0.05 + 0.004 * np.sin(np.arange(15))


def assert_failed(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

@pytest.fixture
def ramp_folder(tmp_path, ramp, ramp_run_writer):
    columns, params, inputs = ramp(LEVELS)
    ramp_run_writer(tmp_path, columns, params)
    return tmp_path, columns, params, inputs


def test_ramp_post(ramp_folder, run_script, figures_of, ramp_power):
    folder, _, _, inputs = ramp_folder
    result = run_script("ramp_post.py", folder)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["codes_seen"] == [16]
    assert figures["bubbles"] == [0]
    assert figures["latency_cycles"][0] == pytest.approx(1.6, abs=0.05)
    errors = np.array(figures["transition_error_lsb"])
    assert errors.size == 15
    expected = np.abs(LEVELS - (np.arange(1, 16) - 8) * 0.05) / 0.05
    assert np.all(np.abs(errors - expected) <= 0.85 / 127 / 2 / 0.05 + 1e-5)
    assert figures["power_mw"][0] == pytest.approx(sum(ramp_power.values()), rel=1e-5)
    assert figures["power_avdd_mw"][0] == pytest.approx(6.0, rel=1e-5)
    assert figures["power_ref_mw"][0] == pytest.approx(0.2, rel=1e-5)

    codes = np.loadtxt(folder / "ramp_codes.csv", delimiter=",", skiprows=1)
    assert (folder / "ramp_codes.csv").read_text().startswith("input_v,code\n")
    assert codes[:, 0] == pytest.approx(inputs, abs=1e-9)
    assert np.array_equal(codes[:, 1], np.searchsorted(LEVELS, inputs))


@pytest.mark.parametrize("missing", ["ramp.dat", "ramp.par"])
def test_ramp_post_missing_file(ramp_folder, run_script, call_script, missing):
    folder = ramp_folder[0]
    (folder / missing).unlink()
    assert_failed(call_script("ramp_post.py", folder), missing, "not found")
    if missing == "ramp.dat":
        assert_failed(run_script("ramp_post.py", folder), missing, "not found")


def test_ramp_post_missing_column(ramp_folder, call_script, table_writer):
    folder, columns, _, _ = ramp_folder
    del columns["i_vrefn"]
    table_writer(folder / "ramp.dat", columns)
    assert_failed(call_script("ramp_post.py", folder), "i_vrefn")


def test_ramp_post_missing_parameter(ramp_folder, call_script, par_writer):
    folder = ramp_folder[0]
    par_writer(folder / "ramp.par", ["tclk 2e-9"])
    assert_failed(call_script("ramp_post.py", folder), "settle")


def test_ramp_post_nan(ramp_folder, call_script):
    folder = ramp_folder[0]
    lines = (folder / "ramp.dat").read_text().splitlines()
    fields = lines[200].split()
    fields[5] = "nan"
    lines[200] = " ".join(fields)
    (folder / "ramp.dat").write_text("\n".join(lines) + "\n")
    assert_failed(call_script("ramp_post.py", folder), "ramp.dat:201")


def test_ramp_post_truncated_line(ramp_folder, call_script):
    folder = ramp_folder[0]
    text = (folder / "ramp.dat").read_text()
    cut = text.index("\n", len(text) // 2) + 40
    (folder / "ramp.dat").write_text(text[:cut])
    assert_failed(call_script("ramp_post.py", folder), "fields")


def test_ramp_post_missing_transition(ramp_folder, call_script, table_writer):
    folder, columns, _, _ = ramp_folder
    columns["dout1"] = np.where(columns["time"] > 10e-9, 1.2, columns["dout1"])
    table_writer(folder / "ramp.dat", columns)
    assert_failed(call_script("ramp_post.py", folder), "trip 1", "missing transition")
    assert not (folder / "ramp_codes.csv").exists()


def test_ramp_post_without_run_folder(run_script):
    assert_failed(run_script("ramp_post.py", None, environ={"SIGNOFF_DIR": ""}), "SIGNOFF_DIR")


def test_plot_ramp(ramp_folder, run_script, tmp_path):
    folder = ramp_folder[0]
    assert run_script("ramp_post.py", folder).returncode == 0
    picture = tmp_path / "ramp.png"
    result = run_script("plot_ramp.py", None, folder, picture, "--corner", "ss_cold")
    assert result.returncode == 0, result.stderr
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_ramp_needs_corner_and_codes(ramp_folder, call_script, tmp_path):
    folder = ramp_folder[0]
    picture = tmp_path / "ramp.png"
    assert call_script("plot_ramp.py", None, folder, picture, "--corner", "tt").returncode != 0
    assert "ramp_codes.csv" in call_script("plot_ramp.py", None, folder, picture,
                                          "--corner", "tt").stderr
    assert call_script("ramp_post.py", folder).returncode == 0
    result = call_script("plot_ramp.py", None, folder, picture)
    assert result.returncode != 0 and "--corner" in result.stderr
    assert not picture.exists()


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def write_offset(folder, vin, decision, trip_v, table_writer, par_writer):
    # Scale column repeated, as wrdata writes it with wr_singlescale
    (folder / "bisect.dat").write_text(
        " vin             vin             decision\n"
        + "".join(f" {v: .8e} {v: .8e} {d: .8e}\n" for v, d in zip(vin, decision)))
    par_writer(folder / "offset.par", [f"trip_v {trip_v}"])


def test_offset_post(tmp_path, run_script, figures_of, table_writer, par_writer):
    vin = [-0.3, -0.2, -0.25, -0.275, -0.2625, -0.25625]
    decision = [0, 1, 1, 0, 0, 1]
    write_offset(tmp_path, vin, decision, -0.25, table_writer, par_writer)
    result = run_script("offset_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["offset_mv"][0] == pytest.approx(-9.375, abs=1e-6)
    assert figures["bracket_mv"][0] == pytest.approx(6.25, abs=1e-6)


def test_offset_post_bad_records(tmp_path, call_script, table_writer, par_writer):
    write_offset(tmp_path, [0.01, 0.02], [1, 0], 0.0, table_writer, par_writer)
    assert_failed(call_script("offset_post.py", tmp_path), "inconsistent")

    (tmp_path / "bisect.dat").write_text(" vin decision\n")
    assert_failed(call_script("offset_post.py", tmp_path), "no data rows")

    (tmp_path / "bisect.dat").write_text(" vin\n 0.01\n")
    assert_failed(call_script("offset_post.py", tmp_path), "decision")

    write_offset(tmp_path, [0.01, 0.02], [0, 1], 0.0, table_writer, par_writer)
    (tmp_path / "offset.par").unlink()
    assert_failed(call_script("offset_post.py", tmp_path), "offset.par")


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def test_trim_post(tmp_path, run_script, figures_of, table_writer):
    table, _ = trim_table(STEPS, BASES)
    table_writer(tmp_path / "trim.dat", table)
    result = run_script("trim_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = np.concatenate([1e3 * STEPS[trip] for trip in (1, 8, 15)])
    assert figures["step_mv"] == pytest.approx(expected, abs=1e-4)
    assert figures["range_mv"] == pytest.approx([1e3 * STEPS[t].sum() for t in (1, 8, 15)],
                                                abs=1e-4)


def test_trim_post_failures(tmp_path, call_script, table_writer):
    table, _ = trim_table(STEPS, BASES)
    table["vout"] = -table["vout"]
    table_writer(tmp_path / "trim.dat", table)
    assert_failed(call_script("trim_post.py", tmp_path), "falls")

    del table["vout"]
    table_writer(tmp_path / "trim.dat", table)
    assert_failed(call_script("trim_post.py", tmp_path), "vout")

    (tmp_path / "trim.dat").unlink()
    assert_failed(call_script("trim_post.py", tmp_path), "not found")


# ------------------------------------------------------------------------------
# Resolve
# ------------------------------------------------------------------------------

RESOLVE_PAR = ["tclk 2e-9", "sample 1 0 small", "sample 2 1 small", "sample 3 0 small",
               "sample 4 1 small", "sample 5 1 step", "sample 7 0 step"]


def write_resolve(folder, resolve, table_writer, par_writer, decisions=DECISIONS):
    for trip in (1, 8, 15):
        table_writer(folder / f"resolve_{trip}.dat", resolve(decisions, STARTS, LAGS))
        par_writer(folder / f"resolve_{trip}.par", RESOLVE_PAR)


def test_resolve_post(tmp_path, resolve, run_script, figures_of, table_writer, par_writer):
    write_resolve(tmp_path, resolve, table_writer, par_writer)
    result = run_script("resolve_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = [1e9 * expected_resolve(n) for n in (1, 2, 3, 4)] * 3
    assert figures["resolve_ns"] == pytest.approx(expected, abs=2e-3)
    assert figures["wrong_decisions"] == [0]


def test_resolve_post_wrong_decision(tmp_path, resolve, call_script, figures_of, table_writer,
                                     par_writer):
    # Step sample 7 overturned at every trip point
    write_resolve(tmp_path, resolve, table_writer, par_writer,
                  decisions=[1, 0, 1, 0, 1, 1, 0, 1])
    result = call_script("resolve_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["wrong_decisions"] == [3]
    assert len(figures["resolve_ns"]) == 12


def test_resolve_post_failures(tmp_path, resolve, call_script, table_writer, par_writer):
    write_resolve(tmp_path, resolve, table_writer, par_writer)
    (tmp_path / "resolve_8.dat").unlink()
    assert_failed(call_script("resolve_post.py", tmp_path), "resolve_8.dat")

    write_resolve(tmp_path, resolve, table_writer, par_writer)
    par_writer(tmp_path / "resolve_15.par", RESOLVE_PAR + ["sample 6 0 medium"])
    assert_failed(call_script("resolve_post.py", tmp_path), "resolve_15.par", "medium")

    write_resolve(tmp_path, resolve, table_writer, par_writer)
    par_writer(tmp_path / "resolve_1.par", RESOLVE_PAR[1:])
    assert_failed(call_script("resolve_post.py", tmp_path), "tclk")

    record = resolve(DECISIONS, STARTS, LAGS)
    del record["l1m"]
    table_writer(tmp_path / "resolve_1.dat", record)
    par_writer(tmp_path / "resolve_1.par", RESOLVE_PAR)
    assert_failed(call_script("resolve_post.py", tmp_path), "l1m")
