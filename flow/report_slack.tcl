# ----------------------------------------------------------------------------
# report_slack.tcl : worst slack of the routed block, one corner
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- load
read_liberty $::env(SLACK_LIBERTY)
read_db      $::env(SLACK_ODB)
read_sdc     $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(SLACK_SPEF)

# ---------------------------------------------------------------- slack
# An unconstrained design reports an infinite slack, which must never pass
# for a measured one.
foreach {name side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e6} {
        error "no $name path was timed"
    }
    puts [format "slack %s %.4f" $name $slack]
}

# ---------------------------------------------------------------- paths
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -digits 3
