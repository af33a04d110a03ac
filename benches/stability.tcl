# Phase margin of every follower loop in place

source [file join [file dirname [file normalize [info script]]] filter.tcl]
source [file join [file dirname [file normalize [info script]]] probe.tcl]

# X net of each conveyor cell
set xnets {conveyor x feedback_conveyor x output_conveyor x vcm_buffer x input_conveyor x1}

proc probe_netlist {folder target} {
    set cells [read_cells [filter::setting SIGNOFF_NETLIST]]

    set channel [open [file join $filter::root netlist leoc.spice] r]
    set top [read $channel]
    close $channel
    if {![regexp {(?s)\.subckt leoc_core .*?\.ends leoc_core} $top core]} {
        error "stability: no leoc_core in netlist/leoc.spice"
    }
    set core [string map {".subckt leoc_core" ".subckt leoc_probe" ".ends leoc_core" ".ends leoc_probe"} $core]

    # Swap the opened copy into the target instance
    if {![regexp -line "^$target (.*) (conveyor|feedback_conveyor|output_conveyor|vcm_buffer|input_conveyor)\$" $core -> nodes cell]} {
        error "stability: no conveyor instance $target in leoc_core"
    }
    set xnet [dict get $::xnets $cell]
    set probe [open_copy $cells $cell $xnet]
    set core [regsub -line "^($target .*) $cell\$" $core "\\1 ${cell}_probe"]

    # Name the X node as the deck sees it
    set index [lsearch -exact [dict get $cells $cell ports] $xnet]
    if {$index >= 0} {
        set node [lindex $nodes $index]
        set node [expr {$node in {vcm out in} ? $node : "xdut.$node"}]
    } else {
        set node xdut.$target.$xnet
    }
    set sense xdut.$target.probe_sense

    # List the child cells that the copy flattens
    set children {}
    foreach words [dict get $cells $cell body] {
        lassign [split_instance $words] - model
        if {[string match -nocase x* [lindex $words 0]] && [dict exists $cells $model]} {
            lappend children [string tolower [lindex $words 0]]
        }
    }

    set path [file join $folder probe_$target.spice]
    set channel [open $path w]
    puts $channel "* Opened-loop copies for $target, written by benches/stability.tcl\n$probe\n$core"
    close $channel
    return [list $path $node $sense $children]
}

# Read the node voltages that a deck prints with "print all"
proc printed_nodes {log} {
    set nodes {}
    foreach line [split $log \n] {
        if {[regexp {^(xdut\.[^ #()]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set nodes $name $value
        }
    }
    return $nodes
}

# Run one stability deck, trying the solver settings in turn
# The operating point of the whole filter at ss_cold is fragile: each setting
# below finds it for some opened copies and falls back to a transient for
# others. Every setting solves the same circuit, so the first that converges
# without the fallback is used. Where every setting falls back, the fallback's
# solution is kept only if each node sits within 1 mV of the closed filter's.
proc solve {name values {closed {}}} {
    set settings {klu {klu gmin=1e-15} {klu rshunt=1e12} sparse}
    foreach options $settings {
        set deck [filter::deck stability.sp $name [concat $values [list OPTIONS $options]]]
        set log [filter::run $deck allow]
        if {![string match "*Transient op started*" $log]} { return $log }
        puts "$name: no operating point with .option $options"
    }
    if {[dict size $closed] > 0} {
        set worst 0.0
        set compared 0
        dict for {node value} [printed_nodes $log] {
            if {[dict exists $closed $node]} {
                set worst [expr {max($worst, abs($value - [dict get $closed $node]))}]
                incr compared
            }
        }
        if {$compared > 50 && $worst <= 1e-3} {
            puts "$name: the transient fallback lands within [format %.2g [expr {$worst * 1e3}]] mV of the closed filter on $compared nodes, kept"
            return $log
        }
        puts "$name: the transient fallback lands [format %.3g [expr {$worst * 1e3}]] mV from the closed filter on $compared nodes"
    }
    error "stability: $name finds no operating point with any solver setting"
}

# Take every node voltage of the closed filter as a starting guess
# An opened copy can miss the operating point from scratch (at ss_cold the
# default solver falls back to a transient), so each probe deck starts its
# Newton steps from the filter's own solution. The probe source is 0 V at DC,
# so the solution that it finds is that same point.
proc closed_nodes {code} {
    set folder [filter::setting SIGNOFF_DIR]
    set empty [file join $folder probe_none.spice]
    set channel [open $empty w]
    puts $channel "* No opened copy"
    close $channel

    # Start from the settled wake-up state that the code search wrote
    # Started from it, the closed filter's operating point must converge
    # without the fallback.
    set guess $filter::guess
    set ::level [dict get $filter::levels $guess]
    set log [solve stability_closed_$code [list CODE $code LEVEL $::level PROBE $empty GUESS $guess CORE leoc_core ANALYSIS "op\nprint all"]]
    set nodes [printed_nodes $log]
    if {[dict size $nodes] < 50} { error "stability: only [dict size $nodes] node voltages in stability_closed.sp" }
    return $nodes
}

# Write the starting guess for one opened copy
# A flattened child names its net x1_a where the closed filter has x1.a, and
# nets deeper inside a flattened child are left to the solver.
proc nodeset {nodes target children path} {
    set channel [open $path w]
    puts $channel "* Starting guess from the closed filter"
    dict for {name value} $nodes {
        set inner [split [string range $name [string length "xdut.$target."] end] .]
        if {[string match "xdut.$target.*" $name] && [lindex $inner 0] in $children} {
            if {[llength $inner] != 2} { continue }
            set name "xdut.$target.[join $inner _]"
        }
        puts $channel ".nodeset v($name)=$value"
    }
    close $channel
}

# Run every loop at the lowest, the best and the top code
# The code is a pin, and the margin falls as the code falls, because Gb and
# Gc load X less.
set best [dict get [filter::search] code]
set margins {}
foreach code [lsort -integer -unique [list 0 $best 31]] {
    set nodes [closed_nodes $code]
    foreach target {xcc1 xcc2 xcc3 xcc4 xcc5 xcc6} {
        lassign [probe_netlist [filter::setting SIGNOFF_DIR] $target] probe node sense children
        set guess [file join [filter::setting SIGNOFF_DIR] nodeset_$target.spice]
        nodeset $nodes $target $children $guess
        set name [string range $target 1 end]_$code
        set loop [file join [filter::setting SIGNOFF_DIR] loop_$name]
        set analysis [join [list "op" "print all" {*}[injection_steps "dec 20 0.1 100meg" $node $sense xdut.$target $loop]] \n]
        solve stability_$name [list CODE $code LEVEL $::level PROBE $probe GUESS $guess CORE leoc_probe ANALYSIS $analysis] $nodes
        lassign [bode [loop_rows $loop]] freqs gains phases

        # Keep the points above 300 kHz
        # The filter's own loop closes around CC2 and CC3 through their Y inputs and
        # dominates below the passband edge, so only the follower's own crossover
        # region is read.
        set high [lmap frequency $freqs gain $gains phase $phases { expr {$frequency >= 300e3 ? [list $frequency $gain $phase] : [continue]} }]
        set freqs [lmap row $high { lindex $row 0 }]
        set gains [lmap row $high { lindex $row 1 }]
        set phases [lmap row $high { lindex $row 2 }]
        lassign [loop_margin $freqs $gains $phases "stability: $target at code $code"] unity margin
        set label [expr {$code == $best ? "[string range $target 1 end]" : $name}]
        puts "$name: unity gain at [format %.2f [expr {$unity / 1e6}]] MHz, margin [format %.1f $margin] deg"
        measure::report ${label}_unity_mhz [expr {$unity / 1e6}]
        measure::report ${label}_margin_deg $margin
        lappend margins $margin
    }
}
measure::report phase_margin_deg [measure::worst $margins min]
