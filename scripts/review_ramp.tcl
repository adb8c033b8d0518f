#!/usr/bin/env tclsh
# usage: tclsh scripts/review_ramp.tcl
# the channel after a 100 ms supply ramp at every corner, too long for the sign-off, written
# to doc/review/ramp100.txt with every run's exit status, failures included
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc run {args} {
    set failed [catch {exec {*}$args 2>@1} output]
    return [list $failed $output]
}

set report [list "written by scripts/review_ramp.tcl"]
foreach corner {tt ss_cold ff_hot ss_cold_rlow ff_hot_rhigh} {
    # the corner's header and leaf netlists, made by the sign-off tool itself
    set out build/review/ramp_$corner
    lassign [run signoff sim signoff/ulura.toml channel --corner $corner --samples 0 --out $out] failed output
    set point [lindex [glob -nocomplain -directory $out/spec/channel -type d "${corner}*"] 0]
    if {$point eq ""} {
        lappend report "" "== $corner: no run folder under $out (signoff sim exit $failed)" $output
        continue
    }
    set env(SIGNOFF_HEADER) [file normalize $point/header.spice]
    set env(SIGNOFF_NETLIST) [file normalize $point/cells.spice]
    set env(SIGNOFF_DIR) [file normalize $out/ramp100]
    lassign [run tclsh tcl/bench.tcl ramp100] failed output
    lappend report "" "== $corner: 100 ms ramp (exit $failed)" $output
}

file mkdir doc/review
set channel [open doc/review/ramp100.txt w]
puts $channel [join $report \n]
close $channel
