"""Model bench: block runs at the corner, the model's gains, and the column's own frames."""

import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from benches import column_spread
from benches.sequence import row_timing
from model import Chain, Detector, Node
from model import column as chain_model
from model import mismatch
from readout import measure, report, waveform

DECKS = Path("benches/model")
DETECTOR = Path("benches/detector.spice")
COLUMN = Path("spice/column.spice")
HARNESS = DECKS / "column_harness.spice"

# bench detector: photocurrent per volt on its phot pin, and the harness's rails
AMPS_PER_VOLT = 1e-9
COMMON_V = 1.7
VRST_V = 2.6

# Column levels sampled by the chain run, about the high-gain swing of 6 ke-
CHAIN_STEP_V = 0.05

# Frames of the transistor run, as the column reads them. The pulse is timed from
# the start of its row and must lie inside the integration.
EDGE = 5e-9
FIRST_ROW = 5.25e-6
FRAME_CHARGE_E = 6000
PULSE_START = 10e-6
PULSE_LENGTH = 12e-6
PULSE_EDGE = 100e-9
SAMPLE_BEFORE = 50e-9

# Mismatch samples of the node and reset runs, and the model libraries' sections
# that have a mismatch variant (the diode section has none). The node run takes a
# second and carries most of the spread, so it gets as many samples as the column
# bench. Eight seeds read its spread 50% high at tt.
NODE_SEEDS = range(1, 31)
RESET_SEEDS = range(1, 9)
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", re.I)

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|unable to open|undefined parameter", re.I | re.M)


class BenchError(RuntimeError):
    pass


def simulate(name, folder, lines):
    """Runs one deck in the run folder and returns its log."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"Model block run: {name}", *lines, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if result.returncode != 0 or found:
        raise BenchError(f"{name}: ngspice failed ({found.group(0).strip() if found else result.returncode})")
    return log


def echoed(log, name):
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(values) != 1:
        raise BenchError(f"{len(values)} values of {name} in the log")
    return float(values[0])


def includes(header=None):
    header = header or os.environ["SIGNOFF_HEADER"]
    return [f'.include "{Path(header).resolve()}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{DETECTOR.resolve()}"']


def mismatch_header(folder, seed):
    """The corner's header with every model section that has one in its mismatch
    variant, and the seed of this sample."""
    lines, sections, options = [], 0, 0
    for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines():
        match = MISMATCH_SECTION.match(line)
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            sections += 1
        elif re.match(r"\.option\b", line, re.I):
            line = re.sub(r"\s+seed\s*=\s*\S+", "", line) + f" seed={seed}"
            options += 1
        lines.append(line)
    if sections != 5 or options != 1:
        raise BenchError(f"header: {sections} model sections with a mismatch variant and {options} option lines, "
                         "expected 5 and 1")
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def plate_names(netlist, tile="xtile"):
    """Low-gain plates of the tile's 16 pixels. Magic's extraction names them
    xp00_lg and so on, the schematic xp00.lg."""
    text = Path(netlist).read_text().lower()
    joint = "_" if "xp00_lg" in text else "."
    return [f"{tile}.xp{row}{col}{joint}lg" for row in range(4) for col in range(4)]


# Block runs

def node_run(folder, header=None):
    plates = [f"lplate{index} node_source {name} 1e15"
              for index, name in enumerate(plate_names(os.environ["SIGNOFF_NETLIST"]))]
    log = simulate("node", folder, includes(header) + [".param lg_n_level={vdd}", *plates,
                                                       f'.include "{(DECKS / "node.spice").resolve()}"'])
    rows = {"hg": [], "lg": []}
    for range_, *fields in re.findall(r"^node (hg|lg) (\S+) (\S+) (\S+) (\S+)$", log, re.M):
        rows[range_].append([float(field) for field in fields])
    high, low = np.array(rows["hg"]), np.array(rows["lg"])
    if len(high) < 5 or high.shape != low.shape or not np.allclose(high[:, 0], low[:, 0]):
        raise BenchError("node run: the capacitance tables are incomplete")
    waves = waveform.load(folder / "transfer.txt")
    node_in, column_out = waveform.require(waves, "v-sweep", "v(col)")
    return {"level_v": high[:, 0], "own_high_f": 1e-15 * high[:, 1], "own_low_f": 1e-15 * low[:, 1],
            "follower_gain": high[:, 2], "detector_f": 1e-15 * high[:, 3],
            "transfer_in_v": node_in, "transfer_out_v": column_out}


def reset_run(folder, timing, vddd, header=None):
    """Node and column levels at the end of the first reset sample, through the
    column's own buffers and level shifters."""
    sample = row_start(timing, 0) + hold_opens(timing, "shr") - SAMPLE_BEFORE
    log = simulate("reset", folder, includes(header) + [
        f'.include "{COLUMN.resolve()}"', *control_sources(timing, 1, vddd), "Vphot phot_src 0 0",
        ".control", f"let stop_time = {sample + timing.tick_s:.6g}", f"let sample_time = {sample:.6g}", ".endc",
        f'.include "{HARNESS.resolve()}"', f'.include "{(DECKS / "reset.spice").resolve()}"'])
    return echoed(log, "reset_level"), echoed(log, "column_level")


def chain_run(folder, timing, column_v, vdd):
    """A dark row, then a row whose signal sample sees the column CHAIN_STEP_V lower.
    The gain is the change of CDS over the step, so what each read adds of its own
    drops out as it does between the column's dark and charge frames."""
    step_at = row_start(timing, 1) + hold_opens(timing, "shr") + 20 * timing.tick_s
    back_at = row_start(timing, 1) + hold_opens(timing, "shs") + 2 * timing.tick_s
    low = column_v - CHAIN_STEP_V
    column = [(0.0, column_v), (step_at, column_v), (step_at + PULSE_EDGE, low),
              (back_at, low), (back_at + PULSE_EDGE, column_v)]
    sources = [f"vcolumn col_source 0 pwl({' '.join(f'{time:.9g} {level:.6f}' for time, level in column)})",
               *cds_sources(timing, 2, vdd)]
    simulate("chain", folder, includes() + sources + [
        ".control", f"let stop_time = {stop_time(timing, 2):.6g}", ".endc",
        f'.include "{(DECKS / "chain.spice").resolve()}"'])
    waves = waveform.load(folder / "chain.txt")
    time, out, bus, colr, cols = waveform.require(waves, "time", "v(pad)", "v(bus)", "v(colr)", "v(cols)")
    at_bus = reads(time, bus, colr, cols, vdd)
    at_pad = reads(time, out, colr, cols, vdd)
    share = (at_bus[1] - at_bus[0]) / CHAIN_STEP_V
    return share, (at_pad[1] - at_pad[0]) / (at_bus[1] - at_bus[0])


def reads(time, out, colr, cols, vdd):
    """CDS of the two rows, read 50 ns before each select opens."""
    keep = time > FIRST_ROW
    resets, signals = measure.read_levels(time[keep], out[keep], colr[keep], cols[keep], vdd / 2, SAMPLE_BEFORE)
    if len(resets) != 2:
        raise BenchError(f"{len(resets)} reads for two rows")
    return measure.cds(resets, signals)


# Switch timing

# Before 1 us every switch is closed and the pixels are in reset in the low-gain
# range, so the operating point finds each capacitor driven. Then the inputs idle
# until the first row.
START = {"rs": True, "rst_n_pix": False, "shr": True, "shs": True, "colr": True, "cols": True,
         "pre": True, "lg": True}


def row_start(timing, row):
    return FIRST_ROW + row * timing.row_s


def stop_time(timing, rows):
    return row_start(timing, rows) + 1e-6


def hold_opens(timing, name):
    """Time from the start of a row to the end of the shr or shs sample."""
    return timing.last_tick(name) * timing.tick_s


def switch_changes(timing, name, rows):
    """(time, level) of one sequencer output over the start, idle and `rows` rows."""
    changes = [(0.0, START[name]), (1e-6, timing.idle[name])]
    for row in range(rows):
        begin = row_start(timing, row)
        for tick in range(1, timing.row_ticks + 1):
            changes.append((begin + (tick - 1) * timing.tick_s, timing.level(name, tick)))
        changes.append((begin + timing.row_s, timing.idle[name]))
    return changes


def pwl_source(name, node, changes, high, inverted=False):
    """A PWL source with EDGE-long edges wherever the level changes."""
    level = changes[0][1]
    points = [(0.0, level)]
    for time, wanted in changes[1:]:
        if wanted != level:
            points += [(time, level), (time + EDGE, wanted)]
            level = wanted
    text = " ".join(f"{time:.9g} {high * (value != inverted):g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def cds_sources(timing, rows, vdd):
    """Both phases of the CDS stage's and precharge's switches, at vdd."""
    sources = []
    for name in ("shr", "shs", "pre", "colr", "cols"):
        changes = switch_changes(timing, name, rows)
        sources.append(pwl_source(f"v{name}", f"{name}_src", changes, vdd))
        sources.append(pwl_source(f"v{name}_n", f"{name}_n_src", changes, vdd, inverted=True))
    return sources


def control_sources(timing, rows, vddd):
    """Every sequencer output at vddd, into the column's logic inputs."""
    return [pwl_source(f"V{name}", f"{name}_src", switch_changes(timing, name, rows), vddd) for name in START]


def photocurrent_source(timing, row):
    integration = (hold_opens(timing, "shr"), (timing.first_tick("shs") - 1) * timing.tick_s)
    if not integration[0] <= PULSE_START < PULSE_START + PULSE_LENGTH + PULSE_EDGE <= integration[1]:
        raise BenchError(f"the charge pulse is not inside the integration, {integration[0]:.3g} to {integration[1]:.3g} s")
    amplitude = FRAME_CHARGE_E * measure.ELECTRON / PULSE_LENGTH / AMPS_PER_VOLT
    begin = row_start(timing, row) + PULSE_START
    points = [(0, 0), (begin, 0), (begin + PULSE_EDGE, amplitude),
              (begin + PULSE_LENGTH, amplitude), (begin + PULSE_LENGTH + PULSE_EDGE, 0)]
    return "Vphot phot_src 0 pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def frames_run(folder, timing, vddd, vdd):
    simulate("frames", folder, includes() + [
        f'.include "{COLUMN.resolve()}"', *control_sources(timing, 2, vddd), photocurrent_source(timing, 1),
        ".control", f"let stop_time = {stop_time(timing, 2):.6g}", ".endc",
        f'.include "{HARNESS.resolve()}"', f'.include "{(DECKS / "frames.spice").resolve()}"'])
    waves = waveform.load(folder / "frames.txt")
    time, out, phot, colr, cols, shr, shs = waveform.require(
        waves, "time", "v(out)", "v(phot)", "v(xcolumn.colr)", "v(xcolumn.cols)", "v(xcolumn.shr)",
        "v(xcolumn.shs)")
    half = vdd / 2
    shr_open = measure.crossings(time, shr, half, falling=True)
    shs_open = measure.crossings(time, shs, half, falling=True)
    # the first fall of each is the end of the initial closure
    shr_open, shs_open = shr_open[shr_open > FIRST_ROW], shs_open[shs_open > FIRST_ROW]
    if len(shr_open) != 2 or len(shs_open) != 2:
        raise BenchError(f"{len(shr_open)} reset and {len(shs_open)} signal samples for two frames")
    keep = time > FIRST_ROW
    charge = measure.pulse_charge_e(time[keep], AMPS_PER_VOLT * phot[keep], shr_open[1], shs_open[1])
    return charge, reads(time, out, colr, cols, vdd), shs_open[0] - shr_open[0]


# Mismatch samples

def mismatch_runs(folder, timing, vddd, reset_v):
    """Reset levels of the reset run's mismatch samples, and the node run's tables of
    each of its own samples with their follower gains and own capacitances at the
    nominal reset level."""
    levels, samples = [], []
    for seed in NODE_SEEDS:
        sample = folder / f"mismatch_{seed}"
        sample.mkdir(exist_ok=True)
        header = mismatch_header(sample, seed)
        samples.append(node_run(sample, header))
        if seed in RESET_SEEDS:
            levels.append(reset_run(sample, timing, vddd, header)[0])
    levels = np.array(levels)
    gains = np.array([np.interp(reset_v, tables["level_v"], tables["follower_gain"]) for tables in samples])
    owns = np.array([np.interp(reset_v, tables["level_v"], tables["own_high_f"]) for tables in samples])
    if len(levels) != len(RESET_SEEDS) or min(np.ptp(levels), np.ptp(gains), np.ptp(owns)) == 0:
        raise BenchError("the mismatch samples agree exactly, so mismatch did not act")
    return levels, samples, gains, owns


# Bench

def typical_ratio():
    path = Path("model/typical.json")
    data = json.loads(path.read_text())
    return float(data["range_ratio"])


def column_comparison(corner, spread):
    """The model's gain sigma over the column bench's own, whose samples exist at tt
    alone. A missing or garbled reference fails the bench."""
    if corner != column_spread.CORNER:
        print(f"# the column bench's {column_spread.SAMPLES} mismatch samples exist at {column_spread.CORNER} only, "
              "so the model's gain sigma is not compared with them here")
        return
    column_sigma = column_spread.read_reference()
    print(f"# the column bench's gain sigma over its {column_spread.SAMPLES} samples, {column_sigma:.4f}%, "
          f"from {column_spread.REFERENCE}")
    report.figure("cg_sigma_to_column", 100 * spread / column_sigma)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    timing = row_timing()

    tables = node_run(folder)
    reset_v, column_v = reset_run(folder, timing, vddd)
    share, buffer_gain = chain_run(folder, timing, column_v, vdd)
    detector = Detector.from_spice(DETECTOR)
    node = Node(level_v=tables["level_v"], own_high_f=tables["own_high_f"], own_low_f=tables["own_low_f"],
                follower_gain=tables["follower_gain"], transfer_in_v=tables["transfer_in_v"],
                transfer_out_v=tables["transfer_out_v"], reset_v=reset_v, common_v=COMMON_V,
                detector=detector, temp_c=temp)
    chain = Chain(share=share, buffer_gain=buffer_gain)

    # the detector's junction against its own AC run
    model_detector = np.array([detector.capacitance(level - COMMON_V, temp) for level in tables["level_v"]])
    detector_error = 100 * np.max(np.abs(model_detector / tables["detector_f"] - 1))

    charge, values, interval = frames_run(folder, timing, vddd, vdd)
    measured = measure.conversion_gain(charge, values[0], values[1])
    modelled = chain_model.conversion_gain(node, chain, charge, "high")
    ratio = chain_model.range_ratio(node, chain)

    # gain spread
    # The follower and the node's own capacitance share the node run's samples, so the
    # model takes both from each sample at once. Each alone is kept for the printout.
    levels, samples, gains, owns = mismatch_runs(folder, timing, vddd, reset_v)
    sample_gains = mismatch.sample_gains(node, chain, samples, charge)
    hold_sigma = mismatch.mim_sigma(mismatch.HOLD_SIDE_UM, mismatch.HOLD_SIDE_UM)
    terms = {
        "holds": (1 - share) * hold_sigma,
        "reset": mismatch.reset_sigma(node, chain, levels, charge),
        "node_run": mismatch.relative_sigma(sample_gains),
    }
    spread = mismatch.gain_sigma(share, hold_sigma, terms["node_run"], terms["reset"])
    alone = {
        "follower": mismatch.relative_sigma(mismatch.sample_gains(node, chain, samples, charge, own=False)),
        "node": mismatch.relative_sigma(mismatch.sample_gains(node, chain, samples, charge, follower=False)),
    }

    print("# model figures from block runs at this corner; the transistor gain from the column's frames")
    report.figure("cg_error_pct", 100 * abs(modelled / measured - 1))
    report.figure("range_ratio_dev_pct", 100 * abs(ratio / typical_ratio() - 1))
    report.figure("cg_hg_model_uv_e", 1e6 * modelled)
    report.figure("cg_hg_transistor_uv_e", 1e6 * measured)
    report.figure("cg_hg_small_uv_e", 1e6 * chain_model.small_signal_gain(node, chain, "high"))
    report.figure("cg_lg_small_uv_e", 1e6 * chain_model.small_signal_gain(node, chain, "low"))
    report.figure("range_ratio", ratio)
    report.figure("c0_ff", 1e15 * node.capacitance(reset_v, "high"))
    report.figure("cg_ff", 1e15 * node.own(reset_v, "high"))
    report.figure("clg_node_ff", 1e15 * node.capacitance(reset_v, "low"))
    report.figure("follower_gain", node.gain(reset_v))
    report.figure("hold_share", share)
    report.figure("buffer_gain", buffer_gain)
    report.figure("reset_level_v", reset_v)
    report.figure("reset_pedestal_mv", 1e3 * (reset_v - VRST_V))
    report.figure("detector_bias_v", reset_v - COMMON_V)
    report.figure("column_level_v", column_v)
    report.figure("detector_model_error_pct", detector_error)
    report.figure("frame_charge_e", charge)
    report.figure("cds_interval_us", 1e6 * interval)
    report.figure("row_us", 1e6 * timing.row_s)
    print(f"# gain spread from {len(NODE_SEEDS)} mismatch samples of the node run, {len(RESET_SEEDS)} of the reset run, "
          "and the holds' MIM figure")
    report.figure("cg_sigma_model_pct", 100 * spread)
    for name, value in terms.items():
        report.figure(f"cg_sigma_{name}_pct", 100 * value)
    print("# the node run's follower and own capacitance each alone, which do not add in quadrature")
    for name, value in alone.items():
        report.figure(f"cg_sigma_{name}_alone_pct", 100 * value)
    report.figure("follower_own_correlation", np.corrcoef(gains, owns)[0, 1])
    report.figure("reset_level_sigma_mv", 1e3 * np.std(levels, ddof=1))

    parameters = {
        "corner": corner, "temp_c": temp, "vdd": vdd,
        "netlist": os.environ["SIGNOFF_NETLIST"], "reset_v": reset_v, "common_v": COMMON_V,
        "column_v": column_v, "share": share, "buffer_gain": buffer_gain, "range_ratio": ratio,
        "cg_hg_model_v_e": modelled, "cg_hg_transistor_v_e": measured,
        "frame_charge_e": charge, "frame_cds_v": list(values),
        "cds_interval_s": timing.cds_interval_s, "row_s": timing.row_s,
        "gain_sigma": spread, "gain_sigma_terms": terms, "gain_sigma_alone": alone,
        "mismatch_node_seeds": list(NODE_SEEDS), "mismatch_reset_seeds": list(RESET_SEEDS),
        "mismatch_reset_v": levels.tolist(), "mismatch_follower_gain": gains.tolist(),
        "mismatch_own_high_f": owns.tolist(), "mismatch_cg_hg_v_e": sample_gains.tolist(),
        **{key: np.asarray(value).tolist() for key, value in tables.items()},
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    column_comparison(corner, spread)


if __name__ == "__main__":
    report.run(main)
