source [file join [file dirname [info script]] helpers.tcl]
source [file join $root tcl pipe.tcl]
namespace import tcltest::*

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set divider "divider\n.param rv=2k\nv1 a 0 1.5\nr1 a b 1k\nr2 b 0 {rv}\n.end\n"

# a stand-in for ngspice that answers every echo with a value glued to the marker
proc fakeNgspice {name script} {
    set path [writeScratch $name "#!/bin/sh\n$script\n"]
    file attributes $path -permissions 0755
    return $path
}

test pipe-1.1 {known answer from a tiny deck} -constraints ngspice -body {
    set handle [pipe::start $scratch $divider]
    set text [pipe::send $handle {op {print v(b)}}]
    pipe::stop $handle
    near [dict get [dve::parse $text] v(b)] 1.0 1e-6
} -result 1

test pipe-1.2 {the process keeps its circuit: alterparam and reset read it again} -constraints ngspice -body {
    set handle [pipe::start $scratch $divider]
    set first [dict get [dve::parse [pipe::send $handle {op {print v(b)}}]] v(b)]
    set second [dict get [dve::parse [pipe::send $handle {{alterparam rv=1k} reset op {print v(b)}}]] v(b)]
    pipe::stop $handle
    list [near $first 1.0 1e-6] [near $second 0.75 1e-6]
} -result {1 1}

test pipe-1.3 {a block is sent whole and answered in one piece} -constraints ngspice -body {
    set handle [pipe::start $scratch $divider]
    set text [pipe::send $handle {{foreach x 1 2} {echo loop $x} end {echo after}}]
    pipe::stop $handle
    regexp -all -inline -line {^(?:loop \d|after)$} $text
} -result {{loop 1} {loop 2} after}

test pipe-1.4 {one thread} -constraints ngspice -body {
    pipe::stop [pipe::start $scratch $divider]
    set channel [open [file join $scratch .spiceinit]]
    set text [read $channel]
    close $channel
    string match *num_threads=1* $text
} -result 1

test pipe-2.1 {an ngspice error fails the statement} -constraints ngspice -body {
    set handle [pipe::start $scratch $divider]
    try {
        pipe::send $handle {op {print v(nowhere)}}
    } finally {
        pipe::stop $handle
    }
} -returnCodes error -match glob -result {spice: *not available*}

test pipe-2.2 {an unknown command fails} -constraints ngspice -body {
    set handle [pipe::start $scratch $divider]
    try {
        pipe::send $handle {{tarn 1u 1m}}
    } finally {
        pipe::stop $handle
    }
} -returnCodes error -match glob -result {spice: *no such command*}

test pipe-2.3 {a deck that does not read fails at the start} -constraints ngspice -body {
    pipe::start $scratch "broken\nv1 a 0 1\nx1 a b nothing\n.end\n"
} -returnCodes error -match glob -result {spice: *unknown subckt*}

test pipe-2.4 {missing ngspice} -body {
    pipe::start $scratch $divider -ngspice ulura_no_such_program
} -returnCodes error -result {pipe: cannot run ulura_no_such_program: it is not on PATH}

test pipe-2.5 {garbled output: the marker inside another line} -body {
    set fake [fakeNgspice garbled.sh {while read line; do
  case "$line" in
    echo*) printf 'v(b) = 1.0%s\n' "${line#echo }";;
    quit) exit 0;;
  esac
done}]
    pipe::start $scratch $divider -ngspice $fake
} -returnCodes error -match glob -result {pipe: garbled answer*}

test pipe-2.6 {a process that ends before its answer fails} -body {
    set fake [fakeNgspice ending.sh {read line; echo "half an answer"; exit 0}]
    pipe::start $scratch $divider -ngspice $fake
} -returnCodes error -match glob -result {pipe: ngspice ended before it read its deck*half an answer*}

test pipe-2.7 {an operating point found by ngspice's transient fallback voids the answer} -body {
    set fake [fakeNgspice fallback.sh {while read line; do
  case "$line" in
    echo*) echo "Transient op finished successfully"; echo "${line#echo }";;
    quit) exit 0;;
  esac
done}]
    pipe::start $scratch $divider -ngspice $fake
} -returnCodes error -match glob -result {spice: *Transient op finished*}

test pipe-2.8 {a block with no end is refused before it is sent} -body {
    pipe::statements {{foreach x 1 2} {echo $x}}
} -returnCodes error -match glob -result {pipe: a block has no end*}

test pipe-3.1 {statements: one a line, blocks whole, comments left out} -body {
    pipe::statements {op {* a comment} {while k < 2} {if k eq 1} {echo one} else {echo other} end {let k = k + 1} end {print k}}
} -result {op {while k < 2
if k eq 1
echo one
else
echo other
end
let k = k + 1
end} {print k}}

file delete -force $scratch
cleanupTests
