# Active and power-down supply current

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set code [dict get [filter::search] code]

# Step the clock finely through both averaging windows too, where its edges
# make the sequencer's share of the current
set deck [filter::deck supply.sp supply [list CODE $code LEVEL [filter::level $code] CLOCK [filter::clock clock 0.25e-6 100e-6 {14e-6 61e-6 69e-6 100e-6}]]]
set log [filter::run $deck]

foreach name {analog_pd logic_pd analog_on logic_on ready_at} {
    if {![regexp "(?n)^$name\\s+=\\s+(\\S+)" $log -> value($name)]} { error "supply: no $name in the log" }
}
if {$value(ready_at) > 70e-6} { error "supply: ready rose after the active window opened" }

measure::report active_ua [expr {1e6 * ($value(analog_on) + $value(logic_on))}]
measure::report powerdown_ua [expr {1e6 * ($value(analog_pd) + $value(logic_pd))}]
measure::report sequencer_active_ua [expr {1e6 * $value(logic_on)}]
measure::report sequencer_powerdown_ua [expr {1e6 * $value(logic_pd)}]
measure::report code $code
