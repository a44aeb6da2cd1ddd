"""Reset capture: how much of a charge put on int just after the reset's release each hold takes."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.model_bench import COLUMN, HARNESS, control_sources, includes, row_start, simulate
from benches.sequence import row_timing
from readout import measure, report, waveform

DECK = Path("benches/capture.spice")

# A small charge on int, well inside the high-gain range, put on by a bench current
# from int to the detector common some time after the release edge leaves the logic
CHARGE_E = 1000
PULSE_AFTER_RELEASE = 50e-9
PULSE_EDGE = 2e-9
PULSE_WIDTH = 20e-9

# The reset PMOS counts as off once its gate is this share of vdd
RELEASE_SHARE = 0.95

# Instants of the readings: the node step just after the pulse, the holds a while
# after they open, and the reset level just before the reset hold opens
NODE_AFTER = 1e-9
HOLD_AFTER = 0.25e-6
LEVEL_BEFORE = 50e-9

# The two runs must agree before the pulse within this share of the node step
AGREE_SHARE = 0.01


class CaptureError(ValueError):
    pass


@dataclass(frozen=True)
class Capture:
    """Steps that the charge leaves on int and on each hold, and the dark levels."""

    charge_e: float
    node_step_v: float
    reset_step_v: float
    signal_step_v: float
    pedestal_v: float
    column_v: float

    @property
    def ratio(self):
        return self.reset_step_v / self.signal_step_v

    @property
    def residual_share(self):
        """Share of a step on int at the release that survives CDS."""
        return abs(1 - self.ratio)

    @property
    def node_f(self):
        return self.charge_e * measure.ELECTRON / abs(self.node_step_v)

    def ktc_e(self, temp_c):
        """Reset kT/C charge on the node at the release, in e- rms."""
        return measure.ktc_rms_v(self.node_f, temp_c) * self.node_f / measure.ELECTRON

    def residual_e(self, temp_c):
        return self.residual_share * self.ktc_e(temp_c)


def one_crossing(time, values, level, falling, after, what):
    found = measure.crossings(time, values, level, falling)
    found = found[found > after]
    if len(found) != 1:
        raise CaptureError(f"{len(found)} {what} after the row starts, where one was expected")
    return float(found[0])


def measure_capture(dark, charged, vdd, row_begin, pulse_start, charge_e):
    """Steps of the charged run against the dark run. Each run is a dict of
    waveforms with time, v(det), v(vrst), v(col), the two holds and the rst_n,
    shr and shs lines."""
    names = ("time", "v(det)", "v(vrst)", "v(col)", "v(xcolumn.xcds.hr)", "v(xcolumn.xcds.hs)",
             "v(xcolumn.rst_n)", "v(xcolumn.shr)", "v(xcolumn.shs)")
    time, node, vrst, column, reset_hold, signal_hold, reset_line, shr, shs = waveform.require(dark, *names)
    charged_time, charged_node, _, _, charged_reset, charged_signal, *_ = waveform.require(charged, *names)

    release = one_crossing(time, reset_line, RELEASE_SHARE * vdd, False, row_begin, "releases of the reset")
    if release >= pulse_start:
        raise CaptureError(f"the reset releases at {release:.4g} s, after the charge begins at {pulse_start:.4g} s")
    reset_open = one_crossing(time, shr, vdd / 2, True, row_begin, "openings of the reset hold")
    signal_open = one_crossing(time, shs, vdd / 2, True, row_begin, "openings of the signal hold")
    if not pulse_start < reset_open < signal_open:
        raise CaptureError("the holds do not open after the charge, reset hold first")

    def step(charged_values, dark_values, at):
        return measure.sample(charged_time, charged_values, at) - measure.sample(time, dark_values, at)

    node_step = step(charged_node, node, pulse_start + PULSE_WIDTH + PULSE_EDGE + NODE_AFTER)
    before = step(charged_node, node, pulse_start)
    if node_step == 0 or abs(before) > AGREE_SHARE * abs(node_step):
        raise CaptureError(f"the runs differ by {before:.3g} V before the charge, against a step of {node_step:.3g} V")
    signal_step = step(charged_signal, signal_hold, signal_open + HOLD_AFTER)
    if signal_step == 0:
        raise CaptureError("the signal hold took none of the charge")
    level_at = reset_open - LEVEL_BEFORE
    return Capture(charge_e=charge_e, node_step_v=node_step,
                   reset_step_v=step(charged_reset, reset_hold, reset_open + HOLD_AFTER), signal_step_v=signal_step,
                   pedestal_v=measure.sample(time, node, level_at) - measure.sample(time, vrst, level_at),
                   column_v=measure.sample(time, column, level_at))


def pulse_source(start, amplitude):
    points = [(0, 0), (start, 0), (start + PULSE_EDGE, amplitude), (start + PULSE_WIDTH, amplitude),
              (start + PULSE_WIDTH + PULSE_EDGE, 0)]
    return "Icapture det com pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def run(folder, vdd, vddd, header=None):
    """A dark row and a row with the charge, through the whole column."""
    timing = row_timing()
    begin = row_start(timing, 0)
    pulse_start = begin + timing.last_tick("rst_n_pix") * timing.tick_s + PULSE_AFTER_RELEASE
    stop = begin + (timing.last_tick("shs") + 1) * timing.tick_s
    # the pulse's trapezoid holds amplitude times its width
    amplitude = CHARGE_E * measure.ELECTRON / PULSE_WIDTH
    waves = {}
    for name, current in (("dark", 0.0), ("charged", amplitude)):
        work = folder / f"capture_{name}"
        work.mkdir(exist_ok=True)
        simulate("capture", work, includes(header) + [
            f'.include "{COLUMN.resolve()}"', *control_sources(timing, 1, vddd), "Vphot phot_src 0 0",
            pulse_source(pulse_start, current), ".control", f"let stop_time = {stop:.6g}", ".endc",
            f'.include "{HARNESS.resolve()}"', f'.include "{DECK.resolve()}"'])
        waves[name] = waveform.load(work / "capture.txt")
    return measure_capture(waves["dark"], waves["charged"], vdd, begin, pulse_start, CHARGE_E)


def print_figures(capture, temp_c):
    report.figure("reset_hold_step_mv", 1e3 * capture.reset_step_v)
    report.figure("signal_hold_step_mv", 1e3 * capture.signal_step_v)
    report.figure("capture_ratio", capture.ratio)
    report.figure("residual_share_pct", 100 * capture.residual_share)
    report.figure("node_release_ff", 1e15 * capture.node_f)
    report.figure("reset_ktc_e", capture.ktc_e(temp_c))
    report.figure("reset_residual_e", capture.residual_e(temp_c))
    report.figure("reset_pedestal_mv", 1e3 * capture.pedestal_v)
    report.figure("column_level_v", capture.column_v)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    capture = run(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]))
    print(f"# {CHARGE_E} e- put on int {1e9 * PULSE_AFTER_RELEASE:g} ns after the reset's release edge, "
          "against a dark row; the holds are read after they open")
    print_figures(capture, temp_c)


if __name__ == "__main__":
    report.run(main)
