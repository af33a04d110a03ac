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
# The margin moves with Gb, which loads X, and falls steadily as the code
# falls, so the lowest, middle and top codes are run in one deck and the
# worst is kept.
set vdd [filter::setting SIGNOFF_VDD]
set codes {0 16 31}
set steps {}
foreach code $codes {
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend steps "alter vc$bit dc = [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    lappend steps "op" "echo \"state of code $code\"" "print v(xdut.x1) v(in) v(v1) v(vcm)"
    lappend steps {*}[injection_steps "dec 40 10 1g" xdut.x1 xdut.probe_sense xdut loop_$code] "destroy all"
}
set deck [filter::deck core_stability.sp core_stability [list PROBE $probe STEPS [join $steps \n]]]

# Accept the transient fallback, then check the state it found
# From scratch Newton's method converges at some codes only through ngspice's
# transient operating point. The core holds no latch, so that state is valid
# when X follows in and v1 sits at vcm.
set log [filter::run $deck allow]
foreach code $codes {
    set state {}
    foreach name {v(xdut.x1) v(in) v(v1) v(vcm)} {
        dict set state $name [measure::printed $log "state of code $code" $name]
    }
    set follow [expr {abs([dict get $state v(xdut.x1)] - [dict get $state v(in)])}]
    set offset [expr {abs([dict get $state v(v1)] - [dict get $state v(vcm)])}]
    puts "code $code: X [format %.1f [expr {$follow * 1e3}]] mV from in, v1 [format %.1f [expr {$offset * 1e3}]] mV from vcm"
    if {$follow > 0.01 || $offset > 0.05} { error "core_stability: the operating point of code $code is not the working one" }
}

# Read the margin at unity gain for each code
set margins {}
foreach code $codes {
    lassign [bode [loop_rows [file join $folder loop_$code]]] freqs gains phases
    if {[lindex $gains 0] < 20} {
        error "core_stability: loop gain at code $code is [format %.1f [lindex $gains 0]] dB at [lindex $freqs 0] Hz"
    }

    # Read the margin near crossover
    # At ss_cold and the upper codes the loop gain is negative at 10 Hz (its
    # phase reads -180 deg), so the phase is taken near crossover, as the
    # filter's stability bench does, and the low-frequency phase is printed.
    lassign [loop_margin $freqs $gains $phases "core_stability: code $code"] unity margin phases
    measure::report low_phase_deg_$code [expr {[lindex $phases 0]}]
    puts "code $code: unity gain at [format %.2f [expr {$unity / 1e6}]] MHz, margin [format %.1f $margin] deg"
    measure::report unity_mhz_$code [expr {$unity / 1e6}]
    lappend margins $margin
}
set worst [measure::worst $margins min]
measure::report phase_margin_deg $worst
measure::report worst_code [lindex $codes [lsearch -exact $margins $worst]]
