#!/usr/bin/env tclsh
# usage: tclsh scripts/datasheet_table.tcl ?SPEC_FOLDER? ?RUN?
# writes the electrical characteristics of doc/datasheet.md, between its table markers,
# from spec/values.csv of a sign-off run and the rows of signoff/*.toml
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv spec run
if {$spec eq ""} {
    set spec [file join $root build signoff ulura spec]
}
if {$run eq ""} {
    set run "signoff run signoff/ulura.toml"
}

proc fail {message} {
    puts stderr "datasheet_table.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# name, min, max, unit and about of every [[spec]] row
proc rows {paths} {
    set found {}
    foreach path $paths {
        set current {}
        set inside 0
        foreach line [split [slurp $path] \n] {
            if {[regexp {^\s*\[} $line]} {
                set inside [regexp {^\s*\[\[spec\]\]\s*$} $line]
                set current {}
            } elseif {!$inside} {
                continue
            } elseif {[regexp {^\s*(name|unit|about)\s*=\s*"(.*)"\s*$} $line -> key value]} {
                dict set current $key $value
            } elseif {[regexp {^\s*(min|max)\s*=\s*(\S+)\s*$} $line -> key value]} {
                dict set current $key $value
            }
            if {$inside && [dict exists $current name]} {
                dict set found [dict get $current name] $current
            }
        }
    }
    return $found
}

# the rows shown, each with its source: the OTA rows are taken on the extracted core, the
# channel rows on the channel with that core, and the model rows on the model
set shown {
    ota_gain core ota_gain_untrimmed core ota_gain_held core under_cancel core
    midband_gain channel highpass_corner channel lowpass_corner channel input_noise channel
    cmrr_50hz channel phase_margin channel dve_loop_margin channel cmfb_loop_margin channel settle_phase_margin channel
    power channel bias_startup channel startup_common_mode channel function channel
    differential_overshoot channel settle_baseline channel tail_headroom channel
    output_common_mode_spread channel full_gain_swing core model_midband model model_agreement model thd_model model
    input_noise_held channel recovery_differential channel recovery_common_mode channel recovery_supply channel
    settle_pulse_closure channel settle_pulse_baseline channel settle_pulse_gain channel
    loose_electrode_interval channel loose_electrode_flag channel release_tail channel release_gain channel
    overload_in_range channel overload_in_range_samples channel function_no_flag channel
    startup_input_split channel ramp_input_split channel
}
set sources {core "extracted core" channel "channel, extracted core" model "model"}

set limits [rows [list [file join $root signoff ulura.limits.toml] [file join $root signoff ulura.toml]]]
set values {}
set number 0
foreach line [split [string trim [slurp [file join $spec values.csv]]] \n] {
    incr number
    if {$number == 1} {
        continue
    }
    set fields [split $line ,]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
        fail "values.csv line $number is garbled: '$line'"
    }
    lassign $fields name where value
    dict lappend values $name [list $where $value]
}

proc number {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc median {list} {
    set sorted [lsort -real $list]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}
}

set lines [list "| Parameter | Min | Typ | Max | Limit | Unit | Runs | From |" "|---|---|---|---|---|---|---|---|"]
foreach {name source} $shown {
    if {![dict exists $limits $name]} {
        fail "no row $name in the configuration"
    }
    if {![dict exists $values $name]} {
        fail "no values for row $name in values.csv"
    }
    set row [dict get $limits $name]
    set all [lmap pair [dict get $values $name] {lindex $pair 1}]
    set typical [lmap pair [dict get $values $name] {
        if {![regexp {^tt( sample \d+)?$} [lindex $pair 0]]} continue
        lindex $pair 1
    }]
    set limit {}
    if {[dict exists $row min]} {
        lappend limit "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend limit "at most [dict get $row max]"
    }
    if {[llength $typical]} {
        set typical [number [median $typical]]
    } else {
        set typical -
    }
    lappend lines [format "| %s | %s | %s | %s | %s | %s | %d | %s |" \
        [dict get $row about] [number [tcl::mathfunc::min {*}$all]] $typical \
        [number [tcl::mathfunc::max {*}$all]] [expr {[llength $limit] ? [join $limit ", "] : "reported"}] \
        [expr {[dict exists $row unit] ? [dict get $row unit] : ""}] [llength $all] [dict get $sources $source]]
}

set sheet [file join $root doc datasheet.md]
set text [slurp $sheet]
set begin "<!-- characteristics: generated by scripts/datasheet_table.tcl, do not edit by hand -->"
set end "<!-- characteristics: end -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    fail "doc/datasheet.md has no characteristics markers"
}
set stamp [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set block "$begin\nFrom `$run` on $stamp. Min and max are over every corner, mismatch sample and held supply and temperature of the row; typ is the median at tt.\n\n[join $lines \n]\n"
set text [string replace $text $first [expr {$last - 1}] $block]
set channel [open $sheet w]
puts -nonewline $channel $text
close $channel
puts "doc/datasheet.md characteristics updated from $spec"
