* Hold to bus sharing and buffer gain: a dark row and a row with a column step, read as the column does

* Supplies and references
vsupply vdd 0 {vdd}
vprecharge_source vpre_source 0 0.5
rprecharge vpre_source vpre 100
cprecharge vpre 0 10p
iref vdd iref 1u
rref vdd iref 100meg
cref vdd iref 1p
xbias iref vbn vbc vbp vdd 0 bias

* Column line from a source through 30 kohm, about the output resistance of the
* pixel follower, and the switch controls through 1 kohm (sources written with the run)
rcolumn col_source col 30k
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

xcds col shr shr_n shs shs_n colr colr_n cols cols_n bus vdd 0 cds
xprecharge bus pre pre_n vpre vdd 0 precharge
xbus bus 0 cparasitic c=0.5p
xbuffer bus out out vbp vdd 0 buffer
rpackage out pad 50
cpad pad 0 20p

.control
set num_threads=1
save v(pad) v(bus) v(colr) v(cols)
tran 20n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(pad) v(bus) v(colr) v(cols)
.endc
