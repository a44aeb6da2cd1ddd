"""Plot of the column bench's output over its six frames."""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.column_post import FRAMES, SAMPLE_BEFORE  # noqa: E402
from readout import measure, waveform  # noqa: E402


def read_instants(time, colr, cols, level):
    """Where the output is read: SAMPLE_BEFORE ahead of the end of each select pulse."""
    resets = measure.pulse_ends(time, colr, level, 2e-6) - SAMPLE_BEFORE
    signals = measure.pulse_ends(time, cols, level, 2e-6) - SAMPLE_BEFORE
    return resets, signals


def frame_label(range_, charge):
    return f"{'HG' if range_ == 'high' else 'LG'} {charge // 1000} ke-"


def main(source, target):
    waves = waveform.load(source)
    time, out, colr, cols, lg, rs = waveform.require(
        waves, "time", "v(out)", "v(xcolumn.colr)", "v(xcolumn.cols)", "v(xcolumn.lg)", "v(xcolumn.rs)")
    level = 0.5 * float(np.max(rs))
    starts = measure.crossings(time, rs, level, falling=False)
    resets, signals = read_instants(time, colr, cols, level)
    if not len(starts) == len(resets) == len(signals) == len(FRAMES):
        raise measure.MeasurementError(f"{len(starts)} rows and {len(resets)} reads for {len(FRAMES)} frames")
    ends = np.append(starts[1:], time[-1])
    us = 1e6 * time

    figure, (whole, high, controls) = plt.subplots(3, 1, figsize=(8, 6.5),
                                                   gridspec_kw={"height_ratios": [3, 2, 1]})

    # whole run, frames marked
    whole.plot(us, out, lw=0.8, color="black")
    whole.plot(1e6 * resets, [measure.sample(time, out, at) for at in resets], "o", ms=4, color="tab:blue",
               label="reset read")
    whole.plot(1e6 * signals, [measure.sample(time, out, at) for at in signals], "s", ms=4, color="tab:red",
               label="signal read")
    for start, end, (range_, charge) in zip(starts, ends, FRAMES):
        whole.axvline(1e6 * start, color="grey", lw=0.5, ls=":")
        whole.text(1e6 * (start + end) / 2, 1.02, frame_label(range_, charge), transform=whole.get_xaxis_transform(),
                   ha="center", va="bottom", fontsize=7)
    whole.set_ylabel("output (V)")
    whole.legend(loc="lower left", fontsize=7)
    whole.grid(alpha=0.3)

    # high-gain frames on a scale of their own
    keep = (time >= starts[0]) & (time <= ends[2])
    levels = [measure.sample(time, out, at) for at in np.concatenate([resets[:3], signals[:3]])]
    reference = levels[0]
    high.plot(us[keep], 1e3 * (out[keep] - reference), lw=0.8, color="black")
    for index in range(3):
        high.plot(1e6 * resets[index], 1e3 * (levels[index] - reference), "o", ms=4, color="tab:blue")
        high.plot(1e6 * signals[index], 1e3 * (levels[3 + index] - reference), "s", ms=4, color="tab:red")
        high.annotate(frame_label(*FRAMES[index]), (1e6 * signals[index], 1e3 * (levels[3 + index] - reference)),
                      xytext=(4, -10), textcoords="offset points", fontsize=7)
    spread = 1e3 * (max(levels) - min(levels))
    high.set_ylim(1e3 * (min(levels) - reference) - 0.4 * spread, 1e3 * (max(levels) - reference) + 0.4 * spread)
    high.set_ylabel("output less first\nreset read (mV)")
    high.set_title("High-gain frames, CDS = reset read - signal read", fontsize=8)
    high.grid(alpha=0.3)

    controls.plot(us, colr, lw=0.7, label="colr")
    controls.plot(us, cols, lw=0.7, label="cols")
    controls.plot(us, lg, lw=0.7, label="lg")
    controls.set_ylabel("control (V)")
    controls.set_xlabel("time (us)")
    controls.legend(loc="upper left", ncol=3, fontsize=7)
    for axis in (whole, controls):
        axis.set_xlim(us[0], us[-1])

    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
