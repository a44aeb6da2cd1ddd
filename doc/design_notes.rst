Design notes
============

Each entry is a failure met while building the column, with its cause and the
fix. Figures are from the schematic unless an entry says they come from the
extracted pixel tile. Where an entry names no project bench, the figure comes
from a short check of that block alone, run while designing and not kept in
the project.

Pixel and detector
------------------

**PSP returns nan for a zero junction area.** The pixel's reset and range
PMOS share one p+ drain, and the follower and row select share one n+
diffusion. Giving the shared area once, with ``ad=0 pd=0`` on the other
device, made the kit's PSP model return nan at the operating point of the
whole column. The shared area is now split in half between the two devices,
which keeps the same total junction on each node.

**Well of the reset and range PMOS.** With the n-well on vdd, the shared
drain on the integration node leaked about 68 fA at ff, 85 C (about 10 e- in
a CDS interval, plus its shot noise). With the well on vrst the junction
leaks about 1.8 fA, while C_G grows by only 0.03 fF. The well is on vrst.
Note that after reset the drain sits the reset pedestal above its well, so
the junction is forward-biased by about 60 mV (55.7 to 72.9 mV over the
corners, model bench), not held at zero bias.

**Bench dark current.** A 1 fA saturation current at 27 C grows to about
1.8 pA at 85 C, whose shot noise over 24 us is about 16 e- on its own. The
bench detector uses 1 aA, a good SWIR diode at room temperature.

**Bump capacitance.** No bench held the indium bump that joins the
detector to the pad. The bench detector now carries 0.3 fF from the bump to
the detector's common. This figure is an assumption, not a measurement: a
bump about 6 um across and 6 um tall in epoxy underfill, on the detector's
side of C_0 as "Infrared ROIC for very low flux and very low noise
applications" splits it (§3.3). The model reads the same capacitor from the
bench detector, so its C(V) and the benches agree.

**gmin on the integration node.** ngspice puts gmin across every junction.
A 20 ms dark transient of the pixel drifted -0.067 V/s at tt with
gmin = 1e-15, and -0.0015 V/s with 1e-18 and 1e-21 alike, so 1e-18 leaves
the devices' own leakage in charge. The configuration sets gmin = 1e-18.

Pixel tile
----------

**Bump beside the low-gain capacitor.** The first floorplan put the bump pad
next to the MIM. Its TopMetal2 then coupled 0.34 fF to its own lg plate and
0.22 fF to the right-hand neighbour's, which the pixels of the last column
lack. C_0 was 15.29 fF, over the 15 fF budget, and the integration-node
capacitance spread by 6.6% across the tile (extracted tile, tile_node
bench and the extracted netlist's capacitors). The bump now sits in the opposite corner of the pixel,
diagonal to every capacitor plate. The shared PMOS drain, the follower gate
and the bump's via stack stand in one column with about 1.4 um of Metal1 on
int. Coupling to its own lg fell to 0.035 fF.

**Bottom row short of the rails below it.** Magic's coupling halo lets each
bump see the rails of the row below, which the bottom row did not have, so
the wiring on its integration nodes read 2.4% less than on the others. The tile now carries a
strip of edge rails under its bottom row. The 16 integration nodes carry
2.418 to 2.423 fF of wiring, a spread of 0.23% (extracted tile).

**Notch on Metal1.** The vrst strap left a 0.08 um notch against the n-tap's
own Metal1 (M1.b, 0.18 um). The strap now covers the tap's Metal1 edge. No
other rule fired on the pixel or the tile. The ThickGateOx, n-well and
buried-layer clearances of the pixel were drawn to the kit's rules from the
start.

**Pad too small for a bump.** The first pad was a 6.4 um TopMetal2 square
with a 2.2 um Passiv opening, the kit's minimum, and the reset PMOS's channel
lay under the opening. An indium bump at 15 um pitch needs an opening of
several microns. The pad is now 8.2 um with a 4.0 um opening and 2.1 um of
TopMetal2 all round it (Pas.c), and every device sits under the pad's ring.
The kit's deck checks Pas.c only inside a seal ring, so layout/pixel_tile.py
measures the opening, the enclosure and the channels on its own shapes and
stops the build when one falls short.

**Density.** With ``density = true`` the first tile failed nine of the kit's
density rules (AFil.g, GFil.g, M1.j to M5.j, TM1.c and TM2.c). The kit's
filler macros fill only inside a seal ring, so the tile script draws its own
fill from plain shapes on datatype 0, all tied to vss. Magic reads the kit's
filler datatype (22) as fill and gives it no capacitance, so fill drawn there
would be missing from the netlist that every bench simulates. The densities
are now Activ 38.9%, GatPoly 18.3%, Metal1 to Metal5 41.4 to 45.6%,
TopMetal1 33.3% and TopMetal2 28.2% (tile configuration), and the extracted
netlist holds 614 capacitors in place of 476.

**Fill beside the pads.** With the 8.2 um pads and fill on every layer beside
them, C_0 was 15.57 fF and C_G 5.77 fF (tile_node bench, tt, on an
intermediate layout that was not kept). Without the fill the same layout gave
14.75 fF. A pad's fringe lands on the nearest metal of the highest layer
beside it, and fill between two pads of one row takes it from both. Metal
fill now goes only into the band between the pads of two rows, and only p+
and poly fill sit between the pads of one row, at least 2.2 um from int's
vias.

**Guard under the pad.** TopMetal1 density needs metal under the pad, where
it would load int. We put a TopMetal1 plate on the follower's source there,
with Metal2 to Metal5 plates around int's via stack. The source follows int
while the row is read, so int sees only one minus the follower gain (about 17%)
of the 2.08 fF between them. When the plate came within Magic's 8 um halo of a pad of the same row,
pixels (1,0) and (0,1) read 1.517% and 1.520% of crosstalk (crosstalk bench,
tt, intermediate layout). The plate now keeps about 7.5 um from the pads on
its left and right and reaches 1.0 um above and 0.5 um below its own pad.
C_0 was then 14.88 to 14.95 fF and crosstalk 1.46 to 1.47% (tile
configuration, three corners at their own supply and temperature). A plate that reached 2 um past both edges gave 14.85 fF but
1.503% at ss, because crosstalk goes as the pad coupling over C_0 and the two
pull against each other. The planted fault guard_floating leaves the plate's
vias out, and C_0 reads 15.37 to 15.44 fF.

**Crosstalk set-up.** With row 1 selected throughout, pixels (0,1) and (2,1)
read 2.24% and 2.20% (a variant of the crosstalk bench, tt), because the
column line of pixel (1,1) reaches them through their own floating guards.
Their next reset clears that before they are read, so the bench reads each
neighbour with its own row selected, as it is when it integrates.

**Neighbours in the extraction.** At 15 um pitch the 8.2 um pads sit 6.8 um
apart, inside Magic's halo, so the extracted netlist now holds int-to-int
coupling. It holds the four nearest neighbours only: 0.2145 fF to the pixels
above and below and 0.2165 fF to those on the left and right (about 2 aF of
the latter from int's landing near the left pad). No diagonal pair is
coupled. Every bench now takes pixel (1,1), which has its eight neighbours
drawn, so the strip of edge rails under the bottom row was dropped.

**TopMetal1 slivers.** The first guard left strips narrower than 1.64 um
above int's landing, which DRC flagged as TM1.a and TM1.b. int's vias now
sit on the shared drain, so the guard stays whole above and below them.

**Notched pad corners.** Cutting 0.6 um notches into the pad corners dropped
the pad-to-pad coupling in the extraction from 0.2145 to 0.183 fF, but only
because the notched edges moved to 8.0 um, the edge of Magic's halo. The real
coupling would hardly change, so the pads stay square.

**Column line beside vrst and lg beside lg_n.** The column line 0.4 um from
the vrst riser carried 14.1 fF per four pixels. At 1 um it carries 11.86 fF.
The low-gain plate's route beside the lg_n jog coupled 0.92 fF, which fell to
0.39 fF once the switch gate jogs moved down (extracted netlist).

**C_0 margin.** The pads' coupling to each other (0.86 fF), their fringe
into the band between two pads of a row (0.3 to 0.45 fF) and the follower
gate's poly endcaps (about 0.25 fF) are fixed by the pitch and the pad. The
devices alone give a C_G of 2.58 fF (schematic tile, tt). C_0 reads 14.99 fF
at its worst condition against its 15 fF limit (see "C_0 at its worst
conditions" below), so a larger follower gate needs the gain that
an isolated well would give it. Such a well fails the crosstalk row (see
"Isolated p-well for the follower").

**Two tile builds at once.** The kit's PCell library writes each
preprocessed PCell module into the temp folder under a fixed name, imports it
and deletes it. signoff builds a configuration's faults side by side, and a
clean-clone CI run stopped when one tile build deleted the other's
rfcmim_code_pre.py. Six builds started together failed five times out of six
this way. layout/pixel_tile.py now gives the library a temp folder of its own
before importing it, and six builds started together all passed with
identical GDS.

**Fill exclusion for the chip.** The tile draws its own fill and keeps it
out of the pads' shadow and the band between the pads of a row, but a chip's
filler would put its own floating metal there. With metal fill beside the pads
C_0 read 15.57 fF against 14.75 fF without (see "Fill beside the pads"), so
every pixel now carries a NoMetFiller box (160/0), which the kit's metal
fillers for Metal1 to TopMetal2 all honour. The boxes stop 0.05 um short of the
pixel edge, so that in an array they stay separate polygons. The tile script
stops the build when a pixel lies outside one. We also drew Activ and GatPoly
nofill (1/23, 5/23) on the tile, but Magic reads those layers as obstructions
that replace the diffusion and poly under them. Drawn over the whole pixel
they broke LVS, and cut back from the drawn devices they left LVS clean but
took 0.29 fF off C_0 (14.66 against 14.95 fF at ff, tile configuration), which
is an extraction fault and not the layout. The signed-off GDS therefore
carries NoMetFiller alone, and ``make gds`` also writes
build/gds/pixel_tile_integration.gds with the Activ and GatPoly nofill added
for the chip team. The kit's DRC deck (run_drc.py) found no violation on that
copy, run once outside CI.

**C_0 at its worst conditions.** The tile_node bench measured C_0 at each
corner's own supply and temperature with every row released, while the
column holds rows 0, 2 and 3 in reset. It now holds those rows in reset too
and repeats the charge step at the four extremes of supply and temperature,
and c0_ff is the largest. At ss, 85 C and 3.0 V C_0 was 15.0005 fF, over the
15 fF row, where the corners alone gave at most 14.948 fF. The detector's
junction and the wiring both grow with temperature. Metal4 and Metal5 fill
now keeps 0.6 um further from the pad edges, and C_0 is 14.958 to 14.989 fF
(tile configuration, worst at ss, 85 C, 3.0 V). The crosstalk bench repeats
its steps at the same conditions, and its worst is 1.473% at ff, -40 C and
3.6 V, where C_0 is least.

**No room for a C_0 guard band.** A charge on pixel (1,1) reaches a
neighbour through the pad-to-pad coupling, 0.2145 to 0.2165 fF as extracted,
which the 8.2 um pads at 15 um pitch fix. Crosstalk is that coupling over C_0,
so the crosstalk row needs C_0 above about 14.56 fF and the C_0 row needs it
below 15 fF, at every condition. C_0 itself spans 0.14 fF over supply and
temperature, which leaves about 0.3 fF to share between the two rows. An
extraction guard band of 0.3 fF on C_0 would put crosstalk at 1.50% at -40 C
and 3.6 V. The margins are now 0.011 fF on C_0 and 0.027 points on crosstalk.
These attempts to move C_0 lower failed (tile configuration):

#. Metal fill kept 1.2 um from the pad edges on every layer gave 14.943 fF,
   but Metal1, Metal2 and Metal4 then missed their 35% density.
#. The guard's Metal2 to Metal5 plates widened over the whole pad gave
   14.928 fF, but the follower's source then reached the right-hand
   neighbour's low-gain plate and crosstalk rose to 1.55%. Kept to the
   middle of the pad they took only 0.004 fF off. The planted fault
   guard_plates_to_edge keeps the first case, and the crosstalk row
   catches it at 1.555 to 1.561%.
#. The TopMetal1 guard reaching 2 um past the pad edges gave 14.85 fF and
   1.503% at ss (see "Guard under the pad").
#. Octagonal pads and openings read 0.09 fF of pad-to-pad coupling, but Magic
   counted only the flat edges that face each other and none on the 45 degree
   edges. A hand estimate of the facing edges puts the real coupling about
   15% below the square pad's, so the octagon was not kept.

A guard band needs less coupling between the pads, which a larger pitch or a
smaller opening would give. The item is open in signoff/pending.

**Crosstalk on the ROIC side only.** The crosstalk row holds the coupling
that the extraction sees, mostly between the TopMetal2 pads. The indium
bumps that face each other across the underfill, and the detector array's
own coupling, are not in the bench detector and add to it. The reference
paper notes that such coupling makes the photon-transfer estimate of the
node capacitance read high in small pixels ("Infrared ROIC for very low flux
and very low noise applications", Section 4.2). The row and the datasheet say
ROIC side only. The bench now takes the largest magnitude of the four
neighbours, so a neighbour pulled the other way counts as well.

**Floating low-gain plates in the noise bench.** With the tile in the noise
bench, every one of its 16 low-gain plates floats behind an open range
switch, and the operating point failed with "timestep too small". Each plate
is now held through its own 1 PH inductor, as the single pixel's was.

**Isolated p-well for the follower.** The follower's 1/f noise is the
largest share of the read noise, and a larger gate needs a higher follower
gain to stay inside the C_0 budget. We therefore drew the follower and the row
select, which share their diffusion, in an isolated p-well tied to the
follower's source. The p-well is 5.71 x 2.25 um over nBuLay, closed by a ring
of minimum NWell width (0.62 um) that merges with the PMOS well, so the ring,
the buried layer and the PMOS well are all on vrst. A p-tap right of the row
select ties the p-well to the source. These rules set the box:

- NW.d1: 0.62 um from the NMOS n+ to the ring on every side.
- NW.f1: 0.62 um from the ring to the p-well tap and to the substrate tap.
  The substrate tap had to narrow from 0.78 to 0.5 um, and with the old tap
  NW.f1 and NBL.f each fired 16 times.
- pSD.d (0.18 um) and pSD.j1 (0.40 um) put the p-well tap's Activ 0.23 um
  from the row select's drain.

The boxes of two pixels lie 8 um or more apart, so NBL.b and NBL.c never bind.
Activ density fell from 38.9% to 35.19%, against its 35% minimum. The tile
configuration checks NBL.b to NBL.f, NW.b, NW.b1 and NW.f1 with connectivity
in its FEOL pass and NBL.a and NW.a to NW.e1 in the maximal deck, and none of
them fired. Magic reads nBuLay as deep n-well and extracts the enclosed p-well
as a net of its own, so LVS matched a schematic with the body of both NMOS on
the source. It extracts no junction of the p-well, the buried layer or the
ring, so the extracted tile lacks the p-well's junction to vrst (about 20 fF
at zero bias in the kit's isolbox model) and its leakage. The schematic pixel
carried them as the kit's isolbox, and ngspice then found a false operating
point (the column at -5.6 V) unless given a nodeset.

The results come from the tile configuration, each the worst of the corner
and the four extremes of supply and temperature. The follower gain is at tt
and the column level is the column line at the reset level (tile_node
bench, 4.9 us).

==============================  ============  =============  =============
Figure                          Substrate     Isolated,      Isolated,
                                              W/L 1.0/2.0    W/L 1.0/4.0
==============================  ============  =============  =============
C_0                             14.99 fF      12.37 fF       12.98 fF
Crosstalk                       1.47%         1.93%          2.47%
Follower gain                   0.83          0.99           0.99
Column at reset level           1.38-1.50 V   1.70-1.86 V    1.58-1.73 V
==============================  ============  =============  =============

The 1.0/4.0 um layout moves the row select 2 um to the right and was not
made DRC clean (one M1.b notch a pixel). A 1.0/6.0 um follower does not fit
beside the pad without a new floorplan.

C_0 falls because the gate, its endcaps over the p-well and the guard are all
bootstrapped, and a longer gate costs only about 0.3 fF per um of length. The
crosstalk row fails, because a neighbour's change is the pad coupling over its
C_0 (see "No room for a C_0 guard band"). With an ideal 3 fF added to every
integration node of the extracted tile, C_0 read 15.28 fF and crosstalk still
1.55% (tt), so no C_0 within the 15 fF row meets 1.5%. About 0.16 mV of the
neighbour's 2.53 mV in the crosstalk bench (tt) is not coupling. A pixel that
is not read floats its p-well about 0.5 V above the column line (2.31 V
against about 1.78 V), which forward-biases the row select's drain junction to
the column. Those p-wells then relax through it and pull their own int nodes
along, by 3.8 mV in 3 us at tt. With 1.0/4.0 um the part of the crosstalk
figure beyond the pad coupling grew to about 0.7 points. An isolated follower
would need its row select outside the p-well, and the pads would need less
coupling. The follower therefore stays on the substrate.

Column operating point
----------------------

**No DC solution at gmin = 1e-18.** The holds and the bus float behind open
switches, the low-gain plates float behind the open range switches, and the
detector diode stalls Newton from a zero start. Nodesets for all of them got
the typical run through, but only by ngspice's transient fallback, which left
the 20 pF on vbn uncharged (the first frame of the column bench at ss read 134 mV of dark
CDS), and 10 of the 30 mismatch samples still failed to start. The column
bench now starts from zero with every supply and reference ramped up in 2 us
(``uic``), and lets the bias start up for 30 us before the first row.

**A hold that remembers the previous row.** Closing a sample switch drags the
column line towards the hold's old level, and the follower's gate capacitance
carries part of that kick onto the floating integration node. With the holds
keeping the previous row's levels, the high-gain dark frame read 6.9 mV at tt
and the pattern error was 8.2% (column bench, tt). The sequencer now clears both holds to vpre
through the bus in tick 2, so every sample starts from the same level. The
remaining kick is the same in every row, and the dark frame reads 3.2 mV with
a pattern error of 0.37% (column bench, tt).

**Hold clear merged with the last read.** The first version of the clear
used tick 1. With rows back to back, cols then stayed high from the last
read of one row into the clear of the next, and the signal level was taken
during the clear. The clear moved to tick 2, so tick 1 separates it from the
read.

**Row select held through tick 59.** If rs fell at the same edge as shs, the
column load would pull the column down by about 5 mV/ns while the shs switch
is still partly on. rs now stays on through the first precharge tick, which
keeps every sample time.

Bias and buffer
---------------

**Bias with a state of no current.** The first bias cascoded its vbp leg
from vbc while vbc was fed from vbp, which gave a second operating point with
vbp at vdd and the buffer off. The vbp leg has no cascode now, so every line
follows from iref alone.

**Buffer input pair gm.** The first pair, 40/1 um at 6 uA, gave 87 uS against
the 100 uS that its noise needs. It is now 80/1 um at 8 uA a side, 116 uS at
ss, 85 C.

**Buffer phase margin.** With a 3 kohm nulling resistor the margin was
60.05 deg at ff. A 6 kohm resistor puts the zero in the left half-plane.

**Read noise over 15 e-.** The noise bench gave 15.6 e- at ss, 85 C. The
holds share (10.2 e-) was mostly the column load's sink and the bias
reference, whose thermal noise reached the load through vbn with only a
1 pF filter. A 20 pF MIM on vbn puts the pole near 100 kHz, and a 15 pF
Miller capacitor (in place of 10 pF) trims the buffer's noise bandwidth while
its unity-gain frequency stays at 1.30 MHz or more. The estimate is now
14.07 e- (noise bench, ss, 85 C). A longer nulling resistor did not help, and
a 20 pF, 64 uA buffer could no longer reach vpre in one precharge tick.

**Read-noise margin for the drawn pixel.** At 14.07 e- (noise bench, ss,
85 C) the read noise sat within 10% of its 15 e- limit, and the drawn pixel
was expected to add capacitance on int. With the bench bus on the column's
0.5 V precharge it read 14.06 e-. Its largest parts were the follower
(8.2 e-, of which 6.5 e- of 1/f noise), the column load's sink (7.1 e-) and
the bias reference (3.9 e-). The sink, 6/4 um at 1.5 uA, had a higher gm
than the follower that drives it. We made three changes in turn, each run on
the noise bench at ss and 85 C:

#. Every NMOS mirror leg (reference, column load, vbp leg) drops 0.2 V on an
   rppd under its source. The holds share fell from 8.3 to 5.0 e- and the
   total to 12.32 e-. The load now keeps 1% of its current down to 0.35 V
   on col at ss, -40 C (0.25 V before), and the ramp bench's full well at
   ss did not move.
#. Holds of 4 pF in place of 3 pF cut every sampled share and raise the hold
   to bus sharing from 0.85 to 0.89. The total fell to 11.42 e-.
#. The degenerated reference charged the 20 pF vbn filter so slowly that
   the load current was still 5.2% low at tt (11.6% at ss) when the first
   row started at 30 us. The dark frame then read 5.5 mV and the pattern
   error was 3.47% (column bench, tt). A 6.5 pF filter settles the current
   to 0.005% by 30 us at ss and costs 0.08 e- (11.50 e-). The column bench
   at tt is back to a pattern error of 0.37%.

With the extracted tile in the noise bench the estimate is 11.56 e- (noise
bench, ss, 85 C, extracted pixel (0,0)). A 5% step of the reference current
settles with no overshoot at the three corners.

**Read noise toward 8 e- in plain CDS.** At 12.57 e- (whole run on
revision ad3f468, noise bench, ss, 85 C, extracted tile) the shares were the
follower's 1/f noise 7.13 e-, the buffer 6.91 e-, the holds 5.01 e-, the
follower's thermal noise 4.70 e- and the read path 3.51 e-. We tried the
levers in turn, each on the noise bench at ss and 85 C (``signoff sim``,
extracted tile), with the node still held at vrst:

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Change
     - Read noise (e-)
     - Cost, and what it did
   * - Holds of 8 pF in place of 4 pF
     - 10.92
     - 5329 um2 of MIM a hold. The sampled thermal shares fall by the square
       root of two, and the hold to bus share rises from 0.89 to 0.93.
   * - Input pair at 16 uA a side (160/1 um), 30 pF Miller capacitor,
       mirror 24/2 um on 7.5 kohm, 6 kohm nulling resistor
     - 10.44
     - 16 uA more (53 uW at 3.3 V) and twice the Miller MIM. A phase margin
       of 104 deg with a slow doublet, settling in 3.8 us at ss, 85 C.
   * - The same with a 4 kohm nulling resistor
     - 10.29
     - Phase margin 70.5 to 92.9 deg, 1.01 to 1.53 MHz, settling 2.7 to
       3.5 us (loop bench). Kept.
   * - 60 pF Miller capacitor
     - 10.18
     - 0.52 to 0.73 MHz and settling in 4.0 to 5.6 us, longer than the
       8-tick select. Rejected.
   * - Second stage at 64 uA, 2.5 kohm nulling resistor
     - 10.46
     - The nulling resistor's noise rose with the output stage's
       bandwidth. Rejected.
   * - Read switches of twice the width
     - 10.17
     - The column select's noise spreads beyond the buffer's bandwidth.
       Kept.
   * - Follower in an isolated p-well
     - not run
     - Crosstalk 1.93%, see the Pixel tile section. Rejected.
   * - Every NMOS mirror leg degenerated by 0.4 V in place of 0.2 V (with
       the pedestal of the longer reset, as the two lines below)
     - 10.16
     - The load's share fell from 2.87 to 2.40 e- and the bias share rose
       from 2.07 to 3.07 e-, for 0.2 V less load compliance. Rejected.
   * - vbn filter resistor ten times longer (200 kohm)
     - 10.19
     - No change. The reference node's own impedance already puts the pole
       near 100 kHz, and the CDS weight peaks near 20 kHz. A pole low
       enough needs a capacitor that the bias start-up cannot charge before
       the first row. Rejected.

With the node at the real reset pedestal the same design reads 10.24 e-
(pedestal 67.2 mV) and, after the longer reset below, 10.19 e- (33.2 mV).
That is the best figure. The stretch target of 8 e- stays out of reach in
plain CDS, because the follower alone leaves 7.33 e- (6.52 e- of 1/f and
3.32 e- of thermal noise) and the holds share adds 3.93 e-, which gives
8.3 e- with a noiseless read path. The 1/f share is set by the follower's
gate area, which C_0 fixes: the tile_node row holds C_0 at 15 fF or less
and the crosstalk row needs it at about 14.56 fF or more, so the gate
cannot grow on the substrate and the isolated p-well failed on crosstalk.

Per column the holds take 2 x 5329 um2 of MIM. At 15 um pitch, as 13 um
wide strips, that is two holds of about 410 um, or one of them in a strip
above and one below the array at 30 um pitch. The buffer (30 pF Miller
MIM, 141 um square, and the 160/1 um input pair), the bias with its 6.5 pF
and 5 pF filters, and the precharge are drawn once per chip. Supply power
is 0.250 mW at tt (column bench, ``signoff sim``, extracted tile).

Level shifter and sequencer
---------------------------

**Level shifter ratio.** Pull-downs of 3 um against 0.5/1 um cross-coupled
PMOS gave only 1.65 times the pull-up current at ss, -40 C with 1.08 V in and
3.6 V out. Pull-downs of 4 um and PMOS of 0.5/1.5 um give 2.8.

**Reset released on the reset sample's edge.** The pixel reset released at
the end of tick 2, on the clock edge that also ended the hold clear and
closed the reset sample onto a hold cleared to vpre. The column line was
dragged towards vpre while the reset PMOS was still turning off, and the
follower's gate carried part of that onto int. The level left on int then
depended on which level shifter switched first. Over the column bench's 30
mismatch samples at tt (``make column-spread`` on the design before the
change, pixel (0,0) of the first tile) the pedestal above vrst was 88.4 mV
with a sigma of 28.5 mV (48 to 151 mV), and the detector's bias after reset
0.988 V where 0.9 V was meant. The high-gain gain followed the pedestal with a
correlation of 0.996, at 0.0148% of gain per mV:

.. list-table::
   :header-rows: 1

   * - Row
     - Pedestal (mV)
     - Pedestal sigma (mV)
     - Gain sigma over mean
     - Gain against pedestal
     - Gain sigma left after the fit
   * - reset ends with tick 2
     - 88.4
     - 28.5
     - 0.423%
     - 0.0148%/mV, correlation 0.996
     - 0.038%
   * - reset ends with tick 3
     - 59.0
     - 0.36
     - 0.036%
     - correlation -0.03
     - 0.036%
   * - the same, tile with pads and fill, pixel (1,1)
     - 60.9
     - 0.44
     - 0.044%
     - correlation 0.31
     - 0.042%

The reset now ends with tick 3, on an edge that no other output shares. The
reset sample still closes at the end of the clear while the reset clamps int,
and it tracks the column through the release. The second line of the table
is the same run with that change alone (same tile and pixel, 30 samples at
tt), and the third is the whole run of ``signoff run signoff/readout.toml``
on the final tile. The pedestal is 52.3 mV at ss, 60.7 mV at tt and 67.2 mV
at ff, so the detector sits at 0.952 to 0.967 V of reverse bias after reset
rather than the 0.9 V between vrst and the common (column bench, extracted
tile). The nearest other edge is 499.4 to 499.9 ns from the release at the
three corners, against level-shifter delays of 0.24 to 2.5 ns (sequencer
bench, schematic). The row stays at 78 ticks and the CDS interval at 24 us,
both set in rtl/sequencer.sv. The release later moved to the end of tick 7
(see the next entry).

**Reset pedestal from the hold clear.** With the 8 pF holds the reset
pedestal read 114.6 mV at tt (column bench, ``signoff sim``), where it had
been 52 to 67 mV with 4 pF. The clear in tick 2 leaves both holds at vpre,
and the reset sample then drags the column line down to about 0.5 V. The
follower needs about 2 us to pull the larger hold back up, and with the
reset released at the end of tick 3 int floated while the column still
rose. The follower's gate and the guard under the pad carried that rise
onto int. The reset PMOS alone leaves about 12 mV (ss, 85 C, extracted
tile driven by ideal edges in a check outside the project). The pedestal
forward-biases the reset and range PMOS drains against their well, and at
67 mV their leakage gave 2.07 e- each in Fowler-8. The reset now releases
at the end of tick 7, still on an edge of its own. The pedestal was 25.1 to
33.2 mV over the corners (column bench, ``signoff sim``). A release at the
end of tick 8 gave 26.8 mV but a dark offset of -3.4 mV at tt, because the
hold had only 1 us to settle the release's own kick. That kick is the same
step as the reset's kT/C, and the next entry shows that 1.5 us was too
short for it as well.

**Reset hold opened too soon.** The reset hold opened at the end of tick 10,
1.5 us after the release. The release freezes the reset's kT/C noise on int,
and through the follower at 1.5 uA the 8 pF hold follows a step on int with
a time constant of about 1 us at ss and 85 C. The noise bench never resets
the pixel, so it counted that noise as cancelled. The capture bench puts
1000 e- on int 50 ns after the release and compares both holds with a dark
row. At ss, 85 C and 3.0 V the reset hold took 0.756 of what the signal hold
took, so 24.4% of the kT/C (61.8 e- on the 19.8 fF that the node shows at the
release) survived CDS, 15.1 e-, and the read noise was 18.2 e- against the
15 e- row (capture and noise benches, ``signoff sim``, extracted tile). The
reset hold must take all of that step, and both holds must still rise
equally far from the clear. The runs, all on the capture bench at ss and
85 C and the column bench at tt:

.. list-table::
   :header-rows: 1

   * - Sequence
     - Step left in CDS, ss, 85 C
     - Other corners
     - Dark offset, tt
   * - reset hold opens 3 ticks after the release, 8-tick signal sample
     - 24.4%
     - 16.7 to 17.3%
     - -0.2 mV
   * - 8 ticks after the release, 8-tick signal sample
     - 1.48%
     - 0.54 to 0.64%
     - not run
   * - 10 ticks after, 8-tick signal sample
     - 0.09%
     - 0.02 to 0.09%
     - +5.8 mV
   * - 10 ticks after, 15-tick signal sample
     - 0.97%
     - 0.32% at tt
     - +2.5 mV
   * - 12 ticks after, 17-tick signal sample (kept)
     - 0.37%
     - 0.05 to 0.12%
     - +2.6 mV

With an 8-tick signal sample the signal hold was still climbing 8 mV/us at
tt when it opened, because the follower pulls the hold up from vpre ever
more slowly. The reset hold, open for 15 ticks, had climbed further, and
the difference appeared as dark offset. Both first samples now last 17
ticks from the cleared hold, and the holds sit 0.19 mV apart in a dark row
at tt (column bench). The remaining dark offset is the read path's own. The
buffer still slews down from the reset level when the precharge before the
signal read opens, the floating bus follows its input pair by about 30 mV,
and about 6% of that reaches the read. Before the change the hold's short
capture of the release kick (-3.2 mV at the holds) hid it. The offset is
common to every column and a dark frame removes it.

The CDS interval stays at 24 us because the default integration falls from
40 to 31 ticks. The row takes 87 ticks instead of 78, and the pixel rate
stays at 100 kHz. With the reset hold taking the whole step, each Fowler-4
read agrees with plain CDS within 0.08% at tt, where it was 0.24% (fowler
bench, ``signoff sim``). The noise bench now runs the capture first and adds
the residual as its own share (noise_reset_e).

**d_cosim output at time zero.** The cosimulated outputs read 0 for the
first few nanoseconds of a run, which pulses the pixel reset. Benches measure
from just before the first row.

**Fowler-N sampling.** The reads pins take N = 1 << reads samples of each
hold in a row, and the converter averages the N reads of each hold. We kept
the row of N = 1 as it was and added 18-tick groups on both sides of the
integration. A reset group reads the reset hold and then samples the pixel
onto it again, and a signal group samples and then reads the signal hold.
The signal groups follow the first signal sample and the reads of both
holds, so the first two signal samples are 14 us apart and every other pair
of samples 9 us. With N = 4 the reset hold opens at 9.5, 18.5, 27.5 and
36.5 us and the signal hold at 60.5, 74.5, 83.5 and 92.5 us, and the reads
are taken at 14.5, 23.5, 32.5 and 65.5 us and at 70.5, 79.5, 88.5 and
97.5 us. benches/sequence.py reads these
instants from the RTL for the noise bench.

The holds are cleared only in tick 2. A read shares the 8 pF hold with the
0.5 pF bus at vpre, so it leaves the hold about 6% of the way to vpre, and
the next sample settles it from there through the pixel follower in 8
ticks. Each further sample closes on the edge that ends the read before it
on the same hold. The read has been taken by then and the bus sits at the
hold's level, so the race between the two switches changes the kick on the
column only by the bus's share. Unlike the first reset sample, these
samples close while int floats. The Fowler bench runs a dark and a 6 ke-
frame in plain CDS and then in Fowler-4 through the whole column, with the
mode changed between rows. Each read's gain and the mean's agree with plain
CDS within 0.24% (fowler bench, ``signoff sim``, tt), so the kicks of the
re-samples reverse as the column settles.

Corners
-------

**Crossings.** ``make crossings`` runs the column, ramp, noise and loop
benches once at six crossings of the ranges (slow and fast transistors at
the other end of supply and temperature, and each against the other
passives), on the extracted tile. Its table is doc/crossings.rst. No row
that the locked configuration holds missed there. The buffer's unity-gain
frequency falls to 1.04 MHz at ss, 3.0 V, 85 C (loop bench, crossing 2),
under the 1.2 MHz of its budget, because its input pair works near weak
inversion and loses gm when hot. The 1 V step still settles to 0.1 mV in
2.4 us of the 4 us read, and the phase margin is 86.6 deg there, so we keep
the buffer. The read noise misses the 8 e- stretch target at every
crossing (9.0 to 12.0 e-). On the tile with pads and fill and the reset
released alone (``make crossings`` on revision 5586e55) no held row missed
either. The read noise there is 9.8 to 13.1 e-, the most at ff, 3.0 V,
85 C, where no row holds it, and the buffer's unity-gain frequency is
1.04 to 1.81 MHz. With the 8 pF holds, the new buffer and the longer reset
(``make crossings`` on revision bcc434b) no held row missed. The buffer's
phase margin is 70.2 to 93.4 deg, its unity-gain frequency 1.01 to 1.76 MHz
and the 1 V step settles to 0.1 mV in 2.6 to 3.4 us (loop bench). The read
noise is 7.9 to 10.8 e-, under the 8 e- stretch target only at the two cold
crossings with 3.6 V.


Model
-----

**One row gave the hold share 6% high.** The first chain run sampled two
column levels in one row and took the share from the difference of its reset
and signal reads. That share came out 0.937, and the model's high-gain gain
8.77 uV/e- against 8.36 from the transistors (4.8% off, model bench at tt).
The two reads of a row differ by more than the holds, because the buffer's
input pair couples charge onto the bus while its output settles from the
previous level, and that charge follows the read order. The column cancels
it between its dark and charge frames, so the chain run now does the same:
a dark row, then a row whose signal sample sees the column 50 mV lower. The
share is 0.886 and the error 0.84%.

**Reset level.** The first reset run drove a lone pixel, the load and the
CDS stage from ideal sources with a copy of the row table, and put the node
at 2.618 V where the column's frames showed 2.686 V at tt. A second one held
the column's blocks but still drove them from sources, and kept the race of
the level shifters out of the model. The reset run now simulates the column
itself, with its kit buffers and level shifters, through the first row's
reset sample. Its switch timing comes from a short Icarus run of
rtl/sequencer.sv (benches/sequence.py), as does the datasheet's row-timing
plot, so a change of the row reaches both. With the reset released alone it
gives 2.665 V at tt, 2.656 V at ss and 2.673 V at ff (model bench, extracted
tile before the pads and fill). The column bench starts from a supply ramp
and the model's harness from an operating point, and the column's pedestal
reads 2.4 to 4.9 mV lower (3.6 mV at tt, model and column benches of one whole run), which moves the model's gain by 0.03 to 0.07%.

**Gain spread.** The model once counted only the holds (0.002%), against the
column's 0.42%. The cause was the reset race above, which the model's block
runs did not hold. The model bench now repeats its node run at 30 mismatch
seeds and its reset run at eight, at its corner, and adds three terms to the
holds: the reset level through the detector's C(V), the follower's gain, and
the node's own capacitance. Its sensitivity of 0.015% of gain per mV of reset
level also accounts for the old row's spread, as 28.5 mV times 0.015%/mV is
0.43%.

**Eight seeds read the node's spread 50% high.** With eight seeds for both
runs the model gave 0.071% at tt (holds 0.002%, reset level 0.007%, follower
0.024%, node 0.067%) against the column bench's 0.044% over its 30 samples
(``signoff run signoff/readout.toml``), a factor of 1.63. The node term is
the spread of the node's own capacitance, 0.0099 fF over seeds 1 to 8. With
the column loads replaced by ideal 1.5 uA sinks the same seeds gave 0.0098 fF,
so it comes from the tile's own devices. With the kit's threshold and
mobility mismatch alone they gave 0.0007 fF, and with its width and length
mismatch alone 0.0050 fF, so the devices' geometry sets it (node run alone,
tt, the other terms set to zero in the model cards' mismatch parameters).
Seeds 1 to 30 gave 0.0067 fF, and the tile_node bench's C_0 spreads by
0.0065 fF over its own 30 samples (``signoff sim signoff/tile.toml tile_node
--samples 30``), so the eight seeds had simply drawn wide. The node run takes
about a second, so it now runs at 30 seeds, and the reset run, whose term is
small, stays at eight. The model bench takes 2 min 40 s at tt and 5 min 13 s
at ss.

**Follower and node spreads from the same seeds.** The model then added the
follower's gain and the node's own capacitance in quadrature, as 0.049% at
tt, though both come from the same draws of the node run. Over its 30 seeds
at tt they correlate at -0.32, so the sum was wrong in method. The model
bench now builds a node from each seed's own capacitance and follower
transfer together and takes the spread of the model's gain over the seeds
(0.0529% at tt). The holds' MIM figure and the reset level are added in
quadrature, because the reset run simulates another netlist and its draws
are its own. This gives 0.0534% at tt, 1.22 times the column's 0.0436% over
its 30 samples (``make model-reference`` and ``make
column-spread-reference`` on the committed design). The column's figure is
kept in model/column_spread.json, which names its command and commit, and
the model bench prints the ratio at tt as cg_sigma_to_column, since benches
share no results within a run.

**kT/C counted twice.** The model took the noise bench's follower, select
and buffer shares and put its own sampled kT/C of both holds and of the bus
at both precharges in place of the holds share. The select share already
holds the bus precharge, so the model read 12.94 e- where the bench gave
12.57 e- (ss, 85 C). The model now takes the bench's five shares as they
are. To give the read noise at other sampling instants, the bench also
splits each share into white noise, 1/f noise (with its density at 1 Hz)
and currents into a floating node, which fall as 1/f^2. The model scales
the white part by the sum of the squared weights (2/N), the node currents
as a random walk, and the 1/f part by its integral up to a band edge fitted
to the plain CDS figure. Its Fowler-4 and Fowler-8 figures are 7.66 and
6.68 e- against the bench's 7.69 and 6.71 e- (model_fowler4_agreement_pct
-0.40, model_fowler8_agreement_pct -0.56, noise bench, ss, 85 C).

Benches
-------

**Column bench run time.** One run of the column bench took 145 s of CPU at
tt_3v3_27c, 146 s at ss_3v0_m40c and 157 s at ff_3v6_85c (user time of
``signoff sim signoff/readout.toml column --samples 0`` on the first tile).
It runs 33 times in CI. About three quarters of its time is spent in the
kit's PSP model, so the time follows the Newton iterations, about 110,000 at
tt for 34,000 time points. About 9,000 of the points are steps under 0.1 ns
in the few nanoseconds after each sequencer edge, while the kit buffers and
level shifters switch. Each corner of the 5 ns clock cuts the step to a
tenth, and the 20 ns print step is also the largest step, because ngspice
caps the step at the print step when no maximum is given.

The bench now solves with KLU and lets the truncation-error tolerance go to
2, where XSPICE lowers it to 1 for any deck with bridges or a cosimulated
block. Run side by side with the old deck, one run takes 16% less CPU at tt
and 14% less at ss (125 s against 150 s, and 133 s against 154 s). Over the
three corners the dark offset moved by 2 uV at most, the reset pedestal by
0.19 mV (at ss), the high-gain gain by 0.003% and the power by 0.001%
(column bench, first tile).

Halving the run time was not reached within the bounds that the figures
allow (gain 0.05%, offset 5 uV, pattern error 0.02 points, power 0.1%).
These attempts moved a figure too far:

#. A 100 ns largest step took 13% off at tt but moved the dark offset at ss
   by 29 uV. A 10 ns step moved it by 5 uV, so the offset at ss is settled
   only to a few microvolts at 20 ns.
#. A truncation-error tolerance of 3 or 7, or a larger charge tolerance,
   moved the offset by 7 to 11 uV or the pedestal by 0.2 mV.
#. A digital clock (d_osc) removed the clock corners and half the points,
   but the cosimulated sequencer then met time reversals on rejected steps,
   which voids a run.
#. A sine clock with no corners took 28% off at tt (107 s against 148 s),
   but the bridge then saw each clock edge only at the next time point, so
   the CDS interval wandered by 20 ns and the dark offset moved by 7.8 uV
   (column bench, tt, tile with pads and fill). A clock whose fall takes the
   whole period saved only 2% of the points.

**Noise intervals kept by hand.** The noise bench's post script held the
CDS interval (24 us) and the interval between the two reads (5 us) as
constants, so a change of the sequencer's tick counts would not have reached
the read-noise estimate. It now reads both from the same short Icarus run of
rtl/sequencer.sv that the model bench uses and prints them as
cds_interval_us and read_interval_us. The read interval runs from the last
tick of colr to the last tick of cols, because both selects also close in
tick 2 to clear the holds. The estimate at ss and 85 C was 12.58 e- before
and after (noise bench, extracted tile).

The bias start-up keeps its 30 us before the first row, because at ss vbn is
still 0.14 mV short of its settled level at 25 us. The whole readout
configuration, column bench at 33 runs included, took 20.4 minutes on
8 cores (``signoff run signoff/readout.toml`` on revision be84b84), where
CI took about 32 minutes for both configurations before these changes.

**Reset PMOS at zero bias in the noise bench.** The noise bench held the
integration node at vrst through its 1 PH inductor, so the off reset PMOS
saw no drain-source voltage. After a reset the node sits the reset pedestal
above vrst, 52.3 to 67.2 mV (column bench) before the longer reset. The
bench now holds row 1's nodes at vrst plus the pedestal and prints it as
node_pedestal_mv. The pedestal and the column level come from the bench's
own capture run at the same corner, taken just before the reset hold opens,
where they were once typed into the deck. The low-gain plates stay at vrst, because they float on
their MIM and do not follow the pedestal. At ss and 85 C the node then takes
21 fA from its inductor (node_leak_fa), the reset PMOS's share is 1.23 e-,
the holds share rose from 5.01 to 5.27 e- and the read noise from 12.57 to
12.60 e- (noise bench, extracted tile). With the longer reset the pedestal
is 33.2 mV and the node takes 8.6 fA. Over long integrations these currents
take over. The model gives 7.6 e- from the node's currents at 1 ms and
76 e- at 100 ms (N = 1, ss, 85 C), of which the dark current is 3.2 and
32 e-. Note that it keeps the currents at their level after reset,
while the node drifts as they discharge it.

**Fowler sampling.** The bench weights each spectrum by
abs(sum w_k exp(j 2 pi f t_k))^2, with w_k = 1/N at the N signal instants and
-1/N at the N reset instants, which is 4 sin^2(pi f T) for N = 1 (checked to
1e-5% on the plain figure in every run, fowler1_check_pct). Hold openings
(ends of shr and shs) weight the sampling configuration, and reads (last
tick of each colr and cols run) weight the read configuration. Above 100
times the inverse of the shortest lag the weight is taken at its mean, 2/N.
The instants come from the sequencer's trace with reads = 2 and 3. The
model's integration sweep lays its rows out from the one-sample row
(benches/fowler.py), and a test checks that the laid-out rows sample at the
RTL's instants. On the first design, with 4 pF holds and a 67.2 mV
pedestal, Fowler-4 gave 7.69 e- and Fowler-8 6.71 e- (noise bench, ss,
85 C, extracted tile), against 7 and 6 e- wanted. The hold openings of
Fowler-8 are 91.4 us apart on average, so the node's currents grew (2.07 e-
of reset PMOS at N = 8) and the follower's 1/f noise was left at 4.64 e-.
With the 8 pF holds, the new buffer and the longer reset, Fowler-4 gives
6.51 e- and Fowler-8 5.74 e- (noise bench, ``signoff sim``, ss, 85 C).

**Reference current and vpre.** The bench's iref (1 uA, 100 Mohm and 1 pF)
and vpre (0.5 V through 100 ohm and 10 pF) are ideal. Two AC runs inject a
current at iref and a voltage in series with vpre, and the post script
weights the transfer to the reset hold at the hold openings, to the pad at
the reads and to the bus at each precharge, added coherently. Per unit of
white density the read noise is 6.66 e- per pA/sqrt(Hz) of iref and
0.091 e- per nV/sqrt(Hz) of vpre with plain CDS, and 2.48 e- and 0.032 e-
with Fowler-8 (noise bench, ``signoff sim``, ss, 85 C, on the final design).
For 1.5 e- from both, equal in power, iref may carry 0.159 pA/sqrt(Hz) and
vpre 11.6 nV/sqrt(Hz). The reference reaches the column loads through vbn,
and its noise must be about a quarter of the shot noise of 1 uA
(0.57 pA/sqrt(Hz)) for plain CDS.

Integration
-----------

**Reference current below 1 uA.** At 0.8 uA of iref the output still
moved by more than 0.1 mV at the read instant at ss, because the buffer's
bias falls with the reference and it settles more slowly (``make
interface`` on 3ab2b86, column bench, extracted tile). The range of iref
was therefore set at 1.0 to 1.2 uA rather than a symmetric tolerance, and
the chip's reference must not fall below 1 uA.

**Narrow sampling window.** A read select lasts 8 ticks (4 us), and the
output reaches 0.1 mV of its final level 3.5 us after the select rises at
worst (ss, vrst 2.8 V). The converter therefore has 0.45 us to sample. A
wider window needs a longer read step, which costs pixel rate, so the
window is stated as a requirement of the chip.

**Multiplied pixels.** ngspice does not pass an instance's m through a
subcircuit to the kit's devices inside it, so a pixel with m = 496 loaded
the column line as one pixel. The further rows of the column-line runs are
benches/pixel_rows.spice instead, the schematic pixel with m on each of its
devices, generated from spice/pixel.spice. With eight rows it matches eight
separate pixels exactly in capacitance and current (pixel_rows bench,
schematic, three corners).

**Leakage in a transient.** A 10 ms transient of the floating node did not
resolve attoamperes: a known 10 aA showed as 15% of itself at -40 C and
59% at 27 C. The drift bench therefore holds the node at the reset pedestal
and reads the holding current at DC, and keeps the floating run as a check
where the drift is large (85 C, within 15%). Below 85 C most of the figure
is the PSP model's fixed 1e-15 S from drain to source in the reset and
range PMOS (367 e-/s at 29.4 mV), which no gmin setting removes.

**Long column lines.** With 1024 rows on the column line the high-gain
gain fell by 0.56 to 0.61% against the 16-row column, past the 0.5% that we
hold the line to, and the reset pedestal rose from 29.4 to 36.5 mV at tt
(``make column-line`` on fcf9d56, extracted tile). The gain follows the
detector bias that the pedestal sets, so the cause is likely the slower
column line at the reset's release, but that was not simulated apart. The
column carries 768 rows at 100 kHz.
