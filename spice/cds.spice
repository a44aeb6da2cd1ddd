* CDS stage: reset and signal holds, read in turn onto the bus
.subckt cds col shr shr_n shs shs_n colr colr_n cols cols_n bus vdd vss

* Holds
* 73 um square, 8 pF: halves the sampled thermal noise of the follower, the load and the
* switches against 4 pF, and shares about 0.93 of the level with the 0.5 pF bus
xcr hr vss cap_cmim w=73u l=73u
* as xcr
xcs hs vss cap_cmim w=73u l=73u

* Reset sample, col to hr
* 1/0.5 um: small, since the hold settles through the pixel follower anyway
xnshr col shr hr vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2/0.5 um: twice the NMOS for hole mobility, to pass the top of the range
xpshr col shr_n hr vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5/0.5 um: half of xnshr, in antiphase, takes back the charge its half-channel leaves on the hold
xndshr hr shr_n hr vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1/0.5 um: half of xpshr, likewise
xpdshr hr shr hr vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Signal sample, col to hs
* as xnshr
xnshs col shs hs vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as xpshr
xpshs col shs_n hs vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as xndshr
xndshs hs shs_n hs vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* as xpdshr
xpdshs hs shs hs vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset level onto the bus
* The read switches keep their dummies on the hold side too. What they inject is the same
* at both reads, so it drops out of the difference.
* 2/0.5 um, twice the sample switch: the lower on-resistance spreads its noise beyond the
* buffer's bandwidth
xncolr hr colr bus vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4/0.5 um, twice xncolr for hole mobility
xpcolr hr colr_n bus vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half of xncolr, in antiphase
xndcolr hr colr_n hr vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half of xpcolr
xpdcolr hr colr hr vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Signal level onto the bus
* as xncolr
xncols hs cols bus vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as xpcolr
xpcols hs cols_n bus vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* as xndcolr
xndcols hs cols_n hs vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as xpdcolr
xpdcols hs cols hs vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends cds
