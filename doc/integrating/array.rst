Long integrations and arrays of rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The column integrates inside each row's own time. The sequencer resets the
pixel, samples it onto the reset hold, lets it integrate for
``INTEGRATE_TICKS`` ticks of 0.5 us, samples it onto the signal hold and
reads both holds, all while the row stays selected. A longer integration
therefore lengthens the row, and an array of R rows reads its frame as R such
rows, one after the other, on one column line per column.

Integration time
^^^^^^^^^^^^^^^^

``INTEGRATE_TICKS`` is a parameter of ``rtl/sequencer.sv``, so it is fixed
when the sequencer is synthesised. The CDS interval is ``INTEGRATE_TICKS`` + 17
ticks, because the signal sample takes 17 ticks, and a plain CDS row takes
``INTEGRATE_TICKS`` + 56 ticks. Every Fowler sample after the first adds 36
ticks, as at the default. The row counter is ``$clog2(INTEGRATE_TICKS + 309)``
bits wide, enough for the longest row of N = 8, so it grows with the
parameter and needs no other change.

.. list-table::
   :header-rows: 1

   * - INTEGRATE_TICKS
     - Integrate step
     - CDS interval
     - Row, N = 1
     - Row, N = 8
     - Counter
   * - 1
     - 0.5 us
     - 9 us
     - 57 ticks
     - 309 ticks
     - 9 bits
   * - 31 (default)
     - 15.5 us
     - 24 us
     - 87 ticks
     - 339 ticks
     - 9 bits
   * - 2000
     - 1 ms
     - 1.0085 ms
     - 2056 ticks
     - 2308 ticks
     - 12 bits
   * - 200000
     - 100 ms
     - 100.0085 ms
     - 200056 ticks
     - 200308 ticks
     - 18 bits

The logic tests run the sequencer in Icarus at 1, 2, 31 and 1000 ticks in
plain CDS and Fowler-8, and at 200000 ticks (100 ms) in plain CDS
(``tests/test_sequencer.py``). At each value the reset side of the row is
the default one, the signal samples move by the change in ticks, and the
pixel reset still releases on an edge of its own.

The smallest working value is 1. At 0 the signal hold would close on the
same clock edge that opens the reset hold, and whichever level shifter
switched first would decide whether both holds met on the column line for a
moment. One tick between them keeps the reset sample clean. The largest
value is set by the pixel, not by the logic (the parameter is a 32-bit
integer). Three things limit it:

* Dark leakage of the integration node. The readout's own leakage, with the
  node at its reset pedestal, simulates at 365 to 522 e-/s from -40 C to
  27 C and 37 to 40 ke-/s at 85 C (table below). At 100 ms this adds a dark
  signal of at most 52 e- at room temperature and 4.0 ke- (33 mV at the
  output) at 85 C, and the dark signal's own shot noise, about 7 e- and
  63 e- rms. The detector's dark current adds to both.
* Full well. The simulated leakage alone fills the high-gain well (58 ke-,
  model) in about 2 minutes at 27 C but in under 2 s at 85 C, so a 100 ms
  integration at 85 C spends about 7% of the high-gain well on the
  readout's own dark signal.
* Read noise. In CDS the follower's 1/f noise cancels less as the two
  samples move apart, and the shot noise of the node's currents grows with
  the square root of the integration time. At ss and 85 C the model gives
  14.4 e- rms at 1 ms in plain CDS, against 10.2 e- at the default 24 us,
  and 78.7 e- at 100 ms, where the node currents dominate. Fowler-N averages
  the white and 1/f parts but not the node currents' shot noise, so Fowler-8
  gains 3.3 e- at 1 ms and almost nothing at 100 ms (table below).

A slower clock also lengthens the integration, but it stretches every step of
the row, reads included, and lowers the pixel rate with it.

Dark leakage
^^^^^^^^^^^^

The drift bench (``benches/drift.spice``, ``make drift``) holds the drawn
tile as Magic extracts it, with row 1 selected, its reset released and high
gain, and rows 0, 2 and 3 deselected and in reset, as in the column. The
detector on each pixel is replaced by its junction capacitance at the reset
bias (9.4 fF) and the 0.3 fF bump, with no dark current, so the figures are
the leakage of the readout's own devices: the reset and range PMOS, the
follower's gate and the junctions and wires of the drawn pixel. The bench
detector's own dark current at the same bias is given beside them (1 aA at
27 C, 6.2 e-/s, and 11 ke-/s at 85 C), and a real detector's must be added.

The figure is the current that holds the node of pixel (1,1) at its reset
pedestal, 31.5 mV above vrst as in the column bench at tt, and at the same
level at every corner (the column bench's own pedestal is 26.9 mV at ss and
35.6 mV at ff, whole run of 2252d79). We measure it at
the operating point because ngspice's transient does not resolve a few
attoamperes on a floating node at the project's tolerances. A known 10 aA
injected onto the floating node showed in its 10 ms drift as 15% of its
value at -40 C, 74% at 27 C and 92% at 85 C. The bench still lets a second
copy of the tile float for 10 ms after its own reset release, and where the
drift is large enough to resolve (85 C) the floating node and the held
leakage at the same level agree within 15%. The leakage does not change
when gmin is set 1000 times below the configured 1e-18 S.

At 27 C and below, most of the simulated leakage is not leakage. The kit's PSP model
adds a fixed 1e-15 S from drain to source in every transistor, whatever the
simulator's gmin, and the reset and range PMOS each put it between the node
and a level 31.5 mV below. That is 393 e-/s, and taken off it leaves about
-28 e-/s at -40 C (the node charges slightly) and 57 to 129 e-/s at 27 C.
At 85 C it is 1% of the leakage. The figures for long integrations above
keep the share in, so they are pessimistic below 85 C. Both the share and
the junction leakage grow with the pedestal, so a smaller reset pedestal
would lower the dark signal of long integrations.

.. include:: drift.rst

Addressing R rows
^^^^^^^^^^^^^^^^^

The sequencer drives the lines of one row at a time. A chip with R rows
places a row driver at the end of every row, which decodes the row address
and passes the sequencer's row lines to the addressed row only. Each row
driver shifts its lines from vddd to vdd with a level shifter of its own,
as the column does for its lines. Every other row is held deselected
(rs low) and in reset (rst_n low) with its range switch open, as the
column's other rows sit in the benches.

.. list-table::
   :header-rows: 1
   :widths: 18 30 40

   * - Line
     - Goes through
     - Reaches
   * - rs
     - row driver, decoded per row, level shifter
     - the row select of every pixel of the addressed row
   * - rst_n (rst_n_pix)
     - row driver, decoded per row, level shifter
     - the reset PMOS of every pixel of the addressed row
   * - lg
     - row driver, level shifter
     - the range PMOS (lg_n) of every pixel of the addressed row
   * - shr, shs, colr, cols, pre
     - column strip, one level shifter each
     - the CDS and precharge of every column
   * - reads
     - stays at the sequencer
     - the sequencer only, which lays out the Fowler groups from it
   * - clk, rst_n, start, range
     - chip pins
     - the sequencer

A frame takes R rows of ``INTEGRATE_TICKS`` + 56 ticks in plain CDS. At the
default 31 ticks, 512 rows take 22.3 ms. At 100 ms of integration the same
frame takes 51 s, because each row integrates in its own time. An imager that
needs long integrations at a useful frame rate must overlap the rows'
integrations, resetting each row ahead of its read, which this sequencer
does not do.

Column line
^^^^^^^^^^^

Every row of an array hangs a deselected pixel on its column line: the row
select's junction and overlap, and the drawn pixel's wire to the line. The
column bench takes R - 16 further rows on the ``col`` pin through the
parameter ``further_rows`` (0 by default, which adds nothing). They are one
instance of ``pixel_rows`` (``benches/pixel_rows.spice``, written by
``make pixel-rows``), the schematic pixel with every element multiplied by
R - 16, deselected and in reset. The schematic pixel carries the drawn
pixel's extracted wire loads.

ngspice does not carry m from a subcircuit call into the subcircuits that
it calls in turn, and the kit's devices are subcircuits, so ``m`` on a
``pixel`` instance leaves most of the pixel single. ``pixel_rows`` puts m on
each of the kit's calls instead, and with rows = 8 it matches eight separate
pixels (table below). Each further row adds about 3.6 fF to the line at tt
(schematic pixel, ``signoff sim signoff/readout.toml pixel_rows``).
With ``further_rows`` left at 0, the column bench at tt (``signoff sim``,
extracted tile) wrote a waveform file identical byte for byte to that of the
deck before the parameter was added.

Both gains fall slowly as the line grows, about 0.06% in high gain and 0.03%
in low gain for every 100 rows. Up to 768 rows both stay within 0.5% of the
16-row column at all three corners. At 1024 rows the high gain is 0.56% to
0.61% low, and the worst corner (tt) crosses 0.5% near 860 rows. The
largest row count for reads at 100 kHz is therefore 768 of the counts
simulated. The further rows also move the reset pedestal up, from 29.4 mV to
35.4 mV at 512 rows (tt), and the dark offset by up to 1 mV at 2048 rows,
which a chip's dark frame removes. Most of the pedestal's rise comes with the
first 240 rows, which suggests that the heavier line is still rising from
the hold clear when the reset releases at the end of tick 7, and the
follower's gate carries that rise onto the node. A longer reset hold would
be the first thing to try for a large array; it has not been simulated.

.. include:: column_line.rst
