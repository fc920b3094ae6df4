# Sign-off report of lufhr8_seq's routed layout at one corner (openroad -exit; one corner a session).
# Environment: ODB (6_final.odb), LIB (that corner's Liberty alone), SDC (flow/constraint.sdc: clock, I/O
# delays, the 5 % derate), SPEF (OpenRCX's extraction of the routed layout), CORNER (a name for the log).
# Prints lines "SEQ_FLOW <what> <value>" for run_flow.py.
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

puts "SEQ_FLOW corner $::env(CORNER)"
puts "SEQ_FLOW setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "SEQ_FLOW hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "SEQ_FLOW endpoints [llength [sta::endpoints]]"
puts "SEQ_FLOW slew_violations [sta::max_slew_violation_count]"
puts "SEQ_FLOW cap_violations [sta::max_capacitance_violation_count]"

# Antennas on the routed nets, and signal nets left without any wire.
set ant [check_antennas]
puts "SEQ_FLOW antenna_nets $ant"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "SEQ_FLOW unrouted_nets $unrouted"
puts "SEQ_FLOW done"
