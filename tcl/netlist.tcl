package require Tcl 8.6

namespace eval netlist {
    namespace export read flatten merge resolve
}

# reading

proc netlist::read {files} {
    set db [dict create subckts {} top {} globals {0}]
    foreach file $files {
        if {![file readable $file]} {
            error "netlist: cannot read file '$file'"
        }
        set channel [open $file r]
        set text [::read $channel]
        close $channel
        set db [AddText $db $text $file]
    }
    return $db
}

proc netlist::Logical {text} {
    set lines {}
    foreach raw [split [string map {\r {}} $text] \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[$;].*$} $line {} line
        regsub {^[$;].*$} $line {} line
        set line [string tolower [string trim $line]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                continue
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc netlist::AddText {db text file} {
    set current {}
    set skip 0
    foreach line [Logical $text] {
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$skip} {
            if {$first eq ".endc"} {
                set skip 0
            }
            continue
        }
        switch -- $first {
            .control {
                set skip 1
            }
            .subckt {
                if {$current ne ""} {
                    error "netlist: nested .subckt '[lindex $words 1]' in '$file'"
                }
                set current [lindex $words 1]
                lassign [Split [lsearch -all -inline -not -exact [lrange $words 2 end] params:]] ports params
                dict set db subckts $current [dict create ports $ports params $params body {} file $file]
            }
            .ends {
                if {$current eq ""} {
                    error "netlist: .ends without .subckt in '$file'"
                }
                set current {}
            }
            .global {
                dict set db globals [lsort -unique [concat [dict get $db globals] [lrange $words 1 end]]]
            }
            default {
                if {[string index $first 0] eq "."} {
                    continue
                }
                if {$current eq ""} {
                    dict lappend db top $words
                } else {
                    dict with db {
                        dict with subckts $current {
                            lappend body $words
                        }
                    }
                }
            }
        }
    }
    if {$current ne ""} {
        error "netlist: .subckt '$current' in '$file' has no .ends"
    }
    return $db
}

# flattening

proc netlist::IsKit {db name} {
    expr {[string match sky130_fd_pr__* $name] && ![dict exists $db subckts $name]}
}

proc netlist::Kind {model} {
    if {[string match *nfet* $model]} {
        return nmos
    }
    if {[string match *pfet* $model]} {
        return pmos
    }
    if {[string match *res_* $model]} {
        return res
    }
    return other
}

# words to positional words and key=value parameters
proc netlist::Split {words} {
    set positional {}
    set params {}
    foreach word $words {
        if {[string match *=* $word]} {
            lassign [split $word =] key value
            dict set params $key $value
        } else {
            lappend positional $word
        }
    }
    return [list $positional $params]
}

# instance line to name, nets, cell and parameters
proc netlist::Instance {words} {
    set name [lindex $words 0]
    lassign [Split [lrange $words 1 end]] nets params
    if {[llength $nets] < 1} {
        error "netlist: instance '$name' names no cell"
    }
    return [list $name [lrange $nets 0 end-1] [lindex $nets end] $params]
}

# parameter value from the enclosing scope, or as written
proc netlist::Value {value scope} {
    set body [string trim $value "{}'\""]
    if {[dict exists $scope $body]} {
        return [dict get $scope $body]
    }
    if {$body eq $value} {
        return $value
    }
    set expression [regsub -all {\m[a-z_][a-z0-9_]*\M} $body {[netlist::Lookup {&} $scope]}]
    if {[catch {expr [subst $expression]} result]} {
        return $value
    }
    return $result
}

proc netlist::Lookup {name scope} {
    if {[dict exists $scope $name]} {
        return [dict get $scope $name]
    }
    error "unknown parameter $name"
}

proc netlist::flatten {db {top {}}} {
    set top [string tolower [string trim $top]]
    set elements {}
    set nets {}
    if {$top eq ""} {
        set lines [dict get $db top]
        set prefix {}
        set map {}
        set scope {}
    } elseif {[dict exists $db subckts $top]} {
        set lines [dict get $db subckts $top body]
        set prefix {}
        set map {}
        foreach port [dict get $db subckts $top ports] {
            dict set map $port $port
        }
        set scope [dict get $db subckts $top params]
    } else {
        set lines [list [regexp -all -inline {\S+} [string tolower [regsub -all {\s*=\s*} $top =]]]]
        if {[llength [lindex $lines 0]] < 2 || [string index [lindex $lines 0 0] 0] ne "x"} {
            error "netlist: '$top' is neither a subcircuit nor an instance line"
        }
        set prefix {}
        set map {}
        set scope {}
    }
    Expand $db $lines $prefix $map $scope elements nets 0
    return [dict create elements $elements nets $nets]
}

proc netlist::FlatNet {db net prefix map} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    if {$net in [dict get $db globals] || $prefix eq ""} {
        return $net
    }
    return $prefix.$net
}

proc netlist::Expand {db lines prefix map scope elementsVar netsVar depth} {
    upvar 1 $elementsVar elements $netsVar netmap
    if {$depth > 50} {
        error "netlist: hierarchy deeper than 50 levels at '$prefix'"
    }
    foreach words $lines {
        set letter [string index [lindex $words 0] 0]
        if {$letter ni {x m}} {
            continue
        }
        lassign [Instance $words] name localNets cell params
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set flatNets {}
        foreach net $localNets {
            set flat [FlatNet $db $net $prefix $map]
            lappend flatNets $flat
            dict set netmap $prefix/$net $flat
        }
        set values {}
        dict for {key value} $params {
            dict set values $key [Value $value $scope]
        }

        if {$letter eq "m" || [IsKit $db $cell]} {
            set kind [Kind $cell]
            if {$kind eq "other"} {
                continue
            }
            if {$letter eq "m"} {
                set device m.$path
                if {$prefix eq ""} {
                    set device $path
                }
            } else {
                set device m.$path.m$cell
            }
            set terminals [expr {$kind eq "res" ? {r0 r1 sub} : {d g s b}}]
            if {[llength $flatNets] != [llength $terminals]} {
                error "netlist: '$path' ($cell) has [llength $flatNets] nets, expected [llength $terminals]"
            }
            set netDict {}
            foreach terminal $terminals net $flatNets {
                dict set netDict $terminal $net
            }
            lappend elements [dict create path $path kind $kind model $cell \
                nets $netDict params $values device $device]
            continue
        }

        if {![dict exists $db subckts $cell]} {
            error "netlist: '$path' calls unknown subcircuit '$cell'"
        }
        set definition [dict get $db subckts $cell]
        set ports [dict get $definition ports]
        if {[llength $ports] != [llength $flatNets]} {
            error "netlist: '$path' connects [llength $flatNets] nets to '$cell', which has [llength $ports] ports"
        }
        set innerMap {}
        foreach port $ports net $flatNets {
            dict set innerMap $port $net
        }
        set innerScope [dict merge [dict get $definition params] $values]
        Expand $db [dict get $definition body] $path $innerMap $innerScope elements netmap [incr depth]
        incr depth -1
    }
}

# flat name of a net seen from inside an instance path
proc netlist::resolve {flat path net} {
    set net [string tolower $net]
    if {[dict exists $flat nets $path/$net]} {
        return [dict get $flat nets $path/$net]
    }
    foreach element [dict get $flat elements] {
        if {[string match $path.* [dict get $element path]]} {
            return [expr {$path eq "" ? $net : "$path.$net"}]
        }
    }
    error "netlist: no instance '$path' holds net '$net'"
}

# merging fingers

# dummies out, parallel fingers joined
proc netlist::merge {elements} {
    set groups {}
    foreach element $elements {
        set nets [dict get $element nets]
        switch -- [dict get $element kind] {
            nmos - pmos {
                if {[dict get $nets d] eq [dict get $nets s]} {
                    continue
                }
                # an extracted finger may list its drain and source either way round
                set key [list [dict get $element model] [dict get $nets g] [dict get $nets b] \
                    {*}[lsort [list [dict get $nets d] [dict get $nets s]]]]
            }
            res {
                if {[dict get $nets r0] eq [dict get $nets r1]} {
                    continue
                }
                set key [list [dict get $element model] \
                    {*}[lsort [list [dict get $nets r0] [dict get $nets r1]]]]
            }
            default {
                continue
            }
        }
        if {![dict exists $groups $key]} {
            dict set groups $key [dict merge $element {paths {} devices {} members {}}]
        }
        dict update groups $key group {
            dict lappend group paths [dict get $element path]
            dict lappend group devices [dict get $element device]
            dict lappend group members $element
        }
    }
    return [dict values $groups]
}
