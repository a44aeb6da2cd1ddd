Design notes
============

Each entry is a failure met while building the column, with its cause and the
fix. Every figure is from the schematic. Where an entry names no project
bench, the figure comes from a short check of that block alone, run while
designing and not kept in the project.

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

Level shifter and sequencer
---------------------------

**Level shifter ratio.** Pull-downs of 3 um against 0.5/1 um cross-coupled
PMOS gave only 1.65 times the pull-up current at ss, -40 C with 1.08 V in and
3.6 V out. Pull-downs of 4 um and PMOS of 0.5/1.5 um give 2.8.

**d_cosim output at time zero.** The cosimulated outputs read 0 for the
first few nanoseconds of a run, which pulses the pixel reset. Benches measure
from just before the first row.
