# ----------------------------------------------------------------------------
# timing.tcl   routed sequencer timed at one Liberty corner
# ----------------------------------------------------------------------------

read_db $::env(ROUTED_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
read_spef $::env(ROUTED_SPEF)
set_propagated_clock [all_clocks]

set report $::env(TIMING_REPORT)
proc heading {report text} {
    set channel [open $report a]
    puts $channel $text
    close $channel
}

file delete -force $report
heading $report "corner $::env(TIMING_CORNER)"
heading $report "liberty [file tail $::env(TIMING_LIBERTY)]"

# ============================================================================
# Setup and hold
# ============================================================================

heading $report "section setup"
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 >> $report
heading $report "section hold"
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report
heading $report "end"
