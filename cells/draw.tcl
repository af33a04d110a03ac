#!/usr/bin/env tclsh
# Schematic writer for the leaf cells
#
# Usage: tclsh cells/draw.tcl cells/NAME.cell
# Writes cells/NAME.sch and cells/NAME.sym next to the description. Each
# device is placed on a grid with a net label on every terminal and its
# sizing note beside it, so the schematic opens and netlists in xschem.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh cells/draw.tcl cells/NAME.cell"
    exit 2
}
set source [lindex $argv 0]
if {![file readable $source]} {
    puts stderr "draw: cannot read $source"
    exit 1
}
set cell [file rootname [file tail $source]]
set folder [file dirname $source]

# Symbol pins, offsets and attribute templates
set kit {
    nfet_01v8      {sym sky130_fd_pr/nfet_01v8.sym     pins {D {20 -30} G {-20 0} S {20 30} B {20 0}} kind fet}
    nfet_01v8_lvt  {sym sky130_fd_pr/nfet_01v8_lvt.sym pins {D {20 -30} G {-20 0} S {20 30} B {20 0}} kind fet}
    pfet_01v8      {sym sky130_fd_pr/pfet_01v8.sym     pins {D {20 30} G {-20 0} S {20 -30} B {20 0}} kind fet}
    pfet_01v8_lvt  {sym sky130_fd_pr/pfet_01v8_lvt.sym pins {D {20 30} G {-20 0} S {20 -30} B {20 0}} kind fet}
    res_high_po    {sym sky130_fd_pr/res_high_po.sym   pins {P {0 -30} M {0 30} B {-20 0}} kind res}
    cap_mim_m3_1   {sym sky130_fd_pr/cap_mim_m3_1.sym  pins {c0 {0 -30} c1 {0 30}} kind cap}
}

set title ""
set ports {}
set items {}

proc title {text} { set ::title $text }
proc port {name direction} { lappend ::ports [list $name $direction] }
proc device {name model nets sizes note} {
    if {![dict exists $::kit $model]} { error "device $name: unknown model $model" }
    lappend ::items [list device $name $model $nets $sizes $note]
}
proc cell {name child nets note} {
    lappend ::items [list cell $name $child $nets {} $note]
}

if {[catch {source $source} message]} {
    puts stderr "draw: $source: $message"
    exit 1
}
if {$title eq "" || [llength $ports] == 0} {
    puts stderr "draw: $source needs a title and at least one port"
    exit 1
}

# Diffusion areas for one finger per device
proc fet_attributes {sizes} {
    set width [dict get $sizes W]
    set length [dict get $sizes L]
    set fingers [expr {[dict exists $sizes nf] ? [dict get $sizes nf] : 1}]
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    set ad [format %.4g [expr {$drains * $finger * 0.29}]]
    set as [format %.4g [expr {$sources * $finger * 0.29}]]
    set pd [format %.4g [expr {2 * $drains * ($finger + 0.29)}]]
    set ps [format %.4g [expr {2 * $sources * ($finger + 0.29)}]]
    set nr [format %.4g [expr {0.29 / $width}]]
    return "W=$width L=$length nf=$fingers mult=1 ad=$ad as=$as pd=$pd ps=$ps nrd=$nr nrs=$nr sa=0 sb=0 sd=0"
}

# Pins of a child cell, from its own description
proc child_pins {child} {
    set path [file join $::folder $child.cell]
    if {![file readable $path]} { error "cell $child: no description $path" }
    set names {}
    foreach line [split [exec cat $path] \n] {
        if {[lindex $line 0] eq "port"} { lappend names [lindex $line 1] }
    }
    return $names
}

set out [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
lappend out "T {$title} 0 -160 0 0 0.6 0.6 {}"
lappend out "T {Written by cells/draw.tcl from $cell.cell; edit that file and run make.} 0 -110 0 0 0.3 0.3 {layer=8}"

# Ports down the left edge
set row 0
foreach entry $ports {
    lassign $entry name direction
    switch -- $direction {
        in { set symbol ipin.sym }
        out { set symbol opin.sym }
        default { set symbol iopin.sym }
    }
    lappend out "C {$symbol} -300 [expr {$row * 40}] 0 0 {name=p[expr {$row + 1}] lab=$name}"
    incr row
}

# Devices on a grid, labels on every terminal
set column 0
set line 0
set label 0
foreach item $items {
    lassign $item what name model nets sizes note
    set x [expr {$column * 340}]
    set y [expr {$line * 260}]
    if {$what eq "device"} {
        set info [dict get $kit $model]
        set pins [dict get $info pins]
        switch -- [dict get $info kind] {
            fet { set attributes "name=$name [fet_attributes $sizes] model=$model spiceprefix=X" }
            res { set attributes "name=$name W=[dict get $sizes W] L=[dict get $sizes L] model=$model spiceprefix=X mult=1" }
            cap { set attributes "name=$name model=$model W=[dict get $sizes W] L=[dict get $sizes L] MF=1 spiceprefix=X" }
        }
        lappend out "C {[dict get $info sym]} $x $y 0 0 {$attributes}"
    } else {
        set pins {}
        set index 0
        foreach pin [child_pins $model] {
            dict set pins $pin [list -100 [expr {40 * $index}]]
            incr index
        }
        lappend out "C {$model.sym} $x $y 0 0 {name=$name}"
    }
    dict for {pin net} $nets {
        if {![dict exists $pins $pin]} { error "$name: no pin $pin on $model" }
        lassign [dict get $pins $pin] dx dy
        set flip [expr {$dx > 0 ? 1 : 0}]
        lappend out "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
    }
    if {[dict size $nets] != [dict size $pins]} { error "$name: [dict size $pins] pins, [dict size $nets] nets" }
    lappend out "T {$note} [expr {$x - 60}] [expr {$y + 60}] 0 0 0.25 0.25 {layer=4}"
    incr column
    if {$column == 6} { set column 0; incr line }
}

set handle [open [file join $folder $cell.sch] w]
puts $handle [join $out \n]
close $handle

# Symbol: box with inputs left, outputs and supplies right
set height [expr {40 * [llength $ports] + 20}]
set sym [list "v {xschem version=3.4.7 file_version=1.2}" \
    "G {}" \
    "K {type=subcircuit
format=\"@name @pinlist @symname\"
template=\"name=x1\"
}" "V {}" "S {}" "E {}" \
    "L 4 -80 -20 80 -20 {}" "L 4 -80 [expr {$height - 20}] 80 [expr {$height - 20}] {}" \
    "L 4 -80 -20 -80 [expr {$height - 20}] {}" "L 4 80 -20 80 [expr {$height - 20}] {}" \
    "T {@symname} 0 [expr {$height - 10}] 0 0 0.3 0.3 {hcenter=true}" \
    "T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}"]
set index 0
foreach entry $ports {
    lassign $entry name direction
    set y [expr {40 * $index}]
    set dir [expr {$direction eq "inout" ? "inout" : $direction}]
    lappend sym "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$name dir=$dir}"
    lappend sym "L 4 -100 $y -80 $y {}"
    lappend sym "T {$name} -75 [expr {$y - 8}] 0 0 0.2 0.2 {}"
    incr index
}
set handle [open [file join $folder $cell.sym] w]
puts $handle [join $sym \n]
close $handle
puts "draw: wrote $folder/$cell.sch and $cell.sym"
