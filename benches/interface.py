"""Supplied levels, bias, output and detector of the column, swept at the three corners."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import crossings
from benches.crossings import revision
from readout import measure, spice, waveform
from readout.records import logged_figures, table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/readout.toml"
OUT = Path("build/interface")
DOC = Path("doc/generated/interface.rst")
COMMAND = "make interface"
CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")

# Defaults of the benches, as their decks set them
DEFAULTS = {"vrst_level": 2.6, "vpre_level": 0.5, "common_level": 1.7, "iref_current": 1e-6, "load_cap": 20e-12}

LEVELS = {
    "vrst_level": ["2.4", "2.5", "2.7", "2.8"],
    "vpre_level": ["0.3", "0.4", "0.6", "0.7"],
    "common_level": ["1.5", "1.6", "1.8", "1.9"],
}
IREF = ["0.8u", "1.2u"]
LOADS = ["5p", "10p", "50p", "100p", "200p"]

# The low-gain full well is specified at 3.0 V, so every ramp run is made there.
RAMP_VDD = "3.0"

# The loop bench looks for settling over 6 us after each edge, and reports nearly
# all of it when the output never settles.
LOOP_WINDOW_US = 5.99

# Transistor check of the detector capacitance model, at tt only
EXTRA_CAP = "5f"

# Runs outside the operating range of the datasheet (vpre 0.4 to 0.6 V, iref 1.0 to 1.2 uA)
OUTSIDE = {"vpre_level_0.3", "vpre_level_0.7", "iref_current_0.8u"}

# Output settling errors, and the margin before each select falls where the column
# bench takes its level
SETTLE_ERRORS_V = (1e-3, 1e-4)
SAMPLE_BEFORE = 50e-9

# Reads hold their select for 4 us, the clears for one 0.5 us tick.
READ_MIN = 2e-6

# The precharge tick ends one tick before each read select rises.
PRECHARGE_BEFORE = 0.55e-6

# Bias start-up: within this of its level half a tick before the first row, as each
# row's select kicks the bias lines
BIAS_TOLERANCE_V = 1e-3
BIAS_BEFORE = 0.25e-6
BIAS_NODES = ("vbn", "vbc", "vbp")

# Column figures compared with the records at the default levels
COMPARED = ("pattern_error_pct", "cg_hg_uv_e", "cg_lg_uv_e", "range_ratio", "offset_uv",
            "reset_pedestal_mv", "detector_bias_v", "power_mw")

# Detector capacitance at 0.9 V of reverse bias, junction and bump together
DETECTOR_CAPS_F = (5e-15, 7.5e-15, 12.5e-15, 15e-15, 20e-15)
DETECTOR_BIAS_V = 0.9

# Dark current whose shot noise stays within a share of the read noise
DARK_SHARE = 1 / 3
DARK_TIMES_S = (24e-6, 1e-3, 100e-3)


class InterfaceError(ValueError):
    pass


def fingerprint():
    # This driver and its document writer are not read by the runs.
    return {path: digest for path, digest in crossings.fingerprint().items() if path != "benches/interface.py"}


def differing_from(commit, hashes):
    """Tracked inputs whose recorded hash differs from their content at commit."""
    differing = []
    for path, digest in sorted(hashes.items()):
        if path.startswith("build/"):
            continue
        done = subprocess.run(["git", "show", f"{commit}:{path}"], capture_output=True)
        if done.returncode != 0 or hashlib.sha256(done.stdout).hexdigest() != digest:
            differing.append(path)
    return differing


@dataclasses.dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    name: str = ""
    value: str = ""

    @property
    def label(self):
        return f"{self.name}_{self.value}" if self.name else "default"

    @property
    def folder(self):
        return OUT / self.corner / self.bench / self.label


def points():
    column, ramp, loop = [], [], []
    for corner in CORNERS:
        column.append(Point("column", corner))
        column += [Point("column", corner, name, value) for name, values in LEVELS.items() for value in values]
        column += [Point("column", corner, "iref_current", value) for value in IREF]
        ramp.append(Point("ramp", corner))
        ramp += [Point("ramp", corner, name, value) for name, values in LEVELS.items() for value in values]
        loop.append(Point("loop", corner))
        loop += [Point("loop", corner, "load_cap", value) for value in LOADS]
    column.append(Point("column", "tt_3v3_27c", "detector_extra_cap", EXTRA_CAP))
    return column + ramp + loop


def command(point):
    # Each run has its own --out, so that runs of one bench can go side by side.
    words = ["signoff", "sim", CONFIG, point.bench, "-j", "1", "--corner", point.corner,
             "--out", str(point.folder / "run")]
    if point.name:
        words += ["--at", f"{point.name}={point.value}"]
    if point.bench == "ramp":
        words += ["--at", f"vdd={RAMP_VDD}"]
    return words + ["--samples", "0"] * (point.bench == "column")


def simulate(point):
    return crossings.run_logged(command(point), point.folder)


# Reading a run

@dataclasses.dataclass
class Run:
    point: Point
    figures: dict = dataclasses.field(default_factory=dict)
    netlists: str = ""
    extracted: list = dataclasses.field(default_factory=list)
    waves: dict = dataclasses.field(default_factory=dict)
    fault: str = ""

    @property
    def source(self):
        return "extracted" if "pixel_tile" in self.extracted else "schematic"


def parse_printed(text, bench, corner):
    """Figures and netlists from what signoff sim printed for one run."""
    lines = text.splitlines()
    status = lines[-1] if lines else ""
    # exit 1 is a missed or unjudged row, which is a result
    if status not in ("exit 0", "exit 1"):
        raise InterfaceError(f"signoff ended with {status or 'nothing'}: {' '.join(lines[1:-1])[-300:]}")
    summary = [line for line in lines if line.startswith(f"{bench} {corner}") and ": " in line]
    if len(summary) != 1:
        raise InterfaceError(f"{len(summary)} result lines for one run")
    figures = {}
    for name, value in re.findall(r"(\w+)=([^,\s]+)(?:,|$)", summary[0].partition(": ")[2]):
        try:
            figures[name] = float(value)
        except ValueError:
            raise InterfaceError(f"{name} printed as {value}") from None
    netlists = next((match[1] for line in lines if (match := re.match(r"Not a sign-off\. (.*); runs in ", line))), "")
    if not netlists:
        raise InterfaceError("no line naming the netlists")
    return figures, netlists


def read_run(point):
    run = Run(point)
    printed = point.folder / "signoff.txt"
    if not printed.is_file():
        run.fault = "not run"
        return run
    try:
        run.figures, run.netlists = parse_printed(printed.read_text(), point.bench, point.corner)
        written = sorted((point.folder / "run" / "spec" / point.bench).glob("*/cells.spice"))
        if len(written) != 1:
            raise InterfaceError(f"{len(written)} cells.spice files for one run")
        run.extracted = re.findall(r"(?m)^\* (\w+), extracted by ", written[0].read_text())
        # the logs carry more digits than signoff's line
        for log in ("run.log", "post.log"):
            if (written[0].parent / log).is_file():
                run.figures.update(logged_figures(written[0].parent / log))
        if point.name:
            check_setting(written[0].parent / "run.sp", point.name, point.value)
        if point.bench == "column":
            run.waves = column_waves(written[0].parent / "column.txt", point)
    except (InterfaceError, measure.MeasurementError, waveform.WaveformError) as error:
        run.fault = str(error)
    return run


def spice_number(text):
    try:
        return spice.number(text)
    except ValueError:
        raise InterfaceError(f"{text} is not a number") from None


def check_setting(deck, name, value):
    """The deck's last .param of name must carry the swept value, because the last one wins."""
    found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*(\S+)", Path(deck).read_text())
    if not found or not math.isclose(spice_number(found[-1]), spice_number(value), rel_tol=1e-9):
        raise InterfaceError(f"{deck}: {name} is last set to {found[-1] if found else 'nothing'}, not {value}")


# Column waveforms

def select_windows(time, select, level):
    rises = measure.crossings(time, select, level, falling=False)
    falls = measure.crossings(time, select, level, falling=True)
    pairs = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if not pairs:
        raise measure.MeasurementError("no select pulse")
    return pairs


def settle_time(time, out, rise, fall, error, before=SAMPLE_BEFORE):
    """Time from a select's rise until out stays within error of its level at
    `before` ahead of the select's fall."""
    final = measure.sample(time, out, fall - before)
    window = (time > rise) & (time < fall - before)
    away = window & (np.abs(out - final) > error)
    if not np.any(window):
        raise measure.MeasurementError("no points inside the select window")
    if not np.any(away):
        return 0.0
    last = np.nonzero(away)[0][-1]
    return float(time[last + 1] - rise)


def startup_time(time, values, reference_time, tolerance):
    """Last time before reference_time at which values lay outside tolerance of
    their level there."""
    reference = measure.sample(time, values, reference_time)
    before = time < reference_time
    away = before & (np.abs(values - reference) > tolerance)
    if not np.any(away):
        return 0.0
    return float(time[np.nonzero(away)[0][-1] + 1])


def column_waves(path, point):
    waves = waveform.load(path)
    time, vdd, rs, shr, shs, colr, cols, out, col = waveform.require(
        waves, "time", "v(vdd)", "v(xcolumn.rs)", "v(xcolumn.shr)", "v(xcolumn.shs)", "v(xcolumn.colr)",
        "v(xcolumn.cols)", "v(out)", "v(col)")
    half = float(vdd[-1]) / 2
    row_starts = measure.crossings(time, rs, half, falling=False)
    if len(row_starts) == 0:
        raise measure.MeasurementError("no row")
    rows = time >= row_starts[0]
    found = {"first_row_us": 1e6 * row_starts[0]}

    # levels applied by the run
    levels = {"vrst_level": "v(vrst_src)", "vpre_level": "v(vpre_src)", "common_level": "v(com)"}
    if point.name in levels:
        applied = waveform.require(waves, levels[point.name])[0]
        if abs(np.median(applied[rows]) - float(point.value)) > 1e-3:
            raise InterfaceError(f"{levels[point.name]} ran at {np.median(applied[rows]):.4f} V, not {point.value} V")

    # output settling after each read select, leaving out the one-tick clears
    reads = [window for select in (colr, cols) for window in select_windows(time, select, half)
             if window[1] - window[0] > READ_MIN]
    if len(reads) != 2 * len(row_starts):
        raise measure.MeasurementError(f"{len(reads)} reads for {len(row_starts)} rows")
    for error in SETTLE_ERRORS_V:
        found[f"settle_{1e3 * error:g}mv_us"] = 1e6 * max(settle_time(time, out, rise, fall, error) for rise, fall in reads)
    found["select_us"] = 1e6 * min(fall - rise for rise, fall in reads)
    levels = [measure.sample(time, out, fall - SAMPLE_BEFORE) for _, fall in reads]
    found["out_read_max_v"], found["out_read_min_v"] = max(levels), min(levels)

    # column line and pins at the ends of the samples
    samples = np.concatenate([measure.crossings(time, shr, half, falling=True),
                              measure.crossings(time, shs, half, falling=True)])
    found["col_sample_max_v"] = max(measure.sample(time, col, at) for at in samples)
    found["col_sample_min_v"] = min(measure.sample(time, col, at) for at in samples)
    common = float(point.value) if point.name == "common_level" else DEFAULTS["common_level"]
    precharges = [rise - PRECHARGE_BEFORE for rise, _ in reads]
    pins = {"vrst": ("v(vrst)", "v(vrst_src)", samples), "vpre": ("v(vpre)", "v(vpre_src)", precharges),
            "common": ("v(com)", None, samples)}
    for pin, (node, source, instants) in pins.items():
        values = waveform.require(waves, node)[0]
        departure = values - (waveform.require(waves, source)[0] if source else common)
        found[f"{pin}_peak_mv"] = 1e3 * float(np.max(np.abs(departure[rows])))
        found[f"{pin}_sampled_mv"] = 1e3 * max(abs(measure.sample(time, departure, at)) for at in instants)

    # bias start-up from power-up at t = 0, against the level just before the first row
    settled = row_starts[0] - BIAS_BEFORE
    for node in BIAS_NODES:
        values = waveform.require(waves, f"v(xcolumn.{node})")[0]
        found[f"{node}_v"] = measure.sample(time, values, settled)
        found[f"{node}_startup_us"] = 1e6 * startup_time(time, values, settled, BIAS_TOLERANCE_V)
        found[f"{node}_row_drift_mv"] = 1e3 * max(abs(measure.sample(time, values, start - BIAS_BEFORE) - found[f"{node}_v"])
                                                  for start in row_starts)
    return found


# Model figures

def model_corner(records, corner):
    from model.sweeps import load_corner
    path = Path(records) / "spec" / "model" / corner / "model_parameters.json"
    if not path.is_file():
        raise InterfaceError(f"{path}: no such file")
    return load_corner(path)


def with_detector(node, capacitance_f):
    """The node with a detector whose junction and bump give capacitance_f at 0.9 V."""
    detector = node.detector
    fixed = detector.fixed_f
    junction = detector.capacitance(DETECTOR_BIAS_V, detector.nominal_c) - fixed
    if capacitance_f <= fixed:
        raise InterfaceError(f"{capacitance_f} F is below the bump's own {fixed} F")
    scaled = dataclasses.replace(detector, cjo_f=detector.cjo_f * (capacitance_f - fixed) / junction)
    return dataclasses.replace(node, detector=scaled)


def with_extra(node, extra_f):
    return dataclasses.replace(node, detector=dataclasses.replace(node.detector, fixed_f=node.detector.fixed_f + extra_f))


def detector_figures(corner, node):
    from model import column
    from model.sweeps import RAMP_A, RAMP_E
    charge = np.linspace(0.0, RAMP_E, 1201)
    signal = column.ramp(node, corner.chain, RAMP_A, charge, "low")
    return {"cg_hg_uv_e": 1e6 * column.small_signal_gain(node, corner.chain, "high"),
            "cg_lg_uv_e": 1e6 * column.small_signal_gain(node, corner.chain, "low"),
            "hg_frame_uv_e": 1e6 * column.conversion_gain(node, corner.chain, 6000, "high"),
            "full_well_ke": measure.full_well(charge, signal) / 1e3}


def dark_limit_a(read_noise_e, seconds, share=DARK_SHARE):
    """Dark current whose shot noise over `seconds` is share of the read noise."""
    if read_noise_e <= 0 or seconds <= 0:
        raise InterfaceError("read noise and time must be positive")
    return (share * read_noise_e) ** 2 * measure.ELECTRON / seconds


def common_allowed_uv(share_e, capacitance_f):
    """Change of the detector common between the two samples that moves the node
    by share_e electrons through the detector capacitance."""
    return 1e6 * share_e * measure.ELECTRON / capacitance_f


# The document

PIXEL_AREA_CM2 = (15e-4) ** 2
CDS_SHARE_E = 1.0


def number(value, digits):
    return "failed" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def cell(text):
    return str(text).replace("*", r"\*").replace("|", r"\|")


class Results:
    def __init__(self, runs):
        self.runs = {run.point: run for run in runs}

    def get(self, bench, corner, name="", value=""):
        run = self.runs.get(Point(bench, corner, name, value))
        return run if run and not run.fault else None

    def figure(self, key, bench, corner, name="", value=""):
        run = self.get(bench, corner, name, value)
        if run is None:
            return None
        found = run.figures.get(key, run.waves.get(key))
        return found


def level_rows(results, name, values, keys):
    rows = []
    for corner in CORNERS:
        for value in sorted([*values, "default"], key=lambda item: DEFAULTS[name] if item == "default" else spice_number(item)):
            at = ("", "") if value == "default" else (name, value)
            shown = f"{DEFAULTS[name]:g}" if value == "default" else value
            row = [corner, shown]
            for bench, key, digits in keys:
                row.append(number(results.figure(key, bench, corner, *at), digits))
            rows.append(row)
    return rows


def records_figures(records, bench, corner):
    path = records / "spec" / bench / corner / "post.log"
    if not path.is_file():
        raise InterfaceError(f"{path}: no such file")
    return logged_figures(path)


def write_doc(runs, made_on, changed, records):
    results = Results(runs)
    failures = [f"{run.point.corner} {run.point.bench} {run.point.label}: {run.fault} (``{run.point.folder}``)"
                for run in runs if run.fault]
    sources = sorted({f"{run.point.bench}: {run.source} ({run.netlists})" for run in runs if not run.fault})

    text = [
        f".. Generated by benches/interface.py through `{COMMAND}` on {made_on}. Do not edit.",
        "",
        "Interface runs",
        "==============",
        "",
        f"This file is generated by ``{COMMAND}`` (benches/interface.py) on {made_on}. Each run is one "
        "``signoff sim`` of a bench at one corner with one supplied level, reference current or load set "
        "by ``--at``, and keeps its records in build/interface/CORNER/BENCH/SETTING. Where a table shows "
        "the default level (vrst 2.6 V, vpre 0.5 V, common 1.7 V, iref 1 uA, 20 pF), the figures are from "
        "the run with no ``--at``. The ramp runs are made at 3.0 V, the condition of the low-gain full well. "
        "The model figures use the model bench's parameters and the noise bench's figures in "
        f"{records}. A run that failed shows \"failed\" and is listed at the end.",
        "",
        "The netlists of the runs, as signoff printed them and as the run's cells.spice names its extracted cells:",
        "",
    ]
    text += [f"- {cell(line)}" for line in sources] + [""]

    # defaults
    text += ["Column at the default levels", "----------------------------", "",
             f"Column bench figures at the default levels, and the same figures in the records of {records}.", ""]
    rows = []
    for corner in CORNERS:
        try:
            recorded = records_figures(records, "column", corner)
        except InterfaceError as error:
            failures.append(str(error))
            recorded = {}
        for key in COMPARED:
            rows.append([corner, key, number(results.figure(key, "column", corner), 6), number(recorded.get(key), 6)])
    text += table(rows, ["Corner", "Figure", "This run", "Records"]) + [""]

    # supplied levels
    level_keys = [("column", "cg_hg_uv_e", 3), ("column", "cg_lg_uv_e", 3), ("column", "offset_uv", 1),
                  ("column", "detector_bias_v", 3), ("ramp", "full_well_ke", 0), ("ramp", "nonlinearity_pct", 2),
                  ("column", "col_sample_min_v", 3), ("column", "out_read_min_v", 3), ("column", "out_read_max_v", 3)]
    header = ["Corner", "Level (V)", "HG gain (uV/e-)", "LG gain (uV/e-)", "Offset (uV)", "Detector bias (V)",
              "LG full well at 3.0 V (ke-)", "Nonlinearity (%)", "Lowest column (V)", "Lowest read (V)", "Highest read (V)"]
    titles = {"vrst_level": "Reset level vrst", "vpre_level": "Precharge level vpre", "common_level": "Detector common"}
    for name, values in LEVELS.items():
        pin = name.partition("_")[0]
        text += [titles[name], "-" * len(titles[name]), "",
                 f"Column bench (gains, offset, bias, levels) and ramp bench (full well, nonlinearity) against "
                 f"{titles[name][0].lower() + titles[name][1:]}. The column levels are taken at the end of each reset and "
                 "signal sample, and the read levels on out 50 ns before each read select falls, over the six frames, "
                 "so the lowest include the 200 ke- low-gain frame.", ""]
        text += table(level_rows(results, name, values, level_keys), header) + [""]
        keys = [("column", f"current_{pin}_na", 2), ("column", f"{pin}_peak_mv", 2), ("column", f"{pin}_sampled_mv", 4)]
        moment = "at the end of each precharge" if pin == "vpre" else "at the end of each reset and signal sample"
        text += [f"Mean current drawn from the {pin} source over the rows (negative flows into it), and the departure "
                 f"of the pin from its source through 100 ohm and 10 pF, the largest over the rows and the largest "
                 f"{moment}.", ""]
        text += table(level_rows(results, name, values, keys),
                      ["Corner", "Level (V)", "Current (nA)", "Peak departure (mV)", "Departure when used (mV)"]) + [""]

    # reference current
    text += ["Reference current", "-----------------", "",
             "Column bench against iref. Start-up is the time from power-up (the supplies ramp from 0 V over "
             f"2 us from t = 0) after which each bias line stays within {1e3 * BIAS_TOLERANCE_V:g} mV of its level "
             f"{1e6 * BIAS_BEFORE:g} us before the first row, which starts about 30 us after power-up. Drift is the "
             "largest difference between that level and the line's level at the same point before each later row.", ""]
    rows = []
    for corner in CORNERS:
        for value in ["0.8u", "default", "1.2u"]:
            at = ("", "") if value == "default" else ("iref_current", value)
            row = [corner, "1u" if value == "default" else value]
            for key, digits in [("current_vdd_ua", 2), ("power_mw", 4), ("cg_hg_uv_e", 3), ("offset_uv", 1)]:
                row.append(number(results.figure(key, "column", corner, *at), digits))
            for node in BIAS_NODES:
                row += [number(results.figure(f"{node}_v", "column", corner, *at), 3),
                        number(results.figure(f"{node}_startup_us", "column", corner, *at), 2),
                        number(results.figure(f"{node}_row_drift_mv", "column", corner, *at), 2)]
            rows.append(row)
    header = ["Corner", "iref", "vdd (uA)", "Power (mW)", "HG gain (uV/e-)", "Offset (uV)"]
    for node in BIAS_NODES:
        header += [f"{node} (V)", f"{node} start-up (us)", f"{node} drift (mV)"]
    text += table(rows, header) + [""]

    # supplies
    text += ["Supply and reference currents", "-----------------------------", "",
             "Mean currents over the six rows of the column bench at the default levels, drawn from each source "
             "(negative flows into it).", ""]
    keys = [("current_vdd_ua", "vdd (uA)", 3), ("current_vddd_ua", "vddd (uA)", 4), ("current_vrst_na", "vrst (nA)", 2),
            ("current_vpre_na", "vpre (nA)", 1), ("current_common_na", "Common (nA)", 3), ("power_mw", "Power (mW)", 4)]
    rows = [[corner, *(number(results.figure(key, "column", corner), digits) for key, _, digits in keys)] for corner in CORNERS]
    text += table(rows, ["Corner", *(label for _, label, _ in keys)]) + [""]

    # output
    text += ["Output", "------", "",
             f"Settling of the output (out, behind 50 ohm and 20 pF) after each read select rises, until it stays "
             f"within the stated error of its level {1e9 * SAMPLE_BEFORE:g} ns before the select falls. The worst of "
             "the twelve reads of each run is shown, over every column run at the corner (the sweeps of the levels "
             "and of iref included), beside that of the run at the default levels. The worst in range leaves out "
             f"the runs outside the operating range ({', '.join(sorted(OUTSIDE))}). The read and column levels are "
             "those of the run at the default levels.", ""]
    rows = []
    for corner in CORNERS:
        corner_runs = [run for run in runs if run.point.corner == corner and run.point.bench == "column" and not run.fault]
        row = [corner, str(len(corner_runs))]
        for error in SETTLE_ERRORS_V:
            key = f"settle_{1e3 * error:g}mv_us"
            row.append(number(results.figure(key, "column", corner), 3))
            for chosen in (corner_runs, [run for run in corner_runs if run.point.label not in OUTSIDE]):
                worst = max(chosen, key=lambda run: run.waves[key], default=None)
                row.append(f"{worst.waves[key]:.3f} ({worst.point.label})" if worst else "failed")
        row.append(number(min((run.waves["select_us"] for run in corner_runs), default=None), 3))
        row += [number(results.figure(key, "column", corner), 3)
                for key in ("out_read_min_v", "out_read_max_v", "col_sample_min_v", "col_sample_max_v")]
        rows.append(row)
    text += table(rows, ["Corner", "Runs", "Within 1 mV (us)", "Worst within 1 mV (us)", "Worst in range, 1 mV (us)",
                         "Within 0.1 mV (us)", "Worst within 0.1 mV (us)", "Worst in range, 0.1 mV (us)", "Select (us)",
                         "Lowest read (V)", "Highest read (V)", "Lowest column (V)", "Highest column (V)"]) + [""]

    text += ["Loop bench against the load beyond the 50 ohm package and board resistance. The phase margin and "
             "unity-gain frequency are the worst of the loop's levels (0.6, 1.25 and 1.9 V), the settling is "
             "to 0.1 mV after a 1 V step, and the follow error is the largest DC difference between input and output "
             "at those levels.", ""]
    rows = []
    for corner in CORNERS:
        for value in sorted(["default", *LOADS], key=lambda item: 20e-12 if item == "default" else spice_number(item)):
            at = ("", "") if value == "default" else ("load_cap", value)
            settle = results.figure("settle_us", "loop", corner, *at)
            rows.append([corner, "20p" if value == "default" else value,
                         *(number(results.figure(key, "loop", corner, *at), digits) for key, digits in
                           [("phase_margin_deg", 1), ("ugf_mhz", 3)]),
                         "not within 6" if settle is not None and settle > LOOP_WINDOW_US else number(settle, 2),
                         number(results.figure("follow_error_mv", "loop", corner, *at), 3)])
    text += table(rows, ["Corner", "Load (F)", "Phase margin (deg)", "UGF (MHz)", "Settling (us)", "Follow error (mV)"]) + [""]

    # detector
    text += detector_section(results, records, failures)

    # noise
    text += noise_section(results, records, failures)

    text += ["Failures", "--------", ""]
    if changed == "missing":
        failures.append(f"{OUT}/inputs.json is missing, so it is not known which design these figures are from")
    elif changed:
        failures.append("these files changed while the runs were made, so the figures may mix two designs: "
                        + ", ".join(changed))
    text += [f"- {cell(line)}" for line in failures] if failures else ["Every run printed its figures."]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(text).rstrip() + "\n")
    return failures


def detector_section(results, records, failures):
    text = ["Detector capacitance", "--------------------", "",
            "Model figures against the detector's capacitance at 0.9 V of reverse bias (junction and bump), with "
            "the junction's zero-bias capacitance scaled, at 27 C. The high-gain gain is the small-signal gain at the "
            "reset level, and the low-gain full well is that of a 1 nA ramp. The model works at each corner's own "
            "supply, where the ramp bench's full well above is at 3.0 V.", ""]
    corners = {}
    for corner in CORNERS:
        try:
            corners[corner] = model_corner(records, corner)
        except (InterfaceError, ValueError) as error:
            failures.append(f"model at {corner}: {error}")
    bench_f = None
    if corners:
        detector = next(iter(corners.values())).node.detector
        bench_f = detector.capacitance(DETECTOR_BIAS_V, detector.nominal_c)
    rows = []
    for capacitance in sorted({*DETECTOR_CAPS_F, *([bench_f] if bench_f else [])}):
        row = [f"{1e15 * capacitance:.2f}" + " (bench)" * (capacitance == bench_f)]
        for corner in CORNERS:
            if corner not in corners:
                row += ["failed"] * 3
                continue
            try:
                found = detector_figures(corners[corner], with_detector(corners[corner].node, capacitance))
                row += [number(found["cg_hg_uv_e"], 3), number(found["cg_lg_uv_e"], 3), number(found["full_well_ke"], 0)]
            except (InterfaceError, ValueError) as error:
                failures.append(f"model at {corner}, {1e15 * capacitance:g} fF: {error}")
                row += ["failed"] * 3
        rows.append(row)
    header = ["C_D (fF)"]
    for corner in CORNERS:
        header += [f"HG {corner}", f"LG {corner}", f"Full well {corner}"]
    text += table(rows, header) + [""]

    # transistor check
    extra = spice_number(EXTRA_CAP)
    text += [f"Check against transistors at tt_3v3_27c: the column bench with {1e15 * extra:g} fF more on the "
             "detector (a fixed capacitor beside the junction) and at its default, against the model's 6 ke- "
             "high-gain frame with the same detector.", ""]
    rows = []
    for label, at, added in [("bench detector", ("", ""), 0.0), (f"{1e15 * extra:g} fF more", ("detector_extra_cap", EXTRA_CAP), extra)]:
        transistor = results.figure("cg_hg_uv_e", "column", "tt_3v3_27c", *at)
        model = None
        if "tt_3v3_27c" in corners:
            corner = corners["tt_3v3_27c"]
            model = detector_figures(corner, with_extra(corner.node, added))["hg_frame_uv_e"]
        rows.append([label, number(transistor, 3), number(model, 3),
                     number(100 * (model / transistor - 1) if model and transistor else None, 2)])
    text += table(rows, ["Detector", "HG gain, transistors (uV/e-)", "HG gain, model (uV/e-)", "Model error (%)"]) + [""]
    return text


def noise_section(results, records, failures):
    from benches.sequence import SequenceError, row_timing
    from model.sweeps import SweepError, noise_figures, read_noise_sweep
    text = ["Noise allowances", "----------------", ""]
    try:
        noise_run, figures = noise_figures(records)
        sweep = read_noise_sweep(figures, row_timing())
    except (SweepError, SequenceError, OSError) as error:
        failures.append(f"noise records: {error}")
        return text + ["The noise records could not be read."]
    wanted = ["iref_allowed_pa", "vpre_allowed_nv", "iref_plain_e_per_pa", "vpre_plain_e_per_nv", "read_noise_e"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        failures.append(f"noise records: no {', '.join(missing)}")
        return text + ["The noise records lack " + ", ".join(missing) + "."]
    text += [f"From the noise bench at {noise_run} in {records}: plain CDS read noise {figures['read_noise_e']:.2f} e-, "
             f"iref {figures['iref_plain_e_per_pa']:.3f} e- per pA/sqrt(Hz) (allowed {figures['iref_allowed_pa']:.3f} "
             f"pA/sqrt(Hz)), vpre {figures['vpre_plain_e_per_nv']:.4f} e- per nV/sqrt(Hz) (allowed "
             f"{figures['vpre_allowed_nv']:.2f} nV/sqrt(Hz)).", ""]

    rows = []
    for corner in CORNERS:
        c0 = results.figure("c0_ff", "ramp", corner)
        cg = results.figure("cg_ff", "ramp", corner)
        if c0 is None or cg is None:
            rows.append([corner, "failed", "failed", "failed", "failed"])
            continue
        rows.append([corner, number(c0, 2), number(cg, 2), number(common_allowed_uv(CDS_SHARE_E, 1e-15 * (c0 - cg)), 1),
                     number(common_allowed_uv(CDS_SHARE_E, 1e-15 * cg), 1)])
    text += [f"Change between the two samples of a CDS read that moves the high-gain node by {CDS_SHARE_E:g} e- "
             "(analysis from the ramp bench's capacitances at 3.0 V). The common couples through the detector "
             "(C_0 minus C_G), and vrst through at most the node's own C_G.", ""]
    text += table(rows, ["Corner", "C_0 (fF)", "C_G (fF)", "Common (uV rms)", "vrst, bound (uV rms)"]) + [""]

    rows = []
    for seconds, totals, currents, _ in sweep:
        if seconds not in DARK_TIMES_S:
            continue
        chain = math.sqrt(max(totals[0] ** 2 - currents ** 2, 0.0))
        limit = dark_limit_a(chain, seconds)
        rows.append([f"{1e6 * seconds:g} us" if seconds < 1e-3 else f"{1e3 * seconds:g} ms", number(totals[0], 2),
                     number(currents, 2), number(chain, 2), number(DARK_SHARE * chain, 2), number(1e15 * limit, 3),
                     number(1e9 * limit / PIXEL_AREA_CM2, 4)])
    missing = [seconds for seconds in DARK_TIMES_S if seconds not in [row[0] for row in sweep]]
    if missing:
        failures.append(f"model read noise sweep lacks {missing}")
    text += [f"Dark current whose shot noise equals a third of the read noise of the chain (model read noise at "
             f"N = 1 without the node's own currents, {noise_run}), per pixel and per area at a 15 um pitch.", ""]
    text += table(rows, ["Integration", "Read noise (e-)", "Node currents (e-)", "Chain (e-)", "A third (e-)",
                         "Dark current (fA)", "Density (nA/cm2)"]) + [""]
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="runs at a time, one core each")
    parser.add_argument("--table", action="store_true", help="rewrite the document from the runs in build/interface")
    parser.add_argument("--records", default="build/signoff/readout",
                        help="whole run whose model and noise records the model figures use")
    args = parser.parse_args()
    os.chdir(ROOT)

    stamp = OUT / "inputs.json"
    order = points()
    if not args.table:
        before, made = fingerprint(), revision()
        OUT.mkdir(parents=True, exist_ok=True)
        stamp.unlink(missing_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for message in pool.map(simulate, order):
                print(message, flush=True)
        stamp.write_text(json.dumps({"revision": made, "before": before, "after": fingerprint()}, indent=1))

    # A checkout shared with other work can change under a run of an hour.
    record = json.loads(stamp.read_text()) if stamp.is_file() else {}
    if not record:
        changed = "missing"
    else:
        paths = set(record["before"]) | set(record["after"])
        changed = sorted(path for path in paths if record["before"].get(path) != record["after"].get(path))
    made_on = f"revision {record['revision']}" if record.get("revision") else "an unrecorded revision"
    # A dirty tree is named by its commit when every input the runs read matches it.
    if record.get("revision", "").endswith("-dirty"):
        commit = record["revision"].removesuffix("-dirty")
        differing = differing_from(commit, record["before"])
        made_on = (f"revision {commit} with uncommitted changes to {', '.join(differing)}" if differing
                   else f"revision {commit}, with uncommitted changes only in files that the runs do not read")

    runs = [read_run(point) for point in order]
    failed = write_doc(runs, made_on, changed, Path(args.records))
    print(f"{DOC}: {len(runs)} runs, {len(failed)} failures"
          + f", inputs changed during the runs or unrecorded: {changed}" * bool(changed))
    return int(bool(failed or changed))


if __name__ == "__main__":
    sys.exit(main())
