"""Sequencer logic bench: the Verilator self-checking bench and the Icarus reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parent.parent
RTL = "rtl/sequencer.sv"
BENCH = "tests/rtl/tb_sequencer.sv"
RESET_BENCH = "tests/rtl/tb_sequencer_reset.sv"
JOBS = 2


class LogicError(Exception):
    pass


def figure(text, name):
    """The integer on the one line 'name = N' of a simulation's output."""
    values = []
    for line in text.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=(.*)$", line)
        if match:
            values.append(match.group(1).strip())
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"unreadable figure '{name} = {values[0]}'")
    return int(values[0])


def run(command, log):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} cannot run: {error}") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise LogicError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def simulate(command, log, name):
    # The figure goes to stdout alone, so that it is read once. The rest of the
    # simulation's output, mismatches included, is echoed to stderr.
    output = run(command, log)
    value = figure(output, name)
    for line in output.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\s*=", line):
            print(line, file=sys.stderr)
    return name, value


def model_bench(work):
    build = work / "verilator"
    run(
        ["verilator", "--binary", "--timing", "--top-module", "tb_sequencer", "--Mdir", str(build),
         "--build-jobs", str(JOBS), "-o", "tb_sequencer", RTL, BENCH],
        work / "tb_sequencer.build.log",
    )
    return simulate([str(build / "tb_sequencer")], work / "tb_sequencer.log", "failures")


def reset_test(work):
    image = work / "tb_sequencer_reset.vvp"
    run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_sequencer_reset", "-o", str(image), RTL, RESET_BENCH],
        work / "tb_sequencer_reset.build.log",
    )
    return simulate(["vvp", "-n", str(image)], work / "tb_sequencer_reset.log", "reset_unknowns")


def main():
    work = Path(os.path.abspath(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    # A figure is printed only for a bench that built and ran to its end.
    errors = []
    for bench in (model_bench, reset_test):
        try:
            name, value = bench(work)
            print(f"{name} = {value}")
        except LogicError as error:
            errors.append(str(error))
    for error in errors:
        print(f"logic: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
