# ------------------------------------------------------------------------------------------
# test_datasheet.py    Tests of the datasheet generator's parsing
# ------------------------------------------------------------------------------------------
"""doc/make_datasheet.py on small inputs of known content (tests/cases/datasheet/): a
values.csv gives the expected table row, the worst and best are found in either order, and a
missing or garbled input fails with the file and line it could not read."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import make_datasheet as ds  # noqa: E402
from make_datasheet import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"

ACCESS = {"name": "access", "figure": "read_access.t_access_ns", "max": 5.0, "unit": "ns",
          "about": "Clock-to-output read access into 10 fF, column extracted",
          "origin": "specification"}
MARGIN = {"name": "margin", "figure": "cal_margin.margin_mv", "min": 30, "max": 150,
          "unit": "mV", "about": "Calibrated margin", "origin": "specification"}


def case_run(figures, items=(), notes=()):
    """A Run on the case folder, with the report's parts that judge() reads."""
    run = ds.Run(CASES / "run", "S1")
    run.report = {"figures": figures, "inputs": {},
                  "checks": {"spec": {"items": list(items), "notes": list(notes)}}}
    return run


# ---- values.csv
def test_values_are_read_in_order_with_their_numbers():
    points = ds.read_values(CASES / "values.csv")
    assert [(p.row, p.where, p.value, p.unit) for p in points] == [
        ("access", "ss temp=0", 3.95585, "ns"), ("access", "ss temp=70", 4.59455, "ns"),
        ("margin", "tt", 20.5, "mV"), ("margin", "fs sample 12", 41.25, "mV")]


def test_known_values_give_the_expected_table_row():
    points = [p for p in ds.read_values(CASES / "values.csv") if p.row == "access"]
    run = case_run({"spec.access": 4.59455},
                   [{"name": "access", "status": "pass", "text": "4.59455 ns"}])
    row, = ds.judge([ACCESS], points, run)
    line = ds.table(["a"] * 9, [ds.row_cells(row, run, {})]).splitlines()[2]
    assert line == ("| access | Clock-to-output read access into 10 fF, column extracted "
                    "| at most 5 ns | 4.59 ns | ss, 1.08 V, 70 C "
                    "| 3.96 to 4.59, ss at 0 and 70 C | met | extracted column | S1 |")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_missed_window_row_keeps_its_worst_and_best_in_either_order(order):
    points = [p for p in ds.read_values(CASES / "values.csv") if p.row == "margin"]
    points = [points[i] for i in order]
    run = case_run({"spec.margin": 20.5},
                   [{"name": "margin", "status": "fail", "text": "20.5 mV", "pending": "why"}])
    row, = ds.judge([MARGIN], points, run)
    assert (row.status, row.worst.value, row.best.value) == ("missed", 20.5, 41.25)
    cells = ds.row_cells(row, run, {})
    assert cells[3:5] + cells[6:7] == ["20.5 mV", "tt, 1.2 V, 27 C",
                                       "missed, best 41.2 mV at fs sample 12"]
    assert cells[5] in ("20.5 to 41.2, tt and fs sample 12", "20.5 to 41.2, fs sample 12 and tt")
    assert row.pending == "why"


def test_a_worst_that_differs_from_the_report_fails():
    points = [p for p in ds.read_values(CASES / "values.csv") if p.row == "access"]
    with pytest.raises(DatasheetError, match=r"row access: worst 4.59455 from values.csv, 3.9"):
        ds.judge([ACCESS], points, case_run({"spec.access": 3.95585}))


def test_a_row_without_figures_is_not_measured_only_with_the_reports_reason():
    item = {"name": "access", "status": "fail", "text": "there is no [[bench]] named x yet"}
    row, = ds.judge([ACCESS], [], case_run({}, [item]))
    assert (row.status, row.reason) == ("not measured", "there is no [[bench]] named x yet")
    assert "-" not in ds.row_cells(row, case_run({}), {})[3]
    with pytest.raises(DatasheetError, match="no figure for row access"):
        ds.judge([ACCESS], [], case_run({}))


def test_a_values_row_that_no_configuration_holds_fails():
    points = ds.read_values(CASES / "values.csv")
    with pytest.raises(DatasheetError, match="row margin is in no configuration"):
        ds.judge([ACCESS], points, case_run({"spec.access": 4.59455}))


@pytest.mark.parametrize("case, message", [
    ("values_garbled.csv", r"values_garbled.csv, line 3: '4.5x455' is not a number"),
    ("values_short.csv", r"values_short.csv, line 2: 4 fields, expected 5"),
    ("values_no_header.csv", r"line 1 is not the header"),
    ("values_missing.csv", r"values_missing.csv: no such file"),
])
def test_a_garbled_or_missing_values_file_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        ds.read_values(CASES / case)


# ---- post.log, run.sp, where
def test_figures_skip_messages_and_comments():
    assert ds.read_figures(CASES / "post.txt") == {"code": 2.0, "vtrip_mv": 343.923,
                                                   "i_standby_na": 338.56}


def test_a_garbled_figure_fails_and_a_missing_one_is_named():
    with pytest.raises(DatasheetError, match=r"post_garbled.txt, line 2: '45x3' is not a number"):
        ds.read_figures(CASES / "post_garbled.txt")
    with pytest.raises(DatasheetError, match=r"post.txt: no figure level3_mv"):
        ds.need(ds.read_figures(CASES / "post.txt"), "level3_mv", CASES / "post.txt")


def test_conditions_of_a_mismatch_run_name_the_process_and_sample():
    deck = CASES / "run" / "spec" / "cal_margin" / "fs_sample_12" / "run.sp"
    assert ds.read_conditions(deck, 12).text() == "fs, 1.08 V, 70 C, sample 12"
    with pytest.raises(DatasheetError, match=r"run_no_temp.sp: no .temp line"):
        ds.read_conditions(CASES / "run_no_temp.sp")


@pytest.mark.parametrize("where, folder", [
    ("tt", ("tt", 0)), ("ss temp=70", ("ss_temp_70", 0)), ("fs sample 12", ("fs_sample_12", 12))])
def test_where_names_its_run_folder(where, folder):
    assert ds.run_folder(where) == folder


def test_a_where_that_does_not_parse_fails():
    with pytest.raises(DatasheetError, match="does not parse at 'hot'"):
        ds.run_folder("ss hot")


# ---- model records
def test_a_record_gives_its_run_and_rows_with_an_empty_transistor_figure_as_none():
    run, rows = ds.read_record(CASES / "records" / "model_access.csv", ds.RECORDS["access"][1],
                               optional=("access_tran_ns",))
    assert run == "test record: two points, the second without a transistor figure"
    assert rows[0] == {"corner": "ss", "temp": 0, "vdd": 1.08, "access_model_ns": 4.0,
                       "access_tran_ns": 3.96, "status": "ok"}
    assert rows[1]["access_tran_ns"] is None


@pytest.mark.parametrize("case, message", [
    ("no_comment.csv", "no '#' line naming the run"),
    ("bad_header.csv", "the header is not corner,figure,value,unit"),
    ("bad_value.csv", r"bad_value.csv, line 3: 'fast' is not a number"),
])
def test_a_garbled_record_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        ds.read_record(CASES / "records" / case, ds.RECORDS["model"][1])


def test_missing_records_name_the_file_and_the_option():
    with pytest.raises(DatasheetError, match=r"model_margin.csv: no such file .*NO_MODEL=1"):
        ds.read_records(CASES / "records")


# ---- pins and figures
def test_pins_fold_buses_in_the_subcircuits_order():
    text, count = ds.pins_table((CASES / "victrip_ports.sp").read_text())
    lines = text.splitlines()
    assert count == 48
    assert [line.split(" | ")[0].lstrip("| ") for line in lines[2:]] == [
        "CLK", "RST_N", "CE", "WE", "A[3:0]", "D[15:0]", "Q[15:0]", "READY", "CAL_FAIL",
        "CODE[2:0]", "VDD", "VDDD", "VSS"]
    assert lines[6].startswith("| A[3:0] | in | 4 |")


def test_a_port_without_a_description_fails():
    with pytest.raises(DatasheetError, match="port SLEEP has no description"):
        ds.pins_table((CASES / "victrip_extra_port.sp").read_text())


@pytest.mark.parametrize("value, text", [
    (8.0, "8"), (4.59455, "4.59"), (338.56, "338.6"), (0.69887, "0.699"), (-14.883, "-14.9"),
    (-1.85359e-05, "-1.85e-05")])
def test_figures_print_as_the_project_prints_them(value, text):
    assert ds.fmt(value) == text


def test_a_blank_cell_never_reaches_a_table():
    with pytest.raises(DatasheetError, match="blank or short row"):
        ds.table(["Row", "Value"], [["access", ""]])


def test_a_failed_access_run_in_the_record_fails(tmp_path):
    head = "# test record\n"
    (tmp_path / "model.csv").write_text(head + "corner,figure,value,unit\ntt,code,2,\n")
    (tmp_path / "model_margin.csv").write_text(head + "corner,bin_low_mv,bin_high_mv,count\ntt,60,62,10\n")
    (tmp_path / "model_p_error.csv").write_text(head + "corner,code,margin_mv,p_error\ntt,2,68,1e-40\n")
    (tmp_path / "model_access.csv").write_text(
        head + "corner,temp,vdd,access_model_ns,access_tran_ns,status\n"
        "ss,0,1.08,4.0,3.96,ok\nss,70,1.08,,,failed: slice.sp failed (exit 1)\n")
    with pytest.raises(DatasheetError, match="failed: slice.sp"):
        ds.read_records(tmp_path)
