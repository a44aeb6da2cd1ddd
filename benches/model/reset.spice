* Reset level of the drawn pixel (0,0) with its detector, through the reset sample

* The reset PMOS opens on the same clock edge that closes the reset sample onto a
* hold cleared to vpre. The column line is dragged down, the follower's gate takes
* the node with it while the reset is still partly on, and the node settles above
* vrst. This level sets the detector's bias for the rest of the row.

* Supplies and references
vsupply vdd 0 {vdd}
vreset_source vrst_source 0 2.6
rreset vrst_source vrst 100
creset vrst 0 10p
vcommon_source com_source 0 1.7
rcommon com_source com 100
ccommon com 0 10p
vprecharge_source vpre_source 0 0.5
rprecharge vpre_source vpre 100
cprecharge vpre 0 10p
iref vdd iref 1u
rref vdd iref 100meg
cref vdd iref 1p
vdark dark 0 0

* Controls through 1 kohm (sources written with the run)
rrs rs_src rs 1k
rrst rst_src rst_n 1k
rlg_n lg_n_src lg_n 1k
rshr shr_src shr 1k
rshs shs_src shs 1k
rpre pre_src pre 1k
rcolr colr_src colr 1k
rcols cols_src cols 1k
rshr_n shr_n_src shr_n 1k
rshs_n shs_n_src shs_n 1k
rpre_n pre_n_src pre_n 1k
rcolr_n colr_n_src colr_n 1k
rcols_n cols_n_src cols_n 1k

* Rows 1 to 3 of the tile sit deselected in reset, as in the column
xtile int bare01 bare02 bare03 bare10 bare11 bare12 bare13
+ bare20 bare21 bare22 bare23 bare30 bare31 bare32 bare33
+ col col1 col2 col3 rs 0 0 0 rst_n 0 0 0 lg_n vrst vdd 0 pixel_tile
xdetector int com dark detector
xload col vbn vbc 0 column_load
xload1 col1 vbn vbc 0 column_load
xload2 col2 vbn vbc 0 column_load
xload3 col3 vbn vbc 0 column_load
xbias iref vbn vbc vbp vdd 0 bias
xcds col shr shr_n shs shs_n colr colr_n cols cols_n bus vdd 0 cds
xprecharge bus pre pre_n vpre vdd 0 precharge
xbus bus 0 cparasitic c=0.5p
xbuffer bus out out vbp vdd 0 buffer
rpackage out pad 50
cpad pad 0 20p

.control
set num_threads=1
save v(int) v(col)
tran 5n $&stop_time
meas tran reset_level find v(int) at=$&sample_time
meas tran column_level find v(col) at=$&sample_time
echo "reset_level = $&reset_level"
echo "column_level = $&column_level"
.endc
