Design review
=============

Each row below is a failing case found by working the column's plan through
by hand before design work, at its worst corner and with real loads. The
table gives its severity, the change it caused and the test or run that now
covers it. Rows 12 and 13 come from a second reading of the plan, rows 14
to 19 from a reading of the first landed column and of the tile's plan, and
rows 20 to 23 were found while building the model and the sequencer's flow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 0.5/0.6 um follower at 1 uA, ss, 3.0 V, 85 C gives about 12.5 e- of
       1/f noise across the 24 us CDS interval, and the total passes 15 e-.
     - blocks the read-noise row
     - Follower 1.0/2.0 um. C_G budget 5.5 fF, C_0 15 fF, output gain budget
       7.4 uV/e-, noise budget 11 e-.
     - noise bench at ss and 85 C prints the follower's 1/f share
       (``noise_follower_flicker_e``); ramp bench prints C_0 and C_G
   * - 2
     - In .noise with the reset off, only gmin and the off reset PMOS hold
       the integration node, so the solver sets the noise row.
     - decides the row wrongly
     - The noise bench holds the node through a large inductor, weights the
       output by 4 sin^2(pi f 24 us) and prints each share.
     - noise bench, with ``noise_low_start_check_pct`` from a second run at a
       ten times higher start frequency
   * - 3
     - The holds open at the ends of ticks 10 and 58, so the CDS interval is
       24 us. Charge counted as I x 20 us reads the gain 20% high.
     - hides a gain miss
     - Bench charge is a pulse wholly inside the integrate step, and its
       charge is measured inside the CDS window.
     - ``test_known_pulse_inside_known_window``,
       ``test_pulse_outside_window_fails``; column bench prints
       ``cds_interval_us`` for every frame
   * - 4
     - A detector with no forward current lets the low-gain node fall past
       zero bias, so full well reads 20 to 35% high and an overexposed
       frame voids the run.
     - voids runs, overstates full well
     - The bench detector is a SPICE diode that conducts forward. The
       photocurrent starts after the first reset and the ramp stops at
       600 ke-.
     - ramp bench at every corner; column bench's 200 ke- frame
   * - 5
     - A range switch that never closes passes, because each range is fitted
       to its own line.
     - a binding row passes wrongly
     - The pattern error is 100 unless the high-gain to low-gain ratio lies
       in 3 to 5, and the top low-gain frame is 200 ke-.
     - ``test_equal_range_gains_give_100``,
       ``test_range_ratio_window_edges``; column bench
   * - 6
     - A buffer designed to 60 deg at typical drops to about 56 deg at ff and
       at the ss crossing with bcs capacitors.
     - blocks the phase-margin row
     - Budget 65 deg at typical and 60 deg at every corner and crossing.
     - loop bench at every corner; the crossings run is open
       (``crossings_run``)
   * - 7
     - A 0.5 MHz buffer slews 0.25 V/us, so a 1 V step takes 6 us of a 4 us
       read.
     - eats the settling margin
     - GBW 1.2 MHz or more, second stage 0.26 mS or more, input pair
       100 uS or more.
     - loop bench prints ``ugf_mhz`` and ``settle_us``; column bench
   * - 8
     - Verilator's vlnggen reorders scalar ports, so shr and shs, or colr and
       cols, can swap under d_cosim and flip the CDS sign.
     - blocks the function rows
     - The cosimulated wrapper has one input and one output vector and runs
       in Icarus.
     - ``tests/rtl/tb_sequencer_cosim.sv`` through
       ``test_cosim_wrapper_bit_order_and_row_timing``; column bench
   * - 9
     - Full well is an extracted figure, but the ramp bench used the
       schematic pixel.
     - blocks the full-well row as written
     - The ramp bench takes its low-gain chain and its C_0 and C_G probes
       from the drawn tile.
     - ramp bench on the tile extracted in the same run, every corner
   * - 10
     - The range ratio moves by about 7.3% at the capacitor corners, as only
       the low-gain node holds a MIM.
     - minor, stretch row
     - No change. A tracking MIM would cost a third of the headline gain.
       The stretch miss is printed.
     - open (``model_bench``); the column bench prints ``range_ratio`` at
       every corner meanwhile
   * - 11
     - A 1 uA reference with 10 Mohm in parallel moves every bias current by
       up to 28% across the supply.
     - minor
     - 100 Mohm from vdd. Currents are budgeted at what the source delivers.
     - column bench power at typical
   * - 12
     - pre turns off and colr (or cols) turns on at the same edge. The
       level shifter's edges overlap them by a few nanoseconds, so the 3 pF
       hold leaks towards vpre by a level-dependent amount and bends the
       low-gain transfer.
     - bends the transfer unseen by the ramp bench
     - A tick with pre, colr and cols all off before each select (1 + 1 + 8
       ticks).
     - wrapper testbench checks every tick of the row;
       ``benches/sequencer.spice`` prints ``pre_colr_gap_ns`` and
       ``pre_cols_gap_ns``
   * - 13
     - Only a configuration of kind analog checks DRC, LVS and a fresh
       extraction, and none is planned, so a tile with a wrong range switch
       or a DRC error could pass on schematic pixels.
     - a faulty tile can be released
     - The tile gets a configuration of kind analog of its own, and the
       column, ramp and noise benches take the netlist extracted in the same
       run, failing when it is missing.
     - ``signoff/tile.toml`` (DRC, LVS, extraction, ``tile_node_capacitance``
       and the planted fault ``well_tap_on_vdd``); ``pixel_tile`` with its
       layout in ``signoff/readout.toml``
   * - 14
     - The read noise is 14.07 e- against 15 e- at ss and 85 C, within 10%
       of its limit, and the drawn pixel adds capacitance on int, so the
       estimate in electrons rises.
     - blocks the read-noise row once extracted
     - Degenerated NMOS mirrors in the bias and the column load, 4 pF holds,
       6.5 pF vbn filter. 11.56 e- on the extracted pixel.
     - noise bench on the extracted tile at ss and 85 C; column bench for
       the bias start-up
   * - 15
     - The noise and ramp benches precharge the bus to 1.0 V while the column
       runs vpre at 0.5 V.
     - a figure from the wrong operating point
     - Both benches take 0.5 V.
     - noise and ramp benches
   * - 16
     - The bench detector's comment gave a 1 fA saturation current over a
       model of 1 aA, and the pixel's sizing comments followed their
       devices.
     - false or misplaced comments
     - Comments corrected and placed above their devices.
     - reading
   * - 17
     - The RC filter on vbn sits inside the reference's diode loop, so a
       second-order response was suspected.
     - none
     - None. A 5% reference step settles with no overshoot at the three
       corners, after the degeneration too.
     - a step on the bias alone, run while designing and not kept in the
       project
   * - 18
     - Kit PCells at their minimum spacings break TGO.e between separate
       ThickGateOx boxes, and ntap1's well and buried layer break NW.e1 and
       NBL.e inside the thick oxide.
     - blocks the tile's DRC
     - One ThickGateOx rectangle per pixel to its boundary. The n-tap sits
       on the side of the well away from the NMOS and the p-tap, with the
       0.62, 1.0 and 0.5 um clearances.
     - tile DRC in ``signoff/tile.toml``, zero errors
   * - 19
     - A bump over or beside the low-gain MIM couples int to lg, which adds
       to C_G in high gain, and pixels at the tile's edge miss their
       neighbours' coupling, so the pixels differ.
     - gain spread, C_0 over budget
     - The bump sits diagonal to every capacitor plate, int is wired inside
       the pixel, and edge rails run under the bottom row. The wiring on
       the 16 nodes agrees within 0.23%.
     - ``tile_node_capacitance`` in ``signoff/tile.toml``; extraction of the
       tile
   * - 20
     - The reset PMOS opens on the edge that closes the reset sample, so the
       node settles 40 to 90 mV above vrst, set by a race of two level
       shifters. A model that starts the node at vrst misses C_0 by about 1%.
     - minor, model agreement
     - No change to the sequence, as CDS cancels the level. The model takes
       the reset level from a run of the column's first ten ticks.
     - model bench, reset run at every corner
   * - 21
     - The reads of one row differ by the buffer's input charge as its output
       settles, so a hold share taken from one row reads 6% high.
     - blocks model_agreement
     - The chain run reads a dark row and a stepped row, as the column's
       frames are read.
     - model bench, chain run; model_agreement at every corner
   * - 22
     - The column's gain spread (0.42%) comes from the sampled dynamics of
       the column, while the block figures vary by less than 0.05%.
     - minor, the model's gain spread reads low
     - None. The model's figure and the measured one are both given.
     - model bench with 6 mismatch samples at tt, outside CI; column bench
       with 30 samples
   * - 23
     - The ihp-sg13g2 platform's track file puts Metal1, Metal3 and Metal5
       off the technology LEF's pitches, and its fill list holds decap cells
       that break M1.b.
     - blocks the sequencer's routing
     - The flow configuration brings its own tracks (0.48 um in x, 0.42 um
       in y) and fills with sg13g2_fill_1 and sg13g2_fill_2 alone.
     - flow bench: route_violations at the routed design
