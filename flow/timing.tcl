# ONE CORNER
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
set ::clock_tree_built 1
set ::sta_recovery_removal_checks_enabled 1
read_sdc $::env(TIMING_SDC)
if {![sta::recovery_removal_checks_enabled]} {
    error "recovery and removal checks are off at corner $::env(TIMING_CORNER)"
}

# CHECKS
if {![check_setup -verbose]} {
    error "unclocked, unconstrained or looped paths at corner $::env(TIMING_CORNER)"
}

# The worst path end of one kind of check at every endpoint, as {pin slack_ns}
proc check_ends {kind} {
    array set none {}
    set scenes [sta::parse_scenes_or_all none]
    set flags [dict create setup {max 1 0 0 0} hold {min 0 1 0 0} recovery {max 0 0 1 0} removal {min 0 0 0 1}]
    lassign [dict get $flags $kind] min_max setup hold recovery removal
    set ends {}
    foreach end [sta::find_path_ends "NULL" {} "NULL" 0 $scenes $min_max 100000 1 0 0 -1e30 1e30 1 {} \
                     $setup $hold $recovery $removal 0 0] {
        set slack [sta::time_sta_ui [$end slack]]
        if {[$end is_unconstrained] || abs($slack) > 1e6} {
            error "$kind check at [get_full_name [$end pin]] is unconstrained at corner $::env(TIMING_CORNER)"
        }
        lappend ends [get_full_name [$end pin]] $slack
    }
    if {![llength $ends]} { error "no $kind check at corner $::env(TIMING_CORNER)" }
    return $ends
}

proc worst {ends} {
    return [tcl::mathfunc::min {*}[dict values $ends]]
}

set worst_ends [dict create]
foreach kind {setup hold recovery removal} {
    dict set worst_ends $kind [check_ends $kind]
}

# Every register's reset pin is timed for recovery and removal but the synchronizer's own two,
# which the SDC leaves in 'synchronizer' with rst_n false to them.
if {![info exists ::synchronizer]} { error "the SDC names no synchronizer" }
set untimed [lsort [lmap pin $::synchronizer { get_full_name $pin }]]
set timed {}
foreach pin [all_registers -async_pins] {
    set name [get_full_name $pin]
    if {$name ni $untimed} { lappend timed $name }
}
set timed [lsort $timed]
if {![llength $timed]} { error "no register is reset through the synchronizer" }
foreach kind {recovery removal} {
    set found [lsort [dict keys [dict get $worst_ends $kind]]]
    if {$found ne $timed} {
        error "$kind is checked at {$found} where {$timed} was expected at corner $::env(TIMING_CORNER)"
    }
}

# the worst slack over all checks must be among those reported
foreach {side kinds} {max {setup recovery} min {hold removal}} {
    set reported [tcl::mathfunc::min {*}[lmap kind $kinds { worst [dict get $worst_ends $kind] }]]
    if {abs([worst_slack -$side] - $reported) > 1e-6} {
        error "worst $side slack [worst_slack -$side] ns is no setup, hold, recovery or removal check"
    }
}

# REPORT
set report [open $::env(TIMING_REPORT).part w]
puts $report "corner $::env(TIMING_CORNER)"
puts $report "liberty $::env(TIMING_LIB)"
puts $report "spef $::env(TIMING_RESULTS)/6_final.spef"
foreach kind {setup hold recovery removal} {
    puts $report [format "worst %s slack %.4f ns" $kind [worst [dict get $worst_ends $kind]]]
}
puts $report ""
close $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $::env(TIMING_REPORT).part
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(TIMING_REPORT).part
report_check_types -recovery -verbose -digits 4 >> $::env(TIMING_REPORT).part
report_check_types -removal -verbose -digits 4 >> $::env(TIMING_REPORT).part
file rename -force $::env(TIMING_REPORT).part $::env(TIMING_REPORT)
