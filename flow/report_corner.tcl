# Routed bafsc_cal at one corner

set corner $::env(REPORT_CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# Load the routed design with one corner's Liberty
read_liberty $::env(REPORT_LIB)
read_db $results/6_final.odb
# The constraints carry the 5 % derate on cells and nets.
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Keep the worst paths for reading
report_checks -path_delay max -format full_clock_expanded -digits 3 > $reports/signoff_${corner}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $reports/signoff_${corner}_hold.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout > $reports/signoff_${corner}_electrical.rpt

# Print the worst slacks
# An unconstrained design reports an infinite slack, which is left for the caller to reject.
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]

if { $corner ne "slow" } {
  exit
}

# Count the layout's rule violations once, with the first corner
set drc 0
set report [open $reports/5_route_drc.rpt]
foreach line [split [read $report] "\n"] {
  if { [string match "violation type:*" [string trim $line]] } {
    incr drc
  }
}
close $report
puts "drc_violations = $drc"

set antenna [check_antennas -report_file $reports/signoff_antennas.log]
puts "antenna_violations = $antenna"

set unrouted 0
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"

foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set dbu [$block getDbUnitsPerMicron]
puts "cell_count = $cells"
puts [format "cell_area_um2 = %.1f" [expr { $area / $dbu / $dbu }]]
