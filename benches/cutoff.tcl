# Cutoff at the best code

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set result [filter::search]
set code [dict get $result code]
set pairs [dict get $result pairs]

# Report the best code
measure::report fc_khz [expr {[dict get $pairs $code] / 1e3}]
measure::report code $code
measure::report spare_codes [expr {min($code, 31 - $code)}]
measure::report spare_below $code
measure::report spare_above [expr {31 - $code}]

# Report its neighbours
# A missing neighbour inside the code range fails the bench; at either end of the
# range only the side that exists is printed.
set steps [measure::neighbours $pairs $code]
foreach side {below above} {
    set value [dict get $steps $side]
    if {$value eq "none"} {
        puts "cutoff: no code $side the best one"
        continue
    }
    measure::report fc_${side}_khz [expr {$value / 1e3}]
    measure::report step_${side}_pct [expr {abs($value / [dict get $pairs $code] - 1.0) * 100.0}]
}
measure::report step_pct [dict get $steps step_pct]

# Run the third code on each side, which must still have a passband
set spares {}
foreach other [list [expr {$code - 3}] [expr {$code + 3}]] {
    if {$other >= 0 && $other <= 31} { lappend spares $other }
}
set spareFcs [filter::sweep_codes $spares spare]
foreach other $spares {
    if {![dict exists $spareFcs $other]} { error "cutoff: spare code $other has no passband" }
    set side [expr {$other < $code ? "below" : "above"}]
    measure::report fc_spare_${side}_khz [expr {[dict get $spareFcs $other] / 1e3}]
}

# Run the top code and the operating point of the best one
set top [filter::sweep_codes 31 top]
if {![dict exists $top 31]} { error "cutoff: the top code has no passband" }
# Start the window deck from the best code's own guess, which the search
# wrote, because the shared guess missed its operating point at tt, -40 C
# and 1.62 V
set deck [filter::deck window.sp window [list CODE $code GUESS [filter::own_guess $code]]]
set log [filter::run $deck]
set values [measure::keyed $log window {} cutoff]
proc window {name} {
    if {![dict exists $::values $name]} { error "cutoff: the window deck printed no $name" }
    return [dict get $::values $name]
}

# Report the margin of the top code
set top [dict get $top 31]
measure::report fc_top_khz [expr {$top / 1e3}]
measure::report top_margin_pct [expr {($top / $filter::target - 1.0) * 100.0}]

# Report each resistor device's overdrive
set overdrives {}
foreach pair {gb ga gc} {
    foreach device {n p} {
        set value [window overdrive_${pair}_$device]
        measure::report overdrive_${pair}_${device}_v $value
        lappend overdrives $value
    }
}
measure::report overdrive_min_v [tcl::mathfunc::min {*}$overdrives]

# Report the balance of each pair
foreach pair {gb ga gc} {
    measure::report pmos_share_${pair}_pct [expr {100.0 * [window pmos_share_$pair]}]
}

# Report the well bias and its junction current
measure::report pwell_bias_v [window pwell_bias]
measure::report nwell_bias_v [window nwell_bias]
measure::report pwell_junction_na [expr {1e9 * abs([window pwell_junction])}]
measure::report nwell_junction_na [expr {1e9 * abs([window nwell_junction])}]
measure::report gb_nmos_junction_na [expr {1e9 * abs([window gb_nmos_junction])}]
measure::report string_ua [expr {1e6 * (abs([window string_n]) + abs([window string_p]))}]
