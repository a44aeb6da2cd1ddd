* Further rows as pixel_rows rows=8 against eight separate schematic pixels
.include benches/pixel_rows.spice

vsupply vdd 0 {vdd}
vreset_source vrst 0 2.6
vsingle col_single 0 1.4 ac 1
vrows col_rows 0 1.4 ac 1

* deselected, in reset, range switch open, as the column's further rows
xsingle1 int1 col_single 0 0 vdd vrst vdd 0 pixel
xsingle2 int2 col_single 0 0 vdd vrst vdd 0 pixel
xsingle3 int3 col_single 0 0 vdd vrst vdd 0 pixel
xsingle4 int4 col_single 0 0 vdd vrst vdd 0 pixel
xsingle5 int5 col_single 0 0 vdd vrst vdd 0 pixel
xsingle6 int6 col_single 0 0 vdd vrst vdd 0 pixel
xsingle7 int7 col_single 0 0 vdd vrst vdd 0 pixel
xsingle8 int8 col_single 0 0 vdd vrst vdd 0 pixel
xrows int_rows col_rows 0 0 vdd vrst vdd 0 pixel_rows rows=8

.control
op
* current that the pixels drive into each line
let single_pa = 1e12*i(vsingle)
let rows_pa = 1e12*i(vrows)
ac lin 1 100k 100k
let single_c = -1e15*imag(i(vsingle))/(2*pi*100k)
let rows_c = -1e15*imag(i(vrows))/(2*pi*100k)
let cap_single_ff = single_c
let cap_rows_ff = rows_c
let cap_error_pct = 100*(cap_rows_ff/cap_single_ff - 1)
let line_single_pa = op1.single_pa
let line_rows_pa = op1.rows_pa
print cap_single_ff cap_rows_ff cap_error_pct line_single_pa line_rows_pa
.endc
.end
