"""Figures of the column bench: pattern, conversion gain, offset and power."""

import os
from pathlib import Path

import numpy as np

from readout import measure, report, waveform

# bench detector: photocurrent per volt on its phot pin
AMPS_PER_VOLT = 1e-9

# frames in the order read: range and nominal charge
FRAMES = [("high", 0), ("high", 6000), ("high", 2000), ("low", 0), ("low", 200000), ("low", 60000)]

# The output is taken 50 ns before each column select opens, on the settled level.
SAMPLE_BEFORE = 50e-9


def frame_charges(time, photocurrent, row_starts, windows):
    """Charge of each frame's photocurrent pulse inside its CDS window."""
    ends = np.append(row_starts[1:], time[-1])
    charges = []
    for start, end, (opened, closed) in zip(row_starts, ends, windows):
        keep = (time >= start) & (time <= end)
        charges.append(measure.pulse_charge_e(time[keep], photocurrent[keep], opened, closed))
    return np.array(charges)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = waveform.load(folder / "column.txt")
    time, out, phot, colr, cols, shr, shs, rs, lg = waveform.require(
        waves, "time", "v(out)", "v(phot)", "v(xcolumn.colr)", "v(xcolumn.cols)",
        "v(xcolumn.shr)", "v(xcolumn.shs)", "v(xcolumn.rs)", "v(xcolumn.lg)")
    volts = waveform.require(waves, "v(vdd)", "v(vddd)", "v(vrst_src)", "v(vpre_src)")
    currents = waveform.require(waves, "i(vvdd)", "i(vvddd)", "i(vvrst)", "i(vvpre)")
    common_current, = waveform.require(waves, "i(vvcom)")

    # rows and their windows
    half = vdd / 2
    row_starts = measure.crossings(time, rs, half, falling=False)
    shr_open = measure.crossings(time, shr, half, falling=True)
    shs_open = measure.crossings(time, shs, half, falling=True)
    if not len(row_starts) == len(shr_open) == len(shs_open) == len(FRAMES):
        raise measure.MeasurementError(
            f"{len(row_starts)} rows, {len(shr_open)} reset samples and {len(shs_open)} signal samples "
            f"for {len(FRAMES)} frames")
    windows = list(zip(shr_open, shs_open))
    for opened, closed in windows:
        print(f"cds_interval_us = {1e6 * (closed - opened):.4f}")

    # level left on int by the reset, at the end of each reset sample
    node, reset_rail, common = waveform.require(waves, "v(det)", "v(vrst)", "v(com)")
    pedestals = [measure.sample(time, node - reset_rail, opened) for opened in shr_open]
    biases = [measure.sample(time, node - common, opened) for opened in shr_open]
    for (wanted, nominal), pedestal, bias in zip(FRAMES, pedestals, biases):
        print(f"reset_{wanted}_{nominal // 1000}ke: pedestal {1e3 * pedestal:.3f} mV, detector bias {bias:.4f} V")

    # range of each row, read on the level-shifted lg line mid-integration
    for (wanted, _), opened, closed in zip(FRAMES, shr_open, shs_open):
        low = measure.sample(time, lg, (opened + closed) / 2) > half
        if low != (wanted == "low"):
            raise measure.MeasurementError(f"a {wanted}-gain frame ran in the other range")

    # charge and CDS
    charges = frame_charges(time, AMPS_PER_VOLT * phot, row_starts, windows)
    for (_, nominal), charge in zip(FRAMES, charges):
        if abs(charge - nominal) > 0.01 * nominal + 1:
            raise measure.MeasurementError(f"frame of {nominal} e- received {charge:.0f} e-")
    charges = np.where(np.array([nominal for _, nominal in FRAMES]) == 0, 0.0, charges)
    resets, signals = measure.read_levels(time, out, colr, cols, half, SAMPLE_BEFORE)
    if len(resets) != len(FRAMES):
        raise measure.MeasurementError(f"{len(resets)} reads for {len(FRAMES)} frames")
    values = measure.cds(resets, signals)
    for (wanted, nominal), reset, value in zip(FRAMES, resets, values):
        print(f"cds_{wanted}_{nominal // 1000}ke_mv = {1e3 * value:.5f}  (reset level {reset:.4f} V)")

    # figures
    high = (charges[:3], values[:3])
    low = (charges[3:], values[3:])
    gain_high = measure.conversion_gain(charges[1], values[0], values[1])
    gain_low = measure.conversion_gain(charges[4], values[3], values[4])
    report.figure("pattern_error_pct", measure.pattern_error_pct(high, low))
    report.figure("cg_hg_uv_e", 1e6 * gain_high)
    report.figure("cg_lg_uv_e", 1e6 * gain_low)
    report.figure("range_ratio", gain_high / gain_low)
    report.figure("offset_uv", 1e6 * values[0])
    report.figure("reset_pedestal_mv", 1e3 * np.mean(pedestals[:3]))
    report.figure("detector_bias_v", np.mean(biases[:3]))
    # over the six rows alone, as the 30 us before the first row only start the bias
    # A source's current is positive into its plus terminal.
    rows = time >= row_starts[0]
    power = measure.average_power(time[rows], [(volt[rows], -current[rows])
                                               for volt, current in zip(volts, currents)])
    report.figure("power_mw", 1e3 * power)

    # mean current drawn from each supply and reference over the rows
    drawn = {"vdd_ua": (currents[0], 1e6), "vddd_ua": (currents[1], 1e6), "vrst_na": (currents[2], 1e9),
             "vpre_na": (currents[3], 1e9), "common_na": (common_current, 1e9)}
    for name, (current, scale) in drawn.items():
        report.figure(f"current_{name}", scale * measure.mean_over(time[rows], -current[rows]))


if __name__ == "__main__":
    report.run(main)
