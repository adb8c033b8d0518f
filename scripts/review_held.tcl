#!/usr/bin/env tclsh
# usage: tclsh scripts/review_held.tcl crossings|endcodes
# design-review runs longer than CI, written to doc/review/NAME.txt with their failures
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set mode [lindex $argv 0]

proc run {args} {
    set failed [catch {exec {*}$args 2>@1} output]
    return [list $failed $output]
}

proc sim {config bench corner out args} {
    global report
    lassign [run signoff sim $config $bench --corner $corner --samples 0 {*}$args --out $out] failed output
    lappend report "" "== signoff sim $bench --corner $corner $args (exit $failed)" $output
}

set report [list "written by scripts/review_held.tcl $mode"]
switch -- $mode {
    crossings {
        # each block's shortest bench at the supply and temperature crossings that the
        # corners leave out; the passives-opposite corners are in the sign-off itself
        foreach bench {channel loop steps startup noise cmrr power} {
            sim signoff/ulura.toml $bench ss_cold build/review/crossings/$bench/ss --at vdd=1.6
            sim signoff/ulura.toml $bench ff_hot build/review/crossings/$bench/ff --at vdd=1.3
        }
    }
    endcodes {
        # a planted offset in a copy of the core: the replica mirror input 7 % narrow or wide
        # moves the untrimmed ratio by about 2.5, so the search ends at the bottom or top codes,
        # which are then held over supply and temperature
        foreach {name width} {low 0.585 high 0.675} {
            set folder build/review/endcodes/$name
            file mkdir $folder
            foreach path [glob circuits/*.spice] {
                file copy -force $path $folder
            }
            set channel [open circuits/ota_core.spice]
            set text [read $channel]
            close $channel
            regsub -all {(xm9[pn] \S+ \S+ vdd vdd sky130_fd_pr__pfet_01v8_lvt) w=0\.63} $text "\\1 w=$width" text
            set channel [open $folder/ota_core.spice w]
            puts -nonewline $channel $text
            close $channel
            set channel [open signoff/ulura.toml]
            set config [read $channel]
            close $channel
            regsub -all {circuits/} $config "$folder/" config
            regsub -all -line {^layout = .*$} $config {} config
            regsub {include = "signoff/ulura.limits.toml"} $config "include = \"signoff/ulura.limits.toml\"\nname = \"endcodes_$name\"" config
            set channel [open $folder.toml w]
            puts -nonewline $channel $config
            close $channel
            sim $folder.toml ota tt $folder/tt --at vdd=1.3,1.6 --at temp=0,70
            sim $folder.toml ota ss_cold $folder/ss --at vdd=1.3,1.6 --at temp=0,70
            sim $folder.toml ota ff_hot $folder/ff --at vdd=1.3,1.6 --at temp=0,70
        }
    }
    default {
        puts stderr "usage: tclsh scripts/review_held.tcl crossings|endcodes"
        exit 2
    }
}

file mkdir doc/review
set channel [open doc/review/$mode.txt w]
puts $channel [join $report \n]
close $channel
puts "wrote doc/review/$mode.txt"
