import numpy as np
import pytest

from readout import measure
from readout.measure import MeasurementError

TICK = 0.5e-6


def two_reads(reset_v, signal_v, swap=False):
    """Buffer output and select lines of one pixel read: a one-tick hold
    clear on both lines, then colr and cols for 8 ticks each, with the
    output settled on the held level."""
    time = np.linspace(0, 21 * TICK, 2101)
    clear = (time >= TICK / 10) & (time < TICK)
    colr = np.where(clear | ((time >= 2 * TICK) & (time < 10 * TICK)), 3.3, 0.0)
    cols = np.where(clear | ((time >= 12 * TICK) & (time < 20 * TICK)), 3.3, 0.0)
    out = np.full_like(time, 1.0)
    out[(time >= 2 * TICK) & (time < 10 * TICK)] = reset_v
    out[(time >= 12 * TICK) & (time < 20 * TICK)] = signal_v
    if swap:
        colr, cols = cols, colr
    return time, out, colr, cols


# Reading the two levels

def test_cds_of_a_known_read():
    time, out, colr, cols = two_reads(1.30, 1.25)
    resets, signals = measure.read_levels(time, out, colr, cols, 1.65, 50e-9)
    assert resets == pytest.approx([1.30])
    assert signals == pytest.approx([1.25])
    assert measure.cds(resets, signals) == pytest.approx([0.05])


def test_swapped_reset_and_signal_flip_the_sign():
    straight = measure.cds(*measure.read_levels(*two_reads(1.30, 1.25), 1.65, 50e-9))
    swapped = measure.cds(*measure.read_levels(*two_reads(1.25, 1.30), 1.65, 50e-9))
    assert straight == pytest.approx([0.05])
    assert swapped == pytest.approx([-0.05])


def test_signal_read_ahead_of_reset_read_fails():
    with pytest.raises(MeasurementError):
        measure.read_levels(*two_reads(1.30, 1.25, swap=True), 1.65, 50e-9)


def test_short_clear_pulses_are_not_reads():
    time, out, colr, cols = two_reads(1.30, 1.25)
    assert len(measure.pulse_ends(time, colr, 1.65, 2e-6)) == 1
    assert len(measure.pulse_ends(time, colr, 1.65, 0.1e-6)) == 2
    with pytest.raises(MeasurementError):
        measure.read_levels(time, out, colr, cols, 1.65, 50e-9, min_width=0.1e-6)


def fowler_select(levels, width=4e-6, spacing=9e-6, first=10e-6):
    """Select pulses of one hold read several times, a short clear pulse at
    1 us, and an output that steps to each read's level as its pulse begins."""
    time = np.linspace(0, first + spacing * len(levels) + 5e-6, 20001)
    select = np.where((time > 1e-6) & (time < 1.3e-6), 3.3, 0.0)
    out = np.full_like(time, 0.5)
    for number, level in enumerate(levels):
        start = first + number * spacing
        inside = (time > start) & (time < start + width)
        select[inside] = 3.3
        out[time > start] = level
    return time, out, select


def test_every_read_of_a_fowler_row():
    time, out, select = fowler_select([1.31, 1.29, 1.27, 1.25])
    levels = measure.select_levels(time, out, select, 1.65, 50e-9, 0.0, time[-1])
    assert levels == pytest.approx([1.31, 1.29, 1.27, 1.25])


def test_reads_are_kept_by_where_they_begin():
    time, out, select = fowler_select([1.31, 1.29, 1.27, 1.25])
    # the second pulse begins at 19 us and ends at 23 us
    assert measure.select_levels(time, out, select, 1.65, 50e-9, 0.0, 20e-6) == pytest.approx([1.31, 1.29])
    assert measure.select_levels(time, out, select, 1.65, 50e-9, 20e-6, time[-1]) == pytest.approx([1.27, 1.25])


def test_a_span_without_a_read_fails():
    time, out, select = fowler_select([1.31])
    with pytest.raises(MeasurementError):
        measure.select_levels(time, out, select, 1.65, 50e-9, 0.0, 5e-6)


def test_truncated_waveform_fails():
    time, out, colr, cols = two_reads(1.30, 1.25)
    keep = time < 15 * TICK
    with pytest.raises(MeasurementError):
        measure.read_levels(time[keep], out[keep], colr[keep], cols[keep], 1.65, 50e-9)


def test_sample_outside_the_record_fails():
    with pytest.raises(MeasurementError):
        measure.sample([0.0, 1.0], [0.0, 1.0], 1.5)


def test_unordered_time_fails():
    with pytest.raises(MeasurementError):
        measure.sample([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)


# Charge of a pulse

def pulse(start, stop, amps):
    time = np.linspace(0, 40e-6, 40001)
    current = np.where((time >= start) & (time <= stop), amps, 0.0)
    return time, current


def test_known_pulse_inside_known_window():
    time, current = pulse(10e-6, 20e-6, 96.1e-12)
    charge = measure.pulse_charge_e(time, current, 5e-6, 29e-6)
    assert charge == pytest.approx(96.1e-12 * 10e-6 / measure.ELECTRON, rel=2e-3)


def test_pulse_outside_window_fails():
    time, current = pulse(3e-6, 20e-6, 96.1e-12)
    with pytest.raises(MeasurementError):
        measure.pulse_charge_e(time, current, 5e-6, 29e-6)


# Conversion gain and pattern

def test_conversion_gain_of_a_step():
    assert measure.conversion_gain(6000, 0.001, 0.001 + 6000 * 7.5e-6) == pytest.approx(7.5e-6)
    assert measure.conversion_gain(6000, 0.001 + 6000 * 7.5e-6, 0.001) == pytest.approx(-7.5e-6)
    with pytest.raises(MeasurementError):
        measure.conversion_gain(0, 0.0, 0.01)


HIGH_GAIN = 7.5e-6
LOW_GAIN = 2.0e-6


def frames(gain, charges, errors=(0, 0, 0), dark=0.0005):
    values = [dark + gain * charge + error for charge, error in zip(charges, errors)]
    return list(charges), values


def test_straight_ranges_give_no_pattern_error():
    high = frames(HIGH_GAIN, (0, 6000, 2000))
    low = frames(LOW_GAIN, (0, 200000, 60000))
    assert measure.pattern_error_pct(high, low) == pytest.approx(0, abs=1e-9)


def test_pattern_error_is_the_worst_of_both_ranges_in_either_order():
    bent_high = frames(HIGH_GAIN, (0, 6000, 2000), errors=(0, 0, 0.002))
    bent_low = frames(LOW_GAIN, (0, 200000, 60000), errors=(0, 0, 0.010))
    first = measure.pattern_error_pct(bent_high, frames(LOW_GAIN, (0, 200000, 60000)))
    second = measure.pattern_error_pct(frames(HIGH_GAIN, (0, 6000, 2000)), bent_low)
    both = measure.pattern_error_pct(bent_high, bent_low)
    assert first > 1 and second > 1 and first != pytest.approx(second)
    assert both == pytest.approx(max(first, second))
    reordered = measure.pattern_error_pct(
        ([0, 2000, 6000], [bent_high[1][0], bent_high[1][2], bent_high[1][1]]), bent_low)
    assert reordered == pytest.approx(both)


def test_equal_range_gains_give_100():
    high = frames(HIGH_GAIN, (0, 6000, 2000))
    low = frames(HIGH_GAIN, (0, 200000, 60000))
    assert measure.pattern_error_pct(high, low) == 100


def test_range_ratio_window_edges():
    high = frames(HIGH_GAIN, (0, 6000, 2000))
    assert measure.pattern_error_pct(high, frames(HIGH_GAIN / 2.9, (0, 200000, 60000))) == 100
    assert measure.pattern_error_pct(high, frames(HIGH_GAIN / 5.1, (0, 200000, 60000))) == 100
    assert measure.pattern_error_pct(high, frames(HIGH_GAIN / 3.7, (0, 200000, 60000))) < 1e-6


def test_negative_gain_gives_100():
    high = frames(-HIGH_GAIN, (0, 6000, 2000))
    low = frames(LOW_GAIN, (0, 200000, 60000))
    assert measure.pattern_error_pct(high, low) == 100


def test_range_without_dark_frame_fails():
    with pytest.raises(MeasurementError):
        measure.pattern_error_pct(frames(HIGH_GAIN, (6000, 0, 2000)), frames(LOW_GAIN, (0, 200000, 60000)))


# Ramp

def cubic_ramp(slope=2.0e-6, bend=1.0e-17, top=600e3):
    charge = np.linspace(0, top, 6001)
    return charge, slope * charge - bend * charge ** 3


def test_full_well_of_a_known_cubic():
    slope, bend = 2.0e-6, 1.0e-17
    charge, signal = cubic_ramp(slope, bend)
    expected = np.sqrt(0.1 * slope / (3 * bend * (1 - 0.9 * 0.06 ** 2)))
    assert measure.full_well(charge, signal) == pytest.approx(expected, rel=5e-3)


def test_full_well_of_a_falling_ramp_fails():
    charge, signal = cubic_ramp()
    with pytest.raises(MeasurementError):
        measure.full_well(charge, -signal)


def test_full_well_not_reached_fails():
    charge = np.linspace(0, 600e3, 6001)
    with pytest.raises(MeasurementError):
        measure.full_well(charge, 2e-6 * charge)


def test_nonlinearity_of_a_known_parabola():
    curvature = 2e-7
    well = 300e3
    charge = np.linspace(0, 400e3, 40001)
    signal = charge + curvature * charge ** 2
    low, high = 0.06 * well, 0.82 * well
    middle, half = (low + high) / 2, (high - low) / 2
    expected = 100 * curvature * half / (3 * (1 + 2 * curvature * middle))
    assert measure.nonlinearity_pct(charge, signal, well) == pytest.approx(expected, rel=1e-2)
    assert measure.nonlinearity_pct(charge, 3 * charge, well) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_needs_the_whole_interval():
    charge = np.linspace(0, 200e3, 2001)
    with pytest.raises(MeasurementError):
        measure.nonlinearity_pct(charge, charge, 300e3)


# Noise

def test_cds_noise_of_white_noise():
    freq = np.linspace(1.0, 100e6, 2_000_001)
    density = 1e-14
    interval = 24e-6
    # White noise sampled twice: twice its power over the band, as the
    # weight averages to 2.
    assert measure.cds_noise_rms(freq, np.full_like(freq, density), interval) == pytest.approx(
        np.sqrt(2 * density * (freq[-1] - freq[0])), rel=1e-3)


def test_cds_weight_nulls_at_the_interval_frequency():
    assert measure.cds_weight(1 / 24e-6, 24e-6) == pytest.approx(0, abs=1e-20)
    assert measure.cds_weight(0.5 / 24e-6, 24e-6) == pytest.approx(4)


def test_bad_spectrum_fails():
    freq = np.logspace(0, 8, 100)
    psd = np.full_like(freq, 1e-14)
    psd[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.cds_noise_rms(freq, psd, 24e-6)
    with pytest.raises(MeasurementError):
        measure.cds_noise_rms(freq[::-1], np.full_like(freq, 1e-14), 24e-6)


def test_fowler_weight_of_one_pair_is_the_cds_weight():
    freq = np.geomspace(10, 1e8, 5001)
    for interval in (24e-6, 5e-6):
        weight = measure.fowler_weight(freq, [3e-6], [3e-6 + interval])
        assert weight == pytest.approx(measure.cds_weight(freq, interval), abs=1e-9)


def test_fowler_weight_of_four_samples_at_a_quarter_turn():
    # Phases 1, j, -1 and -j sum to -(1 + j)/2 + (-1 - j)/2 = -(1 + j), of power 2.
    step = 9e-6
    freq = 1 / (4 * step)
    assert measure.fowler_weight(freq, [0, step], [2 * step, 3 * step]) == pytest.approx(2.0)
    # With the signal group's sign flipped the sum would be 0.
    assert measure.sampled_weight(freq, [0, step, 2 * step, 3 * step], [-0.5, -0.5, -0.5, -0.5]) == pytest.approx(0, abs=1e-12)


def test_fowler_weight_cancels_slow_noise():
    # Weights sum to zero, so a drift far slower than the row cancels. A sign
    # swapped in one group would leave (2 sum |w|)^2 = 4.
    for count in (1, 4, 8):
        reset = 5e-6 + 9e-6 * np.arange(count)
        signal = reset[-1] + 24e-6 + 9e-6 * np.arange(count)
        assert measure.fowler_weight(1e-3, reset, signal) < 1e-9


def band_limited_white(count, spacing):
    """Fowler rms of white noise of variance 1 V^2 in a band of 2 MHz."""
    band = 2e6
    freq = np.linspace(1.0, band, 4_000_001)
    reset = spacing * np.arange(count)
    signal = reset[-1] + 24e-6 + spacing * np.arange(count)
    return measure.fowler_noise_rms(freq, np.full_like(freq, 1 / band), reset, signal)


def test_fowler_of_white_noise_falls_as_one_over_n():
    # The samples are 9 us apart, far longer than the 0.5 us correlation of the band.
    for count in (1, 2, 4, 8):
        assert band_limited_white(count, 9e-6) ** 2 == pytest.approx(2 / count, rel=5e-3)


def test_fowler_of_one_pair_reproduces_cds_noise_rms():
    freq = np.linspace(10, 20e6, 400_001)
    psd = 1e-14 * (1 + 1e4 / freq) / (1 + (freq / 3e6) ** 2)
    assert measure.fowler_noise_rms(freq, psd, [1e-6], [25e-6]) == pytest.approx(
        measure.cds_noise_rms(freq, psd, 24e-6), rel=1e-9)


def test_garbled_fowler_instants_fail():
    freq = np.geomspace(10, 1e8, 100)
    psd = np.full_like(freq, 1e-14)
    for reset, signal in (([0, 9e-6], [30e-6]),           # mismatched groups
                          ([0, np.nan], [30e-6, 39e-6]),  # garbled instant
                          ([9e-6, 0], [30e-6, 39e-6]),    # out of order
                          ([], []),                        # empty
                          ([0, 30e-6], [30e-6, 39e-6])):  # one instant in both groups
        with pytest.raises(MeasurementError):
            measure.fowler_noise_rms(freq, psd, reset, signal)
    with pytest.raises(MeasurementError):
        measure.fowler_noise_rms(freq, psd[:-1], [0], [24e-6])
    with pytest.raises(MeasurementError):
        measure.sampled_weight(freq, [0, 1e-6], [1.0])


def test_ktc_of_3_pf():
    assert measure.ktc_rms_v(3e-12, 27) == pytest.approx(37.15e-6, rel=2e-3)
    with pytest.raises(MeasurementError):
        measure.ktc_rms_v(0, 27)


# Power

def test_average_power_of_known_supplies():
    time = np.linspace(0, 10e-6, 101)
    pulse_current = np.where(time < 5e-6, 100e-6, 0.0)
    power = measure.average_power(time, [(3.3, 60e-6), (1.2, pulse_current)])
    assert power == pytest.approx(3.3 * 60e-6 + 1.2 * 50e-6, rel=2e-2)
    with pytest.raises(MeasurementError):
        measure.average_power(time, [])


def test_spice_numbers_take_scale_and_unit():
    from readout import spice
    assert spice.number("100meg") == pytest.approx(1e8)
    assert spice.number("20pF") == pytest.approx(20e-12)
    assert spice.number("1a") == pytest.approx(1e-18)
    assert spice.number("-2.5e-3") == pytest.approx(-2.5e-3)
    with pytest.raises(ValueError):
        spice.number("{load_cap}")
