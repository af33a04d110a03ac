# Sequencer bench procedure tests

set testDir [file dirname [file normalize [info script]]]
set root [file dirname $testDir]
source [file join $root benches sequencer.tcl]

source [file join $testDir harness.tcl]

# Closing lines

case sequencer_closing_line {
    set output "sequencer_tb: seed 1\nsequencer_tb: phase sweep done, 100 trials, 3 failures\nsequencer_tb: 12 failures\n"
    same [sequencer::failures $output sequencer_tb] 12 "count from the closing line, not a section line"
    same [sequencer::failures "reset_tb: 0 failures\n" reset_tb] 0 "zero failures"
    same [sequencer::failures "reset_tb: 7 failures\r\n" reset_tb] 7 "closing line with a carriage return"
}

case sequencer_closing_line_errors {
    fails {sequencer::failures "" reset_tb} "*no closing line*" "empty output"
    fails {sequencer::failures "sequencer_tb: 0 failures\n" reset_tb} "*no closing line*" "another testbench's line"
    fails {sequencer::failures "reset_tb: x failures\n" reset_tb} "*no closing line*" "garbled count"
    fails {sequencer::failures "reset_tb: -1 failures\n" reset_tb} "*no closing line*" "negative count"
    fails {sequencer::failures "reset_tb: 0 failures\nreset_tb: 2 failures\n" reset_tb} "*2 closing lines*" "two closing lines"
    fails {sequencer::failures "FAIL at 5 ps, reset_tb: 0 failures\n" reset_tb} "*no closing line*" "count inside a failure message"
}

# Missing tools

case sequencer_missing_tool {
    fails {sequencer::tool no_such_simulator_here} "*not installed*" "missing tool"
}

finish
