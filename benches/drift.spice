* Dark drift of the extracted tile's integration node from its own devices' leakage
.include spice/column_load.spice
.include spice/bias.spice
.include benches/detector.spice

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
xbias iref vbn vbc vbp vdd 0 bias

* Controls
* Row 1 leaves reset at 2 us and stays selected, in high gain, as through a long
* integration. Rows 0, 2 and 3 stay deselected and in reset, as in the column.
erow_source rs_source 0 vdd 0 1
rrow rs_source rs 1k
vrelease release 0 pwl(0 0 2u 0 2.05u 1)
breset_n_source rst_n_source 0 v=v(vdd)*v(release)
rreset_n rst_n_source rst_n 1k
vhigh_gain_ramp high_gain_ramp 0 pwl(0 0 0.5u 0 0.55u 1)
bhigh_gain_source hg_n_source 0 v=v(vdd)*v(high_gain_ramp)
rhigh_gain hg_n_source hg_n 1k
voff off 0 0

* 2000 e- (0.2 nA for 1.6 us) into pixel (1,1) after the drift, for C_0
vstep_source step_source 0 pwl(0 0 12.005m 0 12.00501m 0.2 12.00661m 0.2 12.00662m 0)
rstep step_source step 1k

xtile int00 int01 int02 int03 int10 int11 int12 int13
+ int20 int21 int22 int23 int30 int31 int32 int33
+ col0 col1 col2 col3 off rs off off off rst_n off off
+ hg_n vrst vdd 0 pixel_tile
xload0 col0 vbn vbc 0 column_load
xload1 col1 vbn vbc 0 column_load
xload2 col2 vbn vbc 0 column_load
xload3 col3 vbn vbc 0 column_load

* Detectors as their junction capacitance alone, 9.4 fF at the 0.93 V reverse bias
* after reset and the 0.3 fF bump, so the drift is the readout's own. The diode's dark
* current is measured apart on the probe below.
cdetector00 int00 com 9.7f
cdetector01 int01 com 9.7f
cdetector02 int02 com 9.7f
cdetector03 int03 com 9.7f
cdetector10 int10 com 9.7f
cdetector11 int11 com 9.7f
cdetector12 int12 com 9.7f
cdetector13 int13 com 9.7f
cdetector20 int20 com 9.7f
cdetector21 int21 com 9.7f
cdetector22 int22 com 9.7f
cdetector23 int23 com 9.7f
cdetector30 int30 com 9.7f
cdetector31 int31 com 9.7f
cdetector32 int32 com 9.7f
cdetector33 int33 com 9.7f
gstep int11 com step 0 1n

* A known current onto the floating node, off unless --at injected_aa sets it, to show
* what the transient resolves
.param injected_aa=0
vinjected injected_level 0 {injected_aa}
ginjected int11 com injected_level 0 1e-18

* Bench detector at the same reverse bias, for its own dark current
vdark_bias dark_bump 0 {2.6 + pedestal}
xdark dark_bump com off detector

* Held copy of the tile for the leakage at DC
* ngspice's transient does not resolve a current of a few attoamperes on a floating
* node at reltol=1e-4 (make drift injects 10 aA to show it), and tighter tolerances did
* not cure it. The held copy gives the node's leakage from the operating point instead. Row 1 is selected and out of reset, rows
* 0, 2 and 3 are in reset, and every floating node is held through 1 Mohm at its level
* after the reset: the integration nodes of row 1 at the pedestal above vrst, 31.5 mV
* as in the column bench at tt, and every low-gain plate at vrst. The current in
* vheld11 is the leakage of pixel (1,1), and it drops well under 1 nV on the 1 Mohm.
.param pedestal = 31.5m
von_source on_source 0 {vdd}
ron on_source on 1k
vnode_level node_level 0 {2.6 + pedestal}
vplate_level plate_level 0 2.6
xheld held00 held01 held02 held03 held10 held11 held12 held13
+ held20 held21 held22 held23 held30 held31 held32 held33
+ held_col0 held_col1 held_col2 held_col3 off on off off off on off off
+ on vrst vdd 0 pixel_tile
xheld_load0 held_col0 vbn vbc 0 column_load
xheld_load1 held_col1 vbn vbc 0 column_load
xheld_load2 held_col2 vbn vbc 0 column_load
xheld_load3 held_col3 vbn vbc 0 column_load
cheld10 held10 com 9.7f
cheld11 held11 com 9.7f
cheld12 held12 com 9.7f
cheld13 held13 com 9.7f
rheld11 node_level held11_probe 1meg
vheld11 held11_probe held11 0
rheld10 node_level held10 1meg
rheld12 node_level held12 1meg
rheld13 node_level held13 1meg
rplate00 plate_level xheld.xp00_lg 1meg
rplate01 plate_level xheld.xp01_lg 1meg
rplate02 plate_level xheld.xp02_lg 1meg
rplate03 plate_level xheld.xp03_lg 1meg
rplate10 plate_level xheld.xp10_lg 1meg
rplate11 plate_level xheld.xp11_lg 1meg
rplate12 plate_level xheld.xp12_lg 1meg
rplate13 plate_level xheld.xp13_lg 1meg
rplate20 plate_level xheld.xp20_lg 1meg
rplate21 plate_level xheld.xp21_lg 1meg
rplate22 plate_level xheld.xp22_lg 1meg
rplate23 plate_level xheld.xp23_lg 1meg
rplate30 plate_level xheld.xp30_lg 1meg
rplate31 plate_level xheld.xp31_lg 1meg
rplate32 plate_level xheld.xp32_lg 1meg
rplate33 plate_level xheld.xp33_lg 1meg

.control
set num_threads=1
save v(int11) v(step) v(node_level) v(vrst_source) i(vdark_bias) i(vheld11)

* Leakage at DC, at the configured gmin and 1000 times lower. The two must agree,
* or gmin would be part of what is measured.
* The figures are kept as control variables, because each analysis opens a plot of its own.
op
let held = i(vheld11)/1.602177e-19
let pedestal = 1e3*(v(node_level)-v(vrst_source))
set held_e_s = $&held
set pedestal_mv = $&pedestal
option gmin=1e-21
op
let held = i(vheld11)/1.602177e-19
let detector = -i(vdark_bias)/1.602177e-19
set held_low_e_s = $&held
set detector_e_s = $&detector
option gmin=1e-18

* Drift of the floating node over 10 ms, and C_0 from the charge step
tran 1u 12.02m 0 10u
meas tran node_2ms find v(int11) at=2m
meas tran node_7ms find v(int11) at=7m
meas tran node_12ms find v(int11) at=12m
meas tran step_before find v(int11) at=12.004m
meas tran step_after find v(int11) at=12.015m
meas tran step_integral integ v(step) from=12.004m to=12.015m
let c0 = step_integral*1n/(step_before-step_after)
let c0_ff = 1e15*c0
let transient_e_s = -(node_12ms-node_2ms)/10m*c0/1.602177e-19
let transient_early_e_s = -(node_7ms-node_2ms)/5m*c0/1.602177e-19
let transient_late_e_s = -(node_12ms-node_7ms)/5m*c0/1.602177e-19
let level_mv = 1e3*(node_2ms-2.6)
let drift_mv_s = 1e3*$held_e_s*1.602177e-19/c0
echo "dark_e_s = $held_e_s"
echo "gmin_low_dark_e_s = $held_low_e_s"
echo "pedestal_mv = $pedestal_mv"
echo "drift_mv_s = $&drift_mv_s"
echo "c0_ff = $&c0_ff"
echo "transient_e_s = $&transient_e_s"
echo "transient_early_e_s = $&transient_early_e_s"
echo "transient_late_e_s = $&transient_late_e_s"
echo "level_mv = $&level_mv"
echo "detector_dark_e_s = $detector_e_s"

* The held copy again, at the level that the floating node took after its own release
let level_v = node_2ms
alter vnode_level dc=$&level_v
op
let held = i(vheld11)/1.602177e-19
set held_level_e_s = $&held
echo "held_at_level_e_s = $held_level_e_s"
.endc
.end
