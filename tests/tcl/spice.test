source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set divider "divider\nv1 a 0 1.5\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nprint v(b)\n.endc\n.end\n"

test spice-1.1 {tiny deck runs and its value is read} -constraints ngspice -body {
    set output [spice::run $scratch $divider]
    set values [dve::parse $output]
    near [dict get $values v(b)] 1.0 1e-6
} -result 1

test spice-1.2 {one thread} -constraints ngspice -body {
    spice::run $scratch $divider
    set channel [open [file join $scratch .spiceinit] r]
    set text [read $channel]
    close $channel
    string match *num_threads=1* $text
} -result 1

test spice-2.1 {broken deck fails} -constraints ngspice -body {
    spice::run $scratch "broken\nv1 a 0 1\nx1 a b nothing\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result {spice: *}

test spice-2.2 {missing vector voids a run that exits normally} -constraints ngspice -body {
    spice::run $scratch "missing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
} -returnCodes error -match glob -result {spice: *}

test spice-2.3 {missing program} -body {
    spice::run $scratch $divider -ngspice ulura_no_such_program
} -returnCodes error -match glob -result {spice: cannot run*}

file delete -force $scratch
cleanupTests
