# Final timing at one corner

set results $::env(FLOW_RESULTS)
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Report the worst slacks
puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded

# Count the cells and the core
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if { ![regexp {__(fill|tapvpwrvgnd|decap)_} [[$inst getMaster] getName]] } {
    incr cells
  }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "logic cells $cells"
puts [format "core area %.1f um2" [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]]

# Check the antennas
check_antennas

# Read the tracking run's activity and report the power at lock
# At lock the divider output runs at the reference frequency, so clk_div is clocked at 20 ns here to
# match the activity file.
if { $::env(FLOW_CORNER) == "typical" } {
  create_clock -name clk_div -period 20.0 [get_ports clk_div]
  set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div]
  set_propagated_clock [all_clocks]
  read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
  puts "activity annotation"
  report_activity_annotation
  report_power -digits 4
}
