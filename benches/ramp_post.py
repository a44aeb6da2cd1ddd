"""Low-gain full well and nonlinearity from the ramp bench's wrdata file."""

import os
from pathlib import Path

import numpy as np

from readout import measure, report, waveform

RAMP_CHARGE_E = 600e3


def ramp_segment(charge, out):
    """The ramp from its first electron to its last, with the signal taken as
    the drop of the output from its level at the start of the ramp."""
    lit = np.nonzero(charge > 0)[0]
    if len(lit) == 0:
        raise measure.MeasurementError("no photocurrent in the record")
    start = lit[0] - 1
    if start < 0:
        raise measure.MeasurementError("the record starts with charge already on the node")
    stop = np.nonzero(charge >= charge[-1] * (1 - 1e-9))[0][0]
    charge = charge[start:stop + 1]
    out = out[start:stop + 1]

    # ngspice can place two points closer than the integral resolves
    keep = np.concatenate(([True], np.diff(charge) > 0))
    return charge[keep], out[0] - out[keep]


def main():
    waves = waveform.load(Path(os.environ["SIGNOFF_DIR"]) / "ramp.txt")
    charge, out = waveform.require(waves, "charge", "v(out)")
    if abs(charge[-1] - RAMP_CHARGE_E) > 0.01 * RAMP_CHARGE_E:
        raise measure.MeasurementError(f"the ramp carried {charge[-1]:.0f} e-, not {RAMP_CHARGE_E:.0f}")

    charge, signal = ramp_segment(charge, out)
    full_well_e = measure.full_well(charge, signal)
    report.figure("full_well_ke", full_well_e / 1e3)
    report.figure("nonlinearity_pct", measure.nonlinearity_pct(charge, signal, full_well_e))

    lower = (charge > 0.06 * full_well_e) & (charge < 0.5 * full_well_e)
    report.figure("cg_lg_uv_e", 1e6 * np.polyfit(charge[lower], signal[lower], 1)[0])


if __name__ == "__main__":
    report.run(main)
