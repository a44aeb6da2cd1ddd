Design review
=============

Each row below is a failing case found by working the column's plan through
by hand before design work, at its worst corner and with real loads. The
table gives its severity, the change it caused and the test or run that now
covers it. Rows 12 and 13 come from a second reading of the plan, rows 14
to 19 from a reading of the first landed column and of the tile's plan, and
rows 20 to 23 were found while building the model and the sequencer's flow.
Rows 24 to 38 come from a review of the drawn tile, the model and the
sequencer side by side, with the tile's GDS measured and the noise bench's
spectra split by device, and from a review of the plan for an arrayable
pixel, lower read noise and Fowler sampling. Rows 26, 31, 37 and 38 belong
to the read-noise work that followed.
Rows 39 to 43 come from a review of the arrayable tile and the model, and
row 44 from a review of the noise, Fowler and integration work.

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
     - At first the model took the reset level from a run of the column's
       first ten ticks. The race itself was removed later (row 24).
     - model bench, reset run through the column at every corner
   * - 21
     - The reads of one row differ by the buffer's input charge as its output
       settles, so a hold share taken from one row reads 6% high.
     - blocks model_agreement
     - The chain run reads a dark row and a stepped row, as the column's
       frames are read.
     - model bench, chain run; model_agreement at every corner
   * - 22
     - The column's gain spread (0.42%) was not seen by the block runs, whose
       figures varied by less than 0.05%.
     - minor, the model's gain spread reads low
     - Its cause was the reset race of row 24. The model now adds the reset
       level, follower and node terms from block runs with mismatch.
     - column bench with 30 samples and ``make column-spread``; model bench
       (``cg_sigma_model_pct``, 30 seeds of the node run)
   * - 23
     - The ihp-sg13g2 platform's track file puts Metal1, Metal3 and Metal5
       off the technology LEF's pitches, and its fill list holds decap cells
       that break M1.b.
     - blocks the sequencer's routing
     - The flow configuration brings its own tracks (0.48 um in x, 0.42 um
       in y) and fills with sg13g2_fill_1 and sg13g2_fill_2 alone.
     - flow bench: route_violations at the routed design
   * - 24
     - The pixel reset releases, the hold clear ends and the reset sample
       starts on one clock edge, so the level left on int (40 to 150 mV above
       vrst) is set by a race of level-shifter edges. It sets the detector's
       bias, and with it the gain, by about 0.015% a mV.
     - spreads the gain; the detector bias is not the stated 0.9 V
     - The reset ends with tick 3, on an edge of its own, while the reset
       sample tracks the column. Gain sigma 0.42% before, 0.036% after;
       pedestal sigma 28.5 mV before, 0.36 mV after. With the 8 pF holds
       the release moved to the end of tick 7, after the column has
       settled from the clear.
     - column bench prints ``reset_pedestal_mv`` and ``detector_bias_v``;
       ``make column-spread``; sequencer bench prints
       ``reset_release_gap_ns``; the Verilator bench checks that the release
       edge moves no other output
   * - 25
     - The model bench keeps its own copy of the row table and drives its
       reset run from sources, so a sequencer change leaves model_agreement
       passing on old timing. Its gain sigma counts the holds alone, and
       model/typical.json is written by hand.
     - a model row can pass on stale timing
     - Switch timing from a short Icarus run of rtl/sequencer.sv; reset run
       through the column's kit buffers and level shifters; reset-level,
       follower and node terms in the spread; typical.json names its command,
       corner and commit.
     - model bench at every corner; tests/test_sequencer.py
   * - 26
     - The model's read noise replaces the bench's holds share with its own
       kT/C, which counts the precharge twice and overlaps the follower's
       sampled thermal noise.
     - a model figure right for the wrong reason
     - The model takes the noise bench's five shares as they are, split into
       white, 1/f and node-current parts, with no kT/C of its own. Fowler-4
       and Fowler-8 from the model agree with the bench within 0.12% (ss,
       85 C).
     - noise bench prints ``model_fowler4_agreement_pct`` and
       ``model_fowler8_agreement_pct``; tests/test_model.py
   * - 27
     - The tile misses nine of the kit's density rules (Activ 2.5%, GatPoly
       2.1%, Metal1 6.9% and so on), and a chip's fill would land near int
       after C_0 was signed off without it.
     - voids C_0 and the gain on a real chip
     - Fill drawn by the tile script, tied to vss, off the pad's shadow and
       away from int's vias; ``density = true`` on the tile; the benches
       simulate the netlist with the fill.
     - tile configuration: DRC with density, ``tile_node_capacitance``
   * - 28
     - Pads of 6.4 um leave neighbours 8.6 um apart, beyond Magic's 8 um
       halo, so the extraction holds no int-to-int coupling, and every bench
       reads the corner pixel (0,0).
     - inter-pixel capacitance unseen; gain overstated
     - 8.2 um pads bring the neighbours into the halo; every bench takes the
       interior pixel (1,1).
     - ``tile_crosstalk`` (1.46 to 1.47%); ``tile_node_capacitance``; column,
       ramp, noise and model benches on pixel (1,1)
   * - 29
     - The pad sits at the Passiv minimum with the reset PMOS's channel under
       the opening, and no bench holds the bump's capacitance.
     - the hybridisation interface cannot be built
     - Pad 8.2 um with a 4.0 um opening and no channel under it, checked by
       the tile script; 0.3 fF of bump on the bench detector as a stated
       assumption.
     - tile script's own check at every build; tile DRC and LVS;
       ``tile_node_capacitance``
   * - 30
     - The schematic pixels of rows 4 to 15 carry 1.2 fF of pad and 0.6 fF of
       wire on int, where the drawn int carries 2.42 fF of wiring.
     - rows 4 to 15 load the column unlike the drawn pixels
     - The schematic pixel carries the extracted loads of pixel (1,1) on int,
       lg, the follower's source and the column line.
     - column bench
   * - 31
     - Read noise is 11.56 e- against the 8 e- stretch at ss and 85 C, and
       the bench's reference current is noiseless.
     - the stretch row; a user's noise figure depends on an unstated
       reference
     - 8 pF holds, a buffer at twice the input gm with a 30 pF Miller
       capacitor, wider read switches and a longer reset give 10.19 e- in
       plain CDS, and Fowler-N is a mode (6.51 e- at N = 4, 5.74 e- at
       N = 8). The stretch row stays missed, with its attempts in the design
       notes. The datasheet states the noise that iref and vpre may carry.
     - noise bench at ss, 85 C (``read_noise_e``, ``read_noise_fowler4_e``,
       ``read_noise_fowler8_e``, ``iref_allowed_pa``, ``vpre_allowed_nv``)
   * - 32
     - The datasheet says that the all-off tick keeps every held level from
       vpre, that the reset run follows the column's first ten ticks, and
       states the cause of the spread from a run outside the project.
     - false statements in the datasheet
     - Each sentence made true: the all-off tick comes before each select;
       the reset run simulates the column; the spread's cause is backed by
       the column bench's 30 samples.
     - reading; ``make column-spread``
   * - 33
     - The README's 'select and precharge' share holds the vbp bias noise and
       the 50 ohm too.
     - a mislabelled figure
     - Shares named by what each holds.
     - reading
   * - 34
     - Pad, neighbours' coupling, fill near int and a larger follower gate
       together add 1.5 to 2.4 fF where C_0 has 0.79 fF of margin.
     - the tile's C_0 row fails
     - C_0 held at 15 fF; wiring on int cut and a guard on the follower's
       source under the pad. C_0 14.96 to 14.99 fF at its worst
       conditions (row 41).
     - ``tile_node_capacitance``
   * - 35
     - An 8 um pad cannot hold a 5 um opening with the 2.1 um enclosure, the
       kit's deck checks that only inside a seal ring, and its filler macros
       fill only there.
     - a pad that DRC cannot catch; density keeps failing
     - Opening 4 um in a pad of 8.2 um, measured by the tile script; fill
       drawn by the tile script.
     - tile script's own check; tile DRC with density
   * - 36
     - At 8.2 um pads the pad-to-pad coupling is 1.0 to 1.8% of a 15 fF node
       per neighbour, and a neighbour without a detector reads three times
       high.
     - a 1% crosstalk row fails on physics
     - Crosstalk row at 1.5% a neighbour, with the bench detector on every
       pixel.
     - ``tile_crosstalk`` in ``signoff/tile.toml``; planted fault
       guard_floating caught by C_0
   * - 37
     - Plain CDS at 8 e- needs the follower's 1/f at 5 e-, which costs gate
       that C_0 does not have, and the reference's noise was left out.
     - the noise budget is unreachable as written
     - The follower was drawn in an isolated p-well. DRC and LVS passed, but
       C_0 fell to 12.37 fF and crosstalk rose to 1.93%, so it was not kept.
       The reference share is stated, and the floor (8.3 e- with a
       noiseless read path) and every attempt are in the design notes.
     - tile configuration (the trial's figures in the design notes); noise
       bench at ss, 85 C
   * - 38
     - Fowler-N costs 18 ticks a read, and over its spacing the load's,
       reference's and buffer's 1/f no longer cancel.
     - the mode's rate and noise claims
     - The datasheet gives the row time and pixel rate of each N from the
       RTL. The noise bench weights each spectrum by the sampling and read
       instants of the sequencer's own Fowler rows.
     - noise bench at ss, 85 C; fowler bench (``fowler4_gain``); logic
       bench
   * - 39
     - The tile draws no fill exclusion, so a chip's filler would put floating
       metal beside the pads, where C_0 read 15.57 fF against 14.75 fF
       without it.
     - C_0 and crosstalk fail on the chip while every bench passes
     - NoMetFiller over every pixel. Activ and GatPoly nofill go into an
       integration copy of the GDS, because Magic reads them as
       obstructions. The datasheet states the exclusion.
     - tile script's own check; tile DRC; open item tile_activ_nofill
   * - 40
     - The crosstalk row holds only the ROIC's pad-to-pad coupling. The
       bumps facing each other are not in the bench, and 0.005 fF more per
       neighbour fails the row.
     - a ROIC-side figure presented as the pixel's
     - Row, bench and datasheet say ROIC side only. The guard band is
       0.027 points, and a larger one needs less pad coupling.
     - ``tile_crosstalk``; open item tile_guard_band
   * - 41
     - tile_node missed the worst conditions (ss at 85 C, ff at 3.0 V) and
       released every row, while the column holds three in reset.
     - C_0 margin inside extraction error
     - tile_node holds rows 0, 2 and 3 in reset and takes C_0 at the four
       extremes of supply and temperature. C_0 was 15.0005 fF and is now
       14.989 fF after a fill setback. The 0.3 fF guard band would put
       crosstalk at 1.50%.
     - ``tile_node_capacitance``; open item tile_guard_band
   * - 42
     - The noise post script kept the 24 us CDS interval and the 5 us read
       interval by hand.
     - noise figures drift from the RTL
     - Both intervals come from the sequencer's trace, and the bench prints
       them.
     - noise bench; tests/test_sequencer.py, tests/test_noise_post.py
   * - 43
     - The model added the follower and node-capacitance spreads in
       quadrature though they come from the same seeds, and its ratio to the
       column's spread was copied by hand.
     - the model's spread claim is wrong in method
     - Spread of the per-seed model gain, and the model bench prints its
       ratio to the column's 30 samples (cg_sigma_to_column) from a
       generated reference.
     - model bench at tt; tests/test_model.py, tests/test_column_spread.py
   * - 44
     - The reset hold opened 1.5 us after the release and took 76% of the
       kT/C frozen on int, so 15 e- survived CDS, which the noise bench,
       never resetting the pixel, could not see.
     - the read-noise row is met only by leaving out its largest term
     - Both first samples last 17 ticks, the reset hold 12 ticks after the
       release. The noise bench adds the residual from its own capture run.
     - ``reset_capture``, ``reset_capture_hot``; noise bench
