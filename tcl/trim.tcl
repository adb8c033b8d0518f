package require Tcl 8.6

namespace eval trim {
    namespace export search
}

proc trim::Ratio {command code} {
    set ratio [{*}$command $code]
    if {![string is double -strict $ratio] || [regexp -nocase {nan|inf} $ratio]} {
        error "trim: ratio at code $code is not a number: '$ratio'"
    }
    return [expr {double($ratio)}]
}

proc trim::Target {alpha untrimmed ratio} {
    expr {0.5 - $alpha * abs($untrimmed - $ratio)}
}

# codes already simulated are not run again, so a search costs at most
# five evaluations (code 8, three more bits, and code 0 when no bit holds)
proc trim::search {command args} {
    set options [dict merge {-alpha 0.2} $args]
    if {[dict size $options] != 1} {
        error "trim: unknown option in '$args'"
    }
    set alpha [dict get $options -alpha]

    set ratios [dict create 8 [Ratio $command 8]]
    set steps [list [list 8 [dict get $ratios 8]]]
    set untrimmed [dict get $ratios 8]

    set code 0
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        if {![dict exists $ratios $trial]} {
            dict set ratios $trial [Ratio $command $trial]
            lappend steps [list $trial [dict get $ratios $trial]]
        }
        set ratio [dict get $ratios $trial]
        if {$ratio <= [Target $alpha $untrimmed $ratio]} {
            set code $trial
        }
    }

    if {![dict exists $ratios $code]} {
        dict set ratios $code [Ratio $command $code]
        lappend steps [list $code [dict get $ratios $code]]
    }
    set ratio [dict get $ratios $code]
    set target [Target $alpha $untrimmed $ratio]
    return [dict create code $code ratio $ratio untrimmed $untrimmed target $target \
        out_of_range [expr {$ratio > $target}] steps $steps evaluations [llength $steps]]
}
