* Source-follower-per-detector pixel with hard reset and a switched low-gain capacitor

.subckt pixel int col rs rst_n lg_n vrst vdd vss

* Reset and range switch
* Both PMOS sit in one n-well tied to vrst, not vdd. After reset the shared
* drain then sits only the reset pedestal (about 60 mV) above its well, where a
* well on vdd would hold it 0.7 V reverse-biased and leak about 40 times more at
* 85 C. int gains only 0.03 fF.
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
* The two share one uncontacted n+ diffusion, split in half between them, and
* sit in an isolated p-well tied to it, so the follower has no body effect.
* 2 um2 of gate keeps its 1/f noise near 6 e- over the CDS interval
xfollow vdd int source source sg13_hv_nmos w=1.0u l=2.0u ng=1
+ ad=0.34p pd=2.68u as=0.19p ps=1.38u
* minimum length, width of the follower strip, drops a few millivolts at 1.5 uA
xselect source rs col source sg13_hv_nmos w=1.0u l=0.45u ng=1
+ ad=0.19p pd=1.38u as=0.34p ps=2.68u

* Isolated p-well
* The drawn p-well is 13.11 um2 with 16.16 um of edge, and its buried layer
* 26.97 um2 with 23.66 um of edge. The extraction holds neither junction, so
* they are given here as the layout has them.
xwell source vrst vss isolbox l=7.81u w=4.35u aw=13.11p pw=16.16u ab=26.97p pb=23.66u

* Wire loads of the drawn pixel
* Magic's capacitors on the nets of the tile's interior pixel (1,1), from the
* tile's extracted netlist (signoff extract signoff/tile.toml), each lumped
* onto the net it mostly reaches. int carries 4.55 fF in all: 2.48 fF to the
* follower's source through the guard under the pad and the isolated p-well
* under the gate's ends, 0.86 fF to the four neighbouring pads and 1.22 fF to
* the rails and lines. The column line carries 3.04 fF a pixel, 0.57 fF of it
* to the follower's source.
xint_guard int source cparasitic c=2.48f
xint_lg int lg cparasitic c=0.08f
xint_rails int vss cparasitic c=2.00f
xlg_switch lg lg_n cparasitic c=0.39f
xlg_guard lg source cparasitic c=0.32f
xlg_rails lg vss cparasitic c=2.68f
xsource_column source col cparasitic c=0.57f
xsource_rails source vss cparasitic c=6.10f
xcolumn col vss cparasitic c=2.47f

.ends pixel
