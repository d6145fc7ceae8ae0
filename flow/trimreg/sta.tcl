# Timing of the routed zq_trim_reg from the flow's final database and extracted wiring, at the slow
# and the fast corner at once, with the SDC's clocks, port budgets and 5 % derate.
# Run by benches/trimreg_flow.py as: openroad -no_init -no_splash -exit sta.tcl
# with TRIMREG_RESULTS (the flow's results folder) and TRIMREG_SDC set.
set results $::env(TRIMREG_RESULTS)

define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(TRIMREG_SDC)
set_propagated_clock [all_clocks]

# every endpoint timed, every input budgeted, every register clocked: check_setup prints nothing
puts "== check_setup"
sta::with_output_to_variable setup_text { check_setup -verbose }
puts $setup_text
set setup_lines [llength [lsearch -all -regexp [split $setup_text "\n"] {\S}]]
puts "== paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== figures"
puts "check_setup_lines $setup_lines"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_cap_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"
puts "antenna_violations [check_antennas]"
foreach corner {slow fast} {
  puts "setup_slack_ns_$corner [format %.4f [worst_slack -corner $corner -max]]"
  puts "hold_slack_ns_$corner [format %.4f [worst_slack -corner $corner -min]]"
}
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
puts "== end"
