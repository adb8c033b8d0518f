package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set failures {}

foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> total pass fail]} {
        incr passed $pass
        incr failed $fail
        lappend failures {*}[regexp -all -inline -line {^==== (\S+) .*FAILED$} $output]
    } else {
        puts "[file tail $file]: no summary, counted as one failure"
        incr failed
        lappend failures "" [file tail $file]
    }
}

# a case that fails stays in; it is listed in known_misses with its reason
# and then reported without failing the run
set listed {}
set misses [file join $here known_misses]
if {[file readable $misses]} {
    set channel [open $misses]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\S+)\s+(.+)$} $line -> name reason] && [string index $name 0] ne "#"} {
            dict set listed $name $reason
        }
    }
    close $channel
}
set unlisted 0
foreach {-> name} $failures {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
    } else {
        incr unlisted
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
