Logic path of one row, from the sequencer under d_cosim to the level-shifted control lines

Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* Bench inputs
* The clock rises at 0.25 us + k * 0.5 us. Start rises half a tick before the edge at
* 2.25 us and falls a tick later, so exactly one row runs. Range drops during
* integration to show that lg keeps its latched value. Both reads pins are low, so
* the row is a plain CDS row (N = 1).
Vclk clk_src 0 pulse(0 {vddd} 250n 5n 5n 245n 500n)
Rclk clk_src clk_a 1k
Vrst rst_src 0 pwl(0 0 1u 0 1.005u {vddd})
Rrst rst_src rst_a 1k
Vstart start_src 0 pwl(0 0 2u 0 2.005u {vddd} 3u {vddd} 3.005u 0)
Rstart start_src start_a 1k
Vrange range_src 0 pwl(0 0 1.5u 0 1.505u {vddd} 10u {vddd} 10.005u 0)
Rrange range_src range_a 1k
Vreads0 reads0_src 0 0
Rreads0 reads0_src reads0_a 1k
Vreads1 reads1_src 0 0
Rreads1 reads1_src reads1_a 1k

* Threshold at mid-supply, with no band in between, because an unknown state on the
* clock would give Icarus two rising edges per cycle
Aadc [clk_a rst_a start_a range_a reads0_a reads1_a] [clk_d rst_d start_d range_d reads0_d reads1_d] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* Sequencer, bit order as in rtl/sequencer_cosim.sv
Aseq [clk_d rst_d start_d range_d reads0_d reads1_d] [rs_d rst_n_pix_d shr_d shs_d colr_d cols_d pre_d lg_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"]

Adac [rs_d rst_n_pix_d shr_d shs_d colr_d cols_d pre_d lg_d]
+ [rs_dac rst_n_pix_dac shr_dac shs_dac colr_dac cols_dac pre_dac lg_dac] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n

* Kit buffers on vddd
Rrs_in rs_dac rs_buf_in 1k
Rrst_n_pix_in rst_n_pix_dac rst_n_pix_buf_in 1k
Rshr_in shr_dac shr_buf_in 1k
Rshs_in shs_dac shs_buf_in 1k
Rcolr_in colr_dac colr_buf_in 1k
Rcols_in cols_dac cols_buf_in 1k
Rpre_in pre_dac pre_buf_in 1k
Rlg_in lg_dac lg_buf_in 1k
Xbuf_rs rs_l rs_buf_in vddd 0 sg13g2_buf_1
Xbuf_rst_n_pix rst_n_pix_l rst_n_pix_buf_in vddd 0 sg13g2_buf_1
Xbuf_shr shr_l shr_buf_in vddd 0 sg13g2_buf_1
Xbuf_shs shs_l shs_buf_in vddd 0 sg13g2_buf_1
Xbuf_colr colr_l colr_buf_in vddd 0 sg13g2_buf_1
Xbuf_cols cols_l cols_buf_in vddd 0 sg13g2_buf_1
Xbuf_pre pre_l pre_buf_in vddd 0 sg13g2_buf_1
Xbuf_lg lg_l lg_buf_in vddd 0 sg13g2_buf_1

* Level shifters
Xls_rs rs_l rs rs_n vddd vdd 0 level_shifter
Xls_rst_n rst_n_pix_l rst_n rst vddd vdd 0 level_shifter
Xls_shr shr_l shr shr_n vddd vdd 0 level_shifter
Xls_shs shs_l shs shs_n vddd vdd 0 level_shifter
Xls_colr colr_l colr colr_n vddd vdd 0 level_shifter
Xls_cols cols_l cols cols_n vddd vdd 0 level_shifter
Xls_pre pre_l pre pre_n vddd vdd 0 level_shifter
Xls_lg lg_l lg lg_n vddd vdd 0 level_shifter

* Estimated loads
* pixel gates of a 16-pixel column and its line on rs, rst_n and lg_n
Xc_rs rs 0 cparasitic c=50f
Xc_rst_n rst_n 0 cparasitic c=50f
Xc_lg_n lg_n 0 cparasitic c=50f
* transmission-gate gates and wire on both polarities of each switch line
Xc_shr shr 0 cparasitic c=20f
Xc_shr_n shr_n 0 cparasitic c=20f
Xc_shs shs 0 cparasitic c=20f
Xc_shs_n shs_n 0 cparasitic c=20f
Xc_colr colr 0 cparasitic c=20f
Xc_colr_n colr_n 0 cparasitic c=20f
Xc_cols cols 0 cparasitic c=20f
Xc_cols_n cols_n 0 cparasitic c=20f
Xc_pre pre 0 cparasitic c=20f
Xc_pre_n pre_n 0 cparasitic c=20f
* unused polarities, wire only
Xc_rs_n rs_n 0 cparasitic c=5f
Xc_rst rst 0 cparasitic c=5f
Xc_lg lg 0 cparasitic c=5f

.control
save v(rs) v(rst_n) v(shr) v(shr_n) v(shs) v(colr) v(colr_n) v(cols) v(cols_n) v(pre) v(pre_n)
+ v(lg) v(lg_n) v(rs_l) v(shr_l) v(shs_n) v(rs_n) v(vdd) v(vddd) i(Vvdd) i(Vvddd)
tran 1n 46.5u

* Thresholds
let half = v(vdd)[0] / 2
let half_logic = v(vddd)[0] / 2

* Row start
meas tran t0 when v(rs)=$&half rise=1
let row_from = t0 - 0.1u
* past the hold clear of tick 2
let read_from = t0 + 1.2u
let row_to = t0 + 43.6u

* Edges of each line
* Every edge is searched from just before the row, because the d_cosim outputs read 0
* for the first few ns of the run and pulse rst_n low at time zero.
meas tran rs_off when v(rs)=$&half fall=1 td=$&row_from
meas tran rst_n_on when v(rst_n)=$&half fall=1 td=$&row_from
meas tran rst_n_off when v(rst_n)=$&half rise=1 td=$&row_from
meas tran shr_on when v(shr)=$&half rise=1 td=$&row_from
meas tran shr_off when v(shr)=$&half fall=1 td=$&row_from
meas tran shs_on when v(shs)=$&half rise=1 td=$&row_from
meas tran shs_off when v(shs)=$&half fall=1 td=$&row_from
meas tran pre_on when v(pre)=$&half rise=1 td=$&read_from
meas tran pre_off when v(pre)=$&half fall=1 td=$&read_from
meas tran pre2_on when v(pre)=$&half rise=2 td=$&read_from
meas tran pre2_off when v(pre)=$&half fall=2 td=$&read_from
meas tran colr_on when v(colr)=$&half rise=1 td=$&read_from
meas tran colr_off when v(colr)=$&half fall=1 td=$&read_from
meas tran cols_on when v(cols)=$&half rise=1 td=$&read_from
meas tran cols_off when v(cols)=$&half fall=1 td=$&read_from
meas tran lg_on when v(lg_n)=$&half fall=1 td=$&row_from
meas tran lg_off when v(lg_n)=$&half rise=1 td=$&row_from

* Hold clear of tick 2, on both polarities of its switches
meas tran clear_pre_off when v(pre)=$&half fall=1 td=$&row_from
meas tran clear_pre_n_off when v(pre_n)=$&half rise=1 td=$&row_from
meas tran clear_colr_off when v(colr)=$&half fall=1 td=$&row_from
meas tran clear_colr_n_off when v(colr_n)=$&half rise=1 td=$&row_from
meas tran clear_cols_off when v(cols)=$&half fall=1 td=$&row_from
meas tran clear_cols_n_off when v(cols_n)=$&half rise=1 td=$&row_from

* Switch overlap at the precharge hand-over
meas tran pre_n_off when v(pre_n)=$&half rise=1 td=$&read_from
meas tran pre2_n_off when v(pre_n)=$&half rise=2 td=$&read_from
meas tran colr_n_on when v(colr_n)=$&half fall=1 td=$&read_from
meas tran cols_n_on when v(cols_n)=$&half fall=1 td=$&read_from

* Level shifter delay and skew on a 50 fF line (rs) and a 20 fF line (shr)
meas tran rs_in_rise when v(rs_l)=$&half_logic rise=1 td=$&row_from
meas tran rs_in_fall when v(rs_l)=$&half_logic fall=1 td=$&row_from
meas tran shr_in_rise when v(shr_l)=$&half_logic rise=1 td=$&row_from
meas tran shr_in_fall when v(shr_l)=$&half_logic fall=1 td=$&row_from
meas tran shr_n_on when v(shr_n)=$&half fall=1 td=$&row_from
meas tran shr_n_off when v(shr_n)=$&half rise=1 td=$&row_from
meas tran shs_n_on when v(shs_n)=$&half fall=1 td=$&row_from
meas tran rs_n_on when v(rs_n)=$&half fall=1 td=$&row_from

* Supply energy over the row, from just before it begins to just after it ends
meas tran charge_vdd integ i(Vvdd) from=$&row_from to=$&row_to
meas tran charge_vddd integ i(Vvddd) from=$&row_from to=$&row_to

* Times from the start of the row
let rs_off_us = (rs_off - t0) * 1e6
let rst_n_on_us = (rst_n_on - t0) * 1e6
let rst_n_off_us = (rst_n_off - t0) * 1e6
let shr_on_us = (shr_on - t0) * 1e6
let shr_open_us = (shr_off - t0) * 1e6
let shs_on_us = (shs_on - t0) * 1e6
let shs_open_us = (shs_off - t0) * 1e6
let pre_on_us = (pre_on - t0) * 1e6
let pre_off_us = (pre_off - t0) * 1e6
let colr_on_us = (colr_on - t0) * 1e6
let colr_off_us = (colr_off - t0) * 1e6
let pre2_on_us = (pre2_on - t0) * 1e6
let pre2_off_us = (pre2_off - t0) * 1e6
let cols_on_us = (cols_on - t0) * 1e6
let cols_off_us = (cols_off - t0) * 1e6
let lg_on_us = (lg_on - t0) * 1e6
let lg_off_us = (lg_off - t0) * 1e6

* Largest distance of any edge from its tick boundary
compose measured values $&rs_off_us $&rst_n_on_us $&rst_n_off_us $&shr_on_us $&shr_open_us
+ $&shs_on_us $&shs_open_us $&pre_on_us $&pre_off_us $&colr_on_us $&colr_off_us
+ $&pre2_on_us $&pre2_off_us $&cols_on_us $&cols_off_us $&lg_on_us $&lg_off_us
compose ideal values 34.0 0 3.5 1.0 9.5 25.0 33.5 33.5 34.0 34.5 38.5 38.5 39.0 39.5 43.5 0 43.5
let tick_error_ns = vecmax(abs(measured - ideal)) * 1e3

* Precharge hand-over, from the later pre edge to the earlier colr or cols edge
let colr_first = (colr_on + colr_n_on - abs(colr_on - colr_n_on)) / 2
let cols_first = (cols_on + cols_n_on - abs(cols_on - cols_n_on)) / 2
let pre_last = (pre_off + pre_n_off + abs(pre_off - pre_n_off)) / 2
let pre2_last = (pre2_off + pre2_n_off + abs(pre2_off - pre2_n_off)) / 2
let pre_colr_gap_ns = (colr_first - pre_last) * 1e9
let pre_cols_gap_ns = (cols_first - pre2_last) * 1e9

* Reset release to the nearest edge of any other line, either polarity
compose other_edges values $&t0 $&rs_n_on $&rs_off $&shr_on $&shr_n_on $&shr_off $&shr_n_off
+ $&shs_on $&shs_n_on $&shs_off $&clear_pre_off $&clear_pre_n_off $&clear_colr_off
+ $&clear_colr_n_off $&clear_cols_off $&clear_cols_n_off $&pre_on $&pre_off $&colr_on $&colr_off
+ $&lg_on $&lg_off
let reset_release_gap_ns = vecmin(abs(other_edges - rst_n_off)) * 1e9

* Delays and skew
let ls_rs_rise_ns = (t0 - rs_in_rise) * 1e9
let ls_rs_fall_ns = (rs_off - rs_in_fall) * 1e9
let ls_shr_rise_ns = (shr_on - shr_in_rise) * 1e9
let ls_shr_fall_ns = (shr_off - shr_in_fall) * 1e9
let ls_skew_on_ns = (shr_n_on - shr_on) * 1e9
let ls_skew_off_ns = (shr_n_off - shr_off) * 1e9

* Power at one row every 43.5 us
let row_power_vdd_uw = -charge_vdd * v(vdd)[0] / 43.5u * 1e6
let row_power_vddd_uw = -charge_vddd * v(vddd)[0] / 43.5u * 1e6

echo "rs_off_us = $&rs_off_us"
echo "rst_n_on_us = $&rst_n_on_us"
echo "rst_n_off_us = $&rst_n_off_us"
echo "shr_on_us = $&shr_on_us"
echo "shr_open_us = $&shr_open_us"
echo "shs_on_us = $&shs_on_us"
echo "shs_open_us = $&shs_open_us"
echo "pre_on_us = $&pre_on_us"
echo "pre_off_us = $&pre_off_us"
echo "colr_on_us = $&colr_on_us"
echo "colr_off_us = $&colr_off_us"
echo "pre2_on_us = $&pre2_on_us"
echo "pre2_off_us = $&pre2_off_us"
echo "cols_on_us = $&cols_on_us"
echo "cols_off_us = $&cols_off_us"
echo "lg_on_us = $&lg_on_us"
echo "lg_off_us = $&lg_off_us"
echo "tick_error_ns = $&tick_error_ns"
echo "reset_release_gap_ns = $&reset_release_gap_ns"
echo "pre_colr_gap_ns = $&pre_colr_gap_ns"
echo "pre_cols_gap_ns = $&pre_cols_gap_ns"
echo "ls_rs_rise_ns = $&ls_rs_rise_ns"
echo "ls_rs_fall_ns = $&ls_rs_fall_ns"
echo "ls_shr_rise_ns = $&ls_shr_rise_ns"
echo "ls_shr_fall_ns = $&ls_shr_fall_ns"
echo "ls_skew_on_ns = $&ls_skew_on_ns"
echo "ls_skew_off_ns = $&ls_skew_off_ns"
echo "row_power_vdd_uw = $&row_power_vdd_uw"
echo "row_power_vddd_uw = $&row_power_vddd_uw"
.endc

.end
