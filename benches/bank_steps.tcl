# Trim bank code steps

namespace eval banksteps {
    variable codeMax 31
    variable tableFile bank_caps.txt
}

# Read the deck's table of code and differential capacitance in fF
proc banksteps::read_table {path} {
    variable codeMax

    if {![file isfile $path]} {
        error "no capacitance table $path: the deck must write one line a code"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # Check the header
    set header [string trim [lindex $lines 0]]
    if {$header ne "code cap_ff"} {
        error "$path line 1: expected the header 'code cap_ff', found '$header'"
    }

    # Read each code once
    set caps [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [string trim $line]
        if {[catch {llength $fields} count] || $count != 2
            || ![string is integer -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
            error "$path line $number: cannot read '$line'"
        }
        lassign $fields code cap
        if {$code < 0 || $code > $codeMax} {
            error "$path line $number: code $code lies outside 0 to $codeMax"
        }
        if {[dict exists $caps $code]} {
            error "$path line $number: code $code appears twice"
        }
        dict set caps $code $cap
    }
    for {set code 0} {$code <= $codeMax} {incr code} {
        if {![dict exists $caps $code]} {
            error "$path: code $code is missing"
        }
    }
    return $caps
}

# Steps from each code to the next, against the mean step over the range
proc banksteps::analyse {caps} {
    variable codeMax

    set mean [expr {([dict get $caps $codeMax] - [dict get $caps 0]) / double($codeMax)}]
    if {$mean <= 0} {
        error "the capacitance does not rise from code 0 to code $codeMax (mean step $mean fF)"
    }
    set largest ""
    set smallest ""
    for {set code 1} {$code <= $codeMax} {incr code} {
        set step [expr {[dict get $caps $code] - [dict get $caps [expr {$code - 1}]]}]
        if {$largest eq "" || $step > [lindex $largest 1]} {
            set largest [list $code $step]
        }
        if {$smallest eq "" || $step < [lindex $smallest 1]} {
            set smallest [list $code $step]
        }
    }
    return [dict create mean $mean \
        max_ratio [expr {[lindex $largest 1] / $mean}] max_code [lindex $largest 0] \
        min_ratio [expr {[lindex $smallest 1] / $mean}] min_code [lindex $smallest 0]]
}

proc banksteps::print_figures {caps result} {
    variable codeMax
    for {set code 0} {$code <= $codeMax} {incr code} {
        puts [format "cap_code%d_ff = %.3f" $code [dict get $caps $code]]
    }
    puts [format "mean_step_ff = %.3f" [dict get $result mean]]
    puts [format "max_step_ratio = %.4f" [dict get $result max_ratio]]
    puts "max_step_code = [dict get $result max_code]"
    puts [format "min_step_ratio = %.4f" [dict get $result min_ratio]]
    puts "min_step_code = [dict get $result min_code]"
}

proc banksteps::run_post {dir} {
    variable tableFile
    set caps [read_table [file join $dir $tableFile]]
    print_figures $caps [analyse $caps]
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set dir [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh benches/bank_steps.tcl ?RUN_FOLDER? (a signoff post script, SIGNOFF_DIR by default)"
        exit 2
    }
    if {[catch {banksteps::run_post $dir} message]} {
        puts stderr "bank_steps: $message"
        exit 1
    }
}
