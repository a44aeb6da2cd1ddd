"""Supplied levels, bias, output and detector of the column, swept at the three corners."""

import argparse
import concurrent.futures
import dataclasses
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
from readout import measure, waveform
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

# Transistor check of the detector capacitance model, at tt only
EXTRA_CAP = "5f"

# Output settling errors, and the margin before each select falls where the column
# bench takes its level
SETTLE_ERRORS_V = (1e-3, 1e-4)
SAMPLE_BEFORE = 50e-9

# Bias start-up: within this of its level at the first row
BIAS_TOLERANCE_V = 1e-3
BIAS_NODES = ("vbn", "vbc", "vbp")

# Column figures compared with the records at the default levels
COMPARED = ("pattern_error_pct", "cg_hg_uv_e", "cg_lg_uv_e", "range_ratio", "offset_uv",
            "reset_pedestal_mv", "detector_bias_v", "power_mw")

# Detector capacitance at 0.9 V of reverse bias, junction and bump together
DETECTOR_CAPS_F = (5e-15, 7.5e-15, 9.8e-15, 12.5e-15, 15e-15, 20e-15)
DETECTOR_BIAS_V = 0.9

# Dark current whose shot noise stays within a share of the read noise
DARK_SHARE = 1 / 3
DARK_TIMES_S = (24e-6, 1e-3, 100e-3)


class InterfaceError(ValueError):
    pass


def fingerprint():
    # This driver and its document writer are not read by the runs.
    return {path: digest for path, digest in crossings.fingerprint().items() if path != "benches/interface.py"}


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
    point.folder.mkdir(parents=True, exist_ok=True)
    printed = point.folder / "signoff.txt"
    printed.unlink(missing_ok=True)
    words = command(point)
    done = subprocess.run(words, capture_output=True, text=True)
    printed.write_text(f"$ {' '.join(words)}\n{done.stdout}{done.stderr}exit {done.returncode}\n")
    return f"{point.folder}: exit {done.returncode}"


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
        if point.name:
            check_setting(written[0].parent / "run.sp", point.name, point.value)
        if point.bench == "column":
            run.waves = column_waves(written[0].parent / "column.txt", point)
    except (InterfaceError, measure.MeasurementError, waveform.WaveformError) as error:
        run.fault = str(error)
    return run


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.strip().lower())
    if not match:
        raise InterfaceError(f"{text} is not a number")
    return float(match[1]) * (scale[match[2][0]] if match[2] else 1)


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
    time, vdd, rs, colr, cols, out, col = waveform.require(
        waves, "time", "v(vdd)", "v(xcolumn.rs)", "v(xcolumn.colr)", "v(xcolumn.cols)", "v(out)", "v(xcolumn.col)")
    half = float(vdd[-1]) / 2
    first_row = measure.crossings(time, rs, half, falling=False)
    if len(first_row) == 0:
        raise measure.MeasurementError("no row")
    rows = time >= first_row[0]
    found = {"first_row_us": 1e6 * first_row[0]}

    # levels applied by the run
    levels = {"vrst_level": "v(vrst_src)", "vpre_level": "v(vpre_src)", "common_level": "v(com)"}
    if point.name in levels:
        applied = waveform.require(waves, levels[point.name])[0]
        if abs(np.median(applied[rows]) - float(point.value)) > 1e-3:
            raise InterfaceError(f"{levels[point.name]} ran at {np.median(applied[rows]):.4f} V, not {point.value} V")

    # output settling after each select
    for error in SETTLE_ERRORS_V:
        times, windows = [], []
        for select in (colr, cols):
            for rise, fall in select_windows(time, select, half):
                times.append(settle_time(time, out, rise, fall, error))
                windows.append(fall - rise)
        found[f"settle_{1e3 * error:g}mv_us"] = 1e6 * max(times)
        found["select_us"] = 1e6 * min(windows)
    found["out_max_v"] = float(np.max(out[rows]))
    found["out_min_v"] = float(np.min(out[rows]))
    found["col_max_v"] = float(np.max(col[rows]))
    found["col_min_v"] = float(np.min(col[rows]))

    # pins against their sources over the rows
    common = float(point.value) if point.name == "common_level" else DEFAULTS["common_level"]
    pins = {"vrst": ("v(vrst)", "v(vrst_src)"), "vpre": ("v(vpre)", "v(vpre_src)"), "common": ("v(com)", None)}
    for pin, (node, source) in pins.items():
        values = waveform.require(waves, node)[0]
        reference = waveform.require(waves, source)[0] if source else common
        found[f"{pin}_deviation_mv"] = 1e3 * float(np.max(np.abs(values - reference)[rows]))

    # bias start-up from power-up at t = 0
    for node in BIAS_NODES:
        values = waveform.require(waves, f"v(xcolumn.{node})")[0]
        found[f"{node}_v"] = measure.sample(time, values, first_row[0])
        found[f"{node}_startup_us"] = 1e6 * startup_time(time, values, first_row[0], BIAS_TOLERANCE_V)
        found[f"{node}_row_drift_mv"] = 1e3 * float(np.max(np.abs(values[rows] - found[f"{node}_v"])))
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

def write_doc(runs, made_on, changed, records):
    raise InterfaceError("the table writer is not there yet")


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

    runs = [read_run(point) for point in order]
    failed = write_doc(runs, made_on, changed, Path(args.records))
    print(f"{DOC}: {len(runs)} runs, {len(failed)} failures"
          + f", inputs changed during the runs or unrecorded: {changed}" * bool(changed))
    return int(bool(failed or changed))


if __name__ == "__main__":
    sys.exit(main())
