# Whole-circuit gain at 10 kHz and 400 kHz against the ideal response

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set code [dict get [filter::search] code]
set deck [filter::deck function.sp function [list CODE $code LEVEL [filter::level $code] CLOCK [filter::clock clock 0.25e-6 165e-6 {1e-6 33e-6}]]]
set log [filter::run $deck]
if {![regexp {ready_at\s+=\s+(\S+)} $log -> readyAt]} { error "function: ready never rose" }
if {$readyAt > 32e-6} { error "function: ready rose at [expr {$readyAt * 1e6}] us, after the tones started" }

# Compare both tones with a 100 kHz Butterworth
# Each tone is 50 mV at the source, and 400 kHz is harmonic 40 of 10 kHz.
set magnitudes [measure::parse_fourier $log]
set errors {}
foreach {harmonic frequency} {1 10e3 40 400e3} {
    set gain [expr {20 * log10([lindex $magnitudes $harmonic] / 0.05)}]
    set ideal [expr {-10 * log10(1 + pow($frequency / 100e3, 4))}]
    set label [expr {int($frequency / 1e3)}]k
    measure::report gain_${label}_db $gain
    lappend errors [expr {$gain - $ideal}]
}
measure::report response_error_db [expr {abs([measure::worst $errors absmax])}]
measure::report ready_us [expr {($readyAt - 2e-6) * 1e6}]
measure::report code $code
