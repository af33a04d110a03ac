# Sequencer timing at one corner

# Check the settings
foreach name {TIMING_CORNER RESULTS_DIR REPORTS_DIR SDC_FILE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}
set corner $::env(TIMING_CORNER)
set libraryKey "[string toupper $corner]_LIB_FILES"
if {![info exists ::env($libraryKey)] || $::env($libraryKey) eq ""} {
    error "timing: corner $corner has no $libraryKey in the flow settings"
}
set results $::env(RESULTS_DIR)
set report $::env(REPORTS_DIR)/timing_$corner.rpt
set summary $::env(REPORTS_DIR)/timing_$corner.txt
file delete -force $report $summary

# Load the routed design
# Only this corner's Liberty is read, so no clock latency can mix the slow
# and fast views as it can in the flow's own two-corner session.
foreach library $::env($libraryKey) {
    read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
if {abs([sta::unit_scale time] / 1e-9 - 1.0) > 1e-6} {
    error "timing: the Liberty time unit is not 1 ns, so the slacks would be misread"
}
puts "timing: corner $corner loaded with [llength $::env($libraryKey)] Liberty file(s)"

# Check the constraints
if {![check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks -multiple_clock]} {
    error "timing: check_setup found unclocked or unconstrained logic at $corner"
}

# Find the gate latch
set latches {}
foreach cell [get_cells *] {
    set master [get_property $cell ref_name]
    if {[regexp {^sky130_fd_sc_hd__dl(x|r|clkp)} $master]} {
        lappend latches [list [get_full_name $cell] $master]
    }
}
if {[llength $latches] == 0} {
    error "timing: no latch or clock gate cell in the routed netlist"
}

# Time the paths into and out of each latch
set latchSetup {}
set latchHold {}
foreach latch $latches {
    lassign $latch name master
    set cell [get_cells $name]
    foreach direction {to from} {
        foreach delay {max min} {
            set paths [find_timing_paths -$direction $cell -path_delay $delay]
            if {[llength $paths] == 0} {
                error "timing: no $delay path $direction latch $name at $corner"
            }
            foreach path $paths {
                set slack [get_property $path slack]
                if {$delay eq "max"} {
                    lappend latchSetup $slack
                } else {
                    lappend latchHold $slack
                }
            }
        }
    }
    puts "timing: latch $name ($master) is timed from and to"
}

# Time the bounded paths from pd
set pdSlack {}
foreach path [find_timing_paths -from [get_ports pd] -path_delay max -group_path_count 100] {
    lappend pdSlack [get_property $path slack]
}
if {[llength $pdSlack] == 0} {
    error "timing: no bounded path from pd at $corner"
}

# Write the path reports
report_checks -path_delay min_max -group_path_count 5 -digits 3 > $report
foreach latch $latches {
    set cell [get_cells [lindex $latch 0]]
    report_checks -to $cell -path_delay min_max -digits 3 >> $report
    report_checks -from $cell -path_delay min_max -digits 3 >> $report
}
report_checks -from [get_ports pd] -path_delay max -digits 3 >> $report

# Write the summary
set channel [open $summary w]
puts $channel "corner $corner"
puts $channel "setup_slack_ns [sta::worst_slack -max]"
puts $channel "hold_slack_ns [sta::worst_slack -min]"
puts $channel "latch_setup_slack_ns [tcl::mathfunc::min {*}$latchSetup]"
puts $channel "latch_hold_slack_ns [tcl::mathfunc::min {*}$latchHold]"
puts $channel "pd_slack_ns [tcl::mathfunc::min {*}$pdSlack]"
foreach latch $latches {
    puts $channel "latch [join $latch]"
}
close $channel
puts "timing: wrote $summary"
