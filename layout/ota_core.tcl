units internal
snap internal
set pitch 0.8
set tracks {}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# a via onto a track, which grows to take it in
proc land {net x y} {
    global tracks
    cut via1 $x $y
    if {[dict exists $tracks "$net $y"]} {
        lassign [dict get $tracks "$net $y"] x0 x1
        dict set tracks "$net $y" [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set tracks "$net $y" [list $x $x]
    }
}

# one generator call in its own cell, placed with its origin at x y
proc place {device parameters x y {orientation ""}} {
    set name [string map {sky130_fd_pr__ "" . p} ota_${device}_[join [dict values $parameters] _]]
    if {$name ni [cellname list allcells]} {
        magic::load $name
        box values 0 0 0 0
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
        magic::load ulura_ota_core
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name {*}$orientation child 0 0
}

proc polycont {device} {
    return [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
}

# a row of segments, each one generator call of shared diffusions written as
# d0 g1 d1 g2 d2 ..., with source and drain wires on one side and gates on the other
proc row {orient well segments} {
    global cursor pitch
    set gap 1.0
    set width [expr {-$gap}]
    set wmax 0
    set reach 0
    set sides {}
    set gates {}
    foreach segment $segments {
        lassign $segment device w l nets
        set nf [expr {([llength $nets] - 1) / 2}]
        set width [expr {$width + $nf * ($l + 0.29) + 0.29 + $gap}]
        set wmax [expr {max($wmax, $w)}]
        set reach [expr {max($reach, $w / 2 + [polycont $device] + 0.165)}]
        foreach {side gate} $nets {
            if {$side ni $sides} {lappend sides $side}
            if {$gate ne "" && $gate ni $gates} {lappend gates $gate}
        }
    }
    if {$well ni $sides} {lappend sides $well}
    set ringside [expr {$wmax / 2 + 0.63}]
    set ringgate [expr {$reach + 0.5}]
    set high [expr {$ringside + 1.0 + ([llength $sides] - 1) * $pitch + 0.5}]
    set low [expr {$ringgate + 1.0 + ([llength $gates] - 1) * $pitch + 0.5}]
    set sign [expr {$orient eq "up" ? 1 : -1}]
    set yg [expr {$cursor - ($sign > 0 ? $high : $low)}]
    set cursor [expr {$cursor - $high - $low - 1.0}]
    foreach net $sides {
        dict set track $net [expr {$yg + $sign * ($ringside + 1.0 + [lsearch $sides $net] * $pitch)}]
    }
    foreach net $gates {
        dict set gatetrack $net [expr {$yg - $sign * ($ringgate + 1.0 + [lsearch $gates $net] * $pitch)}]
    }

    # devices, with each diffusion and gate wired to its track
    set x [expr {-$width / 2}]
    foreach segment $segments {
        lassign $segment device w l nets
        set nf [expr {([llength $nets] - 1) / 2}]
        set step [expr {$l + 0.29}]
        set cx [expr {$x + ($nf * $step + 0.29) / 2}]
        set shift [expr {([polycont $device] + 0.035) / 2}]
        place $device [list w $w l $l nf $nf guard 0 topc 0 botc 1] $cx \
            [expr {$yg - $sign * $shift}] [expr {$sign > 0 ? "" : "v"}]
        set pad [expr {$yg - $sign * ($w / 2 + [polycont $device])}]
        set sx [expr {$x + 0.145}]
        foreach {side gate} $nets {
            set ty [dict get $track $side]
            rect metal1 [expr {$sx - 0.115}] $yg [expr {$sx + 0.115}] $ty
            land $side $sx $ty
            if {$gate ne ""} {
                set gx [expr {$sx + $step / 2}]
                set ty [dict get $gatetrack $gate]
                rect metal1 [expr {$gx - 0.2}] $pad [expr {$gx + 0.2}] $ty
                land $gate $gx $ty
            }
            set sx [expr {$sx + $step}]
        }
        set x [expr {$x + $nf * $step + 0.29 + $gap}]
    }

    # tap ring, tied at its two corners on the wiring side
    set x0 [expr {-$width / 2 - 0.6}]
    set x1 [expr {$width / 2 + 0.6}]
    set ys [expr {$yg + $sign * $ringside}]
    box values [um $x0] [um [expr {min($ys, $yg - $sign * $ringgate)}]] \
        [um $x1] [um [expr {max($ys, $yg - $sign * $ringgate)}]]
    if {$well eq "vss"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    foreach xt [list $x0 $x1] {
        rect locali [expr {$xt - 0.2}] [expr {$ys - 0.2}] [expr {$xt + 0.2}] [expr {$ys + 0.2}]
        cut mcon $xt $ys
        rect metal1 [expr {$xt - 0.115}] $ys [expr {$xt + 0.115}] [dict get $track $well]
        land $well $xt [dict get $track $well]
    }
}

# a vertical metal3 strap through every track of a net
proc strap {net x {reach {}}} {
    global tracks straps
    set ys $reach
    dict for {key span} $tracks {
        lassign $key name y
        if {$name eq $net} {
            lassign $span x0 x1
            dict set tracks $key [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
            cut via2 $x $y
            lappend ys $y
        }
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
    dict lappend straps $net [list $x [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]]
}

# a mim capacitor beside the rows, its top plate reached in metal4 at a strap and its
# bottom plate joined to the vss strap in metal3. the left ones are flipped so that the
# generator's bottom plate contact column faces away from the straps
proc mim {size x y vss strap} {
    global ends
    set side [expr {$x < 0 ? -1 : 1}]
    place sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] $x $y [expr {$side < 0 ? "h" : ""}]
    set inner [expr {$x - $side * ($size / 2 - 2)}]
    set offset [expr {$size > 20 ? 10 : 2}]
    rect metal3 $x [expr {$y - $offset - 1}] $vss [expr {$y - $offset + 1}]
    rect metal4 $inner [expr {$y + $offset - 1}] $strap [expr {$y + $offset + 1}]
    cut via3 $strap [expr {$y + $offset}]
    dict lappend ends $vss [expr {$y - $offset}]
    dict lappend ends $strap [expr {$y + $offset}]
}

proc repeat {count text} {
    return [string repeat "$text " $count]
}

magic::load ulura_ota_core
set cursor 0
set straps {}

# dve loads and mirror inputs, 4:1 in common centroid, halves mirrored about x = 0
set lvtp sky130_fd_pr__pfet_01v8_lvt
row up vdd [list \
    [list $lvtp 0.63 20 {vdd vgp outp vgp vdd}] [list $lvtp 0.63 20 {vdd vgp repp}] \
    [list $lvtp 0.63 20 {vdd vgp outp vgp vdd}] [list $lvtp 0.63 20 {vdd vgn outn vgn vdd}] \
    [list $lvtp 0.63 20 {repn vgn vdd}] [list $lvtp 0.63 20 {vdd vgn outn vgn vdd}]]

# tail with its bias master in the middle and dummies at the ends
set tail [repeat 6 "vbp tail vbp vdd"]
row up vdd [list [list $lvtp 4 4 "vdd vdd vdd $tail vbp vbp vbp vdd $tail vdd vdd"]]

# input pair in two rows of abba units, each unit two fingers on a shared drain
set a "inp foldn inp tail"
set b "inn foldp inn tail"
row up tail [list [list $lvtp 10 4 "tail tail tail [repeat 5 "$a $b $b $a"] tail tail"]]
row down tail [list [list $lvtp 10 4 "tail tail tail [repeat 5 "$b $a $a $b"] tail tail"]]

# cascodes with their bias pair in the middle
set lvtn sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
row up vss [list [list $lvtn 6 6 {repp vcasn foldrp}] \
    [list $lvtn 6 6 {outp vcasn foldp vcasn outp vcasn foldp vcasn outp}] \
    [list $lvtn 1 1 {vcasn vcasn casb}] [list $nfet 1.0 20 {casb vcasn vss}] \
    [list $lvtn 6 6 {outn vcasn foldn vcasn outn vcasn foldn vcasn outn}] \
    [list $lvtn 6 6 {foldrn vcasn repn}]]

# replica, folding and cmfb sinks in one row of 20 um fingers, the bias master in the middle
row up vss [list [list $nfet 0.63 20 {m6p vbn foldrp vbn m6p vbn vss vbn m6p}] \
    [list $nfet 2.5 20 {vss vbn foldp vbn vss vbn foldp vbn vss vcmfb foldp vcmfb vss vbn foldp vbn vss}] \
    [list $nfet 2.5 20 {vss vbn vbn}] \
    [list $nfet 2.5 20 {vss vbn foldn vbn vss vcmfb foldn vcmfb vss vbn foldn vbn vss vbn foldn vbn vss}] \
    [list $nfet 0.63 20 {m6n vbn vss vbn m6n vbn foldrn vbn m6n}]]

# replica node and output capacitors beside the rows
set ends {}
foreach side {-1 1} {
    mim 10 [expr {$side * 112}] -68 [expr {$side * 102}] [expr {$side * 100.5}]
    mim 44 [expr {$side * 135}] -30 [expr {$side * 102}] [expr {$side * 99}]
}

# straps between rows just outside the input pair, mirrored for the two halves
foreach side {-1 1} half {p n} {
    strap vss [expr {$side * 102}] [dict get $ends [expr {$side * 102}]]
    strap rep$half [expr {$side * 100.5}] [dict get $ends [expr {$side * 100.5}]]
    strap out$half [expr {$side * 99}] [dict get $ends [expr {$side * 99}]]
    strap fold$half [expr {$side * 97.5}]
    strap foldr$half [expr {$side * 96}]
    strap tail [expr {$side * 94.5}]
    strap vdd [expr {$side * 93}]
}
strap vbp 0
strap inp -3
strap inn 3
strap vcasn 1.5
strap vbn 0

dict for {key span} $tracks {
    lassign $key net y
    lassign $span x0 x1
    rect metal2 [expr {$x0 - 0.3}] [expr {$y - 0.2}] [expr {$x1 + 0.3}] [expr {$y + 0.2}]
}

# port labels on the straps, or on the track where a net has none
foreach net {vdd vss inp inn outp outn repp repn vgp vgn vcmfb vbp vbn vcasn} {
    if {[dict exists $straps $net]} {
        lassign [lindex [dict get $straps $net] 0] x y
        set layer metal3
    } else {
        dict for {key span} $tracks {
            if {[lindex $key 0] eq $net} {
                set y [lindex $key 1]
                set x [expr {[lindex $span 0] - 0.2}]
            }
        }
        set layer metal2
    }
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

select top cell
units microns
puts "ulura_ota_core: [box size]"
file mkdir build/gds
gds write build/gds/ulura_ota_core.gds
quit -noprompt
