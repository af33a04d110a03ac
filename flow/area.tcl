#!/usr/bin/env tclsh
# Device area of the macro
#
# Usage: tclsh flow/area.tcl
# Sums the drawn area of every kit device (W x L of each MOSFET, resistor and
# MIM capacitor) in leoc_core, through the leaf netlists in build/cells and
# netlist/leoc.spice, and prints it for each block instance.

set root [file dirname [file dirname [file normalize [info script]]]]

# Read the leaf netlists and the top level with the benches' reader
source [file join $root benches probe.tcl]
set paths [concat [glob -nocomplain [file join $root build cells *.spice]] [list [file join $root netlist leoc.spice]]]
set cells {}
foreach path $paths {
    if {![file readable $path]} {
        puts stderr "area: cannot read $path (run make netlists)"
        exit 1
    }
    set cells [dict merge $cells [read_cells $path]]
}

# Give an instance's model, W and L
proc device_area {words} {
    lassign [split_instance $words] nodes model parameters
    set width ""
    set length ""
    foreach parameter $parameters {
        regexp -nocase {^w=([0-9.e+-]+)$} $parameter -> width
        regexp -nocase {^l=([0-9.e+-]+)$} $parameter -> length
    }
    return [list $model $width $length]
}

proc cell_area {name} {
    set total 0.0
    foreach words [dict get $::cells $name body] {
        if {![string match -nocase x* [lindex $words 0]]} { continue }
        lassign [device_area $words] model width length
        if {[dict exists $::cells $model]} {
            set total [expr {$total + [cell_area $model]}]
        } elseif {[string match sky130_fd_pr__* $model]} {
            if {$width eq "" || $length eq ""} { error "area: [lindex $words 0] in $name has no W or L" }
            set total [expr {$total + $width * $length}]
        } else {
            error "area: [lindex $words 0] in $name uses $model, which is neither a cell nor a kit device"
        }
    }
    return $total
}

# Print each block of the core
if {![dict exists $cells leoc_core]} {
    puts stderr "area: netlist/leoc.spice has no leoc_core"
    exit 1
}
set total 0.0
foreach words [dict get $cells leoc_core body] {
    if {![string match -nocase x* [lindex $words 0]]} { continue }
    lassign [device_area $words] model width length
    set area [expr {[dict exists $cells $model] ? [cell_area $model] : $width * $length}]
    puts [format "area: %-6s %-24s %9.0f um2" [lindex $words 0] $model $area]
    set total [expr {$total + $area}]
}
puts [format "area: device total %.0f um2" $total]
