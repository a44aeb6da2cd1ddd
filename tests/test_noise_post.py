import shutil

import pytest

from benches import noise_post, sequence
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
               "rppd_ohm": ohm, "rppd_psd": 4 * measure.BOLTZMANN * 300 * ohm}
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    shutil.copy(CASES + "tile_schematic.spice", tmp_path / "cells.spice")
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer(;\n")
    monkeypatch.setattr(sequence, "RTL", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", str(300 - 273.15))
    with pytest.raises(SequenceError):
        noise_post.main()
