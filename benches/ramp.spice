* Low-gain ramp to full well, and the high-gain node capacitance
.include benches/detector.spice

* Levels that the chip supplies, set by the interface sweeps with signoff's --at
.param vrst_level=2.6 vpre_level=0.5 common_level=1.7
.csparam common_level={common_level}

* Supplies and references
vsupply vdd 0 {vdd}
vreset_source vrst_source 0 {vrst_level}
rreset vrst_source vrst 100
creset vrst 0 10p
vcommon_source com_source 0 {common_level}
rcommon com_source com 100
ccommon com 0 10p
vprecharge_source vpre_source 0 {vpre_level}
rprecharge vpre_source vpre 100
cprecharge vpre 0 10p
iref vdd iref 1u
rref vdd iref 100meg
cref vdd iref 1p

* Controls
* Reset, range and the signal hold are closed at t = 0, so the operating point
* finds every capacitor node driven instead of floating.
vrow_source rs_source 0 {vdd}
rrow rs_source rs 1k
vreset_n_source rst_n_source 0 pwl(0 0 2u 0 2.05u {vdd})
rreset_n rst_n_source rst_n 1k
vlow_gain_source lg_n_source 0 0
rlow_gain lg_n_source lg_n 1k
vhigh_gain_source hg_n_source 0 pwl(0 0 0.5u 0 0.55u {vdd})
rhigh_gain hg_n_source hg_n 1k
von_source on_source 0 {vdd}
ron on_source on 1k
voff_source off_source 0 0
roff off_source off 1k
vfree_source free_source 0 pwl(0 {vdd} 1u {vdd} 1.05u 0)
rfree free_source free 1k
vfree_n_source free_n_source 0 pwl(0 0 1u 0 1.05u {vdd})
rfree_n free_n_source free_n 1k

* High-gain charge step, 2000 e- (0.2 nA for 1.6 us) from 5 us
vstep_source step_source 0 pwl(0 0 5u 0 5.01u 0.2 6.61u 0.2 6.62u 0)
rstep step_source step 1k

* Low-gain ramp, 1 nA from 10 us for exactly 600 ke- (96.131 us)
vramp_source ramp_source 0 pwl(0 0 10u 0 10.01u 1 106.131u 1 106.141u 0)
rramp ramp_source ramp 1k

* Bias
xbias iref vbn vbc vbp vdd 0 bias

* High-gain probe: pixel (1,1) of one drawn tile, with the bench detector on
* every pixel, row 1 selected and the other rows held in reset
xprobe_tile probe00 probe01 probe02 probe03 probe10 node_probe probe12 probe13
+ probe20 probe21 probe22 probe23 probe30 probe31 probe32 probe33
+ col_probe0 col_probe col_probe2 col_probe3 0 on 0 0 0 rst_n 0 0 hg_n vrst vdd 0 pixel_tile
xprobe_detector node_probe com step detector
xprobe_dark00 probe00 com 0 detector
xprobe_dark01 probe01 com 0 detector
xprobe_dark02 probe02 com 0 detector
xprobe_dark03 probe03 com 0 detector
xprobe_dark10 probe10 com 0 detector
xprobe_dark12 probe12 com 0 detector
xprobe_dark13 probe13 com 0 detector
xprobe_dark20 probe20 com 0 detector
xprobe_dark21 probe21 com 0 detector
xprobe_dark22 probe22 com 0 detector
xprobe_dark23 probe23 com 0 detector
xprobe_dark30 probe30 com 0 detector
xprobe_dark31 probe31 com 0 detector
xprobe_dark32 probe32 com 0 detector
xprobe_dark33 probe33 com 0 detector
xprobe_load col_probe vbn vbc 0 column_load
xprobe_load0 col_probe0 vbn vbc 0 column_load
xprobe_load2 col_probe2 vbn vbc 0 column_load
xprobe_load3 col_probe3 vbn vbc 0 column_load

* Pixel (1,1) of a second tile without its detector takes the same charge
* directly, for C_G alone
xbare_tile bare00 bare01 bare02 bare03 bare10 node_bare bare12 bare13
+ bare20 bare21 bare22 bare23 bare30 bare31 bare32 bare33
+ col_bare0 col_bare col_bare2 col_bare3 0 on 0 0 0 rst_n 0 0 hg_n vrst vdd 0 pixel_tile
gbare node_bare com step 0 1n
xbare_load col_bare vbn vbc 0 column_load
xbare_load0 col_bare0 vbn vbc 0 column_load
xbare_load2 col_bare2 vbn vbc 0 column_load
xbare_load3 col_bare3 vbn vbc 0 column_load

* Low-gain chain in track mode, on pixel (1,1) of a third tile
xtile chain00 chain01 chain02 chain03 chain10 int chain12 chain13
+ chain20 chain21 chain22 chain23 chain30 chain31 chain32 chain33
+ col_chain0 col col_chain2 col_chain3 0 rs 0 0 0 rst_n 0 0 lg_n vrst vdd 0 pixel_tile
xdetector int com ramp detector
xload col vbn vbc 0 column_load
xload0 col_chain0 vbn vbc 0 column_load
xload2 col_chain2 vbn vbc 0 column_load
xload3 col_chain3 vbn vbc 0 column_load
xcds col on off free free_n on off free free_n bus vdd 0 cds
xprecharge bus off on vpre vdd 0 precharge
xbus bus 0 cparasitic c=0.5p
xbuffer bus out out vbp vdd 0 buffer
rpackage out pad 50
cpad pad 0 20p

.control
set num_threads=1
save v(node_probe) v(node_bare) v(col_probe) v(int) v(out) v(step) v(ramp)
tran 20n 106.5u 0 50n

* high-gain node capacitance from the 2000 e- step
meas tran probe_before find v(node_probe) at=4.9u
meas tran probe_after find v(node_probe) at=8u
meas tran bare_before find v(node_bare) at=4.9u
meas tran bare_after find v(node_bare) at=8u
meas tran column_before find v(col_probe) at=4.9u
meas tran column_after find v(col_probe) at=8u
meas tran step_integral integ v(step) from=4.5u to=8u
let step_charge = step_integral*1n
let c0_ff = 1e15*step_charge/(probe_before-probe_after)
let cg_ff = 1e15*step_charge/(bare_before-bare_after)
let follower_gain = (column_before-column_after)/(probe_before-probe_after)
let detector_bias_v = probe_before-common_level
echo "c0_ff = $&c0_ff"
echo "cg_ff = $&cg_ff"
echo "follower_gain = $&follower_gain"
echo "detector_bias_v = $&detector_bias_v"

* low-gain ramp for the post script
let charge = integ(v(ramp))*1n/1.602176634e-19
set wr_singlescale
set wr_vecnames
wrdata ramp.txt charge v(out) v(int)
.endc
.end
