# Bias start-up after pd falls and after a supply ramp

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set worst {}
foreach {case ramp} {pd_release 0 supply_ramp 1} {
    set deck [filter::deck startup.sp startup_$case [list RAMP $ramp]]
    filter::run $deck
    set rows [measure::read_columns [file join [file dirname $deck] startup.txt] 12]
    set times [measure::column $rows 0]
    set current [measure::column $rows 1]
    set reference [measure::column $rows 3]
    set final [lindex $current end]
    set settle [measure::settling_time $times $current $final 5 20e-6]
    set vcmSettle [measure::settling_time $times $reference [lindex $reference end] 5 20e-6]
    puts "$case: bias within 5 % after [format %.2f [expr {$settle * 1e6}]] us"
    measure::report ${case}_us [expr {$settle * 1e6}]
    measure::report ${case}_vcm_ref_us [expr {$vcmSettle * 1e6}]
    measure::report ${case}_bias_ua [expr {$final * 1e6}]
    lappend worst [expr {$settle * 1e6}]

    # Report each bias line's settling, gate drive within 1 %
    foreach {column line} {5 vbn 7 vbp 9 vbnd 11 vbpd} {
        set drive [measure::column $rows $column]
        set lineSettle [measure::settling_time $times $drive [lindex $drive end] 1 20e-6]
        measure::report ${case}_${line}_us [expr {$lineSettle * 1e6}]
    }
}
measure::report settling_us [measure::worst $worst max]
