"""Dark leakage of the integration node at three temperatures, and what it means for long integrations."""

import argparse
import math
import re
import sys
from pathlib import Path

from benches import printed
from benches.sequence import row_timing
from model import sweeps
from readout.records import table

CONFIG = "signoff/readout.toml"
BENCH = "drift"
OUT = Path("build/drift")
DOC = Path("doc/integrating/drift.rst")
COMMAND = "make drift"
CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")
TEMPS = (-40, 27, 85)
ELECTRON = 1.602177e-19
NOISE_INTEGRATIONS = (1e-3, 100e-3)
INJECTED_AA = 10
INJECTED_CORNER = "tt_3v3_27c"

# The kit's PSP 103 model adds a fixed 1e-15 S from drain to source in every transistor
# (GMIN in PSP103_macrodefs.include), whatever the simulator's gmin. Two of them, the
# reset and range PMOS, join the integration node, and each sees the pedestal, so
# below about 27 C this conductance is most of the simulated leakage.
PSP_GMIN_S = 1e-15
PSP_ON_NODE = 2


def command():
    return ["signoff", "sim", CONFIG, BENCH, "-j", "3", "--corner", ",".join(CORNERS),
            "--at", "temp=" + ",".join(str(temp) for temp in TEMPS), "--out", str(OUT / "run")]


def injected_command():
    return ["signoff", "sim", CONFIG, BENCH, "-j", "3", "--corner", INJECTED_CORNER,
            "--at", "temp=" + ",".join(str(temp) for temp in TEMPS), "--at", f"injected_aa={INJECTED_AA}",
            "--out", str(OUT / "injected")]


def condition(name, injected=False):
    """Corner and temperature of a run named by signoff, such as "tt_3v3_27c temp=-40".
    An injected run must also name the injected current, in either order."""
    corner, *pairs = name.split(" ")
    values = {}
    for pair in pairs:
        key, equals, value = pair.partition("=")
        if not equals or key in values:
            raise printed.PrintedError(f"run {name} is not a corner at a temperature")
        values[key] = value
    wanted = {"temp", "injected_aa"} if injected else {"temp"}
    if corner not in CORNERS or set(values) != wanted or not re.fullmatch(r"-?\d+(\.\d*)?", values["temp"]):
        raise printed.PrintedError(f"run {name} is not a corner at a temperature")
    if injected and not re.fullmatch(rf"{INJECTED_AA}(\.0*)?", values["injected_aa"]):
        raise printed.PrintedError(f"run {name} is not one with {INJECTED_AA} aA injected")
    return corner, float(values["temp"])


def by_condition(results, injected=False):
    return {condition(name, injected): figures for name, figures in results.items()}


def injected_rows(found, injected):
    """How much of a known current the floating node's 10 ms transient shows."""
    expected = INJECTED_AA * 1e-18 / ELECTRON
    rows = []
    for temp in TEMPS:
        base, more = found.get((INJECTED_CORNER, float(temp))), injected.get((INJECTED_CORNER, float(temp)))
        if not isinstance(base, dict) or not isinstance(more, dict) or any(
                "transient_e_s" not in figures for figures in (base, more)):
            rows.append([f"{temp} C", "no figures", "", ""])
            continue
        shift = more["transient_e_s"] - base["transient_e_s"]
        rows.append([f"{temp} C", transient(base['transient_e_s']), transient(more['transient_e_s']),
                     f"{100 * shift / expected:.0f}"])
    return rows


def cell(figures, key, digits):
    if figures is None:
        return "not run"
    if isinstance(figures, str):
        return "failed"
    if key not in figures:
        return f"no {key}"
    return f"{figures[key]:.{digits}f}" if digits is not None else f"{figures[key]:.3g}"


def faults(found):
    lines = []
    for (corner, temp), figures in sorted(found.items()):
        if isinstance(figures, str):
            lines.append(f"* {corner} at {temp:g} C: {figures}")
    for corner in CORNERS:
        for temp in TEMPS:
            if (corner, float(temp)) not in found:
                lines.append(f"* {corner} at {temp} C: not run")
    return lines


def drift_rows(found):
    rows = []
    for corner in CORNERS:
        row = [corner]
        for temp in TEMPS:
            row.append(cell(found.get((corner, float(temp))), "dark_e_s", 1))
        row.append(cell(found.get((corner, 27.0)), "c0_ff", 2))
        rows.append(row)
    return rows


def psp_gmin_e_s(figures):
    return PSP_ON_NODE * PSP_GMIN_S * 1e-3 * figures["pedestal_mv"] / ELECTRON


def without_gmin_rows(found):
    rows = []
    for corner in CORNERS:
        row = [corner]
        for temp in TEMPS:
            figures = found.get((corner, float(temp)))
            if not isinstance(figures, dict) or "dark_e_s" not in figures or "pedestal_mv" not in figures:
                row.append("no figures")
                continue
            row.append(f"{figures['dark_e_s'] - psp_gmin_e_s(figures):.1f}")
        rows.append(row)
    return rows


def check_rows(found):
    """The held leakage against gmin and against the floating node's own transient."""
    rows = []
    for corner in CORNERS:
        for temp in TEMPS:
            figures = found.get((corner, float(temp)))
            if not isinstance(figures, dict):
                continue
            try:
                rows.append([corner, f"{temp} C", f"{figures['drift_mv_s']:.4g}", f"{figures['gmin_low_dark_e_s']:.4g}",
                             f"{figures['level_mv']:.1f}", f"{figures['held_at_level_e_s']:.4g}",
                             transient(figures['transient_e_s']), f"{figures['detector_dark_e_s']:.3g}"])
            except KeyError as error:
                rows.append([corner, f"{temp} C", f"no {error.args[0]}", "", "", "", "", ""])
    return rows


def transient(rate):
    """A floating drift of exactly zero is a node that the transient did not move."""
    return "0, not resolved" if rate == 0 else f"{rate:.4g}"


def full_well_rows(found, wells):
    rows = []
    for corner in CORNERS:
        for range_, key in (("high", "hg_full_well_ke"), ("low", "full_well_ke")):
            row = [corner, range_, f"{wells[corner][key]:.0f}"]
            for temp in TEMPS:
                figures = found.get((corner, float(temp)))
                rate = figures.get("dark_e_s") if isinstance(figures, dict) else None
                if rate is None:
                    row.append("not run")
                elif rate <= 0:
                    row.append("never (drift against the signal)")
                else:
                    row.append(duration(1e3 * wells[corner][key] / rate))
            rows.append(row)
    return rows


def duration(seconds):
    if seconds >= 3600:
        return f"{seconds / 3600:.1f} h"
    if seconds >= 60:
        return f"{seconds / 60:.1f} min"
    return f"{seconds:.2g} s"


def noise_rows(records):
    noise_run, shares = sweeps.noise_figures(records)
    sweep = {integration: totals for integration, totals, _, _ in sweeps.read_noise_sweep(shares, row_timing())}
    rows = []
    for integration in NOISE_INTEGRATIONS:
        match = [totals for seconds, totals in sweep.items() if math.isclose(seconds, integration)]
        if len(match) != 1:
            raise printed.PrintedError(f"the model sweep holds no {sweeps.integration_label(integration)} row")
        rows.append([sweeps.integration_label(integration), *(f"{value:.1f}" for value in match[0])])
    return noise_run, rows


def render(found, injected, wells, noise, records, made_on):
    noise_run, noise_table = noise
    pedestals = sorted({figures["pedestal_mv"] for figures in found.values()
                        if isinstance(figures, dict) and "pedestal_mv" in figures})
    held = " and ".join(f"{pedestal:.1f}" for pedestal in pedestals)
    lines = [f".. Generated by `{COMMAND}` (python3 -m benches.drift) from runs on revision {made_on}. Do not edit.", ""]
    lines += [
        f"Dark leakage of the integration node of the extracted tile's pixel (1,1), from ``signoff sim {CONFIG} "
        f"{BENCH}``, in high gain with the row selected and out of reset. The node is held at DC {held} mV above "
        "vrst, the column bench's reset pedestal at tt, and the current that holds it is the leakage. The "
        "detector is its junction capacitance alone, so the figures are the readout's own. A positive figure "
        "discharges the node as light does.", ""]
    lines += table(drift_rows(found), ["Corner", *(f"{temp} C (e-/s)" for temp in TEMPS), "C_0 at 27 C (fF)"])
    problems = faults(found)
    if problems:
        lines += ["", "Runs that gave no figures:", "", *problems]
    share = ", ".join(f"{PSP_ON_NODE * PSP_GMIN_S * 1e-3 * pedestal / ELECTRON:.0f}" for pedestal in pedestals)
    lines += ["", f"Part of this is no leakage at all. The kit's PSP model adds a fixed {PSP_GMIN_S:g} S from drain "
              f"to source in every transistor, and the reset and range PMOS each carry it from the node, "
              f"{share} e-/s at the pedestal in every run. The table less that share:", ""]
    lines += table(without_gmin_rows(found), ["Corner", *(f"{temp} C (e-/s)" for temp in TEMPS)])
    lines += ["", "Checks of each run. The drift in mV/s is the held leakage over C_0, and the leakage with "
              "gmin set 1000 times lower must agree with the table. The same tile also floats after its own "
              "reset release and drifts for 10 ms (2 ms to 12 ms). Its release leaves a smaller pedestal, so it "
              "is compared with the held leakage at that level. The bench detector's own dark current at the "
              "same bias, which the table leaves out, is given alongside.", ""]
    lines += table(check_rows(found), ["Corner", "Temperature", "Drift (mV/s)", "At gmin 1e-21 (e-/s)",
                                       "Floating level (mV)", "Held there (e-/s)", "Floating, 10 ms (e-/s)",
                                       "Detector (e-/s)"])
    lines += ["", f"The floating node's 10 ms transient against a known {INJECTED_AA} aA "
              f"({INJECTED_AA * 1e-18 / ELECTRON:.1f} e-/s) injected onto it, at {INJECTED_CORNER}. The share is the "
              "change in the floating drift over the injected current.", ""]
    lines += table(injected_rows(found, injected), ["Temperature", "Floating (e-/s)", "With injection (e-/s)",
                                                    "Share shown (%)"])
    lines += ["", f"Time for the drift alone to fill the node, from the model's full wells at each corner "
              f"(1 nA ramp, model bench parameters in {records}).", ""]
    lines += table(full_well_rows(found, wells), ["Corner", "Range", "Full well (ke-)",
                                                  *(f"{temp} C" for temp in TEMPS)])
    lines += ["", f"High-gain read noise in e- rms from the model sweep (estimate from .noise plus sampled "
              f"kT/C), with the noise bench's shares from {records} ({noise_run}).", ""]
    lines += table(noise_table, ["Integration", *(f"N = {reads}" for reads in sweeps.FOWLER_READS)])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default="build/signoff/readout",
                        help="whole run with the model and noise benches' records")
    parser.add_argument("--records-name", help="how the table names the records, the path by default")
    parser.add_argument("--reuse", action="store_true", help="read the last runs instead of simulating")
    args = parser.parse_args(argv)
    log, injected_log = OUT / "signoff.txt", OUT / "injected.txt"
    if not args.reuse:
        printed.simulate(command(), log)
        printed.simulate(injected_command(), injected_log)
    for each in (log, injected_log):
        if not each.is_file():
            sys.exit(f"error: no {each}")
    try:
        text = log.read_text()
        made_on = printed.run_revision(text)
        found = by_condition(printed.runs(text, BENCH))
        injected = by_condition(printed.runs(injected_log.read_text(), BENCH), injected=True)
        corners = sweeps.find_corners(Path(args.records))
        wells = {name: sweeps.figures(corners[name]) for name in CORNERS}
        noise = noise_rows(Path(args.records))
    except (printed.PrintedError, sweeps.SweepError) as error:
        sys.exit(f"error: {error}")
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(render(found, injected, wells, noise, args.records_name or args.records, made_on))
    print(f"wrote {DOC}")
    return 1 if faults(found) else 0


if __name__ == "__main__":
    sys.exit(main())
