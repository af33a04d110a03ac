# DC gain and peaking at the best code

source [file join [file dirname [file normalize [info script]]] filter.tcl]
source [file join [file dirname [file normalize [info script]]] biquad.tcl]

set code [dict get [filter::search] code]
set deck [filter::deck response.sp response [list CODE $code]]
foreach name {response.txt ripple.txt stopband.txt} { file delete [file join [file dirname $deck] $name] }
set log [filter::run $deck]

set rows [measure::read_columns [file join [file dirname $deck] response.txt] 2]
set freqs [measure::column $rows 0]
set gains [measure::column $rows 1]

# Report passband figures
measure::report dc_gain_db [measure::gain_at $freqs $gains 100]
measure::report peaking_db [measure::peaking $freqs $gains]
set fc [measure::cutoff $freqs $gains]
measure::report fc_khz [expr {$fc / 1e3}]

# Report the stopband, where feed-through would show
foreach frequency {400e3 1e6 4e6 10e6} {
    measure::report gain_[expr {int($frequency / 1e3)}]k_db [measure::gain_at $freqs $gains $frequency]
}

# Report the highest gain from 2 to 20 MHz on the fine sweep
set rows [measure::read_columns [file join [file dirname $deck] stopband.txt] 2]
lassign [measure::peak_between [measure::column $rows 0] [measure::column $rows 1] 2e6 20e6] peak where
measure::report gain_peak_hf_db $peak
measure::report gain_peak_hf_khz [expr {$where / 1e3}]

# Report the signal on vcm, which a driver must not follow
set rows [measure::read_columns [file join [file dirname $deck] ripple.txt] 2]
measure::report vcm_400k_db [measure::gain_at [measure::column $rows 0] [measure::column $rows 1] 400e3]

# Report the PMOS share of Gc at the operating point
if {![regexp {xmn\.msky130_fd_pr__nfet_01v8_lvt\[gds\] = (\S+)} $log -> gn] ||
    ![regexp {xmp\.msky130_fd_pr__pfet_01v8_lvt\[gds\] = (\S+)} $log -> gp]} {
    error "response: no resistor conductance in the log"
}
measure::report pmos_share_pct [expr {100.0 * $gp / ($gn + $gp)}]

# Collect the operating point and the conveyor gains
set values {}
foreach line [split $log \n] {
    if {[regexp {^pair (\S+) (\S+)$} [string trim $line] -> name value]} {
        dict set values $name [measure::Number $value "response: $name"]
    }
}
foreach name {gb ga gc v1_offset v2_offset mim1 mim2 c1 c2 alpha1 alpha2 alpha3} {
    if {![dict exists $values $name]} { error "response: the deck printed no $name" }
    set $name [dict get $values $name]
}

# Report each pair's conductance and the integrator offsets
measure::report gb_us [expr {$gb * 1e6}]
measure::report ga_us [expr {$ga * 1e6}]
measure::report gc_us [expr {$gc * 1e6}]
measure::report v1_offset_mv [expr {$v1_offset * 1e3}]
measure::report v2_offset_mv [expr {$v2_offset * 1e3}]
measure::report integrator_offset_mv [expr {1e3 * max(abs($v1_offset), abs($v2_offset))}]

# Report the node capacitances beside the MIM capacitors
measure::report c1_pf [expr {$c1 * 1e12}]
measure::report c2_pf [expr {$c2 * 1e12}]
measure::report mim1_pf [expr {$mim1 * 1e12}]
measure::report mim2_pf [expr {$mim2 * 1e12}]

# Collect the device parameters and the node voltages at DC and 10 kHz
set parameters {}
set levels {}
set phasors {}
foreach line [split $log \n] {
    set line [string trim $line]
    if {[regexp {^device (\S+) (\S+)$} $line -> name value]} {
        dict set parameters $name [measure::Number $value "response: $name"]
    } elseif {[regexp {^dc (\S+) (\S+)$} $line -> name value]} {
        dict set levels $name [measure::Number $value "response: dc $name"]
    } elseif {[regexp {^ac (\S+) (\S+) (\S+)$} $line -> name real imaginary]} {
        dict set phasors $name [list [measure::Number $real "response: ac $name"] [measure::Number $imaginary "response: ac $name"]]
    }
}
foreach name {in x1 fb v1 x2 vcm v2} {
    if {![dict exists $levels $name] || ![dict exists $phasors $name]} { error "response: the deck printed no node $name" }
}

# Find the small-signal current from node a to node b through one pair
# The gates and wells carry no signal, so each device gives gds (vd - vs) minus
# (gm + gmbs) vs, with its source at the lower end (NMOS) or the higher end (PMOS).
# The gm term is the common-mode swing acting on the DC voltage across the pair.
proc pair_current {pair a b} {
    set current {0 0}
    foreach device {n p} {
        foreach part {gm gds gmbs} {
            if {![dict exists $::parameters ${pair}_${device}_$part]} { error "response: no $part for $pair $device" }
            set $part [dict get $::parameters ${pair}_${device}_$part]
        }
        set high [expr {[dict get $::levels $a] >= [dict get $::levels $b]}]
        if {$device eq "n"} {
            lassign [expr {$high ? [list $a $b 1] : [list $b $a -1]}] drain source sign
        } else {
            lassign [expr {$high ? [list $b $a -1] : [list $a $b 1]}] drain source sign
        }
        set vd [dict get $::phasors $drain]
        set vs [dict get $::phasors $source]
        set flow [biquad::sub [biquad::mul [biquad::sub $vd $vs] [biquad::complex $gds]] [biquad::mul $vs [biquad::complex [expr {$gm + $gmbs}]]]]
        set current [biquad::add $current [biquad::mul $flow [biquad::complex $sign]]]
    }
    return $current
}

# Report the conveyor gains at 10 kHz
# Z/X current gain is the current out of each Z node over the current of the pair on X.
set omega [expr {2 * acos(-1) * 1e4}]
set ix1 [pair_current gb x1 fb]
set iz1 [biquad::add [pair_current ga v1 vcm] [biquad::mul [dict get $phasors v1] [biquad::complex 0 [expr {$omega * $c1}]]]]
set ix2 [pair_current gc x2 vcm]
set iz2 [biquad::mul [dict get $phasors v2] [biquad::complex 0 [expr {$omega * $c2}]]]
set beta1 [expr {[biquad::magnitude $iz1] / [biquad::magnitude $ix1]}]
set beta2 [expr {[biquad::magnitude $iz2] / [biquad::magnitude $ix2]}]
if {![dict exists $phasors out]} { error "response: the deck printed no node out" }
set alpha5 [expr {[biquad::magnitude [dict get $phasors out]] / [biquad::magnitude [dict get $phasors v2]]}]
foreach name {alpha1 alpha2 alpha3 alpha5 beta1 beta2} { measure::report $name [set $name] }
measure::report gb_dc_across_mv [expr {([dict get $levels x1] - [dict get $levels fb]) * 1e3}]

# Check the cutoff against the real-gain formula
# Its natural frequency and Q, from the gains at 10 kHz, give the -3 dB point.
set pi [expr {acos(-1)}]
set gains_product [expr {$alpha1 * $beta1 * $alpha2 * $beta2 * $alpha3}]
set f0 [expr {sqrt($gains_product) * sqrt($gb * $gc / ($c1 * $c2)) / (2 * $pi)}]
set q [expr {2 * $pi * $f0 * $c1 / $ga}]
set shape [expr {1 - 1 / (2 * $q * $q)}]
set f3 [expr {$f0 * sqrt($shape + sqrt($shape * $shape + 1))}]
measure::report real_formula_f0_khz [expr {$f0 / 1e3}]
measure::report real_formula_q $q
measure::report real_formula_fc_khz [expr {$f3 / 1e3}]
measure::report real_formula_fc_error_pct [expr {($f3 / $fc - 1) * 100}]

# Predict the cutoff from the complex block terms
puts "solving the second-order model from the node phasors"
set constants [dict create gb $gb ga $ga gc $gc c1 $c1 c2 $c2]
set sweeps [biquad::read_runs [file dirname $deck]]
set model [biquad::predict $sweeps $constants]
set predicted [dict get $model fc]
measure::report formula_f0_khz [expr {[dict get $model f0] / 1e3}]
measure::report formula_q [dict get $model q]
measure::report formula_fc_khz [expr {$predicted / 1e3}]
measure::report formula_fc_error_pct [expr {($predicted / $fc - 1) * 100}]

# Report the terms at the predicted cutoff
set terms [dict get $model terms]
foreach name {alpha1 alpha2 alpha3 alpha5 beta1 beta2} {
    measure::report formula_$name [biquad::magnitude [dict get $terms $name]]
    measure::report formula_${name}_lag_deg [biquad::lag_deg [dict get $terms $name]]
}
foreach number {1 2 3} {
    measure::report formula_cc${number}_x_kohm [expr {[biquad::magnitude [dict get $terms zx$number]] / 1e3}]
}
measure::report formula_vcm_share_db [expr {20 * log10([biquad::magnitude [dict get $model kappa]])}]

# Report how far each effect moves the predicted cutoff
foreach effect {x_lag z_phase phase magnitude vcm x_impedance cc1_impedance cc2_impedance cc3_impedance output} {
    set without [dict get [biquad::predict $sweeps $constants [list biquad::leave_out $effect]] fc]
    measure::report formula_shift_${effect}_pct [expr {($predicted / $without - 1) * 100}]
}

# Run one Gb pair alone with the filter's swing across it
# The first case holds one end at vcm and swings the other by 0.1 V. The second
# swings both ends by 0.1 V with the small difference that Gb carries in the filter.
set deck [filter::deck resistor_thd.sp resistor_thd [list CODE $code]]
set log [filter::run $deck]
foreach {case vector} {gb current gb_common common} {
    set magnitudes [measure::parse_fourier $log $vector]
    measure::report ${case}_thd_dbc [measure::thd_dbc $magnitudes]
    measure::report ${case}_hd2_dbc [expr {20 * log10([lindex $magnitudes 2] / [lindex $magnitudes 1])}]
    measure::report ${case}_hd3_dbc [expr {20 * log10([lindex $magnitudes 3] / [lindex $magnitudes 1])}]
}
