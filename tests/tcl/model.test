source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

set modelScratch [file join $scratch model]
set images {}
set figures {}

# a missing iverilog is an error in every case, never a skipped constraint
proc image {top} {
    global root modelScratch images
    if {[dict exists $images $top]} {
        return [dict get $images $top]
    }
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "model: iverilog and vvp must be on PATH"
    }
    if {![regexp {version (\d+)} [exec iverilog -V 2>@1] -> major] || $major < 13} {
        error "model: Icarus Verilog 13 or later is needed, because 12 reads no line into a string"
    }
    file mkdir $modelScratch
    set path [file join $modelScratch $top.vvp]
    set bench [dict get {measure model/measure.sv ulura_channel_tb tests/model/ulura_channel_tb.sv} $top]
    exec iverilog -g2012 -s $top -o $path [file join $root model ulura_channel.sv] [file join $root $bench] 2>@1
    dict set images $top $path
    return $path
}

# exit status and everything printed
proc simulate {top params} {
    set status [catch {exec vvp -n [image $top] +params=$params 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}

proc measured {name} {
    global cases figures
    if {![dict exists $figures $name]} {
        lassign [simulate measure [file join $cases $name]] status output
        if {$status != 0} {
            error "model: measure exited $status on $name: $output"
        }
        set values {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+) (\S+)$} $line -> key value]} {
                dict set values $key $value
            }
        }
        dict set figures $name $values
    }
    dict get $figures $name
}

proc verdicts {output} {
    list [llength [regexp -all -inline -line {^PASS .*$} $output]] [regexp -all -inline -line {^FAIL .*$} $output]
}

proc finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# exit status and the complaint about an inline parameter file
proc complaint {text} {
    lassign [simulate measure [writeScratch broken.params $text]] status output
    set message ""
    regexp {broken\.params:? ?([^\n]*)} $output -> message
    list $status $message
}

set valid "cin 2e-11\ncf 2e-13\ncp 1.5e-12\nrf 5e12\ngm 1e-5\ncl 5.5e-12\na0 3e4\n"
append valid "transfer -0.6 1e3\ntransfer 0 3e4\ntransfer 0.6 1e3\n"

# 20 pF over 0.2 pF with a gain of 1e6 and no parasitic: 20 log10(100 / (1 + 20.2 / 0.2e6)) = 39.999122769 dB
test model-1.1 {known-answer gain} -body {
    set gain [dict get [measured model_known.params] gain_db]
    expr {abs($gain - 39.999122769) <= 0.01}
} -result 1

test model-1.2 {formula figures of the known-answer file} -body {
    set values [measured model_known.params]
    list [format %.6f [dict get $values formula_gain_db]] [format %.6g [dict get $values f_hp_hz]] \
        [format %.5g [dict get $values f_lp_hz]]
} -result {39.999123 0.0795775 2765.5}

test model-2.1 {testbench passes on the known-answer file} -body {
    lassign [simulate ulura_channel_tb [file join $cases model_known.params]] status output
    list $status {*}[verdicts $output]
} -result {0 5 {}}

test model-2.2 {testbench passes on the typical file} -body {
    lassign [simulate ulura_channel_tb [file join $cases model_typical.params]] status output
    list $status {*}[verdicts $output]
} -result {0 5 {}}

test model-3.1 {missing parameter file} -body {
    lassign [simulate measure [file join $cases model_nowhere.params]] status output
    list [expr {$status != 0}] [string match {*cannot open*model_nowhere.params*} $output]
} -result {1 1}

test model-3.2 {garbled value} -body {
    lassign [simulate measure [file join $cases model_garbled.params]] status output
    list [expr {$status != 0}] [string match {*model_garbled.params line 46: '4.0e-1x2' is not a number*} $output]
} -result {1 1}

test model-3.3 {missing key} -body {
    lassign [simulate measure [file join $cases model_missing_key.params]] status output
    list [expr {$status != 0}] [string match {*required key 'gm' missing*} $output]
} -result {1 1}

test model-3.4 {the inline file runs} -body {
    lassign [simulate measure [writeScratch valid.params $valid]] status output
    list $status [regexp -line {^gain_db 39\.\d+$} $output]
} -result {0 1}

test model-3.5 {unknown key} -body {
    complaint "$valid\ngn 1e-5\n"
} -result {1 {line 12: unknown key 'gn'}}

test model-3.6 {repeated key} -body {
    complaint "$valid\ncf 2e-13\n"
} -result {1 {line 12: 'cf' repeated, first given on line 2}}

test model-3.7 {values that are not finite or not positive} -body {
    lmap edit {{"rf 5e12" "rf 1e999"} {"gm 1e-5" "gm 0"} {"cp 1.5e-12" "cp -1e-12"} {"cf 2e-13" "cf 2e-13 5"}} {
        complaint [string map $edit $valid]
    }
} -result {{1 {line 4: '1e999' is not finite}} {1 {line 5: 'gm' must be positive}} {1 {line 3: 'cp' must not be negative}} {1 {line 2: 'cf' needs one number, found 2}}}

test model-3.8 {transfer tables that are short, out of order, of no gain or off zero} -body {
    lmap edit {
        {"transfer 0 3e4\n" ""}
        {"transfer 0 3e4" "transfer -0.7 3e4"}
        {"transfer 0 3e4" "transfer 0 0"}
        {"transfer -0.6" "transfer 0.1" "transfer 0 " "transfer 0.2 "}
    } {
        complaint [string map $edit $valid]
    }
} -result {{1 {transfer table has 2 points, at least 3 needed}} {1 {line 9: transfer table not increasing in vod}} {1 {line 9: transfer gain must be positive}} {1 {transfer table does not span vod = 0}}}

test model-4.1 {flat table leaves no distortion} -body {
    expr {[dict get [measured model_known.params] thd_db] < -100}
} -result 1

test model-4.2 {falling gain distorts more than the flat table} -body {
    set typical [dict get [measured model_typical.params] thd_db]
    list [finite $typical] [expr {$typical > [dict get [measured model_known.params] thd_db]}]
} -result {1 1}

source [file join $root tcl model.tcl]
source [file join $root tcl swing.tcl]

proc outputPoint {target gain_db {sign 1} {output {}}} {
    if {$output eq ""} {
        set output $target
    }
    dict create target $target gain_db $gain_db sign $sign output $output
}

test model-5.1 {the transfer keeps held points of positive gain, in rising output} -body {
    model::transfer [list [outputPoint 0.1 80] [outputPoint -0.1 80] [outputPoint 0 100] \
        [outputPoint 0.2 60 -1] [outputPoint -0.2 70 1 -0.15]]
} -result {{-0.1 10000.0} {0 100000.0} {0.1 10000.0}}

test model-5.2 {a sweep of fewer than three held points is refused} -body {
    model::transfer [list [outputPoint 0 100] [outputPoint 0.05 90 -1]]
} -returnCodes error -result {model: the swing sweep held 1 output points, at least 3 needed}

test model-5.3 {a parameter that is missing or not finite is refused} -body {
    set table {{-0.1 1e4} {0 1e5} {0.1 1e4}}
    set values {cin 2e-11 cf 2e-13 cp 4e-12 rf 1e14 gm 9e-5 cl 4.5e-12 a0 3e4}
    list [catch {model::write [file join $scratch none.params] t [dict remove $values gm] $table} one] $one \
        [catch {model::write [file join $scratch none.params] t [dict replace $values rf NaN] $table} two] $two
} -result {1 {model: no figure for parameter gm} 1 {model: parameter rf is 'NaN'}}

test model-5.4 {a written parameter file runs in the model to its formula gain} -body {
    file mkdir $scratch
    set path [file join $scratch written.params]
    model::write $path "written by model-5.4" {cin 2e-11 cf 2e-13 cp 0 rf 1e14 gm 9e-5 cl 4.5e-12 a0 1e6} \
        {{-0.5 1e6} {0 1e6} {0.5 1e6}}
    image measure
    set figures [model::run $scratch [list [file join $root model ulura_channel.sv] [file join $root model measure.sv]] \
        $path +frequency=1000]
    expr {abs([dict get $figures gain_db] - 20 * log10(100 / (1 + 20.2e-12 / 2e-13 / 1e6))) < 0.01}
} -result 1

test model-5.5 {the testbench counts its checks on a sound file and fails on a garbled one} -body {
    file mkdir $scratch
    set sources [list [file join $root model ulura_channel.sv] [file join $root tests model ulura_channel_tb.sv]]
    image ulura_channel_tb
    list [model::check $scratch $sources [file join $cases model_typical.params]] \
        [catch {model::check $scratch $sources [file join $cases model_garbled.params]} message] \
        [regexp {testbench failed} $message]
} -result {5 1 1}

test model-5.6 {a high-pass corner of tens of microhertz stays inside the simulator's time range} -body {
    file mkdir $scratch
    model::check $scratch [list [file join $root model ulura_channel.sv] [file join $root tests model ulura_channel_tb.sv]] \
        [file join $cases model_slow.params]
} -result 5

file delete -force $scratch
cleanupTests
