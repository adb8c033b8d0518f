source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc sweep {from to perDecade} {
    set list {}
    set count [expr {int(round(log10($to / $from) * $perDecade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend list [expr {$from * pow(10, double($k) / $perDecade)}]
    }
    return $list
}

# gain times the zeros over the poles, each a real frequency in Hz
proc rational {frequencies gain zeros poles} {
    lmap f $frequencies {
        set value [list $gain 0.0]
        foreach z $zeros {
            set value [loop::Mul $value [list 1.0 [expr {$f / $z}]]]
        }
        foreach p $poles {
            set value [loop::Div $value [list 1.0 [expr {$f / $p}]]]
        }
        set value
    }
}

set frequencies [sweep 0.1 1e9 40]

# two poles, 1 Hz and 100 kHz, 1e5 at dc: near the crossing the loop is an
# integrator of 100 kHz unity gain with a pole at 100 kHz, so the crossing is at
# 100 kHz times sqrt((sqrt(5) - 1) / 2) = 78.6 kHz and the margin 90 - atan(0.786) = 51.8
test loop-1.1 {two-pole loop of known margin} -body {
    set result [loop::margin $frequencies [rational $frequencies 1e5 {} {1 1e5}]]
    list [format %.1f [dict get $result pm_deg]] [format %.1f [expr {[dict get $result f_cross_hz] / 1e3}]] \
        [dict get $result sign] [format %.0f [dict get $result dc_gain_db]]
} -result {51.8 78.6 1 100}

# three poles at 1 Hz take the phase to -270 degrees, two zeros at 1 kHz bring it back
# to -90, and the crossing near 786 kHz meets one more pole at 1 MHz: the same
# margin as above, although the wrapped phase passes -180 twice on the way
test loop-1.2 {phase through -180 twice, conditionally stable} -body {
    set gains [rational $frequencies 1e12 {1e3 1e3} {1 1 1 1e6}]
    set result [loop::margin $frequencies $gains]
    list [format %.1f [dict get $result pm_deg]] [llength [dict get $result crossings]] \
        [expr {[tcl::mathfunc::min {*}[dict get $result phases]] < -180}]
} -result {51.7 1 1}

# one pole at 1 Hz and two at 10 kHz, crossing where the phase is -235 degrees:
# a wrapped phase reads +125 there, and 180 minus its size would print 55
test loop-1.3 {phase below -180 at the crossing fails} -body {
    set crossing [expr {1e4 * tan(72.5 * acos(-1) / 180)}]
    set gain [expr {$crossing * (1 + pow($crossing / 1e4, 2))}]
    set result [loop::margin $frequencies [rational $frequencies $gain {} {1 1e4 1e4}]]
    list [format %.0f [dict get $result pm_deg]] [expr {[dict get $result pm_deg] < 0}]
} -result {-55 1}

test loop-1.4 {negative gain at dc is positive feedback and has no margin} -body {
    set result [loop::margin $frequencies [rational $frequencies -1e3 {} {1e3}]]
    list [dict get $result sign] [expr {[dict get $result pm_deg] <= 0}]
} -result {-1 1}

# an over-cancelled amplifier has a right-half-plane pole: -100 / (1 - s / 10 Hz) starts at
# -180 degrees and rises to -91 at its crossing near 1 kHz, so a margin read at the crossing
# alone would be 89 degrees while the loop latches
test loop-1.8 {negative at dc, right-half-plane pole, fails} -body {
    set gains [lmap f $frequencies {
        loop::Div [list -100.0 0.0] [list 1.0 [expr {-$f / 10.0}]]
    }]
    set result [loop::margin $frequencies $gains]
    set crossing [lindex [dict get $result crossings] 0]
    list [dict get $result sign] [expr {[dict get $result pm_deg] <= 0}] [format %.0f [lindex $crossing 1]]
} -result {-1 1 89}

test loop-1.5 {a loop below unity everywhere is an error} -body {
    loop::margin $frequencies [rational $frequencies 0.5 {} {1e3}]
} -returnCodes error -match glob -result {loop: the loop gain never crosses unity*}

# three crossings each way, the worst last (margins 80, 55, 45) and then first (25, 80, 80)
set points {1 10 100 1000}
set five {1 10 100 1000 10000}
proc polar {magnitude degrees} {
    set r [expr {$degrees * acos(-1) / 180}]
    list [expr {$magnitude * cos($r)}] [expr {$magnitude * sin($r)}]
}
test loop-1.6 {worst crossing, in both orders} -body {
    set forward [list [polar 2 -90] [polar 0.5 -110] [polar 2 -140] [polar 0.5 -130]]
    set first [loop::margin $points $forward]
    set backward [list [polar 2 -80] [polar 0.5 -230] [polar 0.5 -100] [polar 2 -100] [polar 0.5 -100]]
    set second [loop::margin $five $backward]
    list [format %.0f [dict get $first pm_deg]] [format %.0f [dict get $second pm_deg]] \
        [llength [dict get $first crossings]]
} -result {45 25 3}

test loop-1.7 {unequal lengths} -body {
    loop::margin {1 2 3} [list {1 0} {2 0}]
} -returnCodes error -match glob -result {loop: 3 frequencies against 2 gains}

# Tian's formula on a unilateral loop in closed form: a transconductance G from the
# load side into the driving side, Ya on the driving side, Yb on the load side.
# the true loop gain is G / (Ya + Yb)
test loop-2.1 {double injection, closed form} -body {
    lassign {2e-3 1e-4 5e-5} g ya yb
    set s [expr {$ya + $yb + $g}]
    set v1 [list [expr {-($yb + $g) / $s}] 0]
    set i1 [list [expr {-$yb * $ya / $s}] 0]
    set v2 [list [expr {1 / $s}] 0]
    set i2 [list [expr {-$yb / $s}] 0]
    set gain [loop::tian $v1 $i1 $v2 $i2]
    list [near [lindex $gain 0] [expr {$g / ($ya + $yb)}]] [lindex $gain 1]
} -result {1 0.0}

# a bilateral load on the load side: the double injection must give the return ratio
# of the loop's one source, which a copy of the circuit measures by driving that source
test loop-2.2 {double injection in ngspice against the return ratio} -constraints ngspice -body {
    set channel [open [file join $cases loop_bilateral.sp]]
    set deck [read $channel]
    close $channel
    spice::run $scratch $deck
    set voltage [loop::read_table [file join $scratch voltage.dat] {v i ratio}]
    set current [loop::read_table [file join $scratch current.dat] {v i}]
    set worst 0
    foreach v1 [dict get $voltage v] i1 [dict get $voltage i] v2 [dict get $current v] \
            i2 [dict get $current i] ratio [dict get $voltage ratio] {
        set gain [loop::tian $v1 $i1 $v2 $i2]
        set error [expr {hypot([lindex $gain 0] - [lindex $ratio 0], [lindex $gain 1] - [lindex $ratio 1])
            / hypot(1e-12 + [lindex $ratio 0], [lindex $ratio 1])}]
        set worst [expr {max($worst, $error)}]
    }
    list [llength [dict get $voltage frequency]] [expr {$worst < 1e-4}]
} -result {71 1}

test loop-3.1 {missing table} -body {
    loop::read_table [file join $scratch nothing.dat] {v}
} -returnCodes error -match glob -result {loop: cannot read*}

test loop-3.2 {garbled table} -body {
    set path [writeScratch garbled.dat "1.0 2.0 3.0\n2.0 nan 1.0\n"]
    loop::read_table $path {v}
} -returnCodes error -match glob -result {loop: *is not a number}

test loop-3.3 {short row} -body {
    set path [writeScratch short.dat "1.0 2.0 3.0\n2.0 1.0\n"]
    loop::read_table $path {v}
} -returnCodes error -match glob -result {loop: *has 2 columns, not 3}

file delete -force $scratch
cleanupTests
