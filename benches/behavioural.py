"""Behavioural model against the transistor column, on the column bench's own deck and pattern."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import column_post
from benches.model_bench import VRST_V, BenchError, includes, simulate
from model.export_sv import IREF_A, VPRE_V
from readout import measure, report, spice, waveform

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "column.spice"
TESTBENCH = ROOT / "benches" / "behavioural" / "tb_column.sv"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "column.sv"
PARAMETERS_DIR = ROOT / "model"

# Sources of the deck that set the sequencer's inputs and the photocurrent, and the
# testbench's signal that each drives
LOGIC_SOURCES = {"vclk": "clk", "vreset": "rst_n", "vstart": "start", "vrange": "range_low",
                 "vreads0": "reads[0]", "vreads1": "reads[1]"}
PHOTOCURRENT_SOURCE = "vphot"
# The sequencer's inputs in the order of the deck's d_cosim instance (rtl/sequencer_cosim.sv)
SEQUENCER_INPUTS = ["clk_d", "reset_d", "start_d", "range_d", "reads0_d", "reads1_d"]

FRAMES = column_post.FRAMES
SAMPLE_BEFORE = column_post.SAMPLE_BEFORE


class PatternError(ValueError):
    pass


# Deck

def statements(text):
    """The deck's lines with their continuations joined, comments left out."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise PatternError("a continuation line opens the deck")
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def value(token, params):
    """A number with a SPICE suffix, or a {name} of params."""
    token = token.strip().lower()
    braced = re.fullmatch(r"\{\s*([a-z_]\w*)\s*\}", token)
    if braced:
        if braced.group(1) not in params:
            raise PatternError(f"no value for {token}")
        return params[braced.group(1)]
    try:
        return spice.number(token)
    except ValueError:
        raise PatternError(f"unreadable number {token!r}") from None


@dataclass
class Source:
    """A voltage source of the deck: DC, PWL or PULSE."""

    name: str
    kind: str
    values: list = field(default_factory=list)

    @classmethod
    def parse(cls, line, params):
        match = re.fullmatch(r"\s*(\S+)\s+\S+\s+\S+\s+(?:(pwl|pulse)\s*\((.*)\)|(?:dc\s+)?(\S+))\s*", line, re.I)
        if not match:
            raise PatternError(f"unreadable source line: {line.strip()}")
        name = match.group(1).lower()
        if match.group(2):
            return cls(name, match.group(2).lower(), [value(token, params) for token in match.group(3).split()])
        return cls(name, "dc", [value(match.group(4), params)])

    def points(self, stop):
        """(time, level) corners of the waveform up to stop."""
        if self.kind == "dc":
            return [(0.0, self.values[0]), (stop, self.values[0])]
        if self.kind == "pwl":
            if len(self.values) % 2 or len(self.values) < 2:
                raise PatternError(f"{self.name}: odd PWL list")
            pairs = list(zip(self.values[::2], self.values[1::2]))
            if any(later <= earlier for (earlier, _), (later, _) in zip(pairs, pairs[1:])):
                raise PatternError(f"{self.name}: PWL times do not rise")
            return pairs + ([(stop, pairs[-1][1])] if pairs[-1][0] < stop else [])
        raise PatternError(f"{self.name}: a {self.kind} source is not a level list")


def crossings(points, threshold):
    """(time, level) of each crossing of threshold by a piecewise-linear waveform."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < threshold) != (v1 < threshold):
            found.append((t0 + (threshold - v0) / (v1 - v0) * (t1 - t0), v1 >= threshold))
    return found


@dataclass
class Pattern:
    """The sequencer's inputs as (time, level) changes from their idle low level, the
    clock as its first rising crossing, high time and period, the photocurrent as
    (time, amps), all in seconds, and the stop time."""

    clock: tuple
    changes: dict
    photocurrent: list
    stop_s: float

    def svh(self):
        """The pattern as the testbench's include, times in ns."""
        first, high, period = (1e9 * value for value in self.clock)
        lines = ["// Pattern written by benches/behavioural.py", "",
                 f"localparam real STOP_NS = {1e9 * self.stop_s:.4f};",
                 f"localparam int PHOT_POINTS = {len(self.photocurrent)};",
                 "real phot_ns [0:PHOT_POINTS-1];", "real phot_a [0:PHOT_POINTS-1];", "",
                 "initial begin",
                 *(f"    phot_ns[{index}] = {1e9 * time:.4f}; phot_a[{index}] = {amps:.9e};"
                   for index, (time, amps) in enumerate(self.photocurrent)),
                 "end", "",
                 "initial begin",
                 f"    #{first:.4f};",
                 "    forever begin",
                 f"        clk = 1'b1;", f"        #{high:.4f};", f"        clk = 1'b0;", f"        #{period - high:.4f};",
                 "    end",
                 "end"]
        for signal, changes in self.changes.items():
            if not changes:
                continue
            lines += ["", "initial begin"]
            now = 0.0
            for time, level in changes:
                lines.append(f"    #{1e9 * (time - now):.4f} {signal} = 1'b{int(level)};")
                now = time
            lines.append("end")
        return "\n".join(lines) + "\n"


def read_pattern(deck, vddd, amps_per_volt=column_post.AMPS_PER_VOLT):
    """The pattern of the deck's clock, reset, start, range, reads and photocurrent
    sources, each crossing at vddd / 2 as the deck's input bridge sees it."""
    lines = statements(Path(deck).read_text())
    params = {"vddd": vddd}
    sources = {}
    for line in lines:
        name = line.split()[0].lower()
        if name in LOGIC_SOURCES or name == PHOTOCURRENT_SOURCE:
            if name in sources:
                raise PatternError(f"{name} twice in {deck}")
            sources[name] = Source.parse(line, params)
    missing = [name for name in (*LOGIC_SOURCES, PHOTOCURRENT_SOURCE) if name not in sources]
    if missing:
        raise PatternError(f"{deck}: no source {', '.join(missing)}")

    sequencer = [line for line in lines if line.split()[0].lower() == "aseq"]
    if len(sequencer) != 1:
        raise PatternError(f"{deck}: {len(sequencer)} sequencer instances")
    inputs = re.match(r"\s*\S+\s*\[([^\]]*)\]", sequencer[0])
    if not inputs or inputs.group(1).split() != SEQUENCER_INPUTS:
        raise PatternError(f"{deck}: the sequencer's inputs are not {' '.join(SEQUENCER_INPUTS)}")

    tran = [line for line in lines if re.match(r"\s*tran\b", line, re.I)]
    if len(tran) != 1:
        raise PatternError(f"{deck}: {len(tran)} tran lines")
    stop = value(tran[0].split()[2], params)

    threshold = vddd / 2
    clock = sources.pop("vclk")
    if clock.kind != "pulse" or len(clock.values) != 7:
        raise PatternError("the clock is not a seven-value pulse")
    low, high, delay, rise, fall, width, period = clock.values
    if not low < threshold < high:
        raise PatternError("the clock does not cross vddd / 2")
    first = delay + rise * (threshold - low) / (high - low)
    falls = delay + rise + width + fall * (high - threshold) / (high - low)
    changes = {}
    for name, signal in LOGIC_SOURCES.items():
        if name == "vclk":
            continue
        found = crossings(sources[name].points(stop), threshold)
        if sources[name].points(stop)[0][1] >= threshold:
            raise PatternError(f"{name} starts high; the testbench starts every input low")
        changes[signal] = found
    photocurrent = [(time, amps_per_volt * volts) for time, volts in sources[PHOTOCURRENT_SOURCE].points(stop)]
    return Pattern((first, falls - first, period), changes, photocurrent, stop)


# Runs

def transistor_deck(deck=DECK, root=ROOT):
    """The deck's lines for model_bench.simulate: its title and .end dropped, its own
    includes of the column and the detector made absolute, and each $ROOT file
    copied into the run folder under a lower-case name, as ngspice lowers the case
    of d_cosim's arguments. Returns the lines and the files to copy."""
    lines, copies = [], {}
    for line in Path(deck).read_text().splitlines()[1:]:
        include = re.fullmatch(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*", line, re.I)
        if include:
            lines.append(f'.include "{(root / include.group(1)).resolve()}"')
            continue
        if re.fullmatch(r"\s*\.end\s*", line, re.I):
            continue

        def local(match):
            path = root / match.group(1)
            name = path.name.lower()
            copies[name] = path
            return f"./{name}"

        lines.append(re.sub(r"\$ROOT/([^\"\s\]]+)", local, line))
    return lines, copies


def run_transistors(folder):
    lines, copies = transistor_deck()
    for name, path in copies.items():
        if not path.is_file():
            raise BenchError(f"{path}: no such file (make build)")
        shutil.copyfile(path, folder / name)
    # includes() brings the header, the netlists and the detector; the deck's own
    # include of the detector is then the second of the same subcircuit, so it goes.
    detector = f'.include "{(ROOT / "benches" / "detector.spice").resolve()}"'
    simulate("column", folder, includes() + [line for line in lines if line != detector])
    waves = waveform.load(folder / "column.txt")
    time, out, colr, cols = waveform.require(waves, "time", "v(out)", "v(xcolumn.colr)", "v(xcolumn.cols)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    resets, signals = measure.read_levels(time, out, colr, cols, vdd / 2, SAMPLE_BEFORE)
    return resets, signals


def compile_testbench(folder, corner, vdd, vddd, seed=1, noise=False, parameters_dir=PARAMETERS_DIR,
                      name="tb_column.vvp"):
    """Compiles the testbench on the folder's pattern.svh, with the corner's supplies and
    the references that the benches feed."""
    settings = {"SEED": int(seed), "NOISE": int(bool(noise)), "VDD": vdd, "VDDD": vddd,
                "VRST": VRST_V, "VPRE": VPRE_V, "IREF": IREF_A}
    binary = Path(folder) / name
    command = ["iverilog", "-g2012", "-Wall", "-s", "tb_column", "-I", str(folder), "-I", str(parameters_dir),
               f'-DTB_CORNER="{corner}"', *(f"-Ptb_column.{key}={setting}" for key, setting in settings.items()),
               "-o", str(binary), str(SEQUENCER), str(MODEL), str(TESTBENCH)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        log = (done.stdout + done.stderr).strip().splitlines()
        raise BenchError("iverilog: " + ("\n".join(log[:20]) if log else str(done.returncode)))
    return binary


def run_testbench(folder, binary):
    """Runs a compiled testbench in folder and returns its trace."""
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / "behavioural.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(WARNING|ERROR|FATAL)\b|VVP ERROR", log, re.M | re.I):
        raise BenchError(f"vvp: {log.strip() or done.returncode}")
    return load_trace(Path(folder) / "behavioural.txt")


def load_trace(path):
    """Step waveforms of the testbench's trace: time in s and a dict of columns. Rows
    before every column is known are dropped; an unknown value later is an error."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: no trace")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(text) for text in fields])
        except ValueError:
            if rows:
                raise BenchError(f"{path}:{number}: an unknown level after the lines were known") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two known rows")
    data = np.array(rows)
    # the last row at each time holds until the next, which begins 0.1 ps before its time
    data = data[np.append(data[1:, 0] != data[:-1, 0], True)]
    held = data[:-1].copy()
    held[:, 0] = data[1:, 0] - 1e-4
    merged = np.empty((2 * len(data) - 1, data.shape[1]))
    merged[0::2] = data
    merged[1::2] = held
    columns = {name: merged[:, index] for index, name in enumerate(names)}
    return 1e-9 * columns.pop("time_ns"), columns


def model_levels(time, trace):
    """Reset and signal levels of the model's reads, as the column bench reads its own."""
    return measure.read_levels(time, trace["out"], trace["colr"], trace["cols"], 0.5, SAMPLE_BEFORE)


# Figure

def agreement_pct(model, transistor, frames=FRAMES):
    """Largest |model - transistor| CDS over the frames of a range, as a percentage of
    that range's largest transistor CDS, the larger of the two ranges."""
    model, transistor = np.asarray(model), np.asarray(transistor)
    if len(model) != len(frames) or len(transistor) != len(frames):
        raise BenchError(f"{len(model)} model and {len(transistor)} transistor frames for {len(frames)}")
    worst = 0.0
    for range_ in ("high", "low"):
        rows = [index for index, (wanted, _) in enumerate(frames) if wanted == range_]
        scale = np.max(np.abs(transistor[rows]))
        if scale <= 0:
            raise BenchError(f"no {range_}-gain transistor reading to scale by")
        worst = max(worst, 100 * np.max(np.abs(model[rows] - transistor[rows])) / scale)
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    pattern = read_pattern(DECK, vddd)
    (folder / "pattern.svh").write_text(pattern.svh())
    time, trace = run_testbench(folder, compile_testbench(folder, corner, vdd, vddd))
    if np.any(trace["valid"][time > 1e-6] != 1):
        raise BenchError("the model flagged a supply or reference out of its span")
    model = measure.cds(*model_levels(time, trace))
    transistor = measure.cds(*run_transistors(folder))

    print("# CDS of each frame (mV): behavioural model without noise, then transistor column (column bench deck)")
    if len(model) != len(FRAMES) or len(transistor) != len(FRAMES):
        raise BenchError(f"{len(model)} model and {len(transistor)} transistor frames for {len(FRAMES)}")
    for (range_, charge), ours, theirs in zip(FRAMES, model, transistor):
        print(f"# {range_} gain, {charge // 1000} ke-: model {1e3 * ours:.4f}, transistors {1e3 * theirs:.4f}, "
              f"difference {1e3 * (ours - theirs):+.4f}")
        report.figure(f"cds_{range_}_{charge // 1000}ke_model_mv", 1e3 * ours)
        report.figure(f"cds_{range_}_{charge // 1000}ke_transistor_mv", 1e3 * theirs)
    report.figure("cds_difference_pct", agreement_pct(model, transistor))


if __name__ == "__main__":
    report.run(main)
