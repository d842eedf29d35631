# Noise-based mismatch analysis

package require Tcl 8.6

namespace eval mismatch {
    variable boltzmann 1.380649e-23
    # Every pseudo-noise resistor is held at 27 C, whatever the run's temperature
    variable noiseKelvin 300.15
    variable frequency 1e3
    # Monte Carlo samples run at once; the sign check runs alone before them
    variable maxProcesses 4
    variable devices {sg13_lv_nmos nmos sg13_lv_pmos pmos}
    # Sign of the internal gate's move for a positive threshold draw (the kit's delvto raises |Vt| of both types)
    variable gateShift {nmos -1 pmos 1}
    variable checkTolerance 0.10
    variable checkCount 3
    variable elementLetters {a b c d e f g h i j k l m n o p q r s t u v w x y z}
    variable dotCards {.subckt .ends .include .inc .lib .endl .param .option .options .model .global .end
        .temp .ic .nodeset .func .csparam .title .if .else .elseif .endif}
    variable filterInstance xdut
}

package provide mismatch 1.0

# Find the folder of the parts
# A copy of this file may run from elsewhere in the checkout (the planted-fault test runs a patched
# one from build/), so the search climbs to the checkout's own mismatch folder.
proc mismatch::locateParts {script} {
    set folder [file dirname [file normalize $script]]
    set parent $folder
    while {![file isfile [file join $folder netlist.tcl]]} {
        if {[file dirname $parent] eq $parent} {
            error "cannot find the parts of [file tail $script] beside it or in a mismatch folder above it"
        }
        set parent [file dirname $parent]
        set folder [file join $parent mismatch]
    }
    return $folder
}

# Load the parts
set mismatch::folder [mismatch::locateParts [info script]]
source [file join $mismatch::folder netlist.tcl]
source [file join $mismatch::folder devices.tcl]
source [file join $mismatch::folder wrapper.tcl]
source [file join $mismatch::folder spice.tcl]
source [file join $mismatch::folder estimate.tcl]
source [file join $mismatch::folder signs.tcl]
source [file join $mismatch::folder montecarlo.tcl]

# Run the analysis: estimate, ranking, sign check and an optional Monte Carlo
proc mismatch::analyse {options} {
    set setup [prepare $options]

    # Estimate from the pseudo-noise run
    set start [cpuSeconds]
    set noise [estimate $setup]
    set names {}
    if {[dict exists $setup matches]} {
        set names [deviceNames $setup [lmap source [dict get $noise sources] {lindex $source 0}]]
    }
    set ranking [rankSources [dict get $noise sources] $names]
    set estimateCpu [expr {[cpuSeconds] - $start}]
    printRanking $ranking

    # Check the signs of the top devices
    set start [cpuSeconds]
    checkSigns $setup $ranking [dict get $options check]
    set checkCpu [expr {[cpuSeconds] - $start}]

    set result [dict create ranking $ranking estimate_mv [dict get $ranking sigma_mv] \
        estimate_cpu_s $estimateCpu signcheck_cpu_s $checkCpu total [dict get $noise total]]
    if {[dict get $options samples] > 0} {
        set start [cpuSeconds]
        set carlo [runMonteCarlo $setup [dict get $options samples]]
        dict set result montecarlo_mv [dict get $carlo sigma_mv]
        dict set result montecarlo_cpu_s [expr {[cpuSeconds] - $start}]
        dict set result agreement_pct [expr {100.0 * abs([dict get $result estimate_mv] / [dict get $carlo sigma_mv] - 1.0)}]
    }
    return $result
}

# Write the top level of the filter bench: fixture, input held at vcm and the filter
proc mismatch::writeFilterTop {path root} {
    variable filterInstance
    set lines [list \
        ".include [file join $root benches fixture.spice]" \
        "vmm_drive mm_drive 0 dc {vcm} ac 1" \
        "rmm_inp mm_drive inp 1k" \
        "rmm_inn mm_drive inn 1k" \
        "$filterInstance inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 biquad"]
    set channel [open $path w]
    puts $channel "* Filter with its input held at vcm"
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Print the figures of a run
proc mismatch::printFigures {result} {
    foreach name {estimate_mv montecarlo_mv agreement_pct estimate_cpu_s montecarlo_cpu_s signcheck_cpu_s} {
        if {[dict exists $result $name]} {
            puts [format "%s = %.6g" $name [dict get $result $name]]
        }
    }
}

# Read command-line options into a dictionary
proc mismatch::readOptions {arguments defaults} {
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {![string match -* $name] || ![llength $arguments]} {
            error "cannot read option $name"
        }
        set arguments [lassign $arguments value]
        set key [string range $name 1 end]
        if {![dict exists $defaults $key]} {
            error "unknown option $name"
        }
        if {$key in {netlist top}} {
            dict lappend options ${key}s $value
        } elseif {$key eq "drawn"} {
            if {![regexp {^([^=]+)=(.+)$} $value -> cell schematic]} {
                error "-drawn takes CELL=SCHEMATIC, not $value"
            }
            dict set options drawn $cell $schematic
        } else {
            dict set options $key $value
        }
    }
    return $options
}

# Run one command of the tool
proc mismatch::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set arguments [lassign $arguments command]
    set defaults [dict create kit "" header "" netlist "" top "" netlists {} tops {} output outp,outn \
        input vmm_drive dir "" check 3 samples 0 drawn {}]
    # The integrator is drawn, and its schematic netlist names its extracted devices
    set drawn [list integrator [file join $root build netlist integrator.spice]]
    switch -- $command {
        bench {
            foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
                if {![info exists ::env($name)]} {
                    error "$name is not set, so this is not a signoff run"
                }
            }
            set options [readOptions $arguments [dict merge $defaults [list samples 100 drawn $drawn]]]
            set dir [file normalize $::env(SIGNOFF_DIR)]
            dict set options dir $dir
            dict set options header $::env(SIGNOFF_HEADER)
            dict set options netlists [list $::env(SIGNOFF_NETLIST) [file join $root spice biquad.spice]]
            dict set options tops [list [writeFilterTop [file join $dir filter_top.spice] $root]]
        }
        rank {
            set options [readOptions $arguments [dict merge $defaults [list dir [file join $root build mismatch rank] drawn $drawn]]]
            set dir [file normalize [dict get $options dir]]
            file mkdir $dir
            dict set options dir $dir
            set kit [locateKit [dict get $options kit]]
            dict set options header [writeHeader [file join $dir header.spice] $kit tt 1.2 27 {vcm 0.70}]
            # The integrator is the one extracted from its layout
            set netlists [list [file join $root build extracted integrator.spice]]
            foreach cell {bias trim_bank} {
                lappend netlists [file join $root build netlist $cell.spice]
            }
            dict set options netlists [list {*}$netlists [file join $root spice biquad.spice]]
            dict set options tops [list [writeFilterTop [file join $dir filter_top.spice] $root]]
        }
        estimate {
            set options [readOptions $arguments $defaults]
            foreach name {header dir} {
                if {[dict get $options $name] eq ""} {
                    error "estimate needs -$name"
                }
            }
            if {![llength [dict get $options netlists]] && ![llength [dict get $options tops]]} {
                error "estimate needs -netlist or -top"
            }
        }
        default {
            error "usage: mismatch.tcl bench | rank ?-dir DIR? | estimate -header FILE -netlist FILE ?-top FILE? -dir DIR ?-drawn CELL=SCHEMATIC? ?-output P,N? ?-input SOURCE? ?-check N? ?-samples N? ?-kit DIR?"
        }
    }
    dict set options output [split [dict get $options output] ,]
    if {[llength [dict get $options output]] != 2} {
        error "the output must be two nodes, as outp,outn"
    }
    foreach name {check samples} {
        if {![string is integer -strict [dict get $options $name]] || [dict get $options $name] < 0} {
            error "-$name must be a count"
        }
    }
    set result [analyse $options]
    printFigures $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
