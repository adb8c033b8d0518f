package require Tcl 8.6
source [file join [file dirname [info script]] netlist.tcl]

namespace eval dve {
    namespace export parse read_op measure implied_ratio vectors resistor_lines
    variable depthLimit 4
}

# op listing

proc dve::parse {text {source listing}} {
    set values {}
    set number 0
    foreach line [split [string map {\r {}} $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        # a well-formed line passes one expression; any other is judged by the checks below
        if {[regexp {^(\S+)\s*=\s*([-+]?[0-9]+(?:\.[0-9]*)?[eE][-+]?[0-9]{2,3})$} $line -> name value]} {
            dict set values [string tolower $name] [expr {double($value)}]
        } elseif {[regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            set name [string tolower $name]
            if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
                error "dve: $source line $number: $name is $value"
            }
            # ngspice prints every value with a two-digit exponent, so a
            # value without one is taken as cut short
            if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?[eE][-+]?[0-9]{2,3}$} $value]} {
                error "dve: $source line $number: garbled value for $name: '$line'"
            }
            dict set values $name [expr {double($value)}]
        } elseif {[regexp -nocase {^(@|[iv]\(|\S+#branch)} $line]} {
            error "dve: $source line $number: garbled line '$line'"
        }
    }
    if {[dict size $values] == 0} {
        error "dve: $source holds no values"
    }
    return $values
}

proc dve::read_op {file} {
    if {![file readable $file]} {
        error "dve: cannot read op listing '$file'"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return [parse $text $file]
}

# device lookup

proc dve::Context {elements values roles} {
    foreach key {acground p n} {
        if {![dict exists $roles $key]} {
            error "dve: role table has no '$key'"
        }
    }
    set merged [lmap element [netlist::merge $elements] {Orient $element $values}]
    set ground [lsort -unique [concat 0 [dict get $roles acground]]]
    set touching {}
    set index 0
    foreach element $merged {
        set nets [dict get $element nets]
        set channel [expr {[dict get $element kind] eq "res" ?
            [list [dict get $nets r0] [dict get $nets r1]] :
            [list [dict get $nets d] [dict get $nets s]]}]
        foreach net $channel {
            dict lappend touching $net $index
        }
        incr index
    }
    return [dict create elements $merged values $values ground $ground touching $touching]
}

# Magic lists a finger's diffusions in drawing order, so half the fingers of a shared
# diffusion come out with drain and source exchanged. each device is turned to its
# operating point where both voltages are known: an nmos source is its lower terminal,
# a pmos source its higher one
proc dve::Volts {values net} {
    if {$net eq "0"} {
        return 0.0
    }
    if {[dict exists $values v($net)]} {
        return [dict get $values v($net)]
    }
    return ""
}

proc dve::Orient {element values} {
    if {[dict get $element kind] ni {nmos pmos}} {
        return $element
    }
    set nets [dict get $element nets]
    set drain [Volts $values [dict get $nets d]]
    set source [Volts $values [dict get $nets s]]
    if {$drain eq "" || $source eq ""} {
        return $element
    }
    if {[dict get $element kind] eq "nmos" ? $drain < $source : $drain > $source} {
        set d [dict get $nets s]
        dict set nets s [dict get $nets d]
        dict set nets d $d
        dict set element nets $nets
    }
    return $element
}

proc dve::Find {ctx half label rule args} {
    set found {}
    set index 0
    foreach element [dict get $ctx elements] {
        if {[dict get $element kind] in {nmos pmos}} {
            set nets [dict get $element nets]
            set match 1
            set channel [list [dict get $nets d] [dict get $nets s]]
            foreach {terminal net} $args {
                if {$terminal in {d s} ? $net ni $channel : [dict get $nets $terminal] ne $net} {
                    set match 0
                }
            }
            if {$match && [{*}$rule $element]} {
                lappend found $index
            }
        }
        incr index
    }
    if {[llength $found] == 0} {
        error "dve: half $half: no $label (a MOS with [Describe $args])"
    }
    if {[llength $found] > 1} {
        set paths {}
        foreach item $found {
            lappend paths [dict get [lindex [dict get $ctx elements] $item] path]
        }
        error "dve: half $half: more than one $label ([join $paths {, }])"
    }
    return [lindex $found 0]
}

proc dve::Describe {pairs} {
    set words {}
    foreach {terminal net} $pairs {
        lappend words "[dict get {d drain g gate s source b bulk} $terminal] $net"
    }
    return [join $words { and }]
}

proc dve::Any {element} {
    return 1
}

proc dve::Inside {path element} {
    expr {$path eq "" || [string match $path.* [dict get $element path]]}
}

proc dve::Kind {kind element} {
    expr {[dict get $element kind] eq $kind}
}

proc dve::Devices {ctx roles half} {
    set role [dict get $roles $half]
    foreach key {out rep vg ea} {
        if {![dict exists $role $key]} {
            error "dve: role table of half $half has no '$key'"
        }
    }
    set out [dict get $role out]
    set rep [dict get $role rep]
    set vg [dict get $role vg]
    set ea [dict get $role ea]

    set devices [dict create \
        m7 [Find $ctx $half "output load M7" dve::Any d $out g $vg] \
        m9 [Find $ctx $half "mirror input M9" dve::Any d $rep g $vg] \
        pair_out [Find $ctx $half "error amplifier device on $out inside $ea" [list dve::Inside $ea] g $out] \
        pair_rep [Find $ctx $half "error amplifier device on $rep inside $ea" [list dve::Inside $ea] g $rep]]

    # an extracted netlist may rename the folding node, so the role table
    # can leave it out and the cascode under out names it instead
    if {[dict exists $role fold]} {
        set fold [dict get $role fold]
    } else {
        set cascodes {}
        set index 0
        foreach element [dict get $ctx elements] {
            set nets [dict get $element nets]
            if {[dict get $element kind] ne "nmos" || $out ni [list [dict get $nets d] [dict get $nets s]]} {
                continue
            }
            set other [expr {[dict get $nets d] eq $out ? [dict get $nets s] : [dict get $nets d]}]
            if {$other ni [dict get $ctx ground]} {
                lappend cascodes $other
            }
        }
        if {[llength [lsort -unique $cascodes]] != 1} {
            error "dve: half $half: cannot tell the folding node under $out (found [llength $cascodes] cascodes)"
        }
        set fold [lindex $cascodes 0]
    }
    dict set devices fold $fold
    dict set devices m3 [Find $ctx $half "cascode M3" dve::Any d $out s $fold]
    dict set devices input [Find $ctx $half "input device" [list dve::Kind pmos] d $fold]
    return $devices
}

# op values

proc dve::Op {ctx index parameter} {
    set element [lindex [dict get $ctx elements] $index]
    set nets [dict get $element nets]
    if {$parameter eq "gmbs" && [dict get $nets b] eq [dict get $nets s]} {
        return 0.0
    }
    set total 0.0
    foreach device [dict get $element devices] {
        set name "@$device\[$parameter\]"
        if {![dict exists $ctx values $name]} {
            error "dve: op value $name is missing ([dict get $element path])"
        }
        set total [expr {$total + [dict get $ctx values $name]}]
    }
    return $total
}

proc dve::ProbeName {path} {
    return dveprobe_[string map {. _} $path]
}

proc dve::Conductance {ctx index} {
    set element [lindex [dict get $ctx elements] $index]
    set total 0.0
    foreach member [dict get $element members] {
        set name [ProbeName [dict get $member path]]
        if {![dict exists $ctx values $name]} {
            error "dve: resistor conductance $name is missing ([dict get $member path])"
        }
        set conductance [dict get $ctx values $name]
        if {$conductance <= 0} {
            error "dve: resistor conductance $name is $conductance ([dict get $member path])"
        }
        set total [expr {$total + $conductance}]
    }
    return $total
}

# node conductance

# each element is reduced to the current leaving the node, p*vn + q*vx,
# with every gate off the node and every bulk not on its source at AC
# ground. The far node x is loaded by Gx, so vx = p*vn/(Gx - q) and the
# element adds p*Gx/(Gx - q).
proc dve::Branch {ctx index node} {
    set element [lindex [dict get $ctx elements] $index]
    set nets [dict get $element nets]
    if {[dict get $element kind] eq "res"} {
        set g [Conductance $ctx $index]
        set other [expr {[dict get $nets r0] eq $node ? [dict get $nets r1] : [dict get $nets r0]}]
        return [list $g [expr {-$g}] $other]
    }
    set gm [Op $ctx $index gm]
    set gds [Op $ctx $index gds]
    set gmbs [Op $ctx $index gmbs]
    set gateOn [expr {[dict get $nets g] eq $node}]
    if {[dict get $nets d] eq $node} {
        set p [expr {$gateOn * $gm + $gds}]
        set q [expr {-($gm + $gds + $gmbs)}]
        return [list $p $q [dict get $nets s]]
    }
    set p [expr {(1 - $gateOn) * $gm + $gds + $gmbs}]
    return [list $p [expr {-$gds}] [dict get $nets d]]
}

proc dve::NodeG {ctx node {excluded {}} {depth 0}} {
    variable depthLimit
    set total 0.0
    if {![dict exists $ctx touching $node]} {
        return $total
    }
    foreach index [dict get $ctx touching $node] {
        if {$index in $excluded} {
            continue
        }
        lassign [Branch $ctx $index $node] p q other
        if {$other in [dict get $ctx ground] || $depth >= $depthLimit} {
            set total [expr {$total + $p}]
            continue
        }
        set far [NodeG $ctx $other [concat $excluded $index] [expr {$depth + 1}]]
        if {$far - $q == 0} {
            error "dve: zero conductance at $other behind [dict get [lindex [dict get $ctx elements] $index] path]"
        }
        set total [expr {$total + $p * $far / ($far - $q)}]
    }
    return $total
}

proc dve::Reach {ctx node {excluded {}} {depth 0}} {
    variable depthLimit
    set found {}
    if {![dict exists $ctx touching $node]} {
        return $found
    }
    foreach index [dict get $ctx touching $node] {
        if {$index in $excluded} {
            continue
        }
        lappend found $index
        set element [lindex [dict get $ctx elements] $index]
        set nets [dict get $element nets]
        if {[dict get $element kind] eq "res"} {
            set other [expr {[dict get $nets r0] eq $node ? [dict get $nets r1] : [dict get $nets r0]}]
        } else {
            set other [expr {[dict get $nets d] eq $node ? [dict get $nets s] : [dict get $nets d]}]
        }
        if {$other ni [dict get $ctx ground] && $depth < $depthLimit} {
            lappend found {*}[Reach $ctx $other [concat $excluded $index] [expr {$depth + 1}]]
        }
    }
    return $found
}

# figures

proc dve::Divide {numerator denominator what} {
    if {$denominator == 0} {
        error "dve: $what is zero"
    }
    return [expr {double($numerator) / $denominator}]
}

# the error amplifier's gain from each input to its output, from a nodal solution of its own
# nets. its tail is not an ac ground here, because the replica drain follows the output and
# the pair sees mostly common mode; with the tail grounded the two gains came out swapped by
# 2 % at 70 c and low supply, which moved the ratio by one
proc dve::EaGains {ctx ea out rep vg} {
    set inside {}
    set outside [dict create 0 1]
    set index 0
    foreach element [dict get $ctx elements] {
        if {[Inside $ea $element]} {
            if {[dict get $element kind] ni {nmos pmos}} {
                error "dve: [dict get $element path] in $ea is not a MOS"
            }
            lappend inside $index
        } else {
            foreach net [dict values [dict get $element nets]] {
                dict set outside $net 1
            }
        }
        incr index
    }
    set unknown [list $vg]
    foreach item $inside {
        set nets [dict get [lindex [dict get $ctx elements] $item] nets]
        foreach net [list [dict get $nets d] [dict get $nets s]] {
            if {![dict exists $outside $net] && $net ni $unknown && $net ni [list $out $rep]} {
                lappend unknown $net
            }
        }
    }

    set gains {}
    foreach driven [list $out $rep] {
        set size [llength $unknown]
        set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
        foreach item $inside {
            set nets [dict get [lindex [dict get $ctx elements] $item] nets]
            set terms [list g [Op $ctx $item gm] d [Op $ctx $item gds] b [Op $ctx $item gmbs]]
            set rows {}
            foreach {terminal sign} {d 1 s -1} {
                set row [lsearch -exact $unknown [dict get $nets $terminal]]
                if {$row >= 0} {
                    lappend rows $row $sign
                }
            }
            foreach {terminal value} $terms {
                foreach {node weight} [list [dict get $nets $terminal] $value [dict get $nets s] [expr {-$value}]] {
                    set column [lsearch -exact $unknown $node]
                    foreach {row sign} $rows {
                        if {$column >= 0} {
                            lset matrix $row $column [expr {[lindex $matrix $row $column] + $sign * $weight}]
                        } elseif {$node eq $driven} {
                            lset matrix $row end [expr {[lindex $matrix $row end] - $sign * $weight}]
                        }
                    }
                }
            }
        }
        lappend gains [lindex [Solve $matrix "the error amplifier $ea"] 0]
    }
    lassign $gains from_out from_rep
    if {$from_out * $from_rep >= 0} {
        error "dve: the error amplifier $ea does not take the difference of $out and $rep"
    }
    return [list [expr {abs($from_out)}] [expr {abs($from_rep)}]]
}

# gaussian elimination with partial pivoting on an augmented matrix
proc dve::Solve {matrix what} {
    set size [llength $matrix]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $k] == 0} {
            error "dve: $what has a node with no conductance"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $k] / [lindex $matrix $k $k]}]
            for {set column $k} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $k $column]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row end]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc dve::Half {ctx roles half} {
    set devices [Devices $ctx $roles $half]
    set role [dict get $roles $half]
    dict with devices {}

    set g_o [NodeG $ctx [dict get $role out]]
    set g_r [NodeG $ctx [dict get $role rep]]
    set g_vg [NodeG $ctx [dict get $role vg]]
    set g_fold [NodeG $ctx $fold [list $m3]]

    set gm9 [Op $ctx $m9 gm]
    set n_eff [Divide [Op $ctx $m7 gm] $gm9 "gm of M9 in half $half"]
    set gm_pair [expr {([Op $ctx $pair_out gm] + [Op $ctx $pair_rep gm]) / 2.0}]
    lassign [EaGains $ctx [dict get $role ea] [dict get $role out] [dict get $role rep] [dict get $role vg]] a_out a_rep
    set a_ea [expr {($a_out + $a_rep) / 2.0}]
    set x [expr {$a_rep * [Divide $gm9 $g_r "conductance at [dict get $role rep]"]}]
    set x_out [expr {$a_out * [Divide [Op $ctx $m7 gm] $g_o "conductance at [dict get $role out]"]}]
    set k [expr {$n_eff * $g_r / $g_o}]
    set c [expr {$x_out - $x}]
    set g_out [expr {$g_o * (1 - $c) / (1 + $x)}]
    set gmt3 [expr {[Op $ctx $m3 gm] + [Op $ctx $m3 gmbs] + [Op $ctx $m3 gds]}]
    set gm_in_eff [expr {[Op $ctx $input gm] * $gmt3 / ($gmt3 + $g_fold)}]

    return [dict create g_o $g_o g_r $g_r g_vg $g_vg g_fold $g_fold n_eff $n_eff \
        gm_pair $gm_pair a_ea $a_ea a_out $a_out a_rep $a_rep x $x x_out $x_out k $k c $c \
        g_out $g_out gm_in_eff $gm_in_eff]
}

proc dve::measure {elements values roles} {
    set ctx [Context $elements $values $roles]
    set result {}
    foreach half {p n} {
        dict set result $half [Half $ctx $roles $half]
    }
    foreach key {c x g_o g_out gm_in_eff} {
        dict set result $key [expr {([dict get $result p $key] + [dict get $result n $key]) / 2.0}]
    }
    set gain [Divide [dict get $result gm_in_eff] [dict get $result g_out] "mean net output conductance"]
    set base [Divide [dict get $result gm_in_eff] [dict get $result g_o] "mean output conductance"]
    dict set result gain $gain
    dict set result gain_db [expr {20 * log10(abs($gain))}]
    dict set result gain_sign [expr {$gain < 0 ? -1 : 1}]
    dict set result base $base
    dict set result base_db [expr {20 * log10(abs($base))}]
    return $result
}

# ratio implied by a simulated signed gain
proc dve::implied_ratio {result gain} {
    set term [Divide [dict get $result base] $gain "simulated gain"]
    return [expr {1 - (1 + [dict get $result x]) * $term}]
}

# deck lines

proc dve::Needed {elements roles} {
    set ctx [Context $elements {} $roles]
    set needed {}
    foreach half {p n} {
        set devices [Devices $ctx $roles $half]
        set role [dict get $roles $half]
        foreach key {m7 m9 m3 input pair_out pair_rep} {
            lappend needed [dict get $devices $key]
        }
        foreach node [list [dict get $role out] [dict get $role rep] [dict get $role vg]] {
            lappend needed {*}[Reach $ctx $node]
        }
        lappend needed {*}[Reach $ctx [dict get $devices fold] [list [dict get $devices m3]]]
        set index 0
        foreach element [dict get $ctx elements] {
            if {[Inside [dict get $role ea] $element]} {
                lappend needed $index
            }
            incr index
        }
    }
    set list {}
    foreach index [lsort -integer -unique $needed] {
        lappend list [lindex [dict get $ctx elements] $index]
    }
    return $list
}

# the operating-point vectors that measure reads: gm, gds, gmbs and id of every transistor
# that it needs, and the voltage of each of their channel nets
proc dve::vectors {elements roles} {
    set vectors {}
    set nets {}
    foreach element [Needed $elements $roles] {
        foreach member [dict get $element members] {
            if {[dict get $member kind] eq "res"} {
                continue
            }
            foreach parameter {gm gds gmbs id} {
                lappend vectors "@[dict get $member device]\[$parameter\]"
            }
            lappend nets [dict get $member nets d] [dict get $member nets s]
        }
    }
    foreach net [lsort -unique $nets] {
        if {$net ne "0"} {
            lappend vectors "v($net)"
        }
    }
    return $vectors
}

# the body of a kit poly resistor is a behavioural source with no readable
# resistance, so each one is measured where it sits: an ac run drives the
# circuit, and the current through the plain head resistor rend1 over the
# voltage across the whole resistor gives its small-signal conductance
proc dve::resistor_lines {elements roles} {
    set lines {}
    foreach element [Needed $elements $roles] {
        if {[dict get $element kind] ne "res"} {
            continue
        }
        foreach member [dict get $element members] {
            set name [ProbeName [dict get $member path]]
            set path [dict get $member path]
            set first [dict get $member nets r0]
            set second [dict get $member nets r1]
            set current "(v($first)-v($path.t1))/@r.$path.rend1\[resistance\]"
            lappend lines "let $name = real(($current)/(v($first)-v($second)))" "print $name"
        }
    }
    return $lines
}
