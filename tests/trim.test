# Trim search tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root trim trim.tcl]

set scratch [file join $root build test trim]
file mkdir $scratch

# Fake bank and die

# A die whose corner follows the design values exactly, scaled so that
# the given code lands on 10 MHz
proc die_for_code {best code} {
    return [expr {$trim::targetHz * [trim::capacitance $best] / [trim::capacitance $code]}]
}

# A die whose node carries other parasitics than the design assumes
proc die_with_node {node scale code} {
    set capacitance [expr {$trim::capFixed + $node + $code * $trim::capUnit}]
    return [expr {$scale / $capacitance}]
}

proc doubled_die {best code} {
    return [expr {2.0 * [die_for_code $best $code]}]
}

# Corner rising with code, as if the bits were inverted
proc swapped_die {best code} {
    return [expr {$trim::targetHz * [trim::capacitance $code] / [trim::capacitance $best]}]
}

proc best_code {measure} {
    set best 0
    set bestError Inf
    for {set code 0} {$code <= $trim::codeMax} {incr code} {
        set error [expr {abs([{*}$measure $code] / $trim::targetHz - 1)}]
        if {$error < $bestError} {
            set best $code
            set bestError $error
        }
    }
    return $best
}

# Responses on the sweep grid
proc sweep_grid {} {
    set points [expr {int(round(log10($trim::sweepStop / $trim::sweepStart) * $trim::pointsPerDecade)) + 1}]
    set frequencies {}
    for {set i 0} {$i < $points} {incr i} {
        lappend frequencies [expr {$trim::sweepStart * 10 ** (double($i) / $trim::pointsPerDecade)}]
    }
    return $frequencies
}

proc pole_response {cornerHz offsetDb} {
    set gains {}
    set phases {}
    foreach hz [sweep_grid] {
        lappend gains [expr {$offsetDb - 10 * log10(1 + ($hz / $cornerHz) ** 2)}]
        lappend phases [expr {-atan($hz / $cornerHz) * 180 / acos(-1)}]
    }
    return [dict create frequencies [sweep_grid] gains $gains phases $phases]
}

# Lowpass 1 / (1 + s / (q w0) + (s / w0)^2), its phase falling from the
# given start through -90 degrees at f0
proc two_pole_response {f0 q offsetDb startPhase} {
    set gains {}
    set phases {}
    foreach hz [sweep_grid] {
        set x [expr {$hz / $f0}]
        lappend gains [expr {$offsetDb - 10 * log10((1 - $x ** 2) ** 2 + ($x / $q) ** 2)}]
        lappend phases [expr {$startPhase - atan2($x / $q, 1 - $x ** 2) * 180 / acos(-1)}]
    }
    return [dict create frequencies [sweep_grid] gains $gains phases $phases]
}

proc butterworth_response {cornerHz} {
    set gains {}
    foreach hz [sweep_grid] {
        lappend gains [expr {-10 * log10(1 + ($hz / $cornerHz) ** 4)}]
    }
    return [dict create frequencies [sweep_grid] gains $gains]
}

proc relative {a b} {
    return [expr {abs($a / $b - 1)}]
}

# Corner and gain

test corner-pole "a pole at 10 MHz reads 10 MHz" -body {
    expr {[relative [trim::find_corner [pole_response 10e6 0]] 10e6] < 3e-4}
} -result 1

test corner-pole-low "a pole at 7 MHz reads 7 MHz" -body {
    expr {[relative [trim::find_corner [pole_response 7e6 0]] 7e6] < 3e-4}
} -result 1

test corner-relative "the corner is referred to the first point's gain" -body {
    expr {[relative [trim::find_corner [pole_response 10e6 6.0]] 10e6] < 3e-4}
} -result 1

test corner-butterworth "a Butterworth corner at 12 MHz reads 12 MHz" -body {
    expr {[relative [trim::find_corner [butterworth_response 12e6]] 12e6] < 3e-4}
} -result 1

test corner-rising "a rising response has no corner" -body {
    set response [pole_response 10e6 0]
    dict set response gains [lmap gain [dict get $response gains] {expr {-$gain}}]
    trim::find_corner $response
} -returnCodes error -match glob -result "*never falls 3 dB*"

test gain-butterworth "Butterworth gain at half the corner is -0.263 dB" -body {
    set gain [trim::find_gain [butterworth_response 10e6] 5e6]
    expr {abs($gain + 10 * log10(1.0625)) < 2e-3}
} -result 1

# Q and its spread

test q-butterworth "a Butterworth pair at 8.3 MHz reads Q 0.7071" -body {
    expr {[relative [trim::find_q [two_pole_response 8.3e6 0.7071 0 0] 12] 0.7071] < 5e-3}
} -result 1

test q-peaked "a peaked pair at 8.3 MHz reads Q 1.2" -body {
    expr {[relative [trim::find_q [two_pole_response 8.3e6 1.2 0 0] 12] 1.2] < 5e-3}
} -result 1

test q-relative "Q is referred to the first point's gain and to an inverted phase" -body {
    expr {[relative [trim::find_q [two_pole_response 8.3e6 1.2 6.0 180] 12] 1.2] < 5e-3}
} -result 1

test q-one-pole "a single pole never reaches -90 degrees and fails, naming the code" -body {
    trim::find_q [pole_response 10e6 0] 31
} -returnCodes error -match glob -result "*code 31 the phase never falls 90 degrees*"

test q-rising-phase "a pair with its phase sign swapped fails" -body {
    set response [two_pole_response 8.3e6 1.2 0 0]
    dict set response phases [lmap phase [dict get $response phases] {expr {-$phase}}]
    trim::find_q $response 0
} -returnCodes error -match glob -result "*code 0 the phase never falls 90 degrees*"

test q-phase-off "a phase that starts a quarter turn from 0 or 180 degrees fails" -body {
    trim::find_q [two_pole_response 8.3e6 1.2 0 90] 0
} -returnCodes error -match glob -result "*code 0 the phase at 100000.0 Hz is 89.*not near 0 or 180*"

test q-spread-above "Q 10% above code 0's gives a spread of 10%" -body {
    format %.4f [trim::find_q_spread 0.7 0.77]
} -result 10.0000

test q-spread-below "Q 10% below code 0's gives a spread of 10% as well" -body {
    format %.4f [trim::find_q_spread 0.7 0.63]
} -result 10.0000

test q-spread-reference "the spread is referred to code 0" -body {
    format %.4f [trim::find_q_spread 0.77 0.7]
} -result 9.0909

test q-spread-invalid "a Q of zero fails" -body {
    trim::find_q_spread 0 0.7
} -returnCodes error -match glob -result "*Q '0' is not a positive number*"

# Code from the design values

test estimate-known "a corner that needs code 17 gives 17" -body {
    trim::estimate_code [die_for_code 17 12] 12
} -result 17

test estimate-doubled "twice that corner gives another code" -body {
    expr {[trim::estimate_code [doubled_die 17 12] 12] != 17}
} -result 1

test estimate-invalid "a negative corner fails" -body {
    trim::estimate_code -1e6 12
} -returnCodes error -match glob -result "*not a positive frequency*"

# Search

test search-known "a die whose best code is 17 trims to 17" -body {
    set result [trim::search_code {die_for_code 17}]
    list [dict get $result code] [dict get $result saturated] [expr {abs([dict get $result error]) < 1e-12}]
} -result {17 0 1}

test search-doubled "a measurement off by a factor of 2 gives another code" -body {
    set result [trim::search_code {doubled_die 17}]
    expr {[dict get $result code] != 17}
} -result 1

test search-swapped "a measurement with its sign swapped gives another code" -body {
    set result [trim::search_code {swapped_die 17}]
    expr {[dict get $result code] != 17}
} -result 1

# Dies whose node differs from the design value by 0.35 pF, both best at code 25
proc offset_die {offset} {
    set node [expr {$trim::capNode + $offset}]
    set scale [expr {$trim::targetHz * ($trim::capFixed + $node + 25 * $trim::capUnit)}]
    return [list die_with_node $node $scale]
}

test search-steps-up "a die that the estimate leaves low steps up" -body {
    set measure [offset_die 0.35e-12]
    set result [trim::search_code $measure]
    list [expr {[dict get $result code] == [best_code $measure]}] [expr {[dict get $result code] > [dict get $result wanted]}]
} -result {1 1}

test search-steps-down "a die that the estimate leaves high steps down twice" -body {
    set measure [offset_die -0.35e-12]
    set result [trim::search_code $measure]
    list [expr {[dict get $result code] == [best_code $measure]}] [expr {[dict get $result code] < [dict get $result wanted] - 1}]
} -result {1 1}

test search-steps-down-units "a die ten units of node low of the design steps down twice or more" -body {
    set measure [offset_die [expr {-10 * $trim::capUnit}]]
    set result [trim::search_code $measure]
    list [expr {[dict get $result code] == [best_code $measure]}] [expr {[dict get $result code] < [dict get $result wanted] - 1}]
} -result {1 1}

test clamp-high "a die that asks for code 35 gives 31, saturated" -body {
    set result [trim::search_code {die_for_code 35}]
    list [dict get $result wanted] [dict get $result code] [dict get $result saturated]
} -result {35 31 1}

test clamp-low "a die that asks for code -2 gives 0, saturated" -body {
    set result [trim::search_code {die_for_code -2}]
    list [dict get $result wanted] [dict get $result code] [dict get $result saturated]
} -result {-2 0 1}

test rail-high "a die that needs exactly code 31 is not saturated" -body {
    set result [trim::search_code {die_for_code 31}]
    list [dict get $result code] [dict get $result saturated]
} -result {31 0}

test rail-low "a die that needs exactly code 0 is not saturated" -body {
    set result [trim::search_code {die_for_code 0}]
    list [dict get $result code] [dict get $result saturated]
} -result {0 0}

test search-garbled "a measurement that returns no number fails" -body {
    trim::search_code {apply {{code} {return "n/a"}}}
} -returnCodes error -match glob -result "*code 12 returned 'n/a'*"

# ngspice output

test read-missing "a missing AC table fails" -body {
    trim::read_response [file join $scratch absent.txt]
} -returnCodes error -match glob -result "*wrote no AC data*"

test read-garbled "a garbled AC table fails at its line" -body {
    trim::read_response [file join $cases trim_garbled_ac.txt]
} -returnCodes error -match glob -result "*line 4: cannot read*"

test read-short "a cut-off AC table fails" -body {
    trim::read_response [file join $cases trim_short_ac.txt]
} -returnCodes error -match glob -result "*holds 2 points, expected 151*"

test read-two-columns "a complete AC table of gain without phase fails at its header" -body {
    trim::read_response [file join $cases trim_two_column_ac.txt]
} -returnCodes error -match glob -result "*trim_two_column_ac.txt line 1: expected the header*"

test read-garbled-phase "a garbled phase fails at its line" -body {
    trim::read_response [file join $cases trim_garbled_phase_ac.txt]
} -returnCodes error -match glob -result "*line 4: cannot read*"

test read-missing-phase "a point without its phase fails at its line" -body {
    set path [file join $scratch missing_phase.txt]
    set channel [open $path w]
    puts $channel " frequency       trim_gain       trim_phase"
    puts $channel " 1.00000000e+05 -2.63617500e-04 -4.46390968e-01"
    puts $channel " 1.58489319e+05 -6.62146840e-04"
    close $channel
    trim::read_response $path
} -returnCodes error -match glob -result "*line 3: cannot read*"

proc with_fake {mode script} {
    set saved $trim::ngspice
    set trim::ngspice [list [info nameofexecutable] [file join $::cases trim_fake_ngspice.tcl] $mode]
    try {
        uplevel 1 $script
    } finally {
        set trim::ngspice $saved
    }
}

test session-quiet "ngspice that ends without output fails" -body {
    with_fake quiet {
        trim::open_session [file join $cases trim_rc.sp] $scratch
    }
} -returnCodes error -match glob -result "*ngspice ended before answering*"

test session-error "an ngspice error fails" -body {
    with_fake error {
        trim::open_session [file join $cases trim_rc.sp] $scratch
    }
} -returnCodes error -match glob -result "*ngspice reported 'Error: *"

test session-garbled "garbled AC output from ngspice fails" -body {
    with_fake garble {
        set session [trim::open_session [file join $cases trim_rc.sp] $scratch]
        try {
            trim::measure_session $session 1.2 27 12
        } finally {
            trim::close_session $session
        }
    }
} -returnCodes error -match glob -result "*line 3: cannot read*"

test session-bad-deck "a deck that ngspice cannot load fails" -body {
    set deck [file join $scratch bad.sp]
    set channel [open $deck w]
    puts $channel "* Deck with a missing cell\nx1 a b nocell\n.end"
    close $channel
    trim::open_session $deck $scratch
} -returnCodes error -match glob -result "*loading*failed*"

test capacitors-known "an extracted integrator with three wiring capacitors counts 3" -body {
    trim::count_extracted_capacitors [file join $cases trim_extracted.spice]
} -result 3

test capacitors-schematic "a schematic integrator counts 0" -body {
    trim::count_extracted_capacitors [file join $cases trim_schematic.spice]
} -result 0

test capacitors-twice "an integrator defined twice fails" -body {
    trim::count_extracted_capacitors [file join $cases trim_twice.spice]
} -returnCodes error -match glob -result "*defines the integrator 2 times*"

test capacitors-missing "a missing netlist fails" -body {
    trim::count_extracted_capacitors [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result "*cannot read*"

test bench-no-env "the bench outside signoff exits non-zero" -body {
    set environment [array get ::env]
    unset -nocomplain ::env(SIGNOFF_HEADER)
    set status [catch {exec [info nameofexecutable] [file join $root trim trim.tcl] bench} message]
    array set ::env $environment
    list $status [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

# RC stand-in in one session

proc rc_corner {code temp} {
    set resistance [expr {7.9e3 * (1 + 2e-3 * ($temp - 27))}]
    return [expr {1 / (2 * acos(-1) * $resistance * (1.58e-12 + $code * 33e-15))}]
}

test rc-corner "the stand-in's pole reads 1/(2 pi R C)" -body {
    set session [trim::open_session [file join $cases trim_rc.sp] $scratch]
    try {
        set hz [trim::measure_session $session 1.2 27 12]
    } finally {
        trim::close_session $session
    }
    expr {[relative $hz [rc_corner 12 27]] < 3e-4}
} -result 1

test rc-search "the stand-in trims to code 13 in one session" -body {
    set session [trim::open_session [file join $cases trim_rc.sp] $scratch]
    try {
        set result [trim::search_code [list trim::measure_session $session 1.2 27]]
        set hot [trim::measure_session $session 1.2 85 13]
    } finally {
        trim::close_session $session
    }
    list [dict get $result code] [expr {[relative $hot [rc_corner 13 85]] < 3e-4}]
} -result {13 1}

test rc-phase "the stand-in's phase at 100 MHz reads -atan(f / fc) in degrees" -body {
    set session [trim::open_session [file join $cases trim_rc.sp] $scratch]
    try {
        trim::measure_session $session 1.2 27 12
        set phase [lindex [dict get [trim::stored_response $session 12 1.2 27] phases] end]
    } finally {
        trim::close_session $session
    }
    set expected [expr {-atan(100e6 / [rc_corner 12 27]) * 180 / acos(-1)}]
    puts "phase at 100 MHz $phase degrees, one pole gives $expected"
    expr {abs($phase - $expected) < 0.05}
} -result 1

# The stand-in has one pole a side, so its phase ends near -84 degrees.
test rc-q "the stand-in's Q at code 0 fails, naming the code" -body {
    set session [trim::open_session [file join $cases trim_rc.sp] $scratch]
    try {
        trim::measure_session $session 1.2 27 0
        trim::find_q [trim::stored_response $session 0 1.2 27] 0
    } finally {
        trim::close_session $session
    }
} -returnCodes error -match glob -result "*code 0 the phase never falls 90 degrees*"

# Transistor filter

# Header as signoff writes it for a mismatch sample
proc write_header {path temp} {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set channel [open $path w]
    puts $channel "* tt temp=$temp vdd=1.2 sample 3"
    puts $channel ".lib $models/cornerMOSlv.lib mos_tt_mismatch"
    puts $channel ".lib $models/cornerRES.lib res_typ_mismatch"
    puts $channel ".lib $models/cornerCAP.lib cap_typ_mismatch"
    puts $channel ".option seed=3 reltol=1e-4 method=gear rshunt=1e12"
    puts $channel ".temp $temp"
    puts $channel ".param vdd=1.2"
    puts $channel ".param vcm=0.7"
    close $channel
}

# Deck of the filter, building the leaf cells if needed
proc filter_deck {name temp} {
    set cells {transconductor cmfb bias trim_bank}
    foreach cell $cells {
        if {![file exists [file join $::root xschem $cell.sch]]} {
            error "the leaf cell $cell has no schematic yet"
        }
    }
    exec make -C $::root netlists 2>@1
    set netlist [file join $::scratch cells.spice]
    set channel [open $netlist w]
    foreach cell $cells {
        set source [open [file join $::root build netlist $cell.spice]]
        puts $channel [read $source]
        close $source
    }
    foreach level [list [file join $::root build netlist transconductor_in.spice] \
            [file join $::root spice integrator.spice]] {
        set source [open $level]
        puts $channel [read $source]
        close $source
    }
    close $channel
    set header [file join $::scratch header_$name.spice]
    write_header $header $temp
    set deck [file join $::scratch $name.sp]
    trim::write_deck $deck $header $netlist $::root
    return $deck
}

test filter-return "two AC runs at one code with other conditions between agree exactly" -body {
    set session [trim::open_session [filter_deck reset 27] $scratch]
    try {
        set first [trim::run_response $session 12 1.2 27]
        set other [trim::run_response $session 20 1.08 85]
        set second [trim::run_response $session 12 1.2 27]
    } finally {
        trim::close_session $session
    }
    puts "corner [trim::find_corner $first] Hz, after other conditions [trim::find_corner $second] Hz"
    list [expr {$first eq $second}] [expr {$first ne $other}]
} -result {1 1}

test filter-conditions "a code, supply and temperature set in the session match a fresh run" -body {
    set session [trim::open_session [filter_deck live 27] $scratch]
    try {
        set room [trim::find_corner [trim::run_response $session 12 1.2 27]]
        set live [trim::find_corner [trim::run_response $session 20 1.08 85]]
    } finally {
        trim::close_session $session
    }

    # Fresh run at 85 C and 1.08 V, with the code set in the deck's parameters
    set session [trim::open_session [filter_deck fresh 85] $scratch]
    try {
        set path [file join $scratch trim_ac.txt]
        file delete $path
        trim::send_commands $session [list "alterparam code=20" "alterparam vdd=1.08" reset "option temp=85" \
            "ac dec $trim::pointsPerDecade $trim::sweepStart $trim::sweepStop" \
            "let trim_gain = db(v(outp) - v(outn))" \
            "let trim_phase = 180 / pi * cph(v(outp) - v(outn))" "wrdata $path trim_gain trim_phase"]
        set fresh [trim::find_corner [trim::read_response $path]]
    } finally {
        trim::close_session $session
    }
    puts "code 20, 1.08 V, 85 C in session $live Hz, fresh $fresh Hz; code 12, 1.2 V, 27 C $room Hz"
    list [expr {abs($live / $fresh - 1) < 1e-9}] [expr {abs($live / $room - 1) > 0.05}]
} -result {1 1}

test filter-stored "a response measured twice in one session is simulated once" -body {
    set session [trim::open_session [file join $cases trim_rc.sp] $scratch]
    try {
        set first [trim::measure_session $session 1.2 27 12]
        set count [llength [glob -nocomplain -directory $scratch trim_ac.txt]]
        file delete [file join $scratch trim_ac.txt]
        set second [trim::measure_session $session 1.20 27.0 12]
        set written [file exists [file join $scratch trim_ac.txt]]
    } finally {
        trim::close_session $session
    }
    list [expr {$first == $second}] $count $written
} -result {1 1 0}

test bench-filter "the bench on the filter prints Q at both ends after its other figures" -body {
    filter_deck bench 27
    set work [file join $scratch bench]
    file mkdir $work
    set environment [array get ::env]
    array set ::env [list SIGNOFF_HEADER [file join $scratch header_bench.spice] \
        SIGNOFF_NETLIST [file join $scratch cells.spice] SIGNOFF_DIR $work \
        SIGNOFF_VDD 1.08 SIGNOFF_TEMP 85]
    set here [pwd]

    # Run the bench from the project root, as signoff does
    cd $root
    try {
        set output [exec [info nameofexecutable] [file join $root trim trim.tcl] bench]
    } finally {
        cd $here
        array unset ::env SIGNOFF_*
        array set ::env $environment
    }
    puts $output

    # Check the figures' order and the new ones' values
    set names {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (.*)$} $output] {
        lappend names $name
        set figure($name) $value
    }
    set numbers [lmap name {q_code0 q_code31 q_spread_pct} {regexp {^\d+\.\d{4}$} $figure($name)}]
    set spread [expr {100 * abs($figure(q_code31) / $figure(q_code0) - 1)}]
    list $names $numbers [expr {abs($figure(q_spread_pct) - $spread) < 0.02}]
} -result {{error_pct held_error_pct code f3db_code0_mhz f3db_code31_mhz gain_5mhz_db saturated extracted_capacitors q_code0 q_code31 q_spread_pct} {1 1 1} 1}

cleanupTests
