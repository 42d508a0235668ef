# One corner's Liberty, the committed SDC (with its 5% derate) and propagated clocks. The parasitics are the
# flow's own OpenRCX extraction (6_final.spef, from the platform's single set of rules), read at both corners.

foreach lib $::env(LOGIC_FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(LOGIC_FLOW_ODB)
read_sdc $::env(LOGIC_FLOW_SDC)
set_propagated_clock [all_clocks]

read_spef $::env(LOGIC_FLOW_SPEF)

sta::redirect_file_begin $::env(LOGIC_FLOW_REPORT)
puts "corner $::env(LOGIC_FLOW_CORNER)"
foreach lib [get_libs *] {
  puts "library [get_name $lib]"
}
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format end -group_path_count 10000 -digits 4
report_checks -path_delay min -format end -group_path_count 10000 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# The counts crash openroad unless a limit report has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

report_checks -path_delay max -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -digits 4 -fields {slew cap fanout}
puts "end of report"
sta::redirect_file_end
