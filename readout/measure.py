"""Figures of the readout column from simulated waveforms."""

import numpy as np

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# Range ratio window of the pattern check: high-gain over low-gain gain
RANGE_RATIO_MIN = 3.0
RANGE_RATIO_MAX = 5.0


class MeasurementError(ValueError):
    pass


def _increasing(time, name="time"):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError(f"{name} needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return time


# Sampling

def sample(time, values, at):
    """Linear interpolation at time `at`, which must lie inside the record."""
    time = _increasing(time)
    values = np.asarray(values, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"sample at {at:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, values))


def crossings(time, values, level, falling):
    """Times at which `values` crosses `level`, falling or rising."""
    time = _increasing(time)
    values = np.asarray(values, dtype=float) - level
    if falling:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    else:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, values, level, min_width):
    """Start and end times of the high pulses of a control line that last at
    least `min_width` seconds; shorter ones are passed over."""
    rises = crossings(time, values, level, falling=False)
    falls = crossings(time, values, level, falling=True)
    found = []
    for fall in falls:
        before = rises[rises < fall]
        if len(before) and fall - before[-1] >= min_width:
            found.append((before[-1], fall))
    return np.array(found).reshape(-1, 2)


def pulse_ends(time, values, level, min_width):
    """End times of the high pulses of a control line that last at least
    `min_width` seconds; shorter ones are passed over."""
    return pulses(time, values, level, min_width)[:, 1]


def read_levels(time, out, colr, cols, level, before, min_width=2e-6):
    """Reset and signal levels of each read, taken `before` seconds ahead of
    the end of its column-select pulse.

    Select pulses shorter than `min_width` (the hold clear at the start of
    a row) are not reads. Each colr read must be followed by exactly one
    cols read before the next colr read, so a missing or reordered read is
    an error.
    """
    reset_ends = pulse_ends(time, colr, level, min_width)
    signal_ends = pulse_ends(time, cols, level, min_width)
    if len(reset_ends) == 0 or len(reset_ends) != len(signal_ends):
        raise MeasurementError(f"{len(reset_ends)} reset reads against {len(signal_ends)} signal reads")
    bounds = np.append(reset_ends[1:], np.inf)
    if np.any(signal_ends <= reset_ends) or np.any(signal_ends >= bounds):
        raise MeasurementError("each signal read must follow its own reset read")
    resets = np.array([sample(time, out, end - before) for end in reset_ends])
    signals = np.array([sample(time, out, end - before) for end in signal_ends])
    return resets, signals


def select_levels(time, out, select, level, before, start, stop, min_width=2e-6):
    """Output levels of the reads of one hold between `start` and `stop`,
    taken `before` seconds ahead of the end of each column-select pulse that
    begins in that span, for a row whose hold is read several times (Fowler-N)."""
    bounds = pulses(time, select, level, min_width)
    ends = bounds[(bounds[:, 0] >= start) & (bounds[:, 0] < stop), 1]
    if len(ends) == 0:
        raise MeasurementError(f"no read between {start:.4g} s and {stop:.4g} s")
    return np.array([sample(time, out, end - before) for end in ends])


def cds(reset_v, signal_v):
    """Correlated double sample: reset level minus signal level, so more
    light gives a larger positive value."""
    return np.asarray(reset_v, dtype=float) - np.asarray(signal_v, dtype=float)


def pulse_charge_e(time, current, start, stop):
    """Electrons of a photocurrent pulse, which must lie wholly inside the
    window from `start` to `stop` (the CDS interval)."""
    time = _increasing(time)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the window lies outside the record")
    total = np.trapezoid(current, time)
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    within = np.trapezoid(np.interp(grid, time, current), grid)
    if abs(total - within) > 1e-3 * abs(total) + 1e-21:
        raise MeasurementError(f"{abs(total - within) / ELECTRON:.0f} e- of the pulse falls outside the window")
    return within / ELECTRON


# Conversion gain and pattern

def conversion_gain(charge_e, dark_cds_v, cds_v):
    """Gain in V/e- from a dark frame and a frame of known charge."""
    if charge_e <= 0:
        raise MeasurementError("the charge step must be positive")
    return (cds_v - dark_cds_v) / charge_e


def range_fit(charges_e, cds_v):
    """Least-squares gain of a range through its dark frame, and the worst
    deviation of any frame from that line.

    The first frame must be the dark one (zero charge).
    """
    charges = np.asarray(charges_e, dtype=float)
    values = np.asarray(cds_v, dtype=float)
    if len(charges) < 2 or len(charges) != len(values):
        raise MeasurementError("a range needs a dark frame and at least one lit frame")
    if charges[0] != 0 or np.any(charges[1:] <= 0):
        raise MeasurementError("the first frame of a range must be dark and the others lit")
    lifted = values - values[0]
    gain = float(np.sum(charges * lifted) / np.sum(charges * charges))
    deviation = float(np.max(np.abs(lifted - gain * charges)))
    return gain, deviation


def pattern_error_pct(high, low):
    """Worst deviation of a frame from its range's line through the dark
    frame, as a percentage of that range's largest reading.

    `high` and `low` are (charges_e, cds_v) with the dark frame first. The
    result is 100 where a gain is not positive or the high-gain to low-gain
    ratio lies outside RANGE_RATIO_MIN to RANGE_RATIO_MAX, so a range switch
    that never closes cannot pass.
    """
    errors = []
    gains = []
    for charges, values in (high, low):
        gain, deviation = range_fit(charges, values)
        largest = float(np.max(np.abs(values)))
        if gain <= 0 or largest == 0:
            return 100.0
        gains.append(gain)
        errors.append(100.0 * deviation / largest)
    ratio = gains[0] / gains[1]
    if not RANGE_RATIO_MIN <= ratio <= RANGE_RATIO_MAX:
        return 100.0
    return min(100.0, max(errors))


# Ramp

def _uniform(charge_e, signal_v, points):
    charge = _increasing(charge_e, "charge")
    signal = np.asarray(signal_v, dtype=float)
    if len(signal) != len(charge):
        raise MeasurementError("charge and signal differ in length")
    grid = np.linspace(charge[0], charge[-1], points)
    return grid, np.interp(grid, charge, signal)


def incremental_gain(charge_e, signal_v, points=4001, window=21):
    """Slope of the signal against charge on a uniform grid, smoothed by a
    moving average of `window` points."""
    grid, signal = _uniform(charge_e, signal_v, points)
    slope = np.gradient(signal, grid)
    kernel = np.ones(window) / window
    padded = np.pad(slope, window // 2, mode="edge")
    return grid, np.convolve(padded, kernel, mode="valid")


def full_well(charge_e, signal_v):
    """Charge at which the incremental gain falls 10% below its value at 6%
    of that charge. The signal must rise with charge."""
    grid, slope = incremental_gain(charge_e, signal_v)
    if grid[0] > 0 or slope[1] <= 0:
        raise MeasurementError("the ramp must start at zero charge with a rising signal")
    shortfall = slope - 0.9 * np.interp(0.06 * grid, grid, slope)
    start = np.searchsorted(grid, grid[1] / 0.06)
    below = np.nonzero(shortfall[start:] < 0)[0]
    if len(below) == 0:
        raise MeasurementError("the gain never falls 10% within the ramp")
    index = start + below[0]
    if index == start:
        raise MeasurementError("the gain has already fallen at the start of the ramp")
    before, after = shortfall[index - 1], shortfall[index]
    return float(grid[index - 1] + before / (before - after) * (grid[index] - grid[index - 1]))


def nonlinearity_pct(charge_e, signal_v, full_well_e):
    """Largest deviation from the least-squares line between 6% and 82% of
    full well, as a percentage of the line's span over that interval."""
    charge = _increasing(charge_e, "charge")
    signal = np.asarray(signal_v, dtype=float)
    low, high = 0.06 * full_well_e, 0.82 * full_well_e
    if full_well_e <= 0 or charge[0] > low or charge[-1] < high:
        raise MeasurementError("the ramp does not cover 6% to 82% of full well")
    grid = np.linspace(low, high, 2001)
    values = np.interp(grid, charge, signal)
    slope, offset = np.polyfit(grid, values, 1)
    span = abs(slope) * (high - low)
    if span == 0:
        raise MeasurementError("the ramp is flat")
    return float(100.0 * np.max(np.abs(values - (slope * grid + offset))) / span)


# Noise

def cds_weight(freq_hz, interval_s):
    """Power transfer of a correlated double sample taken `interval_s` apart."""
    return 4.0 * np.sin(np.pi * np.asarray(freq_hz, dtype=float) * interval_s) ** 2


def cds_noise_rms(freq_hz, psd_v2_per_hz, interval_s):
    """RMS of a noise spectrum after CDS weighting, integrated over the
    frequencies given."""
    freq = _increasing(freq_hz, "frequency")
    psd = np.asarray(psd_v2_per_hz, dtype=float)
    if len(psd) != len(freq) or np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise MeasurementError("the spectrum must be finite, not negative, and match its frequencies")
    if interval_s <= 0 or freq[0] <= 0:
        raise MeasurementError("interval and frequencies must be positive")
    return float(np.sqrt(np.trapezoid(psd * cds_weight(freq, interval_s), freq)))


def fowler_weights(reset_s, signal_s):
    """Instants and weights of a Fowler CDS: the mean of the signal samples less
    the mean of the reset samples, N of each."""
    groups = []
    for name, values in (("reset", reset_s), ("signal", signal_s)):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if values.ndim != 1 or len(values) == 0 or np.any(~np.isfinite(values)):
            raise MeasurementError(f"the {name} instants must be a list of finite times")
        if np.any(np.diff(values) <= 0):
            raise MeasurementError(f"the {name} instants are not strictly increasing")
        groups.append(values)
    reset, signal = groups
    if len(reset) != len(signal):
        raise MeasurementError(f"{len(reset)} reset and {len(signal)} signal instants")
    if np.intersect1d(reset, signal).size:
        raise MeasurementError("an instant is in both groups")
    count = len(reset)
    return np.concatenate([reset, signal]), np.concatenate([np.full(count, -1.0 / count), np.full(count, 1.0 / count)])


def sampling_sum(freq_hz, instants_s, weights):
    """Sum over the samples of weight times exp(j 2 pi f t): the complex transfer
    of a stationary input to the weighted sum of its samples."""
    freq = np.asarray(freq_hz, dtype=float)
    instants = np.asarray(instants_s, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if instants.ndim != 1 or instants.shape != weights.shape or len(instants) == 0:
        raise MeasurementError("instants and weights must be lists of one length")
    if np.any(~np.isfinite(instants)) or np.any(~np.isfinite(weights)) or np.any(~np.isfinite(freq)):
        raise MeasurementError("instants, weights and frequencies must be finite")
    total = np.zeros(freq.shape, dtype=complex)
    for instant, weight in zip(instants, weights):
        total += weight * np.exp(2j * np.pi * freq * instant)
    return total


def sampled_weight(freq_hz, instants_s, weights):
    """Power transfer of a stationary noise sampled at the instants and summed
    with the weights."""
    return np.abs(sampling_sum(freq_hz, instants_s, weights)) ** 2


def fowler_weight(freq_hz, reset_s, signal_s):
    """Power transfer of a Fowler CDS. With one sample in each group it is the
    CDS weight of their interval."""
    return sampled_weight(freq_hz, *fowler_weights(reset_s, signal_s))


def fowler_noise_rms(freq_hz, psd_v2_per_hz, reset_s, signal_s):
    """RMS of a noise spectrum after Fowler weighting, integrated over the
    frequencies given."""
    freq = _increasing(freq_hz, "frequency")
    psd = np.asarray(psd_v2_per_hz, dtype=float)
    if len(psd) != len(freq) or np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise MeasurementError("the spectrum must be finite, not negative, and match its frequencies")
    if freq[0] <= 0:
        raise MeasurementError("frequencies must be positive")
    return float(np.sqrt(np.trapezoid(psd * fowler_weight(freq, reset_s, signal_s), freq)))


def ktc_rms_v(cap_f, temp_c):
    """RMS of the thermal noise sampled on a capacitor."""
    if cap_f <= 0:
        raise MeasurementError("capacitance must be positive")
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) / cap_f))


# Power

def average_power(time, supplies):
    """Average power delivered by the supplies over the record.

    `supplies` is a list of (volts, current_into_circuit) pairs, each a value
    or an array over `time`.
    """
    time = _increasing(time)
    if not supplies:
        raise MeasurementError("no supply given")
    power = np.zeros_like(time)
    for volts, current in supplies:
        power = power + np.broadcast_to(volts, time.shape) * np.broadcast_to(current, time.shape)
    return float(np.trapezoid(power, time) / (time[-1] - time[0]))


def mean_over(time, values):
    """Time average of a waveform over its record."""
    time = _increasing(time)
    values = np.broadcast_to(values, time.shape)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))
