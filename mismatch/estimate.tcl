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
    set setup [dict create kit $kit parameters $parameters kitDevices $kitDevices header $header \
        netlist $netlist dir $dir positive $positive negative $negative input [dict get $options input]]

    # Match each drawn cell's extracted devices to its schematic
    if {[dict exists $options drawn]} {
        set matches {}
        dict for {cell schematic} [dict get $options drawn] {
            set cell [string tolower $cell]
            if {![dict exists $netlist subckts $cell]} {
                error "no netlist of the run holds the drawn cell $cell"
            }
            set extracted [dict get $netlist subckts $cell card file]
            dict set matches $cell [matchDevices $schematic $extracted $cell]
        }
        dict set setup matches $matches
    }
    return $setup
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

# Name each device path of the run as the schematic does, with its finger count
# A path inside the filter is named from the filter's own level, so the bench's instance of
# the filter and any level that holds one instance alone (biquad around biquad_open) are dropped.
proc mismatch::deviceNames {setup paths} {
    variable filterInstance
    set netlist [dict get $setup netlist]
    set matches [expr {[dict exists $setup matches] ? [dict get $setup matches] : {}}]

    # Index the elements of every scope
    set scopes [dict create "" [dict get $netlist top]]
    dict for {name subckt} [dict get $netlist subckts] {
        dict set scopes $name [dict get $subckt cards]
    }
    set index {}
    set counts {}
    dict for {scope entries} $scopes {
        dict set index $scope {}
        foreach entry $entries {
            if {[dict get $entry kind] ne "control"} {
                dict set index $scope [dict get $entry name] $entry
            }
        }
        dict set counts $scope [dict size [dict get $index $scope]]
    }

    # Look up the matches by lower-case instance name, as ngspice gives paths
    set found {}
    dict for {cell result} $matches {
        dict set found $cell {}
        dict for {name match} $result {
            dict set found $cell [string tolower $name] $match
        }
    }

    set names {}
    foreach path [lsort -unique $paths] {
        # Follow the path down
        set scope ""
        set levels {}
        set words [split [string tolower $path] .]
        foreach word $words {
            if {![dict exists $index $scope $word]} {
                error "instance path $path does not resolve at $word"
            }
            set entry [dict get $index $scope $word]
            lappend levels [list $scope $entry]
            if {[llength $levels] < [llength $words]} {
                if {[dict get $entry kind] ne "instance" || ![dict exists $index [dict get $entry model]]} {
                    error "instance path $path passes through $word, which is no subcircuit instance"
                }
                set scope [dict get $entry model]
            }
        }

        # Drop the levels above the filter's own
        set start 0
        if {[llength $levels] > 1 && [dict get [lindex $levels 0 1] name] eq $filterInstance} {
            set start 1
            while {$start < [llength $levels] - 1 && [dict get $counts [lindex $levels $start 0]] == 1} {
                incr start
            }
        }
        set prefix [join [lmap level [lrange $levels $start end-1] {writtenName [lindex $level 1]}] .]

        # Name a drawn cell's device by its match, any other by its own name
        set entry [lindex $levels end 1]
        set scope [lindex $levels end 0]
        if {[dict exists $found $scope]} {
            if {![dict exists $found $scope [dict get $entry name]]} {
                error "device $path of the drawn cell $scope has no match in its schematic"
            }
            set match [dict get $found $scope [dict get $entry name]]
            if {[dict get $match device] eq "dummy"} {
                set members [list [list "" dummy]]
            } else {
                set members [dict get $match members]
            }
        } else {
            set members [list [list "" [regsub {^[xX]} [writtenName $entry] ""]]]
        }
        set members [lmap member $members {
            lassign $member inner name
            list [join [lsearch -all -inline -not -exact [list $prefix $inner] ""] .] $name
        }]
        dict set names $path [dict create name [groupName $members] fingers [fingerCount $entry]]
    }
    return $names
}

# Count the fingers of one netlist device
proc mismatch::fingerCount {entry} {
    set count 1
    if {![dict exists $entry parameters]} {
        return $count
    }
    foreach word [dict get $entry parameters] {
        regexp {^([^=]+)=(.*)$} $word -> name value
        if {[string tolower $name] in {ng m}} {
            if {![string is integer -strict $value] || $value < 1} {
                error "[where [dict get $entry card]]: cannot count the fingers of [dict get $entry name] from $word"
            }
            set count [expr {$count * $value}]
        }
    }
    return $count
}

# Rank the sources by device, with the threshold and current-factor split
# The fingers of one device, named alike in names, are summed into its row, which keeps
# the path of its largest finger for the sign check.
proc mismatch::rankSources {sources {names {}}} {
    set devices {}
    set fingers {}
    set variance 0.0
    set split {threshold 0.0 current 0.0}

    # Sum the variance of each device's fingers
    foreach source $sources {
        lassign $source path kind sigma
        if {$kind ni {threshold current}} {
            error "unknown kind of source $kind for $path"
        }
        set part [expr {double($sigma) ** 2}]
        if {[dict exists $names $path]} {
            set name [dict get $names $path name]
            dict set fingers $path [dict get $names $path fingers]
        } else {
            set name $path
            dict set fingers $path 1
        }
        if {![dict exists $devices $name]} {
            dict set devices $name {threshold 0.0 current 0.0 paths {}}
        }
        dict set devices $name $kind [expr {[dict get $devices $name $kind] + $part}]
        set paths [dict get $devices $name paths]
        dict set paths $path [expr {([dict exists $paths $path] ? [dict get $paths $path] : 0.0) + $part}]
        dict set devices $name paths $paths
        dict set split $kind [expr {[dict get $split $kind] + $part}]
        set variance [expr {$variance + $part}]
    }
    if {$variance <= 0} {
        error "the pseudo-noise sources give no output variance"
    }

    # Make one row a device, largest first
    set rows {}
    dict for {name parts} $devices {
        set part [expr {[dict get $parts threshold] + [dict get $parts current]}]
        set paths [lsort -stride 2 -index 0 -dictionary [dict get $parts paths]]
        set largest [lindex [lsort -stride 2 -index 1 -real -decreasing $paths] 0]
        set count 0
        foreach path [dict keys $paths] {
            incr count [dict get $fingers $path]
        }
        lappend rows [dict create name $name path $largest instances [dict size $paths] fingers $count variance $part \
            sigma_mv [expr {1e3 * sqrt($part)}] share_pct [expr {100.0 * $part / $variance}] \
            threshold_mv [expr {1e3 * sqrt([dict get $parts threshold])}] \
            current_mv [expr {1e3 * sqrt([dict get $parts current])}]]
    }
    set rows [lsort -command [list apply {{a b} {
        set order [expr {[dict get $b variance] - [dict get $a variance]}]
        if {$order != 0} {return [expr {$order > 0 ? 1 : -1}]}
        return [string compare [dict get $a name] [dict get $b name]]
    }}] $rows]
    return [dict create rows $rows sigma_mv [expr {1e3 * sqrt($variance)}] \
        threshold_pct [expr {100.0 * [dict get $split threshold] / $variance}] \
        current_pct [expr {100.0 * [dict get $split current] / $variance}]]
}

# Print the ranking as a table
# A device name can hold spaces, so a reader takes the five numbers from the right.
proc mismatch::printRanking {ranking {limit 20} {channel stdout}} {
    puts $channel [format "%-40s %7s %10s %8s %12s %12s" device fingers sigma_mV share_% threshold_mV current_mV]
    foreach row [lrange [dict get $ranking rows] 0 $limit-1] {
        puts $channel [format "%-40s %7d %10.4f %8.2f %12.4f %12.4f" [dict get $row name] [dict get $row fingers] \
            [dict get $row sigma_mv] [dict get $row share_pct] [dict get $row threshold_mv] [dict get $row current_mv]]
    }
    puts $channel [format "threshold share %.1f%%, current-factor share %.1f%%, output sigma %.4f mV" \
        [dict get $ranking threshold_pct] [dict get $ranking current_pct] [dict get $ranking sigma_mv]]
}
