# Monte Carlo of the output offset

# Run fixed-seed Monte Carlo samples, maxProcesses ngspice processes at a time
proc mismatch::runMonteCarlo {setup samples} {
    variable maxProcesses
    variable pending
    variable running
    variable results
    set dir [dict get $setup dir]
    set netlist [netlistText [dict get $setup netlist]]
    set output "v([dict get $setup positive])-v([dict get $setup negative])"
    # Start each sample's operating point at gmin stepping, because direct
    # Newton fails on the filter and costs about 1.8 s a sample
    set control [list ".option noopiter" .control "set numdgt=12" op "let mm_offset = $output" "print mm_offset" .endc]
    set pending {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set deck [writeDeck [file join $dir sample$seed.sp] "Monte Carlo sample $seed" \
            [list [headerText [dict get $setup header] mismatch $seed] $netlist {*}$control]]
        lappend pending [list $seed $deck]
    }
    set running 0
    set results {}
    set finished 0
    while {$finished < $samples} {
        while {$running < $maxProcesses && [llength $pending]} {
            set pending [lassign $pending job]
            startSample {*}$job
        }
        vwait [namespace current]::running
        set finished [dict size $results]
        puts "sample $finished of $samples"
        flush stdout
    }

    # Check every sample and take the sigma
    set offsets {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set result [dict get $results $seed]
        if {[dict get $result error] ne ""} {
            error "Monte Carlo sample $seed failed: [dict get $result error]"
        }
        lappend offsets [dict get $result offset]
    }
    return [dict create offsets $offsets sigma_mv [expr {1e3 * [sampleSigma $offsets]}]]
}

# Start one sample in the background
proc mismatch::startSample {seed deck} {
    variable running
    set channel [open "|ngspice -b [list $deck] 2> [list [file rootname $deck].err]"]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::readSample $channel $seed $deck]
    incr running
    variable logs
    dict set logs $seed ""
}

# Collect one sample's output and judge it when it ends
proc mismatch::readSample {channel seed deck} {
    variable running
    variable results
    variable logs
    dict append logs $seed [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text [dict get $logs $seed]
    set log [file rootname $deck].log
    set out [open $log w]
    puts -nonewline $out $text
    close $out
    set errorLog [file rootname $deck].err
    append text \n[expr {[file exists $errorLog] ? [readFile $errorLog log] : ""}]
    set problem ""
    if {[llength [set errors [spiceErrors $text]]]} {
        set problem "[lindex $errors 0] (see $log)"
    } elseif {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
        set problem "ngspice exited with status [lindex $::errorCode 2] (see $log)"
    } elseif {![regexp -line {^mm_offset\s*=\s*(\S+)$} $text -> offset] || ![string is double -strict $offset]} {
        set problem "no output offset in $log"
    }
    if {$problem ne ""} {
        set offset ""
    }
    dict set results $seed [dict create offset $offset error $problem]
    incr running -1
}

# Give the sample standard deviation
proc mismatch::sampleSigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two or more samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}
