v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {column.sym} 0 0 0 0 {name=xcolumn}
C {pixel_tile.sym} 600 0 0 0 {name=xtile}
