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
a CDS interval, plus its shot noise). With the well on vrst the junction sits
at no bias after reset and leaks about 1.8 fA, while C_G grows by only
0.03 fF. The well is on vrst.

**Bench dark current.** A 1 fA saturation current at 27 C grows to about
1.8 pA at 85 C, whose shot noise over 24 us is about 16 e- on its own. The
bench detector uses 1 aA, a good SWIR diode at room temperature.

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

**Floating low-gain plates in the noise bench.** With the tile in the noise
bench, every one of its 16 low-gain plates floats behind an open range
switch, and the operating point failed with "timestep too small". Each plate
is now held through its own 1 PH inductor, as the single pixel's was.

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

Level shifter and sequencer
---------------------------

**Level shifter ratio.** Pull-downs of 3 um against 0.5/1 um cross-coupled
PMOS gave only 1.65 times the pull-up current at ss, -40 C with 1.08 V in and
3.6 V out. Pull-downs of 4 um and PMOS of 0.5/1.5 um give 2.8.

**d_cosim output at time zero.** The cosimulated outputs read 0 for the
first few nanoseconds of a run, which pulses the pixel reset. Benches measure
from just before the first row.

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
crossing (9.0 to 12.0 e-).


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

**Reset level.** The reset PMOS opens on the clock edge that closes the
reset sample onto a hold cleared to vpre. The column line is dragged towards
0.5 V, the follower's gate takes the node down with it while the reset is
still partly on, and the node then settles 40 to 90 mV above vrst. A reset
run of the pixel alone put the node at 2.618 V, where the column's frames
show 2.686 V at tt, so the model's detector sat at the wrong bias. The reset
run now holds the load, the CDS stage, the precharge and the buffer, and
follows the column's first ten ticks. It gives 2.658 V and an error of 0.18%
at tt, 0.82% at ss and 0.46% at ff. What is left is the race between the
level shifters' edges, which the reset run drives from sources. CDS cancels
the level itself, so only the detector's bias, and with it about 1% of C_0,
depends on it.

**Gain spread.** The model gives a conversion-gain sigma of 0.002% from the
holds' mismatch, where the column bench measures 0.42% over 30 samples. We
ran the model bench at tt with 6 mismatch samples (``signoff sim
signoff/readout.toml model --samples 6``, outside CI). The block figures
moved by less than 0.05% (C_0 sigma 0.005 fF, follower gain 9e-5, share
1e-4), while the transistor gain of the same runs spread from 8.32 to
8.45 uV/e- (sigma 0.54%). The spread therefore comes from the sampled
dynamics of the whole column, which the block runs do not hold, and the
model does not predict it. The row has a margin of almost 5 to its 2% limit.
