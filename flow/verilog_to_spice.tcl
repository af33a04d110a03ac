#!/usr/bin/env tclsh
# Gate-level Verilog to SPICE

set program verilog_to_spice
set power_net vdd_logic
set ground_net vss
array set supply_pins {VPWR power VPB power VGND ground VNB ground}

proc fail {message} {
    puts stderr "$::program: error: $message"
    exit 1
}

proc note {message} {
    puts "$::program: $message"
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Blank block comments in place
# Newlines are kept, so token line numbers still match the file.
proc strip_block_comments {text path} {
    while {[set start [string first "/*" $text]] >= 0} {
        set end [string first "*/" $text $start+2]
        if {$end < 0} {
            fail "$path: unterminated block comment"
        }
        set comment [string range $text $start $end+1]
        regsub -all {[^\n]} $comment " " blank
        set text [string replace $text $start $end+1 $blank]
    }
    return $text
}

# Split the netlist into tokens
# Every token is a list of kind, value and line number.
proc tokenize {text path} {
    set pattern {//.*|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|[0-9]+|\S}
    set tokens {}
    set number 0
    foreach line [split [strip_block_comments $text $path] "\n"] {
        incr number
        foreach word [regexp -all -inline -- $pattern $line] {
            if {[string match "//*" $word]} {
                break
            } elseif {[string index $word 0] eq "\\"} {
                lappend tokens [list id [string range $word 1 end] $number]
            } elseif {[regexp {^[A-Za-z_]} $word]} {
                lappend tokens [list id $word $number]
            } elseif {[string first "'" $word] >= 0} {
                lappend tokens [list constant $word $number]
            } elseif {[string is digit $word]} {
                lappend tokens [list number $word $number]
            } else {
                lappend tokens [list symbol $word $number]
            }
        }
    }
    lappend tokens [list end "end of file" $number]
    return $tokens
}

# Token stream helpers
proc peek {} {
    return [lindex $::tokens $::position]
}

proc next_token {} {
    set token [lindex $::tokens $::position]
    if {[lindex $token 0] ne "end"} {
        incr ::position
    }
    return $token
}

proc syntax_error {token expected} {
    fail "$::netlist_path:[lindex $token 2]: expected $expected, found '[lindex $token 1]'"
}

proc expect_symbol {symbol} {
    set token [next_token]
    if {[lindex $token 0] ne "symbol" || [lindex $token 1] ne $symbol} {
        syntax_error $token "'$symbol'"
    }
}

proc expect_id {what} {
    set token [next_token]
    if {[lindex $token 0] ne "id"} {
        syntax_error $token $what
    }
    return [lindex $token 1]
}

proc expect_number {} {
    set token [next_token]
    if {[lindex $token 0] ne "number"} {
        syntax_error $token "a number"
    }
    return [lindex $token 1]
}

proc at_symbol {symbol} {
    set token [peek]
    return [expr {[lindex $token 0] eq "symbol" && [lindex $token 1] eq $symbol}]
}

# Parse a net reference
# Returns the bit name, or an empty string for an empty connection.
proc parse_net {} {
    set token [peek]
    switch -- [lindex $token 0] {
        id {
            next_token
            set name [lindex $token 1]
            if {[at_symbol "\["]} {
                next_token
                set bit [expect_number]
                expect_symbol "\]"
                return [bus_bit $name $bit $token]
            }
            return [scalar_net $name $token]
        }
        constant {
            fail "$::netlist_path:[lindex $token 2]: constant [lindex $token 1] must be driven by a tie cell (run hilomap in synthesis)"
        }
        default {
            if {[at_symbol ")"]} {
                return ""
            }
            syntax_error $token "a net"
        }
    }
}

proc scalar_net {name token} {
    if {[dict exists $::buses $name]} {
        fail "$::netlist_path:[lindex $token 2]: bus $name is used without a bit select"
    }
    if {![dict exists $::scalars $name]} {
        fail "$::netlist_path:[lindex $token 2]: net $name is not declared"
    }
    return $name
}

proc bus_bit {name bit token} {
    if {![dict exists $::buses $name]} {
        fail "$::netlist_path:[lindex $token 2]: $name is not a declared bus"
    }
    lassign [dict get $::buses $name] msb lsb
    if {$bit < min($msb, $lsb) || $bit > max($msb, $lsb)} {
        fail "$::netlist_path:[lindex $token 2]: bit $name\[$bit\] is out of range"
    }
    return "$name\[$bit\]"
}

# Parse a declaration list
proc parse_declaration {kind} {
    set range {}
    if {[at_symbol "\["]} {
        next_token
        set msb [expect_number]
        expect_symbol ":"
        set lsb [expect_number]
        expect_symbol "\]"
        set range [list $msb $lsb]
    }
    while 1 {
        set name [expect_id "a net name"]
        if {$range eq {}} {
            dict set ::scalars $name 1
        } else {
            dict set ::buses $name $range
        }
        if {$kind ne "wire"} {
            if {$range ne {}} {
                fail "$::netlist_path: bus port $name is not supported (run splitnets -ports in synthesis)"
            }
            dict set ::directions $name $kind
        }
        if {[at_symbol ","]} {
            next_token
            continue
        }
        expect_symbol ";"
        return
    }
}

# Parse a cell instance
proc parse_instance {cell} {
    set line [lindex [peek] 2]
    if {[at_symbol "#"]} {
        fail "$::netlist_path:$line: parameterised instances are not supported"
    }
    set name [expect_id "an instance name"]
    if {[dict exists $::instances $name]} {
        fail "$::netlist_path:$line: instance $name is declared twice"
    }
    expect_symbol "("
    set connections {}
    while {![at_symbol ")"]} {
        if {![at_symbol "."]} {
            syntax_error [peek] "a named connection (positional connections are not supported)"
        }
        next_token
        set pin [expect_id "a pin name"]
        if {[dict exists $connections $pin]} {
            fail "$::netlist_path:$line: pin $pin of $name is connected twice"
        }
        expect_symbol "("
        set net [parse_net]
        expect_symbol ")"
        if {$net ne ""} {
            dict set connections $pin $net
        }
        if {[at_symbol ","]} {
            next_token
        }
    }
    expect_symbol ")"
    expect_symbol ";"
    dict set ::instances $name [list $cell $connections $line]
}

# Parse the single module
proc parse_netlist {} {
    set token [next_token]
    if {[lindex $token 1] ne "module"} {
        syntax_error $token "'module'"
    }
    set ::module [expect_id "a module name"]
    expect_symbol "("
    while {![at_symbol ")"]} {
        lappend ::ports [expect_id "a port name"]
        if {[at_symbol ","]} {
            next_token
        }
    }
    expect_symbol ")"
    expect_symbol ";"

    while 1 {
        set token [peek]
        set kind [lindex $token 0]
        set word [lindex $token 1]
        if {$kind ne "id"} {
            syntax_error $token "a statement"
        }
        switch -- $word {
            input - output - inout - wire {
                next_token
                parse_declaration $word
            }
            assign {
                next_token
                set target [parse_net]
                expect_symbol "="
                set source [parse_net]
                expect_symbol ";"
                if {$target eq "" || $source eq ""} {
                    syntax_error $token "an assignment between two nets"
                }
                lappend ::aliases [list $target $source [lindex $token 2]]
            }
            endmodule {
                next_token
                break
            }
            module {
                fail "$::netlist_path:[lindex $token 2]: more than one module found, the netlist must be flat"
            }
            default {
                next_token
                parse_instance $word
            }
        }
    }

    set token [next_token]
    if {[lindex $token 0] ne "end"} {
        syntax_error $token "end of file after endmodule"
    }
    foreach port $::ports {
        if {![dict exists $::directions $port]} {
            fail "$::netlist_path: port $port has no direction"
        }
    }
}

# Resolve assign aliases onto one net
# A port always names the merged net, because it appears in the subcircuit header.
proc resolve {net} {
    while {[dict exists $::alias_of $net]} {
        set net [dict get $::alias_of $net]
    }
    return $net
}

proc merge_aliases {} {
    foreach alias $::aliases {
        lassign $alias target source line
        set target [resolve $target]
        set source [resolve $source]
        if {$target eq $source} {
            continue
        }
        set target_is_port [dict exists $::directions $target]
        set source_is_port [dict exists $::directions $source]
        if {$target_is_port && $source_is_port} {
            fail "$::netlist_path:$line: assign shorts ports $target and $source, a buffer is needed"
        }
        if {$source_is_port} {
            dict set ::alias_of $target $source
        } else {
            dict set ::alias_of $source $target
        }
    }
}

# Map Verilog names to SPICE names
# SPICE names are case-insensitive, so collisions are checked in lower case.
proc sanitize {name} {
    set clean [string map {"\[" "_" "\]" ""} $name]
    regsub -all {[^A-Za-z0-9_]} $clean "_" clean
    return $clean
}

proc spice_node {net} {
    set node [sanitize $net]
    set key [string tolower $node]
    if {[dict exists $::node_owner $key] && [dict get $::node_owner $key] ne $net} {
        fail "nets [dict get $::node_owner $key] and $net both map to SPICE node $node"
    }
    dict set ::node_owner $key $net
    return $node
}

proc spice_instance {name} {
    set instance X[sanitize $name]
    set key [string tolower $instance]
    if {[dict exists $::instance_owner $key]} {
        fail "instances [dict get $::instance_owner $key] and $name both map to $instance"
    }
    dict set ::instance_owner $key $name
    return $instance
}

# Read pin directions of the used cells from the LEF
proc read_lef_directions {path cells} {
    set directions {}
    set macro ""
    set pin ""
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {[regexp {^MACRO\s+(\S+)} $line -> name]} {
            set macro [expr {$name in $cells ? $name : ""}]
            set pin ""
        } elseif {$macro eq ""} {
            continue
        } elseif {[regexp {^PIN\s+(\S+)} $line -> name]} {
            set pin $name
        } elseif {$pin ne "" && [regexp {^DIRECTION\s+(\S+)} $line -> direction]} {
            dict set directions $macro $pin [string tolower $direction]
        } elseif {$pin ne "" && $line eq "END $pin"} {
            set pin ""
        }
    }
    return $directions
}

# Read the used subcircuits from the kit netlist
proc read_kit_subcircuits {path cells} {
    set subcircuits {}
    set current ""
    set header_open 0
    foreach line [split [read_text $path] "\n"] {
        if {$current eq ""} {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins] && $name in $cells} {
                if {[dict exists $subcircuits $name]} {
                    fail "$path: subcircuit $name is defined twice"
                }
                set current $name
                set header_open 1
                dict set subcircuits $name pins $pins
                dict set subcircuits $name text [list $line]
            }
            continue
        }
        dict with subcircuits $current {
            lappend text $line
        }
        if {$header_open && [regexp {^\+(.*)$} $line -> more]} {
            dict with subcircuits $current {
                append pins " $more"
            }
            continue
        }
        set header_open 0
        if {[regexp -nocase {^\.ends} $line]} {
            set current ""
        }
    }
    if {$current ne ""} {
        fail "$path: subcircuit $current has no .ends"
    }
    foreach cell $cells {
        if {![dict exists $subcircuits $cell]} {
            fail "cell $cell is not defined in $path"
        }
    }
    return $subcircuits
}

# Check arguments
if {$argc != 2} {
    puts stderr "usage: tclsh verilog_to_spice.tcl <netlist.v> <output.spice>"
    exit 2
}
lassign $argv netlist_path spice_path
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set kit_spice $library/spice/sky130_fd_sc_hd.spice
set kit_lef $library/lef/sky130_fd_sc_hd.lef

# Parse the netlist
note "reading $netlist_path"
set tokens [tokenize [read_text $netlist_path] $netlist_path]
set position 0
set module ""
set ports {}
set directions {}
set scalars {}
set buses {}
set instances {}
set aliases {}
set alias_of {}
set node_owner {}
set instance_owner {}
parse_netlist
merge_aliases
if {[dict size $instances] == 0} {
    fail "$netlist_path: module $module contains no cell instances"
}

set cells [lsort -unique [lmap {name instance} $instances {lindex $instance 0}]]
note "module $module has [dict size $instances] instances of [llength $cells] cell types"

# Load the kit views
note "reading $kit_spice"
set subcircuits [read_kit_subcircuits $kit_spice $cells]
note "reading $kit_lef"
set pin_directions [read_lef_directions $kit_lef $cells]

# Reserve the supply and port nodes
foreach rail [list $power_net $ground_net] {
    dict set node_owner [string tolower $rail] "supply $rail"
}
foreach port $ports {
    spice_node $port
}

# Build instance lines
set lines {}
foreach name [lsort -dictionary [dict keys $instances]] {
    lassign [dict get $instances $name] cell connections line
    set pins [dict get $subcircuits $cell pins]
    foreach pin [dict keys $connections] {
        if {$pin ni $pins} {
            fail "$netlist_path:$line: $cell has no pin $pin (instance $name)"
        }
        if {[info exists supply_pins($pin)]} {
            fail "$netlist_path:$line: supply pin $pin of $name must not be connected in the netlist"
        }
    }
    set nodes {}
    foreach pin $pins {
        if {[dict exists $connections $pin]} {
            lappend nodes [spice_node [resolve [dict get $connections $pin]]]
        } elseif {[info exists supply_pins($pin)]} {
            lappend nodes [expr {$supply_pins($pin) eq "power" ? $power_net : $ground_net}]
        } elseif {[dict exists $pin_directions $cell $pin] && [dict get $pin_directions $cell $pin] eq "output"} {
            lappend nodes [spice_node "nc_${name}_$pin"]
        } else {
            fail "$netlist_path:$line: pin $pin of $name ($cell) is not connected"
        }
    }
    lappend lines "[spice_instance $name] [join $nodes] $cell"
}

# Write the subcircuit
# The output is written to a temporary file first, so a failure never leaves a
# partial netlist behind.
file mkdir [file dirname $spice_path]
set temporary $spice_path.tmp
set channel [open $temporary w]
puts $channel "* Generated by flow/verilog_to_spice.tcl from [file tail $netlist_path], do not edit"
puts $channel ""
puts $channel ".subckt $module [join $ports] $power_net $ground_net"
puts $channel [join $lines "\n"]
puts $channel ".ends $module"
foreach cell $cells {
    puts $channel ""
    puts $channel [join [dict get $subcircuits $cell text] "\n"]
}
close $channel
file rename -force $temporary $spice_path
note "wrote $spice_path"
