import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import sequence
from benches.sequence import SequenceError, parse_trace, row_timing

ROOT = Path(__file__).resolve().parent.parent


def test_cosim_wrapper_bit_order_and_row_timing():
    result = subprocess.run(["make", "-s", "test-rtl"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS: tb_sequencer_cosim" in result.stdout


# Row timing as the benches read it from the RTL


@pytest.fixture(scope="module")
def timing():
    return row_timing()


def test_row_and_cds_interval(timing):
    assert timing.row_ticks == 78
    assert timing.tick_s == pytest.approx(0.5e-6)
    assert timing.cds_ticks == 48
    assert timing.cds_interval_s == pytest.approx(24e-6)


def test_read_interval(timing):
    assert (timing.final_tick("colr"), timing.final_tick("cols")) == (68, 78)
    assert timing.read_ticks == 10
    assert timing.read_interval_s == pytest.approx(5e-6)


def test_reset_releases_on_an_edge_of_its_own(timing):
    # ticks 0 and row_ticks + 1 are idle, so the row's first and last edges count too
    ticks = range(0, timing.row_ticks + 2)
    table = np.array([[timing.level(name, tick) for name in sequence.OUTPUTS] for tick in ticks])
    changed = table[1:] != table[:-1]
    reset = sequence.OUTPUTS.index("rst_n_pix")
    releases = [edge for edge in range(len(changed)) if changed[edge, reset] and table[edge + 1, reset]]
    assert releases == [3]
    assert np.count_nonzero(changed[releases[0]]) == 1


def test_reset_sample_closes_while_the_reset_clamps(timing):
    last_reset = int(np.flatnonzero(~timing.levels["rst_n_pix"])[-1]) + 1
    first_sample = int(np.flatnonzero(timing.levels["shr"])[0]) + 1
    clear = np.flatnonzero(timing.levels["pre"])[0] + 1
    assert first_sample == clear + 1
    assert first_sample <= last_reset < timing.last_tick("shr")


def test_low_gain_row_latches_range():
    low = row_timing(low_gain=True)
    assert low.levels["lg"].all() and not low.idle["lg"]
    assert low.row_ticks == 78


def trace(rows):
    lines = ["tick_ns 500", "outputs " + " ".join(sequence.OUTPUTS)]
    lines += [f"tick {index} {bits}" for index, bits in enumerate(rows)]
    return "\n".join(lines + ["end", ""])


ROW = ["10001110", "11100000", "11000000", "01000101"]
IDLE = "01000000"


def test_short_trace_is_read():
    timing = parse_trace(trace([IDLE, *ROW, *ROW, IDLE]), rows=2)
    assert timing.row_ticks == 4
    assert list(timing.levels["shr"]) == [False, True, False, False]


@pytest.mark.parametrize(
    "text",
    [
        "",
        trace([IDLE, *ROW, *ROW, IDLE]).replace("end\n", ""),
        trace([IDLE, *ROW, *ROW]),
        trace([IDLE, *ROW, IDLE]),
        trace([IDLE, *ROW, "1000x110", *ROW[1:], IDLE]),
        trace([IDLE, *ROW, "10001111", *ROW[1:], IDLE]),
        trace([IDLE, *ROW, *ROW[:3], IDLE]),
        trace([IDLE, *ROW, *ROW, IDLE]).replace("tick 3 ", "tick 4 "),
        trace([IDLE, *ROW, *ROW, IDLE]).replace("outputs rs rst_n_pix", "outputs rst_n_pix rs"),
    ],
)
def test_garbled_trace_fails(text):
    with pytest.raises(SequenceError):
        parse_trace(text, rows=2)


def test_failed_icarus_run_fails(monkeypatch, tmp_path):
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer(;\n")
    monkeypatch.setattr(sequence, "RTL", broken)
    with pytest.raises(SequenceError):
        row_timing()


def row_of(ticks, runs):
    """A RowTiming of 0.25 us ticks whose outputs are active in the given runs of ticks."""
    idle = {name: name == "rst_n_pix" for name in sequence.OUTPUTS}
    levels = {name: np.full(ticks, idle[name]) for name in sequence.OUTPUTS}
    for name, first, last in runs:
        levels[name][first - 1:last] = not idle[name]
    return sequence.RowTiming(tick_s=0.25e-6, levels=levels, idle=idle)


# colr and cols also clear the holds in tick 2, as in the RTL
SHORT_ROW = [("rs", 1, 49), ("rst_n_pix", 1, 3), ("pre", 2, 2), ("colr", 2, 2), ("cols", 2, 2),
             ("shr", 3, 9), ("shs", 27, 32), ("colr", 35, 40), ("cols", 43, 49)]


def test_intervals_of_other_tick_counts():
    timing = row_of(50, SHORT_ROW)
    assert (timing.cds_ticks, timing.read_ticks) == (23, 9)
    assert timing.cds_interval_s == pytest.approx(5.75e-6)
    assert timing.read_interval_s == pytest.approx(2.25e-6)


@pytest.mark.parametrize(
    "runs",
    [
        [run for run in SHORT_ROW if run[0] != "cols"],
        [*SHORT_ROW[:-2], ("colr", 43, 49), ("cols", 35, 40)],
    ],
)
def test_missing_or_reversed_reads_fail(runs):
    with pytest.raises(SequenceError):
        row_of(50, runs).read_interval_s
