source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

namespace eval table {
    variable ratios {}
    variable calls {}
}

proc table::ratio {code} {
    variable ratios
    variable calls
    lappend calls $code
    return [lindex $ratios $code]
}

proc table::search {ratios args} {
    set table::ratios $ratios
    set table::calls {}
    set result [trim::search table::ratio {*}$args]
    dict set result calls $table::calls
    return $result
}

proc linear {offset step} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$offset + $step * $code}}
}

# c = 0.1 code, so c_u = 0.8
# code 8: 0.8 > 0.5, drop; code 4: 0.4 <= 0.5 - 0.2 * 0.4 = 0.42, keep
# code 6: 0.6 > 0.46, drop; code 5: 0.5 > 0.44, drop
test trim-1.1 {search to the middle} -body {
    set result [table::search [linear 0.0 0.1]]
    list [dict get $result code] [dict get $result calls] [near [dict get $result target] 0.42] \
        [dict get $result out_of_range] [near [dict get $result untrimmed] 0.8]
} -result {4 {8 4 6 5} 1 0 1}

# c = 0.6 + 0.05 code: every code from 1 up is rejected, and code 0 at
# 0.6 is still above 0.5 - 0.2 * (1.0 - 0.6) = 0.42
test trim-1.2 {code 0 above its target} -body {
    set result [table::search [linear 0.6 0.05]]
    list [dict get $result code] [dict get $result calls] [dict get $result out_of_range] \
        [near [dict get $result ratio] 0.6] [near [dict get $result target] 0.42]
} -result {0 {8 4 2 1 0} 1 1 1}

# c = -0.5 + 0.05 code: code 15 at 0.25 <= 0.5 - 0.2 * 0.35 = 0.43
test trim-1.3 {every bit kept} -body {
    set result [table::search [linear -0.5 0.05]]
    list [dict get $result code] [dict get $result calls] [dict get $result out_of_range] \
        [lmap step [dict get $result steps] {format "%d %.2f" {*}$step}]
} -result {15 {8 12 14 15} 0 {{8 -0.10} {12 0.10} {14 0.20} {15 0.25}}}

# c_u = 0.9; code 4 at 0.0 and code 6 at 0.3 hold, code 7 at 0.45 is
# above 0.5 - 0.2 * 0.45 = 0.41 but below 0.5
set uneven {-0.9 -0.5 -0.45 -0.1 0.0 0.05 0.3 0.45 0.9 1.2 1.25 1.3 1.6 1.62 1.64 2.0}
test trim-1.4 {unequal steps} -body {
    set result [table::search $uneven]
    list [dict get $result code] [dict get $result calls] [near [dict get $result target] 0.38]
} -result {6 {8 4 6 7} 1}

test trim-1.5 {alpha of zero aims at 0.5} -body {
    set result [table::search $uneven -alpha 0.0]
    list [dict get $result code] [near [dict get $result target] 0.5]
} -result {7 1}

test trim-1.6 {never more than six evaluations} -body {
    set most 0
    foreach ratios [list [linear 0.0 0.1] [linear 0.6 0.05] [linear -0.5 0.05] $uneven [linear 2.0 0.1]] {
        set count [dict get [table::search $ratios] evaluations]
        set most [expr {max($most, $count)}]
    }
    expr {$most <= 6}
} -result 1

test trim-2.1 {ratio that is not a number} -body {
    table::search [lreplace [linear 0.0 0.1] 4 4 nan]
} -returnCodes error -result {trim: ratio at code 4 is not a number: 'nan'}

test trim-2.2 {empty ratio} -body {
    table::search [lreplace [linear 0.0 0.1] 8 8 {}]
} -returnCodes error -result {trim: ratio at code 8 is not a number: ''}

test trim-2.3 {unknown option} -body {
    table::search [linear 0.0 0.1] -beta 1
} -returnCodes error -match glob -result {trim: unknown option*}

cleanupTests
