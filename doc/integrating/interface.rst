Interface to the chip
~~~~~~~~~~~~~~~~~~~~~

The column needs two supplies (vdd and vddd), three levels (vrst, vpre and the
detector common), one reference current (iref) and a load on its output. This
section gives the range, tolerance, source impedance, current and allowed noise
of each, so that a chip team can supply every pin.

The figures come from ``make interface`` on revision 3ab2b86, which runs the
column, ramp and loop benches at tt_3v3_27c, ss_3v0_m40c and ff_3v6_85c with
one level, iref or load moved at a time. Its tables are in the generated
document "Interface runs", and its records in build/interface. Each figure below
says which bench made it and from which netlists:

- extracted: the column bench or the ramp bench, with the pixel tile as Magic
  extracts it and the other blocks from their schematics.
- schematic: the loop bench, with the bias and buffer schematics.
- model: the Python model, from the model bench's parameters and the noise
  bench's figures of the last whole run at the three corners (noise at
  ss_3v0_m40c and 85 C, extracted tile).
- analysis: arithmetic on figures of the runs, stated where it is used.

Operating conditions
^^^^^^^^^^^^^^^^^^^^

vrst and the detector common were each moved by up to 0.2 V with the other at
its typical level, so the detector bias (vrst minus the common) ran from 0.73 to
1.13 V. Combinations beyond that were not run. Every range below is one where
every figure of the column and ramp benches held at all three corners. The
tolerance is how far a level may sit from its typical value, and the table
after this one says what it costs.

.. list-table::
   :header-rows: 1
   :widths: 16 7 7 7 12 18 16 17

   * - Pin
     - Min
     - Typ
     - Max
     - Tolerance
     - Source impedance
     - Current
     - Allowed noise
   * - vdd (V)
     - 3.0
     - 3.3
     - 3.6
     - within min and max
     - not run (ideal source in every bench)
     - 75.7 uA typ, 76.6 uA worst (ff); 91.1 uA at iref 1.2 uA
     - not run
   * - vddd (V)
     - 1.08
     - 1.2
     - 1.32
     - within min and max
     - not run (ideal source in every bench)
     - 0.017 uA typ, 0.083 uA worst (ff), the column's own buffers and level shifters
     - not run
   * - vrst (V)
     - 2.4
     - 2.6
     - 2.8
     - ±50 mV
     - 100 ohm with 10 pF at the pin
     - 8.4 nA typ, 12.2 nA worst (ff, 2.8 V), drawn
     - 31 uV rms between the two samples of a read (analysis, bound)
   * - vpre (V)
     - 0.4
     - 0.5
     - 0.6
     - ±50 mV
     - 100 ohm with 10 pF at the pin
     - 277 nA typ, 330 nA worst (ss, 0.4 V), sunk
     - 11.6 nV/sqrt(Hz) white
   * - Detector common (V)
     - 1.5
     - 1.7
     - 1.9
     - ±50 mV
     - 100 ohm with 10 pF at the pin
     - 0.23 nA typ, sunk (the bench's photocurrent)
     - 16 uV rms between the two samples of a read (analysis)
   * - iref (uA), into the pin from vdd
     - 1.0
     - 1.0
     - 1.2
     - +20%, -0%
     - 100 Mohm with 1 pF
     - the reference itself
     - 0.16 pA/sqrt(Hz) white
   * - Output load, beyond 50 ohm
     - 5 pF
     - 20 pF
     - 20 pF
     - within min and max
     - the 50 ohm of package and board, off chip
     - none at DC (the buffer follows within 0.5 mV)
     - not applicable

The supply ranges are the corners' own. The vdd current includes the 1 uA
reference, which the benches feed from vdd. The vddd current is that of the
column's eight kit buffers and the inputs of its level shifters (column bench,
extracted, mean over the six rows). The sequencer is simulated as RTL, so its own
current is not included. The currents of vrst, vpre and the common are means
over the six rows of the column bench (extracted). vpre sinks current, because
the bus and the holds come to each precharge above vpre and are discharged into
it.

What each level does over its range (column and ramp benches, extracted, all
three corners, high-gain gain in uV/e-, offset in uV, low-gain full well at
3.0 V in ke-):

.. list-table::
   :header-rows: 1
   :widths: 14 28 28 30

   * - Pin
     - Gain
     - Offset and full well
     - Notes
   * - vrst
     - high gain 8.03 to 8.61 over 2.4 to 2.8 V, about +0.16% for +10 mV
     - offset moves by 300 to 610 uV/V near 2.6 V, full well 359 ke- (ff, 2.4 V) to 562 ke- (ss, 2.8 V)
     - the read levels on out move with vrst, 0.78 V (ss, 2.4 V) to 1.62 V (ff, 2.8 V)
   * - vpre
     - within 0.2% from 0.4 to 0.6 V
     - offset moves by 0.9 to 1.7 uV/mV, full well unchanged
     - at 0.3 V the offset reaches 1.26 mV (ff), at 0.7 V -0.83 mV (ss), so neither end is in range
   * - Detector common
     - high gain 8.07 to 8.56 over 1.9 to 1.5 V, about -0.13% for +10 mV
     - offset moves by 190 to 350 uV/V, full well 361 ke- (ff, 1.9 V) to 582 ke- (tt, 1.5 V)
     - the gain moves with the detector's capacitance, so it follows the detector bias
   * - iref
     - within 0.3% from 0.8 to 1.2 uA
     - offset moves by up to 0.24 mV from its level at 1 uA
     - at 0.8 uA the output settles too late (see Output)

With ±50 mV on vrst or the common the high-gain gain stays within 0.8% of its
value at the typical level, and with ±50 mV on vpre the offset stays within
about 85 uV. The three levels are shared by every column, so these shifts are
common to the array and are removed with the dark frame and the flat field.

The runs verify only a source of 100 ohm with 10 pF on vrst, vpre and the
common (column bench). Each reset and each precharge pulls its pin away
from the source by a short peak, and the pin is back before the column uses it:

.. list-table::
   :header-rows: 1

   * - Pin
     - Peak departure (mV)
     - Departure when used (mV)
     - When used
   * - vrst
     - 30 to 66
     - 0.011 at most
     - end of each reset and signal sample
   * - vpre
     - 21 to 31
     - 0.004 at most
     - end of each precharge tick
   * - Detector common
     - 0.43 to 0.82
     - 0.007 at most
     - end of each reset and signal sample

A source of higher impedance is allowed as long as it brings its pin back to
within 0.01 mV by the same instants, but such a source was not run. Note that the
detector common is the common plane of the whole array, so its current and its
peaks grow with the number of detectors that the chip reads at once.

Noise
^^^^^

The allowed noise of vpre and iref holds both sources to 1.5 e- of read noise
together, split equally in power, in plain CDS at ss and 85 C (noise bench,
extracted, iref_allowed_pa and vpre_allowed_nv). The read noise there is
10.2 e-, and each pA/sqrt(Hz) on iref adds 6.66 e- and each nV/sqrt(Hz) on vpre
0.091 e-.

The noise bench has no sensitivity for vrst and the common, so we give them by
analysis as the change between the two samples of a CDS read (24 us apart) that
moves the high-gain node by 1 e-. The common reaches the node through the
detector (C_0 minus C_G, 9.8 fF), which gives 16 uV rms. vrst reaches the
isolated node only through part of the node's own C_G (5.1 fF), so taking all of
C_G gives a bound of 31 uV rms. C_0 and C_G are the ramp bench's at 3.0 V
(extracted), and both figures hold within 0.2 uV at all three corners. The
noise of vdd and vddd was not simulated.

Reference current and bias start-up
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

iref sets every bias current of the column. At 0.8, 1.0 and 1.2 uA the vdd
current is 61, 76 and 90 uA and the power 0.20, 0.25 and 0.30 mW at tt (column
bench, extracted). The worst power is 0.33 mW at ff and 1.2 uA.

At power-up only the reference charges the 6.5 pF filter on vbn, so the bias
needs time before the first valid row. We measured, from the start of the
supply ramp, the time after which each bias line stays within 1 mV of its level
just before the first row (column bench, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - vbn (us)
     - vbc (us)
     - vbp (us)
   * - tt_3v3_27c
     - 16.4
     - 16.1
     - 14.0
   * - ss_3v0_m40c
     - 19.8
     - 19.0
     - 16.6
   * - ff_3v6_85c
     - 12.4
     - 12.4
     - 10.6

At 0.8 uA the worst is 20.6 us (ss). The first row must therefore start at least
25 us after the supplies begin to rise. The column bench gives 30 us, and after that
the bias lines sit within 0.4 mV of their level before every later row.

Output
^^^^^^

The buffer drives out through the package and the board. The 50 ohm in every
bench (Rpackage in the column bench, rpkg in the loop bench) stands for that
path and sits off chip, so the chip's pad is the buffer's own output.

The buffer follows its input within 0.5 mV from 0.6 to 1.9 V at every corner
(loop bench, schematic), which is its usable output range. The reads of the
column use 0.78 to 1.62 V of it over the whole range of vrst, and 0.93 to
1.46 V at the typical levels (column bench, extracted). The low end is the
200 ke- low-gain frame.

The loop bench gives the load range beyond the 50 ohm (schematic):

.. list-table::
   :header-rows: 1

   * - Load
     - Worst phase margin (deg)
     - Worst settling to 0.1 mV after 1 V (us)
   * - 5 pF
     - 89.3 (ff)
     - 2.81 (ss)
   * - 10 pF
     - 82.1 (ff)
     - 3.08 (ss)
   * - 20 pF
     - 70.5 (ff)
     - 3.46 (ss)
   * - 50 pF
     - 51.7 (ff)
     - 4.75 (ff)
   * - 100 pF
     - 39.0 (ff)
     - not within 6

The phase margin must be at least 60 degrees, so the load must stay between 5
and 20 pF. Smaller loads were not run.

Each read holds its select (colr for the reset level, cols for the signal
level) for 4.0 us. We measured how long after each select rises the output
stays within an error of its level 50 ns before the select falls, which is
where the column bench takes it (column bench, extracted, 20 pF, worst of the
twelve reads of each run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Within 1 mV (us)
     - Within 0.1 mV (us)
     - Within 0.1 mV, worst in range (us)
   * - tt_3v3_27c
     - 2.66
     - 2.83
     - 3.06 (vrst 2.8 V)
   * - ss_3v0_m40c
     - 2.97
     - 3.24
     - 3.50 (vrst 2.8 V)
   * - ff_3v6_85c
     - 2.35
     - 2.70
     - 2.93 (vrst 2.8 V)

The first two columns are at the typical levels, and the last is the worst
over every run inside the operating range. The output is valid for sampling
from 3.5 us after the select rises until 50 ns before it falls, a window of
0.45 us, in which it is within 0.1 mV (12 e- in high gain) of its final level.
At iref 0.8 uA the output takes 3.85 us at ss, which leaves 0.1 us, so iref
must not go below 1.0 uA.

Detector
^^^^^^^^

The gain of the high-gain range is set by the detector's capacitance, because
the node holds only the detector and about 5.1 fF of its own. The model gives
the gain and the low-gain full well for other detectors, at 0.9 V of reverse
bias and 27 C, with the junction scaled (model, at each corner's own supply):

.. list-table::
   :header-rows: 1

   * - Detector capacitance (fF)
     - High gain (uV/e-)
     - Low gain (uV/e-)
     - Low-gain full well (ke-)
   * - 5
     - 12.31 to 12.39
     - 2.15 to 2.51
     - 391 to 470
   * - 9.8 (bench detector)
     - 8.36 to 8.42
     - 1.99 to 2.29
     - 414 to 491
   * - 15
     - 6.20 to 6.24
     - 1.84 to 2.09
     - 409 to 483
   * - 20
     - 4.97 to 5.00
     - 1.71 to 1.93
     - 403 to 473

As a check, the column bench at tt with 5 fF more on the detector gives a
high-gain gain of 6.244 uV/e- (extracted) against 6.261 uV/e- from the model,
0.27% apart, about as far as with the bench detector (8.331 against 8.355).

The detector's dark current adds its shot noise, sqrt(I t / q), to the read.
The table gives the dark current whose shot noise is a third of the chain's
read noise at each integration time (model read noise at N = 1 without the
node's own currents, at ss and 85 C, analysis for the current):

.. list-table::
   :header-rows: 1

   * - Integration
     - Chain read noise (e-)
     - Dark current, per pixel (fA)
     - Per area at 15 um (nA/cm2)
   * - 24 us
     - 10.1
     - 76
     - 34
   * - 1 ms
     - 12.1
     - 2.6
     - 1.2
   * - 100 ms
     - 14.2
     - 0.036
     - 0.016

Note that at ss and 85 C the node's own leakage (8.6 fA, noise bench) is
already above the 1 ms and 100 ms figures, so at long integration times the
column's own node, not the detector, sets the noise.

Power-up
^^^^^^^^

This part rests on analysis of the schematics, and no run tried other orders.
The column bench ramps vdd and vddd together over 2 us and holds the
sequencer's rst_n low until 3 us.

vddd before vdd is safe. The vddd side drives only the gates of the level
shifters' pull-downs and the shifters' input inverters, whose wells sit on vddd,
so no current flows from vddd into the unpowered vdd side. Every line on vdd
stays at 0 V until vdd comes up.

vdd before vddd is also safe, but the control lines are undefined meanwhile.
With the shifters' inputs at 0 V both pull-downs are off, so each
cross-coupled core keeps whatever state it reaches as vdd rises. Several rows
may be selected and both holds may be on the bus at once. That draws only the
column's own bias currents and fights no supply, and the sequencer's reset
sets every line to its idle level once vddd is up.

In either order, rst_n must stay low until both supplies are within range, and
the first row must start at least 25 us after the supplies begin to rise, for the
bias.
