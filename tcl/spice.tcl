package require Tcl 8.6

namespace eval spice {
    namespace export run
    # lines that void a run. ngspice falls back to a transient operating point where no other
    # method converges, which can leave a latch such as the settle timer set
    variable voiding {
        {(^|\s)error(\s|:|$)}
        {timestep too small}
        {simulations? aborted}
        {no such vector}
        {is not available or has zero length}
        {undefined parameter}
        {unknown subckt}
        {unable to open}
        {no such command}
        {too (few|many) parameters for subcircuit}
        {transient op finished}
    }
}

proc spice::run {folder deck args} {
    variable voiding
    set options [dict merge {-name deck.sp -ngspice ngspice} $args]
    if {[dict size $options] != 2} {
        error "spice: unknown option in '$args'"
    }
    file mkdir $folder
    set path [file join $folder [dict get $options -name]]

    # ngspice reads .spiceinit from its working folder, so one thread is set there
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    set channel [open $path w]
    puts $channel $deck
    close $channel

    set here [pwd]
    cd $folder
    try {
        # without line buffering a message on stderr can land inside a printed value
        set failed [catch {exec stdbuf -oL [dict get $options -ngspice] -b [file tail $path] 2>@1} output status]
    } finally {
        cd $here
    }
    if {$failed} {
        set code [dict get $status -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 127} {
            error "spice: cannot run [dict get $options -ngspice] on $path: $output"
        }
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "spice: ngspice exited with [lindex $code 2] on $path\n$output"
        }
        if {[lindex $code 0] ne "NONE"} {
            error "spice: cannot run ngspice on $path: $output"
        }
    }

    foreach line [split $output \n] {
        foreach pattern $voiding {
            if {[regexp -nocase $pattern $line]} {
                error "spice: $path: $line"
            }
        }
    }
    return $output
}

# the rows of a file that wrdata wrote, each WIDTH numbers as written, with their line numbers;
# an unreadable file, a row of another width or a word that is not a finite number fails, with
# WHAT before the message
proc spice::read_rows {path width what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what: cannot read '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != $width} {
            error "$what: $path line $number has [llength $words] columns, not $width"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "$what: $path line $number: '$word' is not a number"
            }
        }
        lappend rows [list $number $words]
    }
    return $rows
}
