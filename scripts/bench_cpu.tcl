#!/usr/bin/env tclsh
# usage: tclsh scripts/bench_cpu.tcl RUN_FOLDER ROOT COMMAND...
# the CPU of one run of a command bench: COMMAND runs alone from ROOT on the header and netlist
# of RUN_FOLDER (a run folder that signoff sim wrote), in a folder of its own, under
# /usr/bin/time. prints user, system and wall seconds, and keeps the command's output beside
# its run in build/cpu
package require Tcl 8.6
lassign $argv folder root
set command [lrange $argv 2 end]
if {$folder eq "" || $root eq "" || ![llength $command]} {
    puts stderr "usage: tclsh scripts/bench_cpu.tcl RUN_FOLDER ROOT COMMAND..."
    exit 2
}
foreach name {header.spice cells.spice} {
    if {![file readable [file join $folder $name]]} {
        puts stderr "bench_cpu: $folder holds no $name"
        exit 2
    }
}
set here [file dirname [file dirname [file normalize [info script]]]]
set out [file join $here build cpu [clock seconds]_[pid]]
file mkdir $out
set env(SIGNOFF_HEADER) [file normalize [file join $folder header.spice]]
set env(SIGNOFF_NETLIST) [file normalize [file join $folder cells.spice]]
set env(SIGNOFF_DIR) [file join $out run]
set times [file join $out time]
cd $root
set failed [catch {exec /usr/bin/time -f "%U %S %e" -o $times {*}$command > [file join $out output] 2>@1}]
# time writes a line on a non-zero exit before its figures
set channel [open $times]
lassign [lindex [split [string trim [read $channel]] \n] end] user system wall
close $channel
puts "user_s = $user"
puts "system_s = $system"
puts "wall_s = $wall"
puts "output in [file join $out output]"
exit $failed
