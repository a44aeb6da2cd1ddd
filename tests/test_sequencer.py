import re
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
    assert timing.row_ticks == 87
    assert timing.tick_s == pytest.approx(0.5e-6)
    assert timing.cds_ticks == 48
    assert timing.cds_interval_s == pytest.approx(24e-6)


def test_read_interval(timing):
    assert (timing.final_tick("colr"), timing.final_tick("cols")) == (77, 87)
    assert timing.read_ticks == 10
    assert timing.read_interval_s == pytest.approx(5e-6)


def reset_releases(timing):
    """Edges at which the pixel reset releases, and which outputs change at each
    edge. Ticks 0 and row_ticks + 1 are idle, so the row's first and last edges
    count too."""
    ticks = range(0, timing.row_ticks + 2)
    table = np.array([[timing.level(name, tick) for name in sequence.OUTPUTS] for tick in ticks])
    changed = table[1:] != table[:-1]
    reset = sequence.OUTPUTS.index("rst_n_pix")
    releases = [edge for edge in range(len(changed)) if changed[edge, reset] and table[edge + 1, reset]]
    return releases, changed


def test_reset_releases_on_an_edge_of_its_own(timing):
    releases, changed = reset_releases(timing)
    assert releases == [7]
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
    assert low.row_ticks == 87


# Fowler-N rows


@pytest.fixture(scope="module")
def fowler():
    return {reads: row_timing(reads=reads) for reads in range(4)}


@pytest.mark.parametrize("reads", range(4))
def test_fowler_row_length_and_samples(fowler, reads):
    samples = 1 << reads
    timing = fowler[reads]
    assert timing.samples == samples
    assert timing.row_ticks == 87 + 36 * (samples - 1)
    assert len(timing.reads_s("reset")) == len(timing.reads_s("signal")) == samples


def test_plain_row_instants(fowler):
    timing = fowler[0]
    assert timing.hold_opens_s("reset") == pytest.approx((9.5e-6,))
    assert timing.hold_opens_s("signal") == pytest.approx((33.5e-6,))
    assert timing.reads_s("reset") == pytest.approx((38.5e-6,))
    assert timing.reads_s("signal") == pytest.approx((43.5e-6,))
    assert timing.hold_opens_s("signal")[0] - timing.hold_opens_s("reset")[0] == pytest.approx(
        timing.cds_interval_s)
    assert timing.reads_s("signal")[0] - timing.reads_s("reset")[0] == pytest.approx(timing.read_interval_s)


def test_fowler_4_instants(fowler):
    timing = fowler[2]
    assert timing.hold_open_ticks("reset") == (19, 37, 55, 73)
    assert timing.hold_opens_s("reset") == pytest.approx((9.5e-6, 18.5e-6, 27.5e-6, 36.5e-6))
    assert np.diff(timing.hold_opens_s("reset")) == pytest.approx([9e-6] * 3)

    # The reads of both holds after the first signal sample put 14 us between the
    # first two signal samples, and 9 us between the others.
    assert timing.hold_opens_s("signal") == pytest.approx((60.5e-6, 74.5e-6, 83.5e-6, 92.5e-6))
    assert np.diff(timing.hold_opens_s("signal")) == pytest.approx([14e-6, 9e-6, 9e-6])
    assert timing.reads_s("reset") == pytest.approx((14.5e-6, 23.5e-6, 32.5e-6, 65.5e-6))
    assert timing.reads_s("signal") == pytest.approx((70.5e-6, 79.5e-6, 88.5e-6, 97.5e-6))


@pytest.mark.parametrize("reads", [1, 2, 3])
def test_single_run_figures_fail_on_fowler_rows(fowler, reads):
    timing = fowler[reads]
    for figure in ("cds_ticks", "cds_interval_s", "read_ticks", "read_interval_s"):
        with pytest.raises(SequenceError):
            getattr(timing, figure)
    for name in ("shr", "shs"):
        with pytest.raises(SequenceError):
            timing.active_ticks(name)
        with pytest.raises(SequenceError):
            timing.last_tick(name)


@pytest.mark.parametrize("reads", range(4))
def test_fowler_row_hazards(fowler, reads):
    timing = fowler[reads]
    rs = timing.levels["rs"]
    sampling = timing.levels["shr"] | timing.levels["shs"]
    assert rs[sampling].all()
    assert not (timing.levels["shr"] & timing.levels["colr"]).any()
    assert not (timing.levels["shs"] & timing.levels["cols"]).any()

    # rs falls one tick after the last signal sample, and the reset releases alone
    last_select = int(np.flatnonzero(rs)[-1]) + 1
    assert last_select == timing.hold_open_ticks("signal")[-1] + 1
    releases, changed = reset_releases(timing)
    assert releases == [7]
    assert np.count_nonzero(changed[7]) == 1


def test_low_gain_fowler_row():
    low = row_timing(low_gain=True, reads=3)
    assert low.levels["lg"].all()
    assert low.row_ticks == 339


# Integration time. INTEGRATE_TICKS sets the CDS interval at synthesis, and the row
# counter is as wide as the longest row needs.


def last_reset_sample_and_first_signal_sample(timing):
    reset_opens = timing.hold_open_ticks("reset")[-1]
    signal_closes = timing.runs("shs")[0][0]
    return reset_opens, signal_closes


@pytest.mark.parametrize("ticks", [1, 2, 1000])
@pytest.mark.parametrize("reads", [0, 3])
def test_integration_ticks_move_only_the_signal_side(fowler, ticks, reads):
    samples = 1 << reads
    timing = row_timing(reads=reads, integrate_ticks=ticks)
    default = fowler[reads]
    assert timing.samples == samples
    assert timing.row_ticks == 56 + ticks + 36 * (samples - 1)
    assert timing.hold_open_ticks("reset") == default.hold_open_ticks("reset")
    assert timing.hold_open_ticks("signal") == tuple(
        tick + ticks - 31 for tick in default.hold_open_ticks("signal"))

    # One idle tick keeps the signal hold from closing on the edge that opens the reset hold
    reset_opens, signal_closes = last_reset_sample_and_first_signal_sample(timing)
    assert signal_closes - reset_opens == ticks + 1
    releases, changed = reset_releases(timing)
    assert releases == [7]


def test_plain_row_cds_interval_follows_integration_ticks():
    for ticks in (1, 2, 1000):
        timing = row_timing(integrate_ticks=ticks)
        assert timing.cds_ticks == ticks + 17
        assert timing.cds_interval_s == pytest.approx((ticks + 17) * 0.5e-6)


def test_without_integration_ticks_both_holds_switch_on_one_edge():
    reset_opens, signal_closes = last_reset_sample_and_first_signal_sample(row_timing(integrate_ticks=0))
    assert signal_closes == reset_opens + 1


def test_100_ms_integration_elaborates_and_runs():
    timing = parse_trace(sequence.run_trace(rows=1, integrate_ticks=200000), rows=1)
    assert timing.row_ticks == 200056
    assert timing.cds_ticks == 200017
    assert timing.cds_interval_s == pytest.approx(100.0085e-3)


@pytest.mark.parametrize("reads", [-1, 4, 1.5])
def test_unknown_mode_fails(reads):
    with pytest.raises(SequenceError):
        row_timing(reads=reads)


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


@pytest.mark.parametrize("reads", [0, 2])
def test_failed_icarus_run_fails(monkeypatch, tmp_path, reads):
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer(;\n")
    monkeypatch.setattr(sequence, "RTL", broken)
    with pytest.raises(SequenceError):
        row_timing(reads=reads)


@pytest.fixture(scope="module")
def fowler_trace():
    return sequence.run_trace(reads=1)


def test_fowler_trace_is_read(fowler_trace):
    assert parse_trace(fowler_trace).row_ticks == 123


@pytest.mark.parametrize(
    "garble",
    [
        lambda text: text.replace("\nend\n", "\n"),
        lambda text: text.replace("tick 150 ", "tick 150 0"),
        lambda text: re.sub(r"^tick 150 .*\n", "", text, flags=re.M),
        lambda text: re.sub(r"^(tick 150 )1", r"\g<1>0", text, flags=re.M),
        lambda text: text[: len(text) // 2],
        lambda text: "",
    ],
)
def test_garbled_fowler_trace_fails(fowler_trace, garble):
    text = garble(fowler_trace)
    assert text != fowler_trace
    with pytest.raises(SequenceError):
        parse_trace(text)


def row_of(ticks, runs):
    """A RowTiming of 0.25 us ticks whose outputs are active in the given runs of ticks."""
    idle = {name: name == "rst_n_pix" for name in sequence.OUTPUTS}
    levels = {name: np.full(ticks, idle[name]) for name in sequence.OUTPUTS}
    for name, first, last in runs:
        levels[name][first - 1:last] = not idle[name]
    return sequence.RowTiming(tick_s=0.25e-6, levels=levels, idle=idle)


# colr and cols also clear the holds in tick 2, as in the RTL
SHORT_ROW = [("rs", 1, 49), ("rst_n_pix", 1, 7), ("pre", 2, 2), ("colr", 2, 2), ("cols", 2, 2),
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


# Fowler-N rows of 0.25 us ticks, N = 2
FOWLER_ROW = [("rs", 1, 69), ("rst_n_pix", 1, 7), ("pre", 2, 2), ("colr", 2, 2), ("cols", 2, 2),
              ("shr", 3, 9), ("pre", 10, 10), ("colr", 12, 15), ("shr", 16, 20), ("shs", 41, 46),
              ("pre", 47, 47), ("colr", 49, 52), ("pre", 53, 53), ("cols", 55, 58), ("shs", 59, 68),
              ("pre", 69, 69), ("cols", 71, 74)]


def test_fowler_instants_of_other_tick_counts():
    timing = row_of(74, FOWLER_ROW)
    assert timing.samples == 2
    assert timing.hold_open_ticks("reset") == (9, 20)
    assert timing.hold_open_ticks("signal") == (46, 68)
    assert timing.read_end_ticks("reset") == (15, 52)
    assert timing.read_end_ticks("signal") == (58, 74)
    assert timing.hold_opens_s("signal") == pytest.approx((11.5e-6, 17e-6))
    assert timing.reads_s("reset") == pytest.approx((3.75e-6, 13e-6))


def replaced(row, old, *new):
    return [run for run in row if run != old] + list(new)


@pytest.mark.parametrize(
    "runs",
    [
        # a read of the reset hold missing, or one too many
        replaced(FOWLER_ROW, ("colr", 12, 15)),
        [*FOWLER_ROW, ("colr", 60, 62)],
        # the first reset read before or inside its sample, and after the next sample
        replaced(FOWLER_ROW, ("shr", 3, 9), ("shr", 3, 13)),
        replaced(FOWLER_ROW, ("colr", 12, 15), ("colr", 21, 24)),
        # a read that meets pre
        replaced(FOWLER_ROW, ("pre", 10, 10), ("pre", 12, 12)),
        # N = 2 on one hold and N = 1 on the other
        [run for run in FOWLER_ROW if run not in (("shs", 59, 68), ("cols", 71, 74))],
    ],
)
def test_misordered_fowler_rows_fail(runs):
    timing = row_of(74, runs)
    with pytest.raises(SequenceError):
        timing.samples


@pytest.mark.parametrize("hold", ["shr", "", "Reset"])
def test_unknown_hold_fails(hold):
    with pytest.raises(SequenceError):
        row_of(74, FOWLER_ROW).hold_opens_s(hold)
