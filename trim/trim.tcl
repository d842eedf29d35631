# Corner trim search

namespace eval trim {
    # Bank design values, one side of V2
    # The unit is the drawn bank's mean step at tt, twice its differential
    # 34.2 fF, which the units' bottom-plate wiring keeps under the MIM's
    # 74 fF. The node value is the filter's own, taken from f-3dB at codes 0
    # and 31 at tt with the integrators and V1's bank extracted (12.90 and
    # 7.37 MHz): it counts V1 as well, and the off capacitance of the units.
    variable capFixed 1.801e-12
    variable capUnit 68.4e-15
    variable capNode 1.026e-12
    variable codeMax 31

    # Search conditions
    variable codeNominal 12
    variable targetHz 10e6
    variable trimVdd 1.2
    variable trimTemp 27

    # AC sweep, gain referred to its first point
    variable sweepStart 100e3
    variable sweepStop 100e6
    variable pointsPerDecade 50

    # Simulator, replaceable for tests
    variable ngspice {ngspice -n -p}
    variable osdiModels {psp103 psp103_nqs r3_cmc mosvar}

    variable sessionCount 0
}

# Bank model

proc trim::capacitance {code} {
    variable capFixed
    variable capUnit
    variable capNode
    return [expr {$capFixed + $capNode + $code * $capUnit}]
}

# Fractional change of the corner for one code at this code
proc trim::step_fraction {code} {
    variable capUnit
    return [expr {$capUnit / [capacitance $code]}]
}

proc trim::estimate_code {measuredHz code} {
    variable targetHz
    variable capFixed
    variable capUnit
    variable capNode
    if {![string is double -strict $measuredHz] || $measuredHz <= 0} {
        error "trim: measured corner '$measuredHz' at code $code is not a positive frequency"
    }
    set needed [expr {[capacitance $code] * $measuredHz / $targetHz}]
    return [expr {int(round(($needed - $capFixed - $capNode) / $capUnit))}]
}

proc trim::clamp_code {code} {
    variable codeMax
    return [expr {min(max($code, 0), $codeMax)}]
}

# Search

# Measure is a command prefix; the code is appended and it returns f-3dB in Hz.
# On a tester the corner must be read through the receiver's own next stage,
# with that path's response divided out, and with no pad or probe on outp or
# outn. Such a load sits on V2 alone, moves C2/C1 and trims to a wrong code.
proc trim::search_code {measure} {
    variable codeNominal
    variable codeMax

    set measured [dict create]
    set history {}

    # Measure at the nominal code
    set nominalHz [measure_once $measure $codeNominal measured history]

    # Compute and clamp the code
    set wanted [estimate_code $nominalHz $codeNominal]
    set code [clamp_code $wanted]
    set error [relative_error [measure_once $measure $code measured history]]

    # Step while the error exceeds half a step and keeps improving
    while {abs($error) > 0.5 * [step_fraction $code]} {
        set next [expr {$error > 0 ? $code + 1 : $code - 1}]
        if {$next < 0 || $next > $codeMax} {
            break
        }
        set nextError [relative_error [measure_once $measure $next measured history]]
        if {abs($nextError) >= abs($error)} {
            break
        }
        set code $next
        set error $nextError
    }

    # Flag a rail that stops the search; a rail code on target is not saturated
    set outside [expr {abs($error) > 0.5 * [step_fraction $code]}]
    set saturated [expr {$outside && (($code == $codeMax && $error > 0) || ($code == 0 && $error < 0))}]

    return [dict create code $code wanted $wanted f3db [dict get $measured $code] \
        error $error saturated $saturated history $history]
}

proc trim::measure_once {measure code measuredVar historyVar} {
    upvar 1 $measuredVar measured $historyVar history
    if {![dict exists $measured $code]} {
        set hz [{*}$measure $code]
        if {![string is double -strict $hz] || $hz <= 0} {
            error "trim: measurement at code $code returned '$hz', not a positive frequency"
        }
        dict set measured $code $hz
        lappend history $code $hz
    }
    return [dict get $measured $code]
}

proc trim::relative_error {hz} {
    variable targetHz
    return [expr {($hz - $targetHz) / $targetHz}]
}

# Response analysis

# The -3 dB point relative to the first point, interpolated in log frequency
proc trim::find_corner {response} {
    set frequencies [dict get $response frequencies]
    set gains [dict get $response gains]
    set level [expr {[lindex $gains 0] - 10.0 * log10(2.0)}]
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set gain [lindex $gains $i]
        if {$gain < $level} {
            set lowF [lindex $frequencies [expr {$i - 1}]]
            set lowG [lindex $gains [expr {$i - 1}]]
            set highF [lindex $frequencies $i]
            set fraction [expr {($lowG - $level) / ($lowG - $gain)}]
            return [expr {10 ** (log10($lowF) + $fraction * (log10($highF) - log10($lowF)))}]
        }
    }
    error "trim: the gain never falls 3 dB below its value at [lindex $frequencies 0] Hz up to [lindex $frequencies end] Hz"
}

# Gain at one frequency relative to the first point
proc trim::find_gain {response hz} {
    set frequencies [dict get $response frequencies]
    set gains [dict get $response gains]
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set highF [lindex $frequencies $i]
        if {$highF >= $hz} {
            set lowF [lindex $frequencies [expr {$i - 1}]]
            set lowG [lindex $gains [expr {$i - 1}]]
            set highG [lindex $gains $i]
            set fraction [expr {(log10($hz) - log10($lowF)) / (log10($highF) - log10($lowF))}]
            return [expr {$lowG + $fraction * ($highG - $lowG) - [lindex $gains 0]}]
        }
    }
    error "trim: $hz Hz lies outside the sweep"
}

# Q as the gain where the phase has fallen 90 degrees from DC, relative to
# the first point's gain and interpolated in log frequency
proc trim::find_q {response code} {
    set frequencies [dict get $response frequencies]
    set gains [dict get $response gains]
    set phases [dict get $response phases]

    # Refer the phase to DC, the first point's phase rounded to a half turn.
    # The lag already at the first point, 0.8 degrees for a pair at 10 MHz,
    # would move the crossing up and read Q about 1% low.
    set start [lindex $phases 0]
    set origin [expr {180.0 * round($start / 180.0)}]
    if {abs($start - $origin) > 45} {
        error "trim: at code $code the phase at [lindex $frequencies 0] Hz is $start degrees, not near 0 or 180"
    }
    set level [expr {$origin - 90.0}]
    for {set i 1} {$i < [llength $phases]} {incr i} {
        set phase [lindex $phases $i]
        if {$phase <= $level} {
            set lowP [lindex $phases [expr {$i - 1}]]
            set lowG [lindex $gains [expr {$i - 1}]]
            set highG [lindex $gains $i]
            set fraction [expr {($lowP - $level) / ($lowP - $phase)}]
            set gain [expr {$lowG + $fraction * ($highG - $lowG) - [lindex $gains 0]}]
            return [expr {10 ** ($gain / 20.0)}]
        }
    }
    error "trim: at code $code the phase never falls 90 degrees below [format %g $origin] up to [lindex $frequencies end] Hz"
}

# Spread of Q across the bank in percent, referred to code 0
proc trim::find_q_spread {qCode0 qCodeMax} {
    foreach q [list $qCode0 $qCodeMax] {
        if {![string is double -strict $q] || $q <= 0} {
            error "trim: Q '$q' is not a positive number"
        }
    }
    return [expr {100.0 * abs($qCodeMax / $qCode0 - 1)}]
}

# Read ngspice's wrdata table of frequency, gain and phase
proc trim::read_response {path} {
    variable sweepStart
    variable sweepStop
    variable pointsPerDecade

    if {![file exists $path]} {
        error "trim: ngspice wrote no AC data to $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # Check the header
    set header [string trim [lindex $lines 0]]
    if {[catch {llength $header} count] || $count != 3
        || [lindex $header 0] ne "frequency" || [lindex $header 1] ne "trim_gain"
        || [lindex $header 2] ne "trim_phase"} {
        error "trim: $path line 1: expected the header 'frequency trim_gain trim_phase', found '$header'"
    }

    # Read each point
    set frequencies {}
    set gains {}
    set phases {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [string trim $line]
        if {[catch {llength $fields} count] || $count != 3
            || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]
            || ![string is double -strict [lindex $fields 2]]} {
            error "trim: $path line $number: cannot read '$line'"
        }
        lassign $fields hz gain phase
        if {[llength $frequencies] > 0 && $hz <= [lindex $frequencies end]} {
            error "trim: $path line $number: frequency $hz does not rise"
        }
        lappend frequencies $hz
        lappend gains $gain
        lappend phases $phase
    }

    # Check the sweep is complete
    set expected [expr {int(round(log10($sweepStop / $sweepStart) * $pointsPerDecade)) + 1}]
    if {[llength $frequencies] != $expected} {
        error "trim: $path holds [llength $frequencies] points, expected $expected"
    }
    if {abs([lindex $frequencies 0] / $sweepStart - 1) > 1e-6} {
        error "trim: $path starts at [lindex $frequencies 0] Hz, expected $sweepStart Hz"
    }
    return [dict create frequencies $frequencies gains $gains phases $phases]
}

# ngspice session

# One session is one circuit and so one mismatch sample.
proc trim::open_session {deck workDir} {
    variable ngspice
    variable osdiModels
    variable sessionCount

    if {![file readable $deck]} {
        error "trim: cannot read the deck $deck"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "trim: PDK_ROOT is not set, so the kit's compact models cannot be loaded"
    }
    if {[catch {open |[concat $ngspice [list 2>@1]] r+} channel]} {
        error "trim: cannot start ngspice ($ngspice): $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set session [namespace current]::session[incr sessionCount]
    upvar #0 $session state
    set state [dict create channel $channel work [file normalize $workDir] marker 0]

    # Load the models, then the circuit
    set commands {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"}
    foreach model $osdiModels {
        lappend commands "osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    lappend commands "source [file normalize $deck]"
    if {[catch {send_commands $session $commands} message]} {
        close_session $session
        error "trim: loading $deck failed: $message"
    }
    return $session
}

proc trim::close_session {session} {
    upvar #0 $session state
    if {![info exists state]} return
    set channel [dict get $state channel]
    catch {puts $channel quit}
    catch {close $channel}
    unset state
}

# Send commands and read up to a marker; any ngspice error fails.
proc trim::send_commands {session commands} {
    upvar #0 $session state
    set channel [dict get $state channel]
    dict incr state marker
    set marker "trim-marker-[dict get $state marker]"

    if {[catch {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo $marker"
        flush $channel
    } message]} {
        error "ngspice stopped taking commands: $message"
    }

    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended before answering; its last lines were:\n[join [lrange $output end-9 end] \n]"
        }
        if {[string trim $line] eq $marker} {
            break
        }
        lappend output $line
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|unknown subckt|could not find} $line]} {
            set failure $line
        }
    }
    if {[info exists failure]} {
        error "ngspice reported '$failure'"
    }
    return $output
}

# AC response of the live circuit at one code, supply and temperature
# The bits and supplies are the fixture's sources (et0 to et4, vsup, vsupl),
# changed in place: a reset would reparse the deck for no gain and double the
# time of each point.
proc trim::run_response {session code vdd temp} {
    variable sweepStart
    variable sweepStop
    variable pointsPerDecade
    variable codeMax
    upvar #0 $session state

    set path [file join [dict get $state work] trim_ac.txt]
    file delete $path

    # Set the bits, the supplies and the temperature
    if {![string is integer -strict $code] || $code < 0 || $code > $codeMax} {
        error "trim: code '$code' lies outside 0 to $codeMax"
    }
    set commands {}
    for {set bit 0} {(1 << $bit) <= $codeMax} {incr bit} {
        lappend commands "alter @et$bit\[gain\]=[expr {($code >> $bit) & 1}]"
    }
    lappend commands "alter vsup dc=$vdd" "alter vsupl dc=$vdd" "option temp=$temp"
    lappend commands "ac dec $pointsPerDecade $sweepStart $sweepStop" \
        "let trim_gain = db(v(outp) - v(outn))" \
        "let trim_phase = 180 / pi * cph(v(outp) - v(outn))" \
        "wrdata $path trim_gain trim_phase" "destroy all"
    if {[catch {send_commands $session $commands} message]} {
        error "trim: AC at code $code, $vdd V and $temp C failed: $message"
    }
    return [read_response $path]
}

# Responses are kept by code, supply and temperature, and a stored one is
# used again rather than simulated twice.
proc trim::measure_session {session vdd temp code} {
    upvar #0 $session state
    set key [response_key $code $vdd $temp]
    if {[dict exists $state responses $key]} {
        set response [dict get $state responses $key]
        set how "stored"
    } else {
        set response [run_response $session $code $vdd $temp]
        dict set state responses $key $response
        set how "gives"
    }
    set hz [find_corner $response]
    puts [format "trim: code %d at %g V and %g C %s %.4f MHz" $code $vdd $temp $how [expr {$hz / 1e6}]]
    return $hz
}

proc trim::response_key {code vdd temp} {
    return [list $code [expr {double($vdd)}] [expr {double($temp)}]]
}

proc trim::stored_response {session code vdd temp} {
    upvar #0 $session state
    set key [response_key $code $vdd $temp]
    if {![dict exists $state responses $key]} {
        error "trim: no response was measured at code $code, $vdd V and $temp C"
    }
    return [dict get $state responses $key]
}

# Bench

# Capacitors inside the integrator's subcircuit, which only an extracted
# integrator carries
proc trim::count_extracted_capacitors {netlist} {
    if {![file readable $netlist]} {
        error "trim: cannot read the netlist $netlist"
    }
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    set found 0
    set count 0
    foreach line $lines {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "integrator"}]
            incr found $inside
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $words 0] eq "c"} {
            incr count
        }
    }
    if {$found != 1} {
        error "trim: $netlist defines the integrator $found times, not once"
    }
    return $count
}

proc trim::require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "trim: $name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

proc trim::write_deck {path header netlist root} {
    set channel [open $path w]
    puts $channel "* Trim search on the transistor filter"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel "* Start each operating point at gmin stepping"
    puts $channel ".option noopiter"
    foreach level {spice/biquad.spice benches/fixture.spice} {
        set file [file join $root $level]
        if {![file readable $file]} {
            close $channel
            error "trim: cannot read $file"
        }
        puts $channel ".include $file"
    }
    puts $channel ""
    puts $channel "* Differential input through 1 kOhm a side"
    puts $channel "vinp sinp 0 dc {vcm} ac 0.5"
    puts $channel "vinn sinn 0 dc {vcm} ac 0.5 180"
    puts $channel "rinp sinp inp 1k"
    puts $channel "rinn sinn inn 1k"
    puts $channel ""
    puts $channel "xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 biquad"
    puts $channel ".end"
    close $channel
}

proc trim::run_bench {} {
    variable trimVdd
    variable trimTemp
    variable targetHz
    variable codeMax

    set header [require_env SIGNOFF_HEADER]
    set netlist [require_env SIGNOFF_NETLIST]
    set work [require_env SIGNOFF_DIR]
    set heldVdd [require_env SIGNOFF_VDD]
    set heldTemp [require_env SIGNOFF_TEMP]

    # Count the integrator's extracted capacitors
    set capacitors [count_extracted_capacitors $netlist]

    # Write the deck and load it once
    set deck [file join $work trim.sp]
    write_deck $deck $header $netlist [pwd]
    set session [open_session $deck $work]

    try {
        # Trim at 27 C and 1.2 V
        set result [search_code [list [namespace current]::measure_session $session $trimVdd $trimTemp]]
        set code [dict get $result code]
        set gain5 [find_gain [stored_response $session $code $trimVdd $trimTemp] 5e6]

        # Range of the bank on this die
        set history [dict get $result history]
        foreach end [list 0 $codeMax] {
            if {[dict exists $history $end]} {
                set range($end) [dict get $history $end]
            } else {
                set range($end) [measure_session $session $trimVdd $trimTemp $end]
            }
        }

        # Read Q at both ends from their stored responses
        foreach end [list 0 $codeMax] {
            set q($end) [find_q [stored_response $session $end $trimVdd $trimTemp] $end]
        }

        # Hold the code at the run's own supply and temperature
        set held [measure_session $session $heldVdd $heldTemp $code]
    } finally {
        close_session $session
    }

    puts [format "error_pct = %.4f" [expr {100.0 * abs([dict get $result error])}]]
    puts [format "held_error_pct = %.4f" [expr {100.0 * abs($held - $targetHz) / $targetHz}]]
    puts "code = $code"
    puts [format "f3db_code0_mhz = %.4f" [expr {$range(0) / 1e6}]]
    puts [format "f3db_code31_mhz = %.4f" [expr {$range($codeMax) / 1e6}]]
    puts [format "gain_5mhz_db = %.4f" $gain5]
    puts "saturated = [dict get $result saturated]"
    puts "extracted_capacitors = $capacitors"
    puts [format "q_code0 = %.4f" $q(0)]
    puts [format "q_code31 = %.4f" $q($codeMax)]
    puts [format "q_spread_pct = %.4f" [find_q_spread $q(0) $q($codeMax)]]
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ne "bench"} {
        puts stderr "usage: tclsh trim/trim.tcl bench"
        exit 2
    }
    if {[catch {trim::run_bench} message]} {
        puts stderr $message
        exit 1
    }
}
