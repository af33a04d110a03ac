# Model response at every code

source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

set failures 0
for {set code 0} {$code < 32} {incr code} {
    puts "code $code"

    # Fit the model to the blocks at this code
    # Each code starts from its own settled state, and a code that fails is
    # reported and counted.
    if {[catch {
        set filter::guess [filter::settle_guess $code]
        set fit [model::fit $code]
        set transistors [dict get $fit transistors]
        set model [model::run model_$code [dict get $fit parameters] $code [dict get $fit level]]
    } message]} {
        puts "code $code failed: [lindex [split $message \n] 0]"
        incr failures
        continue
    }

    # Report the model beside the transistors
    set reference [dict get $transistors response fc]
    measure::report code${code}_fc_khz [expr {[dict get $model fc] / 1e3}]
    measure::report code${code}_transistor_fc_khz [expr {$reference / 1e3}]
    measure::report code${code}_error_pct [expr {100 * ([dict get $model fc] / $reference - 1)}]
    measure::report code${code}_q [dict get $model q]
    measure::report code${code}_dc_gain_db [dict get $model dc]
    measure::report code${code}_peaking_db [dict get $model peaking]
}
if {$failures} {
    puts stderr "model_codes: $failures of 32 codes gave no model"
    exit 1
}
