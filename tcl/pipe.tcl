package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]

# one ngspice process in pipe mode (ngspice -p), which parses its deck once and then takes
# commands one statement at a time. each statement is followed by an echo of a marker, and
# its answer is read up to that marker before the next statement is written, so neither pipe
# can fill while the other process waits on it
namespace eval pipe {
    namespace export start send stop
    variable count 0
    variable sessions
    array set sessions {}
    # ngspice echoes every line that it reads, so a block longer than a pipe's buffer could
    # fill both pipes at once
    variable longest 32768
}

proc pipe::start {folder deck args} {
    variable count
    variable sessions
    set options [dict merge {-name deck.sp -ngspice ngspice} $args]
    if {[dict size $options] != 2} {
        error "pipe: unknown option in '$args'"
    }
    set program [dict get $options -ngspice]
    if {[auto_execok $program] eq ""} {
        error "pipe: cannot run $program: it is not on PATH"
    }
    file mkdir $folder
    set path [file join $folder [dict get $options -name]]

    # ngspice reads .spiceinit from its working folder, so one thread is set there
    set channel [::open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set channel [::open $path w]
    puts $channel $deck
    close $channel

    set here [pwd]
    cd $folder
    try {
        # without line buffering a message on stderr can land inside a printed value
        set channel [::open |[list stdbuf -oL $program -p [file tail $path] 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line -translation lf
    set handle pipe[incr count]
    set sessions($handle) [dict create channel $channel path $path log [file rootname $path].log \
        marker 0]
    set log [::open [dict get $sessions($handle) log] w]
    close $log
    if {[catch {Ask $handle {}} message options]} {
        catch {Finish $handle}
        return -options $options $message
    }
    return $handle
}

# the statements of a control section: a line each, and each block from its opening
# keyword to its end whole, because the marker's echo may not fall inside a loop
proc pipe::statements {lines} {
    set statements {}
    set open {}
    set depth 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex [regexp -inline {^\S+} $line] 0]]
        lappend open $line
        if {$word in {foreach while repeat dowhile if}} {
            incr depth
        } elseif {$word eq "end"} {
            incr depth -1
        }
        if {$depth < 0} {
            error "pipe: 'end' without a block in [join $open \n]"
        }
        if {$depth == 0} {
            lappend statements [join $open \n]
            set open {}
        }
    }
    if {$depth != 0} {
        error "pipe: a block has no end: [join $open \n]"
    }
    return $statements
}

# every statement of these control lines in turn, as their answers joined
proc pipe::send {handle lines} {
    set answers {}
    foreach statement [statements $lines] {
        lappend answers [Ask $handle $statement]
    }
    return [join $answers \n]
}

proc pipe::stop {handle} {
    variable sessions
    if {![info exists sessions($handle)]} {
        return
    }
    Finish $handle
}

# the answer to one statement, less ngspice's echo of what it read: the first line it reads
# alone, each later statement after its prompt "ngspice N -> ", and a block's further lines
# after "> ". an answer that holds a line of the voiding patterns, ends before its marker or
# holds the marker inside another line is an error
proc pipe::Ask {handle statement} {
    variable sessions
    variable longest
    set session $sessions($handle)
    set channel [dict get $session channel]
    if {[string length $statement] > $longest} {
        error "pipe: a statement of [string length $statement] characters could fill both pipes"
    }
    set number [dict get $session marker]
    dict set sessions($handle) marker [incr number]
    set marker "ulura_pipe_[pid]_$number"
    if {[catch {
        if {$statement ne ""} {
            puts $channel $statement
        }
        puts $channel "echo $marker"
        flush $channel
    } message]} {
        set ended [Finish $handle]
        error "pipe: ngspice took no more commands on [dict get $session path]: $message\n$ended"
    }
    set lines {}
    set found 0
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            set found 1
            break
        }
        if {[string first $marker $line] >= 0 && ![regexp "^(ngspice \\d+ -> )?echo $marker\$" $line]} {
            Record $handle $statement [join $lines \n]
            error "pipe: garbled answer on [dict get $session path], the marker inside '$line'"
        }
        lappend lines $line
    }
    set text [join [lmap line $lines {
        if {[regexp {^(ngspice \d+ -> |> )} $line] || $line eq "echo $marker"} continue
        set line
    }] \n]
    Record $handle $statement [join $lines \n]
    if {!$found} {
        set ended [Finish $handle]
        set what [expr {$statement eq "" ? "read its deck" : "answered '[string range $statement 0 200]'"}]
        error "pipe: ngspice ended before it $what on [dict get $session path]\n$text\n$ended"
    }
    foreach line [split $text \n] {
        foreach pattern $spice::voiding {
            if {[regexp -nocase $pattern $line]} {
                error "spice: [dict get $session path]: $line"
            }
        }
    }
    return $text
}

proc pipe::Record {handle statement answer} {
    variable sessions
    set log [::open [dict get $sessions($handle) log] a]
    puts $log "<<< $statement\n$answer"
    close $log
}

# ends the process and forgets the session, as what ngspice wrote at its end and its exit.
# quit, then the end of its input, stop it whether or not it still reads commands
proc pipe::Finish {handle} {
    variable sessions
    set channel [dict get $sessions($handle) channel]
    unset sessions($handle)
    catch {
        puts $channel quit
        flush $channel
    }
    catch {chan close $channel write}
    set rest {}
    catch {set rest [read $channel]}
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return "$rest\nngspice exited with [lindex $code 2]"
        }
        return "$rest\n$message"
    }
    return $rest
}
