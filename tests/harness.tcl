# Test harness shared by the test files

set passed 0
set failed 0
set unlisted 0
set caseNames {}

# Load listed misses, one case name a line
set knownMisses {}
set missFile [file join [file dirname [file normalize [info script]]] known_misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend knownMisses [lindex $line 0]
        }
    }
    close $channel
}

proc case {name body} {
    global passed failed unlisted caseNames knownMisses
    if {$name in $caseNames} {
        error "case $name is defined twice"
    }
    lappend caseNames $name
    set listed [expr {$name in $knownMisses}]

    # Run the body at global level so that shared helpers are visible
    if {[catch {uplevel #0 $body} message]} {
        set message [string map [list \n {\n}] $message]
        incr failed
        if {$listed} {
            puts "miss  $name: $message (listed in known_misses.txt)"
        } else {
            incr unlisted
            puts "FAIL  $name: $message"
        }
    } else {
        incr passed
        if {$listed} {
            puts "pass  $name (listed in known_misses.txt, now passes)"
        } else {
            puts "pass  $name"
        }
    }
}

# Assertions

proc near {actual expected relative what} {
    if {![string is double -strict $actual]} {
        error "$what: got non-number \"$actual\""
    }
    if {abs($actual - $expected) > $relative * abs($expected)} {
        error "$what: got $actual, expected $expected within [expr {$relative * 100}]%"
    }
}

proc within {actual expected tolerance what} {
    if {![string is double -strict $actual]} {
        error "$what: got non-number \"$actual\""
    }
    if {abs($actual - $expected) > $tolerance} {
        error "$what: got $actual, expected $expected within $tolerance"
    }
}

proc same {actual expected what} {
    if {$actual ne $expected} {
        error "$what: got \"$actual\", expected \"$expected\""
    }
}

# Check that a script fails and that its message matches a glob pattern
proc fails {script pattern what} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what: no error, returned \"$message\""
    }
    if {![string match $pattern $message]} {
        error "$what: error \"$message\" does not match \"$pattern\""
    }
}

# Signal builders

proc logGrid {start stop perDecade} {
    set count [expr {int(round(log10($stop / $start) * $perDecade))}]
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [expr {$start * 10.0 ** ($index / double($perDecade))}]
    }
    return $grid
}

proc secondOrderDb {freqs fc q} {
    set gains {}
    foreach f $freqs {
        set x [expr {$f / $fc}]
        lappend gains [expr {-10.0 * log10((1.0 - $x * $x) ** 2 + ($x / $q) ** 2)}]
    }
    return $gains
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Close the run
# Only an unlisted failure fails the run; a listed miss is printed and counted.
proc finish {} {
    global passed failed unlisted caseNames knownMisses
    foreach name $knownMisses {
        if {$name ni $caseNames} {
            puts "note  known_misses.txt lists $name, which is not a case"
        }
    }
    puts "$passed passed, $failed failed"
    exit [expr {$unlisted > 0}]
}
