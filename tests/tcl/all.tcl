package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> total pass fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "[file tail $file]: no summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
