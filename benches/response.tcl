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
measure::report fc_khz [expr {[measure::cutoff $freqs $gains] / 1e3}]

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
