# Model noise spectrum at the best code

source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

set code [dict get [filter::search] code]
measure::report code $code

# Fit the model to the blocks
set fit [model::fit $code]
set transistors [dict get $fit transistors]
set level [dict get $fit level]
set parameters [dict get $fit parameters]

# Run the model's noise from 10 Hz to 10 MHz
set extra {
* Sweep the noise over the whole band
destroy all
alter vpd dc = 0
op
noise v(out) vin dec 20 10 10meg 1
setplot noise1
wrdata spectrum.txt inoise_spectrum onoise_spectrum
}
model::run model $parameters $code $level $extra
set folder [filter::setting SIGNOFF_DIR]
set rows [measure::read_columns [file join $folder spectrum.txt] 4]
set freqs [measure::column $rows 0]
set input [measure::column $rows 1]
set output [measure::column $rows 3]

# Report the densities at each decade
foreach {frequency name} {10 10 100 100 1e3 1k 10e3 10k 100e3 100k 1e6 1meg 10e6 10meg} {
    measure::report input_${name}_nv [expr {1e9 * [measure::value_at $freqs $input $frequency]}]
    measure::report output_${name}_nv [expr {1e9 * [measure::value_at $freqs $output $frequency]}]
}

# Report the totals
measure::report input_1k_100k_uvrms [expr {1e6 * [measure::integrate_noise $freqs $input 1e3 100e3]}]
measure::report transistor_input_1k_100k_uvrms [expr {1e6 * [dict get $transistors noise total]}]
measure::report input_10_100k_uvrms [expr {1e6 * [measure::integrate_noise $freqs $input 10 100e3]}]
measure::report output_10_10meg_uvrms [expr {1e6 * [measure::integrate_noise $freqs $output 10 10e6]}]
measure::report white_nv [expr {1e9 * [dict get $parameters vn]}]
measure::report flicker_corner_hz [dict get $parameters fk]

# Report the transistors' densities where the filter deck has them
set rows [measure::read_columns [file join $folder filter_noise.txt] 2]
foreach {frequency name} {1e3 1k 10e3 10k 100e3 100k} {
    measure::report transistor_input_${name}_nv [expr {1e9 * [measure::value_at [measure::column $rows 0] [measure::column $rows 1] $frequency]}]
}
