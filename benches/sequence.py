"""Row timing of the sequencer, read from a short Icarus run of rtl/sequencer.sv."""

import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
TRACE = ROOT / "benches" / "model" / "trace_sequencer.sv"
ROWS = 3
OUTPUTS = ("rs", "rst_n_pix", "shr", "shs", "colr", "cols", "pre", "lg")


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

    def active_ticks(self, name):
        """First and last tick of the one run in which an output differs from its idle level."""
        active = np.flatnonzero(self.levels[name] != self.idle[name])
        if len(active) == 0 or np.any(np.diff(active) != 1):
            raise SequenceError(f"{name} is not active in exactly one run of ticks")
        return int(active[0]) + 1, int(active[-1]) + 1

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
        # colr and cols also close in the clear, so each read is taken at the last
        # tick of its select's final run.
        ticks = self.final_tick("cols") - self.final_tick("colr")
        if ticks <= 0:
            raise SequenceError(f"the signal level is read {ticks} ticks after the reset level")
        return ticks

    @property
    def read_interval_s(self):
        return self.read_ticks * self.tick_s

    @property
    def row_s(self):
        return self.row_ticks * self.tick_s


def run_trace(low_gain=False, rows=ROWS):
    """Text that the trace testbench prints."""
    with tempfile.TemporaryDirectory(prefix="sequence_") as folder:
        image = Path(folder) / "trace.vvp"
        commands = [
            ["iverilog", "-g2012", "-Wall", "-s", "trace_sequencer", f"-Ptrace_sequencer.ROWS={rows}",
             f"-Ptrace_sequencer.LOW_GAIN={int(low_gain)}", "-o", str(image), str(RTL), str(TRACE)],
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


def row_timing(low_gain=False):
    """Per-tick levels of every sequencer output in one row, in the given range."""
    return parse_trace(run_trace(low_gain))


if __name__ == "__main__":
    timing = row_timing()
    print(f"row of {timing.row_ticks} ticks ({1e6 * timing.row_s:g} us), "
          f"CDS interval {timing.cds_ticks} ticks ({1e6 * timing.cds_interval_s:g} us), "
          f"reads {timing.read_ticks} ticks apart ({1e6 * timing.read_interval_s:g} us)")
    for name in OUTPUTS:
        print(f"{name:10s}", "".join("#" if level else "." for level in timing.levels[name]))
