# Input-referred noise at the best code

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set code [dict get [filter::search] code]
set deck [filter::deck noise.sp noise [list CODE $code]]
set log [filter::run $deck]

set rows [measure::read_columns [file join [file dirname $deck] noise.txt] 2]
set freqs [measure::column $rows 0]
set density [measure::column $rows 1]

# Integrate the input-referred density
measure::report input_uvrms [expr {1e6 * [measure::integrate_noise $freqs $density 1e3 100e3]}]
measure::report density_1k_nv [expr {1e9 * [measure::value_at $freqs $density 1e3]}]
measure::report density_50k_nv [expr {1e9 * [measure::value_at $freqs $density 50e3]}]
measure::report code $code

# Check against the simulator's own total
if {![regexp {inoise_total = (\S+)} $log -> total]} { error "noise: no inoise_total in the log" }
measure::report simulator_total_uvrms [expr {1e6 * $total}]

# Report each block's share of the input-referred total
set channel [open [file join [file dirname $deck] contributions.txt] r]
set text [read $channel]
close $channel
set gb [filter::gb_devices]
set groups [list [dict get $gb n] gb [dict get $gb p] gb xcc1 cc1 xcc2 cc2 xcc3 cc3 xcc4 cc4 xcc5 cc5 xcc6 cc6 xga ga xgc gc xbias bias xdac dac xclamp clamp]
dict for {name value} [measure::noise_groups $text $groups] {
    measure::report ${name}_uvrms [expr {1e6 * $value}]
}
