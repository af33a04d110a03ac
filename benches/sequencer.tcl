# Sequencer bench in Icarus

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval sequencer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable testbenches {sequencer_tb reset_tb}
}

# Read the failure count from a testbench's closing line
proc sequencer::failures {output name} {
    set counts {}
    foreach line [split $output \n] {
        if {[regexp "^[string map {. \\.} $name]: (\[0-9\]+) failures\$" [string trim $line] -> count]} {
            lappend counts $count
        }
    }
    if {[llength $counts] == 0} {
        error "$name printed no closing line with its failures"
    }
    if {[llength $counts] > 1} {
        error "$name printed [llength $counts] closing lines"
    }
    return [measure::Integer [lindex $counts 0] "$name failures"]
}

# Find a tool or stop
proc sequencer::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed, so the sequencer cannot be checked"
    }
    return [lindex $path 0]
}

# Compile one testbench with the RTL
proc sequencer::compile {name folder} {
    variable root
    set compiler [tool iverilog]
    set image [file join $folder $name.vvp]
    file delete $image
    set sources [list [file join $root benches sequencer $name.sv] [file join $root rtl sequencer.sv]]
    puts "sequencer: compiling $name"

    # The RTL has no timescale of its own and takes the testbench's, which
    # Icarus would otherwise warn about on every run.
    if {[catch {exec $compiler -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
        error "iverilog could not compile $name:\n$message"
    }
    if {$message ne ""} { puts $message }
    if {![file exists $image]} { error "iverilog wrote no $image" }
    return $image
}

# Run one testbench, echoing its progress
proc sequencer::simulate {name image} {
    set simulator [tool vvp]
    puts "sequencer: running $name"
    set channel [open [list | $simulator -n $image 2>@1] r]
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        append output $line \n
    }
    if {[catch {close $channel} message]} {
        error "vvp stopped with an error in $name: $message"
    }
    return [failures $output $name]
}

proc sequencer::main {} {
    variable root
    variable testbenches
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build sequencer_bench]
    }
    file mkdir $folder

    set total 0
    foreach name $testbenches {
        set image [compile $name $folder]
        set count [simulate $name $image]
        puts "sequencer: $name found $count failures"
        incr total $count
    }
    measure::report failures $total
}

# Run only when called as a script, so the tests can load the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sequencer::main} message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
