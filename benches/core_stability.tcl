# Phase margin of CC1's follower loop on the drawn core

source [file join [file dirname [file normalize [info script]]] filter.tcl]
source [file join [file dirname [file normalize [info script]]] probe.tcl]

# Open the loop at every gate on X
# The extracted core is flat, with its fingers renamed, so probe.tcl finds
# the feedback gates by their net (x1).
set folder [filter::setting SIGNOFF_DIR]
set probe [file join $folder core_probe.spice]
set channel [open $probe w]
puts $channel "* Opened copy of the drawn core, written by benches/core_stability.tcl"
puts -nonewline $channel [open_copy [read_cells [filter::setting SIGNOFF_NETLIST]] input_conveyor x1]
close $channel

# Step the tuning code over its range
# The margin moves with Gb, which loads X, so the lowest, middle and top
# codes are run in one deck and the worst is kept.
set vdd [filter::setting SIGNOFF_VDD]
set codes {0 16 31}
set steps {}
foreach code $codes {
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend steps "alter vc$bit dc = [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    lappend steps "ac dec 40 10 1g" "let loop = -v(xdut.x1) / v(xdut.probe_sense)" \
        "wrdata loop_$code.txt real(loop) imag(loop)" "destroy all"
}
set deck [filter::deck core_stability.sp core_stability [list PROBE $probe STEPS [join $steps \n]]]
filter::run $deck

# Read the margin at unity gain for each code
set margins {}
foreach code $codes {
    set rows [measure::read_columns [file join $folder loop_$code.txt] 4]
    set freqs {}
    set gains {}
    set phases {}
    set offset 0.0
    set previous {}
    foreach row $rows {
        lassign $row frequency real - imag
        set phase [expr {atan2($imag, $real) * 180 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} { set offset [expr {$offset - 360}] }
            while {$phase + $offset - $previous < -180} { set offset [expr {$offset + 360}] }
        }
        set previous [expr {$phase + $offset}]
        lappend freqs $frequency
        lappend gains [expr {10 * log10($real * $real + $imag * $imag)}]
        lappend phases $previous
    }
    if {[lindex $gains 0] < 20} {
        error "core_stability: loop gain at code $code is [format %.1f [lindex $gains 0]] dB at [lindex $freqs 0] Hz"
    }
    # Refer the phase to a quarter below crossover
    # At ss_cold and the upper codes the loop gain is negative at 10 Hz (its
    # phase reads -180 deg), so the phase is taken near crossover, as the
    # filter's stability bench does, and the low-frequency phase is printed.
    set unity [measure::crossing $freqs $gains 0 fall]
    set reference [measure::value_at $freqs $phases [expr {max([lindex $freqs 0], $unity / 4)}]]
    set turns [expr {floor($reference / 360.0) + 1}]
    set phases [lmap phase $phases { expr {$phase - 360.0 * $turns} }]
    set reference [expr {$reference - 360.0 * $turns}]
    if {$reference < -180} {
        error "core_stability: loop phase at code $code is [format %.0f $reference] deg a quarter below crossover"
    }
    measure::report low_phase_deg_$code [expr {[lindex $phases 0]}]
    set margin [expr {180 + [measure::value_at $freqs $phases $unity]}]
    puts "code $code: unity gain at [format %.2f [expr {$unity / 1e6}]] MHz, margin [format %.1f $margin] deg"
    measure::report unity_mhz_$code [expr {$unity / 1e6}]
    lappend margins $margin
}
measure::report phase_margin_deg [measure::worst $margins min]
