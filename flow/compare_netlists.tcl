#!/usr/bin/env tclsh
# Leaf netlist comparison against an earlier revision
#
# Usage: tclsh flow/compare_netlists.tcl REVISION CELL...
# Netlists each cell's schematic as it stood at REVISION and as it stands in
# the working tree, then compares the two with netgen and the kit's setup.

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh flow/compare_netlists.tcl REVISION CELL..."
    exit 2
}
set revision [lindex $argv 0]
set cells [lrange $argv 1 end]
foreach tool {git xschem netgen} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "compare: $tool is not installed"
        exit 1
    }
}
set setup [file join $env(PDK_ROOT) $env(PDK) libs.tech netgen $env(PDK)_setup.tcl]
if {![file readable $setup]} {
    puts stderr "compare: the kit has no netgen setup at $setup"
    exit 1
}
set root [file normalize build/compare]
file delete -force $root
file mkdir $root/old $root/new $root/reports
file mkdir [file join $env(HOME) .xschem]

# Unpack the earlier cells
if {[catch {exec sh -c "git archive $revision cells | tar -x -C $root/old"} message]} {
    puts stderr "compare: cannot read cells at $revision: $message"
    exit 1
}
file copy cells $root/new

# Netlist one schematic with its children
proc netlist {side cell} {
    set folder $::root/$side/cells
    set out $::root/$side/xschem/$cell
    file mkdir $out
    set command [list xschem -n -s -q -x --rcfile $folder/xschemrc \
        --tcl {set top_is_subckt 1; set undo_type memory} -o $out $folder/$cell.sch]
    if {[catch {exec {*}$command 2>@1} message] || ![file size $out/$cell.spice]} {
        error "xschem wrote no netlist of $cell at $side: $message"
    }
    set text [read [set handle [open $out/$cell.spice]]][close $handle]
    if {[string match "*IS MISSING*" $text]} {
        error "$cell at $side: a symbol is missing"
    }
    return $out/$cell.spice
}

# Read a netlist's subcircuit with the benches' reader
source [file join [file dirname [file dirname [file normalize [info script]]]] benches probe.tcl]

proc subcircuit {path cell} {
    set cells [read_cells $path]
    if {![dict exists $cells $cell]} { error "$path has no subcircuit $cell" }
    return [dict get $cells $cell]
}

# List the named nets of a subcircuit
# xschem names an unlabelled net netN, and such names are left out.
proc net_names {body} {
    set names {}
    foreach words $body {
        foreach node [lindex [split_instance $words] 0] {
            if {![regexp {^net\d+$} $node]} { dict set names $node 1 }
        }
    }
    return [dict keys $names]
}

# Compare each cell
set failures 0
foreach cell $cells {
    if {[catch {
        set old [netlist old $cell]
        set new [netlist new $cell]
        set before [subcircuit $old $cell]
        set after [subcircuit $new $cell]
        if {[dict get $before ports] ne [dict get $after ports]} {
            error "the port order differs from $revision"
        }
        set kept [net_names [dict get $after body]]
        set lost [lmap name [net_names [dict get $before body]] { if {$name in $kept} continue; set name }]
        if {[llength $lost]} {
            error "these nets lost their names, which benches may probe: [lsort $lost]"
        }
    } message]} {
        puts "compare: $cell: $message"
        incr failures
        continue
    }
    set report $root/reports/$cell.out
    catch {exec netgen -batch lvs [list $old $cell] [list $new $cell] $setup $report >& $root/reports/$cell.log}
    if {![file exists $report]} {
        puts "compare: $cell: netgen wrote no report"
        incr failures
        continue
    }
    set text [read [set handle [open $report]]][close $handle]
    if {[regexp {Final result: Circuits match uniquely\.} $text]
            && ![regexp {Property errors were found} $text]} {
        puts "compare: $cell matches $revision"
    } else {
        puts "compare: $cell differs from $revision (see $report)"
        incr failures
    }
}
puts "compare: [llength $cells] cells, $failures differ"
exit [expr {$failures > 0}]
