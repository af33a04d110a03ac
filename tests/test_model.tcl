# Model fit and Verilog-A model tests

set testDir [file dirname [file normalize [info script]]]
set root [file dirname $testDir]
set caseDir [file join $testDir cases]
set buildDir [file join $testDir build model]
file mkdir $buildDir
source [file join $root benches measure.tcl]
source [file join $root benches biquad.tcl]
source [file join $root benches model_fit.tcl]

source [file join $testDir harness.tcl]

# Signal builders

proc omega {f} { expr {2 * acos(-1) * $f} }

# Gain g / (1 + s tp) (1 + s tz) at f
proc sectionValue {gain pole zero f} {
    set w [omega $f]
    biquad::div [biquad::mul [biquad::complex $gain] [biquad::complex 1 [expr {$w * $zero}]]] [biquad::complex 1 [expr {$w * $pole}]]
}

# High pass k s t / (1 + s t) at f
proc highPassValue {gain time f} {
    set x [expr {[omega $f] * $time}]
    biquad::div [biquad::complex 0 [expr {$gain * $x}]] [biquad::complex 1 $x]
}

# Cut core with known blocks
# Every block term is a first-order function of frequency, and each run
# drives one of in, v1, v2, z1 and z2 or pushes a current into x2 or vcm.
set knownBlocks [dict create gb 20e-6 ga 30e-6 gc 21e-6 \
    alpha1 {0.999 5e-8 0} alpha2 {1.001 4e-8 0} alpha3 {0.998 6e-8 0} alpha5 {0.997 1.2e-7 0} \
    beta1 {0.985 0 2e-8} beta2 {0.99 3e-8 0} yx1 {1e-7 2.5e-12} yx2 {5e-8 2e-12} \
    zx1 {60 1.7e-3} zx2 {80 1.8e-3} zx3 {75 1.3e-3} zcm {70 0.7e-3} \
    kin {0.04 2e-6} kv1 {0.11 1.9e-6} kv2 {0.05 2.1e-6} \
    node1 {4e-8 30e-12} node2 {1e-8 29.5e-12} yz1 {9e-9 0.3e-12} yz2 {8e-9 0.5e-12}]

proc cutNodes {blocks f drive} {
    dict with blocks {}
    set w [omega $f]
    lassign $drive in v1 v2 z1 z2 ix2 icm
    foreach name {in v1 v2 z1 z2 ix2 icm} { set $name [biquad::complex [set $name]] }
    foreach name {alpha1 alpha2 alpha3 alpha5 beta1 beta2} { set $name [sectionValue {*}[set $name] $f] }
    foreach name {kin kv1 kv2} { set $name [highPassValue {*}[set $name] $f] }
    foreach name {yx1 yx2 node1 node2 yz1 yz2} {
        lassign [set $name] real capacitance
        set $name [biquad::complex $real [expr {$w * $capacitance}]]
    }
    foreach name {zx1 zx2 zx3 zcm} {
        lassign [set $name] real inductance
        set $name [biquad::complex $real [expr {$w * $inductance}]]
    }
    foreach name {gb ga gc} { set $name [biquad::complex [set $name]] }
    set one [biquad::complex 1]

    # Solve CC1 and CC3 around Gb
    set ib [biquad::div [biquad::mul $gb [biquad::sub [biquad::mul $alpha1 $in] [biquad::mul $alpha3 $v2]]] \
        [biquad::add $one [biquad::mul $gb [biquad::add $zx1 $zx3]]]]
    set x1 [biquad::sub [biquad::mul $alpha1 $in] [biquad::mul $zx1 $ib]]
    set fb [biquad::add [biquad::mul $alpha3 $v2] [biquad::mul $zx3 $ib]]

    # Solve CC2 and vcm
    # x2 (1 + zx2 gc) - zx2 gc vcm = alpha2 v1 + zx2 ix2
    # -zcm gc x2 + vcm (1 + zcm (ga + gc)) = couplings + zcm (ga v1 + icm)
    set couplings [biquad::add [biquad::mul $kin $in] [biquad::add [biquad::mul $kv1 $v1] [biquad::mul $kv2 $v2]]]
    lassign [biquad::solve2 \
        [biquad::add $one [biquad::mul $zx2 $gc]] [biquad::mul [biquad::complex -1] [biquad::mul $zx2 $gc]] \
        [biquad::mul [biquad::complex -1] [biquad::mul $zcm $gc]] [biquad::add $one [biquad::mul $zcm [biquad::add $ga $gc]]] \
        [biquad::add [biquad::mul $alpha2 $v1] [biquad::mul $zx2 $ix2]] \
        [biquad::add $couplings [biquad::mul $zcm [biquad::add [biquad::mul $ga $v1] $icm]]] "known cut core"] x2 vcm
    set ic [biquad::mul $gc [biquad::sub $x2 $vcm]]

    # Take the source currents
    set iz1 [biquad::sub [biquad::mul $beta1 [biquad::add $ib [biquad::mul $yx1 $x1]]] [biquad::mul $yz1 $z1]]
    set iz2 [biquad::sub [biquad::mul $beta2 [biquad::add [biquad::sub $ic $ix2] [biquad::mul $yx2 $x2]]] [biquad::mul $yz2 $z2]]
    set iv1 [biquad::mul [biquad::complex -1] [biquad::add [biquad::mul $node1 $v1] [biquad::mul $ga [biquad::sub $v1 $vcm]]]]
    set iv2 [biquad::mul [biquad::complex -1] [biquad::mul $node2 $v2]]
    set out [biquad::mul $alpha5 $v2]
    dict create in $in x1 $x1 fb $fb v1 $v1 x2 $x2 v2 $v2 z1 $z1 z2 $z2 vcm $vcm out $out iz1 $iz1 iz2 $iz2 iv1 $iv1 iv2 $iv2
}

# Write the seven runs as the block deck's wrdata files
proc writeRuns {blocks freqs folder} {
    file mkdir $folder
    foreach {run drive} {in {1 0 0 0 0 0 0} v1 {0 1 0 0 0 0 0} v2 {0 0 1 0 0 0 0} z1 {0 0 0 1 0 0 0} \
            z2 {0 0 0 0 1 0 0} x2 {0 0 0 0 0 1 0} cm {0 0 0 0 0 0 1}} {
        set channel [open [file join $folder blocks_$run.txt] w]
        foreach f $freqs {
            set values [cutNodes $blocks $f $drive]
            set row {}
            foreach node $model::nodes {
                lassign [dict get $values $node] real imaginary
                lappend row $f $real $f $imaginary
            }
            puts $channel [join $row " "]
        }
        close $channel
    }
}

set fitGrid [logGrid 1e3 1e6 10]

# Fits

case section_lag_and_lead {
    set f 100e3
    lassign [model::section 0.999 [sectionValue 0.999 5e-8 0 $f] $f] gain pole zero
    near $gain 0.999 1e-12 "lag gain"
    near $pole 5e-8 1e-9 "lag pole"
    within $zero 0 0 "lag zero"
    lassign [model::section 0.985 [sectionValue 0.985 0 2e-8 $f] $f] gain pole zero
    within $pole 0 0 "lead pole"
    near $zero 2e-8 1e-9 "lead zero"
}

case section_errors {
    fails {model::section 0 {1 0} 1e5} "*gain must be positive*" "zero gain"
    fails {model::section 1 {0 0} 1e5} "*value is zero*" "zero value"
    fails {model::section 1 {1 1.2} 1e5} "*too large*" "a lead of 50 degrees"
    fails {model::section 1 {1 0} 0} "*frequency must be positive*" "zero frequency"
    fails {model::section 1 {1 nan} 1e5} "*" "nan"
    fails {model::section x {1 0} 1e5} "*not a number*" "garbled gain"
}

case reactive_parts {
    set f 100e3
    lassign [model::reactive [list 61.5 [expr {[omega $f] * 1.7e-3}]] $f] resistance inductance
    near $resistance 61.5 1e-12 "resistance"
    near $inductance 1.7e-3 1e-9 "inductance"
    fails {model::reactive {1 x} $f} "*not a number*" "garbled value"
    fails {model::reactive {1 1} -1} "*must be positive*" "negative frequency"
}

case high_pass_coupling {
    set f 100e3
    lassign [model::high_pass [highPassValue 0.04 2e-6 $f] $f] gain time
    near $gain 0.04 1e-9 "gain"
    near $time 2e-6 1e-9 "time constant"
    lassign [model::high_pass [highPassValue 0.11 0.1e-6 $f] $f] gain time
    near $gain 0.11 1e-9 "gain of a fast high pass"
    near $time 0.1e-6 1e-9 "time constant of a fast high pass"
    fails {model::high_pass {0.03 -0.01} $f} "*no first-order high pass*" "a lag"
    fails {model::high_pass {-0.03 0.01} $f} "*no first-order high pass*" "a lead past 90 degrees"
    fails {model::high_pass {0 0} $f} "*no first-order high pass*" "zero"
}

case q_fit_known_responses {
    set freqs [logGrid 10 10e6 40]
    foreach {f0 q} {100e3 0.7071 105e3 0.6 95e3 1.0} {
        lassign [model::q_fit $freqs [secondOrderDb $freqs $f0 $q] 150e3] fitF0 fitQ
        near $fitF0 $f0 1e-4 "f0 for Q $q"
        near $fitQ $q 1e-4 "Q for Q $q"
    }
}

case q_fit_errors {
    set freqs [logGrid 10 10e6 40]
    fails {model::q_fit $freqs [secondOrderDb $freqs 100e3 0.7] 11} "*only * points*" "too few points"
    fails {model::q_fit $freqs [secondOrderDb $freqs 100e3 0.7] 50e3} "*does not fall 3 dB*" "a range short of the cutoff"
    fails {model::q_fit [lrange $freqs 0 end-1] [secondOrderDb $freqs 100e3 0.7] 150e3} "*points*" "uneven lists"
    fails {model::q_fit $freqs [lmap f $freqs {expr 0.0}] 150e3} "*does not fall 3 dB*" "a flat response"
    set gains [secondOrderDb $freqs 100e3 0.7]
    lset gains 50 nan
    fails {model::q_fit $freqs $gains 150e3} "*not a number*" "nan"
}

case noise_fit_known_density {
    set freqs [logGrid 1e3 100e3 50]
    set density [lmap f $freqs { expr {200e-9 * sqrt(1 + 800.0 / $f)} }]
    lassign [model::noise_fit $freqs $density 1e3 100e3] white corner
    near $white 200e-9 0.002 "white level"
    near $corner 800 0.01 "flicker corner"

    # Keep the total
    set total [expr {sqrt($white ** 2 * (99e3 + $corner * log(100.0)))}]
    near $total [measure::integrate_noise $freqs $density 1e3 100e3] 1e-6 "total"

    # Fit a white density with no corner, and one that rises with no corner
    lassign [model::noise_fit $freqs [lmap f $freqs {expr 50e-9}] 1e3 100e3] white corner
    near $white 50e-9 1e-6 "white only"
    within $corner 0 1e-6 "no corner"
    set rising [lmap f $freqs { expr {50e-9 * sqrt(1 + $f / 10e3)} }]
    lassign [model::noise_fit $freqs $rising 1e3 100e3] white corner
    within $corner 0 0 "a rising density's corner"
    near [expr {$white * sqrt(99e3)}] [measure::integrate_noise $freqs $rising 1e3 100e3] 1e-9 "a rising density's total"
}

case noise_fit_errors {
    set freqs [logGrid 1e3 100e3 50]
    set density [lmap f $freqs {expr 1e-7}]
    fails {model::noise_fit $freqs $density 100e3 1e3} "*empty*" "band reversed"
    fails {model::noise_fit $freqs $density 1e3 1e6} "*outside the range*" "band beyond the data"
    lset density 3 inf
    fails {model::noise_fit $freqs $density 1e3 100e3} "*not a number*" "inf"
}

# Block terms

case terms_recover_blocks {
    writeRuns $::knownBlocks $::fitGrid [file join $::buildDir known]
    set sweeps [model::read_runs [file join $::buildDir known]]
    set f 100e3
    set terms [model::terms $sweeps $::knownBlocks $f]
    foreach name {alpha1 alpha2 alpha3 alpha5 beta1 beta2} {
        set expected [sectionValue {*}[dict get $::knownBlocks $name] $f]
        near [biquad::magnitude [dict get $terms $name]] [biquad::magnitude $expected] 1e-6 "size of $name"
        within [biquad::lag_deg [dict get $terms $name]] [biquad::lag_deg $expected] 1e-4 "lag of $name"
    }
    foreach name {zx1 zx2 zx3 zcm} {
        lassign [dict get $::knownBlocks $name] resistance inductance
        lassign [model::reactive [dict get $terms $name] $f] fitResistance fitInductance
        near $fitResistance $resistance 1e-5 "resistance of $name"
        near $fitInductance $inductance 1e-6 "inductance of $name"
    }
    foreach name {yx1 yx2 yz1 yz2} {
        lassign [dict get $::knownBlocks $name] conductance capacitance
        lassign [model::reactive [dict get $terms $name] $f] fitConductance fitCapacitance
        near $fitConductance $conductance 1e-5 "conductance of $name"
        near $fitCapacitance $capacitance 1e-5 "capacitance of $name"
    }
    foreach name {kin kv1 kv2} {
        lassign [model::high_pass [dict get $terms $name] $f] gain time
        lassign [dict get $::knownBlocks $name] expectedGain expectedTime
        near $gain $expectedGain 1e-6 "gain of $name"
        near $time $expectedTime 1e-6 "time constant of $name"
    }
    near [dict get $terms c1] [expr {30e-12 + 0.3e-12}] 1e-6 "C1 with CC1's Z"
    near [dict get $terms c2] [expr {29.5e-12 + 0.5e-12}] 1e-6 "C2 with CC2's Z"
}

case terms_errors {
    set sweeps [model::read_runs [file join $::buildDir known]]
    fails {model::terms $sweeps [dict remove $::knownBlocks gc] 1e5} "*no gc*" "missing conductance"
    fails {model::terms $sweeps $::knownBlocks 123e3} "*no point at*" "frequency off the grid"
    fails {model::terms [dict remove $sweeps cm] $::knownBlocks 1e5} "*no * in run cm*" "missing run"
    dict set sweeps v2 [dict get $sweeps in]
    fails {model::terms $sweeps $::knownBlocks 1e5} "*do not separate*" "a run repeated"
    file delete [file join $::buildDir known blocks_z2.txt]
    fails {model::read_runs [file join $::buildDir known]} "*no such file*" "missing file"
}

# Cut core

case cut_core_renames_z_outputs {
    set cells [file join $::caseDir model_cells.spice]
    set out [file join $::buildDir leoc_cut.spice]
    model::cut_core [file join $::root netlist leoc.spice] $cells $out
    set text [readFile $out]
    if {![regexp -line {^\.subckt leoc_cut (.*) v1 v2 z1 z2$} $text -> ports]} { error "no cut subcircuit header" }
    if {![regexp -line {^xcc1 in fb z1 } $text]} { error "CC1's Z output is not on z1" }
    if {![regexp -line {^xcc2 v1 x2 z2 } $text]} { error "CC2's Z output is not on z2" }
    if {![regexp -line {^xc1 v1 vss } $text]} { error "C1 left v1" }
}

case cut_core_errors {
    set top [file join $::root netlist leoc.spice]
    set out [file join $::buildDir leoc_cut.spice]
    fails {model::cut_core $top [file join $::caseDir no_such.spice] $out} "*cannot read*" "missing cells"
    fails {model::cut_core $top [file join $::caseDir model_cells_no_z.spice] $out} "*conveyor has no port z*" "cell without Z port"
    set text [string map {"xcc2 v1 x2 v2" "xcc2 v1 x2 vx"} [readFile $top]]
    set changed [file join $::buildDir leoc_changed.spice]
    set channel [open $changed w]
    puts -nonewline $channel $text
    close $channel
    fails {model::cut_core $changed [file join $::caseDir model_cells.spice] $out} "*has vx on its Z pin*" "Z output on another node"
    set channel [open $changed w]
    puts -nonewline $channel [string map {"xcc2 v1 x2 v2" "xcc2 v1 x2 v2 pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss conveyor\nxcc7 v1 x2 v2"} [readFile $top]]
    close $channel
    fails {model::cut_core $changed [file join $::caseDir model_cells.spice] $out} "*2 instances of conveyor*" "two conveyors"
}

# Verilog-A model

# Run the compiled model with one parameter set and return its log
proc runModel {name parameters {analyses {}}} {
    set osdi [file join $::root build model leoc.osdi]
    if {![file readable $osdi]} { error "no compiled model $osdi; run make first" }
    set deck [file join $::buildDir $name.sp]
    set channel [open $deck w]
    puts $channel "* Leoc model test $name"
    puts $channel ".model leoc_model leoc [join [lmap {key value} $parameters {string cat $key = $value}]]"
    puts $channel "nleoc in out vcm pd vdd 0 leoc_model"
    puts $channel "vdd vdd 0 1.8\nvpd pd 0 0\nvin in 0 dc 0.9 ac 1\ncload out 0 2p\ncvcm vcm 0 1p"
    puts $channel ".control\npre_osdi $osdi\nop\nprint v(out) v(vcm) i(vdd)\nac dec 100 1k 1meg\nwrdata $name.txt vdb(out)\n$analyses\n.endc\n.end"
    close $channel
    set here [pwd]
    cd $::buildDir
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    if {$status || [regexp -nocase {error} $log]} { error "ngspice failed on $name: $log" }
    return $log
}

proc modelResponse {name} {
    set rows [measure::read_columns [file join $::buildDir $name.txt] 2]
    list [measure::column $rows 0] [measure::column $rows 1]
}

set idealG [expr {2 * acos(-1) * 100e3 * 30e-12}]
set idealModel [dict create vcm0 0.9 c1 30e-12 c2 30e-12 ga [expr {sqrt(2) * $idealG}] gb $idealG gc $idealG rz1 1e15 rz2 1e15]

case model_butterworth {
    runModel ideal $::idealModel
    lassign [modelResponse ideal] freqs gains
    near [measure::cutoff $freqs $gains] 100e3 0.002 "cutoff"
    within [measure::gain_at $freqs $gains 1e3] 0 0.001 "gain at 1 kHz"
    lassign [model::q_fit $freqs $gains 150e3] f0 q
    near $q [expr {sqrt(0.5)}] 0.002 "Q"
}

case model_q_follows_ga {
    # Ga at Gb's value gives Q of 1 and 1.25 dB of peaking
    runModel high_q [dict replace $::idealModel ga $::idealG]
    lassign [modelResponse high_q] freqs gains
    lassign [model::q_fit $freqs $gains 150e3] f0 q
    near $q 1.0 0.002 "Q"
    within [measure::peaking $freqs $gains] 1.249 0.01 "peaking"
}

case model_lag_raises_q {
    # A lag in CC3 raises Q, and a lead in CC1's Z/X gain lowers it
    runModel lag [dict replace $::idealModel a3p 1e-7]
    lassign [modelResponse lag] freqs gains
    lassign [model::q_fit $freqs $gains 150e3] f0 lagQ
    runModel lead [dict replace $::idealModel b1z 1e-7]
    lassign [modelResponse lead] freqs gains
    lassign [model::q_fit $freqs $gains 150e3] f0 leadQ
    if {$lagQ <= 0.72} { error "a lag in CC3 gives Q $lagQ" }
    if {$leadQ >= 0.70} { error "a lead in CC1's Z/X gain gives Q $leadQ" }
}

case model_noise_and_powerdown {
    set log [runModel noise [dict replace $::idealModel vn 100e-9 fk 1000 ipd 0.25e-6] \
        "noise v(out) vin dec 200 1k 100k 1\nsetplot noise2\nprint inoise_total\nalter vpd dc = 1.8\nop\nprint v(out) i(vdd)"]
    if {![regexp {inoise_total = (\S+)} $log -> total]} { error "no noise total" }
    near $total [expr {100e-9 * sqrt(99e3 + 1000 * log(100.0))}] 0.005 "input noise from 1 kHz to 100 kHz"
    set supplies [regexp -all -inline {i\(vdd\) = (\S+)} $log]
    if {[llength $supplies] != 4} { error "expected two supply currents, got [llength $supplies] fields" }
    within [lindex $supplies 1] 0 1e-15 "supply current with pd low"
    near [lindex $supplies 3] -0.25e-6 1e-6 "supply current with pd high"
    set outputs [regexp -all -inline {v\(out\) = (\S+)} $log]
    near [lindex $outputs end] 0.9 1e-9 "out in power-down"
}

finish
