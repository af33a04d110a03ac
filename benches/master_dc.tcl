# Tuning master against the filter at every code

source [file join [file dirname [file normalize [info script]]] filter.tcl]

# Sweep the filter at every code
set filter::guess [filter::settle_guess 16]
set codes {}
for {set code 0} {$code < 32} {incr code} { lappend codes $code }
set pairs [filter::sweep_codes $codes codes]

# Step the master through every code, m held mid-ramp
# Each code holds 2 us after 15 us of start-up, and its last 0.5 us is
# averaged.
set vdd [filter::setting SIGNOFF_VDD]
set folder [filter::setting SIGNOFF_DIR]
set settle 15e-6
set hold 2e-6
set lines [list "* Trial code steps, written by benches/master_dc.tcl"]
for {set bit 0} {$bit < 5} {incr bit} {
    set points [list "0 0"]
    set level 0
    foreach code $codes {
        set next [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        if {$next == $level} { continue }
        set time [expr {($settle + $code * $hold) * 1e9}]
        lappend points [format "%.3fn %s" $time $level] [format "%.3fn %s" [expr {$time + 2}] $next]
        set level $next
    }
    lappend lines "vc$bit code${bit}_source 0 pwl([join $points { }])" "rc$bit code${bit}_source code$bit 100"
}
set path [file join $folder codes.inc]
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
set stop [expr {$settle + 32 * $hold}]
set steps [list [format "tran 0.05u %.4g 0 0.05u uic" $stop] "let unit = @c.xmaster.xcm1.c1\[capacitance\]" "echo \"unit \$&unit\""]
foreach code $codes {
    set to [expr {$settle + ($code + 1) * $hold}]
    set from [expr {$to - $hold / 4}]
    foreach {name vector} {iz i(vm) vtp v(vtp) vtn v(vtn) vth v(vth) vtr v(vtr) ig i(vg)} {
        lappend steps [format "meas tran ${name}_$code avg %s from=%.4g to=%.4g" $vector $from $to]
    }
}
set deck [filter::deck master_dc.sp master_dc [list CODES $path STEPS [join $steps \n]]]
set log [filter::run $deck]

# Compare the master's ramp with the filter's cutoff
# fm is the cutoff that the ramp implies for C = 2 CM, alpha beta GM / (2 pi C),
# and f0 the filter's own G / (2 pi C) from the resistor alone.
set pi [expr {acos(-1)}]
if {![regexp -line {^unit (\S+)$} $log -> unit]} { error "master_dc: no unit capacitance printed" }
set unit [measure::Number $unit "unit capacitance"]
set count 0
puts [format "%4s %10s %10s %10s %10s %8s %8s" code fc_khz fm_khz f0_khz rate_v_us fc/fm fc/f0]
foreach code $codes {
    foreach name {iz vtp vtn vth vtr ig} {
        if {![regexp -line "^${name}_$code\\s+=\\s+(\\S+)" $log -> value]} { error "master_dc: no $name at code $code" }
        set $name [measure::Number $value "$name at code $code"]
    }
    set swing [expr {$vtp - $vtn}]
    set threshold [expr {$vth - $vtr}]
    set g [expr {abs($ig) / 0.01}]
    set capacitance [expr {16 * $unit}]
    set rate [expr {$iz / (8 * $unit)}]
    set fm [expr {$iz / $swing / (2 * $pi * $capacitance)}]
    set f0 [expr {$g / (2 * $pi * $capacitance)}]
    incr count
    if {![dict exists $pairs $code]} {
        puts [format "%4d %10s %10.3f %10.3f %10.4f" $code none [expr {$fm / 1e3}] [expr {$f0 / 1e3}] [expr {$rate * 1e-6}]]
        continue
    }
    set fc [dict get $pairs $code]
    puts [format "%4d %10.3f %10.3f %10.3f %10.4f %8.5f %8.5f" $code [expr {$fc / 1e3}] [expr {$fm / 1e3}] \
        [expr {$f0 / 1e3}] [expr {$rate * 1e-6}] [expr {$fc / $fm}] [expr {$fc / $f0}]]
    measure::report fc_over_fm_$code [expr {$fc / $fm}]
    measure::report fc_over_f0_$code [expr {$fc / $f0}]
    dict set ratios $code [expr {$fc / $fm}]
}
if {$count != 32} { error "master_dc: the master printed $count codes, not 32" }

# Report the ratio at the best code and the swing
set best [measure::best_code $pairs $filter::target]
measure::report best_code $best
measure::report fc_over_fm [dict get $ratios $best]
measure::report swing_mv [expr {$swing * 1e3}]
measure::report threshold_ratio [expr {$threshold / $swing}]
