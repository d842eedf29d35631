# Test runner
#
# Each Tcl suite runs in a tclsh of its own and each Python suite in
# $PYTHON_EXE. A failure named in tests/misses is reported as a listed miss
# and does not fail the run.

set here [file dirname [file normalize [info script]]]

# Read the listed misses
set misses {}
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set listed {}
set broken {}

# Run every suite
foreach suite [lsort [glob -directory $here *.test]] {
    puts "suite [file tail $suite]"
    set status [catch {exec tclsh $suite 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $suite]
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $suite]: $skip tests skipped, which counts as failed"
        incr failed $skip
    }
    incr passed $pass
    foreach name [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[string match "====*" $name]} continue
        if {$name in $misses} {
            lappend listed $name
        } else {
            incr failed
        }
    }
    if {$status && $fail == 0} {
        lappend broken [file tail $suite]
        incr failed
    }
}

# Run the Python suites, which end with their own count line
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
foreach suite [lsort [glob -nocomplain -directory $here *_test.py]] {
    puts "suite [file tail $suite]"
    set status [catch {exec $python $suite 2>@1} output]
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> pass fail]} {
        lappend broken [file tail $suite]
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        lappend broken [file tail $suite]
        incr failed
    }
}

# Report
foreach suite $broken {
    puts "suite $suite did not finish with its summary line"
}
foreach name $listed {
    puts "listed miss: $name"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
