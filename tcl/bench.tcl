#!/usr/bin/env tclsh
# usage: tclsh tcl/bench.tcl BENCH
# runs under signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR name the corner's models,
# the leaf cells and the run folder. the trim search and the bench's own deck run in one
# ngspice process, and the bench's report procedure prints its figures
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {dve trim spice pipe loop swing model noise reports} {
    source [file join $root tcl $part.tcl]
}

namespace eval bench {
    variable root $::root
    # the trim search always runs at 1.5 v and 27 c
    variable search {vdd 1.5 temp 27}
    # breaks of the loop bench, each where one block drives one input: the network into each
    # amplifier input, each error amplifier into its load gates, the cmfb amplifier into its
    # sinks. a series source (load side first) and a shunt source into the driving side go in
    # at each, in a copy of the level that holds it
    variable breaks [dict create loop {
        inp ulura_channel xota inp
        inn ulura_channel xota inn
        vgp ulura_ota xcore vgp
        vgn ulura_ota xcore vgn
        cmfb ulura_ota xcore vcmfb
    }]
    variable runs 0
    # the nodeset of each body's last good operating point
    variable nodesets {}
    variable sessions {}
}

proc bench::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::spill {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# the channel instance line of the preamble that every deck includes, which is also the top
# that the netlist is flattened from
proc bench::channel_line {} {
    variable root
    set path [file join $root benches preamble.spice]
    set found [regexp -all -inline -line -nocase {^x\S*\s.*\sulura_channel\s*$} [slurp $path]]
    if {[llength $found] != 1} {
        error "bench: $path should hold one instance of ulura_channel, it holds [llength $found]"
    }
    return [string trim [lindex $found 0]]
}

proc bench::break_loops {text ports table} {
    variable database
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
                    set position [lsearch -exact [dict get $database subckts $cell ports] $pin]
                    if {$position < 0} {
                        error "bench: $cell has no pin $pin to break"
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
            error "bench: no instance $instance in $parent to break at $pin"
        }
    }
    return [join $lines \n]
}

# the lines of a file that a deck includes, with the files that it includes in turn
proc bench::Inline {path} {
    set lines {}
    foreach line [split [string trim [slurp $path]] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> file]} {
            lappend lines {*}[Inline [file join [file dirname $path] $file]]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a deck's circuit lines, its own includes written in, and its control lines
proc bench::split_deck {path} {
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
            lappend body {*}[Inline [file join [file dirname $path] [lindex $words 1]]]
        } elseif {$word ni {.include .end}} {
            lappend body $line
        }
        if {$word eq ".endc"} {
            set inside 0
        }
    }
    return [list $body [lrange $control 1 end-1]]
}

proc bench::with_code {body code} {
    set lines {}
    foreach line $body {
        if {[regexp -nocase {^\.param\s+code\s*=} $line]} {
            set line ".param code=$code"
        }
        lappend lines $line
    }
    return $lines
}

# supply and temperature of a header, and a header moved to others
proc bench::conditions_of {text} {
    if {![regexp -line -nocase {^\.temp\s+(\S+)$} $text -> temp] ||
        ![regexp -line -nocase {^\.param\s+vdd\s*=\s*(\S+)$} $text -> vdd] ||
        ![string is double -strict $temp] || ![string is double -strict $vdd]} {
        error "bench: the header names no plain .temp and .param vdd"
    }
    return [dict create vdd $vdd temp $temp]
}

proc bench::conditioned {text conditions} {
    regsub -all -line -nocase {^\.temp\s+\S+$} $text ".temp [dict get $conditions temp]" text
    regsub -all -line -nocase {^\.param\s+vdd\s*=\s*\S+$} $text ".param vdd=[dict get $conditions vdd]" text
    return $text
}

proc bench::deck {header body control {extra {}}} {
    variable upper
    variable name
    set lines [list "* ulura $name" ".include \"$header\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
    foreach path $upper {
        lappend lines ".include \"$path\""
    }
    return [join [concat $lines $extra $body $control [list .end]] \n]
}

proc bench::same {a b} {
    expr {abs([dict get $a vdd] - [dict get $b vdd]) < 1e-9 && abs([dict get $a temp] - [dict get $b temp]) < 1e-9}
}

# the operating point that opens each step, with the watched nodes printed for the check of
# simulate and every node voltage listed for a later nodeset
proc bench::checked_op {name body} {
    variable watched
    set nodes [dict get $watched $body]
    return [list "destroy all" "op" "print [join [lmap node $nodes {string cat v( $node )}]]" "print all > $name.state"]
}

# the same check for a step of the dve measure, whose operating point comes with the ac run
# of the resistor probes (keepopinfo keeps it as the plot op1), so it is solved once
proc bench::checked_ac {name body} {
    variable watched
    set nodes [dict get $watched $body]
    return [list "destroy all" "option keepopinfo" "ac lin 1 1e-3 1e-3" "setplot op1" \
        "print [join [lmap node $nodes {string cat v( $node )}]]" "print all > $name.state" "setplot ac1"]
}

proc bench::checked {step} {
    set command [expr {[dict get $step dve] ? "checked_ac" : "checked_op"}]
    return [$command [dict get $step name] [dict get $step body]]
}

proc bench::plausible {text body} {
    variable watched
    foreach node [dict get $watched $body] {
        if {![regexp -line "^v\\([string map {. \\.} $node]\\) = (\\S+)\$" $text -> volts] ||
            ![string is double -strict $volts] || $volts < 0.05 || $volts > 2.0} {
            return 0
        }
    }
    return 1
}

proc bench::remember {name body} {
    variable folder
    variable nodesets
    set path [file join $folder $name.state]
    if {![file readable $path]} {
        return
    }
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> node volts] &&
            $node ni {time frequency}} {
            lappend lines "v($node)=$volts"
        }
    }
    if {[llength $lines]} {
        dict set nodesets $body [list ".nodeset [join $lines]"]
    }
}

# a step is one simulation of a run: the deck's body (main, or another bench's deck), its
# supply, temperature and trim code, whether the dve excitation is on with the operating-point
# vectors saved, whether it starts from a freshly read circuit, and its control lines, which
# follow the checked operating point
proc bench::step {name body conditions code fresh dve commands} {
    dict create name $name body $body conditions $conditions code $code fresh $fresh dve $dve commands $commands
}

# the lines that switch the dve excitation on and save what the dve measure reads. saving
# the vectors before the operating point costs one look-up of each device, where printing
# them one at a time looks each device up again at every step
proc bench::dve_lines {} {
    variable vectors
    set lines [list "alter idveexcite acmag=1e-9" "save all"]
    set saved [lsearch -all -inline -glob $vectors @*]
    for {set first 0} {$first < [llength $saved]} {incr first 100} {
        lappend lines "save [join [lrange $saved $first [expr {$first + 99}]]]"
    }
    return $lines
}

# the session of a body: one ngspice process that read the body at code 8, with the run's
# header at the search's supply, so that the search needs no reset and every reset returns
# to the run's temperature; and what has been changed in it since
proc bench::session {body} {
    variable sessions
    variable folder
    variable bodies
    variable conditions
    variable search
    if {[dict exists $sessions $body]} {
        return [dict get $sessions $body]
    }
    set start [dict create vdd [dict get $search vdd] temp [dict get $conditions temp]]
    set handle [pipe::start $folder [deck [header_for $start] [with_code [dict get $bodies $body] 8] {}] \
        -name session_$body.sp]
    dict set sessions $body [dict create handle $handle conditions $start deck $start \
        code 8 gains 8 pristine 1 saved 0 excited 0]
    return [dict get $sessions $body]
}

# brings a session to a step's supply, temperature and code. alterparam and reset read the
# circuit again with the new supply or code, the nodeset included, and keep the mismatch
# sample; the temperature is an option that each reset returns to the header's. within a
# search the code moves by the gains of the trim sources, which needs no reset
proc bench::prepare {step} {
    variable sessions
    set body [dict get $step body]
    set state [session $body]
    set handle [dict get $state handle]
    set code [dict get $step code]
    set wanted [dict get $step conditions]
    set lines {}
    set fresh [dict get $step fresh]
    if {($fresh && ![dict get $state pristine]) || ($fresh && $code != [dict get $state code]) ||
        abs([dict get $wanted vdd] - [dict get $state conditions vdd]) > 1e-9} {
        if {$fresh && $code != [dict get $state code]} {
            lappend lines "alterparam code=$code"
            dict set state code $code
        }
        if {abs([dict get $wanted vdd] - [dict get $state conditions vdd]) > 1e-9} {
            lappend lines "alterparam vdd=[dict get $wanted vdd]"
        }
        lappend lines reset
        dict set state conditions [dict create vdd [dict get $wanted vdd] temp [dict get $state deck temp]]
        dict set state gains [dict get $state code]
        dict set state saved 0
        dict set state excited 0
    }
    if {abs([dict get $wanted temp] - [dict get $state conditions temp]) > 1e-9} {
        lappend lines "option temp=[dict get $wanted temp]"
        dict set state conditions temp [dict get $wanted temp]
    }
    if {$code != [dict get $state gains]} {
        foreach bit {3 2 1 0} {
            lappend lines "alter etrim$bit gain=[expr {($code >> $bit) & 1}]"
        }
        dict set state gains $code
    }
    if {[dict get $step dve] && ![dict get $state saved]} {
        lappend lines {*}[dve_lines]
        dict set state saved 1
        dict set state excited 1
    } elseif {[dict get $step dve] != [dict get $state excited]} {
        lappend lines "alter idveexcite acmag=[expr {[dict get $step dve] ? 1e-9 : 0}]"
        dict set state excited [dict get $step dve]
    }
    dict set state pristine 0
    dict set sessions $body $state
    pipe::send $handle $lines
    return $handle
}

# the step in its session, as its text; an error if it fails or its operating point is not
# plausible. a session whose ngspice has ended is started again at the next step
proc bench::in_session {step} {
    variable sessions
    set body [dict get $step body]
    if {[catch {
        set handle [prepare $step]
        set text [pipe::send $handle [checked $step]]
        if {![plausible $text $body]} {
            error "bench: [dict get $step name]: the operating point is not plausible"
        }
        append text \n [pipe::send $handle [dict get $step commands]]
        if {[lsearch -regexp [dict get $step commands] {^alter idveexcite}] >= 0} {
            dict set sessions $body excited -1
        }
    } message options]} {
        if {[dict exists $sessions $body] && ![info exists pipe::sessions([dict get $sessions $body handle])]} {
            dict unset sessions $body
        }
        return -options $options $message
    }
    return $text
}

# the step as a deck of its own, run alone, with the extra lines of a retry
proc bench::in_batch {step header extra} {
    variable folder
    variable bodies
    set control [list .control]
    if {[dict get $step dve]} {
        lappend control {*}[dve_lines]
    }
    lappend control {*}[checked $step] {*}[dict get $step commands] .endc
    set body [with_code [dict get $bodies [dict get $step body]] [dict get $step code]]
    set text [spice::run $folder [deck $header $body $control $extra] -name [dict get $step name].sp]
    if {![plausible $text [dict get $step body]]} {
        error "bench: [dict get $step name]: the operating point is not plausible"
    }
    return $text
}

# the header of a step's conditions, as a file
proc bench::header_for {wanted {nominal 0}} {
    variable folder
    variable header
    variable conditions
    set text [slurp $header]
    set name header
    if {![same $wanted $conditions]} {
        set text [conditioned $text $wanted]
        set name header_[dict get $wanted vdd]V_[dict get $wanted temp]C
    }
    if {$nominal} {
        set text [regsub -line {^\.param MC_MM_SWITCH=1$} $text {.param MC_MM_SWITCH=0}]
        set name nominal_$name
    }
    set path [file join $folder $name.spice]
    if {![file exists $path]} {
        spill $path $text
    }
    return $path
}

# the first of the retries whose run is plausible, as {1 text}, else {0 last-error}
proc bench::retry {step header attempts} {
    set text {}
    foreach extra $attempts {
        if {[catch {in_batch $step $header $extra} text] == 0} {
            remember [dict get $step name] [dict get $step body]
            return [list 1 $text]
        }
    }
    return [list 0 $text]
}

# gmin stepping can land the kit's behavioural poly resistors on a state tens of kilovolts
# away, source stepping alone sometimes fails, and the closed channel also has a latched dc
# solution with its outputs within 20 mv of vss and its inputs near vdd. each step therefore
# opens with an operating point whose outputs, replica drains, sense node and amplifier inputs
# must lie between 50 mv and 2 v. the window is no tighter, because a planted fault must still
# run to its failing figure. a step that fails the check, or falls back to a transient
# operating point (which can leave the settle timer on), is repeated as a deck of its own with
# the node voltages of the last good operating point as a nodeset, then with source stepping
# alone, then with both
proc bench::simulate {step} {
    variable nodesets
    set body [dict get $step body]
    if {[catch {in_session $step} text] == 0} {
        remember [dict get $step name] $body
        return $text
    }
    set first $text
    set header [header_for [dict get $step conditions]]
    set source {.option gminsteps=0}
    set attempts [list [list $source]]
    set nodeset {}
    if {[dict exists $nodesets $body]} {
        set nodeset [dict get $nodesets $body]
    }
    if {[llength $nodeset]} {
        set attempts [list $nodeset [list $source] [concat $nodeset [list $source]]]
    }
    lassign [retry $step $header $attempts] found text
    if {$found} {
        return $text
    }

    # a mismatch sample can send the kit's behavioural poly resistors to overflow in the first
    # iterations whatever the stepping. the same circuit without mismatch then lends its node
    # voltages as a nodeset, once
    if {[regexp -line {^\.param MC_MM_SWITCH=1$} [slurp $header]]} {
        set probe [dict merge $step [dict create name nominal_[dict get $step name] dve 0 commands {}]]
        if {[lindex [retry $probe [header_for [dict get $step conditions] 1] [list {}]] 0] &&
            [dict exists $nodesets $body]} {
            set nodeset [dict get $nodesets $body]
            lassign [retry $step $header [list $nodeset [concat $nodeset [list $source]]]] found text
            if {$found} {
                return $text
            }
        }
    }
    error "bench: [dict get $step name] found no plausible operating point by any of its methods:\n[string range $first 0 300]\n[string range $text 0 300]"
}

# the operating-point vectors that the dve measure reads, from the checked operating point's
# listing (node voltages there carry no v()) and the resistor probes in the text
proc bench::op_values {name text} {
    variable folder
    variable vectors
    set listed {}
    foreach line [split [slurp [file join $folder $name.state]] \n] {
        set at [string first " = " $line]
        if {$at > 0} {
            dict set listed [string tolower [string range $line 0 $at-1]] [string range $line $at+3 end]
        }
    }
    set lines {}
    foreach vector $vectors {
        set key [expr {[regexp {^v\((.*)\)$} $vector -> net] ? $net : $vector}]
        if {![dict exists $listed $key]} {
            error "bench: $name.state holds no $vector"
        }
        lappend lines "$vector = [dict get $listed $key]"
    }
    return [dve::parse "[join $lines \n]\n$text" $name]
}

proc bench::measure_at {code} {
    variable runs
    variable resistors
    variable search
    incr runs
    set name measure$runs
    variable searched
    set text [simulate [step $name $searched $search $code 0 1 $resistors]]
    return [list $text [op_values $name $text]]
}

proc bench::ratio_at {code} {
    variable elements
    variable roles
    lassign [measure_at $code] text values
    return [dict get [dve::measure $elements $values $roles] c]
}

# a deck at a code and the run's conditions, from a freshly read circuit, as its step's name
# and text: the bench's own deck unless another body or other control lines are given, and
# with the dve excitation and vectors where dve is 1
proc bench::run_final {code {body main} {commands {}} {dve 0}} {
    variable runs
    variable folder
    variable control
    variable conditions
    incr runs
    if {$commands eq ""} {
        set commands $control
    }
    set name final$runs
    set text [simulate [step $name $body $conditions $code 1 $dve $commands]]
    spill [file join $folder $name.out] $text
    return [list $name $text]
}

proc bench::final {code} {
    lindex [run_final $code] 1
}

# the bench's own deck at code 8, straight after a final at the same conditions: the trim
# sources move to code 8 in place, which gives the operating point that a deck read at code 8
# gives, without reading the circuit again
proc bench::untrimmed {} {
    variable runs
    variable folder
    variable control
    variable conditions
    incr runs
    set name final$runs
    set text [simulate [step $name main $conditions 8 0 0 $control]]
    spill [file join $folder $name.out] $text
    return $text
}

# every "name = number" line of a text, as name value pairs in order: a deck that prints a
# name once for each of its windows has each of those values judged
proc bench::printed {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            lappend found $name $value
        }
    }
    return $found
}

# the same as a dictionary, where a name printed twice keeps its last value
proc bench::figures {text} {
    set found {}
    foreach {name value} [printed $text] {
        dict set found $name $value
    }
    return $found
}

proc bench::stop {} {
    variable sessions
    dict for {body state} $sessions {
        pipe::stop [dict get $state handle]
    }
    set sessions {}
}

proc bench::main {bench} {
    variable name $bench
    variable root
    variable folder
    variable header
    variable conditions
    variable upper
    variable database
    variable breaks
    variable flat
    variable elements
    variable roles
    variable watched
    variable vectors
    variable resistors
    variable bodies
    variable searched
    variable control
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "bench: $name is not set, so there is no corner to run"
        }
    }
    if {[info commands ::report::$bench] eq ""} {
        error "bench: there is no report procedure for bench '$bench'"
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder
    set header [file join $folder header.spice]
    file copy -force $::env(SIGNOFF_HEADER) $header
    set conditions [conditions_of [slurp $header]]

    # a configuration that lists one block alone gets the schematics of the others here
    set upper {}
    set listed [string tolower [slurp $::env(SIGNOFF_NETLIST)]]
    foreach leaf {ota_core error_amp cmfb trim_dac bias settle overload pseudo_res} {
        if {![regexp "\\.subckt\\s+ulura_$leaf\\s" $listed]} {
            lappend upper [file join $root circuits $leaf.spice]
        }
    }
    lappend upper [file join $root circuits ota.spice] [file join $root circuits channel.spice]

    # roles of the two halves, found from the schematic or extracted nets. the trim cells of
    # the two halves meet on their tail nodes, which are virtual grounds for the differential gain
    set database [netlist::read [concat [list $::env(SIGNOFF_NETLIST)] $upper]]
    if {[dict exists $breaks $bench]} {
        set upper [lmap path $upper {
            spill [file join $folder broken_[file tail $path]] [break_loops [slurp $path] {} [dict get $breaks $bench]]
        }]
    }
    set flat [netlist::flatten $database [channel_line]]
    set elements [dict get $flat elements]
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
    set vectors [dve::vectors $elements $roles]
    set resistors [dve::resistor_lines $elements $roles]

    # the search runs on the bench's own deck where that holds the channel, and otherwise on
    # the search deck. the excitation of the dve measure is in each deck that holds the
    # channel, off until a step switches it on
    set excitation "idveexcite 0 [net $core inp] dc 0 ac 0"
    lassign [split_deck [file join $root benches $bench.sp]] body control
    set bodies [dict create main $body]
    if {$bench in {model window}} {
        dict set bodies swing [lindex [split_deck [file join $root benches swing.sp]] 0]
    }
    if {[lsearch -exact [lmap line $body {string trim $line}] [channel_line]] < 0} {
        dict set bodies search [lindex [split_deck [file join $root benches search.sp]] 0]
        set searched search
    } else {
        set searched main
    }
    dict set bodies $searched [concat [dict get $bodies $searched] [list $excitation]]
    set watched [dict map {key lines} $bodies {watched_nodes $lines}]

    try {
        set trim [trim::search bench::ratio_at -alpha 0.3]
        set code [dict get $trim code]
        puts "trim_code = $code"
        puts "untrimmed_ratio = [dict get $trim untrimmed]"
        puts "trimmed_ratio = [dict get $trim ratio]"
        puts "trim_out_of_range = [dict get $trim out_of_range]"
        report::$bench $code
    } finally {
        stop
    }
}

proc bench::net {path name} {
    variable flat
    return [netlist::resolve $flat $path $name]
}

# the nodes of a body's first channel or amplifier that each operating point must hold inside
# the window: its outputs, replica drains, common-mode sense node and input pair gates
proc bench::watched_nodes {lines} {
    variable database
    set found [lsearch -inline -regexp -nocase $lines {^x\S*\s.*\s(ulura_channel|ulura_ota)\s*$}]
    if {$found eq ""} {
        error "bench: a deck of bench $::bench::name holds no channel or amplifier whose operating point can be checked"
    }
    set found [string trim $found]
    set flat [netlist::flatten $database $found]
    set top [string tolower [lindex $found 0]]
    set ota [expr {[regexp -nocase {ulura_channel$} $found] ? "$top.xota" : $top}]
    lmap {path net} [list $ota.xcore outp $ota.xcore outn $ota.xcmfb sense $ota.xcore repp \
        $ota.xcore repn $ota.xcore inp $ota.xcore inn] {
        netlist::resolve $flat $path $net
    }
}

# a simulation that fails, or a figure that can't be made, ends the run with a non-zero exit
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {[catch {bench::main $bench}]} {
        puts stderr $::errorInfo
        exit 1
    }
}
