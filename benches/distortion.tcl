# THD at 10 kHz and 200 mVpp out

source [file join [file dirname [file normalize [info script]]] filter.tcl]

set code [dict get [filter::search] code]
set deck [filter::deck distortion.sp distortion [list CODE $code LEVEL [filter::level $code] AMPLITUDE 0.1]]
set log [filter::run $deck]

set magnitudes [measure::parse_fourier $log]
measure::report thd_dbc [measure::thd_dbc $magnitudes]
measure::report fundamental_mvpp [expr {2e3 * [lindex $magnitudes 1]}]
measure::report hd2_dbc [expr {20 * log10([lindex $magnitudes 2] / [lindex $magnitudes 1])}]
measure::report hd3_dbc [expr {20 * log10([lindex $magnitudes 3] / [lindex $magnitudes 1])}]
measure::report code $code
