import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from benches import interface
from benches.interface import InterfaceError
from model.detector import Detector
from readout import measure

CASES = Path(__file__).parent / "cases"


# signoff's printed lines

def test_printed_column_run():
    figures, netlists = interface.parse_printed((CASES / "interface_signoff_column.txt").read_text(), "column", "tt_3v3_27c")
    assert figures["cg_hg_uv_e"] == 8.1965
    assert figures["detector_bias_v"] == 0.82842
    assert figures["current_vpre_na"] == -248.81
    assert netlists.startswith("Schematic of sg13g2_buf_1")


def test_printed_crash_fails():
    text = (CASES / "interface_signoff_column.txt").read_text().replace("exit 0", "exit 2")
    with pytest.raises(InterfaceError, match="exit 2"):
        interface.parse_printed(text, "column", "tt_3v3_27c")


def test_printed_other_corner_fails():
    with pytest.raises(InterfaceError, match="0 result lines"):
        interface.parse_printed((CASES / "interface_signoff_column.txt").read_text(), "column", "ss_3v0_m40c")


def test_printed_garbled_value_fails():
    text = (CASES / "interface_signoff_column.txt").read_text().replace("offset_uv=-249.04", "offset_uv=nope")
    with pytest.raises(InterfaceError, match="offset_uv"):
        interface.parse_printed(text, "column", "tt_3v3_27c")


# the swept .param

def test_last_param_is_checked(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vrst_level=2.5\n.param vrst_level=2.6 vpre_level=0.5\n.control\n.endc\n.param vrst_level=2.5\n.end\n")
    interface.check_setting(deck, "vrst_level", "2.5")
    with pytest.raises(InterfaceError, match="not 2.4"):
        interface.check_setting(deck, "vrst_level", "2.4")


def test_default_param_last_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param load_cap=50p\n.param load_cap=20p\n")
    with pytest.raises(InterfaceError):
        interface.check_setting(deck, "load_cap", "50p")


def test_spice_numbers():
    assert interface.spice_number("0.8u") == pytest.approx(0.8e-6)
    assert interface.spice_number("20p") == pytest.approx(20e-12)
    assert interface.spice_number("2.6") == 2.6
    with pytest.raises(InterfaceError):
        interface.spice_number("{x}")


# waveforms

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    rise, fall, tau = 1e-6, 4.5e-6, 100e-9
    out = np.where(time < rise, 1.0, 1.0 + 0.5 * np.exp(-(time - rise) / tau))
    expected = tau * math.log(0.5 / 1e-3)
    assert interface.settle_time(time, out, rise, fall, 1e-3) == pytest.approx(expected, abs=2e-9)


def test_settle_time_of_a_flat_output():
    time = np.linspace(0, 1e-6, 101)
    assert interface.settle_time(time, np.ones_like(time), 0.2e-6, 0.8e-6, 1e-3) == 0.0


def test_startup_time():
    time = np.linspace(0, 40e-6, 4001)
    values = 0.8 * (1 - np.exp(-time / 4e-6))
    expected = -4e-6 * math.log(1e-3 / 0.8 + math.exp(-30e-6 / 4e-6))
    assert interface.startup_time(time, values, 30e-6, 1e-3) == pytest.approx(expected, abs=2e-8)


def test_select_windows():
    time = np.linspace(0, 10e-6, 1001)
    select = np.where((time > 2e-6) & (time < 4e-6), 3.3, 0.0)
    windows = interface.select_windows(time, select, 1.65)
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(2e-6, abs=1e-8)
    assert windows[0][1] == pytest.approx(4e-6, abs=1e-8)
    with pytest.raises(measure.MeasurementError):
        interface.select_windows(time, np.zeros_like(time), 1.65)


def test_mean_over():
    time = np.array([0.0, 1.0, 3.0])
    assert measure.mean_over(time, np.array([0.0, 2.0, 2.0])) == pytest.approx(5 / 3)


# arithmetic

def test_dark_limit():
    # 9 e- read noise, a third is 3 e-, so 9 electrons of dark charge over 1 ms
    assert interface.dark_limit_a(9.0, 1e-3) == pytest.approx(9 * measure.ELECTRON / 1e-3)
    with pytest.raises(InterfaceError):
        interface.dark_limit_a(9.0, 0.0)


def test_common_allowed():
    assert interface.common_allowed_uv(1.0, 10e-15) == pytest.approx(16.02177, rel=1e-5)


def test_detector_scaled_to_a_capacitance():
    detector = Detector(saturation_a=1e-18, emission=1.0, cjo_f=12e-15, vj_v=1.5, grading=0.5, fixed_f=0.3e-15)

    @dataclasses.dataclass(frozen=True)
    class Holder:
        detector: Detector

    scaled = interface.with_detector(Holder(detector), 15e-15).detector
    assert scaled.capacitance(0.9, 27.0) == pytest.approx(15e-15, rel=1e-9)
    assert scaled.fixed_f == detector.fixed_f
    with pytest.raises(InterfaceError):
        interface.with_detector(Holder(detector), 0.2e-15)
