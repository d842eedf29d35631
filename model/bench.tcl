# Model against the transistor filter

set here [file dirname [file normalize [info script]]]
source [file join $here characterize.tcl]

namespace eval model {
    variable code 12
    variable iverilog {iverilog -g2012}
    variable vvp vvp
}

# Run output

# Read the figures of a run's printed `name = number` lines, every one required
proc model::read_figures {text names what} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $figures $name]} {
                error "model: $what printed $name twice"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
                error "model: $what printed $name = '$value', not a finite number"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "model: $what printed no $name"
        }
    }
    return $figures
}

# Relative difference of the model's corner from the transistors', in percent
proc model::agreement_pct {modelHz transistorHz} {
    foreach hz [list $modelHz $transistorHz] {
        if {![string is double -strict $hz] || $hz <= 0} {
            error "model: '$hz' is not a positive frequency"
        }
    }
    return [expr {100.0 * abs($modelHz / $transistorHz - 1.0)}]
}

# Icarus runs

# Compile the corner bench, at the model's own step or at a given one
proc model::compile_corner {root work name {step ""}} {
    variable iverilog
    set image [file join $work $name.vvp]
    set command [concat $iverilog [list -I [file join $root model] -o $image]]
    if {$step ne ""} {
        lappend command -Pcorner_tb.STEP=$step
    }
    lappend command [file join $root model biquad.sv] [file join $root model corner_tb.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "model: iverilog failed on the corner bench: $message"
    }
    return $image
}

# Run the corner bench; any failure line or a non-zero exit fails
proc model::run_corner {image params code} {
    variable vvp
    set status [catch {exec {*}$vvp $image +params=$params +code=$code 2>@1} output]
    puts $output
    if {$status || [regexp -line {^(FAILED|FATAL|ERROR)} $output]} {
        error "model: the corner bench failed at code $code"
    }
    return [read_figures $output {step_s dc_gain_db f3db_hz} "the corner bench"]
}

# Transistor filter

# f-3dB of the filter at the code, at the run's supply and temperature
proc model::transistor_corner {header netlist root work code vdd temp} {
    set deck [file join $work filter.sp]
    trim::write_deck $deck $header $netlist $root
    set session [trim::open_session $deck $work]
    try {
        return [trim::measure_session $session $vdd $temp $code]
    } finally {
        trim::close_session $session
    }
}

# Bench

proc model::run_bench {} {
    variable code

    set root [pwd]
    set header [trim::require_env SIGNOFF_HEADER]
    set netlist [trim::require_env SIGNOFF_NETLIST]
    set work [file normalize [trim::require_env SIGNOFF_DIR]]
    set corner [trim::require_env SIGNOFF_CORNER]
    set vdd [trim::require_env SIGNOFF_VDD]
    set temp [trim::require_env SIGNOFF_TEMP]

    # Show that the integrator is the extracted one
    set capacitors [trim::count_extracted_capacitors $netlist]

    # Characterise the blocks at this corner
    puts "model: characterising the blocks at $corner"
    set params [file join $root build model params_$corner.txt]
    file mkdir [file dirname $params]
    set parameters [characterize::run $header $netlist $root [file join $work characterize] $corner $params]
    file copy -force $params [file join $work params_$corner.txt]

    # Run the model at its step and at half of it
    puts "model: corner of the model at code $code"
    set full [run_corner [compile_corner $root $work corner] $params $code]
    set half [run_corner [compile_corner $root $work corner_half [expr {[dict get $full step_s] / 2.0}]] $params $code]
    set modelHz [dict get $full f3db_hz]
    set stepPct [expr {100.0 * abs([dict get $half f3db_hz] / $modelHz - 1.0)}]

    # Measure the transistors at the same corner and code
    puts "model: corner of the transistor filter at code $code"
    set transistorHz [transistor_corner $header $netlist $root $work $code $vdd $temp]

    puts [format "model_f3db_mhz = %.5f" [expr {$modelHz / 1e6}]]
    puts [format "transistor_f3db_mhz = %.5f" [expr {$transistorHz / 1e6}]]
    puts [format "agreement_pct = %.4f" [agreement_pct $modelHz $transistorHz]]
    puts [format "step_change_pct = %.5f" $stepPct]
    puts [format "model_dc_gain_db = %.4f" [dict get $full dc_gain_db]]
    foreach name {gm1 gm2 gm3 gmq gnode1 gnode2} {
        puts [format "%s_us = %.4f" $name [expr {1e6 * [dict get $parameters $name]}]]
    }
    foreach name {cfixed1 cunit1 cpar1 cfixed2 cunit2 cpar2} {
        puts [format "%s_ff = %.3f" $name [expr {1e15 * [dict get $parameters $name]}]]
    }
    puts [format "vos1_sigma_mv = %.4f" [expr {1e3 * [dict get $parameters vos1_sigma]}]]
    puts [format "model_wake_us = %.4f" [expr {1e6 * [dict get $parameters wake_s]}]]
    puts "extracted_capacitors = $capacitors"
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ne "bench"} {
        puts stderr "usage: tclsh model/bench.tcl bench"
        exit 2
    }
    if {[catch {model::run_bench} message]} {
        puts stderr $message
        exit 1
    }
}
