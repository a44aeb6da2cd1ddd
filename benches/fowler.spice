Whole readout column in Fowler-4 against plain CDS: a dark and a charge frame in each mode

.include spice/column.spice
.include benches/detector.spice

* supplies and references, ramped up in 2 us from zero, as in the column bench
Vvdd vdd 0 pwl(0 0 2u {vdd})
Vvddd vddd 0 pwl(0 0 2u {vddd})
Vvrst vrst_src 0 pwl(0 0 2u 2.6)
Rvrst vrst_src vrst 100
Cvrst vrst 0 10p
Vvpre vpre_src 0 pwl(0 0 2u 0.5)
Rvpre vpre_src vpre 100
Cvpre vpre 0 10p
Iref vdd iref 1u
Rref vdd iref 100meg
Cref vdd iref 1p

* detector on pixel 0, 0.9 V below the reset rail
Vvcom com_src 0 pwl(0 0 2u 1.7)
Rvcom com_src com 100
Ccom com 0 10p
Xdet det com phot detector

* Photocurrent pulses of 6 ke- in 12 us, each wholly inside its row's integrate step
* Rows start at 30.25 us and 73.75 us (plain CDS, 43.5 us each), then at 117.25 us
* and 214.75 us (Fowler-4, 97.5 us each). The integrate step spans 9.5 us to 25 us
* of a plain row and 36.5 us to 52 us of a Fowler-4 row.
Vphot phot_src 0 pwl(0 0
+ 83.75u 0 83.85u 0.080109 95.75u 0.080109 95.85u 0
+ 252.75u 0 252.85u 0.080109 264.75u 0.080109 264.85u 0)
Rphot phot_src phot 1k

* Sequencer inputs, all at vddd through 1 kohm
* High gain throughout. reads turns to 2 (N = 4) in the second row and is latched
* at the start of the third. Start drops in the fourth row.
Vclk clk_src 0 pulse(0 {vddd} 250n 5n 5n 245n 500n)
Rclk clk_src clk_a 1k
Vreset reset_src 0 pwl(0 0 3u 0 3.005u {vddd})
Rreset reset_src reset_a 1k
Vstart start_src 0 pwl(0 0 30u 0 30.005u {vddd} 250u {vddd} 250.005u 0)
Rstart start_src start_a 1k
Vrange range_src 0 0
Rrange range_src range_a 1k
Vreads0 reads0_src 0 0
Rreads0 reads0_src reads0_a 1k
Vreads1 reads1_src 0 pwl(0 0 90u 0 90.005u {vddd})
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

* package, board and the 20 pF off-chip load
Rpackage pad out 50
Cload out 0 20p

.option klu

.control
save v(out) v(phot) v(xcolumn.colr) v(xcolumn.cols) v(xcolumn.shr) v(xcolumn.shs) v(xcolumn.rs) v(det)
* step and trtol as in the column bench
set xtrtol=2
tran 20n 313u uic
set wr_singlescale
set wr_vecnames
wrdata fowler.txt v(out) v(phot) v(xcolumn.colr) v(xcolumn.cols) v(xcolumn.shr) v(xcolumn.shs)
+ v(xcolumn.rs) v(det)
.endc
.end
