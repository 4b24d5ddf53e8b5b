# ==============================================================================
# test_posts.py    post scripts end to end on synthetic run folders
# ==============================================================================

import numpy as np
import pytest

from test_resolve import DECISIONS, LAGS, STARTS, expected_resolve
from test_threshold import STEPS, TRIP_LEVELS, trim_levels, trim_record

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

OFFSET_LEVELS = {1: -0.3502, 8: 0.0, 15: 0.3502}
# Known thresholds, unequal and of both signs about their trip levels
OFFSET_THRESHOLDS = {1: -0.3502 + 0.0113, 8: -0.0047, 15: 0.3502 - 0.0181}


def bisect_record(threshold, centre, span=0.064, points=6, l1=1.2):
    """The deck's bisection against an ideal comparator, as `vin l1` lines."""
    low, high, middle = centre - span, centre + span, centre
    lines = ["vin l1"]
    for _ in range(points):
        decided = middle > threshold
        lines.append(f"{middle:.10g} {l1 if decided else -l1:.6g}")
        low, high = (low, middle) if decided else (middle, high)
        middle = 0.5 * (low + high)
    return lines


def write_offset(folder, par_writer, thresholds=OFFSET_THRESHOLDS, again_8=0.0031):
    for trip, threshold in thresholds.items():
        par_writer(folder / f"bisect_{trip}.dat",
                   bisect_record(threshold, (trip - 8) * 0.05))
    lines = ["tclk 2e-09", "dvdd 1.2"]
    lines += [f"trip_v_{trip} {level}" for trip, level in OFFSET_LEVELS.items()]
    lines += ["core_first_1 0.0054", "core_first_8 0.0031", "core_first_15 -0.012"]
    lines += ["core_again_1 0.0054", f"core_again_8 {again_8}", "core_again_15 -0.012"]
    par_writer(folder / "offset.par", lines)


def test_offset_post(tmp_path, run_script, figures_of, par_writer):
    write_offset(tmp_path, par_writer, again_8=0.0031 + 0.4e-6)
    result = run_script("offset_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    # 2 mV brackets, so each figure is within 1 mV of the known offset
    assert figures["offset_t1_mv"][0] == pytest.approx(11.3, abs=1.0)
    assert figures["offset_mv"][0] == pytest.approx(-4.7, abs=1.0)
    assert figures["offset_t15_mv"][0] == pytest.approx(-18.1, abs=1.0)
    assert figures["bracket_mv"] == [pytest.approx(2.0)]
    assert figures["repeat_uv"] == [pytest.approx(0.4, abs=1e-3)]


def test_offset_post_is_per_trip(tmp_path, call_script, figures_of, par_writer):
    # Trip 1 and 15 thresholds swapped in sign must swap the figures
    write_offset(tmp_path, par_writer, {1: -0.3502 - 0.0181, 8: 0.0047, 15: 0.3502 + 0.0113})
    figures = figures_of(call_script("offset_post.py", tmp_path).stdout)
    assert figures["offset_t1_mv"][0] == pytest.approx(-18.1, abs=1.0)
    assert figures["offset_mv"][0] == pytest.approx(4.7, abs=1.0)
    assert figures["offset_t15_mv"][0] == pytest.approx(11.3, abs=1.0)


def test_offset_post_undecided_latch(tmp_path, call_script, par_writer):
    write_offset(tmp_path, par_writer)
    lines = bisect_record(0.0123, 0.35)
    lines[3] = lines[3].split()[0] + " 0.31"
    par_writer(tmp_path / "bisect_15.dat", lines)
    assert_failed(call_script("offset_post.py", tmp_path), "trip 15", "undecided")


def test_offset_post_bad_records(tmp_path, call_script, par_writer):
    write_offset(tmp_path, par_writer)
    par_writer(tmp_path / "bisect_8.dat", ["vin l1", "0.01 1.2", "0.02 -1.2"])
    assert_failed(call_script("offset_post.py", tmp_path), "trip 8", "inconsistent")

    par_writer(tmp_path / "bisect_8.dat", ["vin l1", "0.01 1.2", "0.005 1.2"])
    assert_failed(call_script("offset_post.py", tmp_path), "no bracket")

    par_writer(tmp_path / "bisect_8.dat", ["vin l1"])
    assert_failed(call_script("offset_post.py", tmp_path), "no data rows")

    par_writer(tmp_path / "bisect_8.dat", ["vin", "0.01"])
    assert_failed(call_script("offset_post.py", tmp_path), "l1")

    par_writer(tmp_path / "bisect_8.dat", ["vin l1", "0.01 1.2", "0.005 x"])
    assert_failed(call_script("offset_post.py", tmp_path), "not a number")

    write_offset(tmp_path, par_writer)
    (tmp_path / "bisect_1.dat").unlink()
    assert_failed(call_script("offset_post.py", tmp_path), "bisect_1.dat")

    write_offset(tmp_path, par_writer)
    lines = (tmp_path / "offset.par").read_text().splitlines()
    par_writer(tmp_path / "offset.par", [line for line in lines if "again_15" not in line])
    assert_failed(call_script("offset_post.py", tmp_path), "core_again_15")

    write_offset(tmp_path, par_writer)
    (tmp_path / "offset.par").unlink()
    assert_failed(call_script("offset_post.py", tmp_path), "offset.par")


# ------------------------------------------------------------------------------
# Memory
# ------------------------------------------------------------------------------

MEMORY_AFTER = {1: (-0.3502 - 0.0016, -0.3502 + 0.0004),
                8: (-0.0031, -0.0011),
                15: (0.3502 - 0.0044, 0.3502 - 0.0021)}


def memory_record(positive, negative, centre, span=0.020, points=7, first=1.2, second=-1.2):
    low_p, high_p, low_n, high_n = centre - span, centre + span, centre - span, centre + span
    mid_p = mid_n = centre
    lines = ["vpos lpos vneg lneg lfirst lsecond"]
    for _ in range(points):
        up_p, up_n = mid_p > positive, mid_n > negative
        lines.append(f"{mid_p:.10g} {1.2 if up_p else -1.2} {mid_n:.10g} {1.2 if up_n else -1.2}"
                     f" {first} {second}")
        low_p, high_p = (low_p, mid_p) if up_p else (mid_p, high_p)
        low_n, high_n = (low_n, mid_n) if up_n else (mid_n, high_n)
        mid_p, mid_n = 0.5 * (low_p + high_p), 0.5 * (low_n + high_n)
    return lines


def write_memory(folder, par_writer, after=MEMORY_AFTER):
    for trip, (positive, negative) in after.items():
        par_writer(folder / f"memory_{trip}.dat",
                   memory_record(positive, negative, (trip - 8) * 0.05))
    lines = ["tclk 2e-09", "dvdd 1.2"]
    lines += [f"trip_v_{trip} {level}" for trip, level in OFFSET_LEVELS.items()]
    par_writer(folder / "memory.par", lines)


def test_memory_post(tmp_path, run_script, figures_of, par_writer):
    write_memory(tmp_path, par_writer)
    result = run_script("memory_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    bracket = 0.040 / 2**7 * 1e3
    assert figures["bracket_mv"] == [pytest.approx(bracket)]
    assert figures["memory_mv"] == pytest.approx([2.0, 2.0, 2.3], abs=bracket)
    assert figures["after_positive_mv"] == pytest.approx([-1.6, -3.1, -4.4], abs=bracket / 2)
    assert figures["after_negative_mv"] == pytest.approx([0.4, -1.1, -2.1], abs=bracket / 2)


def test_memory_post_sign_does_not_matter(tmp_path, call_script, figures_of, par_writer):
    swapped = {trip: (negative, positive) for trip, (positive, negative) in MEMORY_AFTER.items()}
    write_memory(tmp_path, par_writer, swapped)
    figures = figures_of(call_script("memory_post.py", tmp_path).stdout)
    assert figures["memory_mv"] == pytest.approx([2.0, 2.0, 2.3], abs=0.32)


@pytest.mark.parametrize("first, second, message", [
    (-1.2, -1.2, "positive full-scale sample decided 0"),
    (1.2, 1.2, "negative full-scale sample decided 1"),
    (1.2, -0.2, "undecided"),
])
def test_memory_post_full_scale_checked(tmp_path, call_script, par_writer, first, second,
                                        message):
    write_memory(tmp_path, par_writer)
    lines = memory_record(-0.0031, -0.0011, 0.0)
    fields = lines[4].split()
    lines[4] = " ".join(fields[:4] + [str(first), str(second)])
    par_writer(tmp_path / "memory_8.dat", lines)
    assert_failed(call_script("memory_post.py", tmp_path), "trip 8", message)


def test_memory_post_bad_records(tmp_path, call_script, par_writer):
    write_memory(tmp_path, par_writer)
    (tmp_path / "memory_15.dat").unlink()
    assert_failed(call_script("memory_post.py", tmp_path), "memory_15.dat")

    write_memory(tmp_path, par_writer)
    par_writer(tmp_path / "memory_1.dat", ["vpos lpos vneg lneg lfirst", "0 1.2 0 1.2 1.2"])
    assert_failed(call_script("memory_post.py", tmp_path), "lsecond")

    write_memory(tmp_path, par_writer)
    par_writer(tmp_path / "memory.par", ["tclk 2e-09", "dvdd 1.2"])
    assert_failed(call_script("memory_post.py", tmp_path), "trip_v_1")


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def write_trim(folder, table_writer, par_writer, levels=None, polarity=1):
    levels = trim_levels(polarity=polarity) if levels is None else levels
    table_writer(folder / "trim.dat", trim_record(levels, polarity=polarity))
    lines = ["tclk 2e-09", "dvdd 1.2"]
    lines += [f"trip_v_{trip} {level}" for trip, level in TRIP_LEVELS.items()]
    par_writer(folder / "trim.par", lines)
    return levels


def test_trim_post(tmp_path, run_script, figures_of, table_writer, par_writer):
    levels = write_trim(tmp_path, table_writer, par_writer)
    result = run_script("trim_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = np.concatenate([1e3 * STEPS[trip] for trip in (1, 8, 15)])
    assert figures["step_mv"] == pytest.approx(expected, abs=0.1501)
    assert figures["range_mv"] == pytest.approx([1e3 * STEPS[t].sum() for t in (1, 8, 15)],
                                                abs=0.1501)
    expected = [1e3 * (level - TRIP_LEVELS[trip]) for trip in (1, 8, 15)
                for level in levels[trip]]
    assert figures["threshold_mv"] == pytest.approx(expected, abs=0.0751)
    assert figures["bracket_mv"] == [pytest.approx(0.15)]


def test_trim_post_reversed_dac(tmp_path, run_script, figures_of, table_writer, par_writer):
    write_trim(tmp_path, table_writer, par_writer, polarity=-1)
    result = run_script("trim_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    steps = np.array(figures_of(result.stdout)["step_mv"])
    assert steps == pytest.approx(-np.concatenate([1e3 * STEPS[t] for t in (1, 8, 15)]),
                                  abs=0.1501)


def test_trim_post_failures(tmp_path, call_script, table_writer, par_writer):
    levels = trim_levels()
    levels[15] = levels[15] - 0.03
    write_trim(tmp_path, table_writer, par_writer, levels)
    assert_failed(call_script("trim_post.py", tmp_path), "trip 15 code 0", "no bracket")

    write_trim(tmp_path, table_writer, par_writer)
    lines = (tmp_path / "trim.dat").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "trim.dat").write_text("\n".join(lines) + "\n")
    assert_failed(call_script("trim_post.py", tmp_path), "trim.dat")

    table = trim_record(trim_levels())
    del table["l1"]
    table_writer(tmp_path / "trim.dat", table)
    assert_failed(call_script("trim_post.py", tmp_path), "l1")

    write_trim(tmp_path, table_writer, par_writer)
    (tmp_path / "trim.dat").unlink()
    assert_failed(call_script("trim_post.py", tmp_path), "not found")

    write_trim(tmp_path, table_writer, par_writer)
    par_writer(tmp_path / "trim.par", ["tclk 2e-09", "trip_v_1 -0.35"])
    assert_failed(call_script("trim_post.py", tmp_path), "dvdd")


def test_trim_post_one_trip(tmp_path, run_script, figures_of, table_writer, par_writer):
    levels = {15: trim_levels()[15]}
    table_writer(tmp_path / "trim.dat", trim_record(levels))
    par_writer(tmp_path / "trim.par", ["tclk 2e-09", "dvdd 1.2", f"trip_v_15 {TRIP_LEVELS[15]}"])
    result = run_script("trim_post.py", tmp_path, 15)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["step_mv"] == pytest.approx(1e3 * STEPS[15], abs=0.1501)
    assert figures["range_mv"] == pytest.approx([1e3 * STEPS[15].sum()], abs=0.1501)
    assert figures["threshold_mv"] == pytest.approx(1e3 * (levels[15] - TRIP_LEVELS[15]),
                                                    abs=0.0751)


def test_trim_post_one_trip_failures(tmp_path, call_script, table_writer, par_writer):
    write_trim(tmp_path, table_writer, par_writer)
    assert_failed(call_script("trim_post.py", tmp_path, 15), "unexpected trip points [1, 8]")
    assert_failed(call_script("trim_post.py", tmp_path, 8), "unexpected trip points [1, 15]")

    table_writer(tmp_path / "trim.dat", trim_record({15: trim_levels()[15]}))
    assert_failed(call_script("trim_post.py", tmp_path), "trip 1 code 0", "no rows")
    assert_failed(call_script("trim_post.py", tmp_path, "x15"), "whole numbers")
    assert_failed(call_script("trim_post.py", tmp_path, 16), "1 to 15")
    par_writer(tmp_path / "trim.par", ["tclk 2e-09", "dvdd 1.2", "trip_v_1 -0.35"])
    assert_failed(call_script("trim_post.py", tmp_path, 15), "trip_v_15")


# ------------------------------------------------------------------------------
# Resolve
# ------------------------------------------------------------------------------

RESOLVE_PAR = ["tclk 2e-9", "sample 1 0 small", "sample 2 1 small", "sample 3 0 small",
               "sample 4 1 small", "sample 5 1 step", "sample 7 0 step"]


RESOLVE_THRESHOLDS = {1: -0.3502 + 0.0043, 8: -0.0061, 15: 0.3502 - 0.0027}


def write_resolve(folder, resolve, table_writer, par_writer, decisions=DECISIONS,
                  thresholds=RESOLVE_THRESHOLDS):
    lines = ["tclk 2e-9", "dvdd 1.2", "small 0.005"]
    lines += [f"trip_v_{trip} {level}" for trip, level in OFFSET_LEVELS.items()]
    for trip in (1, 8, 15):
        table_writer(folder / f"resolve_{trip}.dat", resolve(decisions, STARTS, LAGS))
        par_writer(folder / f"resolve_{trip}.par", RESOLVE_PAR)
        record = bisect_record(thresholds[trip], (trip - 8) * 0.05, span=0.024)
        par_writer(folder / f"bisect_{trip}.dat", record)
        vin = np.array([float(line.split()[0]) for line in record[1:]])
        up = np.array([float(line.split()[1]) > 0 for line in record[1:]])
        lines += [f"up_{trip} {vin[~up].max() + 0.005:.10g}",
                  f"down_{trip} {vin[up].min() - 0.005:.10g}"]
    par_writer(folder / "resolve.par", lines)


def test_resolve_post(tmp_path, resolve, run_script, figures_of, table_writer, par_writer):
    write_resolve(tmp_path, resolve, table_writer, par_writer)
    result = run_script("resolve_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = [1e9 * expected_resolve(n) for n in (1, 2, 3, 4)] * 3
    assert figures["resolve_ns"] == pytest.approx(expected, abs=2e-3)
    assert figures["core_swing_mv"] == pytest.approx([250] * 12, abs=1e-6)
    assert figures["threshold_mv"] == pytest.approx([4.3, -6.1, -2.7], abs=0.375)
    assert figures["wrong_decisions"] == [0]


def test_resolve_post_undecided_sample(tmp_path, resolve, call_script, figures_of, table_writer,
                                       par_writer):
    # A latch stuck half way on small sample 3 at trip 8 prints the window
    write_resolve(tmp_path, resolve, table_writer, par_writer)
    table_writer(tmp_path / "resolve_8.dat",
                 resolve(DECISIONS, STARTS, LAGS, read_levels={3: (0.65, 0.55)}))
    result = call_script("resolve_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert len(figures["resolve_ns"]) == 12
    assert figures["resolve_ns"][4 + 2] == pytest.approx(4.0)
    assert figures["wrong_decisions"] == [1]


def test_resolve_post_small_level_checked(tmp_path, resolve, call_script, table_writer,
                                          par_writer):
    write_resolve(tmp_path, resolve, table_writer, par_writer)
    lines = (tmp_path / "resolve.par").read_text().splitlines()
    lines = [line if not line.startswith("up_15") else "up_15 0.3502" for line in lines]
    par_writer(tmp_path / "resolve.par", lines)
    assert_failed(call_script("resolve_post.py", tmp_path), "trip 15", "small input up")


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

    write_resolve(tmp_path, resolve, table_writer, par_writer)
    record = resolve(DECISIONS, STARTS, LAGS)
    del record["outm"]
    table_writer(tmp_path / "resolve_8.dat", record)
    assert_failed(call_script("resolve_post.py", tmp_path), "outm")

    write_resolve(tmp_path, resolve, table_writer, par_writer)
    (tmp_path / "bisect_1.dat").unlink()
    assert_failed(call_script("resolve_post.py", tmp_path), "bisect_1.dat")

    write_resolve(tmp_path, resolve, table_writer, par_writer)
    par_writer(tmp_path / "bisect_8.dat", ["vin l1", "0 1.2", "-0.012 0.2"])
    assert_failed(call_script("resolve_post.py", tmp_path), "trip 8", "undecided")

    write_resolve(tmp_path, resolve, table_writer, par_writer)
    (tmp_path / "resolve.par").unlink()
    assert_failed(call_script("resolve_post.py", tmp_path), "resolve.par")


# ------------------------------------------------------------------------------
# Front end resolve
# ------------------------------------------------------------------------------

CORE_DECISIONS = [0, 0, 1, 1, 0, 0]
CORE_STARTS = [1.1e-9, 1.1e-9, 1.08e-9, 1.1e-9, 1.27e-9, 1.1e-9]
CORE_LAGS = [0.0, 0.0, 25e-12, 0.0, -40e-12, 0.0]
CORE_THRESHOLD = -0.0023


def write_core_resolve(folder, resolve, table_writer, par_writer, starts=CORE_STARTS,
                       decisions=CORE_DECISIONS, swings=None):
    table_writer(folder / "core_resolve.dat",
                 resolve(decisions, starts, CORE_LAGS, swings=swings))
    par_writer(folder / "samples.par", ["tclk 2e-9", "sample 2 1 small", "sample 4 0 small"])
    record = bisect_record(CORE_THRESHOLD, 0.0, span=0.048, points=8)
    par_writer(folder / "bisect.dat", record)
    vin = np.array([float(line.split()[0]) for line in record[1:]])
    up = np.array([float(line.split()[1]) > 0 for line in record[1:]])
    par_writer(folder / "core_resolve.par",
               ["tclk 2e-9", "dvdd 1.2", "small 0.005",
                f"up {vin[~up].max() + 0.005:.10g}", f"down {vin[up].min() - 0.005:.10g}",
                "tck 2.5e-10"])


@pytest.mark.parametrize("starts", [CORE_STARTS, [1.1e-9, 1.1e-9, 1.34e-9, 1.1e-9, 1.05e-9, 1.1e-9]])
def test_core_resolve_post(tmp_path, resolve, run_script, figures_of, table_writer, par_writer,
                           starts):
    # The later sample is the worst, whichever of the two it is
    swings = [0.25, 0.25, 0.31, 0.25, 0.22, 0.25]
    write_core_resolve(tmp_path, resolve, table_writer, par_writer, starts=starts, swings=swings)
    result = run_script("core_resolve_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    worst = max(expected_resolve(n, starts, CORE_LAGS) for n in (2, 4))
    assert figures["resolve_ns"] == pytest.approx([1e9 * worst], abs=2e-3)
    assert figures["core_swing_mv"] == pytest.approx([220], abs=1e-6)
    assert figures["threshold_mv"] == pytest.approx([-2.3], abs=0.19)
    assert figures["bracket_mv"] == pytest.approx([0.375], abs=1e-6)
    assert figures["wrong_decisions"] == [0]


@pytest.mark.parametrize("decisions", [[0, 0, 0, 1, 0, 0], [0, 0, 1, 1, 1, 0]])
def test_core_resolve_post_wrong_prints_window(tmp_path, resolve, call_script, figures_of,
                                               table_writer, par_writer, decisions):
    write_core_resolve(tmp_path, resolve, table_writer, par_writer, decisions=decisions)
    result = call_script("core_resolve_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["resolve_ns"] == pytest.approx([4.0])
    assert figures["wrong_decisions"] == [1]


def test_core_resolve_post_undecided_prints_window(tmp_path, resolve, call_script, figures_of,
                                                   table_writer, par_writer):
    write_core_resolve(tmp_path, resolve, table_writer, par_writer)
    table_writer(tmp_path / "core_resolve.dat",
                 resolve(CORE_DECISIONS, CORE_STARTS, CORE_LAGS, read_levels={4: (0.65, 0.55)}))
    result = call_script("core_resolve_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["resolve_ns"] == pytest.approx([4.0])
    assert figures["wrong_decisions"] == [1]


def test_core_resolve_post_failures(tmp_path, resolve, call_script, table_writer, par_writer):
    for name in ("core_resolve.dat", "bisect.dat", "samples.par", "core_resolve.par"):
        write_core_resolve(tmp_path, resolve, table_writer, par_writer)
        (tmp_path / name).unlink()
        assert_failed(call_script("core_resolve_post.py", tmp_path), name)

    write_core_resolve(tmp_path, resolve, table_writer, par_writer)
    lines = (tmp_path / "core_resolve.par").read_text().splitlines()
    par_writer(tmp_path / "core_resolve.par",
               [line if not line.startswith("up ") else "up 0.005" for line in lines])
    assert_failed(call_script("core_resolve_post.py", tmp_path), "small input up")

    write_core_resolve(tmp_path, resolve, table_writer, par_writer)
    par_writer(tmp_path / "bisect.dat", ["vin l1", "0 1.2", "-0.012 0.2"])
    assert_failed(call_script("core_resolve_post.py", tmp_path), "undecided")

    write_core_resolve(tmp_path, resolve, table_writer, par_writer)
    par_writer(tmp_path / "bisect.dat", ["vin l1", "0 1.2", "-0.012 1.2"])
    assert_failed(call_script("core_resolve_post.py", tmp_path), "no bracket")

    # A small sample whose opposite full scale never came is refused
    write_core_resolve(tmp_path, resolve, table_writer, par_writer,
                       decisions=[0, 1, 1, 0, 0, 0])
    assert_failed(call_script("core_resolve_post.py", tmp_path), "already holds")

    write_core_resolve(tmp_path, resolve, table_writer, par_writer)
    record = resolve(CORE_DECISIONS, CORE_STARTS, CORE_LAGS)
    del record["l1p"]
    table_writer(tmp_path / "core_resolve.dat", record)
    assert_failed(call_script("core_resolve_post.py", tmp_path), "l1p")

    write_core_resolve(tmp_path, resolve, table_writer, par_writer)
    par_writer(tmp_path / "samples.par", ["tclk 2e-9"])
    assert_failed(call_script("core_resolve_post.py", tmp_path), "no judged sample")


def test_core_resolve_post_without_run_folder(run_script):
    result = run_script("core_resolve_post.py", None)
    assert_failed(result, "SIGNOFF_DIR")
