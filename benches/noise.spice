* High-gain CDS read noise estimate from .noise plus sampled kT/C: the sampling and read
* configurations. The noise bench (benches/noise_bench.py) runs this deck after its own
* reset capture run, which sets the pedestal and the column level below.

* Supplies and references
vsupply vdd 0 {vdd}
vreset_source vrst_source 0 2.6
rreset vrst_source vrst 100
creset vrst 0 10p
vcommon_source com_source 0 1.7
rcommon com_source com 100
ccommon com 0 10p
vvpre_source vpre_source 0 0.5
* vpre_probe and iref_probe carry the supply transfers and are at 0 otherwise
vvpre_probe vpre_source vpre_drive dc 0 ac 0
rvpre vpre_drive vpre 100
cvpre vpre 0 10p
iref vdd iref 1u
rref vdd iref 100meg
cref vdd iref 1p
iref_probe vdd iref dc 0 ac 0
xbias iref vbn vbc vbp vdd 0 bias

* Static switch levels
von_source on_source 0 {vdd}
ron on_source on 1k
voff_source off_source 0 0
roff off_source off 1k

* Hold levels
* Floating nodes are held at their DC levels through 1 PH inductors from noiseless
* sources. The inductors are open at every analysed frequency (the LC corner is
* below 0.05 Hz), so no reset switch or solver conductance sets the noise there.
* The integration nodes of row 1 sit the reset pedestal above vrst, as they do
* after the reset, so the off reset PMOS leaks and makes its noise. The pedestal
* and the column level are those of the capture run at the same corner, just
* before the reset hold opens.
* The low-gain plates stay at vrst because they float on their MIM and do not
* follow the pedestal.
vnode_level node_level 0 {2.6 + pedestal}
vplate_level plate_level 0 2.6
vcolumn_level column_level 0 {column_v}

* Sampling: pixel (1,1) of the drawn tile selected, reset off, high gain, shr closed
* onto the reset hold. Row 1's other pixels are held and loaded the same way, with
* their detectors dark, and rows 0, 2 and 3 sit deselected in reset.
xsample_tile sample00 sample01 sample02 sample03 sample10 sample_int sample12 sample13
+ sample20 sample21 sample22 sample23 sample30 sample31 sample32 sample33
+ sample_col0 sample_col sample_col2 sample_col3 0 on 0 0 0 on 0 0 on vrst vdd 0 pixel_tile
xsample_detector sample_int com off detector
xsample_dark10 sample10 com off detector
xsample_dark12 sample12 com off detector
xsample_dark13 sample13 com off detector
lsample_int node_level sample_int 1e15
lsample_int10 node_level sample10 1e15
lsample_int12 node_level sample12 1e15
lsample_int13 node_level sample13 1e15
* Every low-gain plate floats behind its open range switch, so the noise bench holds
* each on plate_level too, named as the tile's netlist names them.
isample_probe 0 sample_int dc 0 ac 1
xsample_load sample_col vbn vbc 0 column_load
xsample_load0 sample_col0 vbn vbc 0 column_load
xsample_load2 sample_col2 vbn vbc 0 column_load
xsample_load3 sample_col3 vbn vbc 0 column_load
* cols and pre are closed only to give the signal hold a DC level
xsample_cds sample_col on off off on off on on off sample_bus vdd 0 cds
xsample_precharge sample_bus on off vpre vdd 0 precharge
xsample_bus sample_bus 0 cparasitic c=0.5p

* Read: reset hold on the bus through colr, buffer in unity gain
rread_column column_level read_col 1k
xread_cds read_col off on on off on off off on read_bus vdd 0 cds
xread_precharge read_bus off on vpre vdd 0 precharge
xread_bus read_bus 0 cparasitic c=0.5p
lread_bus column_level read_bus 1e15
iread_probe 0 read_bus dc 0 ac 1
xread_buffer read_bus read_out read_out vbp vdd 0 buffer
rread_package read_out read_pad 50
cread_pad read_pad 0 20p

* Precharge: bus on vpre, noise frozen when pre opens
rprecharge_column column_level precharge_col 1k
xprecharge_cds precharge_col on off on off off on off on precharge_bus vdd 0 cds
xprecharge_precharge precharge_bus on off vpre vdd 0 precharge
xprecharge_bus precharge_bus 0 cparasitic c=0.5p
iprecharge_probe 0 precharge_bus dc 0 ac 1
xprecharge_buffer precharge_bus precharge_out precharge_out vbp vdd 0 buffer
rprecharge_package precharge_out precharge_pad 50
cprecharge_pad precharge_pad 0 20p

* Bus alone, for the charge sharing of hold and bus
rshare_column column_level share_col 1k
xshare_cds share_col on off on off off on off on share_bus vdd 0 cds
xshare_precharge share_bus off on vpre vdd 0 precharge
xshare_bus share_bus 0 cparasitic c=0.5p
lshare_bus vpre_source share_bus 1e15
ishare_probe 0 share_bus dc 0 ac 1
xshare_buffer share_bus share_out share_out vbp vdd 0 buffer
rshare_package share_out share_pad 50
cshare_pad share_pad 0 20p

* rppd noise check, the buffer's nulling resistor on 1 uA
xrppd_check rppd_node 0 0 rppd w=1u l=24u b=0
irppd_check 0 rppd_node dc 1u ac 1

.control
set num_threads=1
set filetype=ascii
echo "# noise: the read noise from these spectra is an estimate, .noise plus sampled kT/C"

* node capacitance and gains at 1 kHz
ac lin 1 1k 1k
let omega = 2*pi*1k
let c0_ff = 1e15/(omega*mag(v(sample_int)))
let sample_gain = mag(v(xsample_cds.hr))/mag(v(sample_int))
let read_cap_pf = 1e12/(omega*mag(v(read_bus)))
let bus_cap_pf = 1e12/(omega*mag(v(share_bus)))
let buffer_gain = mag(v(read_pad))/mag(v(read_bus))
echo "c0_ff = $&c0_ff"
echo "sample_gain = $&sample_gain"
echo "read_cap_pf = $&read_cap_pf"
echo "bus_cap_pf = $&bus_cap_pf"
echo "buffer_gain = $&buffer_gain"

* spectra, each from 10 Hz and from 100 Hz
* Every noise run leaves a spectrum plot and then an integral plot, so the
* spectra are noise1, noise3 and so on.
noise v(xsample_cds.hr) isample_probe dec 20 10 2g 1
noise v(xsample_cds.hr) isample_probe dec 20 100 2g 1
noise v(read_pad) iread_probe dec 20 10 2g 1
noise v(read_pad) iread_probe dec 20 100 2g 1
noise v(precharge_bus) iprecharge_probe dec 20 1k 20g 1
setplot noise1
write noise_sample_10hz.raw
setplot noise3
write noise_sample_100hz.raw
setplot noise5
write noise_read_10hz.raw
setplot noise7
write noise_read_100hz.raw
setplot noise9
write noise_precharge.raw

* rppd resistance and its noise against 4kTR, and the level and leakage of int
op
let node_pedestal_mv = 1e3*(v(sample_int) - v(vrst))
let node_leak_fa = 1e15*i(lsample_int)
echo "node_pedestal_mv = $&node_pedestal_mv"
echo "node_leak_fa = $&node_leak_fa"
let rppd_ohm = v(rppd_node)/1u
echo "rppd_ohm = $&rppd_ohm"
noise v(rppd_node) irppd_check lin 1 1meg 1meg
setplot noise11
let rppd_psd = onoise_spectrum^2
echo "rppd_psd = $&rppd_psd"

* transfers from the reference current and from vpre, one at a time
alter isample_probe acmag=0
alter iread_probe acmag=0
alter iprecharge_probe acmag=0
alter ishare_probe acmag=0
alter irppd_check acmag=0
alter iref_probe acmag=1
ac dec 20 10 2g
write transfer_iref.raw v(xsample_cds.hr) v(read_pad) v(precharge_bus)
alter iref_probe acmag=0
alter vvpre_probe acmag=1
ac dec 20 10 2g
write transfer_vpre.raw v(xsample_cds.hr) v(read_pad) v(precharge_bus)

.endc
