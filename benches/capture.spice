* Reset capture: the active node, the column and both holds over one row

.control
set num_threads=1
save v(det) v(vrst) v(col) v(xcolumn.xcds.hr) v(xcolumn.xcds.hs) v(xcolumn.rst_n) v(xcolumn.shr) v(xcolumn.shs)
tran 20n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(det) v(vrst) v(col) v(xcolumn.xcds.hr) v(xcolumn.xcds.hs) v(xcolumn.rst_n)
+ v(xcolumn.shr) v(xcolumn.shs)
.endc
