* Column load, cascoded NMOS sink
.subckt column_load col vbn vbc vss

* 6/4 um as three 2/4 um fingers of the bias reference unit: 1.5 uA from its 1 uA
xsink mid vbn tail vss sg13_hv_nmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* 460 squares, about 95 kohm: 0.2 V at 1.5 uA as in every mirror leg of the bias. The sink
* then keeps only about 0.1 V across it at ss, -40 C, still five thermal voltages, in
* return for about 40% less noise from the load and the reference on the holds.
xdegen tail vss vss rppd w=0.5u l=230u b=0
* 4/2 um: wide to stay saturated with col down to 0.35 V, long for output resistance
xcascode col vbc mid vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends column_load
