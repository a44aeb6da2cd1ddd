verylowflux-readout
===================

Readout column for a short-wave infrared imager on IHP SG13G2
--------------------------------------------------------------

verylowflux-readout is one readout column for a low-capacitance photodiode
array hybridised at 15 um pitch. Each pixel is a source follower per
detector: the diode's charge lands on an integration node that holds only
the diode, its bump pad and about 5.1 fF of gate, junction and wire, so the
high-gain range gives about 8.3 uV/e- at the output. A 40 fF MIM switched
onto the node gives a low-gain range of about 2 uV/e- and a full well of
410 ke- or more. The column holds 16 pixels, a cascoded load that draws its
current through the whole read, a correlated double sampling (CDS) stage on
two 8 pF MIM holds, a bus precharge, a unity-gain Miller buffer into 20 pF
off chip, a bias mirror and eight level shifters. A SystemVerilog sequencer
at 2 MHz and 1.2 V runs one row at a time at a 100 kHz pixel rate, with the
range and the Fowler-N read mode as pins.

The input stage follows "Infrared ROIC for very low flux and very low noise
applications" (Fièque et al., §3.3), and the constant column current follows
its §3.7.

.. code-block:: text

      bump --+-- reset PMOS to vrst
    detector |-- range PMOS -- CLG 40 fF
             +-- int -- follower NMOS -- row select --+-- col -- cascoded load (1.5 uA)
                           16 pixels, row 1 active    |
                                                      +-- shr -- CR 8 pF -- colr --+
                                                      +-- shs -- CS 8 pF -- cols --+-- bus (0.5 pF)
                                                                                   |
                               precharge to vpre ----------------------------------+
                               buffer, two-stage Miller, unity gain -- out -- 50 ohm -- 20 pF
    bias (1 uA reference) -- vbn, vbc, vbp
    sequencer (SystemVerilog, 2 MHz, 1.2 V) -- kit buffer -- level shifter to vdd -- each switch

Each read gives the level just after reset and the level after integration.
The buffer sends both off chip in turn, and the chip team's converter takes
CDS as the reset level minus the signal level, so more light gives a larger
positive CDS. Reset noise cancels in the difference: the reset hold takes
the level that the reset's release leaves on int to within 0.37% of the
signal hold at ss and 85 C (0.05 to 0.12% at the three corners), which
leaves 0.23 e- rms of the 61.8 e- of kT/C noise on the node (capture bench,
extracted tile, whole run of revision 9ac145f).

Pins
----

The column (``spice/column.spice``, subcircuit ``column``):

.. list-table::
   :header-rows: 1
   :widths: 14 10 50

   * - Pin
     - Direction
     - Use
   * - out
     - output
     - buffer output, both levels in turn, into 50 ohm and 20 pF off chip
   * - det
     - analog
     - bump of the active pixel (row 1, the tile's interior pixel (1,1)), where the detector's cathode lands
   * - vrst
     - supply
     - reset rail and the pixels' n-well, 2.6 V
   * - vpre
     - reference
     - bus precharge level, 0.5 V
   * - iref
     - input
     - bias reference current, 1 uA from vdd
   * - vdd
     - supply
     - analog supply, 3.0 to 3.6 V
   * - vddd
     - supply
     - logic supply of the level shifters' inputs and the sequencer, 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - rs_in, rst_in, shr_in, shs_in, colr_in, cols_in, pre_in, lg_in
     - input
     - sequencer outputs at vddd (rs, rst_n_pix, shr, shs, colr, cols, pre, lg), each through a kit buffer and a level shifter
   * - col
     - analog
     - the column line, where an array's rows beyond the 16 of the subcircuit join; open in the benches

The pixel tile (``spice/pixel_tile.spice``, subcircuit ``pixel_tile``,
drawn by ``layout/pixel_tile.py``), 4 by 4 pixels at 15 um:

.. list-table::
   :header-rows: 1
   :widths: 14 10 50

   * - Pin
     - Direction
     - Use
   * - int00 to int33
     - analog
     - bump pad of the pixel in row r and column c (int<r><c>)
   * - col0 to col3
     - analog
     - column lines, one a column
   * - rs0 to rs3
     - input
     - row select at vdd, one a row
   * - rst_n0 to rst_n3
     - input
     - pixel reset at vdd, active low, one a row
   * - lg_n
     - input
     - range switch at vdd, active low, shared by the tile
   * - vrst
     - supply
     - reset rail and the PMOS well
   * - vdd
     - supply
     - analog supply
   * - vss
     - supply
     - ground

xschem symbols of both subcircuits are in ``xschem/`` (``column.sym`` and
``pixel_tile.sym``), with the pins above in the order of the subcircuits.
Each symbol includes its own SPICE file when it is netlisted, so a chip
schematic must also include the block files that the column instantiates
(``spice/*.spice``) and the kit's models.

The sequencer (``rtl/sequencer.sv``, module ``sequencer``, parameter
``INTEGRATE_TICKS`` = 31):

.. list-table::
   :header-rows: 1
   :widths: 14 10 50

   * - Pin
     - Direction
     - Use
   * - clk
     - input
     - tick clock, 2 MHz
   * - rst_n
     - input
     - asynchronous reset, active low; every output goes to its idle level
   * - start
     - input
     - sampled on the edge that ends an idle tick or a row's last tick; rows follow back to back while it stays high
   * - range
     - input
     - 1 for low gain, latched into lg when a row starts
   * - reads[1:0]
     - input
     - Fowler-N sampling, N = 1 << reads samples and reads of each hold, latched when a row starts; 0 gives the plain CDS row
   * - rs, rst_n_pix, shr, shs, colr, cols, pre, lg
     - output
     - one flop each, to the column's inputs of the same names

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Condition
     - Min
     - Typ
     - Max
   * - vdd (V)
     - 3.0
     - 3.3
     - 3.6
   * - vddd (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - -40
     - 27
     - 85

The levels, the reference current and the load that the chip supplies, with
their ranges, tolerances, source impedances, currents and allowed noise, are
given under Integrating the column.

Every figure below holds at three corners, which combine the kit's process,
resistor, capacitor and bipolar corners with supply and temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rppd, MIM, HBT
     - vdd (V)
     - vddd (V)
     - Temperature (C)
   * - tt_3v3_27c
     - tt
     - typical
     - 3.3
     - 1.2
     - 27
   * - ss_3v0_m40c
     - ss
     - wcs
     - 3.0
     - 1.08
     - -40
   * - ff_3v6_85c
     - ff
     - bcs
     - 3.6
     - 1.32
     - 85

The read noise is given at the slow corner and 85 C, the low-gain full well
at 3.0 V, and the power at typical. The short benches were also run at six
crossings of the ranges (slow and fast transistors at the other ends of
supply and temperature, and passives against transistors); their table is
doc/crossings.rst.

Row timing
----------

A row takes 87 ticks of 0.5 us with 31 integration ticks. The reset hold
opens at the end of tick 19 and the signal hold at the end of tick 67, so
the CDS interval is 24 us. The output is valid at the last tick of each read
step, and the bench reads it 50 ns before the select opens.

.. list-table::
   :header-rows: 1
   :widths: 24 10 50

   * - Step
     - Ticks
     - Active signals
   * - Reset
     - 1 to 7
     - rs, rst_n_pix low; pre, colr and cols in tick 2 clear both holds to vpre
   * - Reset sample
     - 3 to 19
     - rs, shr
   * - Integrate
     - 20 to 50
     - rs
   * - Signal sample
     - 51 to 67
     - rs, shs
   * - Read reset level
     - 68 to 77
     - pre (68, with rs), all off (69), colr (70 to 77)
   * - Read signal level
     - 78 to 87
     - pre (78), all off (79), cols (80 to 87)

.. image:: row_timing.png
   :alt: Sequencer outputs over one row

The pixel reset releases at the end of tick 7 on a clock edge of its own,
while the reset sample tracks the column, so the level left on int is set by
the reset PMOS and not by a race of level-shifter edges. By then the column
has settled from the hold clear, so int does not float while the column
still rises. The release freezes the reset's kT/C noise on int, and the
reset hold stays closed 12 ticks after it, so that it takes that level as
fully as the signal hold takes the level after integration. Both first
samples last 17 ticks from the cleared hold, so the follower's slow final
rise leaves no offset between them. The tick with pre, colr and cols all off comes before each
select, so a hold never meets vpre while its read settles. At the end of a
read the select opens on the edge that closes pre, which does no harm
because that hold is not read again before the next clear or, in Fowler-N,
before its next sample. lg is low when no row runs. The tick counts are set
in rtl/sequencer.sv, and the plot above comes from a short Icarus run of it.

The reset leaves int a little above vrst, by the charge that the reset PMOS
injects as it turns off, so the detector's reverse bias after reset is
somewhat more than vrst minus the common. The column bench reads the level
at the end of the reset sample (extracted tile):

.. include:: generated/reset_level.rst

Read modes
----------

The reads pins choose Fowler-N sampling. After the reset the pixel is
sampled onto the reset hold and read out N times, and after integration it
is sampled onto the signal hold and read out N times. The converter
averages each group, and CDS is the mean of the reset reads minus the mean
of the signal reads. Each further sample and its read add 18 ticks to both
sides of the integration, and every read takes 10 ticks, so the pixel rate
falls as 1/N. Row times come from the RTL with 31 integration ticks. The
read noise is at ss and 85 C, from the noise bench where it weights the
spectra by the mode's sampling instants and from the model for N = 2, and
like every read-noise figure it is an estimate from .noise plus sampled
kT/C:

.. include:: generated/modes.rst

The gain of each Fowler-4 read and of their mean agrees with plain CDS
within the fowler4_gain row below (fowler bench, whole column).

.. image:: read_noise_modes.png
   :alt: Read noise against integration time for each N

Read noise against integration time from the model, which re-weights the
noise bench's shares for the instants of each row. White noise falls as
1/sqrt(N), the 1/f noise less, and the currents into the node (the detector's
dark current and the reset PMOS's leakage at the reset pedestal) grow with
the integration time, so at 85 C every mode reads about the same above 10 ms.

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the three corners, and typical
is the tt corner's value. Each line names the bench that made it and whether
the figure comes from the extracted tile, the schematic or the model. The
column, ramp, noise and model benches hold the drawn pixel tile as Magic
extracts it in the same run, with the other blocks on the schematic and
their estimated wire loads. Sigma rows come from 30 fixed-seed mismatch
samples at tt. The read noise is an estimate from .noise plus sampled kT/C,
because ngspice has no periodic noise analysis.

.. include:: generated/electrical.rst

Secondary figures of the same runs:

.. include:: generated/secondary.rst

Curves
------

.. image:: photon_transfer.png
   :alt: Photon transfer, both ranges, from the model

Photon transfer of both ranges from the model at tt: shot noise through the
incremental gain plus the read noise of the worst corner, against the mean
CDS signal. The knee of each curve is its full well.

.. image:: linearity.png
   :alt: Low-gain linearity and incremental gain against charge, from the model

The low-gain ramp to 600 ke- from the model at each corner, and its
incremental gain as a share of its value at 6% of full well. Full well is
where it crosses 90%. The ramp bench measures the same figures on the
transistors (lg_full_well and lg_nonlinearity above).

.. image:: column_frames.png
   :alt: Column output over the six frames

The column output over the six frames of the column bench at tt (extracted
tile): high-gain dark, 6 ke- and 2 ke-, then low-gain dark, 200 ke- and
60 ke-.

.. image:: noise_shares.png
   :alt: Read noise shares at ss and 85 C

The shares of the read-noise estimate at ss and 85 C (noise bench, extracted
tile).

.. image:: pixel_tile.png
   :alt: Layout of the 4 by 4 pixel tile

The 4 by 4 pixel tile at 15 um pitch, drawn from the kit's PCells, with the
fill that the kit's density rules need. Each bump pad is an 8.2 um TopMetal2
square with a 4.0 um Passiv opening for an indium bump, with no transistor
channel under the opening. Its extracted netlist stands for rows 0 to 3 of
the column in every bench above, with the interior pixel (1,1) active.
C_0 is taken at each corner and at the four extremes of supply and
temperature, with rows 0, 2 and 3 held in reset as in the column, and the
tile_node_capacitance row holds the largest. A charge on one pixel moves
each of its four nearest neighbours by at most 1.47% as much (tile_crosstalk
above, over the same conditions, with the bench detector on every pixel).
That figure is the ROIC side only. The indium bumps facing each other across
the underfill and the detector array's own coupling are not in the bench and
add to it.

The tile keeps its own fill away from the pads, so the chip's fillers must
stay out of the pixel array. Every pixel carries a NoMetFiller box (160/0),
which the kit's fillers honour on Metal1 to TopMetal2. ``make gds`` also
writes build/gds/pixel_tile_integration.gds, which adds Activ and GatPoly
nofill (1/23 and 5/23) around the drawn devices. Those two layers are left
out of the signed-off GDS because Magic reads them as obstructions and
extracts C_0 0.29 fF low with them. A chip team should place the
integration copy, or draw the same nofill over the array.

Model against transistors
-------------------------

The model (``model/``) computes the gain of each range as q / C(V) times the
follower, hold-share and buffer gains, and integrates the node over C(V),
the detector's junction (CJO, VJ, M at the corner's temperature) plus the
node's own capacitance. Its parameters come from block runs that the model
bench makes at each corner: the node's capacitance and follower transfer
from an AC and DC run of the extracted tile (pixel (1,1)), the reset level
from a run of the column itself, kit buffers and level shifters included,
through the first row's reset sample, and the hold share and buffer gain
from a dark row and a stepped row through the CDS stage, the precharge and
the buffer. The switch timing of every run comes from a short Icarus run of
rtl/sequencer.sv. The same bench then reads a dark and a 6 ke- frame through
the whole column with its logic inputs from sources, and compares the two
gains.

.. include:: generated/model_against_transistors.rst

The range ratio misses its 5% stretch target at both extreme corners, as
planned: only the low-gain node holds a MIM, and the MIM moves by 10% at the
capacitor corners while the high-gain node is mostly the detector. A MIM on
the high-gain node to track it would cost about a third of the headline
gain.

All figures of the model at each corner:

.. include:: generated/model.rst

The model's gain sigma is the spread of the model's gain over 30 mismatch
seeds of the node run, each seed with its own node capacitance and follower
transfer, with the spread of the reset level over eight seeds of the reset
run and the holds' MIM figure added in quadrature. It gives 0.053% at tt
where the column bench measures 0.044% over 30 samples (hg_gain_sigma
above), a ratio of 1.20 (cg_sigma_to_column, model bench at tt). Most of it
is the node's own capacitance, which the devices' width and length mismatch
sets (doc/design_notes.rst, Model).
Before the reset released on an edge of its own, the column's spread was
0.42%, and nearly all of it followed the level that the reset left on int
(correlation 0.996 over the 30 samples).

Logic
-----

The sequencer's own testbench (Verilator) checks every output at every tick
against a table of the row for each N, with the range and N latched at a
row's start, back-to-back rows of different N, start dropped and reset
asserted in mid-row, and the tick with pre, colr and cols all off before
each select, then 100,000 random ticks from a fixed seed. An Icarus test fails on any unknown output after
reset. The stock OpenROAD flow (ihp-sg13g2 platform) synthesises the
sequencer into 325 cells (24 flops), places and routes it in a 145 um square,
and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library
corners with a 5% derate. Their figures are the sequencer rows of the table
above.

Integrating the column
----------------------

A chip places the column beside an array of pixel tiles and a sequencer,
and supplies its levels, reference current and load. What follows gives
those conditions from runs at the three corners, how long an integration
may last, how an array of rows is addressed and how many rows a column line
carries, and a behavioural model for chip-level simulation.

.. include:: integrating/interface.rst

.. include:: integrating/array.rst

.. include:: integrating/behavioural_model.rst

Not met or not run
------------------

.. include:: generated/verdicts.rst

.. include:: generated/open_items.rst

These were not run, or not in full:

- The flow stops after routing and timing, because its LVS step fails as
  installed. The sequencer's layout has no DRC or LVS of its own.
- The platform's extraction rules hold one nominal RC model, so both library
  corners of the flow are timed with the same wire parasitics.
- The read noise is an estimate from .noise of the sampling and read
  configurations plus sampled kT/C, not a transient noise run.
- The model treats the hold share and the buffer as linear, so its
  linearity curves hold the node and the follower alone.
- The crossings of doc/crossings.rst are run by ``make crossings``, outside
  CI, on the design of that record.
- The interface, drift and column-line runs are made by ``make interface``,
  ``make drift`` and ``make column-line``, outside CI, on the revisions that
  their tables name. The interface and column-line runs predate the 87-tick
  row and were not run again on it.
- The capture run times the first reset sample alone. The read noise of the
  Fowler modes keeps its residual, 0.23 e-, for every reset sample.
- The power-up order rests on the schematics, not on a run, and the noise of
  vdd and vddd was not simulated. The noise that vrst and the detector common
  may carry is an analysis, because the noise bench has no sensitivity for them.
- Only a source of 100 ohm with 10 pF was run on vrst, vpre and the detector
  common, and only ideal sources on vdd and vddd.
- The behavioural model is compared with the transistor column at tt alone.

The tables of this datasheet and its curves (photon transfer, linearity,
noise shares, row timing and column output) are written by ``make
datasheet`` from the records of the last whole runs, ``signoff run
signoff/readout.toml`` and ``signoff run signoff/tile.toml``. The tile's
picture comes from ``make tile-png``.
