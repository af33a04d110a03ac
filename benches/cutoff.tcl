# Cutoff at the best code

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set result [filter::search]
set code [dict get $result code]
set pairs [dict get $result pairs]

# Report the best code
measure::report fc_khz [expr {[dict get $pairs $code] / 1e3}]
measure::report code $code
measure::report spare_codes [expr {min($code, 31 - $code)}]

# Report its neighbours
# A neighbour with no passband leaves the step unmeasured, which is printed.
if {[catch {measure::neighbours $pairs $code} steps]} {
    puts "cutoff: step not measured, $steps"
    exit 0
}
foreach side {below above} {
    set value [dict get $steps $side]
    if {$value ne "none"} { measure::report fc_${side}_khz [expr {$value / 1e3}] }
}
measure::report step_pct [dict get $steps step_pct]
