source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

set recordScratch [file join $scratch records]
set script [file join $root scripts model_records.py]

# a missing iverilog is an error in every case, never a skipped constraint
proc recordImage {} {
    global root recordScratch
    set path [file join $recordScratch record.vvp]
    if {[file exists $path]} {
        return $path
    }
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "model_records: iverilog and vvp must be on PATH"
    }
    if {![regexp {version (\d+)} [exec iverilog -V 2>@1] -> major] || $major < 13} {
        error "model_records: Icarus Verilog 13 or later is needed, because 12 reads no line into a string"
    }
    file mkdir $recordScratch
    exec iverilog -g2012 -s record -o $path [file join $root model ulura_channel.sv] \
        [file join $root model record.sv] 2>@1
    return $path
}

# exit status and everything printed
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}

proc record {input period} {
    global cases recordScratch
    set output [file join $recordScratch output.txt]
    file delete $output
    run vvp -n [recordImage] +params=[file join $cases model_known.params] +input=$input +output=$output +period=$period
}

proc readValues {path} {
    set channel [open $path]
    set values [split [string trim [read $channel]] \n]
    close $channel
    return $values
}

# amplitude of the tone of one period in the last cycles of a record
proc toneAmplitude {values period cycles} {
    set real 0.0
    set imaginary 0.0
    set count [expr {$period * $cycles}]
    set start [expr {[llength $values] - $count}]
    for {set n 0} {$n < $count} {incr n} {
        set value [lindex $values [expr {$start + $n}]]
        set phase [expr {2.0 * acos(-1) * $n / $period}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary + $value * sin($phase)}]
    }
    expr {2.0 * hypot($real, $imaginary) / $count}
}

# 10 periods of 50 Hz at 256 samples a period, 1 mV, well inside 0.08 Hz to 2.77 kHz
test model_records-1.1 {a slow sine comes out with the known-answer gain} -body {
    set lines {}
    for {set n 0} {$n < 2560} {incr n} {
        lappend lines [format %.12e [expr {1e-3 * sin(2.0 * acos(-1) * $n / 256)}]]
    }
    set input [writeScratch sine.txt "[join $lines \n]\n"]
    lassign [record $input [expr {1.0 / (50.0 * 256)}]] status output
    set values [readValues [file join $recordScratch output.txt]]
    set gain [expr {20.0 * log10([toneAmplitude $values 256 4] / 1e-3)}]
    list $status [llength $values] [expr {abs($gain - 39.999122769) <= 0.05}]
} -result {0 2560 1}

test model_records-1.2 {a missing input file fails} -body {
    lassign [record [file join $scratch nowhere.txt] 1e-4] status output
    list [expr {$status != 0}] [string match {*record: cannot open input file*nowhere.txt*} $output]
} -result {1 1}

test model_records-1.3 {a garbled sample fails with its line} -body {
    lassign [record [writeScratch garbled.txt "0\n1e-3\n1.0x\n0\n"] 1e-4] status output
    list [expr {$status != 0}] [string match {*garbled.txt line 3: '1.0x' is not one number*} $output]
} -result {1 1}

test model_records-2.1 {noise synthesis self-test} -body {
    lassign [run python3 $script --self-test] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {self-test passed}}

test model_records-2.2 {missing density and parameter files fail before any simulation} -body {
    set params [file join $cases model_known.params]
    set out [file join $scratch report.txt]
    lassign [run python3 $script --params $params --density [file join $scratch nowhere.dat] --out $out] one first
    set density [writeScratch density.dat "1 1e-6\n10 1e-6\n"]
    lassign [run python3 $script --params [file join $scratch nowhere.params] --density $density --out $out] two second
    list $one [string match {model_records: no noise density file *nowhere.dat*} $first] \
        $two [string match {model_records: no model parameter file *nowhere.params*} $second] [file exists $out]
} -result {1 1 1 1 0}

file delete -force $scratch
cleanupTests
