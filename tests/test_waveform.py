from pathlib import Path

import numpy as np
import pytest

from readout import waveform

CASES = Path(__file__).parent / "cases"


def test_load_reads_named_vectors():
    waves = waveform.load(CASES / "wrdata_good.txt")
    assert sorted(waves) == ["time", "v(colr)", "v(out)"]
    assert np.allclose(waves["v(out)"], [1.2, 1.1, 1.0])
    assert waves["time"][1] == pytest.approx(1e-6)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_bad_files_fail(name):
    with pytest.raises(waveform.WaveformError):
        waveform.load(CASES / name)


def test_missing_vector_fails():
    waves = waveform.load(CASES / "wrdata_good.txt")
    with pytest.raises(waveform.WaveformError, match="v\\(cols\\)"):
        waveform.require(waves, "v(out)", "v(cols)")
