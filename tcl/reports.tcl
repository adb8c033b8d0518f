package require Tcl 8.6

# one report procedure for each bench, called by the bench driver with the code that the
# trim search chose. each prints the bench's figures as "name = value"
namespace eval report {}

# the figures that the bench's own deck prints, at the code, and its text
proc report::figures {code} {
    set text [bench::final $code]
    foreach {name value} [bench::printed $text] {
        puts "$name = $value"
    }
    return $text
}

# the benches whose deck prints every figure that they report
apply {{} {
    foreach name {channel cmrr power startup function steps settle_swing review_op recovery settle_pulse loose ramp ramp100} {
        interp alias {} ::report::$name {} ::report::figures
    }
}}

proc report::ota {code} {
    # the ratio and the gain come from one run, with the excitation switched off before the
    # gain is taken, because most of a run's time goes into reading the circuit
    lassign [bench::run_final $code main [concat $bench::resistors \
        [list "alter idveexcite acmag=0"] $bench::control] 1] name text
    set values [bench::figures $text]
    set held [dve::measure $bench::elements [bench::op_values $name $text] $bench::roles]
    set gain [dict get $values gain_real]
    set untrimmed [dict get [bench::figures [bench::untrimmed]] gain_real]
    set implied [dve::implied_ratio $held $gain]
    puts "gain_db = [expr {20*log10(abs($gain))}]"
    puts "gain_sign = [expr {$gain > 0 ? 1 : -1}]"
    puts "untrimmed_gain_db = [expr {20*log10(abs($untrimmed))}]"
    puts "untrimmed_gain_sign = [expr {$untrimmed > 0 ? 1 : -1}]"
    puts "cancel_ratio = [dict get $held c]"
    puts "ratio_p = [dict get $held p c]"
    puts "ratio_n = [dict get $held n c]"
    puts "ratio_from_gain = $implied"
    puts "ratio_error = [expr {abs($implied - [dict get $held c])}]"
    puts "predicted_gain_db = [dict get $held gain_db]"
    puts "dve_x = [dict get $held x]"
    puts "vocm_error_mv = [dict get $values vocm_error_mv]"
}

proc report::swing {code} {
    set text [figures $code]
    dict for {name value} [swing::figures [swing::parse $text]] {
        puts "$name = $value"
    }
}

proc report::model {code} {
    set values [bench::figures [figures $code]]

    # the output sweeps of the swing bench, on 0.1 V steps, give the transfer. its input
    # sweep is left out
    lassign [bench::split_deck [file join $bench::root benches swing.sp]] -> sweep_control
    set edits 0
    set sweep_control [lmap line $sweep_control {
        incr edits [regsub {^set sweeps = .*$} $line {set sweeps = ( 1 -1 )} line]
        incr edits [regsub {^let step = .*$} $line {let step = 0.1} line]
        set line
    }]
    if {$edits != 2} {
        error "report: swing.sp should hold one 'set sweeps' and one 'let step' line, $edits were changed"
    }
    set sweep [swing::parse [lindex [bench::run_final $code swing $sweep_control] 1] output]
    if {[dict get $values a0] <= 0} {
        error "report: the amplifier gain is inverted at code $code ([dict get $values a0])"
    }
    set folder $bench::folder
    set root $bench::root
    set params [file join $folder model.params]
    model::write $params "ulura channel model parameters at code $code, written by the model bench" \
        $values [model::transfer [dict get $sweep output]]
    set sources [list [file join $root model ulura_channel.sv] [file join $root model measure.sv]]
    set result [model::run $folder $sources $params +frequency=1000]
    set checks [model::check $folder [list [file join $root model ulura_channel.sv] \
        [file join $root tests model ulura_channel_tb.sv]] $params]
    puts "testbench_checks = $checks"
    dict for {name value} $result {
        puts "$name = $value"
    }
    puts "gain_error_db = [expr {abs([dict get $result gain_db] - [dict get $values channel_gain_db])}]"
}

proc report::loop {code} {
    figures $code
    set folder $bench::folder
    set margins {}
    set levels [lsort -real [lmap path [glob -directory $folder loop_settle_*_voltage.dat] {
        regsub {^loop_settle_(.*)_voltage\.dat$} [file tail $path] {\1}
    }]]
    foreach stem [concat {differential dve_p dve_n cmfb} [lmap level $levels {string cat settle_ $level}]] {
        set voltage [loop::read_table [file join $folder loop_${stem}_voltage.dat] {v i}]
        set current [loop::read_table [file join $folder loop_${stem}_current.dat] {v i}]
        set gains [lmap v1 [dict get $voltage v] i1 [dict get $voltage i] v2 [dict get $current v] i2 [dict get $current i] {
            loop::tian $v1 $i1 $v2 $i2
        }]
        dict set margins $stem [loop::margin [dict get $voltage frequency] $gains]
    }
    set worst [lindex [lsort -real -index 1 [list \
        [list p [dict get $margins dve_p pm_deg]] [list n [dict get $margins dve_n pm_deg]]]] 0 0]
    dict set margins dve [dict get $margins dve_$worst]
    foreach {stem prefix} {differential {} dve_p dve_p_ dve_n dve_n_ dve dve_ cmfb cmfb_} {
        foreach key {pm_deg f_cross_hz sign dc_gain_db} {
            puts "$prefix$key = [dict get $margins $stem $key]"
        }
    }

    # the settle state: the worst of the gate levels from on to off, and the sign at each
    set worst [lindex [lsort -real -index 1 [lmap level $levels {
        list $level [dict get $margins settle_$level pm_deg]
    }]] 0]
    puts "settle_pm_deg = [lindex $worst 1]"
    puts "settle_worst_gate_v = [lindex $worst 0]"
    puts "settle_sign = [tcl::mathfunc::min {*}[lmap level $levels {dict get $margins settle_$level sign}]]"
}

# the largest device contributions to the input-referred noise, in uVrms
proc report::contributions {text count} {
    if {![regexp -line {^\s*onoise_total\s*=\s*(\S+)} $text -> output] ||
        ![regexp -line {^\s*inoise_total\s*=\s*(\S+)} $text -> input]} {
        error "report: the noise run printed no totals"
    }
    set gain [expr {$output / $input}]
    set found {}
    foreach {-> device value} [regexp -all -line -inline {^\s*onoise_total\.m\.xch\.(\S+)\.m[^.\s]+\s*=\s*(\S+)\s*$} $text] {
        lappend found [list [string map {. _} $device] [expr {1e6 * $value / $gain}]]
    }
    return [lrange [lsort -real -decreasing -index 1 $found] 0 [expr {$count - 1}]]
}

proc report::noise {code} {
    set text [figures $code]
    puts "noise_uvrms = [noise::band_uvrms [file join $bench::folder noise_density.dat] 1.0 5000.0]"
    foreach item [contributions $text 8] {
        puts "contribution_[lindex $item 0]_uvrms = [lindex $item 1]"
    }
}

# the open-loop copy's gain at the input common mode that the release reached at the tone's
# next peak, with its differential output held at zero
proc report::window {code} {
    set values [bench::figures [figures $code]]
    set input [dict get $values release_input_cm_v]
    set commands [list "op" "let offset = $input-v(bvcm)" "alter voffset dc = \$&offset" \
        "ac lin 1 1e-3 1e-3" "let release_gain_db = db((v(aop)-v(aon))/(v(ap)-v(an)))" \
        "print release_gain_db"]
    set gain [bench::figures [lindex [bench::run_final $code swing $commands] 1]]
    puts "release_gain_db = [dict get $gain release_gain_db]"
}
