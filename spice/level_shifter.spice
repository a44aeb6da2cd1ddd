* Level shifter from vddd logic to vdd, both polarities out
.subckt level_shifter in out out_n vddd vdd vss

* Input inverter on vddd
* 1 um: drives only the gate of XMN2, under 1 ns at ss, -40 C, 1.08 V
XMNI in_n in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2 um: the hv PMOS has only about 0.3 V of overdrive at vddd 1.08 V and -40 C
XMPI in_n in vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Pull-downs
* 4 um at minimum L: with only vddd 1.08 V on its gate it must still sink well over what XMP1 sources at 3.6 V, ss, -40 C
XMN1 core in vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4 um: the same for the other side
XMN2 core_n in_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cross-coupled pair
* 0.5/1.5 um: long so it loses to XMN1, still lifts the core node in about 1 ns
XMP1 core core_n vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5/1.5 um: the same for the other side
XMP2 core_n core vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output inverters
* The core nodes then see only about 5 fF, and the 20 to 50 fF line loads get their own drive.
* 1 um: falls in about 1 ns into 50 fF
XMNO out core vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2 um: twice the NMOS, for hole mobility
XMPO out core vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 um: as XMNO
XMNON out_n core_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2 um: as XMPO
XMPON out_n core_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends level_shifter
