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

# Read a subcircuit's port line
proc subckt_line {path cell} {
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            close $handle
            return [regsub -all {\s+} [string trim $line] " "]
        }
    }
    close $handle
    error "$path has no subcircuit $cell"
}

# List the named nets of a subcircuit
# xschem names an unlabelled net netN, and such names are left out.
proc net_names {path cell} {
    set text [regsub -all {\n\+} [read [set handle [open $path]]][close $handle] " "]
    set names {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} { continue }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} { set inside [expr {[lindex $words 1] eq $cell}]; continue }
        if {$keyword eq ".ends"} { set inside 0; continue }
        if {!$inside} { continue }
        set nodes [lmap word [lrange $words 1 end] { if {[string first = $word] >= 0} continue; set word }]
        foreach node [lrange $nodes 0 end-1] {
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
        if {[subckt_line $old $cell] ne [subckt_line $new $cell]} {
            error "the port order differs from $revision"
        }
        set kept [net_names $new $cell]
        set lost [lmap name [net_names $old $cell] { if {$name in $kept} continue; set name }]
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
