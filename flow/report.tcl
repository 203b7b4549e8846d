# ============================================================================
# report.tcl  Slack of the routed phase generator at one corner
# ============================================================================

# One corner per session, so that no latency mixes corners.
foreach lib $::env(REPORT_LIBS) { read_liberty $lib }
read_db $::env(REPORT_RESULTS)/6_final.odb
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock -fields {slew capacitance}
report_checks -path_delay min -format full_clock -fields {slew capacitance}

puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
