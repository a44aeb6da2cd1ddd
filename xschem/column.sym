v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path column.sym]]/../spice/column.spice])"
}
V {}
S {}
E {}
L 4 -140 -200 140 -200 {}
L 4 140 -200 140 100 {}
L 4 140 100 -140 100 {}
L 4 -140 100 -140 -200 {}
L 4 140 -180 160 -180 {}
B 5 157.5 -182.5 162.5 -177.5 {name=out dir=out}
T {out} 135 -186 0 1 0.2 0.2 {}
L 4 -160 -180 -140 -180 {}
B 5 -162.5 -182.5 -157.5 -177.5 {name=det dir=inout}
T {det} -135 -186 0 0 0.2 0.2 {}
L 4 -160 -160 -140 -160 {}
B 5 -162.5 -162.5 -157.5 -157.5 {name=vrst dir=in}
T {vrst} -135 -166 0 0 0.2 0.2 {}
L 4 -160 -140 -140 -140 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=vpre dir=in}
T {vpre} -135 -146 0 0 0.2 0.2 {}
L 4 -160 -120 -140 -120 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=iref dir=in}
T {iref} -135 -126 0 0 0.2 0.2 {}
L 4 140 -100 160 -100 {}
B 5 157.5 -102.5 162.5 -97.5 {name=vdd dir=inout}
T {vdd} 135 -106 0 1 0.2 0.2 {}
L 4 140 -80 160 -80 {}
B 5 157.5 -82.5 162.5 -77.5 {name=vddd dir=inout}
T {vddd} 135 -86 0 1 0.2 0.2 {}
L 4 140 80 160 80 {}
B 5 157.5 77.5 162.5 82.5 {name=vss dir=inout}
T {vss} 135 74 0 1 0.2 0.2 {}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=rs_in dir=in}
T {rs_in} -135 -86 0 0 0.2 0.2 {}
L 4 -160 -60 -140 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=rst_in dir=in}
T {rst_in} -135 -66 0 0 0.2 0.2 {}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=shr_in dir=in}
T {shr_in} -135 -46 0 0 0.2 0.2 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=shs_in dir=in}
T {shs_in} -135 -26 0 0 0.2 0.2 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=colr_in dir=in}
T {colr_in} -135 -6 0 0 0.2 0.2 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=cols_in dir=in}
T {cols_in} -135 14 0 0 0.2 0.2 {}
L 4 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=pre_in dir=in}
T {pre_in} -135 34 0 0 0.2 0.2 {}
L 4 -160 60 -140 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=lg_in dir=in}
T {lg_in} -135 54 0 0 0.2 0.2 {}
L 4 140 -140 160 -140 {}
B 5 157.5 -142.5 162.5 -137.5 {name=col dir=inout}
T {col} 135 -146 0 1 0.2 0.2 {}
T {@symname} -40 -230 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.25 0.25 {}
