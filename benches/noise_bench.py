"""Noise bench: the reset capture run, then the noise deck at the pedestal it leaves."""

import os
from pathlib import Path

from benches import capture, noise_post
from benches.model_bench import includes, plate_names, simulate
from readout import report

DECK = Path("benches/noise.spice")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    found = capture.run(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]))
    print(f"# reset capture run: {capture.CHARGE_E} e- on int just after the reset's release, against a dark row")
    plates = [f"lsample_plate{index} plate_level {name} 1e15"
              for index, name in enumerate(plate_names(os.environ["SIGNOFF_NETLIST"], "xsample_tile"))]
    simulate("noise", folder, includes() + [
        f".param pedestal={found.pedestal_v:.6g}", f".param column_v={found.column_v:.6g}", *plates,
        f'.include "{DECK.resolve()}"'])
    noise_post.estimate(folder, folder / "noise.log", os.environ["SIGNOFF_NETLIST"], temp_c, found)


if __name__ == "__main__":
    report.run(main)
