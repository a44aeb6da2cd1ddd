"""High-gain CDS read noise estimate from the noise bench's spectra."""

import os
from pathlib import Path

import numpy as np

from benches.sequence import row_timing
from readout import measure, report

SAMPLE_TILE = "xsample_tile"
BUFFER = ".xread_buffer."
FIGURES = ("c0_ff", "sample_gain", "read_cap_pf", "bus_cap_pf", "buffer_gain", "rppd_ohm", "rppd_psd")


class NoiseError(ValueError):
    pass


def load_raw(path):
    """Frequency and the list of (name, density in V/sqrt(Hz)) of an ASCII
    rawfile. Names repeat in ngspice's noise plots, so they stay a list."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such rawfile")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NoiseError(f"{path}: not an ASCII rawfile") from None
    names = [line.split("\t")[2] for line in lines[start:start + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise NoiseError(f"{path}: {len(fields)} values for {points} points of {count} vectors")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)) or names[0] != "frequency":
        raise NoiseError(f"{path}: garbled values")
    return table[:, 0], list(zip(names[1:], table[:, 1:].T))


def total_psd(vectors):
    return next(values for name, values in vectors if name == "onoise_spectrum") ** 2


def group_psd(vectors, key):
    """Sum of the device totals whose instance path contains `key`. A device
    total is a vector that no other vector of the group extends by '_'."""
    group = [(name, values) for name, values in vectors
             if name.startswith("onoise_") and name != "onoise_spectrum" and key in name]
    names = [name for name, _ in group]
    totals = [values for name, values in group
              if not any(other != name and name.startswith(other + "_") for other in names)]
    if not totals:
        raise NoiseError(f"no noise generators under {key}")
    return np.sum(np.square(totals), axis=0)


def flicker_psd(vectors, key):
    flicker = [values for name, values in vectors if key in name and name.endswith("_flicker")]
    if not flicker:
        raise NoiseError(f"no flicker generators under {key}")
    return np.sum(np.square(flicker), axis=0)


def check_sum(freq, vectors):
    """Device totals must add up to the output spectrum, or the grouping is wrong."""
    everything = np.trapezoid(group_psd(vectors, ""), freq)
    total = np.trapezoid(total_psd(vectors), freq)
    if abs(everything - total) > 0.01 * total:
        raise NoiseError(f"device noise adds up to {everything / total:.3f} of the output spectrum")


def resample(freq, psd, step):
    """The spectrum on a uniform grid fine enough for the CDS weight, by
    log-log interpolation."""
    grid = np.arange(freq[0], freq[-1], step)
    floor = 1e-60
    return grid, np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, floor))))


def cds_rms(freq, psd, interval):
    grid, values = resample(freq, psd, 1 / (40 * interval))
    return measure.cds_noise_rms(grid, values, interval)


def sampled_rms(freq, psd):
    """RMS of a spectrum frozen on a capacitor when its switch opens."""
    grid = np.geomspace(freq[0], freq[-1], 4000)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, 1e-60))))
    return float(np.sqrt(np.trapezoid(values, grid)))


def deck_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise NoiseError(f"the deck printed no {missing}")
    return figures


def follower_key(netlist):
    """Instance path of pixel (1,1)'s follower in the sampling tile. The extracted
    tile renumbers its devices, so the follower is found as the NMOS whose gate is
    the pixel's integration node."""
    lines = Path(netlist).read_text().lower().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "pixel_tile"])
    except StopIteration:
        raise NoiseError(f"{netlist}: no pixel_tile subcircuit") from None
    found = []
    for line in lines[start + 1:]:
        fields = line.split()
        if fields[:1] == [".ends"]:
            break
        if len(fields) > 5 and fields[0].startswith("x") and fields[5] == "sg13_hv_nmos" and fields[2] == "int11":
            found.append(f".{SAMPLE_TILE}.{fields[0]}.")
        if fields[:1] == ["xp11"] and fields[-1] == "tile_pixel":
            found.append(f".{SAMPLE_TILE}.xp11.xfollow.")
    if len(found) != 1:
        raise NoiseError(f"{netlist}: {len(found)} followers on int11 of pixel_tile")
    return found[0]


def shares(run, start, figures, follower_at, timing):
    freq, sample = load_raw(run / f"noise_sample_{start}.raw")
    read_freq, read = load_raw(run / f"noise_read_{start}.raw")
    precharge_freq, precharge = load_raw(run / "noise_precharge.raw")
    for spectrum_freq, vectors in ((freq, sample), (read_freq, read), (precharge_freq, precharge)):
        check_sum(spectrum_freq, vectors)

    # gains from node charge to the hold and to the output
    hold_v_per_e = measure.ELECTRON * figures["sample_gain"] / (figures["c0_ff"] * 1e-15)
    share = (figures["read_cap_pf"] - figures["bus_cap_pf"]) / figures["read_cap_pf"]
    out_v_per_e = hold_v_per_e * share * figures["buffer_gain"]

    # sampling configuration at the reset hold
    # The holds share is everything else sampled there: column load, bias, row
    # select, the shr switch and the detector's dark current.
    follower = group_psd(sample, follower_at)
    flicker = flicker_psd(sample, follower_at)
    result = {
        "noise_follower_thermal_e": cds_rms(freq, follower - flicker, timing.cds_interval_s) / hold_v_per_e,
        "noise_follower_flicker_e": cds_rms(freq, flicker, timing.cds_interval_s) / hold_v_per_e,
        "noise_holds_e": cds_rms(freq, total_psd(sample) - follower, timing.cds_interval_s) / hold_v_per_e,
    }

    # read configuration at the pad, and the bus precharge frozen before each read
    buffer = group_psd(read, BUFFER)
    switch_v = cds_rms(read_freq, total_psd(read) - buffer, timing.read_interval_s)
    precharge_v = sampled_rms(precharge_freq, total_psd(precharge)) * (1 - share) * figures["buffer_gain"]
    result["noise_select_e"] = np.sqrt(switch_v**2 + 2 * precharge_v**2) / out_v_per_e
    result["noise_buffer_e"] = cds_rms(read_freq, buffer, timing.read_interval_s) / out_v_per_e
    total = float(np.sqrt(sum(value**2 for value in result.values())))
    return total, result, out_v_per_e


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    figures = deck_figures(run / "run.log")

    # rppd must make its thermal noise, or the buffer share reads low
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    rppd_ratio = figures["rppd_psd"] / (4 * measure.BOLTZMANN * temp_k * figures["rppd_ohm"])
    if not 0.95 < rppd_ratio < 1.05:
        raise NoiseError(f"rppd noise is {rppd_ratio:.3f} of 4kTR")

    follower_at = follower_key(run / "cells.spice")
    timing = row_timing()
    total, result, out_v_per_e = shares(run, "10hz", figures, follower_at, timing)
    high_start_total, _, _ = shares(run, "100hz", figures, follower_at, timing)

    # An estimate: ngspice has no periodic noise analysis, so the sampled circuit is
    # solved as its sampling and read configurations, each weighted by the CDS transfer.
    print("# read_noise_e is an estimate from .noise plus sampled kT/C")
    report.figure("read_noise_e", total)
    for name, value in result.items():
        report.figure(name, value)
    report.figure("noise_low_start_check_pct", 100 * abs(high_start_total - total) / total)
    report.figure("chain_gain_uv_e", out_v_per_e * 1e6)
    report.figure("rppd_noise_ratio", rppd_ratio)
    report.figure("cds_interval_us", 1e6 * timing.cds_interval_s)
    report.figure("read_interval_us", 1e6 * timing.read_interval_s)


if __name__ == "__main__":
    report.run(main)
