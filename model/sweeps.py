"""Photon transfer and linearity sweeps of the model, from the parameters of a run.

Run from the project's root: python3 -m model.sweeps [RUN_FOLDER]
RUN_FOLDER is a signoff run (build/signoff/readout by default) whose model bench
left model_parameters.json at each corner.
"""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.fowler import fowler_row, row_instants
from benches.sequence import row_timing
from model import Chain, Detector, Node
from model import column, mismatch, noise
from readout import measure
from readout.records import logged_figures, table

DETECTOR = Path("benches/detector.spice")
DOC = Path("doc")
GENERATED = DOC / "generated"
CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")

# Ramp as in the ramp bench: 1 nA up to a fixed 600 ke-
RAMP_A = 1e-9
RAMP_E = 600e3

HOLD_SIDE_UM = mismatch.HOLD_SIDE_UM
PRECHARGE_V = 0.5

# Shares of the noise bench, which the model takes as they are
SHARES = ("noise_follower_thermal_e", "noise_follower_flicker_e", "noise_holds_e", "noise_select_e", "noise_buffer_e",
          "noise_reset_e")

# Read noise against samples a group and integration time (last reset sample to
# first signal sample)
FOWLER_READS = (1, 2, 4, 8)
INTEGRATION_S = (24e-6, 100e-6, 1e-3, 10e-3, 100e-3)


class SweepError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    folder: Path
    node: Node
    chain: Chain
    parameters: dict


def load_corner(path):
    data = json.loads(Path(path).read_text())
    try:
        node = Node(level_v=np.array(data["level_v"]), own_high_f=np.array(data["own_high_f"]),
                    own_low_f=np.array(data["own_low_f"]), follower_gain=np.array(data["follower_gain"]),
                    transfer_in_v=np.array(data["transfer_in_v"]), transfer_out_v=np.array(data["transfer_out_v"]),
                    reset_v=data["reset_v"], common_v=data["common_v"],
                    detector=Detector.from_spice(DETECTOR), temp_c=data["temp_c"])
        chain = Chain(share=data["share"], buffer_gain=data["buffer_gain"])
    except KeyError as missing:
        raise SweepError(f"{path}: no {missing}") from None
    if "gain_sigma" not in data:
        raise SweepError(f"{path}: no gain_sigma")
    return Corner(data["corner"], Path(path).parent, node, chain, data)


def find_corners(run):
    corners = {}
    for path in sorted(Path(run).glob("spec/model/*/model_parameters.json")):
        corner = load_corner(path)
        corners[corner.name] = corner
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SweepError(f"{run}: no model parameters at {', '.join(missing)}")
    return corners


def noise_figures(run):
    logs = sorted(Path(run).glob("spec/noise/*/command.log"))
    if len(logs) != 1:
        raise SweepError(f"{run}: {len(logs)} noise bench logs")
    figures = logged_figures(logs[0])
    missing = [name for name in (*SHARES, "read_noise_e", "chain_gain_uv_e") if name not in figures]
    if missing:
        raise SweepError(f"{logs[0]}: no {', '.join(missing)}")
    return logs[0].parent.name, figures


# Model figures

def read_noise_sweep(figures, timing):
    """Read noise in e- rms at each integration time (rows) and samples a group
    (columns), with the parts of the node's currents and of the dark current
    alone at one sample, from the noise bench's shares re-weighted for the
    instants of each row."""
    try:
        parts = noise.parts_from_figures(figures)
    except noise.NoiseModelError as error:
        raise SweepError(f"noise bench: {error}") from None
    if "holds_dark_e" not in figures:
        raise SweepError("noise bench: no holds_dark_e")
    plain = noise.SideInstants.of(row_instants(timing))
    currents = [noise.Part(part.name, part.side, 0, 0, 0, part.integrating_e) for part in parts]
    dark = [noise.Part("dark", "hold", 0, 0, 0, figures["holds_dark_e"])]
    table = []
    for integration in INTEGRATION_S:
        rows = {reads: noise.SideInstants.of(row_instants(fowler_row(timing, reads, integration)))
                for reads in FOWLER_READS}
        totals = [noise.read_noise_at(parts, plain, rows[reads]) for reads in FOWLER_READS]
        table.append((integration, totals, noise.read_noise_at(currents, plain, rows[1]),
                      noise.read_noise_at(dark, plain, rows[1])))
    return table


def linearity(corner, range_):
    """Charge, CDS and incremental gain of a ramp to RAMP_E, with full well and nonlinearity."""
    charge = np.linspace(0.0, RAMP_E, 1201)
    signal = column.ramp(corner.node, corner.chain, RAMP_A, charge, range_)
    grid, incremental = measure.incremental_gain(charge, signal)
    well = measure.full_well(charge, signal)
    return charge, signal, grid, incremental, well, measure.nonlinearity_pct(charge, signal, well)


def figures(corner):
    node, chain = corner.node, corner.chain
    *_, well, nonlinearity = linearity(corner, "low")
    *_, well_high, _ = linearity(corner, "high")
    hold_sigma = mismatch.mim_sigma(HOLD_SIDE_UM, HOLD_SIDE_UM)
    column_v = float(node.column(node.reset_v))
    return {
        "c0_ff": 1e15 * node.capacitance(node.reset_v, "high"),
        "cg_ff": 1e15 * node.own(node.reset_v, "high"),
        "clg_node_ff": 1e15 * node.capacitance(node.reset_v, "low"),
        "follower_gain": node.gain(node.reset_v),
        "hold_share": chain.share,
        "buffer_gain": chain.buffer_gain,
        "cg_hg_uv_e": 1e6 * column.small_signal_gain(node, chain, "high"),
        "cg_lg_uv_e": 1e6 * column.small_signal_gain(node, chain, "low"),
        "cg_hg_frame_uv_e": 1e6 * corner.parameters["cg_hg_model_v_e"],
        "cg_hg_transistor_uv_e": 1e6 * corner.parameters["cg_hg_transistor_v_e"],
        "range_ratio": column.range_ratio(node, chain),
        "full_well_ke": well / 1e3,
        "hg_full_well_ke": well_high / 1e3,
        "nonlinearity_pct": nonlinearity,
        "offset_uv": 1e6 * mismatch.offset_sigma_v(column_v, PRECHARGE_V, chain.share, chain.buffer_gain, hold_sigma),
        "gain_sigma_pct": 100 * corner.parameters["gain_sigma"],
    }


# Plots

def source_note(figure, run):
    figure.text(0.01, 0.005, f"model parameters from the model bench of the run in {run}", fontsize=6, color="grey")


def photon_transfer(corner, read_noise_e, wells, path, run):
    """wells: full well in ke- of each range, from the corner's figures."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    noise_v = read_noise_e * column.small_signal_gain(corner.node, corner.chain, "high")
    charge = np.geomspace(10.0, RAMP_E, 600)
    figure, axes = plt.subplots(figsize=(6, 4.2))
    for range_, colour in (("high", "tab:blue"), ("low", "tab:red")):
        signal = column.ramp(corner.node, corner.chain, RAMP_A, charge, range_)
        gain = np.gradient(signal, charge)
        variance = gain**2 * charge + noise_v**2
        axes.loglog(signal, variance, color=colour, label=f"{range_} gain, full well {wells[range_]:.0f} ke-")
    axes.axhline(noise_v**2, color="grey", linestyle=":",
                 label=f"read noise {read_noise_e:.1f} e- ({1e6 * noise_v:.0f} uV), worst corner")
    axes.set_xlabel("mean CDS signal at the output (V)")
    axes.set_ylabel("variance (V$^2$)")
    axes.set_title(f"Photon transfer, model at {corner.name}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    source_note(figure, run)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def linearity_plot(corners, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for (name, corner), style in zip(corners.items(), ("-", "--", ":")):
        charge, signal, grid, incremental, well, _ = linearity(corner, "low")
        top.plot(charge / 1e3, signal, "k", linestyle=style, label=name)
        start = np.interp(0.06 * well, grid, incremental)
        bottom.plot(grid / 1e3, 100 * incremental / start, "k", linestyle=style, label=f"{name}, full well {well / 1e3:.0f} ke-")
    bottom.axhline(90, color="tab:red", linewidth=0.8)
    top.set_ylabel("CDS signal (V)")
    bottom.set_ylabel("incremental gain (% of 6% point)")
    bottom.set_xlabel("charge (ke-)")
    bottom.set_ylim(0, 110)
    top.set_title("Low-gain linearity, model (1 nA ramp)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    source_note(figure, run)
    figure.savefig(path, dpi=90)
    plt.close(figure)


# Table

LABELS = [
    ("c0_ff", "C_0 at the reset level", "fF", 2),
    ("cg_ff", "C_G (node without detector)", "fF", 2),
    ("clg_node_ff", "Low-gain node", "fF", 1),
    ("follower_gain", "Follower gain", "", 4),
    ("hold_share", "Hold to bus share", "", 4),
    ("buffer_gain", "Buffer gain", "", 4),
    ("cg_hg_uv_e", "High-gain gain, small signal", "uV/e-", 3),
    ("cg_lg_uv_e", "Low-gain gain, small signal", "uV/e-", 3),
    ("cg_hg_frame_uv_e", "High-gain gain, 6 ke- frame (model)", "uV/e-", 3),
    ("cg_hg_transistor_uv_e", "High-gain gain, 6 ke- frame (transistors)", "uV/e-", 3),
    ("range_ratio", "Range ratio", "", 3),
    ("full_well_ke", "Low-gain full well, 1 nA ramp", "ke-", 0),
    ("hg_full_well_ke", "High-gain full well, 1 nA ramp", "ke-", 0),
    ("nonlinearity_pct", "Low-gain nonlinearity", "%", 2),
    ("offset_uv", "Column offset sigma from the holds", "uV", 1),
    ("gain_sigma_pct", "High-gain gain sigma (holds, reset level, follower, node)", "%", 3),
]


def integration_label(seconds):
    return f"{1e3 * seconds:g} ms" if seconds >= 1e-3 else f"{1e6 * seconds:g} us"


def write_table(results, sweep, run, noise_run, path):
    rows = [[label, unit, *(f"{results[name][key]:.{digits}f}" for name in CORNERS)]
            for key, label, unit, digits in LABELS]
    lines = [f".. Generated by `make model` (python3 -m model.sweeps) from {run}. Do not edit.", "",
             f"Model figures from the parameters that the model bench wrote in {run}, at each corner.", ""]
    lines += table(rows, ["Figure", "Unit", *CORNERS])
    lines += ["", f"High-gain read noise in e- rms against samples a group (N) and integration time, from the "
              f"noise bench's shares by device ({noise_run}), each split into its white, 1/f and node-current "
              f"parts and re-weighted for the sampling instants of the row. It is an estimate from .noise plus "
              f"sampled kT/C. Rows of N > 1 are laid out from the sequencer's one-sample row "
              f"for each integration time, and at 40 integration ticks they sample at the instants of the "
              f"sequencer's own Fowler rows.", ""]
    rows = [[integration_label(integration), *(f"{value:.2f}" for value in totals), f"{currents:.2f}", f"{dark:.2f}"]
            for integration, totals, currents, dark in sweep]
    lines += table(rows, ["Integration", *(f"N = {reads}" for reads in FOWLER_READS), "Node currents, N = 1",
                          "of which dark current"])
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/readout")
    corners = find_corners(run)
    noise_run, shares = noise_figures(run)
    read_noise = noise.total_e({name: shares[name] for name in SHARES})
    sweep = read_noise_sweep(shares, row_timing())
    results = {name: figures(corners[name]) for name in CORNERS}
    GENERATED.mkdir(parents=True, exist_ok=True)
    write_table(results, sweep, run, noise_run, GENERATED / "model.rst")
    typical = results["tt_3v3_27c"]
    photon_transfer(corners["tt_3v3_27c"], read_noise,
                    {"high": typical["hg_full_well_ke"], "low": typical["full_well_ke"]}, DOC / "photon_transfer.png", run)
    linearity_plot({name: corners[name] for name in CORNERS}, DOC / "linearity.png", run)
    for name in CORNERS:
        print(name, ", ".join(f"{key} {value:.4g}" for key, value in results[name].items()))
    print(f"read noise {read_noise:.4g} e- from the noise bench's shares ({noise_run})")
    for integration, totals, currents, dark in sweep:
        print(f"integration {integration_label(integration)}: "
              + ", ".join(f"N = {reads} {value:.4g} e-" for reads, value in zip(FOWLER_READS, totals))
              + f", node currents {currents:.4g} e-, dark current {dark:.4g} e-")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SweepError, ValueError) as error:
        sys.exit(f"error: {error}")
