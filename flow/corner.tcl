# ----------------------------------------------------------------------
# corner.tcl         Final slack of one corner with the derate
# ----------------------------------------------------------------------

# Routed design
read_liberty $::env(CICAR_LIBERTY)
read_db $::env(CICAR_RESULTS)/6_final.odb
read_spef $::env(CICAR_RESULTS)/6_final.spef

# Constraints against the built tree
set ::clock_tree_built 1
source $::env(CICAR_SDC_FILE)

# Slack
set setup [worst_slack -max]
set hold  [worst_slack -min]

set report [open $::env(CICAR_REPORT) w]
puts $report "corner         $::env(CICAR_CORNER)"
puts $report "liberty        $::env(CICAR_LIBERTY)"
puts $report "setup_slack_ns [format %.4f $setup]"
puts $report "hold_slack_ns  [format %.4f $hold]"
close $report

check_setup -verbose >> $::env(CICAR_REPORT)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} >> $::env(CICAR_REPORT)
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} >> $::env(CICAR_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(CICAR_REPORT)
