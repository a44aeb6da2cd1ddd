"""Figures of the Fowler bench: each read's CDS gain and the mean's against plain CDS."""

import os
from pathlib import Path

import numpy as np

from readout import measure, report, waveform

AMPS_PER_VOLT = 1e-9
SAMPLE_BEFORE = 50e-9

# rows in the order run: reads per hold and whether the row holds the charge pulse
ROWS = [(1, False), (1, True), (4, False), (4, True)]


def row_reads(time, out, colr, cols, level, start, stop, count):
    resets = measure.select_levels(time, out, colr, level, SAMPLE_BEFORE, start, stop)
    signals = measure.select_levels(time, out, cols, level, SAMPLE_BEFORE, start, stop)
    if len(resets) != count or len(signals) != count:
        raise measure.MeasurementError(
            f"a row of N = {count} gave {len(resets)} reset and {len(signals)} signal reads")
    return resets, signals


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    waves = waveform.load(folder / "fowler.txt")
    time, out, phot, colr, cols, shr, shs, rs = waveform.require(
        waves, "time", "v(out)", "v(phot)", "v(xcolumn.colr)", "v(xcolumn.cols)",
        "v(xcolumn.shr)", "v(xcolumn.shs)", "v(xcolumn.rs)")

    # rows, each from its rs rise to the next
    starts = measure.crossings(time, rs, half, falling=False)
    if len(starts) != len(ROWS):
        raise measure.MeasurementError(f"{len(starts)} rows for {len(ROWS)}")
    stops = np.append(starts[1:], time[-1])

    # per-read CDS of every row, and the charge between the last reset sample and the first signal sample
    cds = []
    charges = []
    shr_open = measure.crossings(time, shr, half, falling=True)
    shs_open = measure.crossings(time, shs, half, falling=True)
    for (count, lit), start, stop in zip(ROWS, starts, stops):
        resets, signals = row_reads(time, out, colr, cols, half, start, stop, count)
        values = measure.cds(resets, signals)
        cds.append(values)
        last_reset = shr_open[(shr_open > start) & (shr_open < stop)][-1]
        first_signal = shs_open[(shs_open > start) & (shs_open < stop)][0]
        keep = (time >= start) & (time <= stop)
        charge = measure.pulse_charge_e(time[keep], AMPS_PER_VOLT * phot[keep], last_reset, first_signal)
        charges.append(charge if lit else 0.0)
        reads = " ".join(f"{1e3 * value:.4f}" for value in values)
        print(f"row N={count} {'charge' if lit else 'dark'}: cds_mv {reads}  charge {charge:.0f} e-")

    # gains
    plain = measure.conversion_gain(charges[1], cds[0][0], cds[1][0])
    fowler = measure.conversion_gain(charges[3], np.mean(cds[2]), np.mean(cds[3]))
    per_read = [measure.conversion_gain(charges[3], dark, lit) for dark, lit in zip(cds[2], cds[3])]
    mean_error = 100 * abs(fowler / plain - 1)
    read_error = max(100 * abs(gain / plain - 1) for gain in per_read)
    report.figure("cg_plain_uv_e", 1e6 * plain)
    report.figure("cg_fowler4_uv_e", 1e6 * fowler)
    report.figure("mean_gain_error_pct", mean_error)
    report.figure("read_gain_error_pct", read_error)
    report.figure("gain_error_pct", max(mean_error, read_error))
    report.figure("offset_plain_uv", 1e6 * cds[0][0])
    report.figure("offset_fowler4_uv", 1e6 * np.mean(cds[2]))


if __name__ == "__main__":
    report.run(main)
