#!/usr/bin/env tclsh
# usage: tclsh scripts/review.tcl CORNER ?SAMPLES?
# runs the design-review checks that are longer than CI at one corner and
# writes what they printed to doc/review/CORNER.txt, failures included
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv corner samples
if {$corner eq ""} {
    puts stderr "usage: tclsh scripts/review.tcl CORNER ?SAMPLES?"
    exit 2
}
if {$samples eq ""} {
    set samples 0
}

proc run {args} {
    set failed [catch {exec {*}$args 2>@1} output]
    return [list $failed $output]
}

# headers and leaf netlists for the corner, made by the sign-off tool itself
# the operating points name devices, which only the schematic core keeps
lassign [run signoff sim signoff/ulura.toml channel --corner $corner --samples $samples --schematic --out build/review/sim_$corner] failed output
set report [list "written by scripts/review.tcl $corner $samples" "" "== signoff sim channel --corner $corner --samples $samples --schematic (exit $failed)" $output]
set base build/review/sim_$corner/spec/channel
set points [lsort -dictionary [glob -nocomplain -directory $base -type d "${corner}*"]]
if {![llength $points]} {
    lappend report "no run folders under $base, so nothing else could run"
}

foreach point $points {
    set env(SIGNOFF_HEADER) [file normalize $point/header.spice]
    set env(SIGNOFF_NETLIST) [file normalize $point/cells.spice]

    # operating points at codes 0, 8 and 15 (DR1)
    set env(SIGNOFF_DIR) [file normalize build/review/[file tail $point]/op]
    lassign [run tclsh tcl/bench.tcl review_op] failed output
    lappend report "" "== [file tail $point]: operating points (exit $failed)" $output

    # the channel at ngspice's default gmin, against the project's 1e-15 (DR8)
    set channel [open $point/header.spice]
    set text [read $channel]
    close $channel
    regsub -all {gmin=1e-15} $text {gmin=1e-12} text
    file mkdir build/review/[file tail $point]
    set header [file normalize build/review/[file tail $point]/header_gmin12.spice]
    set channel [open $header w]
    puts -nonewline $channel $text
    close $channel
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_DIR) [file normalize build/review/[file tail $point]/gmin12]
    lassign [run tclsh tcl/bench.tcl channel] failed output
    lappend report "" "== [file tail $point]: channel at gmin 1e-12 (exit $failed)" $output
}

file mkdir doc/review
set channel [open doc/review/$corner.txt w]
puts $channel [join $report \n]
close $channel
puts "wrote doc/review/$corner.txt"
