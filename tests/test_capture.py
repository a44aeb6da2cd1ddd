import math

import numpy as np
import pytest

from benches.capture import Capture, CaptureError, measure_capture
from readout import measure
from readout.waveform import WaveformError

VDD = 3.0
ROW_BEGIN = 5e-6
RELEASE = 8.5e-6
PULSE = 8.55e-6
PULSE_END = PULSE + 22e-9
RESET_OPEN = 13e-6
SIGNAL_OPEN = 34e-6


def line(time, ranges):
    """A control line at vdd inside each (start, end) range, with 5 ns edges."""
    level = np.zeros_like(time)
    for start, end in ranges:
        level = np.maximum(level, np.clip(np.minimum(time - start, end - time) / 5e-9, 0, 1))
    return VDD * level


def after(time, at, step, settle=0.0):
    """A step that begins at `at` and, with a time constant, settles."""
    grown = np.clip(time - at, 0, None)
    return step * (1 - np.exp(-grown / settle)) if settle else step * (time >= at)


def run(node_step=0.0, reset_step=0.0, signal_step=0.0, offset=0.0, points=40001):
    time = np.linspace(0, 40e-6, points)
    return {
        "time": time,
        "v(det)": 2.63 + offset + after(time, PULSE_END, node_step),
        "v(vrst)": np.full_like(time, 2.6),
        "v(col)": np.full_like(time, 1.4),
        "v(xcolumn.xcds.hr)": 1.4 + np.where(time < RESET_OPEN, after(time, PULSE_END, reset_step, 0.1e-6),
                                             after(np.full_like(time, RESET_OPEN), PULSE_END, reset_step, 0.1e-6)),
        "v(xcolumn.xcds.hs)": 1.4 + after(time, PULSE_END, signal_step) * (time >= 26e-6),
        "v(xcolumn.rst_n)": VDD - line(time, [(ROW_BEGIN, RELEASE)]),
        "v(xcolumn.shr)": line(time, [(6e-6, RESET_OPEN)]),
        "v(xcolumn.shs)": line(time, [(26e-6, SIGNAL_OPEN)]),
    }


def capture(dark, charged, charge_e=1000):
    return measure_capture(dark, charged, VDD, ROW_BEGIN, PULSE, charge_e)


def test_known_steps_give_the_share_left_in_cds():
    found = capture(run(), run(-8e-3, -6e-3, -8e-3))
    assert found.ratio == pytest.approx(0.75, rel=1e-3)
    assert found.residual_share == pytest.approx(0.25, abs=1e-3)
    assert found.node_f == pytest.approx(1000 * measure.ELECTRON / 8e-3, rel=1e-3)
    assert found.pedestal_v == pytest.approx(0.03)
    assert found.column_v == pytest.approx(1.4)


def test_full_capture_leaves_nothing():
    found = capture(run(), run(-8e-3, -7e-3, -7e-3))
    assert found.residual_share == pytest.approx(0.0, abs=1e-3)


def test_swapped_holds_read_otherwise():
    dark, charged = run(), run(-8e-3, -6e-3, -8e-3)
    for waves in (dark, charged):
        waves["v(xcolumn.xcds.hr)"], waves["v(xcolumn.xcds.hs)"] = waves["v(xcolumn.xcds.hs)"], waves["v(xcolumn.xcds.hr)"]
    # the swapped reset hold takes its step only after it opens
    assert capture(dark, charged).residual_share == pytest.approx(1.0, abs=1e-3)


def test_unequal_steps_in_both_orders():
    one = capture(run(), run(-8e-3, -6e-3, -8e-3))
    other = capture(run(), run(-8e-3, -8e-3, -6e-3))
    assert one.residual_share == pytest.approx(0.25, abs=1e-3)
    assert other.residual_share == pytest.approx(1 / 3, abs=1e-3)


def test_twice_the_charge_on_the_same_step_is_twice_the_capacitance():
    once = capture(run(), run(-8e-3, -6e-3, -8e-3))
    twice = capture(run(), run(-8e-3, -6e-3, -8e-3), charge_e=2000)
    assert twice.node_f == pytest.approx(2 * once.node_f)


def test_residual_is_the_share_of_the_reset_ktc():
    found = Capture(charge_e=1000, node_step_v=-1000 * measure.ELECTRON / 20e-15, reset_step_v=-6e-3,
                    signal_step_v=-8e-3, pedestal_v=0.03, column_v=1.4)
    ktc_e = math.sqrt(measure.BOLTZMANN * 358.15 * 20e-15) / measure.ELECTRON
    assert found.ktc_e(85.0) == pytest.approx(ktc_e, rel=1e-9)
    assert found.residual_e(85.0) == pytest.approx(0.25 * ktc_e, rel=1e-9)


def test_runs_that_differ_before_the_charge_fail():
    with pytest.raises(CaptureError):
        capture(run(), run(-8e-3, -6e-3, -8e-3, offset=1e-3))


def test_no_step_fails():
    with pytest.raises(CaptureError):
        capture(run(), run())


def test_missing_vector_fails():
    charged = run(-8e-3, -6e-3, -8e-3)
    del charged["v(xcolumn.xcds.hs)"]
    with pytest.raises(WaveformError):
        capture(run(), charged)


def test_truncated_run_fails():
    dark = {name: values[:20000] for name, values in run().items()}
    with pytest.raises((CaptureError, measure.MeasurementError)):
        capture(dark, run(-8e-3, -6e-3, -8e-3))


def test_charge_before_the_release_fails():
    with pytest.raises(CaptureError):
        measure_capture(run(), run(-8e-3, -6e-3, -8e-3), VDD, ROW_BEGIN, RELEASE - 100e-9, 1000)
