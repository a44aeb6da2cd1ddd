# Row sequencer, 2 MHz tick clock

current_design sequencer

set clk_period 500
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# Ports
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# On-chip variation, 5% either way on cells and nets, data and clock
set_timing_derate -early -data -clock 0.95
set_timing_derate -late -data -clock 1.05
