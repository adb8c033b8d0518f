package require Tcl 8.6
package require tcltest

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl dve.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl spice.tcl]
source [file join $root tcl loop.tcl]

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ulura_tcl_[pid]]

set otaLine "xota inp inn outp outn vdd 0 vcasn vbn vbr vbt vref vbpd vbnd trim0 trim0b ulura_ota"
set roles {
    acground {vdd 0 inp inn vcasn vbn vbr vbt vref vbpd vbnd trim0 trim0b xota.cm xota.vcmfb xota.xcore.tail}
    p {out outp rep xota.repp vg xota.vgp fold xota.xcore.foldp ea xota.xeap}
    n {out outn rep xota.repn vg xota.vgn fold xota.xcore.foldn ea xota.xean}
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc otaElements {core} {
    global cases otaLine
    set files {}
    foreach name [list $core dve_ota.spice dve_error_amp.spice dve_cmfb.spice dve_trim_dac.spice] {
        lappend files [file join $cases $name]
    }
    dict get [netlist::flatten [netlist::read $files] $otaLine] elements
}

proc writeScratch {name text} {
    global scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc opText {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}
