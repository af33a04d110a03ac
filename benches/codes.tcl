# Cutoff at every tuning code

source [file join [file dirname [file normalize [info script]]] filter.tcl]

# Settle at mid-range and sweep every code
set filter::guess [filter::settle_guess 16]
set codes {}
for {set code 0} {$code < 32} {incr code} { lappend codes $code }
set pairs [filter::sweep_codes $codes codes]

# Report each code
foreach code $codes {
    if {![dict exists $pairs $code]} {
        puts "codes: code $code has no cutoff"
        continue
    }
    measure::report fc_${code}_khz [expr {[dict get $pairs $code] / 1e3}]
}
measure::report codes_measured [dict size $pairs]
if {[dict size $pairs] < [llength $codes]} { error "codes: [expr {[llength $codes] - [dict size $pairs]}] codes have no cutoff" }
