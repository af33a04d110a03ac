# Conveyor standby, rZ, Y range, transfers and THD with Gc on X

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set vdd [filter::setting SIGNOFF_VDD]
set vcm [expr {$vdd / 2 + 0.05}]
# Load X with Gc at the code that tunes the filter
set code [dict get [filter::search] code]
measure::report code $code

# Start Newton from CC2 and the bias as they settled in the filter
# From scratch the standby operating points converge only at some codes.
proc block_guess {settled} {
    set lines [list "* Starting guess for the conveyor bench from CC2 in [file tail $settled], written by benches/conveyor.tcl"]
    set channel [open $settled r]
    foreach line [split [read $channel] \n] {
        if {![regexp {^\.nodeset v\(xdut\.(\S+)\)=(\S+)$} $line -> node value]} { continue }
        if {[regexp {^xcc2\.(.+)$} $node -> inner]} {
            lappend lines ".nodeset v(xdut.$inner)=$value"
        } elseif {[regexp {^xbias\.(.+)$} $node -> inner]} {
            lappend lines ".nodeset v(xbias.$inner)=$value"
        } elseif {$node in {vbn vbp vfn vfp vcn vbnd vbpd vcm_ref vpw vnw}} {
            lappend lines ".nodeset v($node)=$value"
        } elseif {$node eq "x2"} {
            lappend lines ".nodeset v(x)=$value"
        }
    }
    close $channel
    if {[llength $lines] < 20} { error "conveyor: the settled guess [file tail $settled] holds no CC2" }
    set path [file join [filter::setting SIGNOFF_DIR] nodeset_conveyor.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
set guess [block_guess $filter::guess]
set deck [filter::deck conveyor.sp conveyor [list VDD $vdd CODE $code GUESS $guess]]
# Allow the transient fallback in the Y sweep only
# Near the rails, where the conveyor no longer follows, some sweep points
# need it; the standby and rZ operating points before the sweep must not.
set log [filter::run $deck allow]
set sweep [string first "sweep of y" $log]
if {$sweep < 0} { error "conveyor: the log has no Y sweep" }
if {[string first "Transient op started" [string range $log 0 $sweep]] >= 0} {
    error "conveyor: a standby operating point needed the transient fallback"
}
set folder [file dirname $deck]

proc current {log section device} {
    set model [dict get {xm14 pfet xm21 pfet xm15 nfet xm22 nfet} $device]
    return [expr {1e6 * abs([measure::printed $log $section "@m.xdut.$device.msky130_fd_pr__${model}_01v8_lvt\[id\]"])}]
}

# Report the X and Z standby with z held at x
set section "standby at x"
foreach {device label} {xm14 x_push xm15 x_pull xm21 z_push xm22 z_pull} {
    set standby($label) [current $log $section $device]
    measure::report ${label}_ua $standby($label)
}
set errors {}
foreach side {push pull} {
    set error [expr {100 * ($standby(z_$side) / $standby(x_$side) - 1)}]
    measure::report z_${side}_error_pct $error
    lappend errors [expr {abs($error)}]
}
measure::report z_tracking_error_pct [measure::worst $errors max]
set x [measure::printed $log $section v(x)]
measure::report zp_above_x_v [expr {[measure::printed $log $section v(xdut.zp)] - $x}]
measure::report zn_below_x_v [expr {$x - [measure::printed $log $section v(xdut.zn)]}]
measure::report supply_ua [expr {1e6 * abs([measure::printed $log $section "@m.xdut.xmh.msky130_fd_pr__pfet_01v8\[id\]"])}]

# Compare the degenerated feed with the direct pair
set feed [expr {abs([measure::printed $log $section "@m.xdut.xm18.msky130_fd_pr__pfet_01v8_lvt\[id\]"])}]
set drop [expr {[measure::printed $log $section v(xdut.vddc)] - [measure::printed $log $section v(xdut.s18)]}]
set gm [measure::printed $log $section "@m.xdut.xm18.msky130_fd_pr__pfet_01v8_lvt\[gm\]"]
set effective [expr {$gm / (1 + $gm * $drop / $feed)}]
measure::report feed_gm_ratio [expr {$effective / [measure::printed $log $section "@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt\[gm\]"]}]

# Report Z 0.1 V above and below x, and rZ from the two
foreach {section label} {"standby above x" high "standby below x" low} {
    measure::report z_push_${label}_ua [current $log $section xm21]
    measure::report z_pull_${label}_ua [current $log $section xm22]
    set zcurrent($label) [measure::printed $log $section i(vz)]
}
set slope [expr {($zcurrent(high) - $zcurrent(low)) / 0.2}]
if {$slope == 0} { error "conveyor: the Z current does not move with z" }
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

# Report alpha and beta at 10 kHz and the lags at 105 kHz
# The filter loop passes CC1 X to Z, CC2 Y to X and X to Z, and CC3 Y to X,
# so its excess phase is twice each of the two lags.
set rows [measure::read_columns [file join $folder transfer.txt] 8]
lassign [lindex $rows 0] frequency followReal - followImag - conveyReal - conveyImag
if {abs($frequency - 10e3) > 1} { error "conveyor: first AC point is at $frequency Hz, not 10 kHz" }
measure::report alpha [expr {hypot($followReal, $followImag)}]
measure::report beta [expr {hypot($conveyReal, $conveyImag)}]
lassign [lindex $rows end] frequency followReal - followImag - conveyReal - conveyImag
if {abs($frequency - 105e3) > 1} { error "conveyor: last AC point is at $frequency Hz, not 105 kHz" }
set follow [measure::lag_deg $followReal $followImag]
set convey [measure::lag_deg $conveyReal $conveyImag]
measure::report y_to_x_lag_deg $follow
measure::report x_to_z_lag_deg $convey
measure::report loop_excess_deg [expr {2 * $follow + 2 * $convey}]

# Report the Y-to-X distortion at 200 mVpp
set magnitudes [measure::parse_fourier $log vx]
measure::report thd_dbc [measure::thd_dbc $magnitudes]
measure::report fundamental_mvpp [expr {2e3 * [lindex $magnitudes 1]}]
