package require Tcl 8.6

namespace eval swing {
    namespace export parse figures
    variable fields {output {target gain_db sign output} input {vcm_in gain_db sign output tail_v eap_db ean_db}}
}

proc swing::Number {word number} {
    if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
        error "swing: line $number: '$word' is not a number"
    }
    return [expr {double($word)}]
}

# point, failed and bias lines, as printed by benches/swing.sp
proc swing::parse {text {required {output input}}} {
    variable fields
    set result [dict create output {} input {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -exact -- [lindex $words 0] {
            point {
                set kind [lindex $words 1]
                if {![dict exists $fields $kind]} {
                    error "swing: line $number: unknown sweep '$kind'"
                }
                set names [dict get $fields $kind]
                if {[llength $words] != [llength $names] + 2} {
                    error "swing: line $number: $kind point has [expr {[llength $words] - 2}] values, not [llength $names]"
                }
                set point {}
                foreach name $names word [lrange $words 2 end] {
                    dict set point $name [Number $word $number]
                }
                if {$kind eq "input"} {
                    dict set point target 0.0
                }
                dict lappend result $kind $point
            }
            failed {
                error "swing: line $number: no plausible operating point for the [lindex $words 1] point at [lindex $words 2]"
            }
            bias {
                if {[llength $words] != 3 || [lindex $words 1] ne "vcm"} {
                    error "swing: line $number: garbled bias line '$line'"
                }
                if {[dict exists $result vcm]} {
                    error "swing: line $number: a second bias line"
                }
                dict set result vcm [Number [lindex $words 2] $number]
            }
        }
    }
    foreach kind $required {
        if {![llength [dict get $result $kind]]} {
            error "swing: no $kind points"
        }
    }
    if {![dict exists $result vcm]} {
        error "swing: no bias line, so the input sweep has no centre"
    }
    return $result
}

# a point holds when its gain is positive, at least the floor, and the servo
# put the output within a millivolt of where it was sent
proc swing::Holds {point floor} {
    expr {[dict get $point sign] > 0 && [dict get $point gain_db] >= $floor &&
        abs([dict get $point output] - [dict get $point target]) <= 1e-3}
}

# walks outward from the point at the centre and returns the last holding
# coordinate on each side
proc swing::Walk {points key centre floor what} {
    set sorted [lsort -real -index 1 [lmap point $points {
        list $point [dict get $point $key]
    }]]
    set start -1
    set previous {}
    set index 0
    foreach item $sorted {
        set x [lindex $item 1]
        if {$previous ne "" && abs($x - $previous) < 1e-6} {
            error "swing: two $what points at $x"
        }
        if {abs($x - $centre) < 1e-4} {
            set start $index
        }
        set previous $x
        incr index
    }
    if {$start < 0} {
        error "swing: no $what point at [format %.4g $centre]"
    }
    if {![Holds [lindex $sorted $start 0] $floor]} {
        error "swing: the $what sweep misses $floor dB at its centre ([format %.4g $centre])"
    }

    set high $start
    while {$high + 1 < [llength $sorted]} {
        if {![Holds [lindex $sorted $high+1 0] $floor]} {
            break
        }
        incr high
    }
    set low $start
    while {$low > 0} {
        if {![Holds [lindex $sorted $low-1 0] $floor]} {
            break
        }
        incr low -1
    }
    return [list [lindex $sorted $low 1] [lindex $sorted $high 1] [lindex $sorted $start 0]]
}

# the common-mode tone is 100 mVpp, so the tail is read over vcm +- 50 mV
proc swing::figures {parsed {floor 70.0}} {
    lassign [Walk [dict get $parsed output] target 0.0 $floor output] low high zero
    set vcm [dict get $parsed vcm]
    lassign [Walk [dict get $parsed input] vcm_in $vcm $floor input] input_low input_high

    set drops {}
    set reached 0
    foreach point [dict get $parsed input] {
        set offset [expr {[dict get $point vcm_in] - $vcm}]
        if {abs($offset) <= 0.05 + 1e-4} {
            lappend drops [dict get $point tail_v]
        }
        if {abs($offset - 0.05) <= 1e-4} {
            set reached 1
        }
    }
    if {!$reached} {
        error "swing: the input sweep has no point at vcm + 50 mV"
    }

    return [dict create \
        swing_vpp [expr {$high - $low}] \
        swing_high_v $high \
        swing_low_v $low \
        gain_zero_db [dict get $zero gain_db] \
        input_low_v $input_low \
        input_high_v $input_high \
        tail_headroom_v [tcl::mathfunc::min {*}$drops]]
}
