# Cutoff at the best code

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set result [filter::search]
set code [dict get $result code]
set pairs [dict get $result pairs]
set steps [measure::neighbours $pairs $code]

# Report the best code and its neighbours
measure::report fc_khz [expr {[dict get $pairs $code] / 1e3}]
measure::report code $code
foreach side {below above} {
    set value [dict get $steps $side]
    if {$value ne "none"} { measure::report fc_${side}_khz [expr {$value / 1e3}] }
}
measure::report step_pct [dict get $steps step_pct]
measure::report spare_codes [expr {min($code, 31 - $code)}]
