# Verilog-A model against the transistors at the best code

source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

set code [dict get [filter::search] code]
measure::report code $code

# Fit the model to the transistors and the blocks, and run it
set fit [model::fit $code]
set transistors [dict get $fit transistors]
set level [dict get $fit level]
set powerdown [dict get $fit powerdown]
set parameters [dict get $fit parameters]
set terms [dict get $fit terms]
set model [model::run model $parameters $code $level]

# Run it again without the conveyors' phase
foreach which {lags leads phase} {
    set without($which) [model::run without_$which [model::without $parameters $terms $which] $code $level]
}

# Report the agreement
set reference [dict get $transistors response fc]
measure::report cutoff_error_pct [expr {100 * ([dict get $model fc] / $reference - 1)}]
foreach which {lags leads phase} {
    measure::report cutoff_error_without_${which}_pct [expr {100 * ([dict get $without($which) fc] / $reference - 1)}]
}

# Report the model's figures beside the transistors'
set response [dict get $transistors response]
measure::report fc_khz [expr {[dict get $model fc] / 1e3}]
measure::report transistor_fc_khz [expr {$reference / 1e3}]
measure::report f0_khz [expr {[dict get $model f0] / 1e3}]
measure::report transistor_f0_khz [expr {[dict get $response f0] / 1e3}]
measure::report q [dict get $model q]
measure::report transistor_q [dict get $response q]
measure::report dc_gain_db [dict get $model dc]
measure::report transistor_dc_gain_db [dict get $response dc]
measure::report peaking_db [dict get $model peaking]
measure::report transistor_peaking_db [dict get $response peaking]
measure::report input_uvrms [expr {1e6 * [dict get $model noise]}]
measure::report transistor_input_uvrms [expr {1e6 * [dict get $transistors noise total]}]
measure::report powerdown_ua [expr {1e6 * [dict get $model powerdown]}]
measure::report transistor_powerdown_ua [expr {1e6 * $powerdown}]

# Report the parameters
dict for {name value} $parameters { measure::report parameter_$name $value }
