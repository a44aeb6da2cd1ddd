"""Sampling instants of a row, and Fowler-N rows laid out from the sequencer's own row."""

from dataclasses import dataclass

import numpy as np

from benches.sequence import RowTiming, SequenceError


@dataclass(frozen=True)
class Instants:
    """Times in seconds from the start of the row, N of each."""

    reset_holds: tuple
    signal_holds: tuple
    reset_reads: tuple
    signal_reads: tuple
    reset_precharges: tuple
    signal_precharges: tuple

    @property
    def reads(self):
        return len(self.reset_holds)

    def spacing_us(self, reset, signal):
        """Mean signal instant less mean reset instant, in us."""
        return 1e6 * (np.mean(signal) - np.mean(reset))


def row_instants(timing):
    """Hold openings (ends of the shr and shs runs), reads (last tick of each colr
    and cols read, the clear's pulses left out) and bus precharges (end of the pre
    run before each read)."""
    for name in ("shr", "shs", "colr", "cols", "pre"):
        if timing.idle[name]:
            raise SequenceError(f"{name} idles high")
    reset_holds, signal_holds = timing.hold_open_ticks("reset"), timing.hold_open_ticks("signal")
    if len(reset_holds) != len(signal_holds):
        raise SequenceError(f"{len(reset_holds)} reset and {len(signal_holds)} signal samples")

    precharges = timing.runs("pre")
    groups = []
    for hold in ("reset", "signal"):
        reads = timing.read_runs(hold)
        before = []
        for first, _ in reads:
            earlier = [last for _, last in precharges if last < first]
            if not earlier:
                raise SequenceError(f"a read of the {hold} hold has no precharge before it")
            before.append(earlier[-1])
        groups.append(([last for _, last in reads], before))
    (reset_reads, reset_pre), (signal_reads, signal_pre) = groups

    def seconds(ticks):
        return tuple(tick * timing.tick_s for tick in ticks)

    return Instants(seconds(reset_holds), seconds(signal_holds), seconds(reset_reads), seconds(signal_reads),
                    seconds(reset_pre), seconds(signal_pre))


# A further sample of a Fowler group settles the hold from about 6% off its level,
# after a read, so it is shorter than the first samples of a row, which start from
# the cleared hold.
FURTHER_SAMPLE_TICKS = 8


def fowler_row(timing, reads, integration_s=None):
    """A row of `reads` samples a group, laid out from the sequencer's one-sample row,
    for integration times that the RTL's trace does not run. rs stays high through
    the added reads, which moves no instant.

    After the first reset sample, each further reset sample follows a read of the
    reset hold. After integration come the first signal sample, the reads of both
    holds as in the one-sample row, then each further signal sample with a read of
    the signal hold. Reads take their length from the one-sample row, and each
    further sample FURTHER_SAMPLE_TICKS.
    `integration_s` replaces the time from the last reset sample's end to the first
    signal sample's end (the CDS interval of the one-sample row).
    """
    if reads < 1:
        raise SequenceError(f"{reads} samples a group")
    levels = timing.levels
    shr = timing.runs("shr")
    shs = timing.runs("shs")
    if len(shr) != 1 or len(shs) != 1:
        raise SequenceError("the row to extend must hold one reset and one signal sample")
    reset_end, signal_start, signal_end = shr[0][1], shs[0][0], shs[0][1]
    read_first, read_last = timing.runs("colr")[-1]
    read_ticks = read_last - read_first + 1

    def ticks(first, last):
        return {name: values[first - 1:last].copy() for name, values in levels.items()}

    # integrating levels: row selected, reset released, every switch open
    base = {name: levels[name][reset_end] for name in levels}

    def segment(length, **high):
        block = {name: np.full(length, bool(level)) for name, level in base.items()}
        for name, (first, last) in high.items():
            block[name][first:last] = True
        return block

    def sample(name):
        return segment(FURTHER_SAMPLE_TICKS, **{name: (0, None)})

    def read(select):
        return segment(read_ticks + 2, pre=(0, 1), **{select: (2, None)})

    integrate = ticks(reset_end + 1, signal_start - 1)
    if integration_s is not None:
        integrate_ticks = round(integration_s / timing.tick_s) - (signal_end - signal_start + 1)
        if integrate_ticks < 1:
            raise SequenceError(f"an integration of {1e6 * integration_s:g} us leaves no tick to integrate")
        integrate = segment(integrate_ticks)
    blocks = [ticks(1, reset_end)]
    for _ in range(reads - 1):
        blocks += [read("colr"), sample("shr")]
    blocks += [integrate, ticks(signal_start, timing.row_ticks)]
    for _ in range(reads - 1):
        blocks += [sample("shs"), read("cols")]
    joined = {name: np.concatenate([block[name] for block in blocks]) for name in levels}
    return RowTiming(tick_s=timing.tick_s, levels=joined, idle=dict(timing.idle))
