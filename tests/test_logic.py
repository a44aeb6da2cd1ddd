import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.logic import LogicError, figure

VERILATOR_END = """compared 201509 samples
failures = 0
- tests/rtl/tb_sequencer.sv:349: Verilog $finish
"""


def test_figure_read_among_simulator_lines():
    assert figure(VERILATOR_END, "failures") == 0
    assert figure("FAIL random: shs is 1, expected 0\nfailures = 4707\n", "failures") == 4707


def test_other_names_are_not_read():
    assert figure("reset_unknowns = 3\nfailures = 1\n", "failures") == 1


@pytest.mark.parametrize(
    "text",
    [
        "",
        "compared 201509 samples\n",
        "failures = \n",
        "failures = x\n",
        "failures = -1\n",
        "failures = 2.5\n",
        "failures = 3 4\n",
        "failures = 0\nfailures = 0\n",
        "fail\x00ures = 0\n",
    ],
)
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(LogicError):
        figure(text, "failures")


@pytest.mark.parametrize("fault", ["signal_sample_late", "fowler_wrong_hold"])
def test_planted_sequencer_fault_fails_the_logic_bench(tmp_path, fault):
    root = Path(__file__).resolve().parent.parent
    copy = tmp_path / "project"
    patch_name = f"tests/faults/{fault}.patch"
    for name in ("rtl/sequencer.sv", "tests/rtl/tb_sequencer.sv", "tests/rtl/tb_sequencer_reset.sv",
                 "benches/logic.py", patch_name):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, copy / name)
    with open(copy / patch_name) as patch:
        applied = subprocess.run(["patch", "-p1"], stdin=patch, cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "logic")}
    done = subprocess.run([sys.executable, "benches/logic.py"], cwd=copy, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "failures") > 0
    assert figure(done.stdout, "reset_unknowns") == 0
