# laisense decimator cell usage

set results $::env(LAISENSE_RESULTS)
set report  $::env(LAISENSE_REPORT)

# Count instances and area by master class
read_db $results/6_final.odb
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set counts [dict create]
set areas [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set class [$master getType]
  dict incr counts $class
  set area [expr {double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
  if {[dict exists $areas $class]} {
    set area [expr {[dict get $areas $class] + $area}]
  }
  dict set areas $class $area
}

# Write one line for each class
set out [open $report w]
foreach class [lsort [dict keys $counts]] {
  puts $out [format "class %s count %d area_um2 %.3f" $class [dict get $counts $class] [dict get $areas $class]]
}
close $out
puts "cell usage written to $report"
