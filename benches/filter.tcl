# Filter bench helpers

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval filter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 100e3
    variable guess ""
    variable levels {}
    variable own_guesses {}
}

# Read a setting that signoff passes to command benches
proc filter::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "filter: $name is not set, so this bench must run under signoff"
    }
    return $::env($name)
}

# Fill a deck template and write it into the run folder
proc filter::deck {template name {values {}}} {
    variable root
    set path [file join $root benches decks $template]
    if {![file readable $path]} { error "filter: no deck template $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set map [list @HEADER@ [setting SIGNOFF_HEADER] @NETLIST@ [setting SIGNOFF_NETLIST] @ROOT@ $root]
    variable guess
    variable levels
    set path [expr {[dict exists $values GUESS] ? [dict get $values GUESS] : $guess}]
    if {[string match *@GUESS@* $text] && ![dict exists $values GUESS]} {
        if {$guess eq ""} { error "filter: $template needs the settled starting guess, which filter::search writes" }
        lappend map @GUESS@ $guess
    }
    if {[string match *@START@* $text]} {
        if {![dict exists $levels $path]} { error "filter: $template has no settled input level for its guess" }
        lappend map @START@ [dict get $levels $path]
    }
    if {[string match *@GB* $text]} {
        set devices [gb_devices]
        lappend map @GBN@ [dict get $devices n] @GBP@ [dict get $devices p]
    }
    dict for {key value} $values { lappend map @$key@ $value }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text token]} { error "filter: $template leaves $token unfilled" }
    set out [file join [setting SIGNOFF_DIR] $name.sp]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    return $out
}

# Find Gb's two devices inside CC1's cell
# The schematic keeps them in the resistor instance XGB, while the extracted
# core is flat and its devices are renumbered, so there they are found by
# their nets: gate on vgn or vgp, channel between x1 and fb.
proc filter::gb_devices {} {
    set channel [open [setting SIGNOFF_NETLIST] r]
    set text [string tolower [read $channel]]
    close $channel

    # Cut the body out by position, because a non-greedy regexp over the
    # whole netlist takes Tcl about 10 s
    set start [string first "\n.subckt input_conveyor " "\n$text"]
    if {$start < 0} { error "filter: no input_conveyor subcircuit in the netlist" }
    set start [string first \n $text $start]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} { error "filter: the input_conveyor subcircuit has no end" }
    set body [string range $text [expr {$start + 1}] [expr {$end - 1}]]
    set body [string map {"\n+" " "} $body]
    if {[regexp -nocase -line {^(xgb)\s.*\smos_resistor\s*$} $body -> name]} {
        return [dict create n xcc1.xgb.xmn p xcc1.xgb.xmp]
    }
    set found {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words name drain gate source - model
        if {![string match -nocase x* $name]} { continue }
        set channel [lsort [list $drain $source]]
        if {$channel ne {fb x1}} { continue }
        if {$gate eq "vgn" && $model eq "sky130_fd_pr__nfet_01v8_lvt"} { dict lappend found n xcc1.[string tolower $name] }
        if {$gate eq "vgp" && $model eq "sky130_fd_pr__pfet_01v8_lvt"} { dict lappend found p xcc1.[string tolower $name] }
    }
    foreach kind {n p} {
        if {![dict exists $found $kind] || [llength [dict get $found $kind]] != 1} {
            error "filter: found [expr {[dict exists $found $kind] ? [llength [dict get $found $kind]] : 0}] Gb devices of kind $kind in input_conveyor, not one"
        }
    }
    return $found
}

# Run one ngspice deck and return its log
# ngspice exits 0 after many failures, so the log is searched as well. When
# the operating point fails, ngspice quietly falls back to a transient one;
# that counts as a failure unless the caller allows it (allow). A deck that
# pauses its transient to change a source passes stops.
proc filter::run {deck {fallback fail}} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    puts "running [file tail $deck]"
    set here [pwd]
    cd $folder
    # Line-buffer ngspice's output, so its notes on stderr stay in order
    # with the deck's own echo lines on stdout
    set status [catch {exec stdbuf -oL -eL ngspice -b $deck > $log 2>@1} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} { error "filter: ngspice failed on [file tail $deck]: see $log" }
    set patterns {{Error[: ]} {Fatal} {simulation\(s\) aborted} {doAnalyses: } {Timestep too small} {no such vector}}
    if {$fallback ne "allow"} { lappend patterns {Transient op started} }

    # Drop the notes of a transient paused by its own stop conditions
    # ngspice reports the first pause of a run as "Too many iterations without
    # convergence" and the later ones as "pause requested", each followed by
    # an interruption note, while the transient itself goes on unharmed.
    if {$fallback eq "stops"} {
        regsub -all -line {^doAnalyses: (pause requested|Too many iterations without convergence)\n\n?(tran )?simulation interrupted$} $text {} text
    }
    foreach pattern $patterns {
        if {[regexp -line "^.*$pattern.*$" $text line]} {
            error "filter: [file tail $deck] failed: [string trim $line]"
        }
    }
    return $text
}

# Read the last point of an ASCII raw file as a dict of vectors
proc filter::raw_last {path} {
    if {![file readable $path]} { error "filter: no raw file $path" }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set values {}
    set section header
    foreach line $lines {
        if {$section eq "header"} {
            if {$line eq "Variables:"} { set section variables }
        } elseif {$section eq "variables"} {
            if {$line eq "Values:"} { set section values; continue }
            lappend names [lindex $line 1]
        } elseif {[string trim $line] ne ""} {
            lappend values [lindex $line end]
        }
    }
    set count [llength $names]
    if {$count == 0 || [llength $values] < $count || [llength $values] % $count} {
        error "filter: [file tail $path] holds [llength $values] values for $count vectors"
    }
    set result {}
    foreach name $names value [lrange $values end-[expr {$count - 1}] end] {
        dict set result $name [measure::Number $value "raw value of $name"]
    }
    return $result
}

# Write a starting guess for the filter's operating point
# Newton's method finds no operating point for the whole filter at the slow,
# cold corner, and ngspice's transient fallback starts from zero, where v1
# rises above and v2 falls below the conveyors' Y range and the filter
# latches with no passband. Woken from power-down with the clamp, as the
# sequencer does it, the filter settles normally, so the decks start Newton
# from that settled state. The second run holds the input at the settled
# vcm. Two guesses are written from the one settled state: the shared one,
# returned, leaves the tuning DAC's nodes to the solver because they follow
# the code, and the code's own one keeps them (see own_guess).
proc filter::settle_guess {code} {
    set folder [setting SIGNOFF_DIR]
    set level {{vdd/2}}
    foreach pass {1 2} {
        set deck [deck settle.sp settle_${code}_$pass [list CODE $code LEVEL $level]]
        run $deck
        set state [raw_last [file join $folder settle.raw]]
        if {![dict exists $state v(vcm)]} { error "filter: no vcm in the settled state" }
        set level [dict get $state v(vcm)]
    }

    # Check that the filter settled at vcm with out following v2
    foreach {node reference} [list v(xdut.v1) $level v(xdut.x2) $level v(out) [dict get $state v(xdut.v2)] v(xdut.fb) [dict get $state v(xdut.v2)]] {
        if {![dict exists $state $node]} { error "filter: no $node in the settled state" }
        if {abs([dict get $state $node] - $reference) > 0.03} {
            error "filter: the settled filter has $node at [dict get $state $node] V against $reference V"
        }
    }

    # Write the shared guess and the code's own one
    variable levels
    variable own_guesses
    foreach own {0 1} {
        set path [file join $folder nodeset_settled_$code[expr {$own ? {_own} : {}}].spice]
        dict set levels $path $level
        set channel [open $path w]
        puts $channel "* Starting guess from the settled filter at code $code, written by benches/filter.tcl"
        dict for {name value} $state {
            if {![string match v(xdut.*) $name] || [string match *#* $name]} { continue }
            if {!$own && ([string match v(xdut.xdac.*) $name] || $name in {v(xdut.vgn) v(xdut.vgp)})} { continue }
            puts $channel ".nodeset $name=$value"
        }
        close $channel
        if {$own} { dict set own_guesses $code $path } else { set guess $path }
    }
    return $guess
}

# Return the starting guess made for one code alone, DAC nodes included
# A deck at a single code whose operating point the shared guess misses
# starts from it; the code is settled only if it has not been yet.
proc filter::own_guess {code} {
    variable own_guesses
    if {![dict exists $own_guesses $code]} { settle_guess $code }
    return [dict get $own_guesses $code]
}

# Run op and AC at each code in one ngspice run, strongest code first
# Each operating point starts from the settled guess. A code whose operating
# point needed the transient fallback is settled on its own and run again,
# and one that still needs it, whose gain at the sweep's start is more than
# 3 dB from unity, or that has no cutoff in the sweep is left out.
proc filter::sweep_codes {codes name {guess {}}} {
    set steps {}
    foreach code [lsort -integer -decreasing $codes] {
        lappend steps "echo \"search code $code\""
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend steps "alter vc$bit dc = [expr {(($code >> $bit) & 1) ? [setting SIGNOFF_VDD] : 0}]"
        }
        lappend steps "op" "let level = v(vcm)" "alter vin dc = \$&level"
        lappend steps "ac dec 40 1k 1meg" "wrdata search_$code vdb(out)" "destroy all"
    }
    set values [list STEPS [join $steps \n]]
    if {$guess ne ""} { lappend values GUESS $guess }
    set deck [deck search.sp $name $values]
    set log [run $deck allow]

    # Mark the codes that fell back
    set fallbacks {}
    set code ""
    foreach line [split $log \n] {
        regexp {^search code (\d+)$} $line -> code
        if {$code ne "" && [string match "*Transient op started*" $line]} { lappend fallbacks $code }
    }

    set folder [file dirname $deck]
    set pairs {}
    foreach code [lsort -integer $codes] {
        if {$code in $fallbacks && $guess eq ""} {
            # Retry the code from its own settled state
            puts "code $code has no operating point from the shared guess, settling it alone"
            set pairs [dict merge $pairs [sweep_codes $code ${name}_$code [own_guess $code]]]
            continue
        }
        if {$code in $fallbacks} {
            puts "code $code has no operating point, left out"
            continue
        }
        set rows [measure::read_columns [file join $folder search_$code] 2]
        set freqs [measure::column $rows 0]
        set gains [measure::column $rows 1]
        if {abs([lindex $gains 0]) > 3} {
            puts "code $code has [format %.1f [lindex $gains 0]] dB at [lindex $freqs 0] Hz, no passband, left out"
            continue
        }
        if {[catch {measure::cutoff $freqs $gains} fc]} {
            puts "code $code has no cutoff in the sweep"
            continue
        }
        puts "code $code: [format %.2f [expr {$fc / 1e3}]] kHz"
        lappend pairs $code $fc
    }
    return $pairs
}

# List the codes still needed around the target crossing
# fc rises with the code, so the best code is the last one under the target
# or the first one over it. Both, and one code beyond each, must be measured;
# a code that gave no result counts as measured.
proc filter::missing_codes {pairs tried} {
    variable target
    set table [expr {[llength $pairs] ? [measure::CodeTable $pairs missing_codes] : {}}]
    set below -1
    set above 32
    foreach code [lsort -integer [dict keys $table]] {
        set fc [dict get $table $code]
        if {$fc <= $target} { set below [expr {max($below, $code)}] }
        if {$fc >= $target && $code < $above} { set above $code }
    }
    set wanted {}
    if {$below < 0 && $above > 31} {
        return {}
    } elseif {$below < 0} {
        # Every measured code is over the target: look lower
        for {set code [expr {$above - 3}]} {$code <= $above + 1} {incr code} { lappend wanted $code }
    } elseif {$above > 31} {
        for {set code [expr {$below - 1}]} {$code <= $below + 3} {incr code} { lappend wanted $code }
    } else {
        for {set code [expr {$below - 1}]} {$code <= $above + 1} {incr code} { lappend wanted $code }
    }
    set missing {}
    foreach code $wanted {
        if {$code >= 0 && $code <= 31 && $code ni $tried} { lappend missing $code }
    }
    return $missing
}

# Find the code nearest the target cutoff
# Three codes predict the crossing, since one code step is a near-constant
# ratio of G; the search then steps outward from the prediction until the
# target is bracketed with a measured code beyond each side. A start code
# without a result (no operating point, as at the low codes of the slow,
# cold corner) is skipped, and where fewer than two remain the search steps
# outward from the one that does.
proc filter::search {} {
    variable target
    variable guess [settle_guess 16]
    set tried {10 20 28}
    set pairs [sweep_codes $tried search_start]

    set missing {}
    set valid [lsort -integer [dict keys $pairs]]
    if {[llength $valid] >= 2} {
        # Take the two results nearest the target
        set nearest [lrange [lsort -real -index 1 [lmap code $valid {list $code [expr {abs(log([dict get $pairs $code] / $target))}]}]] 0 1]
        lassign [lsort -integer [lmap row $nearest {lindex $row 0}]] low high
        set ratio [expr {log([dict get $pairs $high] / [dict get $pairs $low]) / ($high - $low)}]
        if {$ratio > 0.005} {
            set predicted [expr {round($low + log($target / [dict get $pairs $low]) / $ratio)}]
            set predicted [expr {min(31, max(0, $predicted))}]
            puts "search: codes $low and $high predict code $predicted"
            for {set code [expr {$predicted - 2}]} {$code <= $predicted + 2} {incr code} {
                if {$code >= 0 && $code <= 31 && $code ni $tried} { lappend missing $code }
            }
        }
    }
    if {![llength $missing]} { set missing [missing_codes $pairs $tried] }
    if {![llength $valid]} {
        puts "search: no start code has a result, sweeping every code"
        for {set code 0} {$code < 32} {incr code} {
            if {$code ni $tried} { lappend missing $code }
        }
    }

    set pass 0
    while {[llength $missing]} {
        incr pass
        if {$pass > 8} { error "filter: the code search did not close in 8 passes" }
        lappend tried {*}$missing
        set pairs [dict merge $pairs [sweep_codes $missing search_$pass]]
        set missing [missing_codes $pairs $tried]
    }

    if {[dict size $pairs] == 0} { error "filter: no code gives a cutoff" }
    set best [measure::best_code $pairs $target]
    if {$best != 16} { set guess [settle_guess $best] }
    puts "best code $best, cutoff [format %.2f [expr {[dict get $pairs $best] / 1e3}]] kHz, [llength $tried] codes run"
    return [dict create code $best pairs $pairs]
}

# Find the settled common mode at one code
# Transient benches hold the input at this level, as a driver biased from vcm would.
proc filter::level {code} {
    set deck [deck level.sp level [list CODE $code]]
    set log [run $deck]
    if {![regexp {v\(vcm\) = (\S+)} $log -> level]} { error "filter: no vcm level in [file tail $deck]" }
    if {![string is double -strict $level] || $level < 0.3 || $level > 1.5} {
        error "filter: vcm level $level is out of range"
    }
    return $level
}

# Write the 1 MHz bench clock as a piecewise-linear source
# Each 2 ns edge inside a window of fine edges is given many points on its
# straight line. The points are breakpoints, so ngspice steps through the
# flops' transitions finely; with a pulse source its coarse steps let a flop
# take its own new output (a false hold failure) and the count comes out
# wrong. Outside those windows no flop changes state (pd holds the
# synchroniser, and the counter's clock is gated in power-down and after
# ready), so the edges keep only their corners and cost no time steps.
proc filter::clock {name delay stop windows} {
    set vdd [setting SIGNOFF_VDD]
    set fineOffsets {0 0.4}
    for {set step 9} {$step <= 48} {incr step} { lappend fineOffsets [expr {$step * 0.05}] }
    lappend fineOffsets 2.8 3.2 4.0
    set points [list "0 0"]
    set fineEdges 0
    for {set start $delay} {$start < $stop} {set start [expr {$start + 1e-6}]} {
        set offsets {0 2.0}
        foreach {from to} $windows {
            if {$start >= $from && $start < $to} {
                set offsets $fineOffsets
                incr fineEdges
                break
            }
        }
        foreach {edge level0 level1} [list 0 0 1 500e-9 1 0] {
            foreach offset $offsets {
                set level [expr {$level0 + ($level1 - $level0) * min(1.0, $offset / 2.0)}]
                set time [expr {($start + $edge) * 1e9 + $offset}]
                lappend points [format "%.3fn %.4f" $time [expr {$vdd * $level}]]
            }
        }
    }
    if {[llength $windows] && !$fineEdges} { error "filter: no clock period falls in the fine windows $windows" }
    set path [file join [setting SIGNOFF_DIR] $name.inc]
    set channel [open $path w]
    puts $channel "* Bench clock, 1 MHz with 2 ns edges, first edge at [expr {$delay * 1e6}] us"
    puts $channel "vclk clock 0 pwl("
    foreach point $points { puts $channel "+ $point" }
    puts $channel "+ )"
    close $channel
    return $path
}
