import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_cosim_wrapper_bit_order_and_row_timing():
    result = subprocess.run(["make", "-s", "test-rtl"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS: tb_sequencer_cosim" in result.stdout
