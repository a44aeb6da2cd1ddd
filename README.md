# verylowflux-readout

The readout column of a short-wave infrared imager that is hybridised to a
low-capacitance photodiode array at 15 um pitch, on IHP SG13G2 (sg13_hv MOS,
cap_cmim and rppd). Each pixel is a source follower per detector (SFD): the
photodiode's charge lands on an integration node that holds only the diode,
its bump pad and about 5.1 fF of gate, junction and wire, so one electron
moves the output by about 8.3 uV in the high-gain range. A 40 fF MIM switched
onto the node gives a low-gain range with a deep well. The column samples
each pixel just after reset and again after integration on two 8 pF holds,
reads both levels out through a unity-gain buffer into 20 pF, and the
correlated double sample (CDS) is their difference.

The design follows the SFD input stage of "Infrared ROIC for very low flux
and very low noise applications" (Fièque et al., §3.3), and keeps the column
current constant through the read as in its §3.7.

```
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
```

## Results

The figures below come from one whole run, `signoff run signoff/readout.toml`
on the committed design, and from `signoff run signoff/tile.toml` for the
tile alone. The column, ramp and noise benches hold the drawn pixel tile as
Magic extracts it in the same run, so their figures are from the extracted
tile, pixel (1,1) with its pad and fill, with the other blocks on the
schematic (the schematic pixels with the drawn pixel's extracted wire loads).
The loop bench holds only the bias and the buffer, which are schematic. The
model bench runs the Python model on block runs of the extracted tile, the
column and the schematic CDS stage, precharge and buffer, and compares it
with a short run of the whole column. The behavioural bench runs the
SystemVerilog model of the column beside the whole column at tt. The logic
and flow benches run the sequencer's RTL and its routed layout. Both
configurations end `SIGNOFF PASS` (`signoff run signoff/readout.toml` on
revision 2252d79, 29 minutes on 8 cores, and `signoff run signoff/tile.toml`
on 9ac145f, whose tile is the same). signoff/pending holds five open items of
the project's own: the column bench's run time (doc/design_notes.rst,
Benches), the tile's extraction guard band, the Activ and GatPoly fill
exclusion, which signoff's extraction cannot read (doc/design_notes.rst,
Pixel tile), and the two stretch rows, which are missed.

| Row | Limit | Figure | Where (worst) | From | Run |
|---|---|---|---|---|---|
| function_typical | pattern error at most 5% | 0.32% | tt_3v3_27c | extracted tile | column bench |
| function_all_corners | pattern error at most 5% | 0.38% (0.27 to 0.38) | ff_3v6_85c | extracted tile | column bench |
| hg_conversion_gain | at least 5 uV/e-, extracted | 8.33 uV/e- (8.33 to 8.37) | ss_3v0_m40c | extracted tile | column bench |
| lg_full_well | at least 120 ke- at 3.0 V, extracted | 420 ke- (420 to 494) | ff_3v6_85c at 3.0 V | extracted tile | ramp bench |
| lg_nonlinearity | at most 2% | 0.69% (0.65 to 0.69) | tt_3v3_27c | extracted tile | ramp bench |
| hg_read_noise | at most 15 e- rms at 85 C, slow | 10.19 e- rms, an estimate, of which 0.23 e- is reset noise left by CDS | ss_3v0_m40c at 85 C | extracted tile, .noise plus sampled kT/C | noise bench |
| hg_gain_sigma | sigma/mean at most 2% | 0.044% | tt_3v3_27c, 30 seeds | extracted tile | column bench |
| column_offset_sigma | sigma at most 1 mV | 26 uV | tt_3v3_27c, 30 seeds | extracted tile | column bench |
| supply_power | at most 0.8 mW | 0.250 mW | tt_3v3_27c | extracted tile | column bench |
| buffer_phase_margin | at least 60 deg | 70.5 deg (70.5 to 92.9) | ff_3v6_85c | schematic | loop bench |
| model_agreement | at most 3% | 0.10% (0.06 to 0.10) | ff_3v6_85c | model against the extracted tile in the column | model bench |
| sequencer_bench, sequencer_reset_unknowns | no failure, no unknown | 0 and 0 | no corner | RTL | logic bench |
| sequencer_routing | no violation | 0 | no corner | routed layout | flow bench |
| sequencer_setup_slack, sequencer_hold_slack | no negative slack at slow and fast, 5% derate | 396.91 ns and 0.190 ns | fast library corner for hold | routed layout | flow bench |
| hg_read_noise_stretch (stretch) | at most 8 e- rms | 10.19 e- rms, missed | ss_3v0_m40c at 85 C | extracted tile | noise bench |
| range_ratio_stretch (stretch) | within 5% of typical | 6.76%, missed (ratio 3.68 to 4.21 against 3.94 at tt) | ss_3v0_m40c | model | model bench |
| fowler4_gain (own row) | each Fowler-4 read and their mean within 1% of plain CDS | 0.21% (0.08 to 0.21) | ff_3v6_85c | extracted tile | fowler bench |
| reset_capture (own row) | share of a charge on int at the release that survives CDS at most 1% | 0.12% (0.05 to 0.12) | tt_3v3_27c | extracted tile | capture bench |
| reset_capture_hot (own row) | the same at ss and 85 C | 0.37%, 0.23 e- of a 61.8 e- kT/C | ss_3v0_m40c at 85 C | extracted tile | capture bench |
| behavioural_agreement (own row) | behavioural model's CDS within 1% of the column's, each range | 0.10% in low gain (0.07% in high gain) | tt_3v3_27c | model/column.sv against the extracted tile in the column | behavioural bench |
| tile_node_capacitance (tile) | C_0 at most 15 fF | 14.99 fF (14.96 to 14.99) | ss_3v0_m40c at 85 C and 3.0 V | extracted tile alone | tile_node bench |
| tile_crosstalk (tile) | at most 1.5% a neighbour, ROIC side | 1.47% (1.47 to 1.47) | ff_3v6_85c at -40 C and 3.6 V | extracted tile alone | crosstalk bench |

The pattern error of the two function rows is the column bench's measure of
a correct read. Each range's CDS values are fitted with a line through its
dark frame, and the worst distance of a frame from that line is taken as a
percentage of the range's largest reading. It is 100% when a gain is not
positive or the ratio of the two gains is far from the designed one, so a
range switch that never closes cannot pass.

A place such as "ss_3v0_m40c at 85 C" is a corner with one of its conditions
moved by the row: ss_3v0_m40c is the slow process at 3.0 V and -40 C, and the
read-noise row runs it at 85 C instead. Likewise "ff_3v6_85c at 3.0 V" is the
fast process at 85 C with the supply at 3.0 V in place of 3.6 V, as the full
well row asks for 3.0 V.

While designing, `signoff sim` prints "met on the schematic" for a row whose
bench holds any block as a schematic, and its last line names those blocks
("Schematic of sg13g2_buf_1, level_shifter, ..."). The pixel tile is never
among them, because signoff extracts it from the GDS in the same run, so
such a row is met with the extracted tile beside schematic blocks, as the
From column above says.

Other figures of the same runs: C_0 14.89 to 14.97 fF and C_G 5.10 to
5.13 fF at 0.9 V detector bias (ramp bench, extracted tile, against budgets
of 15 and 5.5 fF), low-gain gain 1.96 to 2.25 uV/e- (column bench, extracted
tile), and buffer unity-gain frequency 1.23 to 1.53 MHz with a 1 V step
settling to 0.1 mV in 2.7 to 3.5 us (loop bench, schematic). The reset
leaves int 26.9 to 35.6 mV above vrst, so the detector sits at 0.927 to
0.936 V of reverse bias after reset (column bench, extracted tile). The dark
offset of the high-gain CDS is 2.0 to 3.4 mV (column bench), most of it the
read path's own (doc/design_notes.rst, Reset hold opened too soon), and a
dark frame removes it. The supply power includes the loads of the tile's
three other columns (15 uW).

The read-noise estimate at ss and 85 C (noise bench, extracted tile) splits
into these shares:

| Share | e- rms | What it holds |
|---|---|---|
| noise_follower_flicker_e | 6.5 | the follower's 1/f noise across the 24 us CDS interval |
| noise_buffer_e | 5.4 | the buffer's own devices, input pair and output stage with its nulling resistor, across the 5 us between the two reads |
| noise_holds_e | 3.9 | everything else sampled on the reset hold: the column load's sink, the vbn and vbc bias lines, the row select, the reset-sample and range switches, the reset PMOS leaking at the reset pedestal and the detector's dark current |
| noise_follower_thermal_e | 3.3 | the follower's thermal noise, sampled on the reset hold |
| noise_select_e | 2.4 | the read path outside the buffer: the column-select switch, the bus precharge frozen before each read, the buffer's vbp bias line and the 50 ohm package resistor |
| noise_reset_e | 0.23 | the reset's kT/C noise frozen on int at the release (61.8 e- on the 19.8 fF that the node shows then), times the 0.37% of a step at the release that the reset hold misses against the signal hold, from the bench's own capture run |

The estimate fell from 12.6 e- to 10.2 e- with 8 pF holds, a buffer input
pair at twice the gm behind a 30 pF Miller capacitor, read switches of twice
the width and a reset that releases once the column has settled. Reset noise
cancels in the difference because the reset hold stays closed 12 ticks
after the release. When it opened 3 ticks after, it took only 76% of the
step that the signal hold took, and the estimate with that share was
18.2 e- (doc/design_notes.rst, Reset hold opened too soon). The
stretch target of 8 e- is out of reach in plain CDS. The follower alone
leaves 7.3 e- and its gate cannot grow within C_0, so the attempts, the best
figure and the floor are in doc/design_notes.rst (Bias and buffer), and the
row stands in signoff/pending.

The noise bench also weights the same spectra by the instants of the
sequencer's Fowler rows, in which N reset samples are each read out after
the reset and N signal samples after integration, and the CDS is the mean of
the reset reads less the mean of the signal reads. Pixel-side noise is
weighted at the hold openings, read-side noise at the reads, and the bus
precharge's kT/C is a new sample at every read. At ss and 85 C:

| Samples a group | Read noise (e- rms) | Follower thermal | Follower 1/f | Holds | Select | Buffer | Reset |
|---|---|---|---|---|---|---|---|
| 1 (plain CDS) | 10.19 | 3.31 | 6.52 | 3.93 | 2.40 | 5.39 | 0.23 |
| 4 | 6.52 | 1.66 | 4.91 | 2.60 | 1.20 | 2.72 | 0.23 |
| 8 | 5.76 | 1.17 | 4.54 | 2.56 | 0.85 | 1.96 | 0.23 |

White shares fall as 1/sqrt(N). The 1/f noise falls far less over the
longer spacing, and the currents into the node (the reset PMOS and the range
switch at the pedestal, the detector's dark current) grow with it, so the
holds share stops falling between N = 4 and N = 8. The reset noise left by
CDS, 0.23 e-, comes from the capture of the first reset sample, the one that
the capture run times, and the estimate keeps it in every mode. The model, which re-weights the bench's shares, agrees with both
Fowler figures within 0.11%. The fowler bench reads a dark and a 6 ke- frame
through the whole column in plain CDS and then in Fowler-4, and each read's
gain and the mean's agree with plain CDS within 0.21% at the three corners.

The bench also gives what the reference current and vpre may carry, the two
ideal sources of the bench that the chip must supply:

| Source | Plain CDS | Fowler-4 | Fowler-8 | White density for 1.06 e- (plain CDS) |
|---|---|---|---|---|
| iref (1 uA) | 6.66 e- per pA/sqrt(Hz) | 3.47 | 2.48 | 0.159 pA/sqrt(Hz) |
| vpre (0.5 V) | 0.091 e- per nV/sqrt(Hz) | 0.046 | 0.032 | 11.6 nV/sqrt(Hz) |

The 1.06 e- is half of a 1.5 e- budget for both sources, in power. The shot
noise of 1 uA is 0.57 pA/sqrt(Hz), so the reference must be filtered, or
made quieter than shot noise, before it reaches the column.

The tile alone (`signoff/tile.toml`) is clean in the kit's DRC deck with its
density rules, matches its schematic in LVS, and has a C_0 of 14.96 to
14.99 fF (limit 15 fF) and a crosstalk of 1.47% to each nearest neighbour
(limit 1.5%) on its extracted netlist. Both are the worst of each corner and
the four extremes of supply and temperature, and the crosstalk is the ROIC's
side only, without the bumps. The margins are 0.011 fF and 0.027 points, and
signoff/pending keeps the missing extraction guard band open with its
attempts (doc/design_notes.rst, Pixel tile). All three planted tile faults
are caught, and so are the six of the readout configuration.

The short benches were also run once at six crossings of supply,
temperature and process (`make crossings`, outside CI), on the extracted
tile. No row that the locked configuration holds missed there. The buffer's
phase margin is 70.2 to 93.4 deg there, its unity-gain frequency 1.01 to
1.76 MHz and its settling 2.6 to 3.4 us. The table is doc/crossings.rst.

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. The
column and the tile are both at `SIGNOFF PASS`. The two stretch rows are
missed and printed, and gate nothing. The datasheet, doc/datasheet.rst, gives
every row over the corners with the model against the transistors.

## Pixel tile

![Pixel tile, 4 x 4 pixels at 15 um](doc/pixel_tile.png)

`layout/pixel_tile.py` draws 16 pixels at 15 um pitch from the kit's PCells
(pmosHV, nmosHV, cmim, ntap1, ptap1) into build/gds/pixel_tile.gds, and
`spice/pixel_tile.spice` is its schematic. Each pixel has its reset and range
PMOS in an n-well on vrst, the follower and row select, the 5.1 um low-gain
MIM and a bump pad. The pad is an 8.2 um TopMetal2 square with a 4.0 um
Passiv opening and no pad marker, for an indium bump, and every device sits
under its ring rather than its opening. The script checks the opening, the
2.1 um of TopMetal2 around it and the channels on its own shapes, because the
kit's deck checks that enclosure only inside a seal ring. A TopMetal1 plate
on the follower's source lies under each pad, so int sees it through the
follower's gain. The rails run across the pixel on Metal3 between the rows of
pads, and the column lines run down on Metal2. The script also draws the
fill that the kit's density rules need, tied to vss and kept out of the
pads' shadows and away from int's vias, so the extracted netlist that every
bench simulates holds it. A NoMetFiller box over every pixel keeps a chip's
metal fillers out as well. Activ and GatPoly nofill, which Magic reads as
obstructions, go only into a second copy for the chip team,
build/gds/pixel_tile_integration.gds.

Every bench that takes a pixel of the tile takes the interior pixel (1,1),
which has eight drawn neighbours. In the column bench, column 1 of the tile
stands for rows 0 to 3 of the column, with the active pixel in row 1, and the
tile's other three columns get their own loads. The schematic pixels of rows
4 to 15 carry the wire loads that Magic extracts on pixel (1,1).

| Port | Count | Use |
|---|---|---|
| int00 to int33 | 16 | bump pad of the pixel in row r, column c (int<r><c>) |
| col0 to col3 | 4 | column lines |
| rs0 to rs3 | 4 | row select, one a row |
| rst_n0 to rst_n3 | 4 | reset, active low, one a row |
| lg_n | 1 | range switch, active low, shared |
| vrst, vdd, vss | 3 | reset rail and n-well, supply, ground |

## Blocks

| Block | File | Ports |
|---|---|---|
| Pixel | spice/pixel.spice | int col rs rst_n lg_n vrst vdd vss |
| Pixel tile (drawn) | spice/pixel_tile.spice, layout/pixel_tile.py | int00 to int33, col0 to col3, rs0 to rs3, rst_n0 to rst_n3, lg_n vrst vdd vss |
| Column load | spice/column_load.spice | col vbn vbc vss |
| CDS stage | spice/cds.spice | col shr shr_n shs shs_n colr colr_n cols cols_n bus vdd vss |
| Bus precharge | spice/precharge.spice | bus pre pre_n vpre vdd vss |
| Output buffer | spice/buffer.spice | inp inn out vbp vdd vss |
| Bias | spice/bias.spice | iref vbn vbc vbp vdd vss |
| Level shifter | spice/level_shifter.spice | in out out_n vddd vdd vss |
| Column | spice/column.spice | out det vrst vpre iref vdd vddd vss, then rs_in rst_in shr_in shs_in colr_in cols_in pre_in lg_in at 1.2 V, then col |
| Sequencer | rtl/sequencer.sv | clk rst_n start range reads[1:0]; rs rst_n_pix shr shs colr cols pre lg |

The column holds 16 pixels with row 1 active and the other rows deselected
and held in reset, the load, the CDS stage, the precharge, the buffer, the
bias and eight level shifters, each behind one kit buffer cell
(sg13g2_buf_1). Rows 0 to 3 are column 1 of the drawn tile, and rows 4 to 15
are schematic pixels whose wire loads on int and lg are those of the drawn
pixel. `det` is the bump of the active pixel.

## Sequence

The sequencer runs at 2 MHz (0.5 us a tick). A row takes 87 ticks (43.5 us)
with the default 31 integration ticks. The range pin is latched into lg when
a row starts, and lg is low while no row runs.

| Step | Ticks | Active signals |
|---|---|---|
| Reset | 1 to 7 | rs, rst_n low; pre, colr and cols in tick 2 to clear both holds to vpre |
| Reset sample | 3 to 19 | rs, shr (from the end of the clear, while the reset still clamps int) |
| Integrate | 20 to 50 | rs |
| Signal sample | 51 to 67 | rs, shs |
| Read reset level | 68 to 77 | pre (68, with rs), all off (69), colr (70 to 77) |
| Read signal level | 78 to 87 | pre (78), all off (79), cols (80 to 87) |

The pixel reset releases at the end of tick 7, on a clock edge that no other
output shares, so the level it leaves on int is set by the reset PMOS alone
and not by the order in which two level shifters switch. By then the column
has settled from the hold clear onto the 8 pF reset hold. The release
freezes the reset's kT/C noise on int, and the reset hold stays closed for
12 more ticks, so that it takes that level as fully as the signal hold takes
the level after integration and the noise cancels in the difference. Both
first samples last 17 ticks from the cleared hold. The reset hold opens at
the end of tick 19 and the signal hold at the end of tick 67, so the CDS
interval is 24 us. These counts are set in rtl/sequencer.sv, and the
model bench and the datasheet's timing plot read them from a short Icarus
run of it (benches/sequence.py). The output is read at the last tick of each
read step, and CDS is the reset level minus the signal level. The tick with
pre, colr and cols all off comes before each select, so a hold never meets
vpre while its read settles. At the end of a read the select opens on the
edge that closes pre, which does no harm because that hold is not read again
before the next clear or, in Fowler-N, before its next sample. The clear in
tick 2 makes each sample start from the same hold level (see
doc/design_notes.rst).

The two reads pins choose Fowler-N sampling, with N = 1 << reads (1, 2, 4
or 8) samples and reads of each hold in a row, and are latched with range
when a row starts. After the first reset sample, each further one comes
after a read of the reset hold. After the first signal sample and the reads
of both holds, each further signal sample is followed by a read of the
signal hold. The converter averages the N reads of each hold, and CDS is the
difference of the two means. Each further sample takes 8 ticks, because a
read leaves the hold only about 6% of the way to vpre. A row takes
87 + 36 (N - 1) ticks (169.5 us at N = 8), and with both pins low it is the
row above, tick for tick. Every
bench of the column runs with both pins low. doc/design_notes.rst gives the
instants of a Fowler row.

Under ngspice the sequencer runs in Icarus through d_cosim, wrapped in
`rtl/sequencer_cosim.sv` with one input vector (clk, rst_n, start, range,
reads[0], reads[1] from bit 0) and one output vector (rs, rst_n_pix, shr,
shs, colr, cols, pre, lg from bit 0).

## Benches

| Bench | Deck | Figures |
|---|---|---|
| column | benches/column.spice | the whole column with the sequencer, six frames (high gain dark, 6 ke-, 2 ke-; low gain dark, 200 ke-, 60 ke-) at 100 kHz into 20 pF: pattern_error_pct, cg_hg_uv_e, offset_uv, power_mw, and the level the reset leaves on int (reset_pedestal_mv above vrst, detector_bias_v) |
| ramp | benches/ramp.spice | the low-gain chain in track mode at 0.9 V detector bias up to 600 ke-: full_well_ke, nonlinearity_pct; C_0 and C_G from a high-gain charge step (c0_ff, cg_ff) |
| capture | benches/capture.py, benches/capture.spice | the whole column through one row, driven by the sequencer's levels from an Icarus run of rtl/sequencer.sv, once dark and once with 1000 e- put on int 50 ns after the reset's release: the step each hold takes (reset_hold_step_mv, signal_hold_step_mv), the share of it that survives CDS (residual_share_pct), the node capacitance at the release (node_release_ff), the reset kT/C on it (reset_ktc_e) and the part left in CDS (reset_residual_e), and the dark pedestal and column level before the reset hold opens |
| noise | benches/noise_bench.py, benches/noise.spice, benches/noise_post.py | the capture run above, then .noise of the sampling and read configurations, CDS-weighted, plus sampled kT/C, with the integration node held the capture run's pedestal (node_pedestal_mv) above vrst: read_noise_e (an estimate) and each share, the reset's kT/C left in CDS among them (noise_reset_e), with the CDS and read intervals taken from an Icarus run of rtl/sequencer.sv (cds_interval_us, read_interval_us); the same weighted at the instants of Fowler-4 and Fowler-8 rows (read_noise_fowler4_e, read_noise_fowler8_e and their shares); the model's Fowler figures against them (model_fowler4_agreement_pct); and AC runs from iref and vpre for the read noise per unit of their density (iref_plain_e_per_pa, vpre_plain_e_per_nv and the density each may carry) |
| loop | benches/loop.spice | the buffer in unity gain into 50 ohm and 20 pF: phase_margin_deg, ugf_mhz, settle_us |
| fowler | benches/fowler.spice | the whole column reads a dark and a 6 ke- frame in plain CDS, then in Fowler-4 with the mode changed between rows: the gain of each Fowler-4 read's CDS and of their mean against plain CDS (gain_error_pct, the worst of both) |
| sequencer | benches/sequencer.spice | one row through d_cosim, kit buffers and level shifters: the time of every edge, the gap between pre and colr or cols, and the gap from the reset's release to the nearest other edge (reset_release_gap_ns) |
| tile_node | benches/tile_node.spice | the extracted tile alone (signoff/tile.toml), with the bench detector on every pixel and rows 0, 2 and 3 in reset: c0_ff and cg_ff of pixel (1,1) from a charge step, the largest of the corner and the four extremes of supply and temperature, and follower_gain at the corner |
| crosstalk | benches/crosstalk.spice | the extracted tile alone (signoff/tile.toml), with the bench detector on every pixel: a 10 ke- step on pixel (1,1) read on its four nearest neighbours, each with its own row selected, as a percentage of the step, at the corner and the four extremes of supply and temperature (neighbour_max_pct, the largest magnitude, and each neighbour of that run) |
| model | benches/model_bench.py, decks in benches/model/ | block runs of the extracted tile (node capacitance and follower transfer), of the column through its first reset sample (reset level, timing from an Icarus run of rtl/sequencer.sv) and of the CDS stage, precharge and buffer (hold share, buffer gain), the node run again at 30 mismatch seeds and the reset run at eight, the model on them, and a dark and a 6 ke- frame through the whole column: cg_error_pct, range_ratio_dev_pct, cg_sigma_model_pct (the spread of the per-seed gain with the holds and reset level), at tt cg_sigma_to_column against model/column_spread.json, and the model's figures |
| behavioural | benches/behavioural.py, benches/behavioural/tb_column.sv | benches/column.spice itself, and an Icarus testbench of rtl/sequencer.sv and the behavioural model model/column.sv on the clock, reset, start, range, reads and photocurrent of the same deck: each frame's CDS of both (cds_high_6ke_model_mv and so on) and cds_difference_pct, the largest difference over the frames of a range as a percentage of that range's largest transistor reading, the larger of the two ranges (doc/integrating/behavioural_model.rst) |
| drift | benches/drift.spice, benches/drift.py | the extracted tile alone with pixel (1,1) selected out of reset, its node held at the reset pedestal: the leakage that holds it (dark_e_s), the same at a gmin 1000 times lower, and a 10 ms floating drift of a second copy; not run in CI, as no row uses it (`make drift`) |
| pixel_rows | benches/pixel_rows_check.spice | the further rows of `make column-line` (benches/pixel_rows.spice, the schematic pixel with every device multiplied) against eight separate pixels on one line: capacitance and current; not run in CI, as no row uses it |
| logic | benches/logic.py, tests/rtl/ | the Verilator testbench of the sequencer against a table of the row for each N, and the Icarus reset test: failures, reset_unknowns |
| flow | flow/run.py, flow/ | the sequencer through the stock OpenROAD flow (ihp-sg13g2), routed and timed at the slow and fast library corners with a 5% derate: route_violations, setup_slack_ns, hold_slack_ns |

Each configuration also runs its planted faults, patches in tests/faults/
that signoff applies to a copy of the project, and each must make its row
fail:

| Fault | Configuration | Caught by |
|---|---|---|
| nulling_resistor_swapped: the buffer's nulling resistor with w and l swapped | readout | buffer_phase_margin |
| second_stage_half_current: the buffer's second stage at 16 PMOS units in place of 32 | readout | buffer_phase_margin |
| signal_sample_late: the first signal sample decoded one tick late | readout | sequencer_bench |
| fowler_wrong_hold: the reads after the second and later signal samples select the reset hold | readout | sequencer_bench |
| load_row_selected: a pixel of a load row selected by the active row line | readout | model_agreement |
| behavioural_range_swapped: both hold samples of the behavioural model look up the other range's table | readout | behavioural_agreement |
| well_tap_on_vdd: the PMOS well's tap and the reset source on vdd in place of vrst | tile | LVS |
| guard_floating: the TopMetal1 guard under every pad left floating | tile | tile_node_capacitance |
| guard_plates_to_edge: the Metal2 to Metal5 guard plates widened to the pixel's edge | tile | tile_crosstalk |

The bench detector (benches/detector.spice) is a photocurrent source and a
SPICE diode with a 1 aA saturation current and CJO 12.0 fF, VJ 1.5 V, M 0.5,
which gives 9.5 fF at 0.9 V reverse bias and clamps once forward-biased, and
0.3 fF from the bump to the detector's common for the indium bump. That last
figure is an assumption of the bench, not a measurement. The
measurement code the benches call is the Python package `readout/`.

## Model

`model/` is a Python model of the column (numpy and scipy). It integrates the
integration node over C(V), the bench detector's junction (CJO, VJ and M at
the corner's temperature, read from benches/detector.spice) and its bump,
plus the node's own capacitance, and takes the column through the follower's
DC transfer, the hold share and the buffer gain. From these it gives the
conversion gain of each range, the range ratio, the low-gain ramp with the
detector's forward current (full well and nonlinearity), the read noise
against Fowler N and integration time from the noise bench's shares (each
split into white, 1/f and node-current parts and re-weighted for the new
sampling instants), the column offset from
the kit's mismatch figures, and the gain spread from the holds' MIM figure
and from mismatch samples of its own block runs. The model bench takes its
parameters from block runs at each corner, with the switch timing read from
an Icarus run of rtl/sequencer.sv, and compares its high-gain gain with a
dark and a 6 ke- frame through the whole column, within 0.10% at every
corner. `make model` draws the photon transfer and linearity curves from the
last run's parameters. The model's gain sigma is the spread of its gain over
30 seeds of the node run, with the reset level from 8 seeds of the reset run
and the holds' MIM figure added. It is 0.053% at tt, 1.20 times the column's
0.0443% over its 30 samples, which the model bench reads from
model/column_spread.json (doc/design_notes.rst, Model).

For chip-level simulation, `model/column.sv` is a behavioural SystemVerilog
model of the column with real-valued ports (out, the detector's charge in
electrons, the supplies and references) and the sequencer's eight lines. It
holds each range's CDS against charge as a table from the Python model
(gain, debiasing and the full-well clamp), the high-gain dark offset, the
Fowler-N reads as the sequencer's lines drive them, and a seeded white read
noise at the noise bench's figure for each N. It leaves out settling, any
sensitivity to the supplies and references (a `valid` output only flags them
outside their span), 1/f correlation between rows, shot noise of the
signal, mismatch, and the low-gain range's own dark offset. Its parameters
at the three corners are in model/column_parameters.svh, generated by
`make behavioural-parameters`. The behavioural bench runs it and the
transistor column on the column bench's deck at tt, and their CDS agree
within 0.10% of each range's largest reading (own row
behavioural_agreement, at most 1%).

## Integrating the column

The datasheet's section "Integrating the column" gives a chip team what it
must supply and what it can expect, each from a run outside CI. In short
(column and ramp benches with the extracted tile unless said otherwise):

| Item | Figure | Run |
|---|---|---|
| vrst, vpre, detector common | 2.6, 0.5 and 1.7 V typical, each within 50 mV; runs from 2.4 to 2.8 V, 0.4 to 0.6 V and 1.5 to 1.9 V held every row | `make interface` on 3ab2b86 |
| iref | 1.0 to 1.2 uA into the pin; at 0.8 uA the output settles too late at ss | `make interface` |
| Bias start-up | 19.8 us at worst before the first row, so the first row starts 25 us or more after the supplies rise | `make interface` |
| Output | 5 to 20 pF beyond the 50 ohm of package and board (phase margin 70.5 deg at 20 pF, schematic); valid for sampling from 3.5 us after a select rises to 50 ns before it falls | `make interface` |
| Supply current | vdd 75.7 uA typical, 76.6 uA worst; vddd 0.02 to 0.08 uA | column bench |
| Integration time | INTEGRATE_TICKS from 1 tick to 200,000 ticks (100 ms) and beyond, fixed at synthesis | Icarus, tests/test_sequencer.py |
| Dark leakage of the node | 450 to 522 e-/s at 27 C and 36.6 to 39.6 ke-/s at 85 C, most of it below 85 C the PSP model's fixed drain-source conductance | `make drift` on 46bd107 |
| Read noise at long integration | 14.4 e- at 1 ms and 78.7 e- at 100 ms in plain CDS, 11.1 and 78.2 e- at Fowler-8 (model, ss and 85 C, noise shares of the whole run of 2252d79) | `make drift` on 46bd107 |
| Rows on one column line | 768 at 100 kHz with both gains within 0.5% of the 16-row column | `make column-line` on fcf9d56 |

The datasheet for a chip team that integrates the column is doc/datasheet.rst.

## Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 (with its Icarus d_cosim library), Icarus Verilog, Verilator,
the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with its Python module in
`$PYTHON_EXE`, Magic and Netgen (for signoff's DRC, LVS and extraction),
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Python 3
with numpy, scipy, pytest and matplotlib, and make.

| Command | What it does |
|---|---|
| `make gds` | draws the pixel tile into build/gds/pixel_tile.gds (part of every build) |
| `make tile-png` | writes doc/pixel_tile.png from the GDS |
| `make column` | runs the column bench at typical and plots its six frames into build/column_frames.png (about 3 minutes; signoff prints its figures and rows only when the run ends) |
| `make column-spread` | runs the column bench's 30 mismatch samples at tt and fits the high-gain gain against the reset pedestal (about 12 minutes on 8 cores, outside CI) |
| `make crossings` | runs the short benches at the six crossings and writes doc/crossings.rst (6.9 minutes on 3 cores on revision bcc434b, outside CI) |
| `make interface` | runs the column, ramp and loop benches over vrst, vpre, the detector common, iref and the output load at the three corners and writes doc/generated/interface.rst (103 runs, 42 minutes on 3 cores on revision 3ab2b86, outside CI; `RECORDS=` names the whole run whose model and noise records it uses) |
| `make drift` | runs the drift bench at the three corners and -40, 27 and 85 C and writes doc/integrating/drift.rst, with full wells and read noise from the whole run in `RECORDS` (under a minute on 3 cores, outside CI) |
| `make column-line` | runs the column bench with 16 to 2048 rows on its column line at the three corners and writes doc/integrating/column_line.rst (16 minutes on 3 cores on revision fcf9d56, outside CI) |
| `make pixel-rows` | writes benches/pixel_rows.spice, the further rows of `make column-line`, from spice/pixel.spice (a second) |
| `make logic` | the sequencer's testbench and reset test alone |
| `make flow` | the sequencer through the stock flow alone, under build/flow |
| `make model` | the model's table, photon transfer and linearity (doc/generated/model.rst, doc/photon_transfer.png, doc/linearity.png) from the model bench's parameters of the last whole run |
| `make datasheet` | `make model`, then the datasheet's tables and plots (doc/generated/, doc/noise_shares.png, doc/row_timing.png, doc/read_noise_modes.png, doc/column_frames.png, doc/pixel_tile.png) from the last whole runs, and doc/datasheet.rst assembled from doc/datasheet_source.rst with every table written in (under a minute) |
| `make column-spread-reference` | runs the column bench's 30 mismatch samples at tt on the committed design and writes model/column_spread.json, the column's gain sigma that the model bench compares its own with (about 12 minutes on 8 cores, `JOBS=N` for fewer) |
| `make behavioural-parameters` | writes model/column_parameters.svh, the behavioural model's tables and figures at the three corners, from the model and noise benches of the last whole run, and the trimmed records it read to tests/cases/behavioural_run (about ten seconds) |
| `make model-reference` | reruns the model bench at typical and writes model/typical.json, the range ratio that the stretch row holds the other corners to |
| `make pytest` | the Python and view tests alone (tests/, about a minute) |
| `make test` | what CI runs: builds the sequencer and the tile, runs pytest, then `signoff run` on every configuration in signoff/ (the readout configuration alone 29 minutes on 8 cores on 2252d79; pytest prints its dots, then the open items, then signoff prints one line for each group of checks as it ends, the spec and faults groups after about 16 and 13 minutes) |
| `signoff sim signoff/readout.toml BENCH --corner tt_3v3_27c` | one bench at one corner while designing |

![Column output over the six frames](doc/column_frames.png)

The plot is written by `readout/plot.py` from the column bench's record at
tt_3v3_27c (extracted tile) of the last whole run, by `make datasheet`. Dots
mark where the output is read, 50 ns before each select opens, and the
middle panel shows the three high-gain frames on a millivolt scale.
