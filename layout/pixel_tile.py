# Draws the 4 x 4 pixel tile from the kit's PCells: python3 layout/pixel_tile.py [GDS]
import os
import sys

PITCH = 15.0
ROWS = COLUMNS = 4
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_tile.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "Passiv": (9, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "prBoundary": (189, 0),
}
PIN = 2


def fail(message):
    sys.exit(f"pixel_tile.py: {message}")


# Kit and PCells
try:
    import klayout.db as db
except ImportError:
    fail("no klayout module in this Python; run it under $PYTHON_EXE")

kit = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout", "python")
if not os.path.isdir(kit):
    fail(f"no IHP SG13G2 kit at {kit} (set PDK_ROOT)")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
try:
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
except ImportError as error:
    fail(f"cannot load the kit's PCell library: {error}")
library = db.Library.library_by_name("SG13_dev")
if library is None:
    fail("library SG13_dev did not register")

layout = db.Layout()
layout.dbu = 0.001


def pcell(name, **values):
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        fail(f"SG13_dev has no PCell {name}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = set(values) - known
    if unknown:
        fail(f"PCell {name} has no parameter {', '.join(sorted(unknown))}")
    return layout.create_cell(name, "SG13_dev", values)


# Drawing helpers
pixel = layout.create_cell("tile_pixel")
tile = layout.create_cell("pixel_tile")


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, device, x, y, mirror=False):
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))))


def stack(cell, x, y, bottom, top):
    """Vias from metal `bottom` to `top` at (x, y), with pads that meet every enclosure and area rule."""
    levels = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    vias = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
    pads = {"Metal1": 0.5, "Metal2": 0.5, "Metal3": 0.5, "Metal4": 0.5, "Metal5": 0.62, "TopMetal1": 1.9, "TopMetal2": 2.0}
    sizes = {"TopVia1": 0.42, "TopVia2": 0.9}
    first, last = levels.index(bottom), levels.index(top)
    for level in levels[first:last + 1]:
        square(cell, level, x, y, pads[level])
    for via in vias[first:last]:
        square(cell, via, x, y, sizes.get(via, 0.19))


def gate_contact(cell, x, y):
    square(cell, "GatPoly", x, y, 0.4)
    square(cell, "Cont", x, y, 0.16)
    square(cell, "Metal1", x, y, 0.36)


def pin(cell, layer, name, x1, y1, x2, y2):
    number, _ = LAYERS[layer]
    cell.shapes(layout.layer(number, PIN)).insert(db.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, PIN)).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


# Row rails, across the top of the pixel under the capacitor
RAILS = {"vdd": 9.6, "rs": 10.4, "rst_n": 11.2, "lg_n": 12.0, "vrst": 12.8}
VSS_RAIL = 13.6
for name, y in RAILS.items():
    rect(pixel, "Metal3", 0, y - 0.2, PITCH, y + 0.2)
rect(pixel, "Metal4", 0, VSS_RAIL - 0.2, PITCH, VSS_RAIL + 0.2)

# Devices
# One thick-oxide box per pixel, so the boxes of the two well types merge (TGO.e)
rect(pixel, "ThickGateOx", 0, 0, PITCH, PITCH)
rect(pixel, "NWell", 8.65, 2.95, 13.95, 5.25)

ntap = pcell("ntap1", w="1u", l="1u")
ptap = pcell("ptap1", w="0.78u", l="0.78u")
pmos = pcell("pmosHV", w="0.3u", l="0.4u", ng="1")
follower = pcell("nmosHV", w="1.0u", l="2.0u", ng="1")
select = pcell("nmosHV", w="1.0u", l="0.45u", ng="1")
capacitor = pcell("cmim", w="5.1u", l="5.1u")

# Range switch on the left, reset mirrored on the right; they share the drain on int
place(pixel, pmos, 9.27, 4.15)
place(pixel, pmos, 11.13, 4.15, mirror=True)
# The n-tap sits at the far end of the well, 1 um from any n+ of the NMOS (NBL.e)
place(pixel, ntap, 12.3, 3.6)
# Follower right above the shared drain, then the row select on their common diffusion
place(pixel, follower, 8.86, 6.0)
place(pixel, select, 11.24, 6.0)
place(pixel, ptap, 7.4, 6.11)
place(pixel, capacitor, 1.1, 9.2)

# Integration node: the shared drain, the follower gate and the bump's vias in one column
rect(pixel, "Metal1", 10.1, 4.15, 10.3, 5.5)
rect(pixel, "GatPoly", 10.0, 5.3, 10.4, 5.9)
square(pixel, "Cont", 10.2, 5.5, 0.16)
stack(pixel, 10.2, 5.5, "Metal1", "TopMetal2")

# Bump pad in the lower right, diagonal to every capacitor plate, with its vias in the
# ring around the opening (Pas.c). No TopMetal1 or Metal5 is drawn in line with its
# sides, so each bump sees the same surroundings wherever it sits in the tile.
rect(pixel, "TopMetal2", 8.2, 0.2, 14.6, 6.6)
rect(pixel, "Passiv", 10.3, 2.3, 12.5, 4.5)

# Reset source and n-tap to vrst
rect(pixel, "Metal1", 10.9, 4.15, 12.4, 4.45)
rect(pixel, "Metal1", 13.2, 3.63, 13.6, 4.57)
rect(pixel, "Metal1", 13.3, 3.8, 13.6, RAILS["vrst"])
stack(pixel, 13.45, RAILS["vrst"], "Metal1", "Metal3")

# Gates of the switches, down and round the left of the bump to their rails on Metal2
def gate_to_rail(gate_x, jog_y, riser_x, rail):
    gate_contact(pixel, gate_x, 3.5)
    rect(pixel, "GatPoly", gate_x - 0.2, 3.5, gate_x + 0.2, 4.0)
    rect(pixel, "Metal1", gate_x - 0.15, jog_y - 0.15, gate_x + 0.15, 3.5)
    rect(pixel, "Metal1", riser_x, jog_y - 0.15, gate_x + 0.15, jog_y + 0.15)
    stack(pixel, riser_x, jog_y, "Metal1", "Metal2")
    rect(pixel, "Metal2", riser_x - 0.1, jog_y, riser_x + 0.1, RAILS[rail])
    stack(pixel, riser_x, RAILS[rail], "Metal2", "Metal3")


gate_to_rail(9.81, 2.4, 6.0, "lg_n")
gate_to_rail(10.59, 1.6, 6.6, "rst_n")

gate_contact(pixel, 11.805, 7.5)
rect(pixel, "GatPoly", 11.605, 7.1, 12.005, 7.5)
rect(pixel, "Metal1", 11.655, 7.5, 11.955, RAILS["rs"])
stack(pixel, 11.805, RAILS["rs"], "Metal1", "Metal3")

# Follower drain to vdd, p-tap to vss
rect(pixel, "Metal1", 8.86, 6.5, 9.16, RAILS["vdd"])
stack(pixel, 9.01, RAILS["vdd"], "Metal1", "Metal3")
rect(pixel, "Metal1", 7.65, 6.5, 7.95, 8.6)
stack(pixel, 7.8, 8.6, "Metal1", "Metal4")
rect(pixel, "Metal4", 7.6, 8.6, 8.0, VSS_RAIL)

# Column line, along the right edge of the pixel
rect(pixel, "Metal1", 12.14, 6.35, 13.05, 6.65)
stack(pixel, 12.8, 6.5, "Metal1", "Metal2")
rect(pixel, "Metal2", 12.8, 6.3, 14.95, 6.7)
rect(pixel, "Metal2", 14.65, 0, 14.95, PITCH)

# Low-gain capacitor: bottom plate on the vss rail, top plate down to the range switch
for x in (0.8, 6.5):
    square(pixel, "Via4", x, VSS_RAIL, 0.19)
rect(pixel, "Metal1", 2.85, 4.15, 9.5, 4.45)
rect(pixel, "Metal1", 2.85, 4.15, 3.15, 7.9)
stack(pixel, 3.0, 7.9, "Metal1", "TopMetal1")
rect(pixel, "TopMetal1", 2.05, 7.9, 3.95, 9.4)

# Tile
for row in range(ROWS):
    for column in range(COLUMNS):
        place(tile, pixel, column * PITCH, row * PITCH)

# Strap column on the left joins the shared rails of the four rows
STRAPS = {"vdd": -0.6, "vrst": -1.4, "lg_n": -2.2}
LEFT = -3.0
BOTTOM = RAILS["vdd"] - PITCH - 0.4
top = ROWS * PITCH
for name, x in STRAPS.items():
    rect(tile, "Metal2", x - 0.15, BOTTOM, x + 0.15, top)
rect(tile, "Metal4", -0.75, BOTTOM, -0.35, top)
for row in range(ROWS):
    base = row * PITCH
    for name, y in RAILS.items():
        if name in STRAPS:
            rect(tile, "Metal3", STRAPS[name] - 0.25, base + y - 0.2, 0, base + y + 0.2)
            stack(tile, STRAPS[name], base + y, "Metal2", "Metal3")
        else:
            rect(tile, "Metal3", LEFT, base + y - 0.2, 0, base + y + 0.2)
            pin(tile, "Metal3", f"{name}{row}", LEFT, base + y - 0.2, LEFT + 0.4, base + y + 0.2)
    rect(tile, "Metal4", -0.75, base + VSS_RAIL - 0.2, 0, base + VSS_RAIL + 0.2)

# Edge rails under the bottom row stand in for the rails of a row below, which the
# bumps of every other row see within Magic's 8 um halo. Without them the bottom row
# reads 2.4% less wiring capacitance on int. The row lines among them go to vss.
base = -PITCH
for name, y in RAILS.items():
    if name in STRAPS:
        rect(tile, "Metal3", STRAPS[name] - 0.25, base + y - 0.2, COLUMNS * PITCH, base + y + 0.2)
        stack(tile, STRAPS[name], base + y, "Metal2", "Metal3")
    else:
        rect(tile, "Metal3", -0.8, base + y - 0.2, COLUMNS * PITCH, base + y + 0.2)
        square(tile, "Via3", -0.55, base + y, 0.19)
rect(tile, "Metal4", -0.75, base + VSS_RAIL - 0.2, COLUMNS * PITCH, base + VSS_RAIL + 0.2)

# Ports
for name, x in STRAPS.items():
    pin(tile, "Metal2", name, x - 0.15, BOTTOM, x + 0.15, BOTTOM + 0.4)
pin(tile, "Metal4", "vss", -0.75, BOTTOM, -0.35, BOTTOM + 0.4)
for column in range(COLUMNS):
    x = column * PITCH
    pin(tile, "Metal2", f"col{column}", x + 14.65, 0, x + 14.95, 0.4)
    for row in range(ROWS):
        y = row * PITCH
        pin(tile, "TopMetal2", f"int{row}{column}", x + 10.3, y + 2.3, x + 12.5, y + 4.5)
rect(tile, "prBoundary", LEFT, BOTTOM, COLUMNS * PITCH, top)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
