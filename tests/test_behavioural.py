"""Behavioural column model (model/column.sv) under Icarus with the sequencer, its
parameter file against the generator, and the bench's reading of the column deck.

tests/cases/behavioural_run holds the records that model/column_parameters.svh was
written from, trimmed to what the generator reads (make behavioural-parameters
writes both)."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import behavioural
from benches.sequence import row_timing
from model import export_sv
from readout import measure

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "model" / "column_parameters.svh"
RECORDS = ROOT / "tests" / "cases" / "behavioural_run"
CORNER = "tt_3v3_27c"
VDD, VDDD = 3.3, 1.2

# Rows begin on the first rising clock edge after start rises
CLOCK = (252.5e-9, 250e-9, 500e-9)
START_S = 30.0025e-6
FIRST_ROW_S = 30.2525e-6

# Dark frames of the noise test. The standard error of a sample sigma over n frames
# is sigma / sqrt(2 (n - 1)), 3.5% at 400, so 12% is about 3.4 standard errors.
NOISE_FRAMES = 400
NOISE_BOUND = 0.12
TABLE_POINTS = export_sv.TABLE_POINTS


def corner_value(name, corner=CORNER):
    """A scalar that load_parameters sets for a corner, from the committed file."""
    text = PARAMETERS.read_text()
    block = re.search(rf'\(name == "{corner}"\) begin(.*?)end else', text, re.S)
    assert block, f"no block of {corner}"
    found = re.search(rf"\b{re.escape(name)} = (\S+);", block.group(1))
    assert found, f"no {name} in the block of {corner}"
    return float(found.group(1))


def pattern(rows, reads=0, low_gain=False, pulses=(), stop_rows=None):
    """The sequencer's inputs for rows back to back from FIRST_ROW_S, and a
    photocurrent pulse of (row, electrons) inside each such row's integration."""
    timing = row_timing(low_gain=low_gain, reads=reads)
    start_of = [FIRST_ROW_S + row * timing.row_s for row in range(rows)]
    changes = {"rst_n": [(3.0025e-6, True)], "start": [(START_S, True)],
               "range_low": [(1e-6, True)] if low_gain else [],
               "reads[0]": [(1e-6, True)] if reads & 1 else [], "reads[1]": [(1e-6, True)] if reads & 2 else []}
    stop = FIRST_ROW_S + (stop_rows or rows) * timing.row_s + 1e-6
    changes["start"].append((FIRST_ROW_S + (rows - 1) * timing.row_s + timing.tick_s, False))
    # integration: from two ticks after the last reset sample to two before the first signal sample
    begin = (timing.hold_open_ticks("reset")[-1] + 2) * timing.tick_s
    end = (timing.runs("shs")[0][0] - 3) * timing.tick_s
    points = [(0.0, 0.0)]
    for row, electrons in pulses:
        length = end - begin - 200e-9
        amps = electrons * measure.ELECTRON / length
        at = start_of[row] + begin
        points += [(at, 0.0), (at + 100e-9, amps), (at + length, amps), (at + length + 100e-9, 0.0)]
    points.append((stop, 0.0))
    return behavioural.Pattern(CLOCK, changes, points, stop), timing, start_of


def run(folder, pattern_, seed=1, noise=False, corner=CORNER):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pattern.svh").write_text(pattern_.svh())
    binary = behavioural.compile_testbench(folder, corner, VDD, VDDD, seed=seed, noise=noise)
    return behavioural.run_testbench(folder, binary)


def plain_cds(folder, pattern_, **settings):
    time, trace = run(folder, pattern_, **settings)
    return measure.cds(*behavioural.model_levels(time, trace))


def fowler_cds(folder, pattern_, timing, start_of, **settings):
    """Mean of each row's reset reads less the mean of its signal reads."""
    time, trace = run(folder, pattern_, **settings)
    values = []
    for begin in start_of:
        end = begin + timing.row_s
        resets = measure.select_levels(time, trace["out"], trace["colr"], 0.5, behavioural.SAMPLE_BEFORE, begin, end)
        signals = measure.select_levels(time, trace["out"], trace["cols"], 0.5, behavioural.SAMPLE_BEFORE, begin, end)
        assert len(resets) == len(signals) == timing.samples
        values.append(np.mean(resets) - np.mean(signals))
    return np.array(values)


# Noise

def test_noise_gives_its_sigma_over_dark_frames(tmp_path):
    values = plain_cds(tmp_path, pattern(NOISE_FRAMES)[0], noise=True)
    assert len(values) == NOISE_FRAMES
    sigma = corner_value("noise_v[0]")
    measured = np.std(values, ddof=1)
    assert abs(measured / sigma - 1) < NOISE_BOUND, f"{1e6 * measured:.2f} uV against {1e6 * sigma:.2f} uV"
    # the mean is the dark offset, within four standard errors
    assert abs(np.mean(values) - corner_value("offset_v")) < 4 * sigma / np.sqrt(NOISE_FRAMES)


def test_fowler_noise_gives_its_sigma(tmp_path):
    frames = 150
    pattern_, timing, start_of = pattern(frames, reads=2)
    values = fowler_cds(tmp_path, pattern_, timing, start_of, noise=True)
    sigma = corner_value("noise_v[2]")
    # 150 frames: a standard error of 5.8%, so 20% is about 3.4 of them
    assert abs(np.std(values, ddof=1) / sigma - 1) < 0.20


def test_same_seed_repeats_and_another_differs(tmp_path):
    pattern_ = pattern(5)[0]
    first = plain_cds(tmp_path / "a", pattern_, seed=7, noise=True)
    again = plain_cds(tmp_path / "b", pattern_, seed=7, noise=True)
    other = plain_cds(tmp_path / "c", pattern_, seed=8, noise=True)
    assert np.array_equal(first, again)
    assert not np.any(first == other)


def test_noise_off_gives_the_offset_alone(tmp_path):
    values = plain_cds(tmp_path, pattern(3)[0], noise=False)
    assert np.allclose(values, corner_value("offset_v"), rtol=0, atol=1e-12)


# Fowler-N and the clamp

@pytest.mark.parametrize("reads", [1, 2, 3])
def test_fowler_reads_average_to_the_plain_cds(tmp_path, reads):
    pulses = [(1, 6000), (2, 2000)]
    plain_pattern, _, _ = pattern(3, pulses=pulses)
    plain = plain_cds(tmp_path / "plain", plain_pattern)
    fowler_pattern, timing, start_of = pattern(3, reads=reads, pulses=pulses)
    assert timing.samples == 1 << reads
    fowler = fowler_cds(tmp_path / "fowler", fowler_pattern, timing, start_of)
    assert plain[1] - plain[0] > 0.04
    assert np.allclose(fowler, plain, rtol=0, atol=1e-9), f"{fowler} against {plain}"


@pytest.mark.parametrize("low_gain", [False, True])
def test_clamp_holds_past_full_well(tmp_path, low_gain):
    top = 1.3e6 if low_gain else 4e5
    pulses = [(0, top / 2), (1, top), (2, 2 * top)]
    values = plain_cds(tmp_path, pattern(3, low_gain=low_gain, pulses=pulses)[0])
    table = "lg_cds" if low_gain else "hg_cds"
    clamp = corner_value(f"{table}[{TABLE_POINTS - 1}]") + corner_value("offset_v")
    assert np.allclose(values, clamp, rtol=0, atol=1e-9)
    # the table has reached the clamp: its last step rises by under 5% of its first
    last = TABLE_POINTS - 1
    first_step = corner_value(f"{table}[1]") - corner_value(f"{table}[0]")
    last_step = corner_value(f"{table}[{last}]") - corner_value(f"{table}[{last - 1}]")
    assert 0 <= last_step < 0.05 * first_step


def test_ranges_differ_by_their_ratio(tmp_path):
    high = plain_cds(tmp_path / "high", pattern(1, pulses=[(0, 6000)])[0])[0]
    low = plain_cds(tmp_path / "low", pattern(1, low_gain=True, pulses=[(0, 6000)])[0])[0]
    offset = corner_value("offset_v")
    assert 3.0 < (high - offset) / (low - offset) < 5.0


def test_supply_out_of_span_clears_valid(tmp_path):
    (tmp_path / "pattern.svh").write_text(pattern(1)[0].svh())
    binary = behavioural.compile_testbench(tmp_path, CORNER, 2.7, VDDD)
    with pytest.raises(behavioural.BenchError, match="out of span"):
        behavioural.run_testbench(tmp_path, binary)


def test_unknown_corner_stops(tmp_path):
    (tmp_path / "pattern.svh").write_text(pattern(1)[0].svh())
    binary = behavioural.compile_testbench(tmp_path, "sf_3v3_27c", VDD, VDDD)
    with pytest.raises(behavioural.BenchError, match="no parameters for corner"):
        behavioural.run_testbench(tmp_path, binary)


# Generated file

def body(text):
    """The generated file less its first two lines, which name the command and the run."""
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by `python3 -m model.export_sv ")
    assert "Do not edit." in lines[1] and "made on revision" in lines[1]
    return lines[2:]


def test_generated_file_is_what_the_generator_writes_from_its_records(tmp_path):
    committed = PARAMETERS.read_text()
    revision = re.search(r"made on revision (\S+)\. Do not edit\.", committed.splitlines()[1]).group(1)
    export_sv.main([str(RECORDS), str(tmp_path / "column_parameters.svh"), "--revision", revision])
    assert body((tmp_path / "column_parameters.svh").read_text()) == body(committed)


def test_generator_fails_on_missing_records(tmp_path):
    with pytest.raises(Exception, match="no model parameters|noise bench logs"):
        export_sv.main([str(tmp_path), str(tmp_path / "out.svh"), "--revision", "x"])


# The bench's reading of the column deck

def test_deck_pattern():
    found = behavioural.read_pattern(behavioural.DECK, VDDD)
    assert found.clock == pytest.approx(CLOCK)
    assert found.changes["rst_n"] == [(pytest.approx(3.0025e-6), True)]
    assert [level for _, level in found.changes["start"]] == [True, False]
    points = np.array(found.photocurrent)
    edges = [0] + [index for index in range(1, len(points)) if points[index - 1, 1] == 0 and points[index, 1] > 0]
    assert len(edges) == 5
    total = np.trapezoid(points[:, 1], points[:, 0]) / measure.ELECTRON
    charges = 6000 + 2000 + 200000 + 60000
    assert total == pytest.approx(charges, rel=1e-3)


def test_deck_source_unreadable(tmp_path):
    deck = tmp_path / "deck.spice"
    text = behavioural.DECK.read_text().replace("Vreads1 reads1_src 0 0", "Vreads1 reads1_src 0 sin(0 1 1k)")
    deck.write_text(text)
    with pytest.raises(behavioural.PatternError):
        behavioural.read_pattern(deck, VDDD)


def test_deck_source_missing(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(behavioural.DECK.read_text().replace("Vstart start_src", "Vbegin start_src"))
    with pytest.raises(behavioural.PatternError, match="vstart"):
        behavioural.read_pattern(deck, VDDD)


def test_agreement_figure():
    frames = behavioural.FRAMES
    transistor = np.array([0.0, 0.05, 0.0167, 0.001, 0.42, 0.128])
    model = transistor + np.array([0.0, 0.0004, 0.0, 0.0, 0.0, 0.0021])
    assert behavioural.agreement_pct(model, transistor, frames) == pytest.approx(max(0.8, 0.5))
