"""Waveform files written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def load(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of numpy arrays keyed by vector name in lower case, as
    SPICE names are not case-sensitive. Any missing file,
    header, value or column is an error, never an empty result.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector names {names}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} values for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def require(waves, *names):
    """The named vectors, or an error naming those that are missing."""
    names = [name.lower() for name in names]
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveformError(f"missing vectors {missing}; have {sorted(waves)}")
    return [waves[name] for name in names]
