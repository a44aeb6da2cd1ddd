"""xschem symbols of the column and the pixel tile against their subcircuits and the datasheet."""

import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOLS = {"column": ROOT / "spice/column.spice", "pixel_tile": ROOT / "spice/pixel_tile.spice"}


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert match, f"{path} has no subcircuit {name}"
    return match.group(1).split()


def symbol_pins(path):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=\w+\}", path.read_text(), re.M)


def expand(entry):
    """'col0 to col3' or 'int00 to int33' as every name between, digit by digit."""
    first, _, last = entry.partition(" to ")
    if not last:
        return [first]
    head = re.match(r"(.*?)(\d+)$", first)
    tail = re.match(r"(.*?)(\d+)$", last)
    assert head and tail and head.group(1) == tail.group(1) and len(head.group(2)) == len(tail.group(2)), entry
    digits = [range(int(low), int(high) + 1) for low, high in zip(head.group(2), tail.group(2))]
    return [head.group(1) + "".join(map(str, combination)) for combination in itertools.product(*digits)]


def datasheet_pins(heading):
    """First cells of the list-table that follows the paragraph starting with `heading`."""
    lines = (ROOT / "doc/datasheet.rst").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(heading))
    table = next(index for index in range(start, len(lines)) if lines[index].startswith(".. list-table::"))
    rows = []
    for line in lines[table + 1:]:
        if line and not line.startswith(" "):
            break
        if line.startswith("   * - "):
            rows.append(line[len("   * - "):])
    assert rows and rows[0] == "Pin", f"no pin table after {heading!r}"
    return [name for row in rows[1:] for entry in row.split(", ") for name in expand(entry)]


@pytest.mark.parametrize("name", SYMBOLS)
def test_symbol_pins_follow_the_subcircuit(name):
    assert symbol_pins(ROOT / f"xschem/{name}.sym") == subckt_ports(SYMBOLS[name], name)


@pytest.mark.parametrize("name, heading", [("column", "The column (``spice/column.spice``"),
                                           ("pixel_tile", "The pixel tile (``spice/pixel_tile.spice``")])
def test_datasheet_lists_every_pin(name, heading):
    assert sorted(datasheet_pins(heading)) == sorted(subckt_ports(SYMBOLS[name], name))


def test_xschem_netlists_both_symbols(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    place = tmp_path / "place.sch"
    shutil.copy(ROOT / "tests/cases/xschem_place.sch", place)
    subprocess.run([xschem, "--no_x", "-q", "-n", "-s", "--netlist_path", str(tmp_path), "-l", str(tmp_path / "xschem.log"),
                    "--tcl", f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}", str(place)],
                   capture_output=True, text=True, timeout=120)
    netlist = re.sub(r"\n\+", " ", (tmp_path / "place.spice").read_text())
    for instance, name in (("xcolumn", "column"), ("xtile", "pixel_tile")):
        line = re.search(rf"^{instance} (.*) {name}$", netlist, re.M)
        assert line, f"xschem placed no {name}"
        assert len(line.group(1).split()) == len(subckt_ports(SYMBOLS[name], name))
    includes = [Path(path) for path in re.findall(r"^\.include (\S+)$", netlist, re.M)]
    assert sorted(includes) == sorted(path.resolve() for path in SYMBOLS.values())
