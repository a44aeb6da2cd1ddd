"""Writes model/typical.json, the typical range ratio that the other corners are held to.

Run from the project's root: python3 -m model.reference
"""

import json
import subprocess
import sys
from pathlib import Path

CORNER = "tt_3v3_27c"
RUN = Path("build/model_reference")
TARGET = Path("model/typical.json")


def main():
    subprocess.run(["signoff", "sim", "signoff/readout.toml", "model", "--corner", CORNER, "--out", str(RUN)],
                   check=True)
    found = sorted(RUN.glob(f"**/model/{CORNER}/model_parameters.json"))
    if len(found) != 1:
        sys.exit(f"{len(found)} parameter files of the typical model run under {RUN}")
    parameters = json.loads(found[0].read_text())
    reference = {
        "generated_by": "python3 -m model.reference, from the model bench at " + CORNER,
        "corner": CORNER,
        "range_ratio": parameters["range_ratio"],
    }
    TARGET.write_text(json.dumps(reference, indent=1) + "\n")
    print(f"{TARGET}: range ratio {parameters['range_ratio']:.5f} at {CORNER}")


if __name__ == "__main__":
    main()
