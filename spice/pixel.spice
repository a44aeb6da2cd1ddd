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
* The two share one uncontacted n+ diffusion, split in half between them.
* 2 um2 of gate keeps its 1/f noise near 6 e- over the CDS interval
xfollow vdd int source vss sg13_hv_nmos w=1.0u l=2.0u ng=1
+ ad=0.34p pd=2.68u as=0.19p ps=1.38u
* minimum length, width of the follower strip, drops a few millivolts at 1.5 uA
xselect source rs col vss sg13_hv_nmos w=1.0u l=0.45u ng=1
+ ad=0.19p pd=1.38u as=0.34p ps=2.68u

* Wire loads of the drawn pixel
* Magic's capacitors on the nets of the tile's interior pixel (1,1), from the
* tile's extracted netlist (signoff extract signoff/tile.toml), each lumped
* onto the net it mostly reaches. int carries 4.56 fF in all: 2.08 fF to the
* follower's source through the guard under the pad, 0.86 fF to the four
* neighbouring pads and 1.62 fF to the rails and lines. The column line carries
* 2.97 fF a pixel, 0.42 fF of it to the follower's source.
xint_guard int source cparasitic c=2.08f
xint_lg int lg cparasitic c=0.08f
xint_rails int vss cparasitic c=2.40f
xlg_switch lg lg_n cparasitic c=0.39f
xlg_guard lg source cparasitic c=0.30f
xlg_rails lg vss cparasitic c=2.62f
xsource_column source col cparasitic c=0.42f
xsource_rails source vss cparasitic c=6.06f
xcolumn col vss cparasitic c=2.55f

.ends pixel
