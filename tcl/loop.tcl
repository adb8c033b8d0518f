package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]

namespace eval loop {
    namespace export read_table tian margin
}

# complex values are {real imaginary} pairs

proc loop::Mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::Div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "loop: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc loop::Add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loop::Scale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

# wrdata columns: frequency, then the real and imaginary part of each vector,
# with the frequency repeated before every pair
proc loop::read_table {path names} {
    set table [dict create frequency {}]
    foreach name $names {
        dict set table $name {}
    }
    foreach row [spice::read_rows $path [expr {3 * [llength $names]}] loop] {
        set words [lmap word [lindex $row 1] {expr {double($word)}}]
        dict lappend table frequency [lindex $words 0]
        set column 0
        foreach name $names {
            dict lappend table $name [lrange $words $column+1 $column+2]
            incr column 3
        }
    }
    if {[llength [dict get $table frequency]] < 2} {
        error "loop: $path holds no sweep"
    }
    return $table
}

# Tian's double injection at one break. A series source sets v(load) - v(drive),
# and a shunt source pushes current into the driving side. The first run has the
# voltage source on, the second the current source; v is the driving side's
# voltage and i the current through the series source from the load side.
proc loop::tian {v1 i1 v2 i2} {
    set d [Add [Mul $i1 $v2] [Scale [Mul $v1 $i2] -1]]
    set x [Add [Scale $d 2] [Scale [Add $v1 $i2] -1]]
    Div $x [Add {1 0} [Scale $x -1]]
}

# the phase is unwrapped from the lowest frequency, where a loop with negative
# feedback sits near 0 degrees. a loop gain that is negative there starts at
# -180 degrees, so its margin can never pass
proc loop::margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} {
        error "loop: [llength $frequencies] frequencies against [llength $gains] gains"
    }
    set phases {}
    set magnitudes {}
    set previous {}
    foreach gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "loop: loop gain is zero"
        }
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$previous eq ""} {
            if {$phase > 0 && $re < 0} {
                set phase [expr {$phase - 360}]
            }
        } else {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend phases $phase
        lappend magnitudes $magnitude
        set previous $phase
    }

    set crossings {}
    for {set k 1} {$k < [llength $gains]} {incr k} {
        set m0 [lindex $magnitudes $k-1]
        set m1 [lindex $magnitudes $k]
        if {($m0 - 1) * ($m1 - 1) > 0 || $m0 == $m1} {
            continue
        }
        if {$m1 == 1 && $k + 1 < [llength $gains]} {
            continue
        }
        # log-linear between the two points
        set f0 [lindex $frequencies $k-1]
        set f1 [lindex $frequencies $k]
        set share [expr {log($m0) / (log($m0) - log($m1))}]
        set f [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        set p [expr {[lindex $phases $k-1] + $share * ([lindex $phases $k] - [lindex $phases $k-1])}]
        lappend crossings [list $f [expr {180 + $p}]]
    }
    if {![llength $crossings]} {
        error "loop: the loop gain never crosses unity ([format %.3g [lindex $magnitudes 0]] to [format %.3g [lindex $magnitudes end]])"
    }
    # a negative loop gain above unity at the lowest frequency is positive feedback and
    # latches, so it counts as a crossing with no margin at all
    set first [lindex $gains 0]
    if {[lindex $first 0] < 0 && [lindex $magnitudes 0] > 1} {
        lappend crossings [list [lindex $frequencies 0] 0.0]
    }
    set worst [lindex [lsort -real -index 1 $crossings] 0]
    return [dict create pm_deg [lindex $worst 1] f_cross_hz [lindex $worst 0] \
        crossings $crossings sign [expr {[lindex $first 0] > 0 ? 1 : -1}] \
        dc_gain_db [expr {20 * log10([lindex $magnitudes 0])}] phases $phases]
}
