"""Figures that signoff sim printed for each run of a bench, read back for the generated tables."""

import math
import re
import subprocess

from benches import crossings


class PrintedError(ValueError):
    pass


def revision():
    return crossings.revision() or "unknown"


def simulate(words, log):
    """Runs signoff and keeps the revision, command, output and exit status in log."""
    log.parent.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    made_on = revision()
    done = subprocess.run(words, capture_output=True, text=True)
    log.write_text(f"revision {made_on}\n$ {' '.join(words)}\n{done.stdout}{done.stderr}exit {done.returncode}\n")
    return done.returncode


def run_revision(text):
    """Revision that a log written by simulate() was run on."""
    match = re.match(r"revision (\S+)\n", text)
    if not match:
        raise PrintedError("the log does not begin with the revision it was run on")
    return match[1]


def runs(text, bench):
    """Figures by run name (the corner and any --at values, as in "tt_3v3_27c temp=85"),
    or the fault printed in their place.

    signoff sim exits 1 when a run fails or a row is missed, which is a result here. Any
    other end, or a run line that is neither figures nor a fault, is an error."""
    lines = text.splitlines()
    status = lines[-1] if lines else ""
    if status not in ("exit 0", "exit 1"):
        raise PrintedError(f"signoff ended with {status or 'nothing'}")

    results = {}
    for line in lines:
        match = re.match(rf"{re.escape(bench)} (\w+(?: \w+=\S+)*): (.*)$", line)
        if not match:
            continue
        name, text = match[1], match[2].strip()
        if name in results:
            raise PrintedError(f"two lines for run {name}")
        pairs = [piece.strip() for piece in text.split(",")]
        figures = {}
        for pair in pairs:
            key, equals, value = pair.partition("=")
            if not equals or not re.fullmatch(r"\w+", key):
                figures = None
                break
            try:
                figures[key] = float(value)
            except ValueError:
                figures = None
                break
            if not math.isfinite(figures[key]):
                figures = None
                break
        results[name] = figures if figures else text
    if not results:
        raise PrintedError(f"no run of {bench} printed a line")
    return results


def figure(results, name, key):
    """One figure of one run, or the reason it is missing."""
    found = results.get(name)
    if found is None:
        return None, "not run"
    if isinstance(found, str):
        return None, found
    if key not in found:
        return None, f"{key} not printed"
    return found[key], ""
