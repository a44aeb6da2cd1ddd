"""High-gain gain against the reset pedestal over the column bench's mismatch samples.

Run from the project's root after the column bench's samples at tt:
python3 -m benches.column_spread [RUN_FOLDER]
or, to run them and write model/column_spread.json (make column-spread-reference):
python3 -m benches.column_spread --reference [--jobs N]
"""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.reference import git
from readout.records import logged_figures

CORNER = "tt_3v3_27c"
SAMPLES = 30
RUN = Path("build/signoff/readout.sim.column")
REFERENCE = Path("model/column_spread.json")
GENERATED = "by make column-spread-reference (python3 -m benches.column_spread --reference); do not edit"


class SpreadError(ValueError):
    pass


def samples(run):
    """(sample, gain in uV/e-, pedestal in mV, detector bias in V) of each sample run."""
    found = []
    for folder in Path(run, "spec", "column").glob(f"{CORNER}_sample_*"):
        figures = logged_figures(folder / "post.log") if (folder / "post.log").is_file() else {}
        missing = [name for name in ("cg_hg_uv_e", "reset_pedestal_mv", "detector_bias_v") if name not in figures]
        if missing:
            raise SpreadError(f"{folder}: no {missing}")
        number = int(re.search(r"_sample_(\d+)$", folder.name).group(1))
        found.append((number, figures["cg_hg_uv_e"], figures["reset_pedestal_mv"], figures["detector_bias_v"]))
    if len(found) < 3:
        raise SpreadError(f"{run}: {len(found)} mismatch samples of the column bench at {CORNER}")
    return sorted(found)


def fit(gains, pedestals):
    """Gain against pedestal: slope in % of the mean gain per mV, correlation, and
    the gain sigma over mean, in %, with and without the fitted part."""
    gains, pedestals = np.asarray(gains), np.asarray(pedestals)
    mean = gains.mean()
    slope, offset = np.polyfit(pedestals, gains, 1)
    residual = gains - (offset + slope * pedestals)
    return {
        "gain_sigma_pct": 100 * gains.std(ddof=1) / mean,
        "slope_pct_per_mv": 100 * slope / mean,
        "correlation": float(np.corrcoef(pedestals, gains)[0, 1]),
        "residual_sigma_pct": 100 * residual.std(ddof=1) / mean,
    }


def reference(run, command, commit):
    """The reference that the model bench compares its gain sigma with."""
    rows = samples(run)
    if len(rows) != SAMPLES:
        raise SpreadError(f"{run}: {len(rows)} mismatch samples of the column bench at {CORNER}, expected {SAMPLES}")
    _, gains, pedestals, _ = np.array(rows).T
    return {
        "generated": GENERATED,
        "command": " ".join(command),
        "corner": CORNER,
        "commit": commit,
        "samples": len(rows),
        "gain_sigma_pct": fit(gains, pedestals)["gain_sigma_pct"],
    }


def read_reference(path=REFERENCE):
    """The column's gain sigma in % from the committed reference."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SpreadError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise SpreadError(f"{path}: not a reference")
    missing = [key for key in ("generated", "command", "corner", "commit", "samples", "gain_sigma_pct") if key not in data]
    if missing:
        raise SpreadError(f"{path}: no {missing}")
    if data["corner"] != CORNER or data["samples"] != SAMPLES:
        raise SpreadError(f"{path}: {data['samples']} samples at {data['corner']}, expected {SAMPLES} at {CORNER}")
    if not re.fullmatch(r"[0-9a-f]{40}", str(data["commit"])):
        raise SpreadError(f"{path}: no commit")
    sigma = data["gain_sigma_pct"]
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma <= 0:
        raise SpreadError(f"{path}: gain sigma {sigma!r}")
    return float(sigma)


def write_reference(jobs=None):
    # The commit is recorded, so the design that gave the samples must be committed.
    commit = git("rev-parse", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", f":!{REFERENCE}"):
        sys.exit("commit the design first: the reference names the commit that made it")

    command = ["signoff", "sim", "signoff/readout.toml", "column", "--corner", CORNER, "--samples", str(SAMPLES)]
    if jobs:
        command += ["-j", str(jobs)]
    subprocess.run(command, check=True)
    data = reference(RUN, command, commit)
    REFERENCE.write_text(json.dumps(data, indent=1) + "\n")
    print(f"{REFERENCE}: gain sigma {data['gain_sigma_pct']:.4f}% over {data['samples']} samples at {CORNER}, "
          f"commit {commit[:12]}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m benches.column_spread")
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("--reference", action="store_true", help=f"run the column's samples and write {REFERENCE}")
    parser.add_argument("--jobs", type=int, help="cores for signoff")
    args = parser.parse_args(argv[1:])
    if args.reference:
        write_reference(args.jobs)
        return

    run = args.run
    rows = samples(run)
    _, gains, pedestals, biases = np.array(rows).T
    print(f"{len(rows)} samples at {CORNER} from {run}")
    print(f"gain {gains.mean():.4f} uV/e-, pedestal {pedestals.mean():.2f} mV (sigma {pedestals.std(ddof=1):.2f} mV), "
          f"detector bias {biases.mean():.4f} V (sigma {1e3 * biases.std(ddof=1):.2f} mV)")
    for name, value in fit(gains, pedestals).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SpreadError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"error: {error}")
