"""The model on cases with known answers."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

from benches.sequence import OUTPUTS, RowTiming
from model import Chain, Detector, Node
from model import column, mismatch, noise, sweeps
from model.detector import ELECTRON
from readout import measure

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


# Read noise against the sampling instants

TICK = 0.5e-6
# a one-sample row and its Fowler-4 row, in ticks: hold openings, then reads
PLAIN = noise.SideInstants((5e-6,), (29e-6,), (34e-6,), (39e-6,))
FOWLER4 = noise.SideInstants(*(tuple(TICK * tick for tick in ticks) for ticks in (
    (10, 28, 46, 64), (112, 140, 158, 176), (20, 38, 56, 122), (132, 150, 168, 186))))


def part(side="hold", white=0.0, flicker=0.0, density=0.0, integrating=0.0):
    return noise.Part("test", side, white, flicker, density, integrating)


def test_shares_add_in_quadrature():
    assert noise.total_e({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)


def test_white_share_falls_as_one_over_root_n():
    for side in ("hold", "read"):
        white = part(side, white=6.0)
        assert noise.shares_at([white], PLAIN, PLAIN)["test"] == pytest.approx(6.0)
        assert noise.shares_at([white], PLAIN, FOWLER4)["test"] == pytest.approx(3.0)


def test_frozen_share_stays_at_any_instants():
    frozen = noise.Part("test", "hold", 0.0, 0.0, 0.0, 0.0, frozen_e=2.0)
    longer = noise.SideInstants((5e-6,), (101e-6,), (34e-6,), (39e-6,))
    for instants in (PLAIN, FOWLER4, longer):
        assert noise.shares_at([frozen], PLAIN, instants)["test"] == pytest.approx(2.0)
    both = noise.Part("test", "hold", 6.0, 0.0, 0.0, 0.0, frozen_e=2.0)
    assert noise.shares_at([both], PLAIN, FOWLER4)["test"] == pytest.approx(math.sqrt(9.0 + 4.0))


def test_integrating_share_grows_as_the_root_of_the_interval():
    assert noise.walk_law((5e-6,), (29e-6,)) == pytest.approx(24e-6)
    longer = noise.SideInstants((5e-6,), (101e-6,), (34e-6,), (39e-6,))
    assert noise.shares_at([part(integrating=1.0)], PLAIN, longer)["test"] == pytest.approx(2.0)
    # Samples at 0, 1 | 3, 4 of a unit walk: steps a, b, c of variance 1, 2 and 1
    # give (a + 2b + c)/2, of variance 10/4.
    assert noise.walk_law((0, 1), (3, 4)) == pytest.approx(2.5)


def test_flicker_share_grows_with_the_interval():
    density, band = 5.0, 200e3
    law = noise.flicker_law((5e-6,), (29e-6,), band)
    x = 2 * math.pi * band * 24e-6
    assert law == pytest.approx(2 * (noise.EULER + math.log(x) - sici(x)[1]))
    flicker = part(flicker=math.sqrt(density * law), density=density)
    shares = [noise.shares_at([flicker], PLAIN, noise.SideInstants((5e-6,), (5e-6 + interval,), (34e-6,), (39e-6,)))
              ["test"] for interval in (24e-6, 100e-6, 1e-3, 100e-3)]
    assert shares[0] == pytest.approx(flicker.flicker_e)
    assert shares == sorted(shares) and shares[-1] > 1.5 * shares[0]


def test_flicker_band_is_found_again():
    density = 3.0
    for band in (30e3, 1e6):
        variance = density * noise.flicker_law((5e-6,), (29e-6,), band)
        assert noise.fit_band(variance, density, (5e-6,), (29e-6,)) == pytest.approx(band, rel=1e-6)
    with pytest.raises(noise.NoiseModelError):
        noise.fit_band(1.0, 0.0, (5e-6,), (29e-6,))


def test_flicker_law_against_the_sampled_weight():
    # 1/f up to a sharp band edge, weighted at the Fowler-4 hold openings
    band = 300e3
    freq = np.linspace(1.0, band, 3_000_001)
    reset, signal = FOWLER4.side("hold")
    numeric = measure.fowler_noise_rms(freq, 1 / freq, reset, signal) ** 2
    assert noise.flicker_law(reset, signal, band) == pytest.approx(numeric, rel=2e-3)


def test_parts_from_the_bench_figures():
    figures = {f"{share}_{kind}_e": 1.0 for share in noise.SIDES for kind in noise.KINDS}
    figures |= {f"{share}_flicker_1hz_e2": 0.5 for share in noise.SIDES}
    figures["select_precharge_e"] = 1.0
    figures["noise_reset_e"] = 0.3
    parts = {item.name: item for item in noise.parts_from_figures(figures)}
    assert parts["select"].white_e == pytest.approx(math.sqrt(2))
    assert parts["buffer"].side == "read" and parts["holds"].side == "hold"
    assert parts["reset"].frozen_e == 0.3 and parts["reset"].white_e == 0.0
    del figures["holds_integrating_e"]
    with pytest.raises(noise.NoiseModelError):
        noise.parts_from_figures(figures)
    figures["holds_integrating_e"] = -1.0
    with pytest.raises(noise.NoiseModelError):
        noise.parts_from_figures(figures)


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


def test_read_noise_sweep_from_the_bench_figures():
    idle = {name: name == "rst_n_pix" for name in OUTPUTS}
    levels = {name: np.full(78, idle[name]) for name in OUTPUTS}
    for name, first, last in [("pre", 2, 2), ("colr", 2, 2), ("cols", 2, 2), ("shr", 3, 10), ("shs", 51, 58),
                              ("pre", 59, 59), ("colr", 61, 68), ("pre", 69, 69), ("cols", 71, 78)]:
        levels[name][first - 1:last] = True
    timing = RowTiming(tick_s=TICK, levels=levels, idle=idle)
    figures = {f"{share}_{kind}_e": 0.0 for share in noise.SIDES for kind in noise.KINDS}
    figures |= {f"{share}_flicker_1hz_e2": 0.0 for share in noise.SIDES}
    figures |= {"select_precharge_e": 0.0, "noise_reset_e": 0.0, "buffer_white_e": 4.0, "holds_integrating_e": 3.0,
                "holds_dark_e": 1.0}
    sweep = {integration: (totals, currents, dark) for integration, totals, currents, dark
             in sweeps.read_noise_sweep(figures, timing)}
    totals, currents, dark = sweep[24e-6]
    assert totals[0] == pytest.approx(5.0) and (currents, dark) == pytest.approx((3.0, 1.0))
    # at N = 4 the white part halves, and the node's current grows over the longer spacing
    assert totals[2] > math.hypot(2.0, 3.0)
    assert sweep[100e-6][2] == pytest.approx(math.sqrt(100 / 24), rel=1e-6)
    del figures["holds_dark_e"]
    with pytest.raises(sweeps.SweepError):
        sweeps.read_noise_sweep(figures, timing)
