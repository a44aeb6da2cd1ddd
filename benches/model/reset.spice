* Reset level of the column's active pixel and the column level at the end of the reset sample

.control
set num_threads=1
save v(det) v(col)
tran 20n $&stop_time
meas tran reset_level find v(det) at=$&sample_time
meas tran column_level find v(col) at=$&sample_time
echo "reset_level = $&reset_level"
echo "column_level = $&column_level"
.endc
