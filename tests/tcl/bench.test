source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set driver [file join $root tcl bench.tcl]

# the driver as signoff starts it, with these SIGNOFF_ variables, as {exit-code output}
proc drive {bench variables} {
    global driver
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $variables
    try {
        set failed [catch {exec [info nameofexecutable] $driver $bench 2>@1} output options]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
    set code [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code $output]
}

test bench-1.1 {no corner to run exits non-zero} -body {
    lindex [drive ota {}] 0
} -result 1

test bench-1.2 {a bench with no report procedure exits non-zero} -body {
    set folder [file join $scratch unknown]
    lassign [drive no_such_bench [list SIGNOFF_HEADER $folder/h SIGNOFF_NETLIST $folder/n SIGNOFF_DIR $folder]] code output
    list $code [string match "*no report procedure for bench 'no_such_bench'*" $output]
} -result {1 1}

test bench-1.3 {a failed simulation exits non-zero} -constraints ngspice -body {
    set header [writeScratch header.spice ".include /ulura/no/such/models.spice\n.temp 27\n.param vdd=1.5\n"]
    set netlist [writeScratch cells.spice "* the leaves come from the schematics\n"]
    lassign [drive channel [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR [file join $scratch failing]]] code output
    list $code [regexp {found no plausible operating point|spice: } $output]
} -result {1 1}

test bench-2.1 {the flatten top is the preamble's channel instance} -body {
    source $driver
    bench::channel_line
} -match glob -result {x* ulura_channel}

test bench-2.2 {the channel instance stands in one file} -body {
    set found {}
    foreach path [glob -directory [file join $root benches] *.sp *.spice] {
        set channel [open $path]
        if {[regexp -line -nocase {^x\S*\s.*\sulura_channel\s*$} [read $channel]]} {
            lappend found [file tail $path]
        }
        close $channel
    }
    set found
} -result preamble.spice

file delete -force $scratch
cleanupTests
