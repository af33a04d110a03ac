# Ready time and settling after pd is released

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set code [dict get [filter::search] code]
set vdd [filter::setting SIGNOFF_VDD]
set level [filter::level $code]
set readyTimes {}
set errors {}
set glitches {}
set vcmExcursions {}
set outClamps {}

# Release pd at two clock phases
foreach phase {0.25 0.75} {
    set clock [filter::clock clock_$phase [expr {$phase * 1e-6}] 90e-6 {0 33e-6}]
    set deck [filter::deck wakeup.sp wakeup_$phase [list CODE $code LEVEL $level CLOCK $clock]]
    filter::run $deck
    set rows [measure::read_columns [file join [file dirname $deck] wakeup.txt] 18]
    set times [measure::column $rows 0]
    set out [measure::column $rows 1]
    set ready [measure::column $rows 3]
    set pd [measure::column $rows 5]
    set vcm [measure::column $rows 15]
    set clamp [measure::column $rows 17]

    set fall [measure::crossing $times $pd [expr {$vdd / 2}] fall]
    set rise [measure::crossing $times $ready [expr {$vdd / 2}] rise]
    set final [measure::value_at $times $out [lindex $times end]]
    set error [measure::settling_error_pct $times $out $rise $final 0.1]
    puts "clock phase $phase us: ready after [format %.2f [expr {($rise - $fall) * 1e6}]] us, error [format %.3f $error] %"
    # Report each bias line's settling from pd falling, gate drive within 1 %
    foreach {column line} {7 vbn 9 vbp 11 vbnd 13 vbpd} {
        set drive [measure::column $rows $column]
        set lineSettle [measure::settling_time $times $drive [lindex $drive end] 1 $fall]
        measure::report ${line}_settling_us_phase[expr {round($phase * 100)}] [expr {$lineSettle * 1e6}]
    }
    # Report out's excursion beyond its start and final levels before ready
    set start [measure::value_at $times $out $fall]
    lassign [measure::extremes $times $out $fall $rise] low high
    set glitch [expr {max(0.0, $high - max($start, $final), min($start, $final) - $low)}]
    measure::report glitch_mv_phase[expr {round($phase * 100)}] [expr {$glitch * 1e3}]
    lappend glitches [expr {$glitch * 1e3}]

    # Report vcm's excursion beyond its start and final levels before ready
    set vcmStart [measure::value_at $times $vcm $fall]
    set vcmFinal [measure::value_at $times $vcm [lindex $times end]]
    set vcmExcursion [expr {[measure::excursion $times $vcm $fall $rise $vcmStart $vcmFinal] * 1e3}]
    measure::report vcm_excursion_mv_phase[expr {round($phase * 100)}] $vcmExcursion
    lappend vcmExcursions $vcmExcursion

    # Report out's distance from vcm while the integrators are clamped
    set clampFall [measure::crossing $times $clamp [expr {$vdd / 2}] fall]
    if {$clampFall <= $fall} { error "wakeup: clamp fell at [format %.3g $clampFall] s, before pd" }
    set outClamp [expr {[measure::largest_difference $times $out $vcm $fall $clampFall] * 1e3}]
    measure::report out_clamp_mv_phase[expr {round($phase * 100)}] $outClamp
    lappend outClamps $outClamp

    lappend readyTimes [expr {($rise - $fall) * 1e6}]
    lappend errors $error
}

measure::report ready_us [measure::worst $readyTimes max]
measure::report settling_error_pct [measure::worst $errors max]
measure::report glitch_mv [measure::worst $glitches max]
measure::report vcm_excursion_mv [measure::worst $vcmExcursions max]
measure::report out_clamp_mv [measure::worst $outClamps max]
measure::report code $code
