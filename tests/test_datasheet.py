"""Run records and the datasheet's tables."""

import pytest

from model import sweeps
from doc import datasheet
from readout import records

VALUES = """row,where,value,unit,netlist
hg_conversion_gain,tt_3v3_27c,8.38,uV/e-,schematic
hg_conversion_gain,ss_3v0_m40c,8.30,uV/e-,schematic
hg_conversion_gain,ff_3v6_85c,8.45,uV/e-,schematic
"""


def test_span_takes_typical_from_tt_in_either_order():
    found = [("ss_3v0_m40c", 8.30, "uV/e-"), ("tt_3v3_27c", 8.38, "uV/e-"), ("ff_3v6_85c", 8.45, "uV/e-")]
    assert records.span(found) == (8.30, 8.38, 8.45)
    assert records.span(list(reversed(found))) == (8.30, 8.38, 8.45)


def test_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    rows = records.read_values(path)
    assert [value for _, value, _ in rows["hg_conversion_gain"]] == [8.38, 8.30, 8.45]


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("8.30", "eight"))
    with pytest.raises(records.RecordError):
        records.read_values(path)
    path.write_text("name;value\n1;2\n")
    with pytest.raises(records.RecordError):
        records.read_values(path)
    with pytest.raises(records.RecordError):
        records.read_values(tmp_path / "missing.csv")


def test_logged_figures_skip_other_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000\nugf_mhz = 1.34665\nphase_margin_deg = 85.6791\n"
                    "reset_level         =  2.617897e+00\n")
    figures = records.logged_figures(path)
    assert figures["ugf_mhz"] == pytest.approx(1.34665)
    assert figures["reset_level"] == pytest.approx(2.617897)
    assert "TEMP" not in figures


def test_limit_text():
    assert datasheet.limit_text({"min": 5, "unit": "uV/e-"}) == "at least 5 uV/e-"
    assert datasheet.limit_text({"max": 3, "unit": "%"}) == "at most 3 %"


def test_model_sweeps_need_every_corner(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.find_corners(tmp_path)


def test_modes_table_from_the_rtl_and_the_noise_bench(monkeypatch):
    figures = {"read_noise_e": 10.2, "read_noise_fowler4_e": 6.5, "read_noise_fowler8_e": 5.7}
    monkeypatch.setattr(sweeps, "noise_figures", lambda run: ("ss_3v0_m40c_temp_85.0", figures))
    monkeypatch.setattr(sweeps, "read_noise_sweep", lambda found, timing: [(24e-6, [10.1, 8.0, 6.4, 5.6], 1.2, 0.5)])
    lines = datasheet.modes(datasheet.mode_noise("run"))
    rows = [line.split() for line in lines if line[:1].isdigit()]
    assert [row[:5] for row in rows] == [["0", "1", "87", "43.5", "100.0"], ["1", "2", "123", "61.5", "50.0"],
                                        ["2", "4", "195", "97.5", "25.0"], ["3", "8", "339", "169.5", "12.5"]]
    assert rows[0][5:7] == ["10.20", "(noise"] and rows[1][5:7] == ["8.00", "(model)"]
    assert rows[3][5] == "5.70" and rows[3][-1] == "5.60"

    del figures["read_noise_fowler8_e"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.modes(datasheet.mode_noise("run"))


def test_committed_datasheet_is_its_source_assembled():
    assert datasheet.DATASHEET.read_text() == datasheet.assemble()


def test_assembled_datasheet_holds_no_include():
    assert ".. include::" not in datasheet.assemble()
