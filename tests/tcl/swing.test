source [file join [file dirname [info script]] helpers.tcl]
source [file join $root tcl swing.tcl]
namespace import tcltest::*

# output points every 25 mV out to 0.5 V, with the gain from a command of the target
proc outputLines {gain {from -0.5} {to 0.5}} {
    set lines {}
    for {set k [expr {int(round($from / 0.025))}]} {$k * 0.025 <= $to + 1e-9} {incr k} {
        set target [expr {$k * 0.025}]
        lappend lines [format "point output %.6g %.6g 1 %.6g" $target [{*}$gain $target] $target]
    }
    return $lines
}

# input points every 10 mV across vcm +- 150 mV, tail drop falling 1 V per V
proc inputLines {vcm low high {from -0.15} {to 0.15}} {
    set lines [list "bias vcm $vcm"]
    for {set k [expr {int(round($from / 0.01))}]} {$k * 0.01 <= $to + 1e-9} {incr k} {
        set level [expr {$vcm + $k * 0.01}]
        set gain [expr {$level >= $low - 1e-9 && $level <= $high + 1e-9 ? 92.0 : 60.0}]
        lappend lines [format "point input %.6g %.6g 1 0 %.6g 2.15 2.16" $level $gain [expr {0.45 - $k * 0.01}]]
    }
    return $lines
}

# 90 dB at zero, 70 dB at +0.31 V and at -0.21 V
proc lopsided {v} {
    set corner [expr {$v >= 0 ? 0.31 : 0.21}]
    expr {90.0 - 20.0 * ($v / $corner) ** 2}
}

proc flat {level v} {
    return $level
}

proc rounded {result} {
    dict map {name value} $result {format %.4f $value}
}

set inputs [inputLines 0.6 0.48 0.68]

test swing-1.1 {asymmetric curve of known range} -body {
    rounded [swing::figures [swing::parse [join [concat [outputLines lopsided] $inputs] \n]]]
} -result {swing_vpp 0.5000 swing_high_v 0.3000 swing_low_v -0.2000 gain_zero_db 90.0000 input_low_v 0.4800 input_high_v 0.6800 tail_headroom_v 0.4000}

test swing-1.2 {the same curve in reverse order, with log lines between} -body {
    set lines [concat [lreverse $inputs] [list "Doing analysis at TEMP = 27.000000" ""] [lreverse [outputLines lopsided]]]
    rounded [swing::figures [swing::parse [join $lines \n]]]
} -result {swing_vpp 0.5000 swing_high_v 0.3000 swing_low_v -0.2000 gain_zero_db 90.0000 input_low_v 0.4800 input_high_v 0.6800 tail_headroom_v 0.4000}

test swing-1.3 {a gain that recovers past a miss does not extend the range} -body {
    set lines [lmap line [outputLines {flat 80}] {
        if {[lindex $line 2] == 0.35} {
            set line "point output 0.35 65 1 0.35"
        }
        set line
    }]
    dict get [swing::figures [swing::parse [join [concat $lines $inputs] \n]]] swing_high_v
} -result 0.325

test swing-1.4 {an output the servo did not reach, or an inverted gain, ends the range} -body {
    set lines [lmap line [outputLines {flat 80}] {
        switch -- [lindex $line 2] {
            0.2 {set line "point output 0.2 80 1 0.195"}
            -0.1 {set line "point output -0.1 80 -1 -0.1"}
        }
        set line
    }]
    set result [swing::figures [swing::parse [join [concat $lines $inputs] \n]]]
    list [dict get $result swing_high_v] [dict get $result swing_low_v]
} -result {0.175 -0.075}

test swing-1.5 {the tail is read at its least drop within vcm +- 50 mV} -body {
    set lines [lmap line $inputs {
        if {[lindex $line 2] == 0.63} {
            set line "point input 0.63 92 1 0 0.31 2.15 2.16"
        }
        set line
    }]
    format %.2f [dict get [swing::figures [swing::parse [join [concat [outputLines lopsided] $lines] \n]]] tail_headroom_v]
} -result 0.31

test swing-2.1 {a curve that misses at zero output fails} -body {
    swing::figures [swing::parse [join [concat [outputLines {flat 65}] $inputs] \n]]
} -returnCodes error -match glob -result {swing: the output sweep misses 70* dB at its centre*}

test swing-2.2 {an input sweep that misses at vcm fails} -body {
    swing::figures [swing::parse [join [concat [outputLines lopsided] [inputLines 0.6 0.61 0.7]] \n]]
} -returnCodes error -match glob -result {swing: the input sweep misses 70* dB at its centre*}

test swing-2.3 {no output point at zero} -body {
    swing::figures [swing::parse [join [concat [outputLines lopsided 0.025 0.5] $inputs] \n]]
} -returnCodes error -match glob -result {swing: no output point at 0*}

test swing-2.4 {an input sweep short of vcm + 50 mV} -body {
    swing::figures [swing::parse [join [concat [outputLines lopsided] [inputLines 0.6 0.48 0.68 -0.15 0.04]] \n]]
} -returnCodes error -match glob -result {swing: the input sweep has no point at vcm + 50 mV}

test swing-3.1 {empty text} -body {
    swing::parse ""
} -returnCodes error -result {swing: no output points}

test swing-3.2 {no input points} -body {
    swing::parse [join [outputLines lopsided] \n]
} -returnCodes error -result {swing: no input points}

test swing-3.3 {no bias line} -body {
    swing::parse [join [concat [outputLines lopsided] [lrange $inputs 1 end]] \n]
} -returnCodes error -match glob -result {swing: no bias line*}

test swing-3.4 {a value that is not a number} -body {
    swing::parse [join [concat [list "point output 0.1 nan 1 0.1"] $inputs] \n]
} -returnCodes error -result {swing: line 1: 'nan' is not a number}

test swing-3.5 {a short point line} -body {
    swing::parse [join [concat [list "point output 0.1 92.5"] $inputs] \n]
} -returnCodes error -result {swing: line 1: output point has 2 values, not 4}

test swing-3.6 {an unknown sweep} -body {
    swing::parse [join [concat [list "point outptu 0.1 92.5 1 0.1"] $inputs] \n]
} -returnCodes error -result {swing: line 1: unknown sweep 'outptu'}

test swing-3.7 {a garbled bias line} -body {
    swing::parse [join [concat [outputLines lopsided] [list "bias vcm"] [lrange $inputs 1 end]] \n]
} -returnCodes error -match glob -result {swing: line * garbled bias line*}

test swing-3.8 {a point with no plausible operating point} -body {
    set lines [concat [outputLines lopsided 0 0.2] [list "failed output -0.025"] $inputs]
    swing::figures [swing::parse [join $lines \n]]
} -returnCodes error -result {swing: line 10: no plausible operating point for the output point at -0.025}

test swing-3.9 {the same output point twice} -body {
    set lines [concat [outputLines lopsided] [list "point output 0.1 85 1 0.1"] $inputs]
    swing::figures [swing::parse [join $lines \n]]
} -returnCodes error -match glob -result {swing: two output points at 0.1}

cleanupTests
