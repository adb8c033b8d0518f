package require Tcl 8.6

namespace eval model {
    namespace export transfer write run check
    variable keys {cin cf cp rf gm cl a0}
    variable printed {gain_db formula_gain_db f_hp_hz f_lp_hz thd_db}
}

# the output points of the swing sweep that the servo held with a positive gain, as
# {output gain} pairs in rising output, the gain as a ratio
proc model::transfer {points} {
    set table {}
    set previous {}
    foreach item [lsort -real -index 1 [lmap point $points {list $point [dict get $point output]}]] {
        lassign $item point output
        if {[dict get $point sign] <= 0 || abs($output - [dict get $point target]) > 1e-3} {
            continue
        }
        if {$previous ne "" && $output - $previous < 1e-6} {
            error "model: two transfer points at output $output"
        }
        lappend table [list $output [expr {10.0 ** ([dict get $point gain_db] / 20.0)}]]
        set previous $output
    }
    if {[llength $table] < 3} {
        error "model: the swing sweep held [llength $table] output points, at least 3 needed"
    }
    return $table
}

proc model::write {path title values table} {
    variable keys
    set lines [list "# $title"]
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "model: no figure for parameter $key"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model: parameter $key is '$value'"
        }
        lappend lines [format "%s %.9g" $key $value]
    }
    foreach pair $table {
        lappend lines [format "transfer %.6g %.6g" {*}$pair]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# compiles the model with its measuring top and runs it on a parameter file
proc model::run {folder sources params args} {
    variable printed
    set binary [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} output]} {
        error "model: iverilog failed: $output"
    }
    if {[catch {exec vvp -n $binary +params=$params {*}$args 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> name value] && $name in $printed} {
            if {![string is double -strict $value]} {
                error "model: $name is '$value'"
            }
            dict set found $name $value
        }
    }
    foreach name $printed {
        if {![dict exists $found $name]} {
            error "model: the model printed no $name\n$output"
        }
    }
    return $found
}

# the model's own testbench on a parameter file, as the number of checks that passed
proc model::check {folder sources params} {
    set binary [file join $folder testbench.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} output]} {
        error "model: iverilog failed on the testbench: $output"
    }
    if {[catch {exec vvp -n $binary +params=$params 2>@1} output]} {
        error "model: the testbench failed on $params:\n$output"
    }
    set passed [llength [regexp -all -line -inline {^PASS } $output]]
    if {$passed == 0 || [regexp -line {^FAIL } $output]} {
        error "model: the testbench passed $passed checks on $params:\n$output"
    }
    return $passed
}
