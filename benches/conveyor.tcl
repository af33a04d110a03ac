# Conveyor standby, rZ and Y range with Gc on X

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set vdd [filter::setting SIGNOFF_VDD]
set vcm [expr {$vdd / 2 + 0.05}]
set deck [filter::deck conveyor.sp conveyor [list VDD $vdd ZLOW [expr {$vcm - 0.12}] ZHIGH [expr {$vcm + 0.12}]]]
set log [filter::run $deck]
set folder [file dirname $deck]

# Report standby of the X and Z stages
foreach {device label} {xm14 x_push xm15 x_pull xm21 z_push xm22 z_pull} {
    if {![regexp "$device\\.msky130_fd_pr__\[np\]fet_01v8_lvt\\\[id\\\] = (\\S+)" $log -> current]} {
        error "conveyor: no current for $device in the log"
    }
    measure::report ${label}_ua [expr {1e6 * abs($current)}]
}

# Take rZ from the Z current at vcm +/- 0.1 V
set rows [measure::read_columns [file join $folder rz.txt] 2]
set volts [measure::column $rows 0]
set amps [measure::column $rows 1]
set slope [expr {([measure::value_at $volts $amps [expr {$vcm + 0.1}]] - [measure::value_at $volts $amps [expr {$vcm - 0.1}]]) / 0.2}]
measure::report rz_mohm [expr {1e-6 / abs($slope)}]

# Find the Y range about vcm where X follows within 10 mV
set rows [measure::read_columns [file join $folder range.txt] 8]
set start 0
foreach row $rows {
    if {[lindex $row 0] >= $vcm} { break }
    incr start
}
if {abs([lindex $rows $start 1]) >= 0.01} { error "conveyor: X does not follow Y at vcm" }
set low $start
while {$low > 0 && abs([lindex $rows [expr {$low - 1}] 1]) < 0.01} { incr low -1 }
set high $start
while {$high < [llength $rows] - 1 && abs([lindex $rows [expr {$high + 1}] 1]) < 0.01} { incr high }
measure::report range_low_v [lindex $rows $low 0]
measure::report range_high_v [lindex $rows $high 0]
measure::report range_top_margin_v [expr {$vdd - [lindex $rows $high 0]}]
measure::report x_current_at_top_ua [expr {1e6 * abs([lindex $rows $high 7])}]
lassign [lindex $rows 0] - - - tail1 - tail2
measure::report tails_at_vss_ua [expr {1e6 * ($tail1 + $tail2)}]
lassign [lindex $rows end] - - - tail1 - tail2
measure::report direct_tail_at_vdd_ua [expr {1e6 * $tail1}]
measure::report shifted_tail_at_vdd_ua [expr {1e6 * $tail2}]

# Report the Y-to-X and X-to-Z lags at 105 kHz
# The filter loop passes CC1 X to Z, CC2 Y to X and X to Z, and CC3 Y to X,
# so its excess phase is twice each of the two lags.
set rows [measure::read_columns [file join $folder transfer.txt] 8]
lassign [lindex $rows end] frequency followReal - followImag - conveyReal - conveyImag
if {abs($frequency - 105e3) > 1} { error "conveyor: last AC point is at $frequency Hz, not 105 kHz" }
set follow [measure::lag_deg $followReal $followImag]
set convey [measure::lag_deg $conveyReal $conveyImag]
measure::report y_to_x_lag_deg $follow
measure::report x_to_z_lag_deg $convey
measure::report loop_excess_deg [expr {2 * $follow + 2 * $convey}]
