# Recovery from an input overload to each rail

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set code [dict get [filter::search] code]
set vdd [filter::setting SIGNOFF_VDD]
set level [filter::level $code]

# Overload timing
# Ready rises at most 29 us after pd falls at 2 us, so the overload starts
# at 33 us. The run goes on for 60 us after it ends, which shows a recovery
# slower than the 50 us row before the bench gives up.
set rise 33e-6
set edge 100e-9
set hold 20e-6
set highFrom [expr {$rise + $edge}]
set highTo [expr {$highFrom + $hold}]
set lowFrom [expr {$highTo + $edge}]
set lowTo [expr {$lowFrom + $hold}]
set end [expr {$lowTo + $edge}]
set stop [expr {$end + 60e-6}]
set band 2e-3

# Drive the source to vdd and vss about the settled level
puts "overload: code $code, level [format %.4f $level] V, in at vdd from [format %.1f [expr {$rise * 1e6}]] us and at vss until [format %.1f [expr {$end * 1e6}]] us"
set times [list RISE $rise HIGH_FROM $highFrom HIGH_TO $highTo LOW_FROM $lowFrom LOW_TO $lowTo END $end STOP $stop]
set values [list CODE $code LEVEL $level HIGH [expr {$vdd - $level}] LOW [expr {-$level}]]
foreach {key value} $times { lappend values $key [format %.4gu [expr {$value * 1e6}]] }
lappend values CLOCK [filter::clock clock 0.25e-6 $stop {1e-6 33e-6}]
set deck [filter::deck overload.sp overload $values]
set log [filter::run $deck]
if {![regexp {ready_at\s+=\s+(\S+)} $log -> readyAt]} { error "overload: ready never rose" }
if {$readyAt > $rise} { error "overload: ready rose at [expr {$readyAt * 1e6}] us, after the overload began" }

set rows [measure::read_columns [file join [file dirname $deck] overload.txt] 14]
set time [measure::column $rows 0]
set out [measure::column $rows 1]
set input [measure::column $rows 11]

# Check that out has settled before the overload and that in reached each rail
# The input returns to the same DC level, so out must return to the level it
# held before the overload; a filter that stays latched does not.
lassign [measure::extremes $time $out [expr {$rise - 2e-6}] $rise] low high
if {$high - $low > 0.1e-3} {
    error "overload: out moves by [format %.3g [expr {($high - $low) * 1e3}]] mV in the 2 us before the overload"
}
set settled [measure::value_at $time $out $rise]
set difference [lmap value $out {expr {$value - $settled}}]
lassign [measure::extremes $time $input $highFrom $highTo] low high
if {$low < 0.98 * $vdd} { error "overload: in fell to $low V while driven to vdd" }
lassign [measure::extremes $time $input $lowFrom $lowTo] low high
if {$high > 0.02 * $vdd} { error "overload: in rose to $high V while driven to vss" }

# Report each node's excursion from the overload's start to the end of the run
# v1 peaks a few us after in returns to the level, so the recovery is included.
foreach {column node} {3 v1 5 v2 7 fb 9 x2} {
    lassign [measure::extremes $time [measure::column $rows $column] $rise $stop] low high
    puts "overload: $node from [format %.3f $low] to [format %.3f $high] V"
    measure::report ${node}_low_v $low
    measure::report ${node}_high_v $high
}
lassign [measure::extremes $time [measure::column $rows 13] $rise $stop] low high
puts "overload: vcm from [format %.4f $low] to [format %.4f $high] V"

# Time out's return to within the band of its earlier level
if {[catch {measure::recovery_time $time $difference $band $end} recovery]} {
    if {![string match "*still outside*" $recovery]} { error $recovery }
    set last [lindex $difference end]
    error "overload: out is still [format %.1f [expr {$last * 1e3}]] mV from its level before the overload [format %.0f [expr {($stop - $end) * 1e6}]] us after it, so the filter did not recover"
}
puts "overload: out within [expr {$band * 1e3}] mV of its level before the overload [format %.2f [expr {$recovery * 1e6}]] us after it"
measure::report recovery_us [expr {$recovery * 1e6}]
measure::report level_v $level
measure::report code $code
