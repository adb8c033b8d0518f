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

# the retries of a step whose session fails, with the batch runner standing in for ngspice:
# every attempt's extra lines are recorded, and an attempt passes when it holds the lines given
proc retries {nodeset mismatch passing} {
    global scratch
    source $::driver
    namespace eval bench {
        variable name test
        variable upper {}
        variable watched {main {outp}}
        variable bodies {main {{.param code=8}}}
        variable vectors {}
        variable conditions {vdd 1.5 temp 27}
    }
    set bench::folder [file join $scratch retries]
    file delete -force $bench::folder
    file mkdir $bench::folder
    set bench::header [writeScratch retries/header.spice \
        ".param MC_MM_SWITCH=$mismatch\n.temp 27\n.param vdd=1.5\n"]
    set bench::nodesets [expr {$nodeset ? {main {{.nodeset v(outp)=0.6}}} : {}}]
    set ::env(SIGNOFF_NETLIST) $bench::header
    set ::tried {}
    set ::passing $passing
    proc bench::in_session {step} {
        error "the session failed"
    }
    proc spice::run {folder deck args} {
        set extra [lmap line [split $deck \n] {
            if {![regexp {^\.(nodeset|option gminsteps)} $line]} continue
            set line
        }]
        set nominal [regexp {nominal_} $deck]
        lappend ::tried [list $nominal $extra]
        if {$nominal || $extra eq $::passing} {
            regexp -line {^print all > (\S+)$} $deck -> state
            set channel [open [file join $folder $state] w]
            puts $channel "outp = 6.000000e-01"
            close $channel
            return "v(outp) = 6.000000e-01"
        }
        error "spice: no convergence"
    }
    catch {bench::simulate [bench::step final1 main {vdd 1.5 temp 27} 8 1 0 {}]} result
    return $::tried
}

test bench-3.1 {with no nodeset remembered, a failed session is retried with source stepping} -body {
    retries 0 0 {{.option gminsteps=0}}
} -result {{0 {{.option gminsteps=0}}}}

test bench-3.2 {with a nodeset, the retries take it, then source stepping, then both} -body {
    retries 1 0 none
} -result {{0 {{.nodeset v(outp)=0.6}}} {0 {{.option gminsteps=0}}} {0 {{.nodeset v(outp)=0.6} {.option gminsteps=0}}}}

test bench-3.3 {a mismatch sample that fails every method borrows the nominal circuit's nodes once} -body {
    lrange [retries 0 1 none] 1 end
} -result {{1 {}} {0 {{.nodeset v(outp)=6.000000e-01}}} {0 {{.nodeset v(outp)=6.000000e-01} {.option gminsteps=0}}}}

file delete -force $scratch
cleanupTests
