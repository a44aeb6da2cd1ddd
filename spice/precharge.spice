* Bus precharge to vpre
.subckt precharge bus pre pre_n vpre vdd vss

* 1/0.5 um: it must settle only the 0.5 pF bus in one tick
xnpre vpre pre bus vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2/0.5 um: twice the NMOS for hole mobility
xppre vpre pre_n bus vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends precharge
