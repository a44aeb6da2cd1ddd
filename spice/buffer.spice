* Output buffer, two-stage Miller op-amp used in unity gain
.subckt buffer inp inn out vbp vdd vss

* Tail
* 128/2 um as 32 units of the bias PMOS: 32 uA
xtail tail vbp vdd vdd sg13_hv_pmos w=128u l=2u ng=32 as=26.72p ad=24.32p ps=157.36u pd=140.16u

* Input pair
* The n-well is tied to the tail. Without the body effect the input range reaches 1.9 V at 3.0 V.
* 160/1 um: near weak inversion at 16 uA, for about twice the gm of the first pair at the same
* bandwidth, with the gate area for low 1/f noise
xin1 o1 inp tail tail sg13_hv_pmos w=160u l=1u ng=16 as=36.4p ad=30.4p ps=207.2u pd=166.08u
* as xin1
xin2 dn inn tail tail sg13_hv_pmos w=160u l=1u ng=16 as=36.4p ad=30.4p ps=207.2u pd=166.08u

* Mirror load
* 24/2 um: a low gate-source voltage keeps the pair saturated with its gates at 0.6 V
xmd dn dn sd vss sg13_hv_nmos w=24u l=2u ng=4 as=8.16p ad=4.56p ps=50.72u pd=25.52u
* as xmd
xmo o1 dn so vss sg13_hv_nmos w=24u l=2u ng=4 as=8.16p ad=4.56p ps=50.72u pd=25.52u
* 29 squares, about 7.5 kohm: degeneration cuts the mirror's share of the input noise
* and costs only 0.12 V of the pair's headroom at 0.6 V in
xrd sd vss vss rppd w=0.5u l=14.5u b=0
* as xrd
xro so vss vss rppd w=0.5u l=14.5u b=0

* Second stage
* 24/1 um: near weak inversion for gm2 at 32 uA
xdrv out o1 vss vss sg13_hv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* 128/2 um as 32 PMOS units: 32 uA, for gm2 above 0.26 mS and slewing 20 pF
xsrc out vbp vdd vdd sg13_hv_pmos w=128u l=2u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* Miller compensation
* 16 squares, about 4 kohm: above 1/gm2, so the zero sits in the left half-plane. A 6 kohm
* resistor left a slow doublet in the settling and more of its own noise at the output.
xrz o1 zc vss rppd w=1u l=16u b=0
* 141 um square, 30 pF: with twice the input gm the unity-gain frequency stays at 1.0 to 1.5 MHz,
* and the input pair's noise on both reads falls with 1/Cc. The bottom plate is on the output.
xcc zc out cap_cmim w=141.4u l=141.4u

.ends buffer
