# ----------------------------------------------------------------------------
# report.tcl  worst slack of the routed trim logic at one corner
# ----------------------------------------------------------------------------

set results $::env(KAPTRIM_RESULTS)

read_liberty $::env(KAPTRIM_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(KAPTRIM_SDC)
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Slack and antennas
# ----------------------------------------------------------------------------

if {$::env(KAPTRIM_CHECK) eq "setup"} {
    set slack [sta::worst_slack_cmd max]
} else {
    set slack [sta::worst_slack_cmd min]
}
puts [format "slack_ns %.3f" [sta::time_sta_ui $slack]]

if {$::env(KAPTRIM_CHECK) eq "setup"} {
    puts "antenna_nets [check_antennas]"
}
