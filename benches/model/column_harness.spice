* Column with its detector, supplies and logic inputs, for the reset and frames runs

* Supplies and references
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vvrst vrst_src 0 2.6
Rvrst vrst_src vrst 100
Cvrst vrst 0 10p
Vvpre vpre_src 0 0.5
Rvpre vpre_src vpre 100
Cvpre vpre 0 10p
Iref vdd iref 1u
Rref vdd iref 100meg
Cref vdd iref 1p

* Detector on the active pixel, 0.9 V below the reset rail
Vvcom com_src 0 1.7
Rvcom com_src com 100
Ccom com 0 10p
Xdet det com phot detector
Rphot phot_src phot 1k

* Logic inputs at vddd through 1 kohm (sources written with the run)
Rrs rs_src rs_in 1k
Rrst rst_n_pix_src rst_in 1k
Rshr shr_src shr_in 1k
Rshs shs_src shs_in 1k
Rcolr colr_src colr_in 1k
Rcols cols_src cols_in 1k
Rpre pre_src pre_in 1k
Rlg lg_src lg_in 1k

Xcolumn pad det vrst vpre iref vdd vddd 0
+ rs_in rst_in shr_in shs_in colr_in cols_in pre_in lg_in col column

* package, board and the 20 pF off-chip load
Rpackage pad out 50
Cload out 0 20p
