* Readout column: 16 pixels, load, CDS, bus precharge, buffer, bias and level shifters
.subckt column out det vrst vpre iref vdd vddd vss
+ rs_in rst_in shr_in shs_in colr_in cols_in pre_in lg_in col

* logic interface, one kit buffer and one level shifter a line
xbuf_rs   rs_logic   rs_in   vddd vss sg13g2_buf_1
xbuf_rst  rst_logic  rst_in  vddd vss sg13g2_buf_1
xbuf_shr  shr_logic  shr_in  vddd vss sg13g2_buf_1
xbuf_shs  shs_logic  shs_in  vddd vss sg13g2_buf_1
xbuf_colr colr_logic colr_in vddd vss sg13g2_buf_1
xbuf_cols cols_logic cols_in vddd vss sg13g2_buf_1
xbuf_pre  pre_logic  pre_in  vddd vss sg13g2_buf_1
xbuf_lg   lg_logic   lg_in   vddd vss sg13g2_buf_1

xls_rs   rs_logic   rs   rs_n   vddd vdd vss level_shifter
xls_rst  rst_logic  rst_n rst_b vddd vdd vss level_shifter
xls_shr  shr_logic  shr  shr_n  vddd vdd vss level_shifter
xls_shs  shs_logic  shs  shs_n  vddd vdd vss level_shifter
xls_colr colr_logic colr colr_n vddd vdd vss level_shifter
xls_cols cols_logic cols cols_n vddd vdd vss level_shifter
xls_pre  pre_logic  pre  pre_n  vddd vdd vss level_shifter
xls_lg   lg_logic   lg   lg_n   vddd vdd vss level_shifter

* The col pin is the column line itself. An array's further rows join it there,
* and the benches leave it open.

* row lines across the 16 pixels
* Only row 1 is read. The other rows sit deselected and held in reset,
* so their integration nodes stay defined while they load the column line.
xline_rs  rs   vss cparasitic c=30f
xline_rst rst_n vss cparasitic c=30f
xline_lg  lg_n vss cparasitic c=60f

* pixels
* Column 1 of the drawn tile holds rows 0 to 3, the active pixel (1,1) among
* them, so the active node has eight drawn neighbours. The tile's other three
* columns carry their own loads, as their columns would.
xtile tile00 tile01 tile02 tile03 tile10 det tile12 tile13 tile20 tile21 tile22 tile23
+ tile30 tile31 tile32 tile33 col0 col col2 col3 vss rs vss vss vss rst_n vss vss
+ lg_n vrst vdd vss pixel_tile
xload0 col0 vbn vbc vss column_load
xload2 col2 vbn vbc vss column_load
xload3 col3 vbn vbc vss column_load
xpix4  int4  col vss vss   lg_n vrst vdd vss pixel
xpix5  int5  col vss vss   lg_n vrst vdd vss pixel
xpix6  int6  col vss vss   lg_n vrst vdd vss pixel
xpix7  int7  col vss vss   lg_n vrst vdd vss pixel
xpix8  int8  col vss vss   lg_n vrst vdd vss pixel
xpix9  int9  col vss vss   lg_n vrst vdd vss pixel
xpix10 int10 col vss vss   lg_n vrst vdd vss pixel
xpix11 int11 col vss vss   lg_n vrst vdd vss pixel
xpix12 int12 col vss vss   lg_n vrst vdd vss pixel
xpix13 int13 col vss vss   lg_n vrst vdd vss pixel
xpix14 int14 col vss vss   lg_n vrst vdd vss pixel
xpix15 int15 col vss vss   lg_n vrst vdd vss pixel

* column circuits
xload col vbn vbc vss column_load
xbias iref vbn vbc vbp vdd vss bias
xcds col shr shr_n shs shs_n colr colr_n cols cols_n bus vdd vss cds
xpre bus pre pre_n vpre vdd vss precharge
xbuf bus out out vbp vdd vss buffer

* other columns on the bus
xbus bus vss cparasitic c=0.5p
.ends column
