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
