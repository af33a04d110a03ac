# Netlist reading, loop opening and loop reading for the stability benches

source [file join [file dirname [file normalize [info script]]] biquad.tcl]

# Read every subcircuit of a netlist into a dictionary
# Continuation lines are joined first, and the first definition of a name wins.
proc read_cells {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    set cells {}
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} { continue }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$name ne "" && ![dict exists $cells $name]} {
                dict set cells $name [dict create ports $ports body $body]
            }
            set name ""
        } elseif {$name ne ""} {
            lappend body $words
        }
    }
    return $cells
}

# Split an instance line into its nodes, its model and its parameters
proc split_instance {words} {
    set nodes {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} { lappend parameters $word } else { lappend nodes $word }
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
}

# Flatten one subcircuit down to the kit's devices
# Internal nets and instances of a child take the child's instance name as a
# prefix, so every device of the cell sits in one body.
proc flatten {cells name {prefix ""} {map {}}} {
    set cell [dict get $cells $name]
    set lines {}
    foreach words [dict get $cell body] {
        set instance [lindex $words 0]
        set renamed "[string index $instance 0]$prefix[string range $instance 1 end]"
        if {[string match -nocase x* $instance]} {
            lassign [split_instance $words] nodes model parameters
        } else {
            set nodes [lrange $words 1 2]
            set model ""
            set parameters [lrange $words 3 end]
        }
        set nodes [lmap node $nodes {
            expr {[dict exists $map $node] ? [dict get $map $node] : ($node eq "0" ? "0" : "$prefix$node")}
        }]
        if {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "stability: $instance in $name gives [llength $nodes] nodes to $model, which has [llength $ports]"
            }
            set childMap {}
            foreach port $ports node $nodes { dict set childMap $port $node }
            lappend lines {*}[flatten $cells $model "$prefix${instance}_" $childMap]
        } else {
            lappend lines [list $renamed {*}$nodes {*}[expr {$model eq "" ? {} : [list $model]}] {*}$parameters]
        }
    }
    return $lines
}

# Open a copy of one cell at the gates on its X net
# Every MOSFET whose gate sits on the X net takes its gate from probe_sense
# instead, and a 0 V source joins probe_sense to the X net, so the loop keeps
# its DC point. A current source into probe_sense carries the second injection
# (see double_injection). The gates are found by connectivity, so a flat
# extracted cell with renamed fingers opens the same way.
proc open_copy {cells cell xnet} {
    set ports [dict get $cells $cell ports]
    set top [dict create]
    foreach port $ports { dict set top $port $port }
    set lines {}
    set opened 0
    foreach words [flatten $cells $cell "" $top] {
        if {[string match -nocase x* [lindex $words 0]]} {
            lassign [split_instance $words] nodes model parameters
            if {[regexp {sky130_fd_pr__[np]fet} $model] && [lindex $nodes 1] eq $xnet} {
                lset words 2 probe_sense
                incr opened
            }
        }
        lappend lines [join $words]
    }
    if {$opened == 0} { error "stability: no MOSFET gate on $xnet in $cell" }
    puts "opened $opened gates on $xnet in $cell"
    lappend lines "vprobe probe_sense $xnet dc 0 ac 1" "iprobe 0 probe_sense dc 0 ac 0"
    return ".subckt ${cell}_probe [join $ports]\n[join $lines \n]\n.ends ${cell}_probe\n"
}

# List the ngspice steps of both injections at one break
# The voltage run writes -v(x)/v(sense), the current run the share of the
# injected current that enters the driving side through vprobe. Both sources
# sit in the opened copy, whose instance path is given (xdut or xdut.xcc2).
proc injection_steps {sweep node sense instance name} {
    return [list "ac $sweep" "let voltage_ratio = -v($node) / v($sense)" \
        "wrdata ${name}_voltage.txt real(voltage_ratio) imag(voltage_ratio)" \
        "alter @v.$instance.vprobe\[acmag\] = 0" "alter @i.$instance.iprobe\[acmag\] = 1" \
        "ac $sweep" "let driving_share = i(v.$instance.vprobe)" \
        "wrdata ${name}_current.txt real(driving_share) imag(driving_share)" \
        "alter @v.$instance.vprobe\[acmag\] = 1" "alter @i.$instance.iprobe\[acmag\] = 0"]
}

# Combine a voltage and a current injection into the loop gain
# With Tv = -v(driving side) / v(loaded side) from the voltage run and
# Ti = i(driving side) / i(loaded side) from the current run, the loop gain
# that keeps the loaded side's own impedance is (Tv Ti - 1) / (Tv + Ti + 2).
# Rows are frequency, real and imaginary parts; the result has the same form.
proc double_injection {voltageRows currentRows} {
    if {[llength $voltageRows] != [llength $currentRows] || [llength $voltageRows] == 0} {
        error "double injection: [llength $voltageRows] voltage rows against [llength $currentRows] current rows"
    }
    set one [biquad::complex 1]
    set two [biquad::complex 2]
    set rows {}
    foreach voltage $voltageRows current $currentRows {
        lassign $voltage frequency vr vi
        lassign $current other ir ii
        if {abs($frequency - $other) > 1e-6 * $frequency} {
            error "double injection: frequency $frequency against $other"
        }
        set tv [biquad::complex $vr $vi]
        set share [biquad::complex $ir $ii]
        set ti [biquad::div $share [biquad::sub $one $share]]
        set loop [biquad::div [biquad::sub [biquad::mul $tv $ti] $one] [biquad::add [biquad::add $tv $ti] $two]]
        lappend rows [list $frequency {*}$loop]
    }
    return $rows
}

# Read the two injections of one break written by injection_steps
proc loop_rows {name} {
    foreach kind {voltage current} {
        set $kind [lmap row [measure::read_columns ${name}_$kind.txt 4] {
            lassign $row frequency real - imag
            list $frequency $real $imag
        }]
    }
    return [double_injection $voltage $current]
}

# Turn rows of frequency, real and imaginary parts into gains and phases
# The phases are in degrees, unwrapped from the first point.
proc bode {rows} {
    set freqs {}
    set gains {}
    set phases {}
    set offset 0.0
    set previous {}
    foreach row $rows {
        lassign $row frequency real imag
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
    return [list $freqs $gains $phases]
}

# Find the unity-gain frequency and the phase margin of a loop
# The phase is referred to its value a quarter below crossover, which must
# lie within half a turn of zero, so the margin does not depend on how the
# low-frequency phase unwrapped. Returns the unity frequency, the margin and
# the phases so referred.
proc loop_margin {freqs gains phases what} {
    set unity [measure::crossing $freqs $gains 0 fall]
    set reference [measure::value_at $freqs $phases [expr {max([lindex $freqs 0], $unity / 4)}]]
    set turns [expr {floor($reference / 360.0) + 1}]
    set phases [lmap phase $phases { expr {$phase - 360.0 * $turns} }]
    set reference [expr {$reference - 360.0 * $turns}]
    if {$reference < -180} {
        error "$what: loop phase is [format %.0f $reference] deg a quarter below crossover"
    }
    return [list $unity [expr {180 + [measure::value_at $freqs $phases $unity]}] $phases]
}

