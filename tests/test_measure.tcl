# Leoc measurement procedure tests

set testDir [file dirname [file normalize [info script]]]
set root [file dirname $testDir]
set caseDir [file join $testDir cases]

source [file join $testDir harness.tcl]

# Signal builders

proc firstOrderDb {freqs fc} {
    set gains {}
    foreach f $freqs {
        lappend gains [expr {-10.0 * log10(1.0 + ($f / $fc) ** 2)}]
    }
    return $gains
}

# Swap two list entries
proc swap {values first second} {
    set held [lindex $values $first]
    lset values $first [lindex $values $second]
    lset values $second $held
    return $values
}

# Library

case source_measure {
    source [file join $root benches measure.tcl]
    same [namespace exists ::measure] 1 "measure namespace"
}

# File input

case read_columns_one_vector {
    set rows [measure::read_columns [file join $caseDir wrdata_rc_vdb.txt] 2]
    same [llength $rows] 41 "row count"
    within [lindex $rows 0 0] 1000.0 1e-9 "first frequency"
    within [lindex $rows end 0] 1e7 1e-2 "last frequency"
    within [lindex $rows 0 1] -4.34272533e-04 1e-15 "first gain"
}

case read_columns_two_vectors {
    set path [file join $caseDir wrdata_rc_vdb_vp.txt]
    set rows [measure::read_columns $path 4]
    same [llength $rows] 41 "row count"
    same [measure::column $rows 0] [measure::column $rows 2] "repeated scale column"
    within [lindex $rows 0 3] -9.99966398e-03 1e-15 "first phase"
    fails {measure::read_columns $path 2} "*wrdata_rc_vdb_vp.txt:1:*4 columns*expected 2*" \
        "wrong column count"
}

case read_columns_missing_file {
    set path [file join $caseDir wrdata_absent.txt]
    fails {measure::read_columns $path} "*wrdata_absent.txt: no such file*" "missing file"
}

case read_columns_empty_file {
    set path [file join $caseDir wrdata_empty.txt]
    fails {measure::read_columns $path} "*wrdata_empty.txt: file is empty*" "empty file"
}

case read_columns_text_line {
    set path [file join $caseDir wrdata_text_line.txt]
    fails {measure::read_columns $path} "*wrdata_text_line.txt:4: not a number: \"Index\"*" \
        "text line"
}

case read_columns_nan {
    set path [file join $caseDir wrdata_nan.txt]
    fails {measure::read_columns $path} "*wrdata_nan.txt:2: not a number: \"nan\"*" "nan value"
}

case read_columns_inf {
    set path [file join $caseDir wrdata_inf.txt]
    fails {measure::read_columns $path} "*wrdata_inf.txt:2: not a number: \"-inf\"*" "inf value"
}

case read_columns_uneven_rows {
    set path [file join $caseDir wrdata_uneven.txt]
    fails {measure::read_columns $path} "*wrdata_uneven.txt:3: 2 columns, but line 1 has 4*" \
        "uneven rows"
}

case read_columns_single_row {
    set path [file join $caseDir wrdata_single_row.txt]
    fails {measure::read_columns $path} "*wrdata_single_row.txt: only 1 row*" "single row"
}

case column_index {
    set rows {{1 10 100} {2 20 200} {3 30 300}}
    same [measure::column $rows 1] {10 20 30} "middle column"
    same [measure::column $rows 2] {100 200 300} "last column"
    fails {measure::column $rows 3} "*no column 3*" "column past the end"
}

# Frequency response

case cutoff_first_order {
    set freqs [logGrid 1e3 1e7 17]
    set fc [measure::cutoff $freqs [firstOrderDb $freqs 100e3]]
    near $fc 100e3 0.005 "first-order cutoff"
}

case cutoff_ngspice_rc {
    set rows [measure::read_columns [file join $caseDir wrdata_rc_vdb.txt] 2]
    set fc [measure::cutoff [measure::column $rows 0] [measure::column $rows 1]]
    near $fc 100e3 0.005 "RC cutoff from ngspice data"
}

case cutoff_drop_argument {
    set freqs [logGrid 1e3 1e7 40]
    set first [lindex $freqs 0]

    # Solve the first-order response for a 6 dB drop from the first point
    set expected [expr {100e3 * sqrt((1.0 + ($first / 100e3) ** 2) * 10.0 ** 0.6 - 1.0)}]
    near [measure::cutoff $freqs [firstOrderDb $freqs 100e3] 6.0] $expected 0.005 \
        "6 dB point"
}

case cutoff_errors {
    fails {measure::cutoff {1e3 2e3 2e3 4e3} {0 -1 -2 -4}} "*not strictly increasing*" \
        "repeated frequency"
    fails {measure::cutoff {1e3 4e3 2e3} {0 -4 -2}} "*not strictly increasing*" \
        "descending frequency"
    fails {measure::cutoff {1e3 1e4 1e5} {0 -1 -2}} "*never falls*" "shallow response"
    fails {measure::cutoff {1e3 1e4} {0 -1 -2}} "*points*" "unequal lengths"
}

case peaking_butterworth {
    set freqs [logGrid 1e3 1e7 200]
    set peak [measure::peaking $freqs [secondOrderDb $freqs 100e3 [expr {1 / sqrt(2)}]]]
    within $peak 0.0 1e-12 "Butterworth peaking"
    near [measure::cutoff $freqs [secondOrderDb $freqs 100e3 [expr {1 / sqrt(2)}]]] \
        100e3 0.005 "Butterworth cutoff"
}

case peaking_q_one {
    set freqs [logGrid 1e3 1e7 200]
    set q 1.0
    set expected [expr {20.0 * log10($q / sqrt(1.0 - 1.0 / (4.0 * $q * $q)))}]
    within $expected 1.249 0.001 "closed form"
    within [measure::peaking $freqs [secondOrderDb $freqs 100e3 $q]] $expected 0.005 \
        "Q = 1 peaking"
}

case gain_at_interpolation {
    set freqs {1e3 1e4 1e5 1e6}
    set gains {0.0 -20.0 -40.0 -60.0}
    within [measure::gain_at $freqs $gains 3.3e3] [expr {-20.0 * log10(3.3)}] 1e-9 \
        "gain at 3.3 kHz"
    within [measure::gain_at $freqs $gains 5e5] [expr {-40.0 - 20.0 * log10(5.0)}] 1e-9 \
        "gain at 500 kHz"
    within [measure::gain_at $freqs $gains 1e3] 0.0 1e-12 "gain at the first point"
    within [measure::gain_at $freqs $gains 1e6] -60.0 1e-12 "gain at the last point"
    fails {measure::gain_at $freqs $gains 999.0} "*outside the range*" "below range"
    fails {measure::gain_at $freqs $gains 1.1e6} "*outside the range*" "above range"
}

# Two resonances on a falling floor, the larger one at high or at low
proc twoHumpsDb {freqs first second} {
    set gains {}
    foreach f $freqs {
        set floor [expr {-40.0 * log10($f / 1e6)}]
        set hump [expr {max([humpDb $f 5e6 [lindex $first 0] [lindex $first 1]], [humpDb $f 12e6 [lindex $second 0] [lindex $second 1]])}]
        lappend gains [expr {max($floor - 45.0, $hump)}]
    }
    return $gains
}

proc humpDb {f centre height q} {
    set x [expr {$f / $centre}]
    return [expr {$height - 10.0 * log10(1.0 + ($q * ($x - 1.0 / $x)) ** 2)}]
}

case peak_between_resonance {
    set freqs [logGrid 1e6 4e7 200]
    set gains [twoHumpsDb $freqs {-38.7 3.0} {-50.0 3.0}]
    lassign [measure::peak_between $freqs $gains 2e6 2e7] peak where
    within $peak -38.7 0.01 "peak height"
    near $where 5e6 0.012 "peak frequency"
}

case peak_between_orders {
    set freqs [logGrid 1e6 4e7 200]
    lassign [measure::peak_between $freqs [twoHumpsDb $freqs {-41.0 4.0} {-47.0 4.0}] 2e6 2e7] peak where
    within $peak -41.0 0.01 "larger hump first"
    near $where 5e6 0.012 "larger hump first, frequency"
    lassign [measure::peak_between $freqs [twoHumpsDb $freqs {-47.0 4.0} {-41.0 4.0}] 2e6 2e7] peak where
    within $peak -41.0 0.01 "larger hump second"
    near $where 12e6 0.012 "larger hump second, frequency"
    lassign [measure::peak_between {1e6 2e6 3e6 4e6 5e6} {-50 -42 -45 -42 -60} 1e6 5e6] peak where
    same [list $peak $where] {-42.0 2000000.0} "tie keeps the lower frequency"
}

case peak_between_edges {
    set freqs {1e6 2e6 4e6 1e7 2e7}
    set gains {-30.0 -42.0 -50.0 -60.0 -40.0}
    lassign [measure::peak_between $freqs $gains 1.5e6 1e7] peak where
    within $peak [measure::gain_at $freqs $gains 1.5e6] 1e-12 "falling into the band"
    within $where 1.5e6 1e-6 "lower edge"
    lassign [measure::peak_between $freqs $gains 4e6 1.5e7] peak where
    within $peak [measure::gain_at $freqs $gains 1.5e7] 1e-12 "rising out of the band"
    within $where 1.5e7 1e-6 "upper edge"
}

case peak_between_errors {
    set freqs {1e6 2e6 4e6 1e7 2e7}
    set gains {-30.0 -42.0 -50.0 -60.0 -40.0}
    fails {measure::peak_between {} {} 2e6 2e7} "*need at least 2 points*" "empty sweep"
    fails {measure::peak_between $freqs {-30.0 -42.0 -50.0 -60.0} 2e6 2e7} "*5 points but gains has 4*" \
        "missing gain"
    fails {measure::peak_between $freqs {-30.0 -42.0 nan -60.0 -40.0} 2e6 2e7} "*entry 2 is not a number*" \
        "nan gain"
    fails {measure::peak_between $freqs {-30.0 -42.0 -50.0 -60.0 -40dB} 2e6 2e7} "*entry 4 is not a number*" \
        "gain with unit"
    fails {measure::peak_between {1e6 2e6 2e6 1e7 2e7} $gains 2e6 2e7} "*not strictly increasing*" \
        "repeated frequency"
    fails {measure::peak_between $freqs $gains 2e6 3e7} "*upper frequency 30000000.0 is outside*" "band above the sweep"
    fails {measure::peak_between $freqs $gains 5e5 2e7} "*lower frequency 500000.0 is outside*" "band below the sweep"
    fails {measure::peak_between $freqs $gains 2e7 2e6} "*not below upper frequency*" "reversed band"
    fails {measure::peak_between $freqs $gains 2e6 {}} "*upper frequency is not a number*" "missing band edge"
}

# Trim code selection

set trimPairs {0 80e3 1 91e3 2 99e3 3 108e3 4 117e3}

case best_code_orders {
    set reversed {}
    foreach {code fc} [lreverse $trimPairs] {
        lappend reversed $fc $code
    }
    set shuffled {3 108e3 0 80e3 4 117e3 2 99e3 1 91e3}
    foreach pairs [list $trimPairs $reversed $shuffled] {
        same [measure::best_code $pairs 100e3] 2 "target 100 kHz on {$pairs}"
        same [measure::best_code $pairs 104e3] 3 "target 104 kHz on {$pairs}"
        same [measure::best_code $pairs 50e3] 0 "target below the range on {$pairs}"
        same [measure::best_code $pairs 200e3] 4 "target above the range on {$pairs}"
    }
}

case best_code_tie {
    same [measure::best_code {5 90e3 6 110e3} 100e3] 5 "tie in ascending order"
    same [measure::best_code {6 110e3 5 90e3} 100e3] 5 "tie in descending order"
    same [measure::best_code {3 95e3 4 105e3} 100e3] 3 "exact tie in ascending order"
    same [measure::best_code {4 105e3 3 95e3} 100e3] 3 "exact tie in descending order"

    # Pick a tie where rounding makes the lower code look farther away
    same [measure::best_code {7 97e3 8 99e3} 98e3] 7 "rounded tie in ascending order"
    same [measure::best_code {8 99e3 7 97e3} 98e3] 7 "rounded tie in descending order"
    same [measure::best_code {2 1.1 1 0.9} 1.0] 1 "tie with fractional values"
}

case best_code_errors {
    fails {measure::best_code {} 100e3} "*empty*" "empty list"
    fails {measure::best_code {0 80e3 1} 100e3} "*odd number*" "odd list"
    fails {measure::best_code {0 80e3 one 91e3} 100e3} "*code is not an integer*" "text code"
    fails {measure::best_code {0 80e3 1 nan} 100e3} "*fc of code 1 is not a number*" "nan fc"
    fails {measure::best_code {0 80e3 1 91kHz} 100e3} "*fc of code 1 is not a number*" \
        "fc with unit"
    fails {measure::best_code {0 80e3 0 91e3} 100e3} "*appears twice*" "repeated code"
}

case neighbours_middle {
    set result [measure::neighbours $trimPairs 2]
    within [dict get $result below] 91e3 1e-9 "below code 2"
    within [dict get $result above] 108e3 1e-9 "above code 2"
    near [dict get $result step_pct] [expr {(108.0 / 99.0 - 1.0) * 100.0}] 1e-9 \
        "step at code 2"

    # Make the lower step the larger one
    set result [measure::neighbours $trimPairs 1]
    within [dict get $result below] 80e3 1e-9 "below code 1"
    within [dict get $result above] 99e3 1e-9 "above code 1"
    near [dict get $result step_pct] [expr {(1.0 - 80.0 / 91.0) * 100.0}] 1e-9 \
        "step at code 1"
}

case neighbours_ends {
    set shuffled {3 108e3 0 80e3 4 117e3 2 99e3 1 91e3}
    set result [measure::neighbours $shuffled 0]
    same [dict get $result below] none "below the lowest code"
    within [dict get $result above] 91e3 1e-9 "above the lowest code"
    near [dict get $result step_pct] [expr {(91.0 / 80.0 - 1.0) * 100.0}] 1e-9 \
        "step at the lowest code"
    set result [measure::neighbours $shuffled 4]
    within [dict get $result below] 108e3 1e-9 "below the highest code"
    same [dict get $result above] none "above the highest code"
    near [dict get $result step_pct] [expr {(1.0 - 108.0 / 117.0) * 100.0}] 1e-9 \
        "step at the highest code"
}

case neighbours_errors {
    fails {measure::neighbours $trimPairs 7} "*not in the list*" "absent code"
    fails {measure::neighbours {0 80e3 2 99e3 3 108e3} 2} "*code 1 is missing*" "gap"
    fails {measure::neighbours {2 99e3} 2} "*no neighbours*" "single code"
}

# Distortion

set fourierText [readFile [file join $caseDir fourier_tanh.log]]

case parse_fourier_ngspice {
    set magnitudes [measure::parse_fourier $fourierText]
    same [llength $magnitudes] 10 "harmonic count"
    within [lindex $magnitudes 0] 0.154483 1e-12 "DC"
    within [lindex $magnitudes 1] 0.769421 1e-12 "fundamental"
    within [lindex $magnitudes 2] 0.115373 1e-12 "second harmonic"
    within [lindex $magnitudes 9] 7.55953e-05 1e-16 "ninth harmonic"
    same [measure::parse_fourier $fourierText v(out)] $magnitudes "table picked by name"
}

case parse_fourier_errors {
    fails {measure::parse_fourier "No. of Data Rows : 5006\n"} "*no \"Fourier analysis for\"*" \
        "no table"
    fails {measure::parse_fourier $fourierText v(in)} "*v(in)*found*" "absent vector"
    set garbled [string map {"0.0277769   " "0.02777x9   "} $fourierText]
    fails {measure::parse_fourier $garbled} "*not a number: \"0.02777x9\"*" "garbled value"
    set garbled [string map {"0.0277769   " "nan   "} $fourierText]
    fails {measure::parse_fourier $garbled} "*not a number: \"nan\"*" "nan value"
    set garbled [string map {"0.0277769   89.998" "0.0277769"} $fourierText]
    fails {measure::parse_fourier $garbled} "*expected 6 fields, got 5*" "short row"
    regsub -line {^ 5 .*\n} $fourierText {} truncated
    fails {measure::parse_fourier $truncated} "*expected harmonic 5, got 6*" "missing row"
    regsub -line {^ 9 .*\n} $fourierText {} truncated
    fails {measure::parse_fourier $truncated} "*9 rows but the heading gives 10*" \
        "truncated table"
}

case thd_known_set {
    set magnitudes {0.0 1.0 0.01 0.003}
    set expected [expr {20.0 * log10(sqrt(1e-4 + 9e-6))}]
    within $expected -39.62 0.01 "closed form"
    within [measure::thd_dbc $magnitudes 3] $expected 0.001 "H1 = 1, H2 = 0.01, H3 = 0.003"
    within [measure::thd_dbc {0.0 1.0 0.01 0.003 0.0} 4] $expected 0.001 "zero H4"
    within [measure::thd_dbc {0.0 -1.0 0.01 -0.003} 3] $expected 0.001 "signed magnitudes"
    set swapped [measure::thd_dbc [swap $magnitudes 1 2] 3]
    if {abs($swapped - $expected) < 1.0} {
        error "swapped H1 and H2 give $swapped dBc, too close to $expected"
    }
}

case thd_ngspice_sample {
    set magnitudes [measure::parse_fourier $fourierText]

    # Compute from the Magnitude column of fourier_tanh.log, H2 to H9 over
    # H1 = 0.769421. The same sum gives the THD of 18.1791 % that ngspice
    # prints above the table.
    set expected -14.8085
    within [measure::thd_dbc $magnitudes] $expected 0.001 "THD of the ngspice sample"
    within [expr {20.0 * log10(0.181791)}] $expected 0.001 "THD line of the log"
    set swapped [measure::thd_dbc [swap $magnitudes 1 2]]
    if {abs($swapped - $expected) < 1.0} {
        error "swapped H1 and H2 give $swapped dBc, too close to $expected"
    }
    within [measure::thd_dbc $magnitudes 3] -15.0020 0.001 "H2 and H3 only"
}

case thd_errors {
    fails {measure::thd_dbc {0.0 1.0 0.01 0.003}} "*harmonic 9 asked for*0 to 3*" \
        "too few harmonics"
    fails {measure::thd_dbc {0.1 0.0 0.01 0.003} 3} "*fundamental magnitude is 0*" "zero H1"
    fails {measure::thd_dbc {0.1 1.0 0.0 0.0} 3} "*all 0*" "no harmonics"
    fails {measure::thd_dbc {0.1 1.0 nan 0.003} 3} "*not a number*" "nan harmonic"
    fails {measure::thd_dbc {0.1 1.0 0.01} 1} "*at least 2*" "highest below 2"
}

# Noise

case integrate_noise_flat {
    set freqs [logGrid 100.0 1e6 20]
    set density [lrepeat [llength $freqs] 100e-9]
    set expected [expr {100e-9 * sqrt(99e3)}]
    within $expected 31.46e-6 0.01e-6 "closed form"
    near [measure::integrate_noise $freqs $density 1e3 100e3] $expected 0.005 \
        "flat density, 1 kHz to 100 kHz"
    near [measure::integrate_noise $freqs $density 1.5e3 77e3] \
        [expr {100e-9 * sqrt(75.5e3)}] 0.005 "flat density, off-grid limits"
}

case integrate_noise_one_over_f {
    set freqs [logGrid 10.0 1e6 50]
    set density {}
    foreach f $freqs {
        lappend density [expr {1e-6 / sqrt($f)}]
    }

    # Use density = A / sqrt(f), so the rms is A * sqrt(ln(f2 / f1))
    set expected [expr {1e-6 * sqrt(log(100e3 / 1e3))}]
    near [measure::integrate_noise $freqs $density 1e3 100e3] $expected 0.005 \
        "1/f density, 1 kHz to 100 kHz"
    set expected [expr {1e-6 * sqrt(log(10e3 / 20.0))}]
    near [measure::integrate_noise $freqs $density 20.0 10e3] $expected 0.005 \
        "1/f density, 20 Hz to 10 kHz"
}

case integrate_noise_limits {
    # Make density squared linear in f, which the trapezoid integrates exactly
    set freqs {1e3 2e3 5e3 10e3 20e3 50e3 100e3}
    set density {}
    foreach f $freqs {
        lappend density [expr {sqrt(1e-18 * $f)}]
    }
    set expected [expr {sqrt(1e-18 * (77.7e3 ** 2 - 1.5e3 ** 2) / 2.0)}]
    near [measure::integrate_noise $freqs $density 1.5e3 77.7e3] $expected 1e-9 \
        "limits between grid points"
    set expected [expr {sqrt(1e-18 * (4e3 ** 2 - 3e3 ** 2) / 2.0)}]
    near [measure::integrate_noise $freqs $density 3e3 4e3] $expected 1e-9 \
        "limits inside one segment"
}

case integrate_noise_errors {
    set freqs [logGrid 1e3 1e5 10]
    set density [lrepeat [llength $freqs] 100e-9]
    fails {measure::integrate_noise $freqs $density 500.0 10e3} "*outside the range*" \
        "lower limit below the grid"
    fails {measure::integrate_noise $freqs $density 2e3 200e3} "*outside the range*" \
        "upper limit above the grid"
    fails {measure::integrate_noise $freqs $density 20e3 2e3} "*not below*" "reversed limits"
    fails {measure::integrate_noise [lreverse $freqs] $density 2e3 20e3} \
        "*not strictly increasing*" "descending grid"
}

# Transient

set tau 1e-6
set stepTimes {}
set risingValues {}
set fallingValues {}
for {set index 0} {$index <= 1000} {incr index} {
    set t [expr {$index * $tau / 100.0}]
    lappend stepTimes $t
    lappend risingValues [expr {0.2 + 0.5 * (1.0 - exp(-$t / $tau))}]
    lappend fallingValues [expr {0.7 - 0.5 * (1.0 - exp(-$t / $tau))}]
}

case settling_exponential {
    set expected [expr {100.0 * exp(-5.0)}]
    near [measure::settling_error_pct $stepTimes $risingValues [expr {5 * $tau}] 0.7 0.5] \
        $expected 0.01 "rising step at 5 tau"
    near [measure::settling_error_pct $stepTimes $fallingValues [expr {5 * $tau}] 0.2 -0.5] \
        $expected 0.01 "falling step at 5 tau"
    near [measure::settling_error_pct $stepTimes $risingValues [expr {2.345 * $tau}] 0.7 0.5] \
        [expr {100.0 * exp(-2.345)}] 0.01 "rising step between samples"
    fails {measure::settling_error_pct $stepTimes $risingValues $tau 0.7 0.0} "*step is 0*" \
        "zero step"
}

case value_at_interpolation {
    set times {0.0 1e-6 2e-6 4e-6}
    set values {0.0 1.0 3.0 -1.0}
    within [measure::value_at $times $values 0.5e-6] 0.5 1e-12 "first segment"
    within [measure::value_at $times $values 1.5e-6] 2.0 1e-12 "second segment"
    within [measure::value_at $times $values 3e-6] 1.0 1e-12 "falling segment"
    within [measure::value_at $times $values 4e-6] -1.0 1e-12 "last point"
    fails {measure::value_at $times $values -1e-9} "*outside the range*" "before start"
    fails {measure::value_at $times $values 5e-6} "*outside the range*" "after end"
}

# Results

case worst_modes {
    set values {0.2 -0.7 0.5 -0.1 0.65}
    foreach order [list $values [lreverse $values]] {
        same [measure::worst $order] 0.65 "max of {$order}"
        same [measure::worst $order max] 0.65 "explicit max of {$order}"
        same [measure::worst $order min] -0.7 "min of {$order}"
        same [measure::worst $order absmax] -0.7 "absmax of {$order}"
    }
    set values {0.3 -0.2 0.9 -0.8}
    foreach order [list $values [lreverse $values]] {
        same [measure::worst $order absmax] 0.9 "absmax of {$order}"
        same [measure::worst $order min] -0.8 "min of {$order}"
    }
    foreach order {{0.4 -0.4} {-0.4 0.4}} {
        same [measure::worst $order absmax] 0.4 "absmax tie of {$order}"
    }
}

case worst_errors {
    fails {measure::worst {}} "*no values*" "empty list"
    fails {measure::worst {1.0 2.0} median} "*mode must be*" "unknown mode"
    fails {measure::worst {1.0 nan}} "*not a number*" "nan value"
}

case report_format {
    set script [join [list \
        [list source [file join $root benches measure.tcl]] \
        {measure::report fc_nominal 100023.4} \
        {measure::report noise_rms 3.1464265e-05 V} \
        {measure::report thd -14.80854314 dBc}] \n]
    set output [exec [info nameofexecutable] << $script]
    same $output "fc_nominal = 100023\nnoise_rms = 3.14643e-05 V\nthd = -14.8085 dBc" \
        "report lines"
    fails {measure::report fc nan} "*not a number*" "nan value"
    fails {measure::report "fc nominal" 1.0} "*one word*" "name with a space"
}

case crossing_edges {
    # A triangle crosses 0.5 rising at t = 0.5 and falling at t = 1.5
    set times {0 1 2 3}
    set values {0 1 0 1}
    within [measure::crossing $times $values 0.5 rise] 0.5 1e-12 "rising edge"
    within [measure::crossing $times $values 0.5 fall] 1.5 1e-12 "falling edge"
    within [measure::crossing $times $values 0.25 either] 0.25 1e-12 "first edge"
    within [measure::crossing $times {1 0 1 0} 0.5 rise] 1.5 1e-12 "rising edge of the mirror image"
    fails {measure::crossing $times $values 2.0 rise} "*no rise crossing*" "level never reached"
    fails {measure::crossing $times $values 0.5 up} "*edge must be*" "unknown edge"
    fails {measure::crossing {0 2 1} {0 1 0} 0.5 rise} "*increasing*" "unsorted times"
}

case settling_time_band {
    # 1 - exp(-t/tau) stays within 5% after tau ln 20
    set tau 1e-6
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 10e-9}]
        lappend times $t
        lappend values [expr {1.0 - exp(-$t / $tau)}]
    }
    near [measure::settling_time $times $values 1.0 5 0] [expr {$tau * log(20)}] 0.01 "exponential"
    near [measure::settling_time $times $values 1.0 1 0] [expr {$tau * log(100)}] 0.01 "tighter band"
    within [measure::settling_time $times $values 1.0 5 10e-6] 0.0 1e-12 "already settled"
    fails {measure::settling_time $times $values 2.0 5 0} "*still outside*" "never settles"
    fails {measure::settling_time $times $values 0.0 5 0} "*band*empty*" "zero final"
}

case printed_value {
    set log "standby at x\nv(x) = 8.59e-01\n@m.xdut.xm14.msky130_fd_pr__pfet_01v8_lvt\[id\] = -1.40e-06\nstandby above x\nv(x) = 9.00e-01\n"
    within [measure::printed $log "standby at x" v(x)] 0.859 1e-12 "first section"
    within [measure::printed $log "standby above x" v(x)] 0.9 1e-12 "second section"
    within [measure::printed $log "standby at x" {@m.xdut.xm14.msky130_fd_pr__pfet_01v8_lvt[id]}] -1.4e-6 1e-18 "bracketed name"
    fails {measure::printed $log "standby below x" v(x)} "*no \"standby below x\" section*" "missing section"
    fails {measure::printed $log "standby above x" v(z)} "*no number for v(z)*" "missing name"
    fails {measure::printed "state\nv(x) = nan\n" state v(x)} "*no number for v(x)*" "not a number"
}

case keyed_values {
    set log "Circuit: window\n  window overdrive_gb_n 0.21\nwindow pwell_bias 3.9e-01\nlevel in 0.92\n"
    set values [measure::keyed $log window {overdrive_gb_n pwell_bias} cutoff]
    within [dict get $values overdrive_gb_n] 0.21 1e-12 "indented line"
    within [dict get $values pwell_bias] 0.39 1e-12 "exponent"
    same [lsort [dict keys $values]] {overdrive_gb_n pwell_bias} "other keys left out"
    fails {measure::keyed $log window {nwell_bias} cutoff} "*printed no window nwell_bias*" "missing name"
    fails {measure::keyed "window x nan\n" window {x} cutoff} "*not a number*" "not a number"
}

case recovery_time_band {
    # 10 exp(-t/tau) enters +/-0.1 after tau ln 100, rising or falling
    set tau 1e-6
    set times {}
    set falling {}
    set rising {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 10e-9}]
        lappend times $t
        lappend falling [expr {10.0 * exp(-$t / $tau)}]
        lappend rising [expr {-10.0 * exp(-$t / $tau)}]
    }
    near [measure::recovery_time $times $falling 0.1 0] [expr {$tau * log(100)}] 0.001 "from above"
    near [measure::recovery_time $times $rising 0.1 0] [expr {$tau * log(100)}] 0.001 "from below"
    near [measure::recovery_time $times $falling 0.1 2e-6] [expr {$tau * log(100) - 2e-6}] 0.001 "later start"
    within [measure::recovery_time $times $falling 0.1 10e-6] 0.0 1e-12 "already inside"
    fails {measure::recovery_time $times $falling 1e-9 0} "*still outside*" "never recovers"
    fails {measure::recovery_time $times $falling 0 0} "*band must be above 0*" "empty band"
    fails {measure::recovery_time $times $falling 0.1 30e-6} "*outside the range*" "start after the record"
    fails {measure::recovery_time {0 2 1} {1 0 0} 0.1 0} "*increasing*" "unsorted times"
}

case recovery_time_sign_change {
    # A step from +1 to -0.2 crosses +0.4 halfway, and its mirror image crosses -0.4
    within [measure::recovery_time {0 1 2 3} {1 1 -0.2 -0.2} 0.4 0] 1.5 1e-12 "crossing from above"
    within [measure::recovery_time {0 1 2 3} {-1 -1 0.2 0.2} 0.4 0] 1.5 1e-12 "crossing from below"
    fails {measure::recovery_time {0 1 2 3} {1 1 -0.5 -0.5} 0.4 0} "*still outside*" "overshoot past the band"
}

case extremes_window {
    set times {0 1 2 3 4}
    same [measure::extremes $times {9 3 -2 5 -9} 1 3] {-2.0 5.0} "window inside the record"
    same [measure::extremes $times {-9 5 -2 3 9} 1 3] {-2.0 5.0} "values in the other order"
    same [measure::extremes $times {9 3 -2 5 -9} 0 4] {-9.0 9.0} "whole record"
    fails {measure::extremes $times {9 3 -2 5 -9} 1.2 1.8} "*no sample*" "window between samples"
    fails {measure::extremes $times {9 3 -2 5 -9} 3 1} "*not before*" "reversed window"
    fails {measure::extremes $times {9 3 -2 nan -9} 1 3} "*not a number*" "garbled value"
    fails {measure::extremes $times {9 3 -2} 1 3} "*points*" "short column"
}

case excursion_span {
    # The span runs from 0.9 to 1.0 whichever level comes first
    set times {0 1 2 3 4 5}
    set values {0.9 0.86 0.95 1.07 1.0 1.0}
    within [measure::excursion $times $values 0 5 0.9 1.0] 0.07 1e-12 "above the span"
    within [measure::excursion $times $values 0 5 1.0 0.9] 0.07 1e-12 "levels in the other order"
    within [measure::excursion $times $values 0 2 0.9 1.0] 0.04 1e-12 "below the span"
    within [measure::excursion $times [lreverse $values] 0 5 0.9 1.0] 0.07 1e-12 "record reversed"
    within [measure::excursion $times {0.9 0.92 0.97 1.0 1.0 1.0} 0 5 0.9 1.0] 0.0 1e-12 "inside the span"
    fails {measure::excursion $times $values 0 5 0.9 nan} "*final level is not a number*" "garbled level"
    fails {measure::excursion $times {0.9 0.86 x 1.07 1.0 1.0} 0 5 0.9 1.0} "*not a number*" "garbled value"
    fails {measure::excursion $times {0.9 0.86} 0 5 0.9 1.0} "*points*" "short column"
    fails {measure::excursion $times $values 4.2 4.8 0.9 1.0} "*no sample*" "window between samples"
}

case largest_difference_window {
    # out leaves vcm by 0.03 below and 0.05 above inside the window
    set times {0 1 2 3 4}
    set vcm {0.9 0.9 0.9 0.9 0.9}
    set out {1.5 0.87 0.95 0.9 0.2}
    within [measure::largest_difference $times $out $vcm 1 3] 0.05 1e-12 "above is larger"
    within [measure::largest_difference $times $vcm $out 1 3] 0.05 1e-12 "operands swapped"
    within [measure::largest_difference $times {0.9 0.85 0.93 0.9 0.9} $vcm 1 3] 0.05 1e-12 "below is larger"
    within [measure::largest_difference $times $out $vcm 0 4] 0.7 1e-12 "whole record"
    fails {measure::largest_difference $times $out {0.9 0.9 0.9} 1 3} "*points*" "short column"
    fails {measure::largest_difference $times {1.5 0.87 inf 0.9 0.2} $vcm 1 3} "*not a number*" "garbled value"
    fails {measure::largest_difference $times $out $vcm 3 1} "*not before*" "reversed window"
}

case noise_groups_sum {
    # Devices of one block add in squares: 3 and 4 uV give 5 uV
    set text [readFile [file join $root tests cases noise_totals.txt]]
    set groups {xcc1.x1 cc1 xcc1.xgb gb xcc2 cc2 xcc3 cc3}
    set shares [measure::noise_groups $text $groups]
    near [dict get $shares cc1] 5e-6 1e-6 "two devices of CC1"
    near [dict get $shares gb] 1e-6 1e-6 "resistor body, mechanisms skipped"
    near [dict get $shares cc2] 2e-6 1e-6 "one device of CC2"
    within [dict get $shares cc3] 0.0 1e-15 "block with no devices"

    # The order of the groups must not move a device between blocks
    set shares [measure::noise_groups $text {xcc2 cc2 xcc1.xgb gb xcc1.x1 cc1}]
    near [dict get $shares cc1] 5e-6 1e-6 "CC1 with the groups reordered"
}

case noise_groups_errors {
    fails {measure::noise_groups "inoise_total = 1e-6" {xcc1 cc1}} "*no device totals*" "no device lines"
    fails {measure::noise_groups "inoise_total.m.xdut.xcc1.xm1.msky130_fd_pr__nfet_01v8 = garbled" {xcc1 cc1}} \
        "*not a number*" "garbled value"
    fails {measure::noise_groups "" {xcc1}} "*pair*" "unpaired groups"
}

case lag_deg_signs {
    # A 10 degree lag, on a plain and on an inverted transfer
    set angle [expr {10.0 * acos(-1) / 180}]
    near [measure::lag_deg [expr {cos($angle)}] [expr {-sin($angle)}]] 10.0 1e-9 "plain lag"
    near [measure::lag_deg [expr {-cos($angle)}] [expr {sin($angle)}]] 10.0 1e-9 "inverted lag"

    # A lead comes out negative
    near [measure::lag_deg [expr {2 * cos($angle)}] [expr {2 * sin($angle)}]] -10.0 1e-9 "lead"
    near [measure::lag_deg [expr {-cos(3 * $angle)}] [expr {-sin(3 * $angle)}]] -30.0 1e-9 "inverted lead"
}

case lag_deg_errors {
    fails {measure::lag_deg 0 0} "*zero*" "zero transfer"
    fails {measure::lag_deg nan 1} "*not a number*" "nan"
    fails {measure::lag_deg 1 {}} "*not a number*" "empty imaginary part"
}

# Code search

source [file join $root benches filter.tcl]

case missing_codes_bracketed {
    set pairs {12 79e3 20 134e3 14 91e3 15 98e3 16 104e3}
    same [filter::missing_codes $pairs {12 20 14 15 16}] 17 "best code 16 needs code 17"
    same [filter::missing_codes {16 104e3 15 98e3 14 91e3 20 134e3 12 79e3} {20 16 15 14 12}] 17 "pairs in reverse order"
    same [filter::missing_codes {14 91e3 15 98e3 16 104e3 17 111e3} {14 15 16 17}] {} "closed search"
}

case missing_codes_one_side {
    same [filter::missing_codes {12 110e3 20 150e3} {12 20}] {9 10 11 13} "every code over the target"
    same [filter::missing_codes {20 150e3 12 110e3} {20 12}] {9 10 11 13} "over the target, reverse order"
    same [filter::missing_codes {12 50e3 20 80e3} {12 20}] {19 21 22 23} "every code under the target"
    same [filter::missing_codes {29 80e3 31 90e3} {29 31}] 30 "top of the range"
    same [filter::missing_codes {0 120e3 2 130e3} {0 2}] 1 "bottom of the range"
}

case missing_codes_gaps {
    # A tried code that gave no result is not asked for again
    same [filter::missing_codes {12 90e3 20 110e3} {12 20 13 14 15 16 17 18 19}] {11 21} "codes without a result"
    same [filter::missing_codes {12 90e3 20 110e3} {11 12 13 14 15 16 17 18 19 20 21}] {} "all tried"
    same [filter::missing_codes {} {12 20}] {} "no result at all"
}

case missing_codes_errors {
    fails {filter::missing_codes {12 abc} {12}} "*not a number*" "text cutoff"
    fails {filter::missing_codes {12 90e3 20} {12 20}} "*odd number*" "odd list"
}

# Loop opening for the stability bench

source [file join $root benches probe.tcl]

proc opened {text} {
    set gates {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 2] eq "probe_sense"} { lappend gates [lindex $words 0] }
    }
    return $gates
}

case open_copy_hierarchy {
    set cells [read_cells [file join $caseDir probe_hierarchy.spice]]
    set text [open_copy $cells wrapper x1]
    same [opened $text] {XX1_MB XX1_MC} "gates opened through the child"
    if {![string match "*vprobe probe_sense x1 dc 0 ac 1*" $text]} { error "no probe source on x1" }
    if {![string match "*iprobe 0 probe_sense dc 0 ac 0*" $text]} { error "no current probe on probe_sense" }
    if {![string match "*XX1_MD x1 X1_a vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=60*" $text]} { error "continuation line lost" }
    if {![string match "*XG x1 fb vss vss*" $text]} { error "the gate-on-fb device beside x1 was touched" }
}

# Loop gain by double injection

# Known loop gain of the test loop: 1 mS times both loads in parallel
proc testLoopGain {frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    # Admittances of the two loads
    set ya [list 1e-4 [expr {$w * 10e-12}]]
    set yb [list 2e-5 [expr {$w * 20e-12}]]
    set sum [list [expr {[lindex $ya 0] + [lindex $yb 0]}] [expr {[lindex $ya 1] + [lindex $yb 1]}]]
    return [biquad::div [biquad::complex 1e-3] $sum]
}

case double_injection_test_loop {
    set folder [file join $root build tests double_injection]
    file mkdir $folder
    set deck [file join $folder loop.sp]
    set channel [open [file join $caseDir double_injection_loop.sp] r]
    set text [read $channel]
    close $channel
    set steps [injection_steps "dec 10 1k 1g" n x1.probe_sense x1 [file join $folder loop]]
    set channel [open $deck w]
    puts $channel "$text.control\n[join $steps \n]\n.endc\n.end"
    close $channel
    exec ngspice -b $deck 2>@1
    set rows [loop_rows [file join $folder loop]]
    same [llength $rows] 61 "row count"
    foreach row $rows {
        lassign $row frequency real imag
        lassign [testLoopGain $frequency] expectedReal expectedImag
        set size [expr {hypot($expectedReal, $expectedImag)}]
        if {hypot($real - $expectedReal, $imag - $expectedImag) > 1e-4 * $size} {
            error "loop gain $real $imag at $frequency Hz against $expectedReal $expectedImag"
        }
    }

    # The voltage injection alone reads about twice the gain at 1 MHz
    set voltage [measure::read_columns [file join $folder loop_voltage.txt] 4]
    lassign [lindex $voltage 30] frequency real - imag
    near $frequency 1e6 1e-6 "frequency of row 30"
    near [expr {hypot($real, $imag)}] 8.702 0.001 "voltage-only ratio at 1 MHz"
    lassign [bode [lrange $rows 30 30]] - gains
    near [expr {10 ** ([lindex $gains 0] / 20)}] 4.475 0.001 "loop gain at 1 MHz"
}

case double_injection_formula {
    # Load b is a quarter of a's admittance and the stage's gain into a is 3
    # Tv = a + 1/b and Ti = b (1 + a) with a = 3, b = 4 give T = a b / (1 + b) = 2.4.
    set share [expr {16.0 / 17.0}]
    set rows [double_injection {{1e3 3.25 0}} [list [list 1e3 $share 0]]]
    within [lindex $rows 0 1] 2.4 1e-12 "real loop gain"
    within [lindex $rows 0 2] 0.0 1e-12 "imaginary loop gain"
    set rows [double_injection {{1e3 0 3.25}} {{1e3 0.5 0.5}}]
    lassign [lindex $rows 0] - real imag
    # Tv = 3.25j, Ti = j: T = (-3.25 - 1) / (4.25j + 2)
    lassign [biquad::div [biquad::complex -4.25] [biquad::complex 2 4.25]] expectedReal expectedImag
    within $real $expectedReal 1e-12 "real part, complex case"
    within $imag $expectedImag 1e-12 "imaginary part, complex case"
}

case double_injection_errors {
    fails {double_injection {{1e3 1 0}} {}} "*1 voltage rows against 0 current rows*" "missing current rows"
    fails {double_injection {} {}} "*0 voltage rows*" "no rows"
    fails {double_injection {{1e3 1 0}} {{2e3 0.5 0}}} "*frequency 1e3 against 2e3*" "frequencies apart"
    fails {double_injection {{1e3 1 0}} {{1e3 1 0}}} "*division by zero*" "every current into the driving side"
    fails {loop_rows [file join $caseDir no_such_loop]} "*no such file*" "missing injection files"
}

case open_copy_flat_fingers {
    set cells [read_cells [file join $caseDir probe_flat.spice]]
    same [opened [open_copy $cells wrapper x1]] {X0 X1 X2} "finger gates on x1"
}

case open_copy_errors {
    set cells [read_cells [file join $caseDir probe_flat.spice]]
    fails {open_copy $cells wrapper x9} "*no MOSFET gate on x9*" "missing X net"
    fails {read_cells [file join $caseDir no_such.spice]} "*no such file*" "missing netlist"
    dict set cells broken [dict create ports {a b} body {{X9 a wrapper}}]
    fails {flatten $cells broken} "*gives 1 nodes to wrapper*" "wrong port count"
}

# Settled state and Gb devices

case raw_last_reads_last_point {
    set state [filter::raw_last [file join $caseDir settle_raw.txt]]
    near [dict get $state time] 6e-5 1e-12 "time of the last point"
    near [dict get $state v(vcm)] 0.91 1e-12 "vcm at the last point"
    near [dict get $state v(xdut.v1)] 0.905 1e-12 "v1 at the last point"
}

case raw_last_errors {
    set path [file join [file dirname $caseDir] build raw_cut.txt]
    file mkdir [file dirname $path]
    set channel [open [file join $caseDir settle_raw.txt] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    fails {filter::raw_last $path} "*values for 3 vectors*" "a point cut short"
    fails {filter::raw_last [file join $caseDir no_such_raw.txt]} "*no raw file*" "missing file"
    fails {filter::raw_last [file join $caseDir wrdata_single_row.txt]} "*values for 0 vectors*" "not a raw file"
}

case gb_devices_by_nets {
    set ::env(SIGNOFF_NETLIST) [file join $caseDir gb_flat.spice]
    set devices [filter::gb_devices]
    same [dict get $devices n] xcc1.x71 "NMOS of the flat core"
    same [dict get $devices p] xcc1.x72 "PMOS of the flat core, on a continued line"
    set ::env(SIGNOFF_NETLIST) [file join $caseDir gb_hierarchy.spice]
    set devices [filter::gb_devices]
    same [dict get $devices n] xcc1.xgb.xmn "NMOS of the schematic"
    same [dict get $devices p] xcc1.xgb.xmp "PMOS of the schematic"
}

case gb_devices_errors {
    set ::env(SIGNOFF_NETLIST) [file join $caseDir gb_missing.spice]
    fails {filter::gb_devices} "*0 Gb devices of kind p*" "missing PMOS"
    set ::env(SIGNOFF_NETLIST) [file join $caseDir wrdata_single_row.txt]
    fails {filter::gb_devices} "*no input_conveyor subcircuit*" "not a netlist"
    unset ::env(SIGNOFF_NETLIST)
}

# Second-order model

source [file join $root benches biquad.tcl]

# Give a gain with one pole, or with one zero where the corner is negative,
# and an optional delay
proc blockGain {gain corner f {delay 0}} {
    set angle [expr {-2 * acos(-1) * $f * $delay}]
    set gain [biquad::complex [expr {$gain * cos($angle)}] [expr {$gain * sin($angle)}]]
    if {$corner < 0} { return [biquad::mul $gain [biquad::complex 1 [expr {-$f / $corner}]]] }
    biquad::div $gain [biquad::complex 1 [expr {$f / $corner}]]
}

# Give a resistance in series with an inductance
proc blockImpedance {resistance inductance f} {
    biquad::complex $resistance [expr {2 * acos(-1) * $f * $inductance}]
}

proc negate {a} { biquad::mul {-1 0} $a }

# Solve complex linear equations by elimination with pivoting
proc solveLinear {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[biquad::magnitude [lindex $matrix $row $column]] > [biquad::magnitude [lindex $matrix $pivot $column]]} { set pivot $row }
        }
        set held [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $held
        set held [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $held
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [biquad::div [lindex $matrix $row $column] [lindex $matrix $column $column]]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [biquad::sub [lindex $matrix $row $k] [biquad::mul $factor [lindex $matrix $column $k]]]
            }
            lset vector $row [biquad::sub [lindex $vector $row] [biquad::mul $factor [lindex $vector $column]]]
        }
    }
    set result [lrepeat $size {0 0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [biquad::sub $sum [biquad::mul [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [biquad::div $sum [lindex $matrix $row $row]]
    }
    return $result
}

# Solve the filter's node equations for one drive at one frequency
# The drive gives the input voltage and the currents into fb and x2. The
# unknowns are x1, fb, v1, x2, v2, vcm and out.
proc filterNodes {blocks f drive} {
    dict with blocks {}
    lassign $drive input intoFb intoX2
    set omega [expr {2 * acos(-1) * $f}]
    foreach name {alpha1 alpha2 alpha3 alpha5 beta1 beta2} {
        set $name [blockGain {*}[dict get $blocks $name] $f]
    }
    foreach name {zx1 zx2 zx3 zcm} {
        set $name [blockImpedance {*}[dict get $blocks $name] $f]
    }
    set zero {0 0}
    set one {1 0}
    set gbz1 [biquad::mul [biquad::complex $gb] $zx1]
    set gbz3 [biquad::mul [biquad::complex $gb] $zx3]
    set gcz2 [biquad::mul [biquad::complex $gc] $zx2]
    set gaz [biquad::mul [biquad::complex $ga] $zcm]
    set gcz [biquad::mul [biquad::complex $gc] $zcm]
    set matrix [list \
        [list [biquad::add $one $gbz1] [negate $gbz1] $zero $zero $zero $zero $zero] \
        [list [negate $gbz3] [biquad::add $one $gbz3] $zero $zero [negate $alpha3] $zero $zero] \
        [list [negate [biquad::mul $beta1 [biquad::complex $gb]]] [biquad::mul $beta1 [biquad::complex $gb]] \
            [biquad::complex $ga [expr {$omega * $c1}]] $zero $zero [biquad::complex [expr {-$ga}]] $zero] \
        [list $zero $zero [negate $alpha2] [biquad::add $one $gcz2] $zero [negate $gcz2] $zero] \
        [list $zero $zero $zero [negate [biquad::mul $beta2 [biquad::complex $gc]]] [biquad::complex 0 [expr {$omega * $c2}]] \
            [biquad::mul $beta2 [biquad::complex $gc]] $zero] \
        [list $zero $zero [negate $gaz] [negate $gcz] $zero [biquad::add $one [biquad::add $gaz $gcz]] $zero] \
        [list $zero $zero $zero $zero [negate $alpha5] $zero $one]]
    set vector [list [biquad::mul $alpha1 [biquad::complex $input]] [biquad::mul $zx3 [biquad::complex $intoFb]] \
        $zero [biquad::mul $zx2 [biquad::complex $intoX2]] $zero $zero $zero]
    set nodes [solveLinear $matrix $vector]
    return [dict create in [biquad::complex $input] x1 [lindex $nodes 0] fb [lindex $nodes 1] v1 [lindex $nodes 2] \
        x2 [lindex $nodes 3] v2 [lindex $nodes 4] vcm [lindex $nodes 5] out [lindex $nodes 6]]
}

# Sweep the three runs of the response deck on a filter with known blocks
proc filterSweeps {blocks freqs} {
    set sweeps {}
    foreach {run drive} {input {0.999 0 0} fb {0 1 0} x2 {0 0 1}} {
        set sweep [dict create freqs $freqs]
        foreach f $freqs {
            dict for {node value} [filterNodes $blocks $f $drive] { dict lappend sweep $node $value }
        }
        dict set sweeps $run $sweep
    }
    return $sweeps
}

# Find the -3 dB point of the known filter by bisection
proc filterCutoff {blocks} {
    set reference [biquad::magnitude [dict get [filterNodes $blocks 10 {1 0 0}] out]]
    set low 1e4
    set high 1e6
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[biquad::magnitude [dict get [filterNodes $blocks $middle {1 0 0}] out]] > $reference / sqrt(2)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Butterworth blocks at 100 kHz with ideal conveyors
# Each X output keeps 1 Ohm, since the current runs cannot split a gain from
# an impedance that does not respond to them.
set idealConductance [expr {2 * acos(-1) * 100e3 * 30e-12}]
set idealBlocks [dict create gb $idealConductance gc $idealConductance ga [expr {sqrt(2) * $idealConductance}] \
    c1 30e-12 c2 30e-12 alpha1 {1 1e15} alpha2 {1 1e15} alpha3 {1 1e15} alpha5 {1 1e15} beta1 {1 1e15} beta2 {1 1e15} \
    zx1 {1 0} zx2 {1 0} zx3 {1 0} zcm {0 0}]
set modelGrid [logGrid 10 10e6 40]

case biquad_butterworth {
    set sweeps [filterSweeps $::idealBlocks $::modelGrid]
    set model [biquad::predict $sweeps $::idealBlocks]
    near [dict get $model fc] 100e3 0.001 "cutoff"
    near [dict get $model f0] 100e3 0.001 "natural frequency"
    near [dict get $model q] [expr {sqrt(0.5)}] 0.001 "Q"
}

case biquad_recovers_blocks {
    # Lagging followers, a Z lead, inductive X outputs and a vcm return
    set blocks [dict merge $::idealBlocks [dict create alpha1 {0.998 2e6} alpha2 {0.997 1.5e6} alpha3 {0.996 1.2e6} \
        alpha5 {0.99 1e6} beta1 {1.05 -1e6} beta2 {0.98 -2e6} zx1 {150 3e-3} zx2 {200 3.5e-3} zx3 {220 4e-3} zcm {1500 4e-3}]]
    set sweeps [filterSweeps $blocks $::modelGrid]
    set f [lindex $::modelGrid 160]
    set terms [biquad::terms $sweeps $blocks $f]
    foreach name {alpha1 alpha2 alpha3 alpha5 beta1 beta2} {
        set expected [blockGain {*}[dict get $blocks $name] $f]
        near [biquad::magnitude [dict get $terms $name]] [biquad::magnitude $expected] 1e-6 "magnitude of $name"
        within [biquad::lag_deg [dict get $terms $name]] [biquad::lag_deg $expected] 1e-4 "lag of $name"
    }
    foreach name {zx1 zx2 zx3 zcm} {
        set expected [blockImpedance {*}[dict get $blocks $name] $f]
        near [lindex [dict get $terms $name] 0] [lindex $expected 0] 1e-5 "resistance of $name"
        near [lindex [dict get $terms $name] 1] [lindex $expected 1] 1e-5 "reactance of $name"
    }
    near [lindex [dict get $terms source] 0] 0.999 1e-9 "source share"

    # Predict the cutoff of the known filter
    set model [biquad::predict $sweeps $blocks]
    near [dict get $model fc] [filterCutoff $blocks] 0.002 "predicted cutoff"
}

case biquad_effect_signs {
    # A lag in CC3 raises Q and the cutoff
    set blocks [dict merge $::idealBlocks [dict create alpha3 {1 0.5e6}]]
    set model [biquad::predict [filterSweeps $blocks $::modelGrid] $blocks]
    if {[dict get $model q] <= 0.72} { error "a lag in CC3 gives Q [dict get $model q]" }
    near [dict get $model fc] [filterCutoff $blocks] 0.002 "cutoff with CC3's lag"

    # Leaving out the only effect gives the ideal filter back
    set blocks [dict merge $::idealBlocks [dict create zcm {3000 5e-3}]]
    set sweeps [filterSweeps $blocks $::modelGrid]
    set with [dict get [biquad::predict $sweeps $blocks] fc]
    near $with [filterCutoff $blocks] 0.002 "cutoff with vcm's return"
    if {abs($with / 100e3 - 1) < 0.02} { error "vcm's return moves the cutoff only to $with" }
    near [dict get [biquad::predict $sweeps $blocks {biquad::leave_out vcm}] fc] 100e3 0.001 "vcm left out"
    near [dict get [biquad::predict $sweeps $blocks {biquad::leave_out cc3_impedance}] fc] $with 1e-4 "another effect left out"

    # A group leaves out each of its members
    set blocks [dict merge $::idealBlocks [dict create alpha2 {1 1e15 100e-9} beta2 {1 1e15 -150e-9} zx1 {300 3e-3} zx3 {300 3e-3}]]
    set sweeps [filterSweeps $blocks $::modelGrid]
    near [dict get [biquad::predict $sweeps $blocks {biquad::leave_out x_impedance}] fc] \
        [filterCutoff [dict merge $blocks [dict create zx1 {0 0} zx2 {0 0} zx3 {0 0}]]] 0.002 "X impedances left out"
    near [dict get [biquad::predict $sweeps $blocks {biquad::leave_out phase}] fc] \
        [filterCutoff [dict merge $blocks [dict create alpha2 {1 1e15} beta2 {1 1e15}]]] 0.002 "phases left out"
}

case biquad_read_phasors {
    set path [file join [file dirname $caseDir] build phasors_input.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach f {1e3 2e3 4e3} {
        set line {}
        foreach node $biquad::nodes {
            lappend line $f [expr {$f / 1e3}] $f [expr {-$f / 1e4}]
        }
        puts $channel [join $line " "]
    }
    close $channel
    set sweep [biquad::read_phasors $path]
    same [dict get $sweep freqs] {1000.0 2000.0 4000.0} "frequencies"
    same [lindex [dict get $sweep vcm] 2] {4.0 -0.4} "last vcm phasor"
    set middle [biquad::phasor_at $sweep out [expr {sqrt(2) * 2e3}]]
    near [lindex $middle 0] 3.0 1e-9 "real part halfway in log frequency"
    near [lindex $middle 1] -0.3 1e-9 "imaginary part halfway in log frequency"
}

case biquad_errors {
    set sweeps [filterSweeps $::idealBlocks $::modelGrid]
    fails {biquad::terms $sweeps $::idealBlocks 20e6} "*outside the range*" "frequency beyond the sweep"
    fails {biquad::terms $sweeps [dict remove $::idealBlocks c2] 1e5} "*no c2*" "missing capacitance"
    fails {biquad::terms [dict remove $sweeps x2] $::idealBlocks 1e5} "*no x2 run*" "missing run"
    fails {biquad::phasor_at [dict get $sweeps input] v3 1e5} "*no node v3*" "missing node"
    dict set sweeps fb [dict get $sweeps input]
    fails {biquad::terms $sweeps $::idealBlocks 1e5} "*do not separate*" "a run repeated"
    fails {biquad::leave_out q {}} "*no effect named q*" "unknown effect"
    fails {biquad::read_phasors [file join $caseDir wrdata_rc_vdb_vp.txt]} "*columns*" "four columns"
    set path [file join [file dirname $caseDir] build phasors_nan.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach value {1.0 nan} {
        puts $channel [join [lrepeat [expr {4 * [llength $biquad::nodes]}] $value] " "]
    }
    close $channel
    fails {biquad::read_phasors $path} "*not a number*" "nan"
    fails {biquad::read_phasors [file join $caseDir no_such.txt]} "*no such file*" "missing file"
}

finish
