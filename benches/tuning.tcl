# Tuning loop trials against the filter's best code

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set vdd [filter::setting SIGNOFF_VDD]
set folder [filter::setting SIGNOFF_DIR]

# Find the filter's best code
# A mismatch sample is judged on the cutoff at the loop's code alone, so it
# skips the search and only settles the filter for the final sweep.
set channel [open [filter::setting SIGNOFF_HEADER] r]
set sample [regexp -line {^\.param MC_MM_SWITCH=1\s*$} [read $channel]]
close $channel
if {$sample} {
    puts "tuning: mismatch sample, no code search"
    set filter::guess [filter::settle_guess 16]
} else {
    set best [dict get [filter::search] code]
}

# Place the trials on the bench clock
# pd falls half a period before edge 1 and enables the loop's blocks with the
# bias, and trial N ramps from edge 11 + 2N to edge 12 + 2N. The master must
# start with the bias: enabled alone, its X stages drive both ends of GM to
# vdd before their loops close, out of the input pairs' range, and they stay
# there.
# The comparator latches on that edge and its decision is taken on the falling
# edge after it, when the reset closes and the next trial code is applied.
set period 1e-6
set enable [expr {$period / 2}]
set starts {}
for {set trial 1} {$trial <= 5} {incr trial} { lappend starts [expr {(11 + 2 * $trial) * $period}] }
set stop [expr {[lindex $starts end] + 2 * $period}]

# Write one control as a piecewise-linear source with 2 ns edges
# Each level holds from its time until the next one.
proc control {name changes} {
    set points {}
    set level [lindex $changes 1]
    lappend points "0 $level"
    foreach {time next} [lrange $changes 2 end] {
        lappend points [format "%.3fn %s" [expr {$time * 1e9}] $level]
        lappend points [format "%.3fn %s" [expr {$time * 1e9 + 2}] $next]
        set level $next
    }
    return "v$name ${name}_source 0 pwl([join $points { }])\nr$name ${name}_source $name 100"
}
set high $vdd
set resets [list 0 $high]
set strobes [list 0 0]
foreach start $starts {
    set end [expr {$start + $period}]
    lappend resets $start 0 [expr {$end + $period / 2}] $high
    lappend strobes $end $high [expr {$end + $period / 2}] 0
}
set controls [join [list \
    [control pd [list 0 $high [expr {$period / 2}] 0]] \
    [control en [list 0 0 $enable $high]] \
    [control rst $resets] \
    [control az $resets] \
    [control strobe $strobes]] \n]

# Add breakpoints every 100 ps while the comparator's latch resolves
# ngspice's step control alone steps over the regeneration and can settle the
# latch on the wrong side. The corners of a piecewise-linear source are
# breakpoints, so one that toggles every 100 ps for 100 ns after each strobe
# holds the step there; it drives only its own resistor.
set points [list "0 0"]
foreach start $starts {
    set latch [expr {round(($start + $period) * 1e10)}]
    for {set tick 0} {$tick <= 1000} {incr tick} {
        lappend points [format "%.1fn %d" [expr {($latch + $tick) / 10.0}] [expr {$tick % 2}]]
    }
}
append controls "\nvlatch latch 0 pwl([join $points { }])\nrlatch latch 0 1meg"
set path [file join $folder controls.inc]
set channel [open $path w]
puts $channel "* Loop controls from the bench clock, written by benches/tuning.tcl"
puts $channel $controls
close $channel

# Run the trials, most significant bit first
# The bench stops at each decision and sets the next trial code, as the
# tuner will: a decision of m rising more than vth - vtr clears the trial bit.
set steps [list [format "stop when time > %.4g" [expr {[lindex $starts 0] + 1.5 * $period}]] \
    "tran 1n $stop 0 10n"]
for {set trial 1} {$trial <= 5} {incr trial} {
    set bit [expr {5 - $trial}]
    lappend steps "let decision = v(dec)\[length(v(dec)) - 1\]" \
        "echo \"trial $trial decision \$&decision\"" \
        "if decision > [expr {$vdd / 2}]" "alter vt$bit dc = 0" "end"
    if {$bit > 0} {
        lappend steps "alter vt[expr {$bit - 1}] dc = $vdd" "delete all"
        lappend steps [format "stop when time > %.4g" [expr {[lindex $starts $trial] + 1.5 * $period}]] "resume"
    }
}

# Measure each trial's start and ramp
foreach start $starts trial {1 2 3 4 5} {
    set end [expr {$start + $period}]
    lappend steps "meas tran m_start_$trial find v(m) at=$start" \
        "meas tran reset_level_$trial find v(xmaster.rn) at=$start" \
        "meas tran m_end_$trial find v(m) at=$end" \
        "meas tran vth_$trial find v(vth) at=$end" \
        "meas tran vtr_$trial find v(vtr) at=$end"
}
set deck [filter::deck tuning.sp tuning [list CONTROLS $path STEPS [join $steps \n]]]
set log [filter::run $deck stops]

# Read each trial's decision and build the loop's code
set code 0
foreach trial {1 2 3 4 5} {
    if {![regexp -line "^trial $trial decision (\\S+)\$" $log -> level]} { error "tuning: trial $trial printed no decision" }
    set level [measure::Number $level "decision of trial $trial"]
    set decision [expr {$level > $vdd / 2}]
    set bit [expr {5 - $trial}]
    set trialCode [expr {$code | (1 << $bit)}]
    if {!$decision} { set code $trialCode }
    set values {}
    foreach name {m_start reset_level m_end vth vtr} {
        if {![regexp -line "^${name}_$trial\\s+=\\s+(\\S+)" $log -> value]} { error "tuning: no $name for trial $trial" }
        dict set values $name [measure::Number $value "$name of trial $trial"]
    }
    set ramp [expr {[dict get $values m_end] - [dict get $values m_start]}]
    dict set values threshold [expr {[dict get $values vth] - [dict get $values vtr]}]
    set margin [expr {$ramp - [dict get $values threshold]}]
    puts [format "trial %d: code %2d, ramp %.2f mV against %.2f mV, %s" $trial $trialCode [expr {$ramp * 1e3}] \
        [expr {[dict get $values threshold] * 1e3}] [expr {$decision ? "too fast, bit cleared" : "slow enough, bit kept"}]]
    measure::report trial${trial}_code $trialCode
    measure::report trial${trial}_decision $decision
    measure::report trial${trial}_margin_mv [expr {$margin * 1e3}]
    measure::report trial${trial}_start_error_mv [expr {([dict get $values m_start] - [dict get $values reset_level]) * 1e3}]
}

# Run the filter at the loop's code
set loop [filter::sweep_codes [list $code] loop]
if {![dict exists $loop $code]} { error "tuning: the loop's code $code has no cutoff" }
set fc [dict get $loop $code]
measure::report code $code
if {!$sample} {
    measure::report best_code $best
    measure::report code_error [expr {$code - $best}]
}
measure::report fc_khz [expr {$fc / 1e3}]
measure::report fc_error_pct [expr {($fc / $filter::target - 1.0) * 100.0}]
