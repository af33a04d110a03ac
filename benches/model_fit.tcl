# Model parameters from block runs

namespace eval model {
    variable nodes {in x1 fb v1 x2 v2 z1 z2 vcm out iz1 iz2 iv1 iv2}
    variable runs {in v1 v2 x2 cm z1 z2}
}

# Write the analog core with its loop cut at both Z outputs
# CC1's Z output leaves v1 for the new port z1, and CC2's leaves v2 for z2,
# so a bench can hold each Z output and each integrator node apart. The pin
# of each Z output is found from the cell's own port list.
proc model::cut_core {top cells out} {
    foreach path [list $top $cells] {
        if {![file readable $path]} { error "model: cannot read $path" }
    }
    set channel [open $cells r]
    set cellText [string map {"\n+" " "} [read $channel]]
    close $channel
    set channel [open $top r]
    set topText [string map {"\n+" " "} [read $channel]]
    close $channel

    # Find each Z port's position
    foreach {cell port} {input_conveyor v1 conveyor z} {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $cellText -> ports]} {
            error "model: no subcircuit $cell in [file tail $cells]"
        }
        set index [lsearch -exact [string tolower [regexp -all -inline {\S+} $ports]] $port]
        if {$index < 0} { error "model: $cell has no port $port" }
        set position($cell) [expr {$index + 1}]
    }

    # Take the core's body
    if {![regexp -nocase {(?s)\n\.subckt\s+leoc_core\s+([^\n]*)\n(.*?)\n\.ends} "\n$topText" -> ports body]} {
        error "model: no leoc_core subcircuit in [file tail $top]"
    }

    # Rename the Z node of the one instance of each conveyor cell
    set lines {}
    set found {input_conveyor 0 conveyor 0}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        set cell [string tolower [lindex $words end]]
        if {[string match -nocase x* [lindex $words 0]] && [dict exists $found $cell]} {
            lassign [dict get {input_conveyor {v1 z1} conveyor {v2 z2}} $cell] node replacement
            if {[lindex $words $position($cell)] ne $node} {
                error "model: [lindex $words 0] has [lindex $words $position($cell)] on its Z pin, not $node"
            }
            lset words $position($cell) $replacement
            dict incr found $cell
            set line [join $words]
        }
        lappend lines $line
    }
    dict for {cell count} $found {
        if {$count != 1} { error "model: leoc_core holds $count instances of $cell, not one" }
    }

    set channel [open $out w]
    puts $channel "* Analog core with the loop cut at both Z outputs, written by benches/model_fit.tcl"
    puts $channel ".subckt leoc_cut $ports v1 v2 z1 z2"
    puts $channel [join $lines \n]
    puts $channel ".ends leoc_cut"
    close $channel
    return $out
}

# Give the wrdata vector list for the block runs
proc model::vectors {} {
    set names {v(in) v(xdut.xcc1.x1) v(xdut.fb) v(v1) v(xdut.x2) v(v2) v(z1) v(z2) v(vcm) v(out) i(vz1) i(vz2) i(vv1) i(vv2)}
    join [lmap name $names { string cat "real($name) imag($name)" }]
}

# Read every block run on one frequency grid
proc model::read_runs {folder} {
    variable runs
    variable nodes
    biquad::read_runs $folder $runs blocks $nodes
}

# Pick one phasor at a grid frequency
proc model::phasor {sweeps run node f} {
    if {![dict exists $sweeps $run $node]} { error "model: no $node in run $run" }
    set freqs [dict get $sweeps $run freqs]
    set best -1
    set index 0
    foreach point $freqs {
        if {abs($point / $f - 1) < 1e-3} { set best $index }
        incr index
    }
    if {$best < 0} { error "model: the block runs have no point at $f Hz" }
    lindex [dict get $sweeps $run $node] $best
}

# Take the block terms at one frequency
# Each follower is a source behind an impedance, x = alpha y - zx i, with i
# the current into the pair on X. CC1 and CC3 are split by the runs that
# drive in and v2, and CC2 by the runs that drive v1 and push a current into
# x2. Each Z output copies its X stage's current, which is the pair's current
# and the current into X's own node admittance yx, so iz = beta (i + yx x),
# split by the same pairs of runs. vcm's impedance comes from the run that
# pushes a current into vcm, and what is left of vcm in the runs that drive
# in, v1 and v2 is their coupling to it. Node capacitances add the Z output's
# own to the rest of the node, each from the current of the source that
# holds it.
proc model::terms {sweeps constants f} {
    variable nodes
    variable runs
    foreach name {gb ga gc} {
        if {![dict exists $constants $name]} { error "model: no $name among the constants" }
        set $name [biquad::complex [measure::Number [dict get $constants $name] "model: $name"]]
    }
    foreach run $runs {
        foreach node $nodes {
            set ${run}($node) [phasor $sweeps $run $node $f]
        }
    }
    set omega [expr {2 * acos(-1) * $f}]
    set one [biquad::complex 1]
    set minus [biquad::complex -1]

    # Find the pair currents and the currents returned into vcm
    foreach run $runs {
        set ib($run) [biquad::mul $gb [biquad::sub [set ${run}(x1)] [set ${run}(fb)]]]
        set ic($run) [biquad::mul $gc [biquad::sub [set ${run}(x2)] [set ${run}(vcm)]]]
        set returned($run) [biquad::add [biquad::mul $ga [biquad::sub [set ${run}(v1)] [set ${run}(vcm)]]] $ic($run)]
    }
    set ic2 [biquad::sub $ic(x2) $one]

    # Split CC1 and CC3
    lassign [biquad::solve2 $in(in) [biquad::mul $minus $ib(in)] $v2(in) [biquad::mul $minus $ib(v2)] \
        $in(x1) $v2(x1) "CC1's gain and impedance"] alpha1 zx1
    lassign [biquad::solve2 $in(v2) $ib(in) $v2(v2) $ib(v2) \
        $in(fb) $v2(fb) "CC3's gain and impedance"] alpha3 zx3

    # Split CC2 with the current into x2
    lassign [biquad::solve2 $v1(v1) [biquad::mul $minus $ic(v1)] $x2(v1) [biquad::mul $minus $ic2] \
        $v1(x2) $x2(x2) "CC2's gain and impedance"] alpha2 zx2

    # Split each Z current into the pair's share and the X node's
    lassign [biquad::solve2 $ib(in) $in(x1) $ib(v2) $v2(x1) $in(iz1) $v2(iz1) "CC1's Z currents"] beta1 node
    set yx1 [biquad::div $node $beta1]
    lassign [biquad::solve2 $ic(v1) $v1(x2) $ic2 $x2(x2) $v1(iz2) $x2(iz2) "CC2's Z currents"] beta2 node
    set yx2 [biquad::div $node $beta2]

    # Take vcm's impedance, then each input's coupling to vcm
    set zcm [biquad::div $cm(vcm) [biquad::add $returned(cm) $one]]
    foreach run {in v1 v2} {
        set coupling($run) [biquad::div [biquad::sub [set ${run}(vcm)] [biquad::mul $zcm $returned($run)]] [set ${run}($run)]]
    }
    set alpha5 [biquad::div $v2(out) $v2(v2)]

    # Take the admittances of the held nodes
    set yz1 [biquad::div [biquad::mul $minus $z1(iz1)] $z1(z1)]
    set yz2 [biquad::div [biquad::mul $minus $z2(iz2)] $z2(z2)]
    set node1 [biquad::div [biquad::sub [biquad::mul $minus $v1(iv1)] [biquad::mul $ga [biquad::sub $v1(v1) $v1(vcm)]]] $v1(v1)]
    set node2 [biquad::div [biquad::mul $minus $v2(iv2)] $v2(v2)]
    set c1 [expr {([lindex $node1 1] + [lindex $yz1 1]) / $omega}]
    set c2 [expr {([lindex $node2 1] + [lindex $yz2 1]) / $omega}]

    dict create alpha1 $alpha1 alpha2 $alpha2 alpha3 $alpha3 alpha5 $alpha5 \
        beta1 $beta1 beta2 $beta2 yx1 $yx1 yx2 $yx2 zx1 $zx1 zx2 $zx2 zx3 $zx3 zcm $zcm \
        kin $coupling(in) kv1 $coupling(v1) kv2 $coupling(v2) \
        yz1 $yz1 yz2 $yz2 node1 $node1 node2 $node2 c1 $c1 c2 $c2
}

# Fit a first-order section to a gain and one complex value
# The gain is the section's own, taken where the transfer is flat. A lag at
# f gives gain / (1 + s tp), a lead gain (1 + s tz), each with the measured
# phase at f. Returns the gain, tp and tz.
proc model::section {gain value f} {
    set gain [measure::Number $gain "model: section gain"]
    set f [measure::Number $f "model: section frequency"]
    if {$gain <= 0} { error "model: section gain must be positive, got $gain" }
    if {$f <= 0} { error "model: section frequency must be positive, got $f" }
    if {[biquad::magnitude $value] == 0} { error "model: the section's value is zero" }
    set phase [expr {atan2([lindex $value 1], [lindex $value 0])}]
    if {abs($phase) >= acos(-1) / 4} {
        error "model: a phase of [format %.1f [expr {$phase * 180 / acos(-1)}]] degrees is too large for a first-order section"
    }
    set time [expr {tan(abs($phase)) / (2 * acos(-1) * $f)}]
    if {$phase <= 0} {
        return [list $gain $time 0.0]
    }
    list $gain 0.0 $time
}

# Split one impedance or admittance into its real part and its reactive element
# An impedance gives a resistance and the inductance in series with it, an
# admittance a conductance and the capacitance beside it, both exact at f.
proc model::reactive {value f} {
    set f [measure::Number $f "model: reactive frequency"]
    if {$f <= 0} { error "model: reactive frequency must be positive, got $f" }
    lassign $value real imaginary
    list [measure::Number $real "model: real part"] [expr {[measure::Number $imaginary "model: imaginary part"] / (2 * acos(-1) * $f)}]
}

# Fit a first-order high pass to one complex coupling
# A coupling through capacitance gives k s t / (1 + s t), which is exact at f
# for any lead between 0 and 90 degrees. Returns k and t.
proc model::high_pass {value f} {
    set f [measure::Number $f "model: high-pass frequency"]
    if {$f <= 0} { error "model: high-pass frequency must be positive, got $f" }
    set size [biquad::magnitude $value]
    set lead [expr {atan2([lindex $value 1], [lindex $value 0])}]
    if {$size == 0 || $lead <= 0 || $lead >= acos(-1) / 2} {
        error "model: a coupling of phase [format %.1f [expr {$lead * 180 / acos(-1)}]] degrees is no first-order high pass"
    }
    set product [expr {tan(acos(-1) / 2 - $lead)}]
    list [expr {$size / cos($lead)}] [expr {$product / (2 * acos(-1) * $f)}]
}

# Fit the natural frequency and Q of a low-pass response
# A second-order low pass gives |H0/H|^2 = 1 + a u + b u^2 with u = f^2, so
# a least-squares line through the points up to fmax gives b = 1/f0^4 and
# a = (1/Q^2 - 2)/f0^2. The first point is taken as the DC gain, and the
# points must reach the cutoff to hold Q.
proc model::q_fit {freqs gains_db fmax} {
    lassign [measure::FrequencyGrid $freqs $gains_db q_fit] freqs gains
    set fmax [measure::Number $fmax "q_fit: highest frequency"]
    set reference [lindex $gains 0]
    lassign {0 0 0 0 0} suu suuu suuuu sy_u sy_uu
    set count 0
    set lowest $reference
    foreach f $freqs gain $gains {
        if {$f > $fmax} { break }
        set lowest [expr {min($lowest, $gain)}]
        set u [expr {double($f) * $f}]
        set y [expr {10 ** (($reference - $gain) / 10.0) - 1}]
        set suu [expr {$suu + $u * $u}]
        set suuu [expr {$suuu + $u * $u * $u}]
        set suuuu [expr {$suuuu + $u * $u * $u * $u}]
        set sy_u [expr {$sy_u + $y * $u}]
        set sy_uu [expr {$sy_uu + $y * $u * $u}]
        incr count
    }
    if {$count < 5} { error "q_fit: only $count points up to $fmax Hz" }
    if {$lowest > $reference - 3} { error "q_fit: the response does not fall 3 dB by $fmax Hz" }
    set determinant [expr {$suu * $suuuu - $suuu * $suuu}]
    if {$determinant <= 0} { error "q_fit: the points do not separate the two terms" }
    set a [expr {($sy_u * $suuuu - $sy_uu * $suuu) / $determinant}]
    set b [expr {($suu * $sy_uu - $suuu * $sy_u) / $determinant}]
    if {$b <= 0} { error "q_fit: the response does not fall as a second-order low pass" }
    set f0 [expr {$b ** -0.25}]
    set inverse [expr {$a * $f0 * $f0 + 2}]
    if {$inverse <= 0} { error "q_fit: the response gives no real Q" }
    list $f0 [expr {1 / sqrt($inverse)}]
}

# Fit a white level and a flicker corner to an input-referred density
# The density squared is taken as white^2 (1 + corner / f). The two bands
# f1 to sqrt(f1 f2) and on to f2 hold equal spans of ln f, so their powers
# differ only in the white part, which fixes both terms and keeps the total.
# A density that falls with frequency no faster than white gets no corner.
proc model::noise_fit {freqs density f1 f2} {
    set f1 [measure::Number $f1 "noise_fit: lower frequency"]
    set f2 [measure::Number $f2 "noise_fit: upper frequency"]
    if {$f1 <= 0 || $f2 <= $f1} { error "noise_fit: the band $f1 to $f2 Hz is empty" }
    set middle [expr {sqrt($f1 * $f2)}]
    set low [expr {[measure::integrate_noise $freqs $density $f1 $middle] ** 2}]
    set high [expr {[measure::integrate_noise $freqs $density $middle $f2] ** 2}]
    set white [expr {($high - $low) / (($f2 - $middle) - ($middle - $f1))}]
    set span [expr {log($middle / $f1)}]
    if {$white > 0} {
        set corner [expr {($low / $white - ($middle - $f1)) / $span}]
        if {$corner >= 0} { return [list [expr {sqrt($white)}] $corner] }
    }
    list [expr {sqrt(($low + $high) / ($f2 - $f1))}] 0.0
}
