# ==============================================================================
# test_tables.py    wrdata and parameter file readers
# ==============================================================================

import numpy as np
import pytest

from waktrim.report import format_figure, run_post
from waktrim.tables import MeasurementError, read_par_lines, read_params, read_table, run_folder


def test_table_columns_by_name(tmp_path, table_writer):
    table_writer(tmp_path / "a.dat", {"time": [0, 1e-9], "vinp": [0.5, 0.9], "ck": [0, 1.2]})
    table = read_table(tmp_path / "a.dat", ["ck", "time"])
    assert np.array_equal(table["time"], [0, 1e-9])
    assert np.array_equal(table["ck"], [0, 1.2])


def test_table_repeated_scale_column(tmp_path):
    # wrdata with wr_singlescale writes a listed scale vector twice
    (tmp_path / "b.dat").write_text(" vin  vin  decision\n 1e-3 1e-3 0\n 2e-3 2e-3 1\n")
    table = read_table(tmp_path / "b.dat", ["vin", "decision"])
    assert np.array_equal(table["vin"], [1e-3, 2e-3])


def test_table_repeated_column_that_differs(tmp_path):
    (tmp_path / "b.dat").write_text(" vin  vin  decision\n 1e-3 3e-3 0\n 2e-3 2e-3 1\n")
    with pytest.raises(MeasurementError, match="twice"):
        read_table(tmp_path / "b.dat", ["vin"])


def test_table_names_ignore_case(tmp_path):
    (tmp_path / "c.dat").write_text(" TIME V_AVDD\n 0 1.2\n")
    assert read_table(tmp_path / "c.dat", ["time", "v_avdd"])["v_avdd"][0] == 1.2


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time ck\n", "no data rows"),
    (" time ck\n 0 1.2\n 1e-9\n", "fields"),
    (" time ck\n 0 1.2\n 1e-9 1.2 0\n", "fields"),
    (" time ck\n 0 1.2\n 1e-9 1.2x\n", "not a number"),
    (" time ck\n 0 1.2\n 1e-9 nan\n", "not finite"),
    (" time ck\n 0 1.2\n 1e-9 inf\n", "not finite"),
    (" time vinp\n 0 1.2\n", "column 'ck' is missing"),
])
def test_table_garbled(tmp_path, text, message):
    (tmp_path / "d.dat").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_table(tmp_path / "d.dat", ["time", "ck"])


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_table(tmp_path / "none.dat", ["time"])


def test_params(tmp_path, par_writer):
    par_writer(tmp_path / "r.par", ["tclk 2e-9", "", "settle 4", "latency 2.25"])
    params = read_params(tmp_path / "r.par", ["tclk", "settle", "latency"])
    assert params == {"tclk": 2e-9, "settle": 4.0, "latency": 2.25}


@pytest.mark.parametrize("lines, message", [
    (["tclk 2e-9"], "'settle' is missing"),
    (["tclk 2e-9", "settle"], "expected 'name value'"),
    (["tclk 2e-9", "settle 4 5"], "expected 'name value'"),
    (["tclk 2e-9", "settle four"], "not a number"),
    (["tclk 2e-9", "settle nan"], "not finite"),
    (["tclk 2e-9", "settle 4", "tclk 1e-9"], "given twice"),
])
def test_params_garbled(tmp_path, par_writer, lines, message):
    par_writer(tmp_path / "r.par", lines)
    with pytest.raises(MeasurementError, match=message):
        read_params(tmp_path / "r.par", ["tclk", "settle"])


def test_params_leave_listed_entries(tmp_path, par_writer):
    par_writer(tmp_path / "r.par", ["tclk 2e-9", "sample 3 1 small"])
    assert read_params(tmp_path / "r.par", ["tclk"], entries=["sample"]) == {"tclk": 2e-9}
    assert read_par_lines(tmp_path / "r.par")[1][1] == ["sample", "3", "1", "small"]
    with pytest.raises(MeasurementError):
        read_params(tmp_path / "r.par", ["tclk"])


def test_params_empty_or_missing(tmp_path):
    (tmp_path / "e.par").write_text("\n\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_params(tmp_path / "e.par", [])
    with pytest.raises(MeasurementError, match="not found"):
        read_params(tmp_path / "f.par", [])


def test_run_folder(tmp_path):
    assert run_folder({"SIGNOFF_DIR": str(tmp_path)}) == tmp_path
    with pytest.raises(MeasurementError, match="not set"):
        run_folder({})
    with pytest.raises(MeasurementError, match="does not exist"):
        run_folder({"SIGNOFF_DIR": str(tmp_path / "gone")})


def test_figure_format():
    assert format_figure("codes_seen", 16) == "codes_seen = 16"
    assert format_figure("resolve_ns", 0.8123456789) == "resolve_ns = 0.812346"
    assert format_figure("step_mv", -4.1e-5) == "step_mv = -4.1e-05"
    with pytest.raises(MeasurementError):
        format_figure("power_mw", float("nan"))


def test_run_post_prints_nothing_on_error(capsys):
    def failing():
        return [("a", 1.0), ("b", float("nan"))]
    assert run_post(failing, "x_post.py") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "x_post.py: error:" in captured.err

    assert run_post(lambda: [("a", 1.5)], "x_post.py") == 0
    assert capsys.readouterr().out == "a = 1.5\n"

    assert run_post(lambda: [], "x_post.py") == 1
