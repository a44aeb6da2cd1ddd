"""Gain against reset pedestal over mismatch samples, and the column reference of the model bench."""

import json

import numpy as np
import pytest

from benches import column_spread


def test_fit_recovers_a_known_slope():
    pedestals = np.array([50.0, 80.0, 110.0, 140.0])
    gains = 8.0 * (1 + 1e-4 * (pedestals - 80.0))
    result = column_spread.fit(gains, pedestals)
    assert result["slope_pct_per_mv"] == pytest.approx(0.01 * 8.0 / gains.mean(), rel=1e-6)
    assert result["correlation"] == pytest.approx(1.0)
    assert result["residual_sigma_pct"] == pytest.approx(0.0, abs=1e-9)


def test_falling_gain_gives_a_negative_slope():
    pedestals = np.array([140.0, 50.0, 110.0, 80.0])
    gains = 8.0 - 0.001 * pedestals
    assert column_spread.fit(gains, pedestals)["correlation"] == pytest.approx(-1.0)


def write_sample(folder, number, text):
    run = folder / "spec" / "column" / f"tt_3v3_27c_sample_{number}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_samples_are_read_in_order(tmp_path):
    for number, gain in ((2, 8.4), (1, 8.3), (10, 8.5)):
        write_sample(tmp_path, number, f"cg_hg_uv_e = {gain}\nreset_pedestal_mv = 80\ndetector_bias_v = 0.98\n")
    assert [row[0] for row in column_spread.samples(tmp_path)] == [1, 2, 10]


def test_a_sample_without_its_pedestal_fails(tmp_path):
    for number in (1, 2, 3):
        write_sample(tmp_path, number, "cg_hg_uv_e = 8.4\ndetector_bias_v = 0.98\n")
    with pytest.raises(column_spread.SpreadError):
        column_spread.samples(tmp_path)


def test_too_few_samples_fail(tmp_path):
    write_sample(tmp_path, 1, "cg_hg_uv_e = 8.4\nreset_pedestal_mv = 80\ndetector_bias_v = 0.98\n")
    with pytest.raises(column_spread.SpreadError):
        column_spread.samples(tmp_path)


COMMAND = ["signoff", "sim", "signoff/readout.toml", "column", "--corner", "tt_3v3_27c", "--samples", "30"]
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def write_samples(folder, gains):
    for number, gain in enumerate(gains, start=1):
        write_sample(folder, number, f"cg_hg_uv_e = {gain}\nreset_pedestal_mv = {60 + number % 3}\ndetector_bias_v = 0.96\n")


def test_reference_holds_the_column_gain_sigma(tmp_path):
    gains = 7.9 * (1 + 0.0005 * np.sin(np.arange(30)))
    write_samples(tmp_path, gains)
    reference = column_spread.reference(tmp_path, COMMAND, COMMIT)
    assert reference["gain_sigma_pct"] == pytest.approx(100 * gains.std(ddof=1) / gains.mean(), rel=1e-4)
    assert reference["samples"] == 30
    assert reference["corner"] == "tt_3v3_27c"
    assert reference["commit"] == COMMIT
    assert reference["command"] == " ".join(COMMAND)
    assert "do not edit" in reference["generated"]

    path = tmp_path / "column_spread.json"
    path.write_text(json.dumps(reference))
    assert column_spread.read_reference(path) == pytest.approx(reference["gain_sigma_pct"])


def test_reference_needs_every_sample(tmp_path):
    write_samples(tmp_path, 7.9 + 0.001 * np.arange(29))
    with pytest.raises(column_spread.SpreadError):
        column_spread.reference(tmp_path, COMMAND, COMMIT)


GOOD = {"generated": "by make column-spread-reference", "command": " ".join(COMMAND), "corner": "tt_3v3_27c",
        "commit": COMMIT, "samples": 30, "gain_sigma_pct": 0.0437}


@pytest.mark.parametrize("text", [
    None,
    "",
    "{\"corner\": ",
    "[0.0437]",
    json.dumps({key: value for key, value in GOOD.items() if key != "commit"}),
    json.dumps(GOOD | {"corner": "ss_3v0_m40c"}),
    json.dumps(GOOD | {"samples": 8}),
    json.dumps(GOOD | {"commit": "temporary"}),
    json.dumps(GOOD | {"gain_sigma_pct": "0.0437"}),
    json.dumps(GOOD | {"gain_sigma_pct": 0}),
    json.dumps(GOOD | {"gain_sigma_pct": float("nan")}),
])
def test_missing_or_garbled_reference_fails(tmp_path, text):
    path = tmp_path / "column_spread.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(column_spread.SpreadError):
        column_spread.read_reference(path)


def test_model_bench_compares_at_tt_only(tmp_path, monkeypatch, capsys):
    from benches.model_bench import column_comparison

    monkeypatch.chdir(tmp_path)
    column_comparison("ss_3v0_m40c", 0.0005)
    assert capsys.readouterr().out.startswith("# ")
    with pytest.raises(column_spread.SpreadError):
        column_comparison("tt_3v3_27c", 0.0005)

    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "column_spread.json").write_text(json.dumps(GOOD))
    column_comparison("tt_3v3_27c", 0.0005)
    assert "cg_sigma_to_column = 1.14416\n" in capsys.readouterr().out
