# ==============================================================================
# sta.tcl    routed waktrim_ctrl at one Liberty corner
# ==============================================================================
set_thread_count 1

# ------------------------------------------------------------------ design
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Recovery and removal on the reset tree count as setup and hold.
set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------ paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# unconstrained endpoints, unclocked registers, loops and the like
with_output_to_variable setup_problems { check_setup -verbose }
puts $setup_problems
set setup_lines [llength [lsearch -all -not -regexp [split $setup_problems "\n"] {^\s*$}]]

# ------------------------------------------------------------------ annotation
# The clock tree's dummy loads drive no net, so only drivers of a connected
# net must carry parasitics from the SPEF.
with_output_to_variable unannotated_list {
    report_parasitic_annotation -report_unannotated
}
set unannotated 0
foreach line [split $unannotated_list "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set iterm [[ord::get_db_block] findITerm $name]
    if {$iterm eq "NULL"} { error "unannotated driver $name is not an instance pin" }
    set net [$iterm getNet]
    if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
        puts "unannotated driver $name on net [$net getName]"
        incr unannotated
    }
}

# ------------------------------------------------------------------ figures
set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
puts $report "unannotated_drivers $unannotated"
puts $report "check_setup_lines $setup_lines"
close $report
