import numpy as np
import pytest

from benches import sequence
from benches.fowler import fowler_row, row_instants
from benches.sequence import SequenceError

TICK = 0.5e-6


def row_of(ticks, runs):
    """A RowTiming of 0.5 us ticks whose outputs are active in the given runs of ticks."""
    idle = {name: name == "rst_n_pix" for name in sequence.OUTPUTS}
    levels = {name: np.full(ticks, idle[name]) for name in sequence.OUTPUTS}
    for name, first, last in runs:
        levels[name][first - 1:last] = not idle[name]
    return sequence.RowTiming(tick_s=TICK, levels=levels, idle=idle)


# a one-sample row shaped as the sequencer's, with a shorter reset sample: clear in
# tick 2, reset sample ends with tick 10, signal sample with tick 58, reads end with
# ticks 68 and 78
ONE_SAMPLE = [("rs", 1, 59), ("rst_n_pix", 1, 3), ("pre", 2, 2), ("colr", 2, 2), ("cols", 2, 2),
              ("shr", 3, 10), ("shs", 51, 58), ("pre", 59, 59), ("colr", 61, 68), ("pre", 69, 69),
              ("cols", 71, 78)]


def ticks(values):
    return [round(value / TICK) for value in values]


def test_instants_of_the_one_sample_row():
    instants = row_instants(row_of(78, ONE_SAMPLE))
    assert ticks(instants.reset_holds) == [10] and ticks(instants.signal_holds) == [58]
    assert ticks(instants.reset_reads) == [68] and ticks(instants.signal_reads) == [78]
    assert ticks(instants.reset_precharges) == [59] and ticks(instants.signal_precharges) == [69]


def test_one_sample_is_the_row_itself():
    row = row_of(78, ONE_SAMPLE)
    laid_out = fowler_row(row, 1)
    assert all(np.array_equal(laid_out.levels[name], row.levels[name]) for name in sequence.OUTPUTS)


def test_two_samples_drawn_by_hand():
    # reset sample 1, read, reset sample 2, 40 ticks, signal sample 1, both reads,
    # signal sample 2, read
    drawn = row_of(114, [("rs", 1, 114), ("rst_n_pix", 1, 3), ("pre", 2, 2), ("colr", 2, 2), ("cols", 2, 2),
                         ("shr", 3, 10), ("pre", 11, 11), ("colr", 13, 20), ("shr", 21, 28),
                         ("shs", 69, 76), ("pre", 77, 77), ("colr", 79, 86), ("pre", 87, 87), ("cols", 89, 96),
                         ("shs", 97, 104), ("pre", 105, 105), ("cols", 107, 114)])
    laid_out = fowler_row(row_of(78, ONE_SAMPLE), 2)
    for name in ("shr", "shs", "colr", "cols", "pre"):
        assert np.array_equal(laid_out.levels[name], drawn.levels[name]), name
    instants = row_instants(drawn)
    assert ticks(instants.reset_holds) == [10, 28] and ticks(instants.signal_holds) == [76, 104]
    assert ticks(instants.reset_reads) == [20, 86] and ticks(instants.signal_reads) == [96, 114]


def test_fowler4_instants():
    instants = row_instants(fowler_row(row_of(78, ONE_SAMPLE), 4))
    assert ticks(instants.reset_holds) == [10, 28, 46, 64]
    assert ticks(instants.signal_holds) == [112, 140, 158, 176]
    assert ticks(instants.reset_reads) == [20, 38, 56, 122]
    assert ticks(instants.signal_reads) == [132, 150, 168, 186]
    assert ticks(instants.reset_precharges) == [11, 29, 47, 113]
    assert ticks(instants.signal_precharges) == [123, 141, 159, 177]


def test_fowler8_instants():
    instants = row_instants(fowler_row(row_of(78, ONE_SAMPLE), 8))
    resets = [10 + 18 * k for k in range(8)]
    signals = [184, *(212 + 18 * k for k in range(7))]
    assert ticks(instants.reset_holds) == resets
    assert ticks(instants.signal_holds) == signals
    assert ticks(instants.reset_reads) == [20 + 18 * k for k in range(7)] + [194]
    assert ticks(instants.signal_reads) == [204, *(222 + 18 * k for k in range(7))]
    assert instants.spacing_us(instants.reset_holds, instants.signal_holds) == pytest.approx(
        (np.mean(signals) - np.mean(resets)) * 0.5)


def test_integration_time_moves_the_signal_samples():
    instants = row_instants(fowler_row(row_of(78, ONE_SAMPLE), 2, integration_s=100e-6))
    assert instants.signal_holds[0] - instants.reset_holds[-1] == pytest.approx(100e-6)
    assert instants.reset_holds[1] - instants.reset_holds[0] == pytest.approx(9e-6)


def test_rtl_row_gives_its_intervals():
    timing = sequence.row_timing()
    instants = row_instants(timing)
    assert instants.signal_holds[0] - instants.reset_holds[0] == pytest.approx(timing.cds_interval_s)
    assert instants.signal_reads[0] - instants.reset_reads[0] == pytest.approx(timing.read_interval_s)


@pytest.mark.parametrize("runs", [
    [*ONE_SAMPLE, ("shs", 40, 42)],                                             # two signal samples
    [run for run in ONE_SAMPLE if run[:2] != ("cols", 71)],                     # no signal read
    [run for run in ONE_SAMPLE if run[0] != "pre"],                             # reads without precharge
])
def test_rows_that_do_not_match_fail(runs):
    with pytest.raises(SequenceError):
        row_instants(row_of(78, runs))


def test_impossible_fowler_rows_fail():
    row = row_of(78, ONE_SAMPLE)
    with pytest.raises(SequenceError):
        fowler_row(row, 0)
    with pytest.raises(SequenceError):
        fowler_row(row, 2, integration_s=3e-6)
    with pytest.raises(SequenceError):
        fowler_row(fowler_row(row, 2), 2)


@pytest.mark.parametrize("reads", [1, 2, 3])
def test_laid_out_rows_sample_when_the_sequencer_does(reads):
    traced = sequence.row_timing(reads=reads)
    laid_out = fowler_row(sequence.row_timing(), 1 << reads)
    assert laid_out.row_ticks == traced.row_ticks
    assert row_instants(laid_out) == row_instants(traced)
