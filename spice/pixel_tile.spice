* Pixel tile: 4 x 4 pixels at 15 um pitch, as drawn by layout/pixel_tile.py

* One drawn pixel, devices only
.subckt tile_pixel int col rs rst_n lg_n vrst vdd vss
* The two PMOS share their p+ drain on int and sit in one n-well on vrst.
xreset int rst_n vrst vrst sg13_hv_pmos w=0.3u l=0.4u ng=1
+ ad=0.057p pd=0.68u as=0.102p ps=1.28u
xrange int lg_n lg vrst sg13_hv_pmos w=0.3u l=0.4u ng=1
+ ad=0.057p pd=0.68u as=0.102p ps=1.28u
xclg lg vss cap_cmim w=5.1u l=5.1u
* The follower and row select share their middle diffusion.
xfollow vdd int source vss sg13_hv_nmos w=1.0u l=2.0u ng=1
+ ad=0.34p pd=2.68u as=0.19p ps=1.38u
xselect source rs col vss sg13_hv_nmos w=1.0u l=0.45u ng=1
+ ad=0.19p pd=1.38u as=0.34p ps=2.68u
.ends tile_pixel

.subckt pixel_tile int00 int01 int02 int03 int10 int11 int12 int13 int20 int21 int22 int23 int30 int31 int32 int33 col0 col1 col2 col3 rs0 rs1 rs2 rs3 rst_n0 rst_n1 rst_n2 rst_n3 lg_n vrst vdd vss
xp00 int00 col0 rs0 rst_n0 lg_n vrst vdd vss tile_pixel
xp01 int01 col1 rs0 rst_n0 lg_n vrst vdd vss tile_pixel
xp02 int02 col2 rs0 rst_n0 lg_n vrst vdd vss tile_pixel
xp03 int03 col3 rs0 rst_n0 lg_n vrst vdd vss tile_pixel
xp10 int10 col0 rs1 rst_n1 lg_n vrst vdd vss tile_pixel
xp11 int11 col1 rs1 rst_n1 lg_n vrst vdd vss tile_pixel
xp12 int12 col2 rs1 rst_n1 lg_n vrst vdd vss tile_pixel
xp13 int13 col3 rs1 rst_n1 lg_n vrst vdd vss tile_pixel
xp20 int20 col0 rs2 rst_n2 lg_n vrst vdd vss tile_pixel
xp21 int21 col1 rs2 rst_n2 lg_n vrst vdd vss tile_pixel
xp22 int22 col2 rs2 rst_n2 lg_n vrst vdd vss tile_pixel
xp23 int23 col3 rs2 rst_n2 lg_n vrst vdd vss tile_pixel
xp30 int30 col0 rs3 rst_n3 lg_n vrst vdd vss tile_pixel
xp31 int31 col1 rs3 rst_n3 lg_n vrst vdd vss tile_pixel
xp32 int32 col2 rs3 rst_n3 lg_n vrst vdd vss tile_pixel
xp33 int33 col3 rs3 rst_n3 lg_n vrst vdd vss tile_pixel
.ends pixel_tile
