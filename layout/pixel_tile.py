# Draws the 4 x 4 pixel tile from the kit's PCells: python3 layout/pixel_tile.py [GDS]
import atexit
import os
import shutil
import sys
import tempfile

PITCH = 15.0
ROWS = COLUMNS = 4
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_tile.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "Passiv": (9, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0), "prBoundary": (189, 0),
    "NoMetFiller": (160, 0),
}
PIN = 2
NOFILL = 23

# Bump pad: an indium bump on under-bump metal needs an opening of 4 um or more, with
# TopMetal2 2.1 um or more all round it (Pas.c). The kit's deck checks Pas.c only inside
# a seal ring, so the drawn pad is measured below.
MIN_OPENING = 4.0
MIN_ENCLOSURE = 2.1
OPENING = 4.0
ENCLOSURE = 2.1
PAD = OPENING + 2 * ENCLOSURE
PAD_LEFT, PAD_BOTTOM = PITCH - PAD, 0.0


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

# The kit's library writes each preprocessed PCell module to the temp folder under a fixed
# name and deletes it after import, so two builds at once delete each other's files. Each
# build gets a folder of its own before the import.
tempfile.tempdir = tempfile.mkdtemp(prefix="pixel_tile_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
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


def layer(name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2))


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, device, x, y, mirror=False):
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))))


LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
VIA_SIZES = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}


def stack(cell, x, y, bottom, top):
    """Vias from metal `bottom` to `top` at (x, y), on pads that meet every enclosure and area rule."""
    pads = {"Metal1": 0.4, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.62,
            "TopMetal1": 1.9 if top == "TopMetal2" else 1.64, "TopMetal2": 2.0}
    first, last = LEVELS.index(bottom), LEVELS.index(top)
    for level in LEVELS[first:last + 1]:
        square(cell, level, x, y, pads[level])
    for via in VIAS[first:last]:
        square(cell, via, x, y, VIA_SIZES[via])


def gate_contact(cell, x, y):
    square(cell, "GatPoly", x, y, 0.4)
    square(cell, "Cont", x, y, 0.16)
    square(cell, "Metal1", x, y, 0.36)


def pin(cell, name_of_layer, name, x1, y1, x2, y2):
    number, _ = LAYERS[name_of_layer]
    cell.shapes(layout.layer(number, PIN)).insert(db.DBox(x1, y1, x2, y2))
    cell.shapes(layout.layer(number, PIN)).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


# Row rails, wide to fill the band above the bump pad, and the vss rail under them
RAIL_WIDTH = 1.1
RAILS = {"vdd": 8.9, "rs": 10.25, "rst_n": 11.6, "lg_n": 12.95, "vrst": 14.3}
VSS_RAIL = 13.6
for name, y in RAILS.items():
    rect(pixel, "Metal3", 0, y - RAIL_WIDTH / 2, PITCH, y + RAIL_WIDTH / 2)
rect(pixel, "Metal4", 0, VSS_RAIL - 0.2, PITCH, VSS_RAIL + 0.2)

# Devices, under the ring of the bump pad and clear of its opening
# One thick-oxide box per pixel, so the boxes of the two well types merge (TGO.e)
rect(pixel, "ThickGateOx", 0, 0, PITCH, PITCH)
rect(pixel, "NWell", 6.55, 3.25, 11.85, 5.55)

ntap = pcell("ntap1", w="1u", l="1u")
ptap = pcell("ptap1", w="0.78u", l="0.78u")
pmos = pcell("pmosHV", w="0.3u", l="0.4u", ng="1")
follower = pcell("nmosHV", w="1.0u", l="2.0u", ng="1")
select = pcell("nmosHV", w="1.0u", l="0.45u", ng="1")
capacitor = pcell("cmim", w="5.1u", l="5.1u")

# Range switch on the left, reset mirrored on the right; they share the drain on int
place(pixel, pmos, 7.17, 4.75)
place(pixel, pmos, 9.03, 4.75, mirror=True)
# The n-tap sits at the far end of the well, 1 um from any n+ of the NMOS (NBL.e)
place(pixel, ntap, 10.2, 3.9)
# Follower right above the shared drain, then the row select on their common diffusion
place(pixel, follower, 6.76, 6.3)
place(pixel, select, 9.14, 6.3)
PTAP = (4.4, 6.41)
place(pixel, ptap, *PTAP)
# Low-gain capacitor in the corner between four pads
MIM = (0.85, 9.05)
place(pixel, capacitor, *MIM)

# Integration node: the shared drain, the follower gate and the bump's vias in one column
INT = (8.1, 4.9)
rect(pixel, "Metal1", 7.95, 4.75, 8.25, 5.75)
rect(pixel, "GatPoly", 7.9, 5.45, 8.3, 6.2)
square(pixel, "Cont", 8.1, 5.6, 0.16)
stack(pixel, *INT, "Metal1", "TopMetal2")

# Bump pad and its opening, with the vias in the ring
rect(pixel, "TopMetal2", PAD_LEFT, PAD_BOTTOM, PAD_LEFT + PAD, PAD_BOTTOM + PAD)
rect(pixel, "Passiv", PAD_LEFT + ENCLOSURE, PAD_BOTTOM + ENCLOSURE, PAD_LEFT + ENCLOSURE + OPENING, PAD_BOTTOM + ENCLOSURE + OPENING)

# Guard on the follower's source, which follows int while the row is read, so what the
# pad and int's vias see of it costs int little. A TopMetal1 plate under the pad reaches
# past its top and bottom edges and takes the pad's fringe there, and plates on Metal2 to
# Metal5 enclose the via stack on three sides. The guard keeps about 7.5 um from the
# pads on the left and right, which are read in the same row, since Magic couples shapes
# up to 8 um apart. A longer reach past the top and bottom edges lowers C_0 but lets the
# pads above and below couple to the guard, which floats while their rows are read.
GUARD = box(MIM[0] + 5.07 + 1.64, PAD_BOTTOM - 0.5, PAD_LEFT + PAD - 1.0, PAD_BOTTOM + PAD + 1.0)
int_landing = box(INT[0] - 0.95, INT[1] - 0.95, INT[0] + 0.95, INT[1] + 0.95)
guard = (db.Region(GUARD) - db.Region(int_landing).sized(1640)).sized(-820).sized(820)
pixel.shapes(layer("TopMetal1")).insert(guard)
SOURCE = (11.6, 5.85)
rect(pixel, "Metal1", 9.21, 5.7, 9.37, 6.3)
rect(pixel, "Metal1", 9.21, 5.7, SOURCE[0], 6.0)
stack(pixel, *SOURCE, "Metal1", "TopMetal1")
for name, pad in (("Metal2", 0.4), ("Metal3", 0.4), ("Metal4", 0.4), ("Metal5", 0.62)):
    plate = box(8.0, 3.0, 11.9, 7.6)
    pixel.shapes(layer(name)).insert(db.Region(plate) - db.Region(box(INT[0] - pad / 2, INT[1] - pad / 2, INT[0] + pad / 2, INT[1] + pad / 2)).sized(800))

# Reset source and n-tap to vrst
rect(pixel, "Metal1", 8.8, 4.75, 10.5, 5.05)
rect(pixel, "Metal1", 11.0, 4.2, 12.55, 4.5)
stack(pixel, 12.35, 4.35, "Metal1", "Metal2")
rect(pixel, "Metal2", 12.2, 4.35, 12.5, RAILS["vrst"])
stack(pixel, 12.35, RAILS["vrst"], "Metal2", "Metal3")


# Gates of the switches, down and round the left of the bump to their rails on Metal2
def gate_to_rail(gate_x, jog_y, riser_x, rail):
    gate_contact(pixel, gate_x, 3.8)
    rect(pixel, "GatPoly", gate_x - 0.2, 3.8, gate_x + 0.2, 4.6)
    rect(pixel, "Metal1", gate_x - 0.15, jog_y - 0.15, gate_x + 0.15, 3.8)
    rect(pixel, "Metal1", riser_x, jog_y - 0.15, gate_x + 0.15, jog_y + 0.15)
    stack(pixel, riser_x, jog_y, "Metal1", "Metal2")
    rect(pixel, "Metal2", riser_x - 0.1, jog_y, riser_x + 0.1, RAILS[rail])
    stack(pixel, riser_x, RAILS[rail], "Metal2", "Metal3")


gate_to_rail(7.71, 2.4, 3.3, "lg_n")
gate_to_rail(8.49, 1.6, 2.7, "rst_n")

gate_contact(pixel, 9.705, 7.8)
rect(pixel, "GatPoly", 9.505, 7.4, 9.905, 7.8)
rect(pixel, "Metal1", 9.555, 7.8, 9.855, RAILS["rs"])
stack(pixel, 9.705, RAILS["rs"], "Metal1", "Metal3")

# Follower drain to vdd, p-tap to vss
rect(pixel, "Metal1", 6.2, 6.95, 6.99, 7.25)
rect(pixel, "Metal1", 6.2, 6.95, 6.5, RAILS["vdd"])
stack(pixel, 6.35, RAILS["vdd"], "Metal1", "Metal3")
# The rails fill Metal3 above the pad, so the tap's vias reach Metal4 below them
rect(pixel, "Metal1", PTAP[0] + 0.24, PTAP[1] + 0.14, PTAP[0] + 0.54, 7.6)
stack(pixel, PTAP[0] + 0.39, 7.6, "Metal1", "Metal4")
rect(pixel, "Metal4", PTAP[0] + 0.19, 7.6, PTAP[0] + 0.59, VSS_RAIL)

# Column line under the guard
COLUMN_X = 13.65
rect(pixel, "Metal1", 10.04, 6.65, COLUMN_X + 0.15, 6.95)
stack(pixel, COLUMN_X, 6.8, "Metal1", "Metal2")
rect(pixel, "Metal2", COLUMN_X - 0.15, 0, COLUMN_X + 0.15, PITCH)

# Low-gain capacitor: bottom plate to vss through the fill, top plate down to the range switch
LG = (4.0, 7.5)
rect(pixel, "Metal1", 7.17, 3.35, 7.33, 5.05)
rect(pixel, "Metal1", LG[0] - 0.15, 3.35, 7.33, 3.65)
rect(pixel, "Metal1", LG[0] - 0.15, 3.35, LG[0] + 0.15, LG[1])
stack(pixel, *LG, "Metal1", "TopMetal1")
rect(pixel, "TopMetal1", LG[0] - 0.82, LG[1], LG[0] + 0.82, MIM[1] + 1.0)

# Fill, tied to vss
# Metal fill goes only into the band between the pads of two rows, whose edges the guard
# covers. Between the pads of one row it would take the fringe of both pads at full cost,
# so only p+ and poly fill go there, 2.2 um or more from int's via stack. The p+ fill is
# tied through the substrate.
vss = {
    "Metal4": db.Region(box(0, VSS_RAIL - 0.2, PITCH, VSS_RAIL + 0.2)),
    "Metal5": db.Region(box(MIM[0] - 0.6, MIM[1] - 0.6, MIM[0] + 5.7, MIM[1] + 5.7)),
}


def drawn(name):
    return db.Region(pixel.begin_shapes_rec(layer(name))).merged()


def um(value):
    return int(round(value / layout.dbu))


def clean(region, width):
    return region.sized(-um(width / 2)).sized(um(width / 2)).merged()


def vias_in(region, name, enclosure, pitch):
    size = VIA_SIZES.get(name, 0.16)
    grid = db.Region()
    step, half = um(pitch), um(size / 2)
    bounds = region.bbox()
    for x in range(bounds.left + step // 2, bounds.right, step):
        for y in range(bounds.bottom + step // 2, bounds.top, step):
            grid.insert(db.Box(x - half, y - half, x + half, y + half))
    return grid.inside(region.sized(-um(enclosure)))


shadow = db.Region(box(PAD_LEFT, PAD_BOTTOM, PAD_LEFT + PAD, PAD_BOTTOM + PAD)).sized(um(0.3))
near_int = db.Region(box(INT[0] - 2.2, INT[1] - 2.2, INT[0] + 2.2, INT[1] + 2.2))
base = db.Region(box(0.35, 0.35, PITCH - 0.35, PITCH - 0.35)) - shadow - near_int
above = db.Region(box(0.15, PAD_BOTTOM + PAD + 0.3, PITCH - 0.15, PITCH - 0.15))
# Metal4 and Metal5 lie nearest the pads' fringe, so their fill keeps 0.6 um further back
# from the pad edges. Further back still, Metal1, Metal2 and Metal4 miss their density.
setback = db.Region(box(0.15, PAD_BOTTOM + PAD + 0.9, PITCH - 0.15, PITCH - 0.75))
poly_zone = db.Region(box(0.35, 8.5, 6.6, PITCH - 0.35))

fill = {
    "Activ": clean(base - poly_zone.sized(um(0.3)) - drawn("Activ").sized(um(0.6)) - drawn("NWell").sized(um(0.8))
                   - drawn("nBuLay").sized(um(0.8)) - drawn("GatPoly").sized(um(0.4)), 0.6),
    "GatPoly": clean((base & poly_zone) - drawn("Activ").sized(um(0.4)) - drawn("GatPoly").sized(um(0.4)), 0.6),
}
for name in LEVELS[:5]:
    others = drawn(name) - vss.get(name, db.Region())
    if name == "Metal5":
        others += drawn("TopMetal1").sized(um(0.3))
    region = above if name not in ("Metal4", "Metal5") else setback
    fill[name] = clean((region - others.sized(um(0.3))) | vss.get(name, db.Region()), 0.5)

# Every piece must reach vss: the p+ fill through the substrate, the rest through vias
links = [("Activ", "Metal1", 0.2), ("GatPoly", "Metal1", 0.2)]
links += [(lower, upper, 0.15) for lower, upper in zip(LEVELS[:4], LEVELS[1:5])]
cuts = {(lower, upper): vias_in(fill[lower] & fill[upper], "Cont" if upper == "Metal1" else VIAS[LEVELS.index(lower)], enclosure, 1.0)
        for lower, upper, enclosure in links}
tied = {name: db.Region() for name in fill}
tied["Activ"] = fill["Activ"].dup()
for name, region in vss.items():
    tied[name] = fill[name].interacting(region)
count = -1
while count != sum(region.count() for region in tied.values()):
    count = sum(region.count() for region in tied.values())
    for (lower, upper), cut in cuts.items():
        tied[upper] = (tied[upper] + fill[upper].interacting(cut.interacting(tied[lower]))).merged()
        tied[lower] = (tied[lower] + fill[lower].interacting(cut.interacting(tied[upper]))).merged()

pixel.shapes(layer("pSD")).insert(tied["Activ"].sized(um(0.1)).sized(um(0.16)).sized(-um(0.16)))
for name, region in tied.items():
    pixel.shapes(layer(name)).insert(region - vss.get(name, db.Region()))
for (lower, upper), cut in cuts.items():
    via = "Cont" if upper == "Metal1" else VIAS[LEVELS.index(lower)]
    pixel.shapes(layer(via)).insert(cut.interacting(tied[lower]).interacting(tied[upper]))

# Fill exclusion
# A chip's filler would put floating metal beside the pads, where the tile keeps its own
# fill out, so NoMetFiller over the pixel keeps the kit's fillers off every metal. The
# box stops short of the pixel's edge, so that in an array the boxes stay separate.
NOFILL_INSET = 0.05
inside = db.Region(box(NOFILL_INSET, NOFILL_INSET, PITCH - NOFILL_INSET, PITCH - NOFILL_INSET))
pixel.shapes(layer("NoMetFiller")).insert(inside)

# Tile
for row in range(ROWS):
    for column in range(COLUMNS):
        place(tile, pixel, column * PITCH, row * PITCH)

# Strap column on the left joins the shared rails of the four rows
STRAPS = {"vdd": -0.6, "vrst": -1.4, "lg_n": -2.2}
LEFT = -3.0
BOTTOM = PAD_BOTTOM - 0.5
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

# Ports
for name, x in STRAPS.items():
    pin(tile, "Metal2", name, x - 0.15, BOTTOM, x + 0.15, BOTTOM + 0.4)
pin(tile, "Metal4", "vss", -0.75, BOTTOM, -0.35, BOTTOM + 0.4)
for column in range(COLUMNS):
    x = column * PITCH
    pin(tile, "Metal2", f"col{column}", x + COLUMN_X - 0.15, 0, x + COLUMN_X + 0.15, 0.4)
    for row in range(ROWS):
        y = row * PITCH
        pin(tile, "TopMetal2", f"int{row}{column}", x + PAD_LEFT + ENCLOSURE, y + PAD_BOTTOM + ENCLOSURE,
            x + PAD_LEFT + ENCLOSURE + OPENING, y + PAD_BOTTOM + ENCLOSURE + OPENING)
rect(tile, "prBoundary", LEFT, BOTTOM, COLUMNS * PITCH, top)

# Bump pads as drawn: the opening, the TopMetal2 around it and no gate under it
openings = db.Region(tile.begin_shapes_rec(layer("Passiv")))
pads = db.Region(tile.begin_shapes_rec(layer("TopMetal2")))
gates = db.Region(tile.begin_shapes_rec(layer("GatPoly"))) & db.Region(tile.begin_shapes_rec(layer("Activ")))
problems = []
if openings.count() != ROWS * COLUMNS:
    problems.append(f"{openings.count()} openings for {ROWS * COLUMNS} pads")
if not openings.width_check(um(MIN_OPENING)).is_empty() or any(not opening.is_box() for opening in openings.each()):
    problems.append(f"an opening is not a square of {MIN_OPENING} um or more")
if not (openings - pads).is_empty() or not pads.enclosing_check(openings, um(MIN_ENCLOSURE)).is_empty():
    problems.append(f"TopMetal2 encloses an opening by less than {MIN_ENCLOSURE} um")
if not (gates & openings).is_empty():
    problems.append("a transistor channel lies under an opening")
if problems:
    fail("bump pad: " + "; ".join(problems))

# Every pixel under NoMetFiller
pixels = db.Region()
for row in range(ROWS):
    for column in range(COLUMNS):
        pixels.insert(box(column * PITCH, row * PITCH, (column + 1) * PITCH, (row + 1) * PITCH).enlarged(-um(NOFILL_INSET), -um(NOFILL_INSET)))
if not (pixels - db.Region(tile.begin_shapes_rec(layer("NoMetFiller")))).is_empty():
    fail("a pixel lies outside NoMetFiller")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}")

# Integration copy with Activ and GatPoly nofill
# Magic reads 1/23 and 5/23 as obstructions that change the extracted capacitance, so the
# signed-off GDS goes without them and the chip team gets this copy. The nofill is cut
# back from the drawn diffusion and poly, where the fillers' own spacings keep fill out.
devices = drawn("Activ") + drawn("GatPoly")
for name in ("Activ", "GatPoly"):
    pixel.shapes(layer(name, NOFILL)).insert(inside - devices)
covered = db.Region(tile.begin_shapes_rec(layer("Activ", NOFILL))) + db.Region(tile.begin_shapes_rec(layer("Activ")))
covered += db.Region(tile.begin_shapes_rec(layer("GatPoly")))
if not (pixels - covered).is_empty():
    fail("a pixel lies outside the Activ nofill")
INTEGRATION = OUTPUT.replace(".gds", "_integration.gds")
layout.write(INTEGRATION)
print(f"wrote {INTEGRATION}")
