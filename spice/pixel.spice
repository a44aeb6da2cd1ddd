* Source-follower-per-detector pixel with hard reset and a switched low-gain capacitor

.subckt pixel int col rs rst_n lg_n vrst vdd vss

* Reset and range switch
* Both PMOS sit in one n-well tied to vrst, not vdd. The shared drain then has no
* bias at reset and leaks about 40 times less at 85 C, while int gains only 0.03 fF.
* The shared p+ drain (W x 0.38 um) is split in half between the two. A zero
* area on one of them makes the kit's PSP model return nan at the operating point.
* minimum size for the least overlap and junction on int
xreset int rst_n vrst vrst sg13_hv_pmos w=0.3u l=0.4u ng=1
+ ad=0.057p pd=0.68u as=0.102p ps=1.28u
* minimum size, its tens of kilohms still settle CLG within nanoseconds
xrange int lg_n lg vrst sg13_hv_pmos w=0.3u l=0.4u ng=1
+ ad=0.057p pd=0.68u as=0.102p ps=1.28u

* Low-gain capacitor, top plate on the switched side
* 5.1 um square, 39 fF of area plus 0.8 fF of edge
xclg lg vss cap_cmim w=5.1u l=5.1u

* Follower and row select
* The two share one uncontacted n+ diffusion, split in half between them.
* 2 um2 of gate keeps its 1/f noise near 6 e- over the CDS interval
xfollow vdd int source vss sg13_hv_nmos w=1.0u l=2.0u ng=1
+ ad=0.34p pd=2.68u as=0.19p ps=1.38u
* minimum length, width of the follower strip, drops a few millivolts at 1.5 uA
xselect source rs col vss sg13_hv_nmos w=1.0u l=0.45u ng=1
+ ad=0.19p pd=1.38u as=0.34p ps=2.68u

* Estimated wire loads
* Bump pad: an 8 um TopMetal2 square over substrate, 64 um2 at 3.2 aF/um2 plus
* 32 um of edge at 31 aF/um (the kit's extraction coefficients), about 1.2 fF.
xbump int vss cparasitic c=1.2f
* via stack from the pad and about 6 um of Metal2
xwire int vss cparasitic c=0.6f
* this pixel's 15 um of the Metal2 column line
xcolumn col vss cparasitic c=1.2f

.ends pixel
