"""Plot of the column bench's output over its six frames."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from readout import waveform  # noqa: E402


def main(source, target):
    waves = waveform.load(source)
    time, out, colr, cols, lg = waveform.require(
        waves, "time", "v(out)", "v(xcolumn.colr)", "v(xcolumn.cols)", "v(xcolumn.lg)")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(1e6 * time, out, lw=0.8, color="black")
    top.set_ylabel("output (V)")
    top.set_title("Column output, six frames: high gain 0, 6, 2 ke-, low gain 0, 200, 60 ke-")
    top.grid(alpha=0.3)
    bottom.plot(1e6 * time, colr, lw=0.7, label="colr")
    bottom.plot(1e6 * time, cols, lw=0.7, label="cols")
    bottom.plot(1e6 * time, lg, lw=0.7, label="lg")
    bottom.set_ylabel("control (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", ncol=3, fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
