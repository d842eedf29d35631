# Bank step tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches bank_steps.tcl]

set scratch [file join $root build test bank_steps]
file delete -force $scratch
file mkdir $scratch

# Bank with 20 fF steps from 500 fF
proc even_caps {} {
    set caps [dict create]
    for {set code 0} {$code <= 31} {incr code} {
        dict set caps $code [expr {500.0 + 20.0 * $code}]
    }
    return $caps
}

# Bank whose top bit is worth 17 units instead of 16, as bottom-plate
# coupling can make it
proc heavy_top_caps {} {
    set caps [dict create]
    for {set code 0} {$code <= 31} {incr code} {
        set units [expr {$code + ($code >= 16 ? 1 : 0)}]
        dict set caps $code [expr {500.0 + 20.0 * $units}]
    }
    return $caps
}

proc write_table {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

proc table_lines {caps} {
    set lines {"code cap_ff"}
    dict for {code cap} $caps {
        lappend lines "$code $cap"
    }
    return $lines
}

# Known answers

test even-steps {equal steps give a ratio of 1 at both ends} -body {
    set result [banksteps::analyse [even_caps]]
    list [format %.6f [dict get $result mean]] [format %.6f [dict get $result max_ratio]] \
        [format %.6f [dict get $result min_ratio]]
} -result {20.000000 1.000000 1.000000}

test heavy-top {a top bit of 17 units gives a step of 2 units at code 16} -body {
    set result [banksteps::analyse [heavy_top_caps]]
    list [format %.4f [dict get $result mean]] [format %.4f [dict get $result max_ratio]] \
        [dict get $result max_code]
} -result {20.6452 1.9375 16}

test small-step-both-orders {the smallest step is found wherever it lies} -body {
    set early [even_caps]
    for {set code 3} {$code <= 31} {incr code} {
        dict set early $code [expr {[dict get $early $code] - 10.0}]
    }
    set late [even_caps]
    dict set late 31 [expr {[dict get $late 31] - 10.0}]
    set first [banksteps::analyse $early]
    set second [banksteps::analyse $late]
    list [dict get $first min_code] [format %.4f [dict get $first min_ratio]] \
        [dict get $second min_code] [format %.4f [dict get $second min_ratio]]
} -result {3 0.5082 31 0.5082}

test large-step-both-orders {the largest step is found wherever it lies} -body {
    set early [even_caps]
    for {set code 2} {$code <= 31} {incr code} {
        dict set early $code [expr {[dict get $early $code] + 15.0}]
    }
    set late [even_caps]
    dict set late 31 [expr {[dict get $late 31] + 15.0}]
    list [dict get [banksteps::analyse $early] max_code] [dict get [banksteps::analyse $late] max_code]
} -result {2 31}

test falling-bank {a bank whose capacitance falls with code fails} -body {
    set caps [dict create]
    for {set code 0} {$code <= 31} {incr code} {
        dict set caps $code [expr {1000.0 - 20.0 * $code}]
    }
    banksteps::analyse $caps
} -returnCodes error -match glob -result {*does not rise*}

# Table reading

test read-typed {the typed table reads back every code} -body {
    set caps [banksteps::read_table [file join $cases bank_even.txt]]
    list [dict size $caps] [dict get $caps 0] [dict get $caps 31]
} -result {32 500.000 1120.000}

test read-shuffled {codes may come in any order} -body {
    set lines [lrange [table_lines [even_caps]] 1 end]
    set path [write_table shuffled.txt [concat {"code cap_ff"} [lreverse $lines]]]
    dict get [banksteps::read_table $path] 16
} -result 820.0

test read-missing-file {a missing table fails} -body {
    banksteps::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {no capacitance table*}

test read-missing-code {a table without code 17 fails} -body {
    set lines [table_lines [even_caps]]
    set path [write_table short.txt [lreplace $lines 18 18]]
    banksteps::read_table $path
} -returnCodes error -match glob -result {*code 17 is missing}

test read-twice {a code that appears twice fails} -body {
    set lines [table_lines [even_caps]]
    set path [write_table twice.txt [linsert $lines 5 "3 560.0"]]
    banksteps::read_table $path
} -returnCodes error -match glob -result {*code 3 appears twice}

test read-garbled {a garbled capacitance fails with its line} -body {
    set lines [table_lines [even_caps]]
    set path [write_table garbled.txt [lreplace $lines 9 9 "8 6.6e-13fF"]]
    banksteps::read_table $path
} -returnCodes error -match glob -result {*line 10: cannot read*}

test read-header {a table without its header fails} -body {
    set path [write_table headless.txt [lrange [table_lines [even_caps]] 1 end]]
    banksteps::read_table $path
} -returnCodes error -match glob -result {*expected the header*}

test read-range {a code beyond 31 fails} -body {
    set lines [table_lines [even_caps]]
    set path [write_table range.txt [concat $lines {"32 1140.0"}]]
    banksteps::read_table $path
} -returnCodes error -match glob -result {*code 32 lies outside*}

# Post script

test post-prints {the post prints every code and the ratios} -body {
    set dir [file join $scratch post]
    file mkdir $dir
    file copy -force [file join $cases bank_even.txt] [file join $dir bank_caps.txt]
    set output [exec tclsh [file join $root benches bank_steps.tcl] $dir]
    list [regexp -line {^cap_code31_ff = 1120\.000$} $output] \
        [regexp -line {^max_step_ratio = 1\.0000$} $output] \
        [llength [regexp -all -line -inline {^cap_code[0-9]+_ff = } $output]]
} -result {1 1 32}

test post-fails {the post exits non-zero without its table} -body {
    set dir [file join $scratch empty]
    file mkdir $dir
    catch {exec tclsh [file join $root benches bank_steps.tcl] $dir} message options
    list [dict get $options -code] [string match {*no capacitance table*} $message]
} -result {1 1}

cleanupTests
