"""Row timing of the sequencer, read from a short Icarus run of rtl/sequencer.sv."""

import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
TRACE = ROOT / "benches" / "model" / "trace_sequencer.sv"
ROWS = 3
OUTPUTS = ("rs", "rst_n_pix", "shr", "shs", "colr", "cols", "pre", "lg")

# Sample switch and read select of each hold
HOLDS = {"reset": ("shr", "colr"), "signal": ("shs", "cols")}


class SequenceError(RuntimeError):
    pass


@dataclass(frozen=True)
class RowTiming:
    """Level of every output in ticks 1 to row_ticks of one row, and when idle."""

    tick_s: float
    levels: dict
    idle: dict

    @property
    def row_ticks(self):
        return len(self.levels["rs"])

    def level(self, name, tick):
        """Level in tick 1 to row_ticks, the idle level outside them."""
        if 1 <= tick <= self.row_ticks:
            return bool(self.levels[name][tick - 1])
        return self.idle[name]

    def runs(self, name):
        """First and last tick of every run in which an output differs from its idle level."""
        active = np.flatnonzero(self.levels[name] != self.idle[name]) + 1
        if len(active) == 0:
            return []
        breaks = np.flatnonzero(np.diff(active) != 1)
        firsts = [active[0], *active[breaks + 1]]
        lasts = [*active[breaks], active[-1]]
        return [(int(first), int(last)) for first, last in zip(firsts, lasts)]

    def active_ticks(self, name):
        """First and last tick of the one run in which an output differs from its idle level."""
        runs = self.runs(name)
        if len(runs) != 1:
            raise SequenceError(f"{name} is not active in exactly one run of ticks")
        return runs[0]

    def first_tick(self, name):
        return self.active_ticks(name)[0]

    def last_tick(self, name):
        return self.active_ticks(name)[1]

    def final_tick(self, name):
        """Last tick in which an output differs from its idle level."""
        active = np.flatnonzero(self.levels[name] != self.idle[name])
        if len(active) == 0:
            raise SequenceError(f"{name} is never active")
        return int(active[-1]) + 1

    @property
    def cds_ticks(self):
        """From the end of the reset sample to the end of the signal sample."""
        return self.last_tick("shs") - self.last_tick("shr")

    @property
    def cds_interval_s(self):
        return self.cds_ticks * self.tick_s

    @property
    def read_ticks(self):
        """From the read of the reset level to the read of the signal level."""
        reset, signal = self._read_runs("reset"), self._read_runs("signal")
        if len(reset) != 1 or len(signal) != 1:
            raise SequenceError(f"{len(reset)} reads of the reset hold and {len(signal)} of the "
                                "signal hold, where one of each has a single read interval")
        ticks = signal[0][1] - reset[0][1]
        if ticks <= 0:
            raise SequenceError(f"the signal level is read {ticks} ticks after the reset level")
        return ticks

    @property
    def read_interval_s(self):
        return self.read_ticks * self.tick_s

    @property
    def row_s(self):
        return self.row_ticks * self.tick_s

    # Fowler-N rows sample and read each hold N times. A hold opens at the end of the
    # last tick of each run of its sample switch, and a read is taken at the end of the
    # last tick of each run of its select. The runs of colr and cols in the clear are
    # not reads.

    def hold_open_ticks(self, hold):
        """Last tick of each sample of a hold ("reset" or "signal"), in order."""
        samples, _ = self._paired_runs(hold)
        return tuple(last for _, last in samples)

    def read_runs(self, hold):
        """First and last tick of each read of a hold, in order."""
        _, reads = self._paired_runs(hold)
        return reads

    def read_end_ticks(self, hold):
        """Last tick of each read of a hold, in order."""
        return tuple(last for _, last in self.read_runs(hold))

    def hold_opens_s(self, hold):
        """Instants at which each sample of a hold ends, from the start of the row."""
        return tuple(tick * self.tick_s for tick in self.hold_open_ticks(hold))

    def reads_s(self, hold):
        """Instants at which each read of a hold is taken, from the start of the row."""
        return tuple(tick * self.tick_s for tick in self.read_end_ticks(hold))

    @property
    def samples(self):
        """N, the number of samples and of reads of each hold."""
        counts = {hold: len(self.hold_open_ticks(hold)) for hold in HOLDS}
        if len(set(counts.values())) != 1:
            raise SequenceError(f"samples of each hold differ: {counts}")
        return counts["reset"]

    def _read_runs(self, hold):
        select = HOLDS[hold][1]
        pre = self.levels["pre"] != self.idle["pre"]
        reads = []
        for first, last in self.runs(select):
            cleared = pre[first - 1:last]
            if cleared.all():
                continue
            if cleared.any():
                raise SequenceError(f"{select} in ticks {first} to {last} meets pre")
            reads.append((first, last))
        return reads

    def _paired_runs(self, hold):
        """Runs of a hold's sample switch and of its reads, which must alternate."""
        if hold not in HOLDS:
            raise SequenceError(f"no hold named {hold}")
        sample, select = HOLDS[hold]
        samples, reads = self.runs(sample), self._read_runs(hold)
        if not samples or len(samples) != len(reads):
            raise SequenceError(f"{len(samples)} runs of {sample} against {len(reads)} reads by {select}")

        # Each read falls after its sample opens and before the next sample closes
        closes = [first for first, _ in samples[1:]] + [self.row_ticks + 1]
        for index, ((_, opens), (first, last), next_close) in enumerate(zip(samples, reads, closes)):
            if not opens < first <= last < next_close:
                raise SequenceError(f"read {index + 1} by {select} in ticks {first} to {last} is not "
                                    f"between sample {index + 1} and the next one by {sample}")
        return samples, reads


def run_trace(low_gain=False, rows=ROWS, reads=0, integrate_ticks=None):
    """Text that the trace testbench prints, for rows of N = 1 << reads. integrate_ticks
    overrides the sequencer's INTEGRATE_TICKS, which is otherwise left at its default."""
    overrides = [] if integrate_ticks is None else [f"-Ptrace_sequencer.INTEGRATE_TICKS={int(integrate_ticks)}"]
    with tempfile.TemporaryDirectory(prefix="sequence_") as folder:
        image = Path(folder) / "trace.vvp"
        commands = [
            ["iverilog", "-g2012", "-Wall", "-s", "trace_sequencer", f"-Ptrace_sequencer.ROWS={rows}",
             f"-Ptrace_sequencer.LOW_GAIN={int(low_gain)}", f"-Ptrace_sequencer.READS={int(reads)}",
             *overrides, "-o", str(image), str(RTL), str(TRACE)],
            ["vvp", "-n", str(image)],
        ]
        for command in commands:
            try:
                done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            except OSError as error:
                raise SequenceError(f"{command[0]} cannot run: {error}") from error
            if done.returncode != 0:
                raise SequenceError(f"{command[0]} exited with {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def parse_trace(text, rows=ROWS):
    """Splits the trace into rows, which must agree tick for tick, and returns one."""
    period = re.findall(r"^tick_ns (\d+)$", text, re.M)
    header = re.findall(r"^outputs (.+)$", text, re.M)
    if len(period) != 1 or len(header) != 1 or tuple(header[0].split()) != OUTPUTS:
        raise SequenceError("the trace has no single tick period and output list")
    if not re.search(r"^end$", text, re.M):
        raise SequenceError("the trace stops before its end")
    lines = re.findall(r"^tick (\S+) (\S+)$", text, re.M)
    if not lines or any(not re.fullmatch(r"[01]{%d}" % len(OUTPUTS), bits) for _, bits in lines):
        raise SequenceError("the trace holds unknown or missing levels")
    if [int(index) for index, _ in lines] != list(range(len(lines))):
        raise SequenceError("the trace skips ticks")
    table = np.array([[bit == "1" for bit in bits] for _, bits in lines])

    # Rows begin where rs rises. The last one ends at the last tick that is not idle.
    idle = table[0]
    rs = table[:, OUTPUTS.index("rs")]
    begins = np.flatnonzero(rs[1:] & ~rs[:-1]) + 1
    busy = np.flatnonzero(np.any(table != idle, axis=1))
    if len(begins) != rows or np.any(table[: begins[0]] != idle) or busy[-1] + 1 >= len(table):
        raise SequenceError(f"the trace holds {len(begins)} rows, expected {rows} between idle ticks")
    ends = [*begins[1:], busy[-1] + 1]
    lengths = {end - begin for begin, end in zip(begins, ends)}
    if len(lengths) != 1:
        raise SequenceError(f"rows of {sorted(lengths)} ticks in one trace")
    row = table[begins[0]:ends[0]]
    if any(np.any(table[begin:end] != row) for begin, end in zip(begins, ends)):
        raise SequenceError("the rows of the trace differ")

    return RowTiming(tick_s=int(period[0]) * 1e-9,
                     levels={name: row[:, index].copy() for index, name in enumerate(OUTPUTS)},
                     idle={name: bool(idle[index]) for index, name in enumerate(OUTPUTS)})


def row_timing(low_gain=False, reads=0, integrate_ticks=None):
    """Per-tick levels of every sequencer output in one row, in the given range and mode."""
    if reads not in (0, 1, 2, 3):
        raise SequenceError(f"reads is {reads}, where 0 to 3 select N = 1, 2, 4 or 8")
    return parse_trace(run_trace(low_gain, reads=reads, integrate_ticks=integrate_ticks))


if __name__ == "__main__":
    timing = row_timing(reads=int(sys.argv[1]) if len(sys.argv) > 1 else 0)
    print(f"row of {timing.row_ticks} ticks ({1e6 * timing.row_s:g} us), N = {timing.samples}")
    if timing.samples == 1:
        print(f"CDS interval {timing.cds_ticks} ticks ({1e6 * timing.cds_interval_s:g} us), "
              f"reads {timing.read_ticks} ticks apart ({1e6 * timing.read_interval_s:g} us)")
    for hold in HOLDS:
        print(f"{hold} hold opens at (us):", " ".join(f"{1e6 * t:g}" for t in timing.hold_opens_s(hold)))
        print(f"{hold} hold read at (us):", " ".join(f"{1e6 * t:g}" for t in timing.reads_s(hold)))
    for name in OUTPUTS:
        print(f"{name:10s}", "".join("#" if level else "." for level in timing.levels[name]))
