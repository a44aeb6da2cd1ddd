import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import noise_post, sequence
from benches.capture import Capture
from benches.noise_post import NoiseError
from benches.sequence import SequenceError
from readout import measure

CASES = "tests/cases/"


def test_follower_found_by_its_gate_in_the_extracted_tile():
    assert noise_post.follower_key(CASES + "tile_extracted.spice") == ".xsample_tile.x34."


def test_follower_of_the_schematic_tile():
    assert noise_post.follower_key(CASES + "tile_schematic.spice") == ".xsample_tile.xp11.xfollow."


def test_two_followers_on_one_node_fail():
    with pytest.raises(NoiseError):
        noise_post.follower_key(CASES + "tile_two_followers.spice")


def test_netlist_without_the_tile_fails():
    with pytest.raises(NoiseError):
        noise_post.follower_key(CASES + "wrdata_good.txt")


def test_failed_sequencer_trace_stops_the_estimate(monkeypatch, tmp_path):
    ohm = 7000.0
    figures = {"c0_ff": 15, "sample_gain": 0.8, "read_cap_pf": 5, "bus_cap_pf": 0.6, "buffer_gain": 1,
               "rppd_ohm": ohm, "rppd_psd": 4 * measure.BOLTZMANN * 300 * ohm, "node_pedestal_mv": 67.2,
               "node_leak_fa": 21.0}
    (tmp_path / "noise.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    shutil.copy(CASES + "tile_schematic.spice", tmp_path / "cells.spice")
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer(;\n")
    monkeypatch.setattr(sequence, "RTL", broken)
    found = Capture(charge_e=1000, node_step_v=-8e-3, reset_step_v=-6e-3, signal_step_v=-6.1e-3,
                    pedestal_v=30e-3, column_v=1.4)
    with pytest.raises(SequenceError):
        noise_post.estimate(tmp_path, tmp_path / "noise.log", tmp_path / "cells.spice", 300 - 273.15, found)


def test_reset_device_joins_int11_to_vrst():
    assert noise_post.reset_key(CASES + "tile_extracted.spice") == ".xsample_tile.x57."
    assert noise_post.reset_key(CASES + "tile_schematic.spice") == ".xsample_tile.xp11.xreset."


def test_two_reset_devices_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = Path(CASES + "tile_extracted.spice").read_text()
    netlist.write_text(text.replace(".ends", "X58 int11 rst_n1 vrst vrst sg13_hv_pmos w=0.3u l=0.4u\n.ends"))
    with pytest.raises(NoiseError):
        noise_post.reset_key(netlist)


# Rawfiles

def write_raw(path, names, rows, complex_values=False):
    lines = ["Title: test", "Plotname: test", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        cells = [f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}" for value in row]
        lines.append(f" {index}\t{cells[0]}")
        lines += [f"\t{cell}" for cell in cells[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_transfer_is_read_as_complex(tmp_path):
    path = tmp_path / "transfer.raw"
    write_raw(path, ["frequency", "v(a)"], [[10, 1 + 2j], [100, -3 - 0.5j]], complex_values=True)
    freq, transfer = noise_post.load_transfer(path)
    assert list(freq) == [10, 100]
    assert list(transfer["v(a)"]) == [1 + 2j, -3 - 0.5j]


def test_garbled_or_missing_rawfiles_fail(tmp_path):
    path = tmp_path / "transfer.raw"
    write_raw(path, ["frequency", "v(a)"], [[10, 1 + 2j], [100, -3 - 0.5j]], complex_values=True)
    with pytest.raises(NoiseError):
        noise_post.load_raw(path)
    path.write_text(path.read_text().replace("-3.0", "x3.0"))
    with pytest.raises(NoiseError):
        noise_post.load_transfer(path)
    with pytest.raises(NoiseError):
        noise_post.load_transfer(tmp_path / "missing.raw")
    write_raw(path, ["frequency", "v(a)"], [[10, 1], [100, 2]])
    path.write_text(path.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(NoiseError):
        noise_post.load_raw(path)


# Grouping

FREQ = np.geomspace(10, 1e8, 141)


def spectra():
    """Device totals and their generators: a follower with flicker and channel
    noise, a current into the node that falls as 1/f^2, and a resistor."""
    flicker = np.sqrt(1e-12 / FREQ)
    channel = np.full_like(FREQ, 1e-7)
    leak = 1e-5 / FREQ
    resistor = np.full_like(FREQ, 2e-8)
    follower = np.hypot(flicker, channel)
    vectors = [("onoise_n.xsample_tile.x34.nsg13_hv_nmos", follower),
               ("onoise_n.xsample_tile.x34.nsg13_hv_nmos_flicker", flicker),
               ("onoise_n.xsample_tile.x34.nsg13_hv_nmos_idid", channel),
               ("onoise_n.xsample_tile.x57.nsg13_hv_pmos", leak),
               ("onoise_n.xsample_tile.x57.nsg13_hv_pmos_idid", leak),
               ("onoise_rpackage", resistor), ("onoise_rpackage_thermal", resistor)]
    total = np.sqrt(sum(values**2 for name, values in vectors if name.count("_") == 1
                        or name.endswith(("nmos", "pmos"))))
    return [("onoise_spectrum", total), *vectors]


def test_generators_are_sorted_by_kind():
    found = {name: kind for name, kind, _ in noise_post.kinds(FREQ, spectra())}
    assert found == {"onoise_n.xsample_tile.x34.nsg13_hv_nmos_flicker": "flicker",
                     "onoise_n.xsample_tile.x34.nsg13_hv_nmos_idid": "white",
                     "onoise_n.xsample_tile.x57.nsg13_hv_pmos_idid": "integrating",
                     "onoise_rpackage_thermal": "white"}


def test_groups_take_the_longest_key_and_the_rest():
    groups = noise_post.split(FREQ, spectra(), {"tile": [".xsample_tile."], "reset": [".xsample_tile.x57."],
                                                "rest": None})
    assert np.allclose(groups["reset"]["integrating"], (1e-5 / FREQ) ** 2)
    assert not np.any(groups["tile"]["integrating"])
    assert np.allclose(groups["tile"]["flicker"], 1e-12 / FREQ)
    assert np.allclose(groups["rest"]["white"], 4e-16)


def test_groups_without_generators_or_with_a_shared_leaf_fail():
    with pytest.raises(NoiseError):
        noise_post.split(FREQ, spectra(), {"load": [".xsample_load."], "rest": None})
    with pytest.raises(NoiseError):
        noise_post.split(FREQ, spectra(), {"one": [".x57."], "two": ["x57.n"], "rest": None})


def test_generators_that_miss_the_total_fail():
    vectors = spectra()
    vectors[0] = ("onoise_spectrum", 2 * vectors[0][1])
    with pytest.raises(NoiseError):
        noise_post.kinds(FREQ, vectors)


# Weighting

def test_sampled_rms_of_white_noise_falls_as_one_over_n():
    # 1 V^2 in a 2 MHz band; the samples are 9 us apart
    freq = np.geomspace(1, 2e6, 400)
    psd = np.full_like(freq, 0.5e-6)
    for count in (1, 4, 8):
        reset = 9e-6 * np.arange(count)
        signal = reset[-1] + 24e-6 + 9e-6 * np.arange(count)
        assert noise_post.sampled_rms(freq, psd, reset, signal) ** 2 == pytest.approx(2 / count, rel=5e-3)


def test_sampled_rms_of_one_pair_is_the_cds_rms():
    freq = np.geomspace(10, 2e9, 300)
    psd = 1e-14 * (1 + 1e4 / freq) / (1 + (freq / 3e6) ** 2)
    assert noise_post.sampled_rms(freq, psd, [5e-6], [29e-6]) == pytest.approx(
        noise_post.cds_rms(freq, psd, 24e-6), rel=2e-3)


def test_paths_of_one_source_add_coherently():
    # a flat transfer of 1 e- per unit up to 1 MHz, read by a CDS 24 us apart
    freq = np.geomspace(10, 1e6, 300)
    flat = np.ones_like(freq, dtype=complex)
    one = noise_post.supply_sensitivity(freq, [(flat, [5e-6], [29e-6])])
    assert one == pytest.approx(np.sqrt(2 * 1e6), rel=5e-3)
    same = noise_post.supply_sensitivity(freq, [(flat, [5e-6], [29e-6]), (flat, [5e-6], [29e-6])])
    opposed = noise_post.supply_sensitivity(freq, [(flat, [5e-6], [29e-6]), (-flat, [5e-6], [29e-6])])
    assert same == pytest.approx(2 * one, rel=1e-9)
    assert opposed == pytest.approx(0, abs=1e-6 * one)


def test_one_over_f_sensitivity_uses_the_shape():
    freq = np.geomspace(10, 1e6, 300)
    flat = np.ones_like(freq, dtype=complex)
    paths = [(flat, [5e-6], [29e-6])]
    white = noise_post.supply_sensitivity(freq, paths)
    assert noise_post.supply_sensitivity(freq, paths, lambda grid: np.ones_like(grid)) == pytest.approx(white)
    assert noise_post.supply_sensitivity(freq, paths, lambda grid: 1e3 / grid) < 0.1 * white
