# Second-order model from block figures

namespace eval biquad {
    variable nodes {in x1 fb v1 x2 v2 vcm out}
    variable runs {input fb x2}
}

# Complex arithmetic on {real imaginary} pairs

proc biquad::complex {real {imaginary 0}} { list [expr {double($real)}] [expr {double($imaginary)}] }

proc biquad::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc biquad::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc biquad::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc biquad::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br * $br + $bi * $bi)}]
    if {$norm == 0} { error "biquad: division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc biquad::magnitude {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Give a gain's phase as a lag in degrees
proc biquad::lag_deg {a} { expr {-atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)} }

# Read one run's node phasors
# The deck writes a real and an imaginary column for each node, each behind
# its own frequency column, in the order of the nodes list (this file's
# own list unless another is given).
proc biquad::read_phasors {path {names {}}} {
    variable nodes
    if {![llength $names]} { set names $nodes }
    set width [expr {4 * [llength $names]}]
    set rows [measure::read_columns $path $width]
    set freqs [measure::column $rows 0]
    measure::Increasing $freqs "biquad: frequencies of [file tail $path]"
    for {set index 2} {$index < $width} {incr index 2} {
        foreach f $freqs other [measure::column $rows $index] {
            if {$f != $other} { error "biquad: [file tail $path] has frequency $other beside $f in column $index" }
        }
    }
    set sweep [dict create freqs $freqs]
    set index 1
    foreach node $names {
        set values {}
        foreach real [measure::column $rows $index] imaginary [measure::column $rows [expr {$index + 2}]] {
            lappend values [list $real $imaginary]
        }
        dict set sweep $node $values
        incr index 4
    }
    return $sweep
}

# Read a set of runs and check that they share one frequency grid
# By default these are the response deck's three runs; the model bench
# passes its own runs, file prefix and nodes. The first run sets the grid.
proc biquad::read_runs {folder {names {}} {prefix phasors} {nodeNames {}}} {
    variable runs
    if {![llength $names]} { set names $runs }
    set sweeps {}
    foreach run $names {
        dict set sweeps $run [read_phasors [file join $folder ${prefix}_$run.txt] $nodeNames]
    }
    set first [lindex $names 0]
    set grid [dict get $sweeps $first freqs]
    foreach run $names {
        if {[dict get $sweeps $run freqs] ne $grid} { error "biquad: run $run has another frequency grid than the $first run" }
    }
    return $sweeps
}

# Interpolate one node's phasor, linearly in log frequency
proc biquad::phasor_at {sweep node f} {
    if {![dict exists $sweep $node]} { error "biquad: the sweep has no node $node" }
    set freqs [dict get $sweep freqs]
    set f [measure::Number $f "biquad: frequency"]
    measure::InRange $freqs $f biquad frequency
    set index [measure::Segment $freqs $f]
    set next [expr {min($index + 1, [llength $freqs] - 1)}]
    set values [dict get $sweep $node]
    if {$next == $index} { return [lindex $values $index] }
    set share [expr {log($f / [lindex $freqs $index]) / log([lindex $freqs $next] / [lindex $freqs $index])}]
    lassign [lindex $values $index] r0 i0
    lassign [lindex $values $next] r1 i1
    list [expr {$r0 + $share * ($r1 - $r0)}] [expr {$i0 + $share * ($i1 - $i0)}]
}

# Solve a x + b y = e, c x + d y = f for complex x and y
proc biquad::solve2 {a b c d e f what} {
    set det [sub [mul $a $d] [mul $b $c]]
    set scale [expr {[magnitude [mul $a $d]] + [magnitude [mul $b $c]]}]
    if {$scale == 0 || [magnitude $det] < 1e-9 * $scale} { error "biquad: the two runs do not separate $what" }
    list [div [sub [mul $e $d] [mul $b $f]] $det] [div [sub [mul $a $f] [mul $e $c]] $det]
}

# Take each block's complex terms at one frequency
# Each follower is a Thevenin source at X: x = alpha y - Zx i, with i the
# current out of X. A unit current goes into fb in the second run and into
# x2 in the third, so each pair of runs gives alpha and Zx. The Z current
# gains come from the node equations of v1 and v2 with the node
# capacitances, and vcm from the currents that Ga and Gc return into it.
proc biquad::terms {sweeps constants f} {
    variable nodes
    foreach name {gb ga gc c1 c2} {
        if {![dict exists $constants $name]} { error "biquad: no $name among the constants" }
        set $name [measure::Number [dict get $constants $name] "biquad: $name"]
    }
    foreach run {input fb x2} {
        if {![dict exists $sweeps $run]} { error "biquad: no $run run" }
        foreach node $nodes {
            set ${run}($node) [phasor_at [dict get $sweeps $run] $node $f]
        }
    }
    set omega [expr {2 * acos(-1) * $f}]
    set one [complex 1]

    # Find the pair currents of each run
    foreach run {input fb x2} {
        set gbCurrent($run) [mul [complex $gb] [sub [set ${run}(x1)] [set ${run}(fb)]]]
        set gcCurrent($run) [mul [complex $gc] [sub [set ${run}(x2)] [set ${run}(vcm)]]]
    }

    # Split CC1 and CC3 with the current into fb
    lassign [solve2 $input(in) [mul [complex -1] $gbCurrent(input)] $fb(in) [mul [complex -1] $gbCurrent(fb)] \
        $input(x1) $fb(x1) "CC1's gain and impedance"] alpha1 zx1
    lassign [solve2 $input(v2) $gbCurrent(input) $fb(v2) [add $gbCurrent(fb) $one] \
        $input(fb) $fb(fb) "CC3's gain and impedance"] alpha3 zx3

    # Split CC2 with the current into x2
    lassign [solve2 $input(v1) [mul [complex -1] $gcCurrent(input)] $x2(v1) [sub $one $gcCurrent(x2)] \
        $input(x2) $x2(x2) "CC2's gain and impedance"] alpha2 zx2

    # Take the Z current gains from the node equations
    set node1 [sub [mul $input(v1) [complex $ga [expr {$omega * $c1}]]] [mul [complex $ga] $input(vcm)]]
    set beta1 [div $node1 $gbCurrent(input)]
    set beta2 [div [mul $input(v2) [complex 0 [expr {$omega * $c2}]]] $gcCurrent(input)]

    # Take vcm's impedance and the output and source shares
    set returned [add [mul [complex $ga] [sub $input(v1) $input(vcm)]] $gcCurrent(input)]
    set zcm [div $input(vcm) $returned]
    set alpha5 [div $input(out) $input(v2)]
    set source $input(in)

    dict create alpha1 $alpha1 alpha2 $alpha2 alpha3 $alpha3 alpha5 $alpha5 \
        beta1 $beta1 beta2 $beta2 zx1 $zx1 zx2 $zx2 zx3 $zx3 zcm $zcm source $source
}

# Give the model's coefficients from the block terms
# The denominator is s^2 C1 C2 + s C2 Ga' + B D and the numerator A D, with
# the X impedances folded into Gb' and Gc' and vcm's share kappa of v1.
proc biquad::coefficients {terms constants} {
    foreach name {gb ga gc} { set $name [dict get $constants $name] }
    dict with terms {}
    set one [complex 1]
    set gbLoaded [div [complex $gb] [add $one [mul [complex $gb] [add $zx1 $zx3]]]]
    set gcLoaded [div [complex $gc] [add $one [mul [complex $gc] $zx2]]]
    set kappa [div [mul $zcm [add [complex $ga] [mul $gcLoaded $alpha2]]] \
        [add $one [mul $zcm [add [complex $ga] $gcLoaded]]]]
    set forward [mul [mul $beta1 $gbLoaded] $alpha1]
    set feedback [mul [mul $beta1 $gbLoaded] $alpha3]
    set second [mul [mul $beta2 $gcLoaded] [sub $alpha2 $kappa]]
    set damping [mul [complex $ga] [sub $one $kappa]]
    dict create numerator [mul [mul $source $alpha5] [mul $forward $second]] \
        loop [mul $feedback $second] damping $damping kappa $kappa
}

# Evaluate out over the source at one frequency with fixed terms
proc biquad::transfer {terms constants f} {
    set c1 [dict get $constants c1]
    set c2 [dict get $constants c2]
    set parts [coefficients $terms $constants]
    set omega [expr {2 * acos(-1) * $f}]
    set denominator [add [complex [expr {-$omega * $omega * $c1 * $c2}]] \
        [add [mul [complex 0 [expr {$omega * $c2}]] [dict get $parts damping]] [dict get $parts loop]]]
    div [dict get $parts numerator] $denominator
}

# Find the natural frequency and Q that fixed terms imply
# The real part of the denominator vanishes at f0, and its imaginary part
# there is the damping, to which each lag in the loop adds a negative share.
proc biquad::natural {terms constants} {
    set c1 [dict get $constants c1]
    set c2 [dict get $constants c2]
    set parts [coefficients $terms $constants]
    lassign [dict get $parts loop] loopReal loopImaginary
    lassign [dict get $parts damping] dampingReal dampingImaginary
    set a [expr {$c1 * $c2}]
    set b [expr {$c2 * $dampingImaginary}]
    set c [expr {-$loopReal}]
    set discriminant [expr {$b * $b - 4 * $a * $c}]
    if {$loopReal <= 0 || $discriminant < 0} { error "biquad: the loop terms give no natural frequency" }
    set omega [expr {(-$b + sqrt($discriminant)) / (2 * $a)}]
    set damping [expr {$loopImaginary + $omega * $c2 * $dampingReal}]
    if {$damping <= 0} { error "biquad: the loop terms give no damping" }
    set q [expr {$omega * $omega * $c1 * $c2 / $damping}]
    list [expr {$omega / (2 * acos(-1))}] $q
}

# Find where fixed terms put the response 3 dB under a reference magnitude
# Steps of 0.5% upward from a tenth of the start find the first crossing,
# and bisection in log frequency closes it.
proc biquad::crossing {terms constants reference start} {
    set threshold [expr {$reference / sqrt(2.0)}]
    set low [expr {$start / 10.0}]
    if {[magnitude [transfer $terms $constants $low]] <= $threshold} {
        error "biquad: the response is already 3 dB down at [format %.4g $low] Hz"
    }
    set high $low
    while {[magnitude [transfer $terms $constants $high]] > $threshold} {
        set low $high
        set high [expr {$high * 1.005}]
        if {$high > 10 * $start} { error "biquad: the response does not fall 3 dB below [format %.4g [expr {10 * $start}]] Hz" }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [transfer $terms $constants $middle]] > $threshold} { set low $middle } else { set high $middle }
    }
    expr {sqrt($low * $high)}
}

# Predict the -3 dB frequency from the block terms
# The terms are taken at the frequency that the model predicts, so the
# prediction is repeated until that frequency stops moving. The reference
# is the model at the sweep's first frequency with the terms taken there.
# The optional command rewrites the terms, to leave one effect out.
proc biquad::predict {sweeps constants {rewrite {}}} {
    set freqs [dict get $sweeps input freqs]
    set first [terms $sweeps $constants [lindex $freqs 0]]
    if {[llength $rewrite]} { set first [{*}$rewrite $first] }
    set reference [magnitude [transfer $first $constants [lindex $freqs 0]]]

    set gb [dict get $constants gb]
    set gc [dict get $constants gc]
    set f [expr {sqrt($gb * $gc / ([dict get $constants c1] * [dict get $constants c2])) / (2 * acos(-1))}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set taken [terms $sweeps $constants $f]
        if {[llength $rewrite]} { set taken [{*}$rewrite $taken] }
        set next [crossing $taken $constants $reference $f]
        if {abs($next / $f - 1) < 1e-7} {
            lassign [natural $taken $constants] f0 q
            return [dict create fc $next f0 $f0 q $q terms $taken \
                kappa [dict get [coefficients $taken $constants] kappa]]
        }
        set f $next
    }
    error "biquad: the predicted cutoff did not settle in 30 passes"
}

# Leave one effect out of the block terms
# Each effect is set to its ideal value: a phase to zero, a magnitude to one,
# an impedance to zero, or CC5's gain to one.
proc biquad::leave_out {effect terms} {
    switch -- $effect {
        phase { return [leave_out z_phase [leave_out x_lag $terms]] }
        x_impedance {
            foreach number {1 2 3} { set terms [leave_out cc${number}_impedance $terms] }
            return $terms
        }
        x_lag {
            foreach name {alpha1 alpha2 alpha3} {
                dict set terms $name [complex [magnitude [dict get $terms $name]]]
            }
        }
        z_phase {
            foreach name {beta1 beta2} {
                dict set terms $name [complex [magnitude [dict get $terms $name]]]
            }
        }
        magnitude {
            foreach name {alpha1 alpha2 alpha3 beta1 beta2} {
                set value [dict get $terms $name]
                dict set terms $name [div $value [complex [magnitude $value]]]
            }
        }
        vcm { dict set terms zcm [complex 0] }
        cc1_impedance { dict set terms zx1 [complex 0] }
        cc2_impedance { dict set terms zx2 [complex 0] }
        cc3_impedance { dict set terms zx3 [complex 0] }
        output { dict set terms alpha5 [complex 1] }
        default { error "biquad: no effect named $effect" }
    }
    return $terms
}
