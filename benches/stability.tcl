# Phase margin of every follower loop in place

source [file join [file dirname [file normalize [info script]]] filter.tcl]

# Open one conveyor's feedback at the gates of M2 and M12
# The copy takes an extra pin for the sense side, and a 0 V source with the
# AC drive joins it to X, so the loop keeps its DC point and its real load.
proc open_copy {cells cell} {
    if {![regexp "(?s)\\.subckt $cell (.*?)\n(.*?\\.ends\[^\n\]*)" $cells -> ports body]} {
        error "stability: no $cell subcircuit in the netlist"
    }
    set opened 0
    set lines {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^(xm2|xm12) (\S+) x (.*)$} $line -> name drain rest]} {
            set line "$name $drain probe_sense $rest"
            incr opened
        }
        lappend lines $line
    }
    if {$opened != 2} { error "stability: found $opened of the two feedback gates in $cell" }
    return ".subckt ${cell}_probe [string trim $ports] probe_sense\n[join $lines \n]\n"
}

proc probe_netlist {folder target} {
    set channel [open [filter::setting SIGNOFF_NETLIST] r]
    set cells [read $channel]
    close $channel

    set channel [open [file join $filter::root netlist leoc.spice] r]
    set top [read $channel]
    close $channel
    if {![regexp {(?s)\.subckt leoc_core .*?\.ends leoc_core} $top core]} {
        error "stability: no leoc_core in netlist/leoc.spice"
    }
    set core [string map {".subckt leoc_core" ".subckt leoc_probe" ".ends leoc_core" ".ends leoc_probe"} $core]

    # Swap the opened copy into the target instance
    if {$target eq "xcc1"} {
        set probe [open_copy $cells conveyor]
        if {![regexp {(?s)\.subckt input_conveyor (.*?)\n(.*?\.ends[^\n]*)} $cells -> inputPorts inputBody]} {
            error "stability: no input_conveyor subcircuit in the netlist"
        }
        set inputBody [regsub -line {^(X1 \S+ (\S+) .*) conveyor$} $inputBody "\\1 probe_sense conveyor_probe\nvprobe probe_sense \\2 dc 0 ac 1"]
        if {![string match *vprobe* $inputBody]} { error "stability: CC1 not found in input_conveyor" }
        append probe ".subckt input_conveyor_probe [string trim $inputPorts]\n$inputBody\n"
        set core [regsub -line {^(xcc1 .*) input_conveyor$} $core {\1 input_conveyor_probe}]
        set node xdut.xcc1.x1
        set sense xdut.xcc1.probe_sense
    } else {
        if {![regexp -line "^$target \\S+ (\\S+) .* (conveyor|output_conveyor)\$" $core -> node cell]} {
            error "stability: no conveyor instance $target in leoc_core"
        }
        set probe [open_copy $cells $cell]
        set core [regsub -line "^($target .*) $cell\$" $core "\\1 probe_sense ${cell}_probe\nvprobe probe_sense $node dc 0 ac 1"]

        # Pins of leoc_core keep their bench names
        set node [expr {$node in {vcm out in} ? $node : "xdut.$node"}]
        set sense xdut.probe_sense
    }
    set path [file join $folder probe_$target.spice]
    set channel [open $path w]
    puts $channel "* Opened-loop copies for $target, written by benches/stability.tcl\n$probe\n$core"
    close $channel
    return [list $path $node $sense]
}

set code [dict get [filter::search] code]
set margins {}
foreach target {xcc1 xcc2 xcc3 xcc4 xcc5} {
    lassign [probe_netlist [filter::setting SIGNOFF_DIR] $target] probe node sense
    set deck [filter::deck stability.sp stability_$target [list CODE $code PROBE $probe XNODE $node SENSE $sense]]
    filter::run $deck
    set rows [measure::read_columns [file join [file dirname $deck] loop.txt] 4]

    # Unwrap the loop phase from its low-frequency value
    set freqs {}
    set gains {}
    set phases {}
    set offset 0.0
    set previous {}
    foreach row $rows {
        lassign $row frequency real - imag
        set phase [expr {atan2($imag, $real) * 180 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} { set offset [expr {$offset - 360}] }
            while {$phase + $offset - $previous < -180} { set offset [expr {$offset + 360}] }
        }
        set previous [expr {$phase + $offset}]
        lappend freqs $frequency
        lappend gains [expr {10 * log10($real * $real + $imag * $imag)}]
        lappend phases $previous
    }

    # Keep the points above 300 kHz
    # The filter's own loop closes around CC2 and CC3 through their Y inputs and
    # dominates below the passband edge, so only the follower's own crossover
    # region is read, and its phase is referred to a quarter of that frequency.
    set high [lmap frequency $freqs gain $gains phase $phases { expr {$frequency >= 300e3 ? [list $frequency $gain $phase] : [continue]} }]
    set freqs [lmap row $high { lindex $row 0 }]
    set gains [lmap row $high { lindex $row 1 }]
    set phases [lmap row $high { lindex $row 2 }]
    set unity [measure::crossing $freqs $gains 0 fall]
    set reference [measure::value_at $freqs $phases [expr {max([lindex $freqs 0], $unity / 4)}]]
    set turns [expr {floor($reference / 360.0) + 1}]
    set phases [lmap phase $phases { expr {$phase - 360.0 * $turns} }]
    set reference [expr {$reference - 360.0 * $turns}]
    if {$reference < -180} {
        error "stability: $target loop phase is [format %.0f $reference] deg a quarter below crossover"
    }
    set margin [expr {180 + [measure::value_at $freqs $phases $unity]}]
    set name [string range $target 1 end]
    puts "$name: unity gain at [format %.2f [expr {$unity / 1e6}]] MHz, margin [format %.1f $margin] deg"
    measure::report ${name}_unity_mhz [expr {$unity / 1e6}]
    measure::report ${name}_margin_deg $margin
    lappend margins $margin
}
measure::report phase_margin_deg [measure::worst $margins min]
