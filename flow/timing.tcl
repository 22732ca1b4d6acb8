# ONE CORNER
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# CHECKS
if {![check_setup -verbose]} {
    error "unclocked, unconstrained or looped paths at corner $::env(TIMING_CORNER)"
}
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} { error "no constrained path at corner $::env(TIMING_CORNER)" }
}

# REPORT
set report [open $::env(TIMING_REPORT).part w]
puts $report "corner $::env(TIMING_CORNER)"
puts $report "liberty $::env(TIMING_LIB)"
puts $report "spef $::env(TIMING_RESULTS)/6_final.spef"
puts $report [format "worst setup slack %.4f ns" $setup]
puts $report [format "worst hold slack %.4f ns" $hold]
puts $report ""
close $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $::env(TIMING_REPORT).part
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(TIMING_REPORT).part
file rename -force $::env(TIMING_REPORT).part $::env(TIMING_REPORT)
