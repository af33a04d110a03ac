# Leoc measurement procedures

namespace eval measure {
    namespace export read_columns column cutoff peaking gain_at peak_between best_code \
        neighbours parse_fourier thd_dbc integrate_noise value_at \
        settling_error_pct worst report

    # Accept plain decimal and exponent forms only. Tcl's own double parser
    # takes nan, inf and hex, and ngspice can write nan or inf for a failed
    # point, so those must be rejected here rather than passed on.
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Input checks

proc measure::IsNumber {text} {
    variable numberPattern
    return [regexp $numberPattern $text]
}

# Convert with scan rather than expr, because expr reads a leading zero as octal.
proc measure::Number {text what} {
    if {![IsNumber $text]} {
        error "$what is not a number: \"$text\""
    }
    scan $text %g value
    return $value
}

proc measure::Numbers {values what} {
    set result {}
    set index 0
    foreach value $values {
        if {![IsNumber $value]} {
            error "$what: entry $index is not a number: \"$value\""
        }
        scan $value %g number
        lappend result $number
        incr index
    }
    return $result
}

proc measure::Integer {text what} {
    if {![regexp {^[-+]?[0-9]+$} $text]} {
        error "$what is not an integer: \"$text\""
    }
    scan $text %d value
    return $value
}

proc measure::Increasing {values what} {
    if {[llength $values] < 2} {
        error "$what: need at least 2 points, got [llength $values]"
    }
    set previous [lindex $values 0]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {$value <= $previous} {
            error "$what: not strictly increasing at entry $index ($previous then $value)"
        }
        set previous $value
    }
}

# Check an x/y pair of lists and return both as doubles
proc measure::Grid {xs ys procName xName yName} {
    set xs [Numbers $xs "$procName: $xName"]
    set ys [Numbers $ys "$procName: $yName"]
    if {[llength $xs] != [llength $ys]} {
        error "$procName: $xName has [llength $xs] points but $yName has [llength $ys]"
    }
    Increasing $xs "$procName: $xName"
    return [list $xs $ys]
}

proc measure::FrequencyGrid {freqs gains procName} {
    lassign [Grid $freqs $gains $procName frequencies gains] freqs gains
    if {[lindex $freqs 0] <= 0} {
        error "$procName: frequencies must be positive, first is [lindex $freqs 0]"
    }
    return [list $freqs $gains]
}

# Interpolation

# Return the index of the segment xs(i)..xs(i+1) that holds x
proc measure::Segment {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::Between {x0 y0 x1 y1 x} {
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc measure::InRange {xs x procName what} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "$procName: $what $x is outside the range $first to $last"
    }
}

# File input

proc measure::read_columns {path {columns {}}} {
    if {$columns ne ""} {
        set columns [Integer $columns "read_columns: column count"]
        if {$columns < 1} {
            error "read_columns: column count must be at least 1, got $columns"
        }
    }
    if {![file isfile $path]} {
        error "read_columns: $path: no such file"
    }

    # Read the whole file
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # Parse rows, skipping blank lines
    set rows {}
    set width $columns
    set firstLine 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set row {}
        foreach field $fields {
            if {![IsNumber $field]} {
                error "read_columns: $path:$lineNumber: not a number: \"$field\""
            }
            scan $field %g value
            lappend row $value
        }
        if {$width eq ""} {
            set width [llength $row]
            set firstLine $lineNumber
        } elseif {[llength $row] != $width} {
            if {$firstLine} {
                error "read_columns: $path:$lineNumber: [llength $row] columns,\
                    but line $firstLine has $width"
            }
            error "read_columns: $path:$lineNumber: [llength $row] columns,\
                expected $width"
        }
        lappend rows $row
    }

    # Check the row count
    if {![llength $rows]} {
        error "read_columns: $path: file is empty"
    }
    if {[llength $rows] < 2} {
        error "read_columns: $path: only [llength $rows] row, need at least 2"
    }
    return $rows
}

proc measure::column {rows index} {
    set index [Integer $index "column: index"]
    set values {}
    set rowNumber 0
    foreach row $rows {
        if {$index < 0 || $index >= [llength $row]} {
            error "column: row $rowNumber has [llength $row] columns, no column $index"
        }
        lappend values [lindex $row $index]
        incr rowNumber
    }
    return $values
}

# Frequency response

proc measure::cutoff {freqs gains_db {drop_db 3.0103}} {
    lassign [FrequencyGrid $freqs $gains_db cutoff] freqs gains
    set drop [Number $drop_db "cutoff: drop"]
    if {$drop <= 0} {
        error "cutoff: drop must be positive, got $drop"
    }
    set reference [lindex $gains 0]
    set threshold [expr {$reference - $drop}]

    # Find the first point at or below the threshold
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set gain [lindex $gains $index]
        if {$gain <= $threshold} {
            set previous [expr {$index - 1}]
            set logFreq [Between \
                [lindex $gains $previous] [expr {log10([lindex $freqs $previous])}] \
                $gain [expr {log10([lindex $freqs $index])}] \
                $threshold]
            return [expr {10.0 ** $logFreq}]
        }
    }
    error "cutoff: gain never falls $drop dB below $reference dB\
        (threshold $threshold dB, last point [lindex $gains end] dB\
        at [lindex $freqs end] Hz)"
}

proc measure::peaking {freqs gains_db} {
    lassign [FrequencyGrid $freqs $gains_db peaking] freqs gains
    set rise [expr {[tcl::mathfunc::max {*}$gains] - [lindex $gains 0]}]
    if {$rise <= 0} {
        return 0.0
    }
    return $rise
}

proc measure::gain_at {freqs gains_db f} {
    lassign [FrequencyGrid $freqs $gains_db gain_at] freqs gains
    set f [Number $f "gain_at: frequency"]
    InRange $freqs $f gain_at frequency

    set logFreqs {}
    foreach freq $freqs {
        lappend logFreqs [expr {log10($freq)}]
    }
    set logF [expr {log10($f)}]
    set index [Segment $logFreqs $logF]
    set next [expr {$index + 1}]
    return [Between [lindex $logFreqs $index] [lindex $gains $index] \
        [lindex $logFreqs $next] [lindex $gains $next] $logF]
}

# Highest gain from f1 to f2 and the frequency where it lies
# The band edges count, interpolated, so a response that is still falling
# into the band reports its edge. A tie keeps the lower frequency.
proc measure::peak_between {freqs gains_db f1 f2} {
    lassign [FrequencyGrid $freqs $gains_db peak_between] freqs gains
    set f1 [Number $f1 "peak_between: lower frequency"]
    set f2 [Number $f2 "peak_between: upper frequency"]
    if {$f1 >= $f2} {
        error "peak_between: lower frequency $f1 is not below upper frequency $f2"
    }
    InRange $freqs $f1 peak_between "lower frequency"
    InRange $freqs $f2 peak_between "upper frequency"

    set peak [gain_at $freqs $gains $f1]
    set where $f1
    foreach f $freqs gain $gains {
        if {$f > $f1 && $f < $f2 && $gain > $peak} {
            set peak $gain
            set where $f
        }
    }
    set edge [gain_at $freqs $gains $f2]
    if {$edge > $peak} {
        set peak $edge
        set where $f2
    }
    return [list $peak $where]
}

# Trim code selection

# Check a flat code/fc list and return it as a dict of code to fc
proc measure::CodeTable {pairs procName} {
    if {![llength $pairs]} {
        error "$procName: the code list is empty"
    }
    if {[llength $pairs] % 2} {
        error "$procName: the code list has an odd number of entries ([llength $pairs])"
    }
    set table [dict create]
    foreach {code fc} $pairs {
        set code [Integer $code "$procName: code"]
        set fc [Number $fc "$procName: fc of code $code"]
        if {$fc <= 0} {
            error "$procName: fc of code $code must be positive, got $fc"
        }
        if {[dict exists $table $code]} {
            error "$procName: code $code appears twice"
        }
        dict set table $code $fc
    }
    return $table
}

proc measure::best_code {pairs target} {
    set table [CodeTable $pairs best_code]
    set target [Number $target "best_code: target"]
    if {$target <= 0} {
        error "best_code: target must be positive, got $target"
    }

    # Scan codes upward so that a tie keeps the lower code. Distances that
    # agree to 1e-12 count as a tie, because fc/target - 1 is rarely exact.
    set best ""
    foreach code [lsort -integer [dict keys $table]] {
        set distance [expr {abs([dict get $table $code] / $target - 1.0)}]
        if {$best eq "" || $distance < $bestDistance - 1e-12 * $bestDistance} {
            set best $code
            set bestDistance $distance
        }
    }
    return $best
}

proc measure::neighbours {pairs code} {
    set table [CodeTable $pairs neighbours]
    set code [Integer $code "neighbours: code"]
    if {![dict exists $table $code]} {
        error "neighbours: code $code is not in the list"
    }
    set codes [lsort -integer [dict keys $table]]
    set fc [dict get $table $code]

    # Look up both sides, allowing a missing code only at the ends
    set result [dict create below none above none]
    set steps {}
    foreach {key other end} [list below [expr {$code - 1}] [lindex $codes 0] \
            above [expr {$code + 1}] [lindex $codes end]] {
        if {[dict exists $table $other]} {
            set otherFc [dict get $table $other]
            dict set result $key $otherFc
            lappend steps [expr {abs($otherFc / $fc - 1.0) * 100.0}]
        } elseif {$code != $end} {
            error "neighbours: code $other is missing inside the code range"
        }
    }
    if {![llength $steps]} {
        error "neighbours: code $code has no neighbours"
    }
    dict set result step_pct [tcl::mathfunc::max {*}$steps]
    return $result
}

# Distortion

proc measure::parse_fourier {text {vector {}}} {
    set lines [split $text \n]
    set count [llength $lines]

    # Locate the analysis heading
    set start -1
    for {set index 0} {$index < $count} {incr index} {
        if {[regexp {^\s*Fourier analysis for (.*):\s*$} [lindex $lines $index] -> name]} {
            if {$vector eq "" || $name eq $vector} {
                set start $index
                break
            }
        }
    }
    if {$start < 0} {
        if {$vector eq ""} {
            error "parse_fourier: no \"Fourier analysis for\" table found"
        }
        error "parse_fourier: no \"Fourier analysis for $vector\" table found"
    }
    if {![regexp {No\. Harmonics:\s*([0-9]+)} [lindex $lines $start+1] -> harmonics]} {
        error "parse_fourier: line [expr {$start + 2}]: no harmonic count after the heading"
    }

    # Skip to the column header and its rule
    set header -1
    for {set index [expr {$start + 2}]} {$index < min($count, $start + 6)} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {$words eq {Harmonic Frequency Magnitude Phase Norm. Mag Norm. Phase}} {
            set header $index
            break
        }
    }
    if {$header < 0} {
        error "parse_fourier: no column header after line [expr {$start + 1}]"
    }
    if {![regexp {^\s*-+\s+-+} [lindex $lines $header+1]]} {
        error "parse_fourier: line [expr {$header + 2}]: expected a rule under the column header"
    }

    # Read rows up to the blank line that closes the table
    set magnitudes {}
    for {set index [expr {$header + 2}]} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            break
        }
        set lineNumber [expr {$index + 1}]
        set harmonic [llength $magnitudes]
        if {[llength $fields] != 6} {
            error "parse_fourier: line $lineNumber: expected 6 fields, got\
                [llength $fields]: \"[string trim $line]\""
        }
        foreach field $fields {
            if {![IsNumber $field]} {
                error "parse_fourier: line $lineNumber: not a number: \"$field\""
            }
        }
        if {[lindex $fields 0] ne $harmonic} {
            error "parse_fourier: line $lineNumber: expected harmonic $harmonic,\
                got [lindex $fields 0]"
        }
        scan [lindex $fields 2] %g magnitude
        lappend magnitudes $magnitude
    }
    if {[llength $magnitudes] != $harmonics} {
        error "parse_fourier: table has [llength $magnitudes] rows but the heading\
            gives $harmonics harmonics"
    }
    if {[llength $magnitudes] < 2} {
        error "parse_fourier: table has no fundamental"
    }
    return $magnitudes
}

proc measure::thd_dbc {magnitudes {highest 9}} {
    set highest [Integer $highest "thd_dbc: highest harmonic"]
    if {$highest < 2} {
        error "thd_dbc: highest harmonic must be at least 2, got $highest"
    }
    set magnitudes [Numbers $magnitudes "thd_dbc: magnitudes"]
    if {[llength $magnitudes] <= $highest} {
        error "thd_dbc: harmonic $highest asked for, but only harmonics 0 to\
            [expr {[llength $magnitudes] - 1}] are present"
    }
    set fundamental [expr {abs([lindex $magnitudes 1])}]
    if {$fundamental == 0} {
        error "thd_dbc: fundamental magnitude is 0"
    }

    # Sum harmonic power
    set sum 0.0
    foreach magnitude [lrange $magnitudes 2 $highest] {
        set sum [expr {$sum + $magnitude * $magnitude}]
    }
    if {$sum == 0} {
        error "thd_dbc: harmonics 2 to $highest are all 0"
    }
    return [expr {20.0 * log10(sqrt($sum) / $fundamental)}]
}

# Noise

proc measure::integrate_noise {freqs density f1 f2} {
    lassign [Grid $freqs $density integrate_noise frequencies density] freqs density
    set f1 [Number $f1 "integrate_noise: lower frequency"]
    set f2 [Number $f2 "integrate_noise: upper frequency"]
    if {$f1 >= $f2} {
        error "integrate_noise: lower frequency $f1 is not below upper frequency $f2"
    }
    InRange $freqs $f1 integrate_noise "lower frequency"
    InRange $freqs $f2 integrate_noise "upper frequency"

    # Integrate density squared, clipping the end segments to f1 and f2
    set total 0.0
    set last [expr {[llength $freqs] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set x0 [lindex $freqs $index]
        set x1 [lindex $freqs $index+1]
        if {$x1 <= $f1 || $x0 >= $f2} {
            continue
        }
        set p0 [expr {[lindex $density $index] ** 2}]
        set p1 [expr {[lindex $density $index+1] ** 2}]
        set low [expr {max($x0, $f1)}]
        set high [expr {min($x1, $f2)}]
        set pLow [Between $x0 $p0 $x1 $p1 $low]
        set pHigh [Between $x0 $p0 $x1 $p1 $high]
        set total [expr {$total + 0.5 * ($pLow + $pHigh) * ($high - $low)}]
    }
    return [expr {sqrt($total)}]
}

# Transient

proc measure::value_at {times values t} {
    lassign [Grid $times $values value_at times values] times values
    set t [Number $t "value_at: time"]
    InRange $times $t value_at time
    set index [Segment $times $t]
    set next [expr {$index + 1}]
    return [Between [lindex $times $index] [lindex $values $index] \
        [lindex $times $next] [lindex $values $next] $t]
}

proc measure::settling_error_pct {times values t final step} {
    set final [Number $final "settling_error_pct: final value"]
    set step [Number $step "settling_error_pct: step"]
    if {$step == 0} {
        error "settling_error_pct: step is 0"
    }
    set value [value_at $times $values $t]
    return [expr {abs($value - $final) / abs($step) * 100.0}]
}

# Results

proc measure::worst {values {mode max}} {
    if {$mode ni {max min absmax}} {
        error "worst: mode must be max, min or absmax, got \"$mode\""
    }
    set values [Numbers $values "worst: values"]
    if {![llength $values]} {
        error "worst: no values"
    }

    set picked [lindex $values 0]
    foreach value [lrange $values 1 end] {
        switch -- $mode {
            max {
                set better [expr {$value > $picked}]
            }
            min {
                set better [expr {$value < $picked}]
            }
            absmax {
                # Break a tie between +x and -x toward +x, to keep the
                # result independent of the order of the values.
                set better [expr {abs($value) > abs($picked)
                    || (abs($value) == abs($picked) && $value > $picked)}]
            }
        }
        if {$better} {
            set picked $value
        }
    }
    return $picked
}

proc measure::report {name value {unit {}}} {
    if {![regexp {^[^\s=]+$} $name]} {
        error "report: name must be one word without \"=\": \"$name\""
    }
    set value [Number $value "report: value of $name"]
    if {$unit ne "" && ![regexp {^[^\s=]+$} $unit]} {
        error "report: unit must be one word without \"=\": \"$unit\""
    }
    set line "$name = [format %.6g $value]"
    if {$unit ne ""} {
        append line " " $unit
    }
    puts stdout $line
}

# First crossing of a level, linearly interpolated
proc measure::crossing {times values level {edge either}} {
    lassign [Grid $times $values crossing times values] times values
    set level [Number $level "crossing level"]
    if {$edge ni {rise fall either}} { error "crossing: edge must be rise, fall or either, not $edge" }
    set previous [lindex $values 0]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            return [Between $previous $t0 $value $t1 $level]
        }
        set previous $value
    }
    error "crossing: no $edge crossing of $level"
}

# Time after start at which values last leave a band about final
proc measure::settling_time {times values final tolerance_pct start} {
    lassign [Grid $times $values settling_time times values] times values
    set final [Number $final "settling_time: final"]
    set band [expr {abs($final) * [Number $tolerance_pct "settling_time: tolerance"] / 100.0}]
    if {$band <= 0} { error "settling_time: the band about $final is empty" }
    set last $start
    foreach t $times value $values {
        if {$t >= $start && abs($value - $final) > $band} { set last $t }
    }
    if {$last >= [lindex $times end]} { error "settling_time: still outside the band at the end" }
    return [expr {$last - $start}]
}

# Time after start at which values last leave the band -band to +band
# The end of the last excursion is interpolated, so a sample step does not
# round the recovery time up.
proc measure::recovery_time {times values band start} {
    lassign [Grid $times $values recovery_time times values] times values
    set band [Number $band "recovery_time: band"]
    set start [Number $start "recovery_time: start"]
    if {$band <= 0} { error "recovery_time: band must be above 0, got $band" }
    InRange $times $start recovery_time start

    # Find the last sample outside the band
    set last -1
    set index 0
    foreach t $times value $values {
        if {$t >= $start && abs($value) > $band} { set last $index }
        incr index
    }
    if {$last < 0} { return 0.0 }
    if {$last == [llength $times] - 1} {
        error "recovery_time: still outside +/-$band at the end, [lindex $values end] at [lindex $times end]"
    }

    # Interpolate its return into the band
    set value0 [lindex $values $last]
    set value1 [lindex $values $last+1]
    set edge [expr {$value0 > 0 ? $band : -$band}]
    set t [Between $value0 [lindex $times $last] $value1 [lindex $times $last+1] $edge]
    return [expr {max(0.0, $t - $start)}]
}

# Lowest and highest sample from one time to another
proc measure::extremes {times values from to} {
    lassign [Grid $times $values extremes times values] times values
    set from [Number $from "extremes: start"]
    set to [Number $to "extremes: end"]
    if {$from >= $to} { error "extremes: start $from is not before end $to" }
    set low ""
    set high ""
    foreach t $times value $values {
        if {$t < $from || $t > $to} { continue }
        if {$low eq "" || $value < $low} { set low $value }
        if {$high eq "" || $value > $high} { set high $value }
    }
    if {$low eq ""} { error "extremes: no sample from $from to $to" }
    return [list $low $high]
}

# Read one value that ngspice printed as "name = value" after a marker line
proc measure::printed {log section name} {
    set start [string first $section $log]
    if {$start < 0} { error "printed: no \"$section\" section in the log" }
    set text [string range $log $start end]
    set pattern "[string map {. \\. [ \\[ ] \\] ( \\( ) \\)} $name] = (\\S+)"
    if {![regexp $pattern $text -> value] || ![IsNumber $value]} {
        error "printed: no number for $name after \"$section\" in the log"
    }
    return $value
}

# Read the lines that a deck printed as "key name value"
# Every name in names must be among them; the values come back as a dict.
proc measure::keyed {log key names what} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^$key (\\S+) (\\S+)\$" [string trim $line] -> name value]} {
            dict set values $name [Number $value "$what: $key $name"]
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} { error "$what: the run printed no $key $name" }
    }
    return $values
}

# Add up device noise totals by block
# text holds ngspice's noise2 vectors, one "name = value" a line, and groups
# pairs an instance path under xdut with a block name. Each device total is
# an rms value over the band, so a block's share is the root of their squares.
proc measure::noise_groups {text groups} {
    if {[llength $groups] == 0 || [llength $groups] % 2} { error "noise_groups: groups must pair paths with names" }
    foreach {path name} $groups { set power($name) 0.0 }
    set matched 0
    foreach line [split $text \n] {
        if {![regexp {^inoise_total(?:\.[a-z]\.|_[a-z]\.)xdut\.(\S+) = (\S+)$} [string trim $line] -> device value]} { continue }

        # Skip the split of each device by mechanism
        if {[regexp {msky130_fd_pr__\w+\.\w+$|_(1overf|thermal)$} $device]} { continue }
        set value [Number $value "noise total of $device"]
        if {$value < 0} { error "noise_groups: negative total for $device" }
        foreach {path name} $groups {
            if {[string match $path.* $device]} {
                set power($name) [expr {$power($name) + $value * $value}]
                incr matched
                break
            }
        }
    }
    if {$matched == 0} { error "noise_groups: no device totals found" }
    set result {}
    foreach {path name} $groups { dict set result $name [expr {sqrt($power($name))}] }
    return $result
}

# Phase lag of a transfer that is near +1 or -1 at low frequency
# The sign of a current transfer depends on the sense source's direction, so
# the phase is folded to the nearer of 0 and 180 degrees and given as a lag.
proc measure::lag_deg {real imag} {
    set real [Number $real "lag_deg: real part"]
    set imag [Number $imag "lag_deg: imaginary part"]
    if {$real == 0 && $imag == 0} { error "lag_deg: the transfer is zero" }
    set phase [expr {atan2($imag, $real) * 180.0 / acos(-1)}]
    if {$phase > 90} {
        set phase [expr {$phase - 180}]
    } elseif {$phase < -90} {
        set phase [expr {$phase + 180}]
    }
    return [expr {-$phase}]
}

# Largest distance outside the span between two levels, from one time to another
proc measure::excursion {times values from to start final} {
    set start [Number $start "excursion: start level"]
    set final [Number $final "excursion: final level"]
    lassign [extremes $times $values $from $to] low high
    return [expr {max(0.0, $high - max($start, $final), min($start, $final) - $low)}]
}

# Largest |first - second| from one time to another, on a shared time grid
proc measure::largest_difference {times first second from to} {
    lassign [Grid $times $first largest_difference times "first values"] times first
    lassign [Grid $times $second largest_difference times "second values"] times second
    set difference {}
    foreach a $first b $second {
        lappend difference [expr {$a - $b}]
    }
    lassign [extremes $times $difference $from $to] low high
    return [expr {max(abs($low), abs($high))}]
}
