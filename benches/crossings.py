"""Short benches at the crossings of the supply, temperature and process ranges."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCKED = "signoff/readout.toml"
EXTRA = "benches/crossings.toml"
LIMITS = "signoff/readout.limits.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
COMMAND = "make crossings"


@dataclasses.dataclass
class Crossing:
    number: int
    name: str
    config: str
    corner: str
    vdd: float
    temp: float
    process: str
    passives: str


CROSSINGS = [
    Crossing(1, "ss_3v6_m40c", LOCKED, "ss_3v0_m40c", 3.6, -40, "ss", "wcs"),
    Crossing(2, "ss_3v0_85c", LOCKED, "ss_3v0_m40c", 3.0, 85, "ss", "wcs"),
    Crossing(3, "ff_3v6_m40c", LOCKED, "ff_3v6_85c", 3.6, -40, "ff", "bcs"),
    Crossing(4, "ff_3v0_85c", LOCKED, "ff_3v6_85c", 3.0, 85, "ff", "bcs"),
    Crossing(5, "ss_bcs_3v0_m40c", EXTRA, "ss_bcs_3v0_m40c", 3.0, -40, "ss", "bcs"),
    Crossing(6, "ff_wcs_3v6_85c", EXTRA, "ff_wcs_3v6_85c", 3.6, 85, "ff", "wcs"),
]

# The column bench goes first because it takes minutes where the others take seconds.
BENCHES = {
    "column": ["pattern_error_pct", "cg_hg_uv_e", "offset_uv", "power_mw"],
    "ramp": ["full_well_ke", "nonlinearity_pct"],
    "noise": ["read_noise_e"],
    "loop": ["phase_margin_deg", "ugf_mhz", "settle_us"],
}


# Everything a run reads from the project, hashed before and after the runs
INPUTS = ["spice", "benches", "readout", "rtl", "layout", "signoff", "build/sequencer_cosim.vvp", "build/gds"]
UNREAD = {"signoff/pending"}


def fingerprint():
    hashes = {}
    for top in INPUTS:
        paths = [Path(top)] if Path(top).is_file() else sorted(path for path in Path(top).rglob("*") if path.is_file())
        for path in paths:
            if "__pycache__" not in path.parts and str(path) not in UNREAD:
                hashes[str(path)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def folder(crossing, bench):
    return OUT / f"{crossing.number}_{crossing.name}" / bench


def command(crossing, bench):
    # Each run gets its own --out. The default folder is one per bench, emptied by each
    # run and locked against a second one.
    # Set vdd and temp on every run, even where they equal the corner's. A row's own
    # condition (hg_read_noise at 85 C, lg_full_well at 3.0 V) would otherwise add runs
    # at that condition to the crossing.
    words = ["signoff", "sim", crossing.config, bench, "-j", "1", "--corner", crossing.corner,
             "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}",
             "--out", str(folder(crossing, bench) / "run")]
    return words + ["--samples", "0"] * (bench == "column")


def simulate(crossing, bench):
    return run_logged(command(crossing, bench), folder(crossing, bench))


def run_logged(words, place):
    """Runs signoff sim and keeps its command, output and exit status in place/signoff.txt."""
    place.mkdir(parents=True, exist_ok=True)
    printed = place / "signoff.txt"
    printed.unlink(missing_ok=True)
    done = subprocess.run(words, capture_output=True, text=True)
    printed.write_text(f"$ {' '.join(words)}\n{done.stdout}{done.stderr}exit {done.returncode}\n")
    return f"{place}: exit {done.returncode}"


# Reading a run

@dataclasses.dataclass
class Run:
    crossing: Crossing
    bench: str
    figures: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    netlists: str = ""
    extracted: list = dataclasses.field(default_factory=list)
    fault: str = ""

    @property
    def source(self):
        if not self.extracted:
            return "schematic"
        return f"extracted {', '.join(self.extracted)} with the other blocks' schematics"


def read_run(crossing, bench):
    run = Run(crossing, bench)
    printed = folder(crossing, bench) / "signoff.txt"
    if not printed.is_file():
        run.fault = "not run: no signoff.txt"
        return run
    lines = printed.read_text().splitlines()
    # signoff sim exits 1 when a row is missed or left unjudged, which is a result, not a crash
    status = lines[-1] if lines else ""
    if status not in ("exit 0", "exit 1"):
        run.fault = f"signoff ended with {status or 'nothing'}: {' '.join(lines[1:-1])[-300:]}"
        return run

    summary = [line for line in lines if line.startswith(f"{bench} {crossing.corner} ")]
    if len(summary) != 1:
        last = next((line for line in reversed(lines[1:-1]) if line.strip()), "no output")
        run.fault = f"{len(summary)} result lines for one run ({last})"
        return run
    text = summary[0].partition(": ")[2]
    pairs = dict(re.findall(r"(\w+)=([^,\s]+)(?:,|$)", text))
    for name in BENCHES[bench]:
        try:
            run.figures[name] = float(pairs[name])
        except (KeyError, ValueError):
            run.figures[name] = math.nan
        if not math.isfinite(run.figures[name]):
            run.fault = f"{name} not printed: {text[:300]}"
            return run

    for line in lines:
        if match := re.match(r"row (\w+), (met|missed|measured|not measured)\b[^:]*: (.*)", line):
            run.verdicts[match[1]] = (match[2], match[3])
        if match := re.match(r"Not a sign-off\. (.*); runs in ", line):
            run.netlists = match[1]
    if not run.netlists:
        run.fault = "no line naming the netlists"

    # signoff prints only the cells simulated from their schematic. The extracted ones are
    # named in the header of each that it writes into the run's cells.spice.
    written = sorted((folder(crossing, bench) / "run" / "spec" / bench).glob("*/cells.spice"))
    if len(written) != 1:
        run.fault = f"{len(written)} cells.spice files for one run"
        return run
    run.extracted = re.findall(r"(?m)^\* (\w+), extracted by ", written[0].read_text())
    return run


# Rows of the locked configuration

def load_limits():
    settings = tomllib.loads(Path(LIMITS).read_text())
    corners = {corner["name"]: corner for corner in settings["corner"]}
    return corners, settings["spec"]


def held_at(row, crossing, corners):
    """Where the locked configuration holds this row, or "" when it holds it at the crossing."""
    if row.get("stretch"):
        return "a stretch row"
    at = {key: value if isinstance(value, list) else [value] for key, value in row.get("at", {}).items()}
    conditions = [f"{key} {', '.join(map(str, values))}" for key, values in at.items()]
    if "corners" in row:
        base = corners[crossing.corner] if crossing.corner in corners else None
        where = {"vdd": [base["vdd"]] if base else [], "temp": [base["temp"]] if base else []} | at
        if crossing.corner in row["corners"] and crossing.vdd in where["vdd"] and crossing.temp in where["temp"]:
            return ""
        return "held only at " + " and ".join([", ".join(row["corners"])] + conditions)
    value = {"vdd": crossing.vdd, "temp": crossing.temp}
    if any(key in value and value[key] not in values for key, values in at.items()):
        return "held only at " + " and ".join(conditions)
    return ""


def judge(row, value):
    return all(value >= row[key] if key == "min" else value <= row[key] for key in ("min", "max") if key in row)


def limit_text(row):
    words = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return " and ".join(filter(None, words)) + f" {row.get('unit', '')}".rstrip()


@dataclasses.dataclass
class Line:
    text: str
    held_miss: bool = False
    free_miss: bool = False


def figure_lines(run, rows, corners):
    lines = []
    for name, value in run.figures.items():
        own = [row for row in rows if row["figure"] == f"{run.bench}.{name}"]
        single = [row for row in own if not row.get("samples")]
        if not single:
            spread = [f"{row['name']} holds its {row.get('statistic', 'worst')} over {row['samples']} samples" for row in own]
            note = f"no limit on one run ({', '.join(spread)})" if spread else "no row"
            lines.append(Line(f"{name} = {value:g}, {note}"))
            continue

        # One held row is enough where several hold the same limit. Rows held elsewhere and
        # stretch rows are shown for information.
        bound = [row for row in single if not row.get("stretch") and not held_at(row, run.crossing, corners)]
        shown = bound[:1] or [row for row in single if not row.get("stretch")]
        for row in shown + [row for row in single if row.get("stretch")]:
            where = held_at(row, run.crossing, corners)
            met = judge(row, value)
            signoff, why = run.verdicts.get(row["name"], ("", ""))
            if signoff in ("met", "missed") and (signoff == "met") != met:
                raise ValueError(f"{folder(run.crossing, run.bench)}: signoff finds {row['name']} {signoff}, not {'met' if met else 'missed'}")
            text = f"{name} = {value:g}, {limit_text(row)} ({row['name']}"
            text += f", {where}): {'met' if met else 'missed'}, for information" if where else f"): {'met' if met else 'missed'}"
            if signoff == "not measured":
                text += f". signoff left the row unjudged: {why}"
            lines.append(Line(text, held_miss=not met and not where, free_miss=not met and bool(where)))
    return lines


# The document

def cell(text):
    return text.replace("*", r"\*").replace("|", r"\|")


def write_doc(runs, rows, corners, made_on, changed):
    failed = [run for run in runs if run.fault]
    named = {run.source for run in runs if not run.fault}
    origin = " Every figure here is from the schematic." if named == {"schematic"} else ""

    text = [
        ".. Generated by benches/crossings.py through `make crossings`. Do not edit.",
        "",
        "Crossings of the corners",
        "========================",
        "",
        f"This file is generated by ``{COMMAND}`` (benches/crossings.py), which runs every short bench "
        "once at each crossing with ``signoff sim``. Each line names the netlists of its run, the "
        "schematic or a cell that Magic extracted in the same run, as read from signoff's printed "
        "line and the run's cells.spice." + origin + " The runs were made on " + made_on + ".",
        "",
        "The locked corners are slow and cold (ss_3v0_m40c) and fast and hot (ff_3v6_85c). The crossings "
        "take each process to the other end of supply and temperature, and set the passives against the "
        "transistors. Crossings 1 to 4 are the locked corners with ``--at vdd`` and ``--at temp``, so they keep "
        "their passives and vddd (1.08 V slow, 1.32 V fast). Crossings 5 and 6 are corners of their own "
        "in benches/crossings.toml, which includes signoff/readout.toml and sits outside signoff/ to keep "
        "it out of CI.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Corner",
        "     - Supply",
        "     - Temperature",
        "     - Transistors, passives",
    ]
    for crossing in CROSSINGS:
        text += [f"   * - {crossing.number}", f"     - {crossing.corner}", f"     - {crossing.vdd:.1f} V",
                 f"     - {crossing.temp:g} C", f"     - {crossing.process}, {crossing.passives}"]

    text += [
        "",
        "Results",
        "-------",
        "",
        "A figure is judged against the limit of each locked row that names it. Where the locked "
        "configuration does not hold that row at the crossing (a row set at one corner, supply or "
        "temperature, or a stretch row), the comparison is shown for information. Note that ``--corner`` "
        "and ``--at`` replace a row's own corners and conditions in ``signoff sim``, so signoff's own row "
        "lines in each run's signoff.txt judge every row at the crossing.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Figures",
        "     - Result",
        "     - Netlists",
        "     - Run folder",
    ]
    misses, notes = [], []
    for run in runs:
        if run.fault:
            lines, result = [Line(f"no figures: {run.fault}")], "failed"
        else:
            lines = figure_lines(run, rows, corners)
            held = [line.text.partition(" = ")[0] for line in lines if line.held_miss]
            result = "missed: " + ", ".join(held) if held else "met"
            if any(line.free_miss for line in lines):
                result += ", with misses for information"
            misses += [f"{run.crossing.number} {run.bench}: {line.text}" for line in lines if line.held_miss]
            notes += [f"{run.crossing.number} {run.bench}: {line.text}" for line in lines if line.free_miss]
        text += [f"   * - {run.crossing.number}", f"     - {run.bench}"]
        text += [("     - - " if index == 0 else "       - ") + cell(line.text) for index, line in enumerate(lines)]
        text += [f"     - {result}", f"     - {run.source if not run.fault else 'unknown'}",
                 f"     - ``{folder(run.crossing, run.bench) / 'run'}``"]

    text += ["", "Misses and failures", "-------------------", ""]
    if changed == "missing":
        text += [f"{OUT}/inputs.sha256 is missing, so it is not known which design these figures are from.", ""]
    elif changed:
        text += ["These files changed while the runs were made, so the figures may mix two designs "
                 "and must be made again:", ""] + [f"- {path}" for path in changed] + [""]
    if not (misses or failed or notes or changed):
        text += ["Every held row was met at every crossing, and every run printed its figures."]
    if failed:
        text += ["These runs failed, so the crossings are not closed:", ""]
        text += [f"- {run.crossing.number} {run.bench}: {cell(run.fault)} (``{folder(run.crossing, run.bench)}``)" for run in failed]
        text += [""]
    if misses:
        text += ["These held rows were missed:", ""] + [f"- {cell(line)}" for line in misses] + [""]
    if notes:
        text += ["These limits were exceeded where the locked configuration does not hold them:", ""]
        text += [f"- {cell(line)}" for line in notes] + [""]

    text += ["Netlists", "--------", "", "signoff printed these schematic netlists for the runs:", ""]
    text += [f"- {cell(printed)}" for printed in sorted({f"{run.bench}: {run.netlists}" for run in runs if run.netlists})]
    DOC.write_text("\n".join(text).rstrip() + "\n")
    return misses, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="runs at a time, one core each")
    parser.add_argument("--table", action="store_true", help="rewrite the table from the runs in build/crossings")
    args = parser.parse_args()
    os.chdir(ROOT)

    stamp = OUT / "inputs.json"
    if not args.table:
        before = fingerprint()
        OUT.mkdir(parents=True, exist_ok=True)
        stamp.unlink(missing_ok=True)
        order = [(crossing, bench) for bench in BENCHES for crossing in CROSSINGS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for message in pool.map(lambda pair: simulate(*pair), order):
                print(message, flush=True)
        stamp.write_text(json.dumps({"revision": revision(), "before": before, "after": fingerprint()}, indent=1))

    # A checkout shared with other work can change under a run of several minutes.
    record = json.loads(stamp.read_text()) if stamp.is_file() else {}
    if not record:
        changed = "missing"
    else:
        paths = set(record["before"]) | set(record["after"])
        changed = sorted(path for path in paths if record["before"].get(path) != record["after"].get(path))
    made_on = f"revision {record['revision']}" if record.get("revision") else "an unrecorded revision"

    corners, rows = load_limits()
    runs = [read_run(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    try:
        misses, failed = write_doc(runs, rows, corners, made_on, changed)
    except ValueError as error:
        DOC.write_text(f".. Generated by benches/crossings.py through `{COMMAND}`.\n\n"
                       f"Crossings of the corners\n========================\n\n"
                       f"The table could not be written: {cell(str(error))}\n")
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{DOC}: {len(runs)} runs, {len(failed)} failed, {len(misses)} held rows missed"
          + f", inputs changed during the runs or unrecorded: {changed}" * bool(changed))
    return int(bool(failed or misses or changed))


if __name__ == "__main__":
    sys.exit(main())
