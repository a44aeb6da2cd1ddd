# verylowflux-readout

The readout column of a short-wave infrared imager that is hybridised to a
low-capacitance photodiode array at 15 um pitch, on IHP SG13G2 (sg13_hv MOS,
cap_cmim and rppd). Each pixel is a source follower per detector (SFD): the
photodiode's charge lands on an integration node that holds only the diode,
its bump pad and about 4.4 fF of gate, junction and wire, so one electron
moves the output by about 8 uV in the high-gain range. A 40 fF MIM switched
onto the node gives a low-gain range with a deep well. The column samples
each pixel just after reset and again after integration on two 3 pF holds,
reads both levels out through a unity-gain buffer into 20 pF, and the
correlated double sample (CDS) is their difference.

The design follows the SFD input stage of "Infrared ROIC for very low flux
and very low noise applications" (Fièque et al., §3.3), and keeps the column
current constant through the read as in its §3.7.

```
   bump --+-- reset PMOS to vrst
 detector |-- range PMOS -- CLG 40 fF
          +-- int -- follower NMOS -- row select --+-- col -- cascoded load (1.5 uA)
                        16 pixels, row 0 active    |
                                                   +-- shr -- CR 3 pF -- colr --+
                                                   +-- shs -- CS 3 pF -- cols --+-- bus (0.5 pF)
                                                                                |
                            precharge to vpre ----------------------------------+
                            buffer, two-stage Miller, unity gain -- out -- 50 ohm -- 20 pF
 bias (1 uA reference) -- vbn, vbc, vbp
 sequencer (SystemVerilog, 2 MHz, 1.2 V) -- kit buffer -- level shifter to vdd -- each switch
```

## Results

Every figure below is from the schematic with estimated wire loads, printed
by `signoff run signoff/readout.toml` (the run named in each row). No layout
is drawn yet, so no figure is from an extracted netlist, and none is from the
model, which is not built yet. Rows that are not met, or whose bench is not
built, are listed in `signoff/pending`.

| Row | Limit | Figure | Where (worst) | From | Run |
|---|---|---|---|---|---|
| function_typical | pattern error at most 5% | 0.37% | tt_3v3_27c | schematic | column bench |
| function_all_corners | pattern error at most 5% | 0.42% (0.30 to 0.42) | ff_3v6_85c | schematic | column bench |
| hg_conversion_gain | at least 5 uV/e-, extracted | 8.09 uV/e- (8.09 to 8.32) | ss_3v0_m40c | schematic; the extracted tile is open | column bench |
| lg_full_well | at least 120 ke- at 3.0 V, extracted | 381 ke- (381 to 561) | ff_3v6_85c at 3.0 V | schematic; the extracted tile is open | ramp bench |
| lg_nonlinearity | at most 2% | 0.89% (0.66 to 0.89) | ss_3v0_m40c | schematic | ramp bench |
| hg_read_noise | at most 15 e- rms at 85 C, slow | 14.1 e- rms, an estimate | ss_3v0_m40c at 85 C | schematic, .noise plus sampled kT/C | noise bench |
| hg_gain_sigma | sigma/mean at most 2% | 0.32% | tt_3v3_27c, 30 seeds | schematic | column bench |
| column_offset_sigma | sigma at most 1 mV | 50 uV | tt_3v3_27c, 30 seeds | schematic | column bench |
| supply_power | at most 0.8 mW | 0.189 mW | tt_3v3_27c | schematic | column bench |
| buffer_phase_margin | at least 60 deg | 78.1 deg (78.1 to 96.0) | ff_3v6_85c | schematic | loop bench |
| model_agreement | at most 3% | not measured | | model not built | open |
| sequencer_bench, sequencer_reset_unknowns | no failure, no unknown | not measured | | logic bench not built | open |
| sequencer_routing, sequencer_setup_slack, sequencer_hold_slack | no violation, no negative slack | not measured | | flow not built | open |
| hg_read_noise_stretch (stretch) | at most 8 e- rms | 14.1 e- rms, missed | ss_3v0_m40c at 85 C | schematic | noise bench |
| range_ratio_stretch (stretch) | within 5% of typical | not measured; the column bench's ratio is 3.78 to 4.27 | | model not built | open |

Other figures of the same runs: C_G 4.39 fF and C_0 13.9 fF at 0.9 V
detector bias (ramp bench, tt, against budgets of 5.5 and 15 fF), low-gain
gain 2.04 uV/e- (column bench, tt), buffer unity-gain frequency 1.30 to
1.62 MHz and 1 V step settling to 0.1 mV in 1.8 to 2.2 us (loop bench), and
a gap of 498 ns between pre turning off and colr or cols turning on at every
corner (sequencer bench).

Not run yet: the crossings of the corners that the specification's ranges
allow (slow and cold, fast and hot at low supply, passives against
transistors), the model, the logic bench and flow, and the planted faults.
Each stands as a row in `signoff/pending`.

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. The
column is at `SIGNOFF OPEN`: what is open is in `signoff/pending`.

## Blocks

| Block | File | Ports |
|---|---|---|
| Pixel | spice/pixel.spice | int col rs rst_n lg_n vrst vdd vss |
| Column load | spice/column_load.spice | col vbn vbc vss |
| CDS stage | spice/cds.spice | col shr shr_n shs shs_n colr colr_n cols cols_n bus vdd vss |
| Bus precharge | spice/precharge.spice | bus pre pre_n vpre vdd vss |
| Output buffer | spice/buffer.spice | inp inn out vbp vdd vss |
| Bias | spice/bias.spice | iref vbn vbc vbp vdd vss |
| Level shifter | spice/level_shifter.spice | in out out_n vddd vdd vss |
| Column | spice/column.spice | out det vrst vpre iref vdd vddd vss, then rs_in rst_in shr_in shs_in colr_in cols_in pre_in lg_in at 1.2 V |
| Sequencer | rtl/sequencer.sv | clk rst_n start range; rs rst_n_pix shr shs colr cols pre lg |

The column holds 16 pixels with row 0 active and the other rows deselected
and held in reset, the load, the CDS stage, the precharge, the buffer, the
bias and eight level shifters, each behind one kit buffer cell
(sg13g2_buf_1). `det` is the bump of the active pixel.

## Sequence

The sequencer runs at 2 MHz (0.5 us a tick). A row takes 78 ticks, and the
range pin is latched when a row starts.

| Step | Ticks | Active signals |
|---|---|---|
| Reset | 1 to 2 | rs, rst_n low; pre, colr and cols in tick 2 to clear both holds to vpre |
| Reset sample | 3 to 10 | rs, shr |
| Integrate | 11 to 50 | rs |
| Signal sample | 51 to 58 | rs, shs |
| Read reset level | 59 to 68 | pre (59, with rs), all off (60), colr (61 to 68) |
| Read signal level | 69 to 78 | pre (69), all off (70), cols (71 to 78) |

The reset hold opens at the end of tick 10 and the signal hold at the end of
tick 58, so the CDS interval is 24 us. The output is read at the last tick
of each read step, and CDS is the reset level minus the signal level. The
tick with pre, colr and cols all off keeps the level shifters' edges from
connecting a held level to vpre. The clear in tick 2 makes each sample start
from the same hold level (see doc/design_notes.rst).

Under ngspice the sequencer runs in Icarus through d_cosim, wrapped in
`rtl/sequencer_cosim.sv` with one input vector (clk, rst_n, start, range from
bit 0) and one output vector (rs, rst_n_pix, shr, shs, colr, cols, pre, lg
from bit 0).

## Benches

| Bench | Deck | Figures |
|---|---|---|
| column | benches/column.spice | the whole column with the sequencer, six frames (high gain dark, 6 ke-, 2 ke-; low gain dark, 200 ke-, 60 ke-) at 100 kHz into 20 pF: pattern_error_pct, cg_hg_uv_e, offset_uv, power_mw |
| ramp | benches/ramp.spice | the low-gain chain in track mode at 0.9 V detector bias up to 600 ke-: full_well_ke, nonlinearity_pct; C_0 and C_G from a high-gain charge step (c0_ff, cg_ff) |
| noise | benches/noise.spice | .noise of the sampling and read configurations, CDS-weighted, plus sampled kT/C: read_noise_e (an estimate) and each share |
| loop | benches/loop.spice | the buffer in unity gain into 50 ohm and 20 pF: phase_margin_deg, ugf_mhz, settle_us |
| sequencer | benches/sequencer.spice | one row through d_cosim, kit buffers and level shifters: the time of every edge, the gap between pre and colr or cols |

The bench detector (benches/detector.spice) is a photocurrent source and a
SPICE diode with a 1 aA saturation current and CJO 12.0 fF, VJ 1.5 V, M 0.5,
which gives 9.5 fF at 0.9 V reverse bias and clamps once forward-biased. The
measurement code the benches call is the Python package `readout/`.

## Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 (with its Icarus d_cosim library), Icarus Verilog, the IHP
SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and
matplotlib, and make.

| Command | What it does |
|---|---|
| `make column` | runs the whole column at typical and writes doc/column_frames.png |
| `make test` | what CI runs: builds the sequencer, runs pytest, then `signoff run` on every configuration in signoff/ |
| `signoff sim signoff/readout.toml BENCH --corner tt_3v3_27c` | one bench at one corner while designing |

![Column output over the six frames](doc/column_frames.png)
