# Model bench tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model bench.tcl]

set names {step_s dc_gain_db f3db_hz}

# Printed figures

test read-known "the corner bench's figures are read as printed" -body {
    set text "tone 1 of 12\nstep_s = 5e-10\ndc_gain_db = -0.1234\nf3db_hz = 1.0199e+07\n"
    set figures [model::read_figures $text $names bench]
    list [dict get $figures step_s] [dict get $figures dc_gain_db] [dict get $figures f3db_hz]
} -result {5e-10 -0.1234 1.0199e+07}

test read-missing "a missing figure fails" -body {
    model::read_figures "step_s = 5e-10\ndc_gain_db = 0\n" $names bench
} -returnCodes error -match glob -result "*printed no f3db_hz"

test read-garbled "a garbled figure fails" -body {
    model::read_figures "step_s = 5e-10\ndc_gain_db = 0\nf3db_hz = 1.0e+0x7\n" $names bench
} -returnCodes error -match glob -result "*not a finite number"

test read-nan "a NaN figure fails" -body {
    model::read_figures "step_s = 5e-10\ndc_gain_db = nan\nf3db_hz = 1e7\n" $names bench
} -returnCodes error -match glob -result "*not a finite number"

test read-twice "a figure printed twice fails" -body {
    model::read_figures "step_s = 5e-10\ndc_gain_db = 0\nf3db_hz = 1e7\nf3db_hz = 2e7\n" $names bench
} -returnCodes error -match glob -result "*twice"

test read-empty "an empty output fails" -body {
    model::read_figures "" $names bench
} -returnCodes error -match glob -result "*printed no step_s"

# Agreement

test agreement-high "a model 1% high reads 1%" -body {
    format %.6f [model::agreement_pct 10.1e6 10.0e6]
} -result 1.000000

test agreement-low "a model 1% low reads 1%, not its mirror" -body {
    format %.6f [model::agreement_pct 9.9e6 10.0e6]
} -result 1.000000

test agreement-order "the transistors' corner is the reference in either order" -body {
    list [format %.4f [model::agreement_pct 10.0e6 9.9e6]] [format %.4f [model::agreement_pct 9.9e6 10.0e6]]
} -result {1.0101 1.0000}

test agreement-double "a model at twice the corner reads 100%" -body {
    format %.3f [model::agreement_pct 20e6 10e6]
} -result 100.000

test agreement-bad "a corner that is not a positive frequency fails" -body {
    model::agreement_pct 0 10e6
} -returnCodes error -match glob -result "*not a positive frequency"

cleanupTests
