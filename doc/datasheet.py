"""Tables and plots of the datasheet, from the records of the last whole runs.

Run from the project's root: python3 -m doc.datasheet [READOUT_RUN [TILE_RUN]]
"""

import json
import re
import sys
from pathlib import Path

import numpy as np

from benches.sequence import SequenceError, row_timing
from readout.records import RecordError, bench_figures, number, read_values, span, table

DOC = Path("doc")
GENERATED = DOC / "generated"
CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")
LIMITS = Path("signoff/readout.limits.toml")
TILE_LIMITS = Path("signoff/tile.toml")
PENDING = Path("signoff/pending")
SOURCE = DOC / "datasheet_source.rst"
DATASHEET = DOC / "datasheet.rst"
INCLUDE = re.compile(r"^\.\. include:: (\S+)\n", re.M)
# a comment, not a directive, target or substitution
COMMENT = re.compile(r"^\.\. (?![\w-]+::|_|\[|\|)")

# Where each bench's figures come from
SOURCES = {
    "column": "extracted tile, other blocks schematic",
    "fowler": "extracted tile, other blocks schematic",
    "ramp": "extracted tile, other blocks schematic",
    "noise": "extracted tile, other blocks schematic",
    "capture": "extracted tile, other blocks schematic",
    "loop": "schematic",
    "model": "model, from block runs on the extracted tile",
    "logic": "RTL",
    "flow": "routed layout (stock flow)",
    "tile_node": "extracted tile",
    "crosstalk": "extracted tile",
    "behavioural": "behavioural model against the extracted tile, other blocks schematic",
}

# Benches that no corner bears on, whose rows signoff files under the typical corner
NO_CORNERS = ("logic", "flow")

# Secondary figures: bench, figure, label, unit, digits
SECONDARY = [
    ("ramp", "c0_ff", "High-gain node C_0 at 0.9 V detector bias", "fF", 2),
    ("ramp", "cg_ff", "Node without the detector, C_G", "fF", 2),
    ("ramp", "follower_gain", "Follower gain", "", 3),
    ("column", "cg_lg_uv_e", "Low-gain conversion gain", "uV/e-", 3),
    ("column", "range_ratio", "Range ratio, high over low gain", "", 2),
    ("model", "range_ratio", "Range ratio, small signal", "", 3),
    ("model", "hold_share", "Hold to bus share", "", 4),
    ("loop", "ugf_mhz", "Buffer unity-gain frequency", "MHz", 2),
    ("loop", "settle_us", "Buffer settling, 1 V to 0.1 mV", "us", 2),
    ("fowler", "cg_fowler4_uv_e", "High-gain gain, mean of the Fowler-4 reads", "uV/e-", 3),
    ("column", "power_mw", "Supply power", "mW", 3),
]


class DatasheetError(ValueError):
    pass


def read_limits(path=LIMITS):
    import tomllib

    data = tomllib.loads(Path(path).read_text())
    return {row["name"]: row for row in data.get("spec", [])}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def electrical(run, tile_run, limits, tile_limits):
    rows = []
    for values, rows_of in ((read_values(Path(run, "spec", "values.csv")), limits),
                            (read_values(Path(tile_run, "spec", "values.csv")), tile_limits)):
        for name, row in rows_of.items():
            rows.append(electrical_row(name, row, values.get(name), tile_run if rows_of is tile_limits else None))
    return table(rows, ["Row", "Limit", "Unit", "Min", "Typ", "Max", "From"])


def electrical_row(name, row, found, tile_run):
    bench = row["figure"].split(".")[0]
    if not found:
        return [name, limit_text(row), "", "not measured", "", "", bench]
    low, typical, high = span(found)
    sigma = row.get("statistic") == "sigma/mean"
    scale, digits = (100.0, 3) if sigma else (1.0, 3)
    unit = "%" if sigma else found[0][2]
    limit = f"at most {100 * row['max']:g} %" if sigma else limit_text(row)
    worst = ", ".join(sorted({where for where, _, _ in found}))
    where = "tile configuration" if tile_run else ("" if bench in NO_CORNERS else f"at {worst}")
    return [name + (" (stretch)" if row.get("stretch") else ""), limit, unit,
            number(low * scale, digits), number(None if typical is None else typical * scale, digits),
            number(high * scale, digits), f"{SOURCES.get(bench, bench)}; {bench} bench {where}".rstrip()]


def reset_level(run):
    """Level that the reset leaves on int at each corner, from the column bench."""
    runs = bench_figures(run, "column")
    rows = []
    for corner in CORNERS:
        figures = runs.get(corner, {})
        if "reset_pedestal_mv" not in figures or "detector_bias_v" not in figures:
            raise DatasheetError(f"{run}: the column bench printed no reset level at {corner}")
        rows.append([corner, f"{figures['reset_pedestal_mv']:.1f}", f"{figures['detector_bias_v']:.3f}"])
    return table(rows, ["Corner", "Pedestal above vrst (mV)", "Detector bias after reset (V)"])


def secondary(run):
    rows = []
    for bench, figure, label, unit, digits in SECONDARY:
        runs = bench_figures(run, bench)
        found = [(where, figures[figure]) for where, figures in runs.items() if figure in figures]
        if not found:
            raise DatasheetError(f"{run}: the {bench} bench printed no {figure}")
        low, typical, high = span(found)
        corners = ", ".join(where for where, _ in found)
        rows.append([label, unit, number(low, digits), number(typical, digits), number(high, digits),
                     f"{SOURCES[bench]}; {bench} bench at {corners}"])
    return table(rows, ["Figure", "Unit", "Min", "Typ", "Max", "From"])


def model_against_transistors(run):
    runs = bench_figures(run, "model")
    rows = []
    for corner in CORNERS:
        figures = runs.get(corner)
        if not figures or "cg_error_pct" not in figures:
            raise DatasheetError(f"{run}: no model figures at {corner}")
        rows.append([corner, f"{figures['cg_hg_model_uv_e']:.3f}", f"{figures['cg_hg_transistor_uv_e']:.3f}",
                     f"{figures['cg_error_pct']:.2f}", f"{figures['range_ratio']:.3f}",
                     f"{figures['range_ratio_dev_pct']:.2f}", f"{figures['cg_sigma_model_pct']:.3f}"])
    return table(rows, ["Corner", "Model (uV/e-)", "Transistors (uV/e-)", "Error (%)", "Range ratio",
                        "Ratio from typical (%)", "Gain sigma, model (%)"])


def verdicts(runs):
    rows = []
    for name, run in runs:
        report = Path(run, "report.json")
        if not report.is_file():
            raise DatasheetError(f"{report}: no such file")
        data = json.loads(report.read_text())
        rows.append([f"signoff/{name}.toml", data["verdict"]])
    return table(rows, ["Configuration", "Verdict of the last whole run"])


def open_items(run, limits):
    """Stretch rows missed, and every row of signoff/pending."""
    values = read_values(Path(run, "spec", "values.csv"))
    lines = []
    for name, row in limits.items():
        if not row.get("stretch"):
            continue
        found = values.get(name)
        if not found:
            lines.append(f"- {name} (stretch) was not measured.")
            continue
        worst = max(found, key=lambda item: item[1]) if "max" in row else min(found, key=lambda item: item[1])
        met = worst[1] <= row["max"] if "max" in row else worst[1] >= row["min"]
        if not met:
            lines.append(f"- {name} (stretch) is missed: {worst[1]:.3g} {worst[2]} at {worst[0]}, "
                         f"against {limit_text(row)}. It gates nothing.")
    pending = [line for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if pending:
        lines.append("- Open in signoff/pending:")
        lines += [f"  ``{line.strip()}``" for line in pending]
    else:
        lines.append("- signoff/pending holds no row.")
    return lines


def noise_plot(run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = bench_figures(run, "noise")
    if len(runs) != 1:
        raise DatasheetError(f"{run}: {len(runs)} noise runs")
    where, figures = next(iter(runs.items()))
    shares = {name[len("noise_"):-2].replace("_", " "): value for name, value in figures.items()
              if name.startswith("noise_") and name.endswith("_e")}
    if not shares or "read_noise_e" not in figures:
        raise DatasheetError(f"{run}: the noise bench printed no shares")
    names = sorted(shares, key=shares.get)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.barh(names, [shares[name] for name in names], color="tab:blue")
    axes.set_xlabel("e- rms at the node")
    axes.set_title(f"Read noise shares at {where}\n{figures['read_noise_e']:.2f} e- rms in all, "
                   "an estimate from .noise and sampled kT/C", fontsize=9)
    axes.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def timing_plot(path):
    """One row of the sequencer's outputs, from a short Icarus run of its RTL."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    timing = row_timing()
    names = ["rs", "rst_n_pix", "shr", "shs", "pre", "colr", "cols"]
    figure, axes = plt.subplots(figsize=(7, 2.8))
    ticks = np.arange(0, timing.row_ticks + 2)
    for index, name in enumerate(names):
        levels = np.array([timing.level(name, tick) for tick in ticks], dtype=float)
        base = (len(names) - 1 - index) * 1.5
        axes.step(ticks, base + levels, where="post", color="k", linewidth=1)
        axes.text(-1, base + 0.3, name, ha="right", va="center", fontsize=8)
    axes.set_yticks([])
    axes.set_xlim(-0.5, timing.row_ticks + 1.5)
    axes.set_xlabel(f"tick of {1e6 * timing.tick_s:g} us (row of {timing.row_ticks} ticks, "
                    f"CDS interval {1e6 * timing.cds_interval_s:g} us), from the RTL")
    axes.set_title("Row timing")
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# Read noise figures of the noise bench, by samples a group
AT_BENCH = {1: "read_noise_e", 4: "read_noise_fowler4_e", 8: "read_noise_fowler8_e"}


def mode_noise(run):
    """The noise bench's run name and figures, and the model's sweep of read
    noise against integration time and N from them."""
    from model.sweeps import SweepError, noise_figures, read_noise_sweep

    try:
        where, figures = noise_figures(run)
        sweep = read_noise_sweep(figures, row_timing())
    except SweepError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in AT_BENCH.values() if name not in figures]
    if missing:
        raise DatasheetError(f"the noise bench printed no {', '.join(missing)}")
    return where, figures, sweep


def modes(noise):
    """Row time, pixel rate and read noise of each Fowler mode. Times come from the
    sequencer's trace, the noise from the noise bench where it runs the mode and
    from the model elsewhere."""
    from model.sweeps import FOWLER_READS

    where, figures, sweep = noise
    model_row = sweep[0][1]
    plain = row_timing()
    rows = []
    for reads, (samples, modelled) in enumerate(zip(FOWLER_READS, model_row)):
        timing = row_timing(reads=reads)
        if timing.samples != samples:
            raise DatasheetError(f"reads = {reads} gave N = {timing.samples}, not {samples}")
        pixel_rate_khz = 1e-3 / (2 * samples * plain.read_interval_s)
        name = AT_BENCH.get(samples)
        read_noise = f"{figures[name]:.2f} (noise bench)" if name else f"{modelled:.2f} (model)"
        rows.append([str(reads), str(samples), str(timing.row_ticks), f"{1e6 * timing.row_s:g}",
                     f"{pixel_rate_khz:.1f}", read_noise, f"{modelled:.2f}"])
    return table(rows, ["reads", "N", "Row (ticks)", "Row (us)", "Pixel rate (kHz)",
                        f"Read noise (e- rms, {where})", "Model (e- rms)"])


def modes_plot(noise, path):
    """Read noise against integration time for each N, from the model, with the
    noise bench's figures at the bench's integration."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from model.sweeps import FOWLER_READS

    where, figures, sweep = noise
    times = np.array([integration for integration, _, _, _ in sweep])
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for column, samples in enumerate(FOWLER_READS):
        line, = axes.loglog(times * 1e3, [totals[column] for _, totals, _, _ in sweep], marker="o",
                            markersize=3, label=f"N = {samples}, model")
        name = AT_BENCH.get(samples)
        if name:
            axes.plot(times[0] * 1e3, figures[name], marker="s", markersize=7, fillstyle="none",
                      color=line.get_color(), linestyle="none")
    axes.plot([], [], marker="s", fillstyle="none", color="k", linestyle="none", label="noise bench")
    axes.set_xlabel("integration time (ms)")
    axes.set_ylabel("read noise (e- rms)")
    axes.set_title(f"High-gain read noise at {where}\nan estimate from .noise and sampled kT/C", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def assemble(source=SOURCE):
    """The datasheet with each included part written in its place, so that a plain
    viewer shows every table. Parts may include parts of their own, and their
    comment lines are left out."""
    title, rule, rest = expand(source).split("\n", 2)
    notice = (f".. Generated by `make datasheet` from {source.name} and the parts that it includes. Do not edit.\n\n"
              f"*Generated by* ``make datasheet`` *from* ``doc/{source.name}`` *and the records of the last whole runs.*\n")
    return f"{title}\n{rule}\n\n{notice}{rest}"


def expand(path, depth=0):
    if depth > 3:
        raise DatasheetError(f"{path}: includes nested too deep")

    def part(match):
        lines = expand(path.parent / match.group(1), depth + 1).splitlines()
        return "\n".join(line for line in lines if not COMMENT.match(line)).strip("\n") + "\n"

    return INCLUDE.sub(part, path.read_text())


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/readout")
    tile_run = Path(argv[2]) if len(argv) > 2 else Path("build/signoff/tile")
    limits = read_limits() | read_limits(Path("signoff/readout.toml"))
    tile_limits = read_limits(TILE_LIMITS)
    GENERATED.mkdir(parents=True, exist_ok=True)
    header = [f".. Generated by `make datasheet` (python3 -m doc.datasheet) from {run} and {tile_run}.",
              ".. Do not edit.", ""]
    noise = mode_noise(run)
    sections = {
        "electrical.rst": electrical(run, tile_run, limits, tile_limits),
        "reset_level.rst": reset_level(run),
        "secondary.rst": secondary(run),
        "model_against_transistors.rst": model_against_transistors(run),
        "verdicts.rst": verdicts([("readout", run), ("tile", tile_run)]),
        "open_items.rst": open_items(run, limits),
        "modes.rst": modes(noise),
    }
    for name, lines in sections.items():
        (GENERATED / name).write_text("\n".join(header + lines) + "\n")
    noise_plot(run, DOC / "noise_shares.png")
    timing_plot(DOC / "row_timing.png")
    modes_plot(noise, DOC / "read_noise_modes.png")
    DATASHEET.write_text(assemble())
    print(f"datasheet tables in {GENERATED} and {DATASHEET}, from {run} and {tile_run}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DatasheetError, RecordError, SequenceError, OSError, KeyError) as error:
        sys.exit(f"error: {error}")
