read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# an unconstrained or unlinked design reports an infinite slack, which must not pass
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no constrained path: slack $slack"
  }
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "$::env(FLOW_CORNER)_setup_slack_ns = [format %.4f $setup]"
puts "$::env(FLOW_CORNER)_hold_slack_ns = [format %.4f $hold]"

if { $::env(FLOW_CORNER) == "slow" } {
  puts "antenna_nets = [check_antennas]"
}
