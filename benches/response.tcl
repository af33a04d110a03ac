# DC gain and peaking at the best code

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set code [dict get [filter::search] code]
set deck [filter::deck response.sp response [list CODE $code]]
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
foreach name {gb ga gc v1_offset v2_offset c1 c2 alpha1 alpha2 alpha3 beta1 beta2} {
    if {![dict exists $values $name]} { error "response: the deck printed no $name" }
    set $name [dict get $values $name]
}

# Report each pair's conductance and the integrator offsets
measure::report gb_us [expr {$gb * 1e6}]
measure::report ga_us [expr {$ga * 1e6}]
measure::report gc_us [expr {$gc * 1e6}]
measure::report v1_offset_mv [expr {$v1_offset * 1e3}]
measure::report v2_offset_mv [expr {$v2_offset * 1e3}]

# Report the conveyor gains at 10 kHz
foreach name {alpha1 alpha2 alpha3 beta1 beta2} { measure::report $name [set $name] }

# Check the cutoff against the conveyor formula
# C1 and C2 are the MIM capacitors at this corner plus the wire load. The formula's
# natural frequency and its Q give the -3 dB point that is compared.
set pi [expr {acos(-1)}]
set gains_product [expr {$alpha1 * $beta1 * $alpha2 * $beta2 * $alpha3}]
set f0 [expr {sqrt($gains_product) * sqrt($gb * $gc / ($c1 * $c2)) / (2 * $pi)}]
set q [expr {2 * $pi * $f0 * $c1 / $ga}]
set shape [expr {1 - 1 / (2 * $q * $q)}]
set f3 [expr {$f0 * sqrt($shape + sqrt($shape * $shape + 1))}]
measure::report formula_f0_khz [expr {$f0 / 1e3}]
measure::report formula_q $q
measure::report formula_fc_khz [expr {$f3 / 1e3}]
measure::report formula_f0_error_pct [expr {($f0 / $fc - 1) * 100}]
measure::report formula_fc_error_pct [expr {($f3 / $fc - 1) * 100}]

# Run one Gb pair alone with the filter's swing across it
set deck [filter::deck resistor_thd.sp resistor_thd [list CODE $code]]
set log [filter::run $deck]
set magnitudes [measure::parse_fourier $log]
measure::report gb_thd_dbc [measure::thd_dbc $magnitudes]
measure::report gb_hd2_dbc [expr {20 * log10([lindex $magnitudes 2] / [lindex $magnitudes 1])}]
measure::report gb_hd3_dbc [expr {20 * log10([lindex $magnitudes 3] / [lindex $magnitudes 1])}]
