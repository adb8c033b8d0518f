#!/usr/bin/env tclsh
# usage: tclsh benches/run.tcl BENCH
# runs under signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR name the
# corner's models, the leaf cells and the run folder
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl dve.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl spice.tcl]
source [file join $root tcl loop.tcl]
source [file join $root tcl swing.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl noise.tcl]

set bench [lindex $argv 0]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "run.tcl: $name is not set, so there is no corner to run"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder
set top "xch vdd 0 inp inn outp outn trim3 trim2 trim1 trim0 ulura_channel"

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a configuration that lists one block alone gets the schematics of the others here
set leaves {ota_core error_amp cmfb trim_dac bias settle pseudo_res}
set upper {}
set listed [string tolower [slurp $env(SIGNOFF_NETLIST)]]
foreach leaf $leaves {
    if {![regexp "\\.subckt\\s+ulura_$leaf\\s" $listed]} {
        lappend upper [file join $root circuits $leaf.spice]
    }
}
lappend upper [file join $root circuits ota.spice] [file join $root circuits channel.spice]

# loop breaks, each where one block drives one input: the network into each amplifier
# input, each error amplifier into its load gates, the cmfb amplifier into its sinks.
# a series source (load side first) and a shunt source into the driving side go in at
# each, in a copy of the level that holds it
set breaks [dict create loop {
    inp ulura_channel xota inp
    inn ulura_channel xota inn
    vgp ulura_ota xcore vgp
    vgn ulura_ota xcore vgn
    cmfb ulura_ota xcore vcmfb
}]

proc break_loops {text ports table} {
    set lines {}
    set subckt {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
        } elseif {$first eq ".ends"} {
            foreach {name parent instance pin} $table {
                if {$parent eq $subckt} {
                    set net [dict get $ports $subckt/$instance/$pin]
                    lappend lines "vbreak_$name ${net}_break $net dc 0 ac 0" "ibreak_$name 0 $net dc 0 ac 0"
                }
            }
            set subckt {}
        } else {
            foreach {name parent instance pin} $table {
                if {$parent eq $subckt && $first eq $instance} {
                    set cell [lindex [lsearch -all -inline -not -glob $words *=*] end]
                    set position [lsearch -exact [dict get $::database subckts $cell ports] $pin]
                    if {$position < 0} {
                        error "run.tcl: $cell has no pin $pin to break"
                    }
                    dict set ports $subckt/$instance/$pin [lindex $words $position+1]
                    lset words $position+1 [lindex $words $position+1]_break
                    set line [join $words]
                }
            }
        }
        lappend lines $line
    }
    foreach {name parent instance pin} $table {
        if {[regexp "\\.subckt\\s+$parent\\s" [string tolower $text]] && ![dict exists $ports $parent/$instance/$pin]} {
            error "run.tcl: no instance $instance in $parent to break at $pin"
        }
    }
    return [join $lines \n]
}

# deck parts
proc split_deck {path} {
    set body {}
    set control {}
    set inside 0
    foreach line [lrange [split [slurp $path] \n] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $words 0]]
        if {$word eq ".control"} {
            set inside 1
        }
        if {$inside} {
            lappend control $line
        } elseif {$word eq ".include" && [lindex $words 1] ne "hand.spice"} {
            lappend body {*}[split [string trim [slurp [file join [file dirname $path] [lindex $words 1]]]] \n]
        } elseif {$word ni {.include .end}} {
            lappend body $line
        }
        if {$word eq ".endc"} {
            set inside 0
        }
    }
    return [list $body $control]
}

proc with_code {body code} {
    set lines {}
    foreach line $body {
        if {[regexp -nocase {^\.param\s+code\s*=} $line]} {
            set line ".param code=$code"
        }
        lappend lines $line
    }
    return $lines
}

# the trim search always runs at 1.5 v and 27 c
proc search_header {text} {
    regsub -all -line -nocase {^\.temp\s+\S+$} $text {.temp 27} text
    regsub -all -line -nocase {^\.param\s+vdd\s*=\s*\S+$} $text {.param vdd=1.5} text
    return $text
}

proc deck {header body control {extra {}}} {
    global upper env
    set lines [list "* ulura $::bench" ".include \"$header\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    foreach path $upper {
        lappend lines ".include \"$path\""
    }
    return [join [concat $lines $extra $body $control [list .end]] \n]
}

# gmin stepping can land the kit's behavioural poly resistors on a state tens of kilovolts
# away, source stepping alone sometimes fails, and the closed channel also has a latched dc
# solution with its outputs within 20 mv of vss and its inputs near vdd. each run therefore
# opens with an operating point whose outputs, replica drains, sense node and amplifier inputs
# must lie between 50 mv and 2 v. the window is no tighter, because a planted fault must still
# run to its failing figure. a run that fails the check, or falls back
# to a transient operating point (which can leave the settle timer on), is repeated with
# the node voltages of the last good operating point as a nodeset, then with source
# stepping alone, then with both
set nodeset {}

proc checked_op {name} {
    global watched
    return [list "op" "print [join [lmap node $watched {string cat v( $node )}]]" "print all > $name.state"]
}

proc plausible {text} {
    global watched
    foreach node $watched {
        if {![regexp -line "^v\\([string map {. \\.} $node]\\) = (\\S+)\$" $text -> volts] ||
            ![string is double -strict $volts] || $volts < 0.05 || $volts > 2.0} {
            return 0
        }
    }
    return 1
}

proc remember {name} {
    global folder nodeset
    set path [file join $folder $name.state]
    if {![file readable $path]} {
        return
    }
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> node volts] &&
            $node ni {time frequency}} {
            lappend lines "v($node)=$volts"
        }
    }
    close $channel
    if {[llength $lines]} {
        set nodeset [list ".nodeset [join $lines]"]
    }
}

# the first attempt whose run passes the operating-point check, as {1 text}, else {0 last-output}
proc attempt {header body control name attempts} {
    global folder
    set text {}
    foreach extra $attempts {
        if {[catch {spice::run $folder [deck $header $body $control $extra] -name $name} text] == 0 && [plausible $text]} {
            remember $name
            return [list 1 $text]
        }
    }
    return [list 0 $text]
}

proc simulate {header body control name} {
    global folder nodeset
    set control [linsert $control 1 {*}[checked_op $name]]
    set source {.option gminsteps=0}
    set attempts [list {} [list $source]]
    if {[llength $nodeset]} {
        set attempts [list {} $nodeset [list $source] [concat $nodeset [list $source]]]
    }
    lassign [attempt $header $body $control $name $attempts] found text
    if {$found} {
        return $text
    }

    # a mismatch sample can send the kit's behavioural poly resistors to overflow in the first
    # iterations whatever the stepping. the same circuit without mismatch then lends its node
    # voltages as a nodeset, once
    set original [slurp $header]
    set nominal [regsub -line {^\.param MC_MM_SWITCH=1$} $original {.param MC_MM_SWITCH=0}]
    if {$nominal ne $original} {
        set path [file join $folder nominal_header.spice]
        set channel [open $path w]
        puts $channel $nominal
        close $channel
        set probe [list .control {*}[checked_op nominal_$name] .endc]
        if {[lindex [attempt $path $body $probe nominal_$name [list {}]] 0]} {
            lassign [attempt $header $body $control $name [list $nodeset [concat $nodeset [list $source]]]] found text
            if {$found} {
                return $text
            }
        }
    }
    error "run.tcl: $name found no plausible operating point by any of its methods: [string range $text 0 300]"
}

lassign [split_deck [file join $root benches $bench.sp]] body control
set header [file join $folder header.spice]
set searched [file join $folder search_header.spice]
set channel [open $searched w]
puts $channel [search_header [slurp $env(SIGNOFF_HEADER)]]
close $channel
file copy -force $env(SIGNOFF_HEADER) $header

# roles of the two halves, found from the schematic or extracted nets. the trim cells of the
# two halves meet on their tail nodes, which are virtual grounds for the differential gain
set database [netlist::read [concat [list $env(SIGNOFF_NETLIST)] $upper]]
if {[dict exists $breaks $bench]} {
    set upper [lmap path $upper {
        set copy [file join $folder broken_[file tail $path]]
        set channel [open $copy w]
        puts $channel [break_loops [slurp $path] {} [dict get $breaks $bench]]
        close $channel
        set copy
    }]
}
set flat [netlist::flatten $database $top]
set elements [dict get $flat elements]
proc net {path name} {
    return [netlist::resolve $::flat $path $name]
}
set core xch.xota.xcore
set roles [dict create acground [list vdd 0 \
    [net $core tail] [net $core vbp] [net $core vbn] [net $core vcasn] [net $core vcmfb] \
    [net $core inp] [net $core inn] [net xch.xota.xcmfb sense] [net xch.xota vcm] \
    [net xch.xota.xeap tail] [net xch.xota.xean tail] [net xch.xota.xdac vup] [net xch.xota.xdac vdn] \
    [net xch.xota.xdac yr0] [net xch.xota.xdac yr1] [net xch.xota.xdac yr2] [net xch.xota.xdac yr3] \
    [net xch.xota.xdac yo0] [net xch.xota.xdac yo1] [net xch.xota.xdac yo2] [net xch.xota.xdac yo3] \
    trim3 trim2 trim1 trim0]]
foreach half {p n} {
    dict set roles $half [dict create out [net $core out$half] rep [net $core rep$half] \
        vg [net $core vg$half] fold [net $core fold$half] ea xch.xota.xea$half]
}
set watched [list outp outn [net xch.xota.xcmfb sense] [net $core repp] [net $core repn] \
    [net $core inp] [net $core inn]]
set measure_control [concat [list .control] [dve::print_lines $elements $roles] \
    [list "ac lin 1 1e-3 1e-3"] [dve::resistor_lines $elements $roles] [list .endc]]
set excitation [list "idveexcite 0 [net $core inp] dc 0 ac 1e-9"]

set runs 0
proc measure_at {header code} {
    global body measure_control excitation elements roles runs
    incr runs
    set text [simulate $header [concat [with_code $body $code] $excitation] $measure_control measure$runs.sp]
    return [dve::measure $elements [dve::parse $text] $roles]
}
proc ratio_at {code} {
    return [dict get [measure_at $::searched $code] c]
}
proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}
proc final {code} {
    global body control header runs folder
    incr runs
    set text [simulate $header [with_code $body $code] $control final$runs.sp]
    set channel [open [file join $folder final$runs.out] w]
    puts $channel $text
    close $channel
    return $text
}

# the largest device contributions to the input-referred noise, in uVrms
proc contributions {text count} {
    if {![regexp -line {^\s*onoise_total\s*=\s*(\S+)} $text -> output] ||
        ![regexp -line {^\s*inoise_total\s*=\s*(\S+)} $text -> input]} {
        error "run.tcl: the noise run printed no totals"
    }
    set gain [expr {$output / $input}]
    set found {}
    foreach {-> device value} [regexp -all -line -inline {^\s*onoise_total\.m\.xch\.(\S+)\.m[^.\s]+\s*=\s*(\S+)\s*$} $text] {
        lappend found [list [string map {. _} $device] [expr {1e6 * $value / $gain}]]
    }
    return [lrange [lsort -real -decreasing -index 1 $found] 0 [expr {$count - 1}]]
}

set trim [trim::search ratio_at -alpha 0.3]
set code [dict get $trim code]
puts "trim_code = $code"
puts "untrimmed_ratio = [dict get $trim untrimmed]"
puts "trimmed_ratio = [dict get $trim ratio]"
puts "trim_out_of_range = [dict get $trim out_of_range]"

if {$bench eq "ota"} {
    # the ratio and the gain come from one run, with the excitation switched off before the
    # gain is taken, because most of a run's time goes into reading the circuit
    incr runs
    set text [simulate $header [concat [with_code $body $code] $excitation] \
        [concat [lrange $measure_control 0 end-1] [list "alter idveexcite acmag=0"] [lrange $control 1 end]] \
        final$runs.sp]
    set values [figures $text]
    set held [dve::measure $elements [dve::parse $text] $roles]
    set gain [dict get $values gain_real]
    set untrimmed [dict get [figures [final 8]] gain_real]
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
} else {
    set text [final $code]
    set values [figures $text]
    dict for {name value} $values {
        puts "$name = $value"
    }
}
if {$bench eq "swing"} {
    dict for {name value} [swing::figures [swing::parse $text]] {
        puts "$name = $value"
    }
}
if {$bench eq "model"} {
    # the output sweeps of the swing bench, on 0.1 V steps, give the transfer. its input
    # sweep is left out
    lassign [split_deck [file join $root benches swing.sp]] sweep_body sweep_control
    set edits 0
    set sweep_control [lmap line $sweep_control {
        incr edits [regsub {^set sweeps = .*$} $line {set sweeps = ( 1 -1 )} line]
        incr edits [regsub {^let step = .*$} $line {let step = 0.1} line]
        set line
    }]
    if {$edits != 2} {
        error "run.tcl: swing.sp should hold one 'set sweeps' and one 'let step' line, $edits were changed"
    }
    incr runs
    set sweep [swing::parse [simulate $header [with_code $sweep_body $code] $sweep_control sweep$runs.sp] output]
    if {[dict get $values a0] <= 0} {
        error "run.tcl: the amplifier gain is inverted at code $code ([dict get $values a0])"
    }
    set params [file join $folder model.params]
    model::write $params "ulura channel model parameters at code $code, written by benches/run.tcl" \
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
if {$bench eq "loop"} {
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
if {$bench eq "noise"} {
    puts "noise_uvrms = [noise::band_uvrms [file join $folder noise_density.dat] 1.0 5000.0]"
    foreach item [contributions $text 8] {
        puts "contribution_[lindex $item 0]_uvrms = [lindex $item 1]"
    }
}
