# Power-down and wake measure tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

set scratch [file join $root build test pd_benches]
file delete -force $scratch
file mkdir $scratch

# Deck runs

# Write a deck that runs a synthetic case through one of the measures
# The waveform file comes first, so that the case's parameters override its defaults.
proc write_deck {name waveforms parameters run lets measure} {
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts $channel "* Measure case $name"
    puts $channel ".include [file join $::cases $waveforms]"
    if {$parameters ne ""} {
        puts $channel ".param $parameters"
    }
    puts $channel ".control"
    puts $channel $run
    foreach {vector value} $lets {
        puts $channel "let $vector = $value"
    }
    puts $channel ".endc"
    puts $channel ".include [file join $::root benches $measure]"
    puts $channel ".end"
    close $channel
    return $path
}

# Run ngspice on a deck and return what it printed
proc run_deck {path} {
    puts "running [file tail $path]"
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $path: $output"
    }
    return $output
}

# Read the figures that a measure printed as 'name = number'
proc figures {output} {
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Wake cases

# pd rises at 0.8 us and falls at 2.8 us (crossing at 2.8005 us), and the run
# ends at 14.3 us, so the final ten periods start at 13.3 us.
proc wake_case {name parameters {nodes {outp outn pd}}} {
    lassign $nodes outp outn pd
    set lets [list wake_outp "v($outp)" wake_outn "v($outn)" wake_pd "v($pd)" wake_hz 10e6]
    set path [write_deck wake_$name wake_waveforms.spice $parameters \
        "tran 1n 14.3u 0 1n" $lets wake_measure.spice]
    return [run_deck $path]
}

proc wake_figures {name parameters} {
    return [figures [wake_case $name $parameters]]
}

# The common mode crosses 10 mV at tau_cm ln 20 after 2.8 us. The amplitude
# of the period starting x after 2.8 us is short by
# exp(-x / tau_amp) (tau_amp / T) (1 - exp(-T / tau_amp)), which is over 1%
# until x = tau_amp ln(95.16) = 4.556 us for tau_amp = 1 us, so the last
# period off ends at x = 4.6 us.
test wake-cm-slower "a common mode slower than the tone sets the wake" -body {
    set result [wake_figures cm_slower "tau_amp=0.5u tau_cm=1u"]
    list [near [dict get $result wake_us] [expr {2.8 + log(20) - 2.8005}] 0.002] \
        [near [dict get $result cycle_change_pct] 0 0.005] \
        [near [dict get $result cycle_phase_deg] 0 0.01]
} -result {1 1 1}

test wake-tone-slower "a tone slower than the common mode sets the wake" -body {
    set result [wake_figures tone_slower "tau_amp=1u tau_cm=0.5u"]
    near [dict get $result wake_us] [expr {2.8 + 4.6 - 2.8005}] 0.002
} -result 1

test wake-gain-inside "a tone back at 0.9% more gain settles, and its change reads 0.9%" -body {
    # Short by over 1.9% until x = 1.937 us, so the last period off ends at 2.0 us
    set result [wake_figures gain_inside "gain=1.009 tau_cm=0.2u"]
    list [near [dict get $result wake_us] [expr {2.8 + 2.0 - 2.8005}] 0.002] \
        [near [dict get $result cycle_change_pct] 0.9 0.005]
} -result {1 1}

test wake-gain-outside "a tone back at 1.1% more gain never settles and reads 1000" -body {
    set result [wake_figures gain_outside "gain=1.011"]
    list [dict get $result wake_us] [near [dict get $result cycle_change_pct] 1.1 0.005]
} -result {1000 1}

test wake-phase "a tone back 5 degrees ahead reads +5 degrees" -body {
    set result [wake_figures phase "phase=5"]
    list [near [dict get $result cycle_phase_deg] 5 0.01] \
        [near [dict get $result wake_us] [expr {2.8 + log(20) - 2.8005}] 0.002]
} -result {1 1}

test wake-drift "a common mode still ramping 40 mV/us at the end reads 1000" -body {
    dict get [wake_figures drift "drift=0.04"] wake_us
} -result 1000

test wake-one-line "the measure prints wake_us once" -body {
    llength [regexp -all -inline -line {^wake_us = } [wake_case one_line ""]]
} -result 1

test wake-missing-node "a missing output node prints no figure" -body {
    set output [wake_case missing_node "" {nosuch outn pd}]
    list [regexp -line {^wake_us = } $output] [regexp {wake: the deck named no waveform} $output]
} -result {0 1}

test wake-pd-stuck "a pd that never falls prints no figure" -body {
    set output [wake_case pd_stuck "" {outp outn stuck}]
    list [regexp -line {^wake_us = } $output] [regexp {wake: pd must rise} $output]
} -result {0 1}

test wake-no-tone "an output without a tone prints no figure" -body {
    set output [wake_case no_tone "amp=0"]
    list [regexp -line {^wake_us = } $output] [regexp {wake: no tone} $output]
} -result {0 1}

# pd cases

# pd rises at 0.2 us (crossing at 0.2005 us) and the run ends at 3.2 us, so
# the window is 1.2005 to 3.2 us. vbn reaches 50 mV at tau_vbn ln 7.2 and vbp
# comes within 50 mV of vdd at tau_vbp ln 11 after 0.2 us. The current drawn
# averages leak + drift (2.00025 us) and rises by drift (0.99975 us) from the
# window's first half to its second.
proc pd_case {name parameters {nodes {pd vbn}}} {
    lassign $nodes pd vbn
    set lets [list pd_signal "v($pd)" pd_supply "v(vdd)" pd_drawn "-i(vsup)" \
        pd_vbn "v($vbn)" pd_vbp "v(vbp)" pd_outp "v(outp)" pd_outn "v(outn)" \
        pd_v1p "v(v1p)" pd_v1n "v(v1n)"]
    set path [write_deck pd_$name pd_waveforms.spice $parameters \
        "tran 1n 3.2u 0 10n" $lets pd_measure.spice]
    return [run_deck $path]
}

proc pd_figures {name parameters} {
    return [figures [pd_case $name $parameters]]
}

test pd-vbn-slower "vbn slower than vbp sets the lines' time" -body {
    set result [pd_figures vbn_slower "tau_vbn=0.2u tau_vbp=0.1u"]
    near [dict get $result pd_lines_us] [expr {0.2 + 0.2 * log(7.2) - 0.2005}] 0.001
} -result 1

test pd-vbp-slower "vbp slower than vbn sets the lines' time" -body {
    set result [pd_figures vbp_slower "tau_vbn=0.1u tau_vbp=0.2u"]
    near [dict get $result pd_lines_us] [expr {0.2 + 0.2 * log(11) - 0.2005}] 0.001
} -result 1

test pd-never "vbp still off at the end reads 1000" -body {
    dict get [pd_figures never "tau_vbp=10u"] pd_lines_us
} -result 1000

test pd-current "the current drawn reads positive in uA with its drift" -body {
    set result [pd_figures current "leak=0.5u drift=0.1u"]
    list [near [dict get $result pd_current_ua] [expr {0.5 + 0.1 * 2.00025}] 1e-4] \
        [near [dict get $result pd_current_drift_ua] [expr {0.1 * 0.99975}] 1e-4]
} -result {1 1}

test pd-levels "each output level reads from its own node in mV" -body {
    set result [pd_figures levels ""]
    lmap name {pd_outp_mv pd_outn_mv pd_v1p_mv pd_v1n_mv} {
        format %.4f [dict get $result $name]
    }
} -result {3.0000 2.0000 5.0000 4.0000}

test pd-missing-node "a missing bias node prints no figure" -body {
    set output [pd_case missing_node "" {pd nosuch}]
    list [regexp -line {^pd_\w+ = \S+$} $output] [regexp {pd: the deck named no waveform} $output]
} -result {0 1}

test pd-never-rises "a pd that never rises prints no figure" -body {
    set output [pd_case never_rises "" {low vbn}]
    list [regexp -line {^pd_\w+ = \S+$} $output] [regexp {pd: pd must rise} $output]
} -result {0 1}

test pd-not-running "a bias already at its pd levels prints no figure" -body {
    set output [pd_case not_running "running=0"]
    list [regexp -line {^pd_\w+ = \S+$} $output] [regexp {pd: vbn and vbp were at their pd levels} $output]
} -result {0 1}

cleanupTests
