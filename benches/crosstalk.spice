* Charge sharing from the extracted tile's pixel (1,1) onto its four nearest neighbours
.include benches/detector.spice
.include spice/column_load.spice
.include spice/bias.spice

* Supplies and references
vsupply vdd 0 {vdd}
vreset_source vrst_source 0 2.6
rreset vrst_source vrst 100
creset vrst 0 10p
vcommon_source com_source 0 1.7
rcommon com_source com 100
ccommon com 0 10p
iref vdd iref 1u
rref vdd iref 100meg
cref vdd iref 1p

* Controls
* Every row leaves reset at 2 us. Each neighbour is read in a tile of its own
* whose selected row is the neighbour's, as during the neighbour's own
* integration and samples, and pixel (1,1) takes the same step in every tile.
* With row 1 selected instead, the column line of pixel (1,1) would reach the
* pixels above and below it through their floating guards, a disturbance that
* their next reset clears before they are read.
erow_source rs_source 0 vdd 0 1
rrow rs_source rs 1k
vrelease release 0 pwl(0 0 2u 0 2.05u 1)
breset_n_source rst_n_source 0 v=v(vdd)*v(release)
rreset_n rst_n_source rst_n 1k
vhigh_gain_ramp high_gain_ramp 0 pwl(0 0 0.5u 0 0.55u 1)
bhigh_gain_source hg_n_source 0 v=v(vdd)*v(high_gain_ramp)
rhigh_gain hg_n_source hg_n 1k
voff off 0 0

* Charge step on pixel (1,1), 10000 e- (1 nA for 1.6 us) from 5 us
vstep_source step_source 0 pwl(0 0 5u 0 5.01u 1 6.61u 1 6.62u 0)
rstep step_source step 1k

xbias iref vbn vbc vbp vdd 0 bias

* Tile with row 1 selected, a detector on every pixel and a load on every column
xrow1 row1_00 row1_01 row1_02 row1_03 row1_10 row1_11 row1_12 row1_13
+ row1_20 row1_21 row1_22 row1_23 row1_30 row1_31 row1_32 row1_33
+ row1_col0 row1_col1 row1_col2 row1_col3 off rs off off rst_n rst_n rst_n rst_n
+ hg_n vrst vdd 0 pixel_tile
xrow1_detector00 row1_00 com off detector
xrow1_detector01 row1_01 com off detector
xrow1_detector02 row1_02 com off detector
xrow1_detector03 row1_03 com off detector
xrow1_detector10 row1_10 com off detector
xrow1_detector11 row1_11 com step detector
xrow1_detector12 row1_12 com off detector
xrow1_detector13 row1_13 com off detector
xrow1_detector20 row1_20 com off detector
xrow1_detector21 row1_21 com off detector
xrow1_detector22 row1_22 com off detector
xrow1_detector23 row1_23 com off detector
xrow1_detector30 row1_30 com off detector
xrow1_detector31 row1_31 com off detector
xrow1_detector32 row1_32 com off detector
xrow1_detector33 row1_33 com off detector
xrow1_load0 row1_col0 vbn vbc 0 column_load
xrow1_load1 row1_col1 vbn vbc 0 column_load
xrow1_load2 row1_col2 vbn vbc 0 column_load
xrow1_load3 row1_col3 vbn vbc 0 column_load

* Tile with row 0 selected, a detector on every pixel and a load on every column
xrow0 row0_00 row0_01 row0_02 row0_03 row0_10 row0_11 row0_12 row0_13
+ row0_20 row0_21 row0_22 row0_23 row0_30 row0_31 row0_32 row0_33
+ row0_col0 row0_col1 row0_col2 row0_col3 rs off off off rst_n rst_n rst_n rst_n
+ hg_n vrst vdd 0 pixel_tile
xrow0_detector00 row0_00 com off detector
xrow0_detector01 row0_01 com off detector
xrow0_detector02 row0_02 com off detector
xrow0_detector03 row0_03 com off detector
xrow0_detector10 row0_10 com off detector
xrow0_detector11 row0_11 com step detector
xrow0_detector12 row0_12 com off detector
xrow0_detector13 row0_13 com off detector
xrow0_detector20 row0_20 com off detector
xrow0_detector21 row0_21 com off detector
xrow0_detector22 row0_22 com off detector
xrow0_detector23 row0_23 com off detector
xrow0_detector30 row0_30 com off detector
xrow0_detector31 row0_31 com off detector
xrow0_detector32 row0_32 com off detector
xrow0_detector33 row0_33 com off detector
xrow0_load0 row0_col0 vbn vbc 0 column_load
xrow0_load1 row0_col1 vbn vbc 0 column_load
xrow0_load2 row0_col2 vbn vbc 0 column_load
xrow0_load3 row0_col3 vbn vbc 0 column_load

* Tile with row 2 selected, a detector on every pixel and a load on every column
xrow2 row2_00 row2_01 row2_02 row2_03 row2_10 row2_11 row2_12 row2_13
+ row2_20 row2_21 row2_22 row2_23 row2_30 row2_31 row2_32 row2_33
+ row2_col0 row2_col1 row2_col2 row2_col3 off off rs off rst_n rst_n rst_n rst_n
+ hg_n vrst vdd 0 pixel_tile
xrow2_detector00 row2_00 com off detector
xrow2_detector01 row2_01 com off detector
xrow2_detector02 row2_02 com off detector
xrow2_detector03 row2_03 com off detector
xrow2_detector10 row2_10 com off detector
xrow2_detector11 row2_11 com step detector
xrow2_detector12 row2_12 com off detector
xrow2_detector13 row2_13 com off detector
xrow2_detector20 row2_20 com off detector
xrow2_detector21 row2_21 com off detector
xrow2_detector22 row2_22 com off detector
xrow2_detector23 row2_23 com off detector
xrow2_detector30 row2_30 com off detector
xrow2_detector31 row2_31 com off detector
xrow2_detector32 row2_32 com off detector
xrow2_detector33 row2_33 com off detector
xrow2_load0 row2_col0 vbn vbc 0 column_load
xrow2_load1 row2_col1 vbn vbc 0 column_load
xrow2_load2 row2_col2 vbn vbc 0 column_load
xrow2_load3 row2_col3 vbn vbc 0 column_load

.control
set num_threads=1
save v(row1_11) v(row1_10) v(row1_12) v(row0_11) v(row0_01) v(row2_11) v(row2_21) v(vdd)
* The corner's own supply and temperature first, then the four extremes of the
* specification's range at the corner's process. The figures are of the run with
* the largest neighbour.
set worst = 0
foreach run 0 1 2 3 4
  if $run = 1
    option temp=-40
    alter vsupply dc=3.0
  end
  if $run = 2
    alter vsupply dc=3.6
  end
  if $run = 3
    option temp=85
    alter vsupply dc=3.0
  end
  if $run = 4
    alter vsupply dc=3.6
  end
  tran 10n 8.5u 0 20n
  meas tran row1_before_11 find v(row1_11) at=4.9u
  meas tran row1_after_11 find v(row1_11) at=8u
  meas tran row1_before_10 find v(row1_10) at=4.9u
  meas tran row1_after_10 find v(row1_10) at=8u
  meas tran row1_before_12 find v(row1_12) at=4.9u
  meas tran row1_after_12 find v(row1_12) at=8u
  meas tran row0_before_11 find v(row0_11) at=4.9u
  meas tran row0_after_11 find v(row0_11) at=8u
  meas tran row0_before_01 find v(row0_01) at=4.9u
  meas tran row0_after_01 find v(row0_01) at=8u
  meas tran row2_before_11 find v(row2_11) at=4.9u
  meas tran row2_after_11 find v(row2_11) at=8u
  meas tran row2_before_21 find v(row2_21) at=4.9u
  meas tran row2_after_21 find v(row2_21) at=8u
  let int10_pct = 100*(row1_after_10-row1_before_10)/(row1_after_11-row1_before_11)
  let int12_pct = 100*(row1_after_12-row1_before_12)/(row1_after_11-row1_before_11)
  let int01_pct = 100*(row0_after_01-row0_before_01)/(row0_after_11-row0_before_11)
  let int21_pct = 100*(row2_after_21-row2_before_21)/(row2_after_11-row2_before_11)
  * Largest magnitude, so a neighbour pulled the other way counts too
  let neighbour_max_pct = abs(int01_pct)
  if abs(int10_pct) > neighbour_max_pct
    let neighbour_max_pct = abs(int10_pct)
  end
  if abs(int12_pct) > neighbour_max_pct
    let neighbour_max_pct = abs(int12_pct)
  end
  if abs(int21_pct) > neighbour_max_pct
    let neighbour_max_pct = abs(int21_pct)
  end
  let step_mv = 1000*(row1_before_11-row1_after_11)
  let supply = v(vdd)[0]
  echo "condition $run: $&supply V, neighbours $&int01_pct $&int10_pct $&int12_pct $&int21_pct %"
  if neighbour_max_pct > $worst
    set worst = $&neighbour_max_pct
    set int01 = $&int01_pct
    set int10 = $&int10_pct
    set int12 = $&int12_pct
    set int21 = $&int21_pct
    set step = $&step_mv
  end
end
echo "int01_pct = $int01"
echo "int10_pct = $int10"
echo "int12_pct = $int12"
echo "int21_pct = $int21"
echo "step_mv = $step"
echo "neighbour_max_pct = $worst"
.endc
.end
