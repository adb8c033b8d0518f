source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

# hand arithmetic for dve_ota.op

# half p, folding node: input gds, sink gds, cmfb sink gds
set foldP [expr {0.1e-6 + 0.5e-6 + 0.2e-6}]
set gmt3P [expr {10e-6 + 1.8e-6 + 0.2e-6}]
set outP [expr {37.5e-9 + 0.2e-6 * $foldP / ($gmt3P + $foldP) + 1 / 20e6}]

# half p, replica folding node: sink, then each dac cell over its switch
set foldrP [expr {0.9e-6
    + 0.02e-6 * 4.38e-6 / ((0.5e-6 + 0.02e-6 + 0.1e-6) + 4.38e-6)
    + 0.03e-6 * 4.35e-6 / ((0.5e-6 + 0.03e-6 + 0.12e-6) + 4.35e-6)}]
set repP [expr {4.4e-9 + 0.05e-6 * $foldrP / ((4e-6 + 0.05e-6 + 0.7e-6) + $foldrP) + 1 / 80e6}]

# half p, load gate: pair device over the tail node, mirror output, diode, bias sink
set d1P [expr {6e-6 + 0.06e-6}]
set tsP [expr {(5e-6 + 0.05e-6) * $d1P / (0.05e-6 + $d1P) + 0.1e-6}]
set vgP [expr {0.05e-6 * $tsP / ((5.2e-6 + 0.05e-6) + $tsP) + 0.06e-6 + (4e-6 + 0.04e-6) + 0.05e-6}]

# half p, error amplifier: nodes d1, ts and vg with the tail free, solved by cramer's rule.
# xm1 (out) drains into the mirror diode xm3, xm2 (rep) into vg, xm4 mirrors d1 onto vg
proc det3 {m} {
    lassign $m r1 r2 r3
    lassign $r1 a b c
    lassign $r2 d e f
    lassign $r3 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}
proc eaGain {gm1 gds1 gm2 gds2 gm3 gds3 gm4 gds4 gds5 gm6 gds6 gds7 vout vrep} {
    set m [list \
        [list [expr {$gds1 + $gm3 + $gds3}] [expr {-($gm1 + $gds1)}] 0.0] \
        [list [expr {-$gds1}] [expr {$gm1 + $gds1 + $gm2 + $gds2 + $gds5}] [expr {-$gds2}]] \
        [list $gm4 [expr {-($gm2 + $gds2)}] [expr {$gds2 + $gds4 + $gm6 + $gds6 + $gds7}]]]
    set rhs [list [expr {-$gm1 * $vout}] [expr {$gm1 * $vout + $gm2 * $vrep}] [expr {-$gm2 * $vrep}]]
    set last [lmap row $m value $rhs {lreplace $row 2 2 $value}]
    expr {[det3 $last] / [det3 $m]}
}
set aOutP [expr {abs([eaGain 5e-6 0.05e-6 5.2e-6 0.05e-6 6e-6 0.06e-6 6e-6 0.06e-6 0.1e-6 4e-6 0.04e-6 0.05e-6 1 0])}]
set aRepP [expr {abs([eaGain 5e-6 0.05e-6 5.2e-6 0.05e-6 6e-6 0.06e-6 6e-6 0.06e-6 0.1e-6 4e-6 0.04e-6 0.05e-6 0 1])}]

set xP [expr {$aRepP * 2e-6 / $repP}]
set kP [expr {8e-6 / 2e-6 * $repP / $outP}]
set cP [expr {$aOutP * 8e-6 / $outP - $xP}]
set netP [expr {$outP * (1 - $cP) / (1 + $xP)}]
set gmP [expr {60e-6 * $gmt3P / ($gmt3P + $foldP)}]

# half n, the same steps with its own values
set foldN [expr {0.12e-6 + 0.48e-6 + 0.22e-6}]
set gmt3N [expr {10.5e-6 + 1.9e-6 + 0.22e-6}]
set outN [expr {40e-9 + 0.22e-6 * $foldN / ($gmt3N + $foldN) + 1 / 25e6}]
set foldrN [expr {0.85e-6
    + 0.025e-6 * 4.375e-6 / ((0.5e-6 + 0.025e-6 + 0.1e-6) + 4.375e-6)
    + 0.02e-6 * 4.4e-6 / ((0.5e-6 + 0.02e-6 + 0.1e-6) + 4.4e-6)}]
set repN [expr {3.2e-9 + 0.06e-6 * $foldrN / ((4.2e-6 + 0.06e-6 + 0.72e-6) + $foldrN) + 1 / 100e6}]
set d1N [expr {6e-6 + 0.06e-6}]
set tsN [expr {(4.8e-6 + 0.04e-6) * $d1N / (0.04e-6 + $d1N) + 0.12e-6}]
set vgN [expr {0.05e-6 * $tsN / ((5e-6 + 0.05e-6) + $tsN) + 0.06e-6 + (4e-6 + 0.05e-6) + 0.04e-6}]
set aOutN [expr {abs([eaGain 4.8e-6 0.04e-6 5e-6 0.05e-6 6e-6 0.06e-6 6e-6 0.06e-6 0.12e-6 4e-6 0.05e-6 0.04e-6 1 0])}]
set aRepN [expr {abs([eaGain 4.8e-6 0.04e-6 5e-6 0.05e-6 6e-6 0.06e-6 6e-6 0.06e-6 0.12e-6 4e-6 0.05e-6 0.04e-6 0 1])}]
set xN [expr {$aRepN * 2e-6 / $repN}]
set kN [expr {8.4e-6 / 2e-6 * $repN / $outN}]
set cN [expr {$aOutN * 8.4e-6 / $outN - $xN}]
set netN [expr {$outN * (1 - $cN) / (1 + $xN)}]
set gmN [expr {58e-6 * $gmt3N / ($gmt3N + $foldN)}]

set cMean [expr {($cP + $cN) / 2}]
set gain [expr {($gmP + $gmN) / ($netP + $netN)}]
set base [expr {($gmP + $gmN) / ($outP + $outN)}]

proc measureCase {core op {table {}}} {
    global cases roles
    if {$table eq ""} {
        set table $roles
    }
    dve::measure [otaElements $core] [dve::read_op [file join $cases $op]] $table
}

# figures of the schematic netlist

test dve-1.1 {hand figures are the intended ones} -body {
    list [format %.3f $cP] [format %.3f $cN] [format %.0f $xP] [format %.1f $gain]
} -result {0.624 0.324 96 111573.2}

test dve-1.2 {half p} -body {
    set result [measureCase dve_core.spice dve_ota.op]
    list [near [dict get $result p g_o] $outP] [near [dict get $result p g_r] $repP] \
        [near [dict get $result p g_vg] $vgP] [near [dict get $result p k] $kP] \
        [near [dict get $result p x] $xP] [near [dict get $result p c] $cP] \
        [near [dict get $result p gm_in_eff] $gmP]
} -result {1 1 1 1 1 1 1}

test dve-1.3 {half n} -body {
    set result [measureCase dve_core.spice dve_ota.op]
    list [near [dict get $result n g_o] $outN] [near [dict get $result n g_r] $repN] \
        [near [dict get $result n g_vg] $vgN] [near [dict get $result n k] $kN] \
        [near [dict get $result n x] $xN] [near [dict get $result n c] $cN] \
        [near [dict get $result n gm_in_eff] $gmN]
} -result {1 1 1 1 1 1 1}

test dve-1.4 {mean ratio, gain and base gain} -body {
    set result [measureCase dve_core.spice dve_ota.op]
    list [near [dict get $result c] $cMean] [near [dict get $result gain] $gain] \
        [near [dict get $result gain_db] [expr {20 * log10($gain)}]] \
        [dict get $result gain_sign] [near [dict get $result base] $base]
} -result {1 1 1 1 1}

test dve-1.5 {ratio implied by a simulated gain} -body {
    set result [measureCase dve_core.spice dve_ota.op]
    set xMean [expr {($xP + $xN) / 2}]
    list [near [dve::implied_ratio $result $gain] [expr {1 - (1 + $xMean) * $base / $gain}]] \
        [near [dve::implied_ratio $result -2e5] [expr {1 + (1 + $xMean) * $base / 2e5}]] \
        [expr {[dve::implied_ratio $result -2e5] > 1}]
} -result {1 1 1}

# halves in both orders

test dve-2.1 {c_p above c_n} -body {
    set result [measureCase dve_core.spice dve_ota.op]
    list [expr {[dict get $result p c] > [dict get $result n c]}] \
        [near [dict get $result p c] $cP] [near [dict get $result n c] $cN]
} -result {1 1 1}

test dve-2.2 {c_n above c_p with the halves exchanged} -body {
    set result [measureCase dve_core.spice dve_ota_swapped.op]
    list [expr {[dict get $result n c] > [dict get $result p c]}] \
        [near [dict get $result n c] $cP] [near [dict get $result p c] $cN] \
        [near [dict get $result c] $cMean]
} -result {1 1 1 1}

# extracted netlist

test dve-3.1 {flat netlist with fingers and dummies gives the same figures} -body {
    set result [measureCase dve_core_flat.spice dve_ota_flat.op]
    list [near [dict get $result p c] $cP] [near [dict get $result n c] $cN] \
        [near [dict get $result p g_o] $outP] [near [dict get $result n g_r] $repN] \
        [near [dict get $result gain] $gain]
} -result {1 1 1 1 1}

test dve-3.2 {folding node found from the cascode when the role table leaves it out} -body {
    set table $roles
    dict unset table p fold
    dict unset table n fold
    set result [measureCase dve_core_flat.spice dve_ota_flat.op $table]
    list [near [dict get $result p c] $cP] [near [dict get $result n gm_in_eff] $gmN]
} -result {1 1}

test dve-3.3 {vectors cover every finger, resistors are measured apart} -body {
    set lines [dve::vectors [otaElements dve_core_flat.spice] $roles]
    list [expr {"@m.xota.xcore.x18.msky130_fd_pr__pfet_01v8_lvt\[gds\]" in $lines}] \
        [llength [lsearch -all $lines *xr3*]] \
        [llength [lsearch -all $lines *x22*]] [llength [lsearch -all $lines *xcmfb.xm*]]
} -result {1 0 0 0}

test dve-3.4 {each resistor is measured in place from its head current} -body {
    lrange [dve::resistor_lines [otaElements dve_core.spice] $roles] 0 1
} -result {{let dveprobe_xota_xcmfb_xr1 = real(((v(outp)-v(xota.xcmfb.xr1.t1))/@r.xota.xcmfb.xr1.rend1[resistance])/(v(outp)-v(xota.cm)))} {print dveprobe_xota_xcmfb_xr1}}

# fingers drawn either way round, as Magic writes them

set drawnVolts {vdd 1.5 outp 0.6 outn 0.6 xota.repp 0.6 xota.repn 0.6 xota.xcore.tail 0.9
    xota.xcore.foldp 0.36 xota.xcore.foldn 0.36 xota.foldrp 0.36 xota.foldrn 0.36}

proc withVolts {values volts} {
    dict for {net value} $volts {
        dict set values v($net) $value
    }
    return $values
}

test dve-3.5 {exchanged drains and sources are turned by their voltages} -body {
    set values [withVolts [dve::read_op [file join $cases dve_ota_flat.op]] $drawnVolts]
    set result [dve::measure [otaElements dve_core_reversed.spice] $values $roles]
    list [near [dict get $result p c] $cP] [near [dict get $result n c] $cN] \
        [near [dict get $result p g_o] $outP] [near [dict get $result n g_r] $repN] \
        [near [dict get $result gain] $gain]
} -result {1 1 1 1 1}

test dve-3.6 {without the voltages the exchanged fingers give other figures} -body {
    set result [measureCase dve_core_reversed.spice dve_ota_flat.op]
    list [near [dict get $result p g_o] $outP 1e-3] [near [dict get $result n c] $cN 1e-3]
} -result {0 0}

test dve-3.7 {vectors hold the voltage of every channel net} -body {
    set lines [dve::vectors [otaElements dve_core_reversed.spice] $roles]
    list [expr {"v(xota.xcore.tail)" in $lines}] [expr {"v(xota.foldrn)" in $lines}] \
        [expr {"v(0)" in $lines}]
} -result {1 1 0}

# missing or garbled input

test dve-4.1 {missing device} -body {
    set elements {}
    foreach element [otaElements dve_core.spice] {
        if {[dict get $element path] ne "xota.xcore.xm9n"} {
            lappend elements $element
        }
    }
    dve::measure $elements [dve::read_op [file join $cases dve_ota.op]] $roles
} -returnCodes error -match glob -result {*half n: no mirror input M9*drain xota.repn*gate xota.vgn*}

test dve-4.2 {wrong error amplifier path} -body {
    set table $roles
    dict set table p ea xota.xeaq
    measureCase dve_core.spice dve_ota.op $table
} -returnCodes error -match glob -result {*half p: no error amplifier device on outp inside xota.xeaq*}

test dve-4.3 {missing op value} -body {
    set values [dve::read_op [file join $cases dve_ota.op]]
    dict unset values {@m.xota.xcore.xm7p.msky130_fd_pr__pfet_01v8_lvt[gds]}
    dve::measure [otaElements dve_core.spice] $values $roles
} -returnCodes error -match glob -result {*@m.xota.xcore.xm7p.msky130_fd_pr__pfet_01v8_lvt\[gds\] is missing*}

test dve-4.4 {missing resistor conductance} -body {
    set values [dve::read_op [file join $cases dve_ota.op]]
    dict unset values dveprobe_xota_xcmfb_xr4
    dve::measure [otaElements dve_core.spice] $values $roles
} -returnCodes error -match glob -result {*dveprobe_xota_xcmfb_xr4 is missing*}

test dve-4.5 {NaN value} -body {
    dve::parse "@m.xota.xcore.xm3p.msky130_fd_pr__nfet_01v8\[gm\] = nan\n"
} -returnCodes error -match glob -result {*xm3p*is nan*}

test dve-4.6 {truncated line} -body {
    set text [opText dve_ota.op]
    dve::parse [string range $text 0 [expr {[string last "= " $text] + 5}]]
} -returnCodes error -match glob -result {*garbled value*}

test dve-4.7 {line cut before its value} -body {
    dve::parse "@m.xota.xcore.xm7p.msky130_fd_pr__pfet_01v8_lvt\[gm\] = 8e-06\n@m.xota.xcore.xm7p.msky130_fd\n"
} -returnCodes error -match glob -result {*line 2: garbled line*}

test dve-4.8 {empty file} -body {
    dve::read_op [writeScratch empty.op ""]
} -returnCodes error -match glob -result {*empty.op holds no values}

test dve-4.9 {nonexistent file} -body {
    dve::read_op [file join $cases dve_nothing.op]
} -returnCodes error -match glob -result {*cannot read op listing*dve_nothing.op*}

test dve-4.10 {zero transconductance of M9} -body {
    set values [dve::read_op [file join $cases dve_ota.op]]
    dict set values {@m.xota.xcore.xm9p.msky130_fd_pr__pfet_01v8_lvt[gm]} 0.0
    dve::measure [otaElements dve_core.spice] $values $roles
} -returnCodes error -match glob -result {*gm of M9 in half p is zero}

test dve-4.11 {role table without a ground list} -body {
    set table $roles
    dict unset table acground
    measureCase dve_core.spice dve_ota.op $table
} -returnCodes error -result {dve: role table has no 'acground'}

test dve-4.12 {chatter is skipped and names are read in lower case} -body {
    dve::parse "Circuit: test\nDoing analysis at TEMP = 27.0 and TNOM = 27.0\nV(OUT) = 1.5e-01\n"
} -result {v(out) 0.15}

file delete -force $scratch
cleanupTests
