"""Parameters of the behavioural column model (model/column.sv) from a run's records.

Run from the project's root:
    python3 -m model.export_sv RUN_FOLDER OUTPUT [--revision REV] [--records FOLDER]

RUN_FOLDER is a signoff run whose model bench left model_parameters.json at
tt_3v3_27c, ss_3v0_m40c and ff_3v6_85c, and whose noise bench ran once (at
ss_3v0_m40c and 85 C in a whole run). OUTPUT is the include file that the model
reads, model/column_parameters.svh. REV is the revision on which the run was
made, named in the file's first lines; by default that of the working tree (git
describe --always --dirty), which is the run's when the run was just made.

With --records, the records that the file comes from are also written to FOLDER
in the run's layout, trimmed to what the generator reads, so that a test can
write the file again from them (tests/cases/behavioural_run).

For each corner the file holds:
  - CDS against charge in each range, from a 1 nA ramp of the Python model
    (model.column.ramp), which has the detector's forward current and so the
    full-well clamp, on a uniform charge grid that ends past the full well;
  - the dark offset, the model bench's dark frame CDS (high gain);
  - the levels of a read: column level, hold share and buffer gain;
  - the read noise of a Fowler-N CDS for N = 1, 2, 4 and 8 in volts at the
    output: the Python model's figures from the noise bench's shares at the
    sequencer's own sampling instants, times the noise bench's chain gain. The
    noise bench runs at one corner, so its figure serves every corner as a bound.
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.model_bench import VRST_V
from benches.sequence import row_timing
from model import column, noise, sweeps
from readout import measure

# Charge grid of each range's table: TABLE_POINTS points from zero, the last past
# the full well of the 1 nA ramp at every corner
TABLE_POINTS = 401
STEP_E = {"high": 500.0, "low": 1500.0}
RAMP_A = sweeps.RAMP_A

# The references as the benches feed them
VPRE_V = sweeps.PRECHARGE_V
IREF_A = 1e-6

FOWLER_READS = (1, 2, 4, 8)


class ExportError(ValueError):
    pass


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise ExportError("git describe gave no revision; name one with --revision")
    return done.stdout.strip()


def cds_table(corner, range_):
    """CDS at the output against charge, and the ramp's full well, for one range."""
    charge = STEP_E[range_] * np.arange(TABLE_POINTS)
    signal = column.ramp(corner.node, corner.chain, RAMP_A, charge, range_)
    well = measure.full_well(charge, signal)
    if well > 0.9 * charge[-1]:
        raise ExportError(f"{corner.name}, {range_} gain: the table ends at {charge[-1]:.0f} e-, "
                          f"not past the full well of {well:.0f} e-")
    return signal, well


def noise_volts(run):
    """Noise bench folder, chain gain in V/e-, and sigma in V of a Fowler-N CDS for
    each N of FOWLER_READS from the model's row at the sequencer's own CDS interval."""
    where, figures = sweeps.noise_figures(run)
    timing = row_timing()
    rows = [row for row in sweeps.read_noise_sweep(figures, timing)
            if abs(row[0] - timing.cds_interval_s) < 1e-9]
    if len(rows) != 1:
        raise ExportError(f"the model's read-noise sweep has no row at the sequencer's CDS interval of "
                          f"{1e6 * timing.cds_interval_s:g} us")
    if tuple(sweeps.FOWLER_READS) != FOWLER_READS:
        raise ExportError(f"the sweep's Fowler reads are {sweeps.FOWLER_READS}, not {FOWLER_READS}")
    gain = 1e-6 * figures["chain_gain_uv_e"]
    return where, gain, [gain * value for value in rows[0][1]], rows[0][1]


def number(value):
    """A real literal of SystemVerilog with 8 significant digits."""
    return f"{float(value):.7e}"


def corner_block(corner, tables, noise_v, first):
    parameters = corner.parameters
    lines = [f"        {'if' if first else 'end else if'} (name == \"{corner.name}\") begin",
             f"            hg_step_e = {number(STEP_E['high'])};",
             f"            lg_step_e = {number(STEP_E['low'])};",
             f"            offset_v = {number(parameters['frame_cds_v'][0])};",
             f"            column_v = {number(parameters['column_v'])};",
             f"            share = {number(parameters['share'])};",
             f"            buffer_gain = {number(parameters['buffer_gain'])};"]
    lines += [f"            noise_v[{index}] = {number(value)};" for index, value in enumerate(noise_v)]
    for name, range_ in (("hg_cds", "high"), ("lg_cds", "low")):
        values = tables[range_][0]
        for start in range(0, TABLE_POINTS, 4):
            lines.append("            " + " ".join(
                f"{name}[{index}] = {number(values[index])};" for index in range(start, min(start + 4, TABLE_POINTS))))
    return lines


def render(run, command, rev):
    corners = sweeps.find_corners(run)
    where, gain, noise_v, noise_e = noise_volts(run)
    tables = {name: {range_: cds_table(corners[name], range_) for range_ in ("high", "low")}
              for name in sweeps.CORNERS}
    lines = [
        f"// Generated by `{command}`",
        f"// from the records of the run in {run}, made on revision {rev}. Do not edit.",
        "//",
        "// Included inside module column (model/column.sv). Each corner's CDS tables are the",
        "// Python model's 1 nA ramp from its model bench's parameters, with the detector's",
        "// forward clamp, on a grid of hg_step_e or lg_step_e electrons from zero; the offset",
        "// is the model bench's dark frame CDS in high gain; the read noise in volts at the",
        f"// output is the model's Fowler-N figure from the noise bench at {where}",
        f"// ({', '.join(f'N = {reads} {value:.3f} e-' for reads, value in zip(FOWLER_READS, noise_e))})",
        f"// times that bench's chain gain of {1e6 * gain:.4f} uV/e-, and serves every corner as a bound.",
        "//",
        "// Full well of the ramp (e-), high and low gain:",
        *(f"//   {name}: {tables[name]['high'][1]:.0f}, {tables[name]['low'][1]:.0f}" for name in sweeps.CORNERS),
        "",
        f"localparam int  TABLE_POINTS = {TABLE_POINTS};",
        f"localparam real VRST_V = {number(VRST_V)};",
        f"localparam real VPRE_V = {number(VPRE_V)};",
        f"localparam real IREF_A = {number(IREF_A)};",
        "",
        "real hg_step_e, lg_step_e;",
        "real hg_cds [0:TABLE_POINTS-1];",
        "real lg_cds [0:TABLE_POINTS-1];",
        "real offset_v, column_v, share, buffer_gain;",
        "real noise_v [0:3];",
        "",
        "// A chain of string comparisons, as Icarus Verilog 13 matches a string parameter",
        "// against case items of another length wrongly",
        "task automatic load_parameters(input string name);",
        "    begin",
    ]
    for index, name in enumerate(sweeps.CORNERS):
        lines += corner_block(corners[name], tables[name], noise_v, index == 0)
    lines += [
        "        end else begin",
        "            $fatal(1, \"column: no parameters for corner %s\", name);",
        "        end",
        "    end",
        "endtask",
    ]
    return "\n".join(lines) + "\n"


# What the generator reads of the records
MODEL_KEYS = ("corner", "temp_c", "vdd", "reset_v", "common_v", "column_v", "share", "buffer_gain", "frame_cds_v",
              "gain_sigma", "level_v", "own_high_f", "own_low_f", "follower_gain", "transfer_in_v", "transfer_out_v")
NOISE_FIGURES = ("read_noise_e", "chain_gain_uv_e", "holds_dark_e", "select_precharge_e", *sweeps.SHARES,
                 *(f"{share}_{kind}_e" for share in noise.SIDES for kind in noise.KINDS),
                 *(f"{share}_flicker_1hz_e2" for share in noise.SIDES))


def write_records(run, folder):
    """The run's records that render reads, trimmed, in the run's layout under folder."""
    for name, corner in sweeps.find_corners(run).items():
        target = Path(folder, "spec", "model", name)
        target.mkdir(parents=True, exist_ok=True)
        missing = [key for key in MODEL_KEYS if key not in corner.parameters]
        if missing:
            raise ExportError(f"{name}: no {', '.join(missing)} in the model parameters")
        (target / "model_parameters.json").write_text(
            json.dumps({key: corner.parameters[key] for key in MODEL_KEYS}, indent=1) + "\n")
    where, _ = sweeps.noise_figures(run)
    log = Path(run, "spec", "noise", where, "command.log")
    kept = [line for line in log.read_text().splitlines() if line.split("=")[0].strip() in NOISE_FIGURES]
    target = Path(folder, "spec", "noise", where)
    target.mkdir(parents=True, exist_ok=True)
    (target / "command.log").write_text("\n".join(kept) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.export_sv", description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--revision", help="revision on which the run was made, by default the working tree's")
    parser.add_argument("--records", type=Path, help="folder to write the records that the file comes from")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m model.export_sv", *argv])
    text = render(arguments.run, command, arguments.revision or revision())
    arguments.output.write_text(text)
    if arguments.records:
        write_records(arguments.run, arguments.records)
    print(f"wrote {arguments.output} from {arguments.run}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ExportError, sweeps.SweepError, measure.MeasurementError, ValueError) as error:
        sys.exit(f"error: {error}")
