# THD at 10 kHz against the output amplitude

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set code [dict get [filter::search] code]
set level [filter::level $code]

# Run each amplitude in its own deck
foreach millivolts {50 100 150 200 250 300 350 400} {
    set deck [filter::deck distortion.sp amplitude_$millivolts [list CODE $code LEVEL $level AMPLITUDE [expr {$millivolts / 1e3}]]]
    set magnitudes [measure::parse_fourier [filter::run $deck]]
    set output [expr {round(2e3 * [lindex $magnitudes 1])}]
    measure::report out_mvpp_$millivolts $output
    measure::report thd_dbc_$millivolts [measure::thd_dbc $magnitudes]
}
measure::report code $code
