from pathlib import Path

import pytest

from benches import column_line, drift, pixel_rows, printed
from benches.printed import PrintedError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# signoff sim output


def test_printed_runs_of_the_column_line():
    text = (CASES / "column_line_signoff.txt").read_text()
    assert printed.run_revision(text) == "bf56d26"
    results = printed.runs(text, "column")
    assert results["tt_3v3_27c further_rows=496.0"]["cg_hg_uv_e"] == pytest.approx(8.3081)
    assert results["tt_3v3_27c further_rows=0.0"]["cg_lg_uv_e"] == pytest.approx(2.093)
    assert isinstance(results["ff_3v6_85c further_rows=2032.0"], str)


def test_a_run_that_printed_no_figures_keeps_its_fault():
    text = "revision abc\n$ signoff sim\ndrift tt_3v3_27c temp=27: ngspice: Error: no such vector; see run.log\nexit 1\n"
    assert printed.runs(text, "drift") == {"tt_3v3_27c temp=27": "ngspice: Error: no such vector; see run.log"}


@pytest.mark.parametrize("text", [
    "",
    "revision abc\ndrift tt_3v3_27c: c0_ff=15.1\n",
    "revision abc\ndrift tt_3v3_27c: c0_ff=15.1\nexit 2\n",
    "revision abc\nsomething else\nexit 0\n",
    "revision abc\ndrift tt_3v3_27c: c0_ff=15.1\ndrift tt_3v3_27c: c0_ff=15.2\nexit 0\n",
])
def test_unreadable_signoff_output_fails(text):
    with pytest.raises(PrintedError):
        printed.runs(text, "drift")


@pytest.mark.parametrize("line", ["c0_ff=nan", "c0_ff=1.5 fF", "c0_ff=", "c0_ff=1, dark_e_s"])
def test_figures_that_do_not_read_are_a_fault(line):
    results = printed.runs(f"drift tt_3v3_27c: {line}\nexit 0\n", "drift")
    assert results["tt_3v3_27c"] == line


def test_log_without_revision_fails():
    with pytest.raises(PrintedError):
        printed.run_revision("$ signoff sim\nexit 0\n")


# Column line


def test_column_line_conditions():
    assert column_line.condition("ss_3v0_m40c further_rows=496.0") == ("ss_3v0_m40c", 512)
    assert column_line.condition("tt_3v3_27c further_rows=0") == ("tt_3v3_27c", 16)
    for name in ("tt_3v3_27c", "xx_3v3_27c further_rows=240.0", "tt_3v3_27c further_rows=2.5"):
        with pytest.raises(PrintedError):
            column_line.condition(name)


def sweep(high, low=None):
    """Figures at every corner and row count, with gain errors in % given by row count."""
    found = {}
    for corner in column_line.CORNERS:
        for rows in column_line.ROWS:
            found[corner, rows] = {"cg_hg_uv_e": 8.0 * (1 + high.get(rows, 0.0) / 100),
                                   "cg_lg_uv_e": 2.0 * (1 + (low or {}).get(rows, 0.0) / 100)}
    return found


def test_gain_errors_against_the_16_row_column():
    error = column_line.errors(sweep({512: -0.25}, {512: 0.1}))
    assert error["tt_3v3_27c", 512]["high"] == pytest.approx(-0.25)
    assert error["ff_3v6_85c", 512]["low"] == pytest.approx(0.1)
    assert error["ss_3v0_m40c", 16] == {"high": 0.0, "low": 0.0}


def test_largest_rows_when_every_count_holds():
    assert column_line.largest_rows(sweep({2048: -0.4})) == (2048, None, None)


def test_largest_rows_interpolates_the_crossing():
    held, failing, crossing = column_line.largest_rows(sweep({512: -0.3, 768: -0.4, 1024: -0.6, 2048: -1.4}))
    assert (held, failing) == (768, 1024)
    assert crossing == pytest.approx(768 + 256 * 0.1 / 0.2)


def test_a_failed_run_stops_the_count():
    found = sweep({})
    found["ss_3v0_m40c", 768] = "ngspice: Error"
    assert column_line.largest_rows(found)[0] == 512
    assert "* ss_3v0_m40c with 768 rows: ngspice: Error" in column_line.faults(found)


def test_low_gain_alone_can_fail_a_count():
    held, failing, _ = column_line.largest_rows(sweep({}, {1024: 0.7}))
    assert (held, failing) == (768, 1024)


def test_check_rows_of_pixel_rows():
    text = (CASES / "column_line_check.txt").read_text()
    rows = column_line.check_rows(printed.runs(text, "pixel_rows"))
    assert rows[0] == ["tt_3v3_27c", "28.556", "28.556", "8.63", "8.63"]
    assert rows[2][1].startswith("ngspice: Error")


# Drift


def test_drift_conditions():
    assert drift.condition("tt_3v3_27c temp=-40") == ("tt_3v3_27c", -40.0)
    assert drift.condition("ff_3v6_85c temp=85.0") == ("ff_3v6_85c", 85.0)
    assert drift.condition("tt_3v3_27c temp=27.0 injected_aa=10", injected=True) == ("tt_3v3_27c", 27.0)
    for name in ("tt_3v3_27c", "tt_3v3_27c temp=hot", "xx_3v3_27c temp=27", "tt_3v3_27c temp=27 temp=85",
                 "tt_3v3_27c temp=27 injected_aa=10"):
        with pytest.raises(PrintedError):
            drift.condition(name)


def test_injected_runs_and_the_share_they_show():
    results = {"tt_3v3_27c injected_aa=10.0 temp=27.0": {"transient_e_s": 93.0},
               "tt_3v3_27c temp=85.0 injected_aa=10.0": "ngspice: Error"}
    injected = drift.by_condition(results, injected=True)
    found = {("tt_3v3_27c", 27.0): {"transient_e_s": 30.6}}
    rows = drift.injected_rows(found, injected)
    assert rows[0][1] == "no figures"
    assert rows[1] == ["27 C", "30.6", "93", "100"]
    assert rows[2][1] == "no figures"
    with pytest.raises(PrintedError):
        drift.by_condition({"tt_3v3_27c temp=27.0 injected_aa=5.0": {}}, injected=True)


def test_psp_gmin_share_is_taken_off():
    found = {("tt_3v3_27c", -40.0): {"dark_e_s": 339.4, "pedestal_mv": 29.4}}
    assert drift.psp_gmin_e_s(found["tt_3v3_27c", -40.0]) == pytest.approx(367.0, abs=0.1)
    rows = drift.without_gmin_rows(found)
    assert rows[0][:2] == ["tt_3v3_27c", "-27.6"]
    assert rows[0][2] == "no figures"


def test_full_well_time_from_the_drift():
    wells = {corner: {"hg_full_well_ke": 58.0, "full_well_ke": 460.0} for corner in drift.CORNERS}
    found = {("tt_3v3_27c", 27.0): {"dark_e_s": 10.0}, ("tt_3v3_27c", 85.0): {"dark_e_s": -3.0},
             ("tt_3v3_27c", -40.0): "ngspice: Error"}
    rows = drift.full_well_rows(found, wells)
    high = rows[0]
    assert high[:3] == ["tt_3v3_27c", "high", "58"]
    assert high[3] == "not run"
    assert high[4] == "1.6 h"
    assert high[5].startswith("never")


@pytest.mark.parametrize("seconds, text", [(0.5, "0.5 s"), (90, "1.5 min"), (7200, "2.0 h")])
def test_durations(seconds, text):
    assert drift.duration(seconds) == text


def test_missing_drift_runs_are_listed():
    found = {("tt_3v3_27c", 27.0): {"dark_e_s": 10.0}, ("ff_3v6_85c", 85.0): "ngspice: Error"}
    problems = drift.faults(found)
    assert "* ff_3v6_85c at 85 C: ngspice: Error" in problems
    assert "* ss_3v0_m40c at -40 C: not run" in problems
    assert len(problems) == 8


# Further rows


def test_pixel_rows_multiplies_every_element():
    lines = pixel_rows.multiplied((ROOT / "spice" / "pixel.spice").read_text())
    assert lines[0].startswith(".subckt pixel_rows int col rs rst_n lg_n vrst vdd vss")
    assert lines[0].endswith(" rows=1")
    assert lines[-1] == ".ends pixel_rows"
    assert all(line.endswith(" m={rows}") for line in lines[1:-1])
    assert len(lines) - 2 == 14


def test_committed_pixel_rows_is_current():
    committed = (ROOT / pixel_rows.TARGET).read_text().splitlines()
    rendered = pixel_rows.render((ROOT / pixel_rows.SOURCE).read_text(), "any").splitlines()
    assert committed[0].startswith(f"* Generated by {pixel_rows.COMMAND} from {pixel_rows.SOURCE} on revision ")
    assert committed[1:] == rendered[1:]


@pytest.mark.parametrize("body", [
    "r1 int col 1k\n",
    "xa int col cparasitic c=1f m=2\n",
    "",
])
def test_pixel_rows_refuses_what_m_would_not_reach(body):
    with pytest.raises(pixel_rows.RowsError):
        pixel_rows.multiplied(f".subckt pixel int col\n{body}.ends pixel\n")


def test_continuation_lines_are_joined():
    lines = pixel_rows.multiplied(".subckt pixel a b\n* label\nxa a b sg13_hv_nmos w=1u\n+ l=2u\n.ends pixel\n")
    assert lines[1] == "xa a b sg13_hv_nmos w=1u l=2u m={rows}"
