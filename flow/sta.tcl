# laisense decimator sign-off timing

set corner  $::env(LAISENSE_CORNER)
set results $::env(LAISENSE_RESULTS)
set report  $::env(LAISENSE_REPORT)

# Load the routed design at one corner
foreach lib $::env(LAISENSE_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(LAISENSE_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Write the figures
# Slacks come back in seconds, and a design with no constrained path gives a huge value,
# which the figure reader refuses.
set out [open $report w]
puts $out "corner $corner"
foreach lib $::env(LAISENSE_LIBS) {
  puts $out "library $lib"
}
puts $out [format "setup_slack_ns %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts $out [format "hold_slack_ns %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
close $out

# Write the paths behind them
set details [file rootname $report]_paths.rpt
report_parasitic_annotation -report_unannotated > $details
check_setup -verbose >> $details
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 >> $details
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $details
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $details
puts "timing at $corner written to $report"
