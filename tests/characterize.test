# Block characterisation tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases characterize]
set run [file join $cases run]
set wake [file join $cases wake]
source [file join $root model characterize.tcl]

set scratch [file join $root build test characterize]
file delete -force $scratch
file mkdir $scratch

# Figures of the fake run, as tests/cases/characterize/write_run.tcl made it
set known [dict create \
    gm1 90e-6 gm3 90e-6 gm2 85e-6 gmq 85e-6 \
    imax1 30e-6 imax3 30e-6 imax2 28e-6 imaxq 28e-6 \
    cubic1 [expr {-2e-4 / 90e-6}] cubic3 [expr {-2e-4 / 90e-6}] \
    cubic2 [expr {-1.5e-4 / 85e-6}] cubicq [expr {-1.5e-4 / 85e-6}] \
    quintic1 [expr {-1e-3 / 90e-6}] quintic3 [expr {-1e-3 / 90e-6}] \
    quintic2 [expr {5e-4 / 85e-6}] quinticq [expr {5e-4 / 85e-6}] \
    gnode1 3e-6 gnode2 3e-6 gcubic1 2e-6 gcubic2 2e-6]

# Node terms from the fake blocks: integrator 0.8 pF + n 15 fF, bank
# 0.45 pF + n 20 fF, ina 30 fF, inb 28 fF, Q capacitor 0.4 pF
dict set known cfixed1 0.9e-12
dict set known cunit1 35e-15
dict set known cpar1 [expr {0.8e-12 - 0.45e-12 + 0.4e-12 + 30e-15}]
dict set known cfixed2 0.45e-12
dict set known cunit2 15e-15
dict set known cpar2 [expr {0.8e-12 - 0.45e-12 + 2 * 28e-15 + 30e-15}]

proc relative {a b} {
    return [expr {abs($a / $b - 1.0)}]
}

# Names whose value is off the known answer by more than a part in 1e6
proc misses {parameters} {
    set wrong {}
    dict for {name value} $::known {
        if {[relative [dict get $parameters $name] $value] > 1e-6} {
            lappend wrong $name
        }
    }
    return $wrong
}

# Copy the fake run, to change one table
proc copy_run {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file copy $::run $dir
    return $dir
}

# Scale columns of a table's rows (1 is the first after the scale), where
# the row's scale passes a test
proc scale_columns {path columns factor {where {1}}} {
    set channel [open $path]
    set lines [split [string trim [read $channel] \n] \n]
    close $channel
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        set x [lindex $fields 0]
        if {[expr $where]} {
            foreach column $columns {
                lset fields $column [expr {$factor * [lindex $fields $column]}]
            }
        }
        lappend result [join $fields " "]
    }
    set channel [open $path w]
    puts $channel [join $result \n]
    close $channel
}

proc replace_text {path old new} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
}

proc drop_last_lines {path count} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-$count] \n]
    close $channel
}

proc blocks {dir} {
    return [dict get [characterize::analyse_blocks $dir] parameters]
}

# Fake run

test run-known "the fake run gives every parameter within a part in 1e6" -body {
    misses [blocks $run]
} -result {}

test run-common-mode "the common-mode current of every pair cancels" -body {
    set dir [copy_run common]
    foreach table {ac_ina ac_inb} {
        # Add the same current to the real part of both output sides
        set path [file join $dir $table.txt]
        set channel [open $path]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set rows [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            set fields [regexp -all -inline {\S+} $line]
            lset fields 1 [expr {[lindex $fields 1] + 5e-6}]
            lset fields 3 [expr {[lindex $fields 3] + 5e-6}]
            lappend rows [join $fields " "]
        }
        set channel [open $path w]
        puts $channel [join $rows \n]
        close $channel
    }
    misses [blocks $dir]
} -result {}

test run-doubled "a run with i_d doubled on ina gives G1 off by 2" -body {
    set dir [copy_run doubled]
    scale_columns [file join $dir ac_ina.txt] {1 2 3 4} 2.0
    scale_columns [file join $dir dc_ina.txt] {1 2} 2.0
    set parameters [blocks $dir]
    list [misses $parameters] [expr {[relative [dict get $parameters gm1] [expr {2 * 90e-6}]] < 1e-6}]
} -result {{gm1 gm3 imax1 imax3} 1}

test run-swapped "a sign-swapped transconductance is rejected" -body {
    set dir [copy_run swapped]
    scale_columns [file join $dir ac_inb.txt] {1 2 3 4} -1.0
    scale_columns [file join $dir dc_inb.txt] {1 2} -1.0
    blocks $dir
} -returnCodes error -match glob -result "*ac_inb.txt gives G = -8.5e-05 S, not positive*"

test run-slope-sign "a DC curve against the sign of the AC G is rejected" -body {
    set dir [copy_run slope_sign]
    scale_columns [file join $dir dc_ina.txt] {1 2} -1.0
    blocks $dir
} -returnCodes error -match glob -result "*dc_ina.txt gives a DC slope of -9e-05 S*of opposite sign"

test run-slope-size "a DC slope 10% off the AC G is rejected" -body {
    set dir [copy_run slope_size]
    scale_columns [file join $dir dc_inb.txt] {1 2} 1.1
    blocks $dir
} -returnCodes error -match glob -result "*dc_inb.txt gives a DC slope of 9.35e-05 S at zero, which differs from the AC G*"

test run-slope-inside "a DC slope 2% off the AC G is taken" -body {
    set dir [copy_run slope_inside]
    scale_columns [file join $dir dc_inb.txt] {1 2} 1.02
    misses [blocks $dir]
} -result {imax2 imaxq}

test run-no-tail "a curve that never bends over is rejected" -body {
    set dir [copy_run no_tail]
    set path [file join $dir dc_ina.txt]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set v [lindex $line 0]
        lappend rows [format "%s %.12e %.12e" $v [expr {45e-6 * $v}] [expr {-45e-6 * $v}]]
    }
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    scale_columns [file join $dir ac_ina.txt] {1 2 3 4} 0.5
    blocks $dir
} -returnCodes error -match glob -result "*dc_ina.txt still rises at -0.79 V*"

test imax-negative-side "a larger tail on the negative side sets imax" -body {
    set dir [copy_run negative_side]
    scale_columns [file join $dir dc_ina.txt] {1 2} 1.01 {$x < 0}
    expr {[relative [dict get [blocks $dir] imax1] 30.3e-6] < 1e-9}
} -result 1

test imax-positive-side "a larger tail on the positive side sets imax" -body {
    set dir [copy_run positive_side]
    scale_columns [file join $dir dc_ina.txt] {1 2} 1.01 {$x > 0}
    expr {[relative [dict get [blocks $dir] imax1] 30.3e-6] < 1e-9}
} -result 1

test node-sign "the node current is the current drawn from the outputs" -body {
    set dir [copy_run node_sign]
    scale_columns [file join $dir dc_out.txt] {1 2} -1.0
    set parameters [blocks $dir]
    list [expr {round(1e3 * [dict get $parameters gnode1] / 3e-6)}] [expr {round(1e3 * [dict get $parameters gcubic1] / 2e-6)}]
} -result {-1000 -1000}

# Capacitance lines

test line-off-middle "code 16 off the line by 7 steps is rejected" -body {
    set dir [copy_run off_middle]
    # 10% on 1.04 pF is 104 fF, 7 steps of 15 fF
    scale_columns [file join $dir ac_code16.txt] {2 4} 1.1
    blocks $dir
} -returnCodes error -match glob -result "*integrator's output capacitance at codes 0 1 16 31 lies off a line*"

test line-off-end "the bank off the line at code 31 is rejected" -body {
    set dir [copy_run off_end]
    scale_columns [file join $dir ac_code31.txt] {6 8} 0.9
    blocks $dir
} -returnCodes error -match glob -result "*trim bank's capacitance at codes 0 1 16 31 lies off a line*"

test line-within "a point within a step of the line is taken" -body {
    set line [characterize::fit_line {0 1 16 31} {1.0e-12 1.015e-12 1.25e-12 1.465e-12} test]
    expr {[dict get $line residual] < 15e-15}
} -result 1

test line-falling "a capacitance that falls with code is rejected" -body {
    characterize::fit_line {0 1 16 31} {1.465e-12 1.45e-12 1.225e-12 1.0e-12} "test node"
} -returnCodes error -match glob -result "*test node does not rise with code*"

test node-capacitances "node terms are assembled from the blocks" -body {
    set terms [characterize::node_capacitances {offset 1.0e-12 slope 10e-15} {offset 0.4e-12 slope 20e-15} \
        30e-15 25e-15 0.5e-12]
    set expected [dict create cfixed1 0.8e-12 cunit1 30e-15 cpar1 [expr {0.6e-12 + 0.5e-12 + 30e-15}] \
        cfixed2 0.4e-12 cunit2 10e-15 cpar2 [expr {0.6e-12 + 50e-15 + 30e-15}]]
    set wrong {}
    dict for {name value} $expected {
        if {[relative [dict get $terms $name] $value] > 1e-12} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# Fits

test fit-quintic "a quintic's odd part fits exactly" -body {
    set grid [characterize::sweep_grid 0.8]
    set values [lmap v $grid {expr {1e-3 + 90e-6 * $v - 2e-4 * $v ** 3 + 4e-4 * $v ** 4 - 1e-3 * $v ** 5}}]
    set fit [characterize::fit_odd $grid $values 0.2 {1 3 5}]
    list [expr {[relative [lindex $fit 0] 90e-6] < 1e-9}] [expr {[relative [lindex $fit 1] -2e-4] < 1e-7}] \
        [expr {[relative [lindex $fit 2] -1e-3] < 1e-4}]
} -result {1 1 1}

test fit-window "points outside the window are left out" -body {
    set grid [characterize::sweep_grid 0.3]
    set values [lmap v $grid {expr {abs($v) <= 0.2 + 1e-9 ? 3e-6 * $v : 1.0 * $v}}]
    expr {[relative [lindex [characterize::fit_odd $grid $values 0.2 {1}] 0] 3e-6] < 1e-12}
} -result 1

test fit-singular "a fit whose points cannot separate its powers fails" -body {
    characterize::fit_powers {0.1 0.1 0.1} {1 2 3} {0 1}
} -returnCodes error -result "characterize: the fit on the powers 0 1 is singular"

test fit-overdetermined "a noisy line is fitted in the least-squares sense" -body {
    set fit [characterize::fit_powers {0 1 2 3} {1.1 2.9 5.1 6.9} {0 1}]
    list [format %.4f [lindex $fit 0]] [format %.4f [lindex $fit 1]]
} -result {1.0600 1.9600}

# Tables

test table-missing "a missing run file fails naming it" -body {
    set dir [copy_run missing]
    file delete [file join $dir ac_inb.txt]
    blocks $dir
} -returnCodes error -match glob -result "*ngspice wrote no table */missing/ac_inb.txt"

test table-truncated "a truncated table fails naming it" -body {
    set dir [copy_run truncated]
    drop_last_lines [file join $dir dc_out.txt] 10
    blocks $dir
} -returnCodes error -match glob -result "*/truncated/dc_out.txt holds 51 points, expected 61"

test table-cut-row "a row cut short fails at its line" -body {
    set dir [copy_run cut_row]
    set path [file join $dir ac_ina.txt]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [list [lindex $lines 0] [lindex $lines 1] [lrange [lindex $lines 2] 0 4]] \n]
    close $channel
    blocks $dir
} -returnCodes error -match glob -result "*/cut_row/ac_ina.txt line 3: expected 9 numbers*"

test table-garbled "a garbled number fails naming the file and line" -body {
    set dir [copy_run garbled]
    replace_text [file join $dir ac_code16.txt] "-6.534512719467e-05" "-6.5345127x9467e-05"
    blocks $dir
} -returnCodes error -match glob -result "*/garbled/ac_code16.txt line 3: '-6.5345127x9467e-05' is not a finite number"

test table-nan "a nan in a table fails" -body {
    set dir [copy_run nan]
    replace_text [file join $dir dc_ina.txt] "-2.930000000000e-05" "nan"
    blocks $dir
} -returnCodes error -match glob -result "*/nan/dc_ina.txt line 2: 'nan' is not a finite number"

test table-header "a table of other vectors fails" -body {
    set dir [copy_run header]
    replace_text [file join $dir dc_inb.txt] "i(vout_n)" "i(vina_n)"
    blocks $dir
} -returnCodes error -match glob -result "*/header/dc_inb.txt line 1: expected the header*"

test table-grid "a sweep on another grid fails" -body {
    set dir [copy_run grid]
    replace_text [file join $dir dc_out.txt] "-3.000000000000e-01" "-3.100000000000e-01"
    blocks $dir
} -returnCodes error -match glob -result "*/grid/dc_out.txt has v-sweep -3.1* where the run has -0.3"

# Parameter file

set conditions [dict create corner tt process tt vdd 1.2 temp 27 netlist cells.spice]

proc full_parameters {} {
    return [dict merge $::known {vos1_sigma 2.5e-3 wake_s 3.5e-6}]
}

test params-round-trip "a written parameter file reads back" -body {
    set path [characterize::write_parameters [file join $scratch params_tt.txt] [full_parameters] $conditions]
    set back [characterize::read_parameters $path]
    set wrong {}
    dict for {name value} [full_parameters] {
        if {[relative [dict get $back $name] $value] > 1e-9} {
            lappend wrong $name
        }
    }
    list [dict size $back] $wrong
} -result {28 {}}

test params-header "the file names the corner, supply and netlist" -body {
    set path [characterize::write_parameters [file join $scratch params_header.txt] [full_parameters] $conditions]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -line {^# corner tt$} $text] [regexp -line {^# supply 1.2 V$} $text] \
        [regexp -line {^# temperature 27 C$} $text] [regexp -line {^# netlist cells.spice$} $text]
} -result {1 1 1 1}

proc params_variant {name edit} {
    set path [characterize::write_parameters [file join $::scratch $name.txt] [full_parameters] $::conditions]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [apply [list lines $edit] $lines]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test params-missing "a parameter file without cpar2 fails naming the file" -body {
    characterize::read_parameters [params_variant missing {lsearch -all -inline -not $lines "cpar2 *"}]
} -returnCodes error -match glob -result "*/missing.txt has no cpar2"

test params-repeated "a repeated parameter fails" -body {
    characterize::read_parameters [params_variant repeated {linsert $lines end "gm1 1e-4"}]
} -returnCodes error -match glob -result "*/repeated.txt line 35: gm1 is given twice"

test params-unknown "an unknown parameter fails" -body {
    characterize::read_parameters [params_variant unknown {linsert $lines end "gm5 1e-4"}]
} -returnCodes error -match glob -result "*/unknown.txt line 35: unknown parameter gm5"

test params-garbled "a value that is not a number fails" -body {
    characterize::read_parameters [params_variant garbled {lmap line $lines {string map {"gmq " "gmq 9.4e-5x"} $line}}]
} -returnCodes error -match glob -result "*/garbled.txt line *: gmq = '9.4e-5x*' is not a finite number"

test params-infinite "an infinite value fails" -body {
    characterize::read_parameters [params_variant infinite {
        lmap line $lines {expr {[string match "cunit1 *" $line] ? "cunit1 Inf" : $line}}
    }]
} -returnCodes error -match glob -result "*/infinite.txt line *: cunit1 = 'Inf' is not a finite number"

test params-absent "a missing parameter file fails naming it" -body {
    characterize::read_parameters [file join $scratch no_such_params.txt]
} -returnCodes error -match glob -result "*cannot read the parameter file */no_such_params.txt"

test params-write-incomplete "the writer refuses a set without vos1_sigma" -body {
    characterize::write_parameters [file join $scratch incomplete.txt] $known $conditions
} -returnCodes error -match glob -result "*incomplete.txt has no vos1_sigma"

test params-write-no-wake "the writer refuses a set without wake_s" -body {
    characterize::write_parameters [file join $scratch no_wake.txt] [dict remove [full_parameters] wake_s] $conditions
} -returnCodes error -match glob -result "*no_wake.txt has no wake_s"

# Offset

test offset-unity "equal G and no node conductance refer the offset one to one" -body {
    characterize::input_offset 3.0 {gm1 1e-4 gm2 1e-4 gm3 1e-4 gmq 1e-4 gnode1 0 gnode2 0}
} -result 0.003

test offset-gain "node conductance equal to G gives a DC gain of 1/3" -body {
    set gain [characterize::dc_gain {gm1 1e-4 gm2 1e-4 gm3 1e-4 gmq 1e-4 gnode1 1e-4 gnode2 1e-4}]
    set offset [characterize::input_offset 3.0 {gm1 1e-4 gm2 1e-4 gm3 1e-4 gmq 1e-4 gnode1 1e-4 gnode2 1e-4}]
    list [expr {abs($gain - 1.0 / 3) < 1e-12}] [expr {abs($offset - 9e-3) < 1e-12}]
} -result {1 1}

test offset-input-gain "G1 twice G2 halves the input offset" -body {
    characterize::input_offset 3.0 {gm1 2e-4 gm2 1e-4 gm3 1e-4 gmq 1e-4 gnode1 0 gnode2 0}
} -result 0.0015

test offset-garbled "an output sigma that is not a figure fails" -body {
    characterize::input_offset n/a {gm1 1e-4 gm2 1e-4 gm3 1e-4 gmq 1e-4 gnode1 0 gnode2 0}
} -returnCodes error -match glob -result "*'n/a' mV is not a figure"

# Wake bench

# Stand-in wake bench with one line changed, written beside the scratch runs
# The variant keeps the stand-in root, so its includes resolve as the bench's do.
proc wake_variant {name from to} {
    set channel [open [file join $::wake benches wake.sp]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "the stand-in wake bench has no '$from' to change"
    }
    set dir [file join $::scratch wake_benches]
    file mkdir $dir
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Run one stand-in wake bench against the stand-in root, header and cells
proc wake_run {name {source ""}} {
    if {$source eq ""} {
        set source [file join $::wake benches $name.sp]
    }
    return [characterize::wake_time [file join $::wake header.spice] [file join $::wake cells.spice] \
        $::wake $source [file join $::scratch wake $name]]
}

test wake-known "the stand-in wake of 0.5 us * ln(70) reads 2.1242 us, in seconds" -body {
    set seconds [wake_run wake]
    expr {abs($seconds / 2.1242e-6 - 1.0) < 1e-3}
} -result 1

test wake-deck "the wake deck puts the header and cells first and the bench's includes at the root" -body {
    file mkdir [file join $scratch wake_deck]
    set deck [characterize::write_wake_deck [file join $scratch wake_deck wake.sp] $wake/header.spice \
        $wake/cells.spice $wake [file join $wake benches wake.sp]]
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] \
        [lrange $lines 1 4] \
        [llength [lsearch -all $lines "Stand-in wake bench*"]]
} -result [list "* Wake bench at the run's corner" \
    [list ".include $wake/header.spice" ".include $wake/cells.spice" \
        ".include $wake/spice/biquad.spice" ".include $wake/benches/fixture.spice"] 0]

test wake-search "a search that finds no crossing is left to the bench" -body {
    set source [wake_variant wake_search .endc "let overshoot = -1\nmeas tran overshoot when v(outp)=0.9 rise=1\n.endc"]
    expr {abs([wake_run wake_search $source] / 2.1242e-6 - 1.0) < 1e-3}
} -result 1

test wake-garbled "a wake figure printed with its unit fails" -body {
    wake_run wake_garbled [wake_variant wake_garbled {echo "wake_us = $&wake"} {echo "wake_us = $&wake us"}]
} -returnCodes error -match glob -result "*/wake_garbled/wake.log printed wake_us = '2.12* us', not a finite number"

test wake-no-line "a wake run without its wake_us line fails" -body {
    wake_run wake_no_line [wake_variant wake_no_line {echo "wake_us = $&wake"} {echo "wake_time_us = $&wake"}]
} -returnCodes error -match glob -result "*/wake_no_line/wake.log printed no wake_us"

test wake-never "a filter that never wakes fails the characterisation" -body {
    wake_run wake_never [wake_variant wake_never {vpdx pdx 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)} {vpdx pdx 0 {vdd}}]
} -returnCodes error -match glob -result "*/wake_never/wake.log printed wake_us = 1000, so the filter never woke within the run"

test wake-missing-node "a measure of a node that does not exist fails" -body {
    wake_run wake_missing_node [wake_variant wake_missing_node .endc "let level = -1\nmeas tran level find v(xdut.nonode) at=7u\n.endc"]
} -returnCodes error -match glob -result "*ngspice failed on */wake_missing_node/wake.sp: Error: no such vector*"

test wake-error "an ngspice error in the wake run fails" -body {
    wake_run wake_error [wake_variant wake_error { pdx vdd 0 biquad} { pdx vdd 0 nofilter}]
} -returnCodes error -match glob -result "*ngspice failed on */wake_error/wake.sp: Error: unknown subckt*"

test wake-absent-include "an include that cannot be read fails naming its line" -body {
    wake_run wake_absent_include [wake_variant wake_absent_include {.include benches/fixture.spice} {.include benches/absent.spice}]
} -returnCodes error -match glob -result "*wake_absent_include.sp line 3 includes */wake/benches/absent.spice, which cannot be read"

test wake-absent-bench "a missing wake bench fails naming it" -body {
    wake_run no_such_wake
} -returnCodes error -match glob -result "*cannot read the wake bench */no_such_wake.sp"

test wake-lib-card "a .lib card keeps its section and a bare .include fails" -body {
    set dir [file join $scratch wake_cards]
    file mkdir $dir
    set source [file join $dir cards.sp]
    set channel [open $source w]
    puts $channel "Cards\n.lib cells.spice typical"
    close $channel
    set channel [open [characterize::write_wake_deck [file join $dir out.sp] /h.spice /n.spice $wake $source]]
    set last [lindex [split [string trim [read $channel]] \n] end]
    close $channel
    set channel [open $source a]
    puts $channel ".include"
    close $channel
    catch {characterize::write_wake_deck [file join $dir out.sp] /h.spice /n.spice $wake $source} message
    list $last $message
} -match glob -result "{.lib */wake/cells.spice typical} {*cards.sp line 3: cannot read the card '.include'}"

test wake-read-forms "the printed forms of echo, print and meas read alike" -body {
    lmap text {"wake_us = 4.25" "wake_us = 4.250000e+00" "wake_us             =  4.25e+00 "} {
        format %.6g [characterize::read_wake "tran done\n$text\n" log]
    }
} -result {4.25e-06 4.25e-06 4.25e-06}

test wake-read-twice "a wake printed twice fails" -body {
    characterize::read_wake "wake_us = 4.2\nwake_us = 4.3\n" log
} -returnCodes error -result "characterize: log printed wake_us 2 times, not once"

test wake-read-zero "a wake of zero fails" -body {
    characterize::read_wake "wake_us = 0\n" log
} -returnCodes error -result "characterize: log printed wake_us = 0, not a positive time"

test wake-read-nan "a NaN wake fails" -body {
    characterize::read_wake "wake_us = nan\n" log
} -returnCodes error -result "characterize: log printed wake_us = 'nan', not a finite number"

# Offset options

test offset-drawn "the mismatch tool gets the drawn integrator's schematic" -body {
    set options [characterize::offset_options /h.spice /n.spice /root /work /work/top.spice]
    list [dict get $options drawn] [dict get $options netlists] [dict get $options tops]
} -result {{integrator /root/build/netlist/integrator.spice} {/n.spice /root/spice/biquad.spice} /work/top.spice}

# Inputs

test conditions-header "the header gives process, supply, temperature and vcm" -body {
    set conditions [characterize::read_conditions [file join $cases header_ss.spice]]
    list [dict get $conditions process] [dict get $conditions vdd] [dict get $conditions temp] [dict get $conditions vcm]
} -result {ss 1.08 -20 0.7}

test conditions-no-temp "a header without .temp fails naming it" -body {
    set path [file join $scratch header_no_temp.spice]
    set channel [open [file join $cases header_ss.spice]]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub -line {^\.temp.*$} $text ""]
    close $channel
    characterize::read_conditions $path
} -returnCodes error -match glob -result "*header_no_temp.spice gives no .temp"

test q-capacitor-case "the Q capacitor's model and size come from its instance" -body {
    characterize::q_capacitor [file join $cases q_level.spice]
} -result {cap_cmim w=12.5u l=12.5u}

test q-capacitor-filter "the filter's Q capacitor is a cap_cmim with a size" -body {
    set capacitor [characterize::q_capacitor [file join $root spice biquad.spice]]
    list [lindex $capacitor 0] [llength [lsearch -all -regexp $capacitor {^[wl]=}]]
} -result {cap_cmim 2}

test q-capacitor-missing "a level without xcq1p fails naming it" -body {
    characterize::q_capacitor [file join $cases extracted.spice]
} -returnCodes error -match glob -result "*extracted.spice has no instance xcq1p"

# Deck

test deck-tables "the deck writes every table the analysis reads" -body {
    set dir [file join $scratch deck]
    file mkdir $dir
    set deck [characterize::write_deck [file join $dir blocks.sp] /h/header.spice /n/cells.spice \
        {cap_cmim w=12.5u l=12.5u} $dir]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set tables [lsort [lmap {- path} [regexp -all -inline -line {^wrdata (\S+) } $text] {file rootname [file tail $path]}]]
    list $tables [expr {[string first ".include /n/cells.spice" $text] >= 0}] \
        [string match "*integrator.spice*" $text] [regexp -line {^xcq_p cq_p 0 cap_cmim w=12.5u l=12.5u$} $text] \
        [llength [regexp -all -inline -line {^alterparam code=\d+$} $text]]
} -result {{ac_code0 ac_code1 ac_code16 ac_code31 ac_ina ac_inb dc_ina dc_inb dc_out} 1 0 1 4}

test deck-vectors "each wrdata lists the currents that its table is read for" -body {
    set channel [open [file join $scratch deck blocks.sp]]
    set text [read $channel]
    close $channel
    list [regexp -line {^wrdata \S+/ac_ina.txt i\(vout_p\) i\(vout_n\) i\(vina_p\) i\(vina_n\)$} $text] \
        [regexp -line {^wrdata \S+/dc_out.txt i\(vout_p\) i\(vout_n\)$} $text] \
        [regexp -line {^wrdata \S+/ac_code31.txt i\(vout_p\) i\(vout_n\) i\(vbank_p\) i\(vbank_n\) i\(vcq_p\) i\(vcq_n\)$} $text]
} -result {1 1 1}

# ngspice

proc with_fake {mode script} {
    set saved $characterize::ngspice
    set characterize::ngspice [list [info nameofexecutable] [file join $::cases fake_ngspice.tcl] $mode]
    try {
        uplevel 1 $script
    } finally {
        set characterize::ngspice $saved
    }
}

proc fake_deck {name} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set deck [file join $dir blocks.sp]
    set channel [open $deck w]
    puts $channel "* Fake deck\n.end"
    close $channel
    return $deck
}

test spice-error "an ngspice error fails naming the deck" -body {
    with_fake error {
        characterize::run_spice [fake_deck spice_error]
    }
} -returnCodes error -match glob -result "*ngspice failed on */spice_error/blocks.sp: Error: unknown subckt*"

test spice-crash "an ngspice that exits non-zero fails" -body {
    with_fake crash {
        characterize::run_spice [fake_deck spice_crash]
    }
} -returnCodes error -match glob -result "*ngspice did not finish */spice_crash/blocks.sp*"

test spice-startup "ngspice starts from the deck's folder and the environment is restored" -body {
    set ::env(SPICE_USERINIT_DIR) /elsewhere
    try {
        with_fake ok {
            set deck [fake_deck spice_ok]
            characterize::run_spice $deck
        }
        set channel [open [file rootname $deck].log]
        set log [read $channel]
        close $channel
        list [string match "*start-up folder [file dirname $deck]*" $log] $::env(SPICE_USERINIT_DIR)
    } finally {
        unset ::env(SPICE_USERINIT_DIR)
    }
} -result {1 /elsewhere}

test spiceinit-kit "a kit without its compact models fails" -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $scratch no_kit]
    try {
        characterize::write_spiceinit $scratch
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    }
} -returnCodes error -match glob -result "*cannot read the kit's model */no_kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"

cleanupTests
