* Bias for the column load and the output buffer
.subckt bias iref vbn vbc vbp vdd vss

* Reference
* 4/4 um as two 2/4 um fingers, the unit of every NMOS mirror here at 0.5 uA a finger
xref iref vbn ref_tail vss sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Every NMOS mirror leg drops about 0.2 V on rppd under its source. This cuts the gm,
* and so the thermal and 1/f noise current, of the reference and the column load to
* less than half. 690 squares, about 140 kohm at 1 uA.
xrref ref_tail vss vss rppd w=0.5u l=345u b=0

* vbn line filter
* 80 squares, about 20 kohm: with the MIM below it filters edges coupled onto the vbn line
xrfilter iref vbn vss rppd w=0.5u l=40u b=0
* 66 um square, 6.5 pF: with the degenerated reference the vbn pole sits near 100 kHz, so
* the reference's thermal noise is mostly gone in the CDS band. A larger cap slows the bias
* start-up past the first row, because only the 1 uA reference charges it.
xcfilter vbn vss cap_cmim w=66u l=66u

* PMOS reference, 2 uA
* We leave this leg without a cascode on purpose. Cascoding it from vbc, which is itself
* fed from vbp, gives the bias a second operating point with no current at all.
* 8/4 um as four NMOS units: 2 uA from the 1 uA reference
xnp vbp vbn np_tail vss sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 345 squares, about 70 kohm at 2 uA
xrnp np_tail vss vss rppd w=0.5u l=172.5u b=0
* 8/2 um as two 4/2 um fingers, the unit of every PMOS source at 1 uA a finger
xpref vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 57.7 um square, 5 pF to vdd: the buffer's second stage copies this leg 16 times, so its noise
* above about 1 MHz is shunted here rather than reaching the output
xcvbp vbp vdd cap_cmim w=57.7u l=57.7u

* Cascode gate, 1 uA
* 4/2 um: one PMOS unit
xpc vbc vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1/10 um: weak enough that vbc sits about 0.3 V above the load cascode's gate-source voltage
xnc vbc vbc vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
