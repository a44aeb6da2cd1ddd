* Integration-node capacitance of the extracted tile's interior pixel (1,1)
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
* Reset and range are closed at t = 0, so the operating point finds the
* low-gain capacitors driven rather than floating. Row 1 leaves reset at 2 us
* and stays selected, and rows 0, 2 and 3 stay in reset, as in the column.
* The controls follow the supply, which the runs below step.
erow_source rs_source 0 vdd 0 1
rrow rs_source rs 1k
vrelease release 0 pwl(0 0 2u 0 2.05u 1)
breset_n_source rst_n_source 0 v=v(vdd)*v(release)
rreset_n rst_n_source rst_n 1k
vhigh_gain_ramp high_gain_ramp 0 pwl(0 0 0.5u 0 0.55u 1)
bhigh_gain_source hg_n_source 0 v=v(vdd)*v(high_gain_ramp)
rhigh_gain hg_n_source hg_n 1k
voff off 0 0

* High-gain charge step, 2000 e- (0.2 nA for 1.6 us) from 5 us
vstep_source step_source 0 pwl(0 0 5u 0 5.01u 0.2 6.61u 0.2 6.62u 0)
rstep step_source step 1k

xbias iref vbn vbc vbp vdd 0 bias

* Tile with a detector on every pixel and a load on every column
xprobe probe00 probe01 probe02 probe03 probe10 probe11 probe12 probe13
+ probe20 probe21 probe22 probe23 probe30 probe31 probe32 probe33
+ col_probe0 col_probe1 col_probe2 col_probe3 off rs off off off rst_n off off
+ hg_n vrst vdd 0 pixel_tile
xprobe_detector00 probe00 com off detector
xprobe_detector01 probe01 com off detector
xprobe_detector02 probe02 com off detector
xprobe_detector03 probe03 com off detector
xprobe_detector10 probe10 com off detector
xprobe_detector11 probe11 com step detector
xprobe_detector12 probe12 com off detector
xprobe_detector13 probe13 com off detector
xprobe_detector20 probe20 com off detector
xprobe_detector21 probe21 com off detector
xprobe_detector22 probe22 com off detector
xprobe_detector23 probe23 com off detector
xprobe_detector30 probe30 com off detector
xprobe_detector31 probe31 com off detector
xprobe_detector32 probe32 com off detector
xprobe_detector33 probe33 com off detector
xprobe_load0 col_probe0 vbn vbc 0 column_load
xprobe_load1 col_probe1 vbn vbc 0 column_load
xprobe_load2 col_probe2 vbn vbc 0 column_load
xprobe_load3 col_probe3 vbn vbc 0 column_load

* The same tile without the detector on pixel (1,1), the same charge injected directly
xbare bare00 bare01 bare02 bare03 bare10 bare11 bare12 bare13
+ bare20 bare21 bare22 bare23 bare30 bare31 bare32 bare33
+ col_bare0 col_bare1 col_bare2 col_bare3 off rs off off off rst_n off off
+ hg_n vrst vdd 0 pixel_tile
xbare_detector00 bare00 com off detector
xbare_detector01 bare01 com off detector
xbare_detector02 bare02 com off detector
xbare_detector03 bare03 com off detector
xbare_detector10 bare10 com off detector
xbare_detector12 bare12 com off detector
xbare_detector13 bare13 com off detector
xbare_detector20 bare20 com off detector
xbare_detector21 bare21 com off detector
xbare_detector22 bare22 com off detector
xbare_detector23 bare23 com off detector
xbare_detector30 bare30 com off detector
xbare_detector31 bare31 com off detector
xbare_detector32 bare32 com off detector
xbare_detector33 bare33 com off detector
gbare bare11 com step 0 1n
xbare_load0 col_bare0 vbn vbc 0 column_load
xbare_load1 col_bare1 vbn vbc 0 column_load
xbare_load2 col_bare2 vbn vbc 0 column_load
xbare_load3 col_bare3 vbn vbc 0 column_load

.control
set num_threads=1
save v(probe11) v(bare11) v(col_probe1) v(step) v(vdd)

* The corner's own supply and temperature first, then the four extremes of the
* specification's range at the corner's process. c0_ff and cg_ff are the largest.
set c0_worst = 0
set cg_worst = 0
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
  meas tran probe_before find v(probe11) at=4.9u
  meas tran probe_after find v(probe11) at=8u
  meas tran bare_before find v(bare11) at=4.9u
  meas tran bare_after find v(bare11) at=8u
  meas tran column_before find v(col_probe1) at=4.9u
  meas tran column_after find v(col_probe1) at=8u
  meas tran step_integral integ v(step) from=4.5u to=8u
  let step_charge = step_integral*1n
  let c0 = 1e15*step_charge/(probe_before-probe_after)
  let cg = 1e15*step_charge/(bare_before-bare_after)
  let supply = v(vdd)[0]
  echo "condition $run: $&supply V, c0 $&c0 fF, cg $&cg fF"
  if $run = 0
    let follower_gain = (column_before-column_after)/(probe_before-probe_after)
    let detector_bias_v = probe_before-1.7
    echo "follower_gain = $&follower_gain"
    echo "detector_bias_v = $&detector_bias_v"
  end
  if c0 > $c0_worst
    set c0_worst = $&c0
  end
  if cg > $cg_worst
    set cg_worst = $&cg
  end
end
echo "c0_ff = $c0_worst"
echo "cg_ff = $cg_worst"
.endc
.end
