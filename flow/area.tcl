#!/usr/bin/env tclsh
# Device area of the macro
#
# Usage: tclsh flow/area.tcl
# Sums the drawn area of every kit device (W x L of each MOSFET, resistor and
# MIM capacitor) in leoc_core, through the leaf netlists in build/cells and
# netlist/leoc.spice, and prints it for each block instance.

set root [file dirname [file dirname [file normalize [info script]]]]

# Read every subcircuit, joining continuation lines
proc read_cells {path} {
    if {![file readable $path]} {
        puts stderr "area: cannot read $path (run make netlists)"
        exit 1
    }
    set text [regsub -all {\n\+} [read [set handle [open $path]]][close $handle] " "]
    set cells {}
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} { continue }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [lindex $words 1]
            dict set cells $name {}
        } elseif {$keyword eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string match -nocase x* [lindex $words 0]]} {
            dict lappend cells $name $words
        }
    }
    return $cells
}

set cells {}
foreach path [glob -nocomplain [file join $root build cells *.spice]] {
    set cells [dict merge $cells [read_cells $path]]
}
set cells [dict merge $cells [read_cells [file join $root netlist leoc.spice]]]

# Sum one instance's device area, in um2
proc device_area {words} {
    set width ""
    set length ""
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp -nocase {^w=([0-9.e+-]+)$} $word -> value]} { set width $value }
        if {[regexp -nocase {^l=([0-9.e+-]+)$} $word -> value]} { set length $value }
        if {[string first = $word] < 0} { set model $word }
    }
    return [list $model $width $length]
}

proc cell_area {name} {
    set total 0.0
    foreach words [dict get $::cells $name] {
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
foreach words [dict get $cells leoc_core] {
    lassign [device_area $words] model width length
    set area [expr {[dict exists $cells $model] ? [cell_area $model] : $width * $length}]
    puts [format "area: %-6s %-24s %9.0f um2" [lindex $words 0] $model $area]
    set total [expr {$total + $area}]
}
puts [format "area: device total %.0f um2" $total]
