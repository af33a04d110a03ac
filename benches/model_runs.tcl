# Model bench runs

source [file join [file dirname [file normalize [info script]]] filter.tcl]
source [file join [file dirname [file normalize [info script]]] biquad.tcl]
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

namespace eval model {
    variable osdi [file join $filter::root build model leoc.osdi]
    variable sections {alpha1 a1 alpha2 a2 alpha3 a3 alpha5 a5 beta1 b1 beta2 b2}
}

# Take the cutoff, Q, DC gain and peaking of a response file
# Q and f0 come from a second-order fit up to 1.5 times the cutoff.
proc model::response_figures {path} {
    set rows [measure::read_columns $path 2]
    set freqs [measure::column $rows 0]
    set gains [measure::column $rows 1]
    set fc [measure::cutoff $freqs $gains]
    lassign [q_fit $freqs $gains [expr {1.5 * $fc}]] f0 q
    dict create fc $fc f0 $f0 q $q dc [measure::gain_at $freqs $gains 100] peaking [measure::peaking $freqs $gains]
}

# Take the total from 1 kHz to 100 kHz of an input-referred density, and its fit
proc model::noise_figures {path} {
    set rows [measure::read_columns $path 2]
    set freqs [measure::column $rows 0]
    set density [measure::column $rows 1]
    lassign [noise_fit $freqs $density 1e3 100e3] white corner
    dict create total [measure::integrate_noise $freqs $density 1e3 100e3] white $white corner $corner
}

# Run the transistor filter's response and noise at one code
proc model::transistors {code} {
    set deck [filter::deck model_filter.sp model_filter [list CODE $code]]
    set log [filter::run $deck]
    set folder [file dirname $deck]
    dict create levels [measure::keyed $log level {in v1 v2 vcm out} filter] \
        response [response_figures [file join $folder filter_response.txt]] \
        noise [noise_figures [file join $folder filter_noise.txt]]
}

# Run the blocks in place at one code
# The cut core starts from the filter's settled state, less v1 and v2,
# which the bench holds at the levels that the filter deck printed.
proc model::blocks {code levels} {
    set folder [filter::setting SIGNOFF_DIR]
    set cut [cut_core [file join $filter::root netlist leoc.spice] [filter::setting SIGNOFF_NETLIST] [file join $folder leoc_cut.spice]]
    set channel [open $filter::guess r]
    set lines [split [read $channel] \n]
    close $channel
    set guess [file join $folder nodeset_cut.spice]
    set channel [open $guess w]
    foreach line $lines {
        if {![regexp {^\.nodeset v\(xdut\.(v1|v2)\)=} $line]} { puts $channel $line }
    }
    close $channel
    set deck [filter::deck model_blocks.sp model_blocks [list CODE $code CUT $cut GUESS $guess \
        IN [dict get $levels in] V1 [dict get $levels v1] V2 [dict get $levels v2] VECTORS [vectors]]]
    set log [filter::run $deck]
    dict create constants [measure::keyed $log block {gb ga gc vcm} blocks] sweeps [read_runs $folder]
}

# Run the analog core's power-down current
proc model::powerdown {code level} {
    set deck [filter::deck model_powerdown.sp model_powerdown [list CODE $code IN $level]]
    set log [filter::run $deck]
    if {![regexp {(?n)^powerdown\s+=\s+(\S+)} $log -> current]} { error "model: the power-down run printed no current" }
    measure::Number $current "model: power-down current"
}

# Fit the model's parameters to the block runs
# Each section takes its gain at 1 kHz and its phase at the target cutoff,
# where the impedances and couplings are fitted too. rZ and each X node's
# conductance are taken at 1 kHz. Returns the parameters and the terms at
# the target cutoff.
proc model::parameters {blocks noise powerdown} {
    variable sections
    set fit $filter::target
    set constants [dict get $blocks constants]
    set terms [terms [dict get $blocks sweeps] $constants $fit]
    set low [terms [dict get $blocks sweeps] $constants 1e3]

    # Take the integrators
    set parameters [dict create vcm0 [dict get $constants vcm] c1 [dict get $terms c1] c2 [dict get $terms c2] \
        ga [dict get $constants ga] gb [dict get $constants gb] gc [dict get $constants gc] \
        rz1 [expr {1 / [lindex [dict get $low yz1] 0]}] rz2 [expr {1 / [lindex [dict get $low yz2] 0]}]]

    # Fit the X/Y and Z/X sections
    foreach {term prefix} $sections {
        lassign [section [biquad::magnitude [dict get $low $term]] [dict get $terms $term] $fit] gain pole zero
        dict set parameters $prefix $gain
        dict set parameters ${prefix}p $pole
        dict set parameters ${prefix}z $zero
    }

    # Fit the output impedances of CC1 to CC4
    foreach {term real reactive} {zx1 rx1 lx1 zx2 rx2 lx2 zx3 rx3 lx3 zcm rcm lcm} {
        lassign [reactive [dict get $terms $term] $fit] first second
        dict set parameters $real $first
        dict set parameters $reactive $second
    }

    # Fit each X node as a conductance beside a series RC
    foreach {term number} {yx1 1 yx2 2} {
        set conductance [lindex [dict get $low $term] 0]
        lassign [high_pass [biquad::sub [dict get $terms $term] [biquad::complex $conductance]] $fit] gain time
        dict set parameters gx$number $conductance
        dict set parameters cx$number [expr {$gain * $time}]
        dict set parameters tx$number $time
    }

    # Fit the couplings to vcm
    foreach name {kin kv1 kv2} {
        lassign [high_pass [dict get $terms $name] $fit] gain time
        dict set parameters $name $gain
        dict set parameters ${name}t $time
    }

    # Take the noise and the power-down current
    dict set parameters vn [dict get $noise white]
    dict set parameters fk [dict get $noise corner]
    dict set parameters ipd $powerdown
    list $parameters $terms
}

# Turn off the conveyors' lags, leads or both
# Each gain keeps its size at the target cutoff. The leads are the Z/X
# sections and the X node capacitances, whose current Z copies.
proc model::without {parameters terms which} {
    variable sections
    foreach {term prefix} $sections {
        set lead [string match b* $prefix]
        if {($which eq "lags" && $lead) || ($which eq "leads" && !$lead)} { continue }
        dict set parameters $prefix [biquad::magnitude [dict get $terms $term]]
        dict set parameters ${prefix}p 0
        dict set parameters ${prefix}z 0
    }
    if {$which ne "lags"} {
        dict set parameters cx1 0
        dict set parameters cx2 0
    }
    return $parameters
}

# Run the Verilog-A model's response, noise and power-down current
proc model::run {name parameters code level {extra {}}} {
    variable osdi
    if {![file readable $osdi]} { error "model: no compiled model $osdi, so make must run first" }
    set lines [lmap {key value} $parameters { format "+ %s=%.10g" $key $value }]
    set deck [filter::deck model.sp $name [list VDD [filter::setting SIGNOFF_VDD] TEMP [filter::setting SIGNOFF_TEMP] \
        CODE $code IN $level NAME $name OSDI $osdi PARAMETERS [join $lines \n] EXTRA $extra]]
    set log [filter::run $deck]
    set values [measure::keyed $log model {out vcm powerdown} model]
    set folder [file dirname $deck]
    set figures [response_figures [file join $folder ${name}_response.txt]]
    dict set figures noise [dict get [noise_figures [file join $folder ${name}_noise.txt]] total]
    dict set figures powerdown [dict get $values powerdown]
    return $figures
}

# Fit the model at one code from the transistor filter and its block runs
proc model::fit {code} {
    set transistors [transistors $code]
    set level [dict get $transistors levels in]
    set blocks [blocks $code [dict get $transistors levels]]
    set powerdown [powerdown $code $level]
    lassign [parameters $blocks [dict get $transistors noise] $powerdown] parameters terms
    dict create transistors $transistors level $level powerdown $powerdown parameters $parameters terms $terms
}
