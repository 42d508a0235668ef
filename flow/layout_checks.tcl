# Router's DRC and antennas on the final database, and the size without fill

read_db $::env(LOGIC_FLOW_ODB)
set block [ord::get_db_block]

drt::check_drc -output_file $::env(LOGIC_FLOW_DRC)
set markers [[$block findMarkerCategory DRC] getMarkerCount]
set antennas [check_antennas -report_file $::env(LOGIC_FLOW_ANTENNA)]

set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set area [expr {$area / double([$block getDbUnitsPerMicron]) ** 2}]

sta::redirect_file_begin $::env(LOGIC_FLOW_REPORT)
puts "route_drc_violations $markers"
puts "antenna_violations $antennas"
puts "cells $cells"
puts [format "cell_area_um2 %.2f" $area]
puts "end of report"
sta::redirect_file_end
