# Pseudo-noise estimate and ranking

# Read every input of one analysis
proc mismatch::prepare {options} {
    set kit [locateKit [dict get $options kit]]
    set parameters [readParameters [file join $kit sg13g2_moslv_mismatch.lib]]
    set kitDevices {}
    foreach type {nmos pmos} {
        dict set kitDevices $type [readKitDevice [file join $kit sg13g2_moslv_mod.lib] sg13_lv_$type]
    }
    set header [readHeader [dict get $options header]]
    set cards {}
    foreach path [dict get $options netlists] {
        lappend cards {*}[readCards $path]
    }
    foreach path [dict get $options tops] {
        lappend cards {*}[readCards $path]
    }
    set netlist [parseNetlist $cards]
    checkDeviceParameters $netlist $kitDevices
    set dir [file normalize [dict get $options dir]]
    file mkdir $dir
    prepareSpice $dir $kit
    lassign [dict get $options output] positive negative
    return [dict create kit $kit parameters $parameters kitDevices $kitDevices header $header \
        netlist $netlist dir $dir positive $positive negative $negative input [dict get $options input]]
}

# Run the .noise of the augmented circuit and collect each source's output sigma
proc mismatch::estimate {setup} {
    variable frequency
    set dir [dict get $setup dir]
    set output "v([dict get $setup positive],[dict get $setup negative])"
    # KLU is avoided, because it breaks .noise
    set control [list .control "noise $output [dict get $setup input] lin 1 $frequency $frequency 1" \
        "setplot noise1" "set numdgt=12" "print all" .endc]
    set deck [writeDeck [file join $dir estimate.sp] "Pseudo-noise mismatch estimate" \
        [list [headerText [dict get $setup header] nominal] ".option sparse" [augmentedText $setup] {*}$control]]
    set text [runSpice $deck]

    # Collect the pseudo-noise sources
    set sources {}
    foreach {- path kind value} [regexp -all -inline -line {^onoise_r\.(\S+)\.rmm_(vt|beta)\s*=\s*(\S+)$} $text] {
        lappend sources [list $path [expr {$kind eq "vt" ? "threshold" : "current"}] $value]
    }
    if {![llength $sources]} {
        error "the noise run of $deck reported no pseudo-noise source (see [file rootname $deck].log)"
    }
    if {![regexp -line {^onoise_spectrum\s*=\s*(\S+)$} $text -> total]} {
        error "the noise run of $deck reported no output noise (see [file rootname $deck].log)"
    }
    return [dict create sources $sources total $total]
}

# Rank the sources by device, with the threshold and current-factor split
proc mismatch::rankSources {sources} {
    set devices {}
    set variance 0.0
    set split {threshold 0.0 current 0.0}
    foreach source $sources {
        lassign $source path kind sigma
        if {$kind ni {threshold current}} {
            error "unknown kind of source $kind for $path"
        }
        set part [expr {double($sigma) ** 2}]
        if {![dict exists $devices $path]} {
            dict set devices $path {threshold 0.0 current 0.0}
        }
        dict set devices $path $kind [expr {[dict get $devices $path $kind] + $part}]
        dict set split $kind [expr {[dict get $split $kind] + $part}]
        set variance [expr {$variance + $part}]
    }
    if {$variance <= 0} {
        error "the pseudo-noise sources give no output variance"
    }
    set rows {}
    dict for {path parts} $devices {
        set part [expr {[dict get $parts threshold] + [dict get $parts current]}]
        lappend rows [dict create path $path variance $part \
            sigma_mv [expr {1e3 * sqrt($part)}] share_pct [expr {100.0 * $part / $variance}] \
            threshold_mv [expr {1e3 * sqrt([dict get $parts threshold])}] \
            current_mv [expr {1e3 * sqrt([dict get $parts current])}]]
    }
    set rows [lsort -command [list apply {{a b} {
        set order [expr {[dict get $b variance] - [dict get $a variance]}]
        if {$order != 0} {return [expr {$order > 0 ? 1 : -1}]}
        return [string compare [dict get $a path] [dict get $b path]]
    }}] $rows]
    return [dict create rows $rows sigma_mv [expr {1e3 * sqrt($variance)}] \
        threshold_pct [expr {100.0 * [dict get $split threshold] / $variance}] \
        current_pct [expr {100.0 * [dict get $split current] / $variance}]]
}

# Print the ranking as a table
proc mismatch::printRanking {ranking {limit 20}} {
    puts [format "%-40s %10s %8s %12s %12s" instance sigma_mV share_% threshold_mV current_mV]
    foreach row [lrange [dict get $ranking rows] 0 $limit-1] {
        puts [format "%-40s %10.4f %8.2f %12.4f %12.4f" [dict get $row path] [dict get $row sigma_mv] \
            [dict get $row share_pct] [dict get $row threshold_mv] [dict get $row current_mv]]
    }
    puts [format "threshold share %.1f%%, current-factor share %.1f%%, output sigma %.4f mV" \
        [dict get $ranking threshold_pct] [dict get $ranking current_pct] [dict get $ranking sigma_mv]]
}
