# Leoc tests
# Runs each test file and adds up their closing lines.

set testDir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set status 0
foreach file [lsort [glob -directory $testDir test_*.tcl]] {
    puts "== [file tail $file]"
    set code [catch {exec [info nameofexecutable] $file 2>@1} output options]
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> filePassed fileFailed]} {
        puts "[file tail $file] printed no closing line"
        incr failed
        set status 1
        continue
    }
    incr passed $filePassed
    incr failed $fileFailed
    if {$code} { set status 1 }
}
puts "$passed passed, $failed failed"
exit $status
