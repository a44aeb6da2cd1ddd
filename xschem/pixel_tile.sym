v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path pixel_tile.sym]]/../spice/pixel_tile.spice])"
}
V {}
S {}
E {}
L 4 -140 -320 140 -320 {}
L 4 140 -320 140 120 {}
L 4 140 120 -140 120 {}
L 4 -140 120 -140 -320 {}
L 4 -160 -300 -140 -300 {}
B 5 -162.5 -302.5 -157.5 -297.5 {name=int00 dir=inout}
T {int00} -135 -306 0 0 0.2 0.2 {}
L 4 -160 -280 -140 -280 {}
B 5 -162.5 -282.5 -157.5 -277.5 {name=int01 dir=inout}
T {int01} -135 -286 0 0 0.2 0.2 {}
L 4 -160 -260 -140 -260 {}
B 5 -162.5 -262.5 -157.5 -257.5 {name=int02 dir=inout}
T {int02} -135 -266 0 0 0.2 0.2 {}
L 4 -160 -240 -140 -240 {}
B 5 -162.5 -242.5 -157.5 -237.5 {name=int03 dir=inout}
T {int03} -135 -246 0 0 0.2 0.2 {}
L 4 -160 -220 -140 -220 {}
B 5 -162.5 -222.5 -157.5 -217.5 {name=int10 dir=inout}
T {int10} -135 -226 0 0 0.2 0.2 {}
L 4 -160 -200 -140 -200 {}
B 5 -162.5 -202.5 -157.5 -197.5 {name=int11 dir=inout}
T {int11} -135 -206 0 0 0.2 0.2 {}
L 4 -160 -180 -140 -180 {}
B 5 -162.5 -182.5 -157.5 -177.5 {name=int12 dir=inout}
T {int12} -135 -186 0 0 0.2 0.2 {}
L 4 -160 -160 -140 -160 {}
B 5 -162.5 -162.5 -157.5 -157.5 {name=int13 dir=inout}
T {int13} -135 -166 0 0 0.2 0.2 {}
L 4 -160 -140 -140 -140 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=int20 dir=inout}
T {int20} -135 -146 0 0 0.2 0.2 {}
L 4 -160 -120 -140 -120 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=int21 dir=inout}
T {int21} -135 -126 0 0 0.2 0.2 {}
L 4 -160 -100 -140 -100 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=int22 dir=inout}
T {int22} -135 -106 0 0 0.2 0.2 {}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=int23 dir=inout}
T {int23} -135 -86 0 0 0.2 0.2 {}
L 4 -160 -60 -140 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=int30 dir=inout}
T {int30} -135 -66 0 0 0.2 0.2 {}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=int31 dir=inout}
T {int31} -135 -46 0 0 0.2 0.2 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=int32 dir=inout}
T {int32} -135 -26 0 0 0.2 0.2 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=int33 dir=inout}
T {int33} -135 -6 0 0 0.2 0.2 {}
L 4 140 -300 160 -300 {}
B 5 157.5 -302.5 162.5 -297.5 {name=col0 dir=inout}
T {col0} 135 -306 0 1 0.2 0.2 {}
L 4 140 -280 160 -280 {}
B 5 157.5 -282.5 162.5 -277.5 {name=col1 dir=inout}
T {col1} 135 -286 0 1 0.2 0.2 {}
L 4 140 -260 160 -260 {}
B 5 157.5 -262.5 162.5 -257.5 {name=col2 dir=inout}
T {col2} 135 -266 0 1 0.2 0.2 {}
L 4 140 -240 160 -240 {}
B 5 157.5 -242.5 162.5 -237.5 {name=col3 dir=inout}
T {col3} 135 -246 0 1 0.2 0.2 {}
L 4 140 -200 160 -200 {}
B 5 157.5 -202.5 162.5 -197.5 {name=rs0 dir=in}
T {rs0} 135 -206 0 1 0.2 0.2 {}
L 4 140 -180 160 -180 {}
B 5 157.5 -182.5 162.5 -177.5 {name=rs1 dir=in}
T {rs1} 135 -186 0 1 0.2 0.2 {}
L 4 140 -160 160 -160 {}
B 5 157.5 -162.5 162.5 -157.5 {name=rs2 dir=in}
T {rs2} 135 -166 0 1 0.2 0.2 {}
L 4 140 -140 160 -140 {}
B 5 157.5 -142.5 162.5 -137.5 {name=rs3 dir=in}
T {rs3} 135 -146 0 1 0.2 0.2 {}
L 4 140 -100 160 -100 {}
B 5 157.5 -102.5 162.5 -97.5 {name=rst_n0 dir=in}
T {rst_n0} 135 -106 0 1 0.2 0.2 {}
L 4 140 -80 160 -80 {}
B 5 157.5 -82.5 162.5 -77.5 {name=rst_n1 dir=in}
T {rst_n1} 135 -86 0 1 0.2 0.2 {}
L 4 140 -60 160 -60 {}
B 5 157.5 -62.5 162.5 -57.5 {name=rst_n2 dir=in}
T {rst_n2} 135 -66 0 1 0.2 0.2 {}
L 4 140 -40 160 -40 {}
B 5 157.5 -42.5 162.5 -37.5 {name=rst_n3 dir=in}
T {rst_n3} 135 -46 0 1 0.2 0.2 {}
L 4 140 0 160 0 {}
B 5 157.5 -2.5 162.5 2.5 {name=lg_n dir=in}
T {lg_n} 135 -6 0 1 0.2 0.2 {}
L 4 140 40 160 40 {}
B 5 157.5 37.5 162.5 42.5 {name=vrst dir=inout}
T {vrst} 135 34 0 1 0.2 0.2 {}
L 4 140 60 160 60 {}
B 5 157.5 57.5 162.5 62.5 {name=vdd dir=inout}
T {vdd} 135 54 0 1 0.2 0.2 {}
L 4 140 100 160 100 {}
B 5 157.5 97.5 162.5 102.5 {name=vss dir=inout}
T {vss} 135 94 0 1 0.2 0.2 {}
T {@symname} -50 -350 0 0 0.3 0.3 {}
T {@name} -50 125 0 0 0.25 0.25 {}
