# Routed sequencer at one library corner, run through the flow's `make run`

set corner $::env(TIMING_CORNER)
set_cmd_units -time ns

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# check_setup returns 0 when an endpoint is unconstrained or an input lacks a delay.
# Such a design would show a clean slack that means nothing.
if { ![check_setup -verbose] } {
  error "constraints incomplete at corner $corner"
}

# Parasitics from the routed wires
set spef $::env(RESULTS_DIR)/timing_$corner.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
read_spef $spef

# Worst paths
set report $::env(REPORTS_DIR)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -digits 4 >> $report

puts "timing $corner setup [format %.4f [worst_slack -max]]"
puts "timing $corner hold [format %.4f [worst_slack -min]]"
