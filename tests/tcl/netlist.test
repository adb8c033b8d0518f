source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

proc find {elements path} {
    foreach element $elements {
        if {[dict get $element path] eq $path} {
            return $element
        }
    }
    error "no $path"
}

# reading and flattening

test netlist-1.1 {hierarchy flattens to every primitive} -body {
    llength [otaElements dve_core.spice]
} -result 48

test netlist-1.2 {kit MOS with its path, model, nets and vector name} -body {
    set element [find [otaElements dve_core.spice] xota.xcore.xm7p]
    list [dict get $element kind] [dict get $element model] [dict get $element nets] \
        [dict get $element device] [dict get $element params w]
} -result {pmos sky130_fd_pr__pfet_01v8_lvt {d outp g xota.vgp s vdd b vdd} m.xota.xcore.xm7p.msky130_fd_pr__pfet_01v8_lvt 8}

test netlist-1.3 {internal nets take the instance path, ports the parent net} -body {
    set element [find [otaElements dve_core.spice] xota.xeap.xm2]
    dict get $element nets
} -result {d xota.vgp g xota.repp s xota.xeap.ts b xota.xeap.ts}

test netlist-1.4 {kit resistor} -body {
    set element [find [otaElements dve_core.spice] xota.xcmfb.xr3]
    list [dict get $element kind] [dict get $element nets] [dict get $element params]
} -result {res {r0 xota.repp r1 xota.cm sub 0} {w 0.35 l 200}}

test netlist-1.5 {continuation lines, comments and case} -body {
    set path [writeScratch cell.spice "* cell\n.SUBCKT Cell A B\nXM1 A B ; first\n+ 0 0 sky130_fd_pr__NFET_01v8 W=1 L = 2 \$ note\n\n.ENDS\n"]
    set element [lindex [dict get [netlist::flatten [netlist::read [list $path]] cell] elements] 0]
    list [dict get $element nets] [dict get $element params]
} -result {{d a g b s 0 b 0} {w 1 l 2}}

test netlist-1.6 {parameters of the enclosing subcircuit are resolved} -body {
    set path [writeScratch param.spice ".subckt leaf a wl=2\nxm1 a a 0 0 sky130_fd_pr__nfet_01v8 w={wl*2} l=wl\n.ends\n.subckt top a\nx1 a leaf wl=3\nx2 a leaf\n.ends\n"]
    set elements [dict get [netlist::flatten [netlist::read [list $path]] top] elements]
    lmap element $elements {list [dict get $element params w] [dict get $element params l]}
} -result {{6 3} {4 2}}

test netlist-1.7 {nets seen from inside an instance} -body {
    set flat [netlist::flatten [netlist::read [lmap name {dve_core.spice dve_ota.spice dve_error_amp.spice dve_cmfb.spice dve_trim_dac.spice} {file join $cases $name}]] $otaLine]
    list [netlist::resolve $flat xota.xcore foldp] [netlist::resolve $flat xota.xeap vg] \
        [netlist::resolve $flat xota.xeap out] [netlist::resolve $flat xota vss]
} -result {xota.xcore.foldp xota.vgp outp 0}

# fingers and dummies

test netlist-2.1 {extracted core merges to the schematic device count} -body {
    set flat [netlist::merge [otaElements dve_core_flat.spice]]
    set schematic [netlist::merge [otaElements dve_core.spice]]
    list [llength $flat] [llength $schematic]
} -result {48 48}

test netlist-2.2 {load fingers join, dummies go} -body {
    set merged [netlist::merge [otaElements dve_core_flat.spice]]
    set paths [lmap element $merged {dict get $element paths}]
    list [expr {{xota.xcore.x16 xota.xcore.x18} in $paths}] \
        [expr {{xota.xcore.x1 xota.xcore.x4} in $paths}] \
        [llength [lsearch -all -regexp $paths {x5$|x22$|x23$}]]
} -result {1 1 0}

# errors

test netlist-3.1 {unknown subcircuit} -body {
    set path [writeScratch unknown.spice ".subckt top a\nx1 a nothing\n.ends\n"]
    netlist::flatten [netlist::read [list $path]] top
} -returnCodes error -result {netlist: 'x1' calls unknown subcircuit 'nothing'}

test netlist-3.2 {port count} -body {
    set path [writeScratch ports.spice ".subckt leaf a b\n.ends\n.subckt top a\nx1 a leaf\n.ends\n"]
    netlist::flatten [netlist::read [list $path]] top
} -returnCodes error -result {netlist: 'x1' connects 1 nets to 'leaf', which has 2 ports}

test netlist-3.3 {missing .ends} -body {
    netlist::read [list [writeScratch open.spice ".subckt leaf a\nxm1 a a 0 0 sky130_fd_pr__nfet_01v8\n"]]
} -returnCodes error -match glob -result {*'leaf'*has no .ends}

test netlist-3.4 {nonexistent file} -body {
    netlist::read [list [file join $cases dve_nothing.spice]]
} -returnCodes error -match glob -result {netlist: cannot read file*dve_nothing.spice'}

test netlist-3.5 {kit MOS with a missing terminal} -body {
    set path [writeScratch short.spice ".subckt top a\nxm1 a a 0 sky130_fd_pr__nfet_01v8 w=1\n.ends\n"]
    netlist::flatten [netlist::read [list $path]] top
} -returnCodes error -result {netlist: 'xm1' (sky130_fd_pr__nfet_01v8) has 3 nets, expected 4}

test netlist-3.6 {unknown top} -body {
    netlist::flatten [netlist::read [list [file join $cases dve_ota.spice]]] ulura_otaa
} -returnCodes error -result {netlist: 'ulura_otaa' is neither a subcircuit nor an instance line}

file delete -force $scratch
cleanupTests
