# Sequencer place and route

set program sequencer_flow
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

proc fail {message} {
    puts stderr "$::program: error: $message"
    exit 1
}

proc note {message} {
    puts "$::program: $message"
    flush stdout
}

proc read_text {path what} {
    if {![file readable $path]} {
        fail "cannot read $what ($path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Check the flow, the tools and the kit
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set, so the stock OpenROAD flow cannot be found"
}
set flowHome [file normalize $::env(FLOW_HOME)]
if {![file readable [file join $flowHome Makefile]] || ![file isdirectory [file join $flowHome platforms sky130hd]]} {
    fail "FLOW_HOME ($flowHome) is not the stock OpenROAD flow with the sky130hd platform"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set ::env(LEOC_ROOT) $root
set ::env(TMPDIR) /tmp

# Prepare an empty work folder
# Every run starts from nothing, so a report left by an earlier run can never
# be read in place of a missing one.
set work [file join $root build sequencer_flow]
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set platform sky130hd
set results [file join $work results $platform sequencer base]
set reports [file join $work reports $platform sequencer base]
set logs [file join $work logs $platform sequencer base]

# Copy the DRC deck for one thread
# The stock deck asks KLayout for four threads, which is more than this
# machine's share, so a run-time copy in the work folder asks for one.
set deck [read_text [file join $flowHome platforms $platform drc $platform.lydrc] "the stock DRC deck"]
if {[regsub -all {threads\(\s*\d+\s*\)} $deck {threads(1)} deck] != 1} {
    fail "the stock DRC deck does not set its thread count exactly once"
}
set deckCopy [file join $work drc.lydrc]
set channel [open $deckCopy w]
puts -nonewline $channel $deck
close $channel

# Run one flow target
set makeArguments [list -f [file join $flowHome Makefile] \
    DESIGN_CONFIG=[file join $root flow sequencer config.mk] \
    WORK_HOME=$work FLOW_HOME=$flowHome NUM_CORES=1 KLAYOUT_DRC_FILE=$deckCopy]

proc run_target {label target args} {
    set start [clock milliseconds]
    set channel [open $::log a]
    puts $channel "\n$::program: make $target $args"
    close $channel
    set status [catch {
        exec -ignorestderr {*}[auto_execok make] {*}$::makeArguments {*}$args $target >>& $::log
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        set lines [split [string trimright [read_text $::log "the flow log"]] \n]
        puts stderr [join [lrange $lines end-20 end] \n]
        fail "make $target failed after [format %.0f $seconds] s ($message), see $::log"
    }
    note "$label done in [format %.0f $seconds] s"
    return $seconds
}

# Run the stock flow
cd $work
set total 0.0
foreach target {synth floorplan place cts route finish drc} {
    note "running $target"
    set total [expr {$total + [run_target $target $target]}]
}

# Read one metric of a stage
proc metric {stage key} {
    set path [file join $::logs $stage.json]
    set text [read_text $path "the $stage metrics"]
    if {![regexp "\"$key\"\\s*:\\s*(\[-+0-9.eE\]+)" $text -> value]} {
        fail "$path has no $key"
    }
    return [measure::Number $value "$key in $path"]
}

# Count routing violations
set routeViolations [metric 5_2_route detailedroute__route__drc_errors]
set antennaViolations [metric 5_2_route detailedroute__antenna__violating__nets]
set drcDatabase [file join $reports 6_drc.lyrdb]
set drcText [read_text $drcDatabase "the KLayout DRC report"]
if {![regexp {<report-database>} $drcText] || ![regexp {</report-database>} $drcText]} {
    fail "$drcDatabase is not a complete KLayout report database"
}
set drcViolations [regexp -all {<item>} $drcText]
note "violations: router [format %.0f $routeViolations], antenna [format %.0f $antennaViolations], KLayout DRC $drcViolations"

# Time each corner alone
set corners {slow fast}
set figures {}
foreach corner $corners {
    note "timing the $corner corner"
    set ::env(TIMING_CORNER) $corner
    set total [expr {$total + [run_target "$corner timing" run RUN_SCRIPT=[file join $root flow sequencer timing.tcl] RUN_LOG_NAME_STEM=timing_$corner]}]
    set summary [file join $reports timing_$corner.txt]
    set found {}
    foreach line [split [read_text $summary "the $corner timing summary"] \n] {
        if {[regexp {^(\S+_ns) (\S+)$} $line -> name value]} {
            dict set figures $corner $name [measure::Number $value "$name in $summary"]
            lappend found $name
        } elseif {[regexp {^latch (\S+) (\S+)$} $line -> name master]} {
            note "$corner: latch $name ($master) timed"
        }
    }
    foreach name {setup_slack_ns hold_slack_ns latch_setup_slack_ns latch_hold_slack_ns pd_slack_ns} {
        if {$name ni $found} {
            fail "$summary has no $name"
        }
    }
}
unset ::env(TIMING_CORNER)

# Take the worst of both corners
proc worst {name} {
    set values {}
    foreach corner $::corners {
        lappend values [dict get $::figures $corner $name]
    }
    return [measure::worst $values min]
}

# Report the figures
note "flow and timing took [format %.0f $total] s"
measure::report drc_violations [expr {$routeViolations + $antennaViolations + $drcViolations}]
measure::report route_violations $routeViolations
measure::report antenna_violations $antennaViolations
measure::report klayout_violations $drcViolations
measure::report setup_slack_ns [worst setup_slack_ns]
measure::report hold_slack_ns [worst hold_slack_ns]
foreach corner $corners {
    measure::report setup_slack_${corner}_ns [dict get $figures $corner setup_slack_ns]
    measure::report hold_slack_${corner}_ns [dict get $figures $corner hold_slack_ns]
}
measure::report latch_setup_slack_ns [worst latch_setup_slack_ns]
measure::report latch_hold_slack_ns [worst latch_hold_slack_ns]
measure::report pd_slack_ns [worst pd_slack_ns]
measure::report flow_seconds $total
