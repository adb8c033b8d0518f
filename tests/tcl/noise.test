source [file join [file dirname [info script]] helpers.tcl]
source [file join $root tcl noise.tcl]
namespace import tcltest::*

# a dec sweep as ngspice lays it out, from its start to the last point at or below stop
proc grid {from to perDecade} {
    set list {}
    for {set k 0} {$from * pow(10, double($k) / $perDecade) <= $to * (1 + 1e-9)} {incr k} {
        lappend list [expr {$from * pow(10, double($k) / $perDecade)}]
    }
    return $list
}

proc densityFile {name frequencies shape} {
    set lines [lmap f $frequencies {format " %.8e  %.8e " $f [{*}$shape $f]}]
    writeScratch $name [join $lines \n]\n
}

proc flat {level f} {
    return $level
}

# density of a 1/f power, level at 1 Hz
proc pink {level f} {
    expr {$level / sqrt($f)}
}

proc rising {level f} {
    expr {$level * $f}
}

proc floorAndPink {floor corner f} {
    expr {$floor * sqrt(1.0 + $corner / $f)}
}

set sweep [grid 1 10e3 20]
set kelvin 300.15
set boltzmann 1.380649e-23

# known answers
test noise-1.1 {flat 1 nV/rtHz gives sqrt(4999) nVrms over 1 Hz to 5 kHz} -body {
    set path [densityFile flat.dat $sweep {flat 1e-9}]
    format %.4f [expr {1e3 * [noise::band_uvrms $path]}]
} -result [format %.4f [expr {sqrt(4999.0)}]]

test noise-1.2 {1/f power of 100 nV/rtHz at 1 Hz gives 100 sqrt(ln 5000) nVrms} -body {
    set path [densityFile pink.dat $sweep {pink 100e-9}]
    near [noise::band_uvrms $path] [expr {0.1 * sqrt(log(5000.0))}]
} -result 1

# integrating the density rather than its square, doubling the power or reading the
# columns the other way round all miss this one
test noise-1.3 {density rising as f from 1 pV/rtHz at 1 Hz} -body {
    set path [densityFile rising.dat $sweep {rising 1e-12}]
    near [noise::band_uvrms $path] [expr {1e-6 * sqrt((pow(5000.0, 3) - 1) / 3)}]
} -result 1

# power law between points is not exact here, so the grid's own error is allowed
test noise-1.4 {20 nV/rtHz floor with a 100 Hz flicker corner, within 0.1 %} -body {
    set path [densityFile floor.dat $sweep {floorAndPink 20e-9 100.0}]
    set expected [expr {20e-3 * sqrt(4999.0 + 100.0 * log(5000.0))}]
    expr {abs([noise::band_uvrms $path] / $expected - 1) < 1e-3}
} -result 1

test noise-1.5 {band edges inside the first and last segments of a sparse grid} -body {
    set flatPath [densityFile sparse_flat.dat {0.5 3.0 7000.0} {flat 1e-9}]
    set pinkPath [densityFile sparse_pink.dat {0.1 20e3} {pink 100e-9}]
    list [near [noise::band_uvrms $flatPath] [expr {1e-3 * sqrt(4999.0)}]] \
        [near [noise::band_uvrms $pinkPath] [expr {0.1 * sqrt(log(5000.0))}]]
} -result {1 1}

test noise-1.6 {the two halves of a band add in power} -body {
    set path [densityFile split.dat $sweep {floorAndPink 20e-9 100.0}]
    set low [noise::band_uvrms $path 1.0 137.0]
    set high [noise::band_uvrms $path 137.0 5000.0]
    near [expr {hypot($low, $high)}] [noise::band_uvrms $path]
} -result 1

# ngspice's own total applies each point's gain over the segment below it, so it differs
# from a power law in the input density by about 0.02 % on this sweep
test noise-1.7 {channel density at tt agrees with ngspice's total over the swept band} -body {
    set path [file join $cases noise_channel_tt.dat]
    set last [lindex [dict get [noise::read_density $path] frequency] end]
    expr {abs([noise::band_uvrms $path 1.0 $last] / 4.241775 - 1) < 5e-4}
} -result 1

test noise-1.8 {a divider's thermal noise from ngspice, as the bench writes it} -body {
    set channel [open [file join $cases noise_resistor.sp]]
    set deck [read $channel]
    close $channel
    spice::run $scratch $deck
    set expected [expr {1e6 * sqrt(4 * $boltzmann * $kelvin * 2e3 * 4999.0)}]
    expr {abs([noise::band_uvrms [file join $scratch resistor_density.dat]] / $expected - 1) < 1e-5}
} -result 1

# band not covered
test noise-2.1 {a dec 20 sweep to 5 kHz ends at 4467 Hz and fails} -body {
    noise::band_uvrms [densityFile short.dat [grid 1 5e3 20] {flat 1e-9}]
} -returnCodes error -match glob -result {noise: the sweep ends at 4466.8* Hz, below the band edge 5000.0 Hz}

test noise-2.2 {the channel's old sweep fails the 5 kHz band} -body {
    noise::band_uvrms [file join $cases noise_channel_tt.dat]
} -returnCodes error -match glob -result {noise: the sweep ends at 4466.8* Hz*}

test noise-2.3 {a sweep that starts one point above 1 Hz fails} -body {
    noise::band_uvrms [densityFile late.dat [lrange $sweep 1 end] {flat 1e-9}]
} -returnCodes error -match glob -result {noise: the sweep starts at 1.12* Hz, above the band edge 1.0 Hz}

# unreadable data
test noise-3.1 {missing file} -body {
    noise::band_uvrms [file join $scratch nothing.dat]
} -returnCodes error -match glob -result {noise: cannot read*}

test noise-3.2 {empty file} -body {
    noise::band_uvrms [file join $cases noise_empty.dat]
} -returnCodes error -match glob -result {noise: *holds 0 points, at least 2 needed}

test noise-3.3 {garbled density} -body {
    noise::band_uvrms [file join $cases noise_garbled.dat]
} -returnCodes error -match glob -result {noise: *noise_garbled.dat line 12: '6.4O4e-07' is not a number}

test noise-3.4 {two sweeps in one file} -body {
    noise::band_uvrms [file join $cases noise_two_sweeps.dat]
} -returnCodes error -match glob -result {noise: *line 31: frequency 1.00000000e+00 does not increase}

test noise-3.5 {complex columns} -body {
    noise::band_uvrms [writeScratch complex.dat " 1.0 2e-9 0.0\n 1e4 2e-9 0.0\n"]
} -returnCodes error -match glob -result {noise: *line 1 has 3 columns, not 2}

test noise-3.6 {not a number} -body {
    noise::band_uvrms [writeScratch nan.dat " 1.0 2e-9\n 100.0 nan\n 1e4 2e-9\n"]
} -returnCodes error -match glob -result {noise: *line 2: 'nan' is not a number}

test noise-3.7 {zero density} -body {
    noise::band_uvrms [writeScratch zero.dat " 1.0 2e-9\n 100.0 0.0\n 1e4 2e-9\n"]
} -returnCodes error -match glob -result {noise: *line 2: frequency and density must be positive}

test noise-3.8 {lists of unequal length} -body {
    noise::band_rms {1.0 10.0 1e4} {1e-9 1e-9} 1.0 5e3
} -returnCodes error -result {noise: 3 frequencies against 2 densities}

test noise-3.9 {empty band} -body {
    noise::band_rms $sweep [lmap f $sweep {flat 1e-9 $f}] 5e3 1.0
} -returnCodes error -result {noise: band 5e3 Hz to 1.0 Hz is empty or not positive}

file delete -force $scratch
cleanupTests
