# ngspice runs

# Write the ngspice start-up file when no other is given
proc mismatch::prepareSpice {dir kit} {
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) ihp-sg13g2
    }
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        return
    }
    set folder [file join [file dirname $kit] osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach path [lsort [glob -nocomplain -directory $folder *.osdi]] {
        lappend lines "osdi '$path'"
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
    set ::env(SPICE_USERINIT_DIR) [file normalize $dir]
}

# Read the CPU seconds of this process and its waited-for children
proc mismatch::cpuSeconds {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks]} {
            set ticks 100
        }
    }
    set text [readFile /proc/self/stat "process statistics"]
    set fields [split [string trim [string range $text [string last ")" $text]+1 end]]]
    lassign [lrange $fields 11 14] user system childUser childSystem
    return [expr {double($user + $system + $childUser + $childSystem) / $ticks}]
}

# List the lines of an ngspice log that void its results
proc mismatch::spiceErrors {text} {
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|^too (few|many) parameters for subcircuit} $line]} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}

# Run ngspice on one deck and return its log, failing on any error
proc mismatch::runSpice {deck} {
    # Keep stderr apart, because its messages can land inside a printed number
    set log [file rootname $deck].log
    set errorLog [file rootname $deck].err
    set status [catch {exec ngspice -b $deck > $log 2> $errorLog} message]
    set text [expr {[file exists $log] ? [readFile $log log] : ""}]
    set errors [spiceErrors "$text\n[expr {[file exists $errorLog] ? [readFile $errorLog log] : ""}]"]
    if {[llength $errors]} {
        error "ngspice failed on $deck: [lindex $errors 0] (see $log)"
    }
    if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
        error "ngspice exited with status [lindex $::errorCode 2] on $deck (see $log)"
    }
    return $text
}
