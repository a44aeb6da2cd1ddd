Whole readout column with its sequencer: six frames in both ranges at 100 kHz into 20 pF

.include spice/column.spice
.include benches/detector.spice
.include benches/pixel_rows.spice

* Levels that the chip supplies. The interface sweeps set them with signoff's
* --at, and a later .param wins.
.param vrst_level=2.6 vpre_level=0.5 common_level=1.7 iref_current=1u load_cap=20p
.param detector_extra_cap=0

* supplies and references, ramped up in 2 us from zero
* The run starts from that power-up instead of an operating point, because at
* the low gmin that the integration node needs the operating point has no
* solution for the nodes that float behind open switches.
Vvdd vdd 0 pwl(0 0 2u {vdd})
Vvddd vddd 0 pwl(0 0 2u {vddd})
Vvrst vrst_src 0 pwl(0 0 2u {vrst_level})
Rvrst vrst_src vrst 100
Cvrst vrst 0 10p
Vvpre vpre_src 0 pwl(0 0 2u {vpre_level})
Rvpre vpre_src vpre 100
Cvpre vpre 0 10p
* reference current from vdd, with 100 Mohm and 1 pF of source impedance
Iref vdd iref {iref_current}
Rref vdd iref 100meg
Cref vdd iref 1p

* detector on pixel 0, 0.9 V below the reset rail
Vvcom com_src 0 pwl(0 0 2u {common_level})
Rvcom com_src com 100
Ccom com 0 10p
Xdet det com phot detector
* A larger detector for the capacitance check, as a fixed capacitor beside the
* junction. At 0 it adds nothing.
Cdet_extra det com {detector_extra_cap}

* Photocurrent pulses, one a frame, each wholly inside the integrate step
* (9.5 us to 25 us of its row) from 10 us to 22 us, with 100 ns edges. Rows
* start at 30.25 us + k * 43.5 us. The amplitudes give 0, 6, 2, 0, 200 and 60 ke-
* in 12 us at 1 nA per volt on phot.
Vphot phot_src 0 pwl(0 0
+ 83.75u 0 83.85u 0.080109 95.75u 0.080109 95.85u 0
+ 127.25u 0 127.35u 0.026703 139.25u 0.026703 139.35u 0
+ 214.25u 0 214.35u 2.670294 226.25u 2.670294 226.35u 0
+ 257.75u 0 257.85u 0.801088 269.75u 0.801088 269.85u 0)
Rphot phot_src phot 1k

* Sequencer inputs, all at vddd through 1 kohm
* The clock rises at 0.25 us + k * 0.5 us. Start is held from 30 us, so rows
* run back to back, and drops in the sixth row. The range pin turns to low gain
* in the third row and is latched at the start of the fourth. Both reads pins are
* low, so every row is a plain CDS row (N = 1). The first 30 us let the bias
* start up: the 6.5 pF on vbn charges from the 1 uA reference.
Vclk clk_src 0 pulse(0 {vddd} 250n 5n 5n 245n 500n)
Rclk clk_src clk_a 1k
Vreset reset_src 0 pwl(0 0 3u 0 3.005u {vddd})
Rreset reset_src reset_a 1k
Vstart start_src 0 pwl(0 0 30u 0 30.005u {vddd} 250u {vddd} 250.005u 0)
Rstart start_src start_a 1k
Vrange range_src 0 pwl(0 0 128u 0 128.005u {vddd})
Rrange range_src range_a 1k
Vreads0 reads0_src 0 0
Rreads0 reads0_src reads0_a 1k
Vreads1 reads1_src 0 0
Rreads1 reads1_src reads1_a 1k

Aadc [clk_a reset_a start_a range_a reads0_a reads1_a] [clk_d reset_d start_d range_d reads0_d reads1_d] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* bit order as in rtl/sequencer_cosim.sv
Aseq [clk_d reset_d start_d range_d reads0_d reads1_d] [rs_d rst_n_pix_d shr_d shs_d colr_d cols_d pre_d lg_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"]

Adac [rs_d rst_n_pix_d shr_d shs_d colr_d cols_d pre_d lg_d]
+ [rs_dac rst_dac shr_dac shs_dac colr_dac cols_dac pre_dac lg_dac] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n

Rrs rs_dac rs_in 1k
Rrst rst_dac rst_in 1k
Rshr shr_dac shr_in 1k
Rshs shs_dac shs_in 1k
Rcolr colr_dac colr_in 1k
Rcols cols_dac cols_in 1k
Rpre pre_dac pre_in 1k
Rlg lg_dac lg_in 1k

Xcolumn pad det vrst vpre iref vdd vddd 0
+ rs_in rst_in shr_in shs_in colr_in cols_in pre_in lg_in col column

* Further rows of an array on the column line, none in the column bench itself
* (make column-line sets further_rows with --at). They sit deselected and in
* reset as the column's own other rows do, with their range switches open as an
* idle row driver leaves them.
.param further_rows=0
.if (further_rows > 0)
Xfurther_rows further_int col 0 0 vdd vrst vdd 0 pixel_rows rows={further_rows}
.endif

* package, board and the 20 pF off-chip load
Rpackage pad out 50
Cload out 0 {load_cap}

* KLU takes the same steps as the default solver, in 5% less time on the typical
* run (column bench, tt_3v3_27c, extracted tile)
.option klu

.control
save v(out) v(phot) v(vdd) v(vddd) v(xcolumn.colr) v(xcolumn.cols) v(xcolumn.shr) v(xcolumn.shs) v(xcolumn.rs)
+ v(xcolumn.lg) v(vrst_src) v(vpre_src) v(det) v(vrst) v(com) i(Vvdd) i(Vvddd) i(Vvrst) i(Vvpre)
+ i(Vvcom) v(vpre) v(xcolumn.vbn) v(xcolumn.vbc) v(xcolumn.vbp) v(col)
* A 20 ns step moved no figure of the typical run by more than 0.05% (the
* dark offset by 1 uV) against a 5 ns step, in 60% of the time.
* At ss_3v0_m40c a 10 ns step moved the dark offset by 5 uV and a 100 ns step
* by 29 uV (column bench, extracted tile), so the step stays at 20 ns.
* The bridges and the sequencer make ngspice cut trtol from 7 to 1. At 2 the
* runs take about 8% fewer time points, and the reset pedestal moved by
* 0.19 mV at most and the dark offset by 2 uV (column bench at the three
* corners and one mismatch sample at tt, extracted tile).
set xtrtol=2
tran 20n 292u uic
set wr_singlescale
set wr_vecnames
wrdata column.txt v(out) v(phot) v(xcolumn.colr) v(xcolumn.cols) v(xcolumn.shr) v(xcolumn.shs)
+ v(xcolumn.rs) v(xcolumn.lg) v(vdd) v(vddd) v(vrst_src) v(vpre_src) v(det) v(vrst) v(com)
+ i(Vvdd) i(Vvddd) i(Vvrst) i(Vvpre) i(Vvcom) v(vpre) v(xcolumn.vbn) v(xcolumn.vbc) v(xcolumn.vbp)
+ v(col)
.endc
.end
