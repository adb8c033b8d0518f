package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]

namespace eval noise {
    namespace export read_density band_rms band_uvrms
}

# wrdata of one real vector: frequency in Hz, then density in V/rtHz
proc noise::read_density {path} {
    set frequencies {}
    set densities {}
    foreach row [spice::read_rows $path 2 noise] {
        lassign $row number words
        lassign $words frequency density
        if {$frequency <= 0 || $density <= 0} {
            error "noise: $path line $number: frequency and density must be positive"
        }
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "noise: $path line $number: frequency $frequency does not increase"
        }
        lappend frequencies [expr {double($frequency)}]
        lappend densities [expr {double($density)}]
    }
    if {[llength $frequencies] < 2} {
        error "noise: $path holds [llength $frequencies] points, at least 2 needed"
    }
    return [dict create frequency $frequencies density $densities]
}

# integral of p(f) = p1 (f / f1)^b from low to high, written so that b = -1 (1/f power)
# and a nearly flat segment need no special case beyond the series
proc noise::Segment {f1 p1 b low high} {
    set span [expr {log($high / $low)}]
    set start [expr {$p1 * pow($low / $f1, $b) * $low}]
    set c [expr {($b + 1.0) * $span}]
    if {abs($c) < 1e-6} {
        return [expr {$start * $span * (1.0 + $c / 2.0 + $c * $c / 6.0)}]
    }
    return [expr {$start * (exp($c) - 1.0) / $c * $span}]
}

# rms in V over exactly low to high. The power density is taken as a power law between
# neighbouring points (a straight line in log-log), which is exact for a flat or 1/f density
# and is also how ngspice integrates its own totals. The grid must reach both band edges,
# because extrapolating the density past the sweep would hide a short sweep.
proc noise::band_rms {frequencies densities low high} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise: [llength $frequencies] frequencies against [llength $densities] densities"
    }
    if {!($low > 0 && $high > $low)} {
        error "noise: band $low Hz to $high Hz is empty or not positive"
    }
    if {[lindex $frequencies 0] > $low} {
        error "noise: the sweep starts at [lindex $frequencies 0] Hz, above the band edge $low Hz"
    }
    if {[lindex $frequencies end] < $high} {
        error "noise: the sweep ends at [lindex $frequencies end] Hz, below the band edge $high Hz"
    }

    set power 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        if {!($f2 > $f1)} {
            error "noise: frequency $f2 does not increase after $f1"
        }
        if {!($d1 > 0 && $d2 > 0)} {
            error "noise: density at $f1 Hz or $f2 Hz is not positive"
        }
        set from [expr {max($f1, $low)}]
        set to [expr {min($f2, $high)}]
        if {$to <= $from} {
            continue
        }
        set b [expr {2.0 * log($d2 / $d1) / log($f2 / $f1)}]
        set power [expr {$power + [Segment $f1 [expr {$d1 * $d1}] $b $from $to]}]
    }
    return [expr {sqrt($power)}]
}

proc noise::band_uvrms {path {low 1.0} {high 5000.0}} {
    set table [read_density $path]
    return [expr {1e6 * [band_rms [dict get $table frequency] [dict get $table density] $low $high]}]
}
