"""The model on cases with known answers."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import Chain, Detector, Node
from model import column, mismatch, noise
from model.detector import ELECTRON

ROOT = Path(__file__).resolve().parents[1]

# a detector with no junction capacitance, so the node is its own capacitance alone
NO_JUNCTION = Detector(saturation_a=1e-30, emission=1.0, cjo_f=0.0, vj_v=1.5, grading=0.5)


def flat_node(own_f=10e-15, gain=0.8, low_f=50e-15, detector=NO_JUNCTION, temp_c=27.0, slope=0.0):
    levels = np.linspace(1.0, 3.0, 21)
    transfer_in = np.linspace(0.5, 3.0, 251)
    return Node(level_v=levels, own_high_f=own_f * (1 + slope * (levels - 2.6)),
                own_low_f=np.full_like(levels, low_f), follower_gain=np.full_like(levels, gain),
                transfer_in_v=transfer_in, transfer_out_v=gain * (transfer_in - 1.0),
                reset_v=2.6, common_v=1.7, detector=detector, temp_c=temp_c)


def test_gain_is_q_over_c_times_the_gains():
    node = flat_node()
    chain = Chain(share=0.9, buffer_gain=0.99)
    expected = ELECTRON / 10e-15 * 0.8 * 0.9 * 0.99
    assert column.small_signal_gain(node, chain, "high") == pytest.approx(expected, rel=1e-9)
    assert column.conversion_gain(node, chain, 6000, "high") == pytest.approx(expected, rel=1e-6)


def test_factor_of_two_fails():
    node = flat_node()
    chain = Chain(share=0.9, buffer_gain=0.99)
    doubled = flat_node(own_f=5e-15)
    gain = column.conversion_gain(node, chain, 6000, "high")
    assert column.conversion_gain(doubled, chain, 6000, "high") != pytest.approx(gain, rel=0.01)
    assert column.conversion_gain(doubled, chain, 6000, "high") == pytest.approx(2 * gain, rel=1e-6)


def test_signal_is_positive_for_more_light():
    """CDS is the reset read minus the signal read, so charge gives a positive signal."""
    node = flat_node()
    chain = Chain(share=0.9, buffer_gain=1.0)
    assert column.cds_signal_v(node, chain, 6000, "high")[0] > 0


def test_swapped_sign_fails():
    node = flat_node()
    inverted = Chain(share=-0.9, buffer_gain=1.0)
    assert column.conversion_gain(node, inverted, 6000, "high") < 0


def test_linear_node_gives_no_nonlinearity():
    from readout import measure

    node = flat_node(own_f=50e-15)
    chain = Chain(share=0.9, buffer_gain=1.0)
    charge = np.linspace(0, 200e3, 401)
    signal = column.cds_signal_v(node, chain, charge, "high")
    assert measure.nonlinearity_pct(charge, signal, 200e3) < 1e-3


def test_capacitance_that_grows_with_charge_bends_the_curve():
    from readout import measure

    node = flat_node(own_f=50e-15, slope=-0.5)
    chain = Chain(share=0.9, buffer_gain=1.0)
    charge = np.linspace(0, 200e3, 401)
    signal = column.cds_signal_v(node, chain, charge, "high")
    assert measure.nonlinearity_pct(charge, signal, 200e3) > 0.5


def test_range_ratio_is_the_capacitance_ratio():
    node = flat_node(own_f=10e-15, low_f=50e-15)
    assert column.range_ratio(node, Chain(share=0.9, buffer_gain=1.0)) == pytest.approx(5.0, rel=1e-9)


def test_detector_card_is_read_and_scaled():
    detector = Detector.from_spice(ROOT / "benches" / "detector.spice")
    assert detector.cjo_f == pytest.approx(12e-15)
    assert detector.vj_v == pytest.approx(1.5)
    assert detector.fixed_f == pytest.approx(0.3e-15)
    # 9.5 fF of junction at 0.9 V reverse bias at 27 C, plus the bump
    assert detector.capacitance(0.9, 27.0) == pytest.approx(0.3e-15 + 12e-15 / math.sqrt(1 + 0.9 / 1.5), rel=1e-6)
    # the built-in potential falls as it warms, so the junction grows
    assert detector.capacitance(0.9, 85.0) > detector.capacitance(0.9, 27.0) > detector.capacitance(0.9, -40.0)


def test_bump_capacitors_add_in_either_orientation(tmp_path):
    card = tmp_path / "detector.spice"
    card.write_text(".subckt detector bump com phot\ncbump bump com 0.3f\ncrim com bump 200a\n"
                    ".model swir_diode d (is=1e-18 n=1 cjo=12f vj=1.5 m=0.5)\n.ends detector\n")
    assert Detector.from_spice(card).fixed_f == pytest.approx(0.5e-15)


def test_garbled_detector_card_fails(tmp_path):
    card = tmp_path / "detector.spice"
    card.write_text(".model swir_diode d (is=1e-18 n=1 vj=1.5 m=0.5)\n")
    with pytest.raises(ValueError):
        Detector.from_spice(card)
    card.write_text("* no card here\n")
    with pytest.raises(ValueError):
        Detector.from_spice(card)


def test_forward_current_clamps_the_ramp():
    # the junction alone, as the bump's fixed capacitance only slows the approach
    detector = dataclasses.replace(Detector.from_spice(ROOT / "benches" / "detector.spice"), fixed_f=0.0)
    node = flat_node(own_f=50e-15, detector=detector)
    chain = Chain(share=1.0, buffer_gain=1.0)
    charge = np.linspace(0, 600e3, 601)
    signal = column.ramp(node, chain, 1e-9, charge)
    step = np.diff(signal)
    assert step[0] > 0
    # far past zero bias the diode takes back the whole photocurrent
    assert step[-1] < 0.01 * step[0]


def test_ktc_of_a_known_capacitor():
    assert noise.ktc_v(1e-12, 27.0) == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12))
    value = noise.sampled_ktc_e(4e-12, 0.5e-12, 1.0, 1.0, 27.0, 1e-6)
    assert value == pytest.approx(math.sqrt(2) * noise.ktc_v(4e-12, 27.0) / 1e-6)


def test_read_noise_adds_in_quadrature():
    assert noise.read_noise_e({"a": 3.0, "b": 4.0}, 0.0) == pytest.approx(5.0)
    assert noise.read_noise_e({"a": 3.0}, 4.0) == pytest.approx(5.0)


def test_offset_from_hold_mismatch():
    sigma = mismatch.mim_sigma(50.0, 50.0)
    assert sigma == pytest.approx(0.01 / 50.0)
    offset = mismatch.offset_sigma_v(1.5, 0.5, 0.9, 1.0, sigma)
    assert offset == pytest.approx(math.sqrt(2) * 0.9 * 0.1 * 1.0 * sigma)
    # equal holds or a full share leave no offset
    assert mismatch.offset_sigma_v(1.5, 0.5, 1.0, 1.0, sigma) == 0.0
    assert mismatch.gain_sigma(0.9, 0.0) == 0.0


def test_gain_sigma_adds_holds_node_run_and_reset_in_quadrature():
    assert mismatch.gain_sigma(0.9, 0.0, reset_sigma=0.003) == pytest.approx(0.003)
    assert mismatch.gain_sigma(0.5, 0.02, 0.003, 0.004) == pytest.approx(math.sqrt(0.01**2 + 0.003**2 + 0.004**2))


def tables_of(node):
    """A node's tables as the node run gives them for one mismatch sample."""
    names = ("level_v", "own_high_f", "own_low_f", "follower_gain", "transfer_in_v", "transfer_out_v")
    return {name: getattr(node, name) for name in names}


# Two patterns of seven samples, uncorrelated with each other
DRAWS = np.array([-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5])
OTHER = np.array([1.0, -1.0, -0.5, 1.0, -0.5, -1.0, 1.0])


@pytest.mark.parametrize("sign", [1, -1])
def test_correlated_follower_and_node_are_taken_seed_by_seed(sign):
    node = flat_node()
    chain = Chain(share=0.9, buffer_gain=1.0)
    owns = 10e-15 * (1 + 0.004 * DRAWS)
    followers = 0.8 * (1 + 0.004 * (sign * 0.8 * DRAWS + 0.6 * OTHER))
    samples = [tables_of(flat_node(own_f=own, gain=follower)) for own, follower in zip(owns, followers)]

    # the gain goes as the follower over the capacitance, sample by sample
    seeds = mismatch.relative_sigma(mismatch.sample_gains(node, chain, samples, 6000))
    assert seeds == pytest.approx(mismatch.relative_sigma(followers / owns), rel=1e-3)
    follower = mismatch.relative_sigma(mismatch.sample_gains(node, chain, samples, 6000, own=False))
    own = mismatch.relative_sigma(mismatch.sample_gains(node, chain, samples, 6000, follower=False))
    assert follower == pytest.approx(mismatch.relative_sigma(followers), rel=1e-3)
    assert own == pytest.approx(mismatch.relative_sigma(1 / owns), rel=1e-3)

    # a follower that rises with the capacitance cancels part of it, one that falls adds
    quadrature = math.hypot(follower, own)
    if sign > 0:
        assert seeds < 0.5 * quadrature
    else:
        assert seeds > 1.25 * quadrature


def test_a_sample_swaps_only_the_parts_asked_for():
    node = flat_node()
    sample = tables_of(flat_node(own_f=12e-15, gain=0.7))
    assert mismatch.sample_node(node, sample, follower=False).own(2.6, "high") == pytest.approx(12e-15)
    assert mismatch.sample_node(node, sample, follower=False).gain(2.6) == pytest.approx(0.8)
    assert mismatch.sample_node(node, sample, own=False).own(2.6, "high") == pytest.approx(10e-15)
    assert mismatch.sample_node(node, sample, own=False).gain(2.6) == pytest.approx(0.7)
    assert mismatch.sample_node(node, sample).reset_v == node.reset_v


def test_reset_level_spread_without_a_junction_leaves_the_gain():
    node = flat_node()
    chain = Chain(share=0.9, buffer_gain=1.0)
    assert mismatch.reset_sigma(node, chain, [2.59, 2.60, 2.61, 2.62], 6000) < 1e-9


def test_reset_level_spread_through_the_detector_capacitance():
    detector = Detector.from_spice(ROOT / "benches" / "detector.spice")
    node = flat_node(own_f=5e-15, detector=detector)
    chain = Chain(share=0.9, buffer_gain=1.0)
    levels = 2.6 + np.array([-0.02, -0.01, 0.0, 0.01, 0.02])
    # the gain goes as 1/C(V), and C(V) falls as the detector's reverse bias grows
    step = 1e-4
    total = node.capacitance(2.6, "high")
    slope = (node.capacitance(2.6 + step, "high") - node.capacitance(2.6 - step, "high")) / (2 * step)
    expected = abs(slope) / total * np.std(levels, ddof=1)
    assert mismatch.reset_sigma(node, chain, levels, 6000) == pytest.approx(expected, rel=0.1)


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        mismatch.relative_sigma([1.0, 1.1])


HEADER = """* tt_3v3_27c
.lib /pdk/cornerMOSlv.lib mos_tt
.lib /pdk/cornerMOShv.lib mos_tt
.lib /pdk/cornerRES.lib res_typ
.lib /pdk/cornerCAP.lib cap_typ
.lib /pdk/cornerHBT.lib hbt_typ
.lib /pdk/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4 gmin=1e-18
.temp 27
"""


def test_mismatch_header_swaps_the_sections_and_the_seed(tmp_path, monkeypatch):
    from benches.model_bench import mismatch_header

    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    sample = tmp_path / "sample"
    sample.mkdir()
    text = mismatch_header(sample, 7).read_text()
    assert text.count("_mismatch") == 5
    assert ".lib /pdk/cornerMOShv.lib mos_tt_mismatch\n" in text
    assert ".lib /pdk/cornerDIO.lib dio_tt\n" in text
    assert ".option method=gear reltol=1e-4 gmin=1e-18 seed=7\n" in text


@pytest.mark.parametrize("broken", [HEADER.replace(".option seed=1 method=gear reltol=1e-4 gmin=1e-18\n", ""),
                                    HEADER.replace(".lib /pdk/cornerCAP.lib cap_typ\n", "")])
def test_unexpected_header_fails(tmp_path, monkeypatch, broken):
    from benches.model_bench import BenchError, mismatch_header

    (tmp_path / "header.spice").write_text(broken)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(BenchError):
        mismatch_header(tmp_path, 7)
