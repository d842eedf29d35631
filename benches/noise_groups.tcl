# Output noise by device group

namespace eval noisegroups {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Groups in the order that their figures are printed
    variable groups {loads_fixed loads_controlled tails rs input_pairs cascodes cmfb trim_bank bias
        source_resistors next_stage}

    # Sheet devices by cell, lower case and without the spice prefix
    # The cascodes' gate bias (MQ, MD, RQ) goes with the cascodes.
    variable sheetGroups {
        transconductor {
            {mf[12]} loads_fixed
            {mc[12]} loads_controlled
            {mt[12]} tails
            {rs([1-9]|1[0-9]|20)} rs
            {m[12]} input_pairs
            {mk[12]|mq|md|rq} cascodes
        }
        cmfb {
            {mpd|mpc|m[ab][12]|mt[ab]} cmfb
        }
        trim_bank {
            {m(ip|in|bp|bn)[0-4]|ms[0-4][pn]} trim_bank
            {cf[pn]|c[0-4][pn](\[[0-9]+\])?} trim_bank
        }
        bias {
            {mp[ab]|mnc|mn[12]|rb|mqb|mdb[12]|ms[1-4]|mi[pn]|mpu|mnd|msc} bias
        }
    }

    # Instances of the integrator sheet
    variable integratorCells {xgma transconductor xgmb transconductor xcmfb cmfb xtrim trim_bank}

    # Parts of the filter and of the bench fixture
    # The fixed Q capacitors on V1 join the trim bank, whose CFp and CFn they complete.
    # The top's power-down switches join the bias, whose pd and pdb drive them.
    variable filterParts {xbias {cell bias} xtrim1 {cell trim_bank} xcq1p {group trim_bank}
        xcq1n {group trim_bank} xint1 integrator xint2 integrator
        xpd1p {group bias} xpd1n {group bias} xpd2p {group bias} xpd2n {group bias}
        xpdc1 {group bias} xpdc2 {group bias}}
    variable benchParts {rinp {element source_resistors} rinn {element source_resistors}
        rref {element source_resistors} xnext {instance next_stage} xnbias {instance next_stage}}
    variable filterPath {xdut xcore}

    # Elements inside the kit's device subcircuits
    variable kitElements {nsg13_lv_nmos nsg13_lv_pmos nr1 r1}

    variable rawFile noise_devices.raw
    variable sumTolerance 1e-6
    variable dummyLimit 1e-9
    variable matcher mismatch::matchDevices
}

# Read the integrated noise that the deck wrote
proc noisegroups::read_raw {path} {
    if {![file isfile $path]} {
        error "no integrated noise file $path: the deck must write it with write after its .noise run"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # Check the header
    set header {}
    set index 0
    foreach line $lines {
        incr index
        if {$line eq "Variables:"} break
        if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            dict set header $key $value
        }
    }
    foreach {key wanted} {Flags real {No. Points} 1} {
        if {![dict exists $header $key] || [string trim [dict get $header $key]] ne $wanted} {
            error "$path: header line '$key' must read $wanted"
        }
    }
    set count ""
    if {[dict exists $header {No. Variables}]} {
        set count [string trim [dict get $header {No. Variables}]]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "$path: header line 'No. Variables' must give a count"
    }
    if {$index >= [llength $lines]} {
        error "$path: no Variables section"
    }

    # Read the names
    set names {}
    for {set number 0} {$number < $count} {incr number} {
        set line [lindex $lines $index]
        incr index
        set fields [split [string trim $line \t] \t]
        if {[llength $fields] != 3 || [lindex $fields 0] ne $number} {
            error "$path line $index: '$line' is not variable $number"
        }
        set name [lindex $fields 1]
        regexp {^v\((.*)\)$} $name -> name
        lappend names $name
    }
    if {[lindex $lines $index] ne "Values:"} {
        error "$path line [expr {$index + 1}]: Values section expected after $count variables"
    }
    incr index

    # Read the values, one point
    set vectors {}
    set first 1
    foreach name $names {
        set line [lindex $lines $index]
        incr index
        set value [string trim $line]
        if {$first} {
            set first 0
            if {![regexp {^0\s+(\S+)$} $value -> value]} {
                error "$path line $index: '$line' does not start point 0"
            }
        }
        if {![string is double -strict $value]} {
            error "$path line $index: value of $name '$line' is not a number"
        }
        lappend vectors $name $value
    }
    foreach line [lrange $lines $index end] {
        incr index
        if {[string trim $line] ne ""} {
            error "$path line $index: '$line' follows the last value"
        }
    }
    return $vectors
}

# Sum the output noise power of each device from its parts
# Each part is one noise source with its own path to the output, so the parts
# add as power and onoise_total is exactly their sum. The per-device total of an
# OSDI device (PSP, r3_cmc) reads high in ngspice 45, because it also collects
# the first part's input-referred noise, so it is only used as a bound here.
proc noisegroups::sum_devices {vectors} {
    variable sumTolerance

    # Collect the output vectors, keeping repeated part names
    set total ""
    set outputs {}
    set names {}
    foreach {name value} $vectors {
        if {$name eq "onoise_total"} {
            if {$total ne ""} {
                error "onoise_total is written twice"
            }
            set total $value
        } elseif {[string match onoise_total_* $name]} {
            set name [string range $name [string length onoise_total_] end]
            lappend outputs $name $value
            dict set names $name 1
        }
    }
    if {$total eq ""} {
        error "no onoise_total among the vectors: run .noise with a summary count"
    }
    if {![llength $outputs]} {
        error "no per-device vector onoise_total_*: run .noise with a summary count"
    }

    # Give each part to the shortest device name that it extends
    set totals {}
    set parts {}
    set flicker 0.0
    foreach {name value} $outputs {
        set owner ""
        set start 0
        while {[set position [string first _ $name $start]] > 0} {
            set prefix [string range $name 0 [expr {$position - 1}]]
            if {[dict exists $names $prefix]} {
                set owner $prefix
                break
            }
            set start [expr {$position + 1}]
        }
        if {$owner eq ""} {
            if {[dict exists $totals $name]} {
                error "device $name has two total vectors"
            }
            dict set totals $name $value
            continue
        }
        dict set parts $owner [expr {([dict exists $parts $owner] ? [dict get $parts $owner] : 0.0) + $value ** 2}]
        set kind [string range $name [string length $owner] end]
        if {$kind in {_flicker _1overf} || [string match {*1/f*} $kind]} {
            set flicker [expr {$flicker + $value ** 2}]
        }
    }

    # Take the parts' sum, bounded by the device's total
    set powers {}
    dict for {device value} $totals {
        set bound [expr {$value ** 2}]
        if {![dict exists $parts $device]} {
            dict set powers $device $bound
            continue
        }
        set power [dict get $parts $device]
        if {$power > $bound * (1 + $sumTolerance)} {
            error [format "the parts of %s add up to %.6g V^2, more than its total %.6g V^2, so they are not its own" \
                $device $power $bound]
        }
        dict set powers $device $power
    }
    return [dict create total [expr {$total ** 2}] powers $powers flicker $flicker]
}

# Give the instance path of a device from its vector name
proc noisegroups::device_path {name} {
    variable kitElements
    set words [split [string tolower $name] .]

    # Drop the element letter that ngspice puts before a flattened name
    if {[llength $words] > 1 && [string length [lindex $words 0]] == 1} {
        set words [lrange $words 1 end]
    }
    if {[llength $words] > 1 && [lindex $words end] in $kitElements} {
        set words [lrange $words 0 end-1]
    }
    return $words
}

# Look up the group of a sheet device
proc noisegroups::sheet_group {cell name} {
    variable sheetGroups
    foreach {pattern group} [dict get $sheetGroups $cell] {
        if {[regexp "^($pattern)\$" [string tolower $name]]} {
            return $group
        }
    }
    error "the group table holds no device $name of cell $cell"
}

# Look up the group of a device of a leaf cell, drawn or schematic
# A drawn cell's fingers are numbered, not named, so they take the cell's
# group where every device of its sheet shares one.
proc noisegroups::cell_group {cell name} {
    variable sheetGroups
    if {[regexp {^[0-9]+$} $name]} {
        set found [lsort -unique [lmap {pattern group} [dict get $sheetGroups $cell] {set group}]]
        if {[llength $found] != 1} {
            error "extracted device X$name of cell $cell has no schematic name, and the cell spans the groups [join $found {, }]"
        }
        return [lindex $found 0]
    }
    return [sheet_group $cell $name]
}

# Look up the group of a device of the integrator
proc noisegroups::integrator_group {words matches} {
    variable integratorCells

    # A device of the schematic integrator
    if {[llength $words] == 2} {
        lassign $words instance name
        if {![dict exists $integratorCells $instance]} {
            error "the integrator has no instance $instance"
        }
        return [sheet_group [dict get $integratorCells $instance] [regsub {^x} $name ""]]
    }
    if {[llength $words] != 1} {
        error "no device of the integrator is named [join $words .]"
    }

    # A shunt that signoff hangs on a wire piece without devices
    # The drawn integrator's only such pieces lie in the R_s chains.
    set name [lindex $words 0]
    if {[regexp {^rfloat[0-9]+$} $name]} {
        return rs
    }

    # A finger of the extracted integrator, through its schematic device
    if {![regexp {^x[0-9]+$} $name]} {
        error "no device of the integrator is named $name"
    }
    if {![dict exists $matches $name]} {
        error "extracted device [string toupper $name] is not among the matched devices of the integrator"
    }
    set match [dict get $matches $name]
    if {[dict get $match device] eq "dummy"} {
        return dummy
    }
    set found {}
    foreach member [dict get $match members] {
        lassign $member instance sheetName
        if {![dict exists $integratorCells $instance]} {
            error "extracted device [string toupper $name] matches [dict get $match device], in no known instance"
        }
        lappend found [sheet_group [dict get $integratorCells $instance] $sheetName]
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "extracted device [string toupper $name] matches [dict get $match device], which spans the groups [join $found {, }]"
    }
    return [lindex $found 0]
}

# Look up the group of a device of the bench
proc noisegroups::device_group {words matches} {
    variable benchParts
    variable filterParts
    variable filterPath
    set path [join $words .]
    set head [lindex $words 0]

    # Fixture and source
    if {[dict exists $benchParts $head]} {
        lassign [dict get $benchParts $head] kind group
        if {($kind eq "element") != ([llength $words] == 1)} {
            error "device $path is in no group"
        }
        return $group
    }
    if {[lrange $words 0 1] ne $filterPath || [llength $words] < 3} {
        error "device $path is in no group"
    }

    # Filter
    set inner [lrange $words 2 end]
    set part [lindex $inner 0]
    if {![dict exists $filterParts $part]} {
        error "device $path is in no group"
    }
    set kind [dict get $filterParts $part]
    switch -- [lindex $kind 0] {
        integrator {
            return [integrator_group [lrange $inner 1 end] $matches]
        }
        cell {
            if {[llength $inner] != 2} {
                error "device $path is in no group"
            }
            return [cell_group [lindex $kind 1] [regsub {^x} [lindex $inner 1] ""]]
        }
        group {
            if {[llength $inner] != 1} {
                error "device $path is in no group"
            }
            return [lindex $kind 1]
        }
    }
}

# Split the output noise power by device group
proc noisegroups::split_groups {noise matches} {
    variable groups
    variable sumTolerance
    variable dummyLimit
    set total [dict get $noise total]
    if {!($total > 0)} {
        error "onoise_total is not positive"
    }

    set powers [dict create {*}[concat {*}[lmap group $groups {list $group 0.0}]]]
    set dummies 0.0
    dict for {device power} [dict get $noise powers] {
        set group [device_group [device_path $device] $matches]
        if {$group eq "dummy"} {
            if {$power > $dummyLimit * $total} {
                error [format "dummy %s makes %.3g%% of the output noise power, so it needs a group" \
                    $device [expr {100.0 * $power / $total}]]
            }
            set dummies [expr {$dummies + $power}]
            continue
        }
        dict set powers $group [expr {[dict get $powers $group] + $power}]
    }

    # Check that the groups hold the whole output noise
    set sum [expr {$dummies + [::tcl::mathop::+ {*}[dict values $powers]]}]
    if {abs($sum / $total - 1) > $sumTolerance} {
        error [format "the device groups add up to %.6f%% of the output noise power onoise_total" \
            [expr {100.0 * $sum / $total}]]
    }
    return $powers
}

# Order the groups biggest first
proc noisegroups::rank_groups {powers} {
    return [dict keys [lsort -stride 2 -index 1 -real -decreasing $powers]]
}

# Print the figures and the table
proc noisegroups::print_split {powers noise label} {
    variable groups
    set total [dict get $noise total]
    foreach group $groups {
        puts [format "noise_share_%s_pct = %.3f" $group [expr {100.0 * [dict get $powers $group] / $total}]]
    }

    puts "Output noise from 1 kHz to 10 MHz by device group$label"
    puts [format "  %-18s %9s %9s" group "share %" uVrms]
    foreach group [rank_groups $powers] {
        set power [dict get $powers $group]
        puts [format "  %-18s %9.3f %9.3f" $group [expr {100.0 * $power / $total}] [expr {1e6 * sqrt($power)}]]
    }
    puts [format "  %-18s %9.3f %9.3f" total 100 [expr {1e6 * sqrt($total)}]]
    puts [format "  flicker parts of all devices, %.3f %% of the power" [expr {100.0 * [dict get $noise flicker] / $total}]]
}

# Match the extracted integrator's fingers to its schematic
proc noisegroups::load_matches {netlist} {
    variable root
    variable matcher
    if {$matcher eq "mismatch::matchDevices" && ![llength [info commands ::mismatch::matchDevices]]} {
        source [file join $root mismatch mismatch.tcl]
    }
    set schematic [file join $root build netlist integrator.spice]
    set matches {}
    dict for {name match} [{*}$matcher $schematic $netlist integrator] {
        dict set matches [string tolower $name] $match
    }
    return $matches
}

# Split the output noise of one run
proc noisegroups::run_post {dir} {
    variable rawFile
    variable filterPath
    variable filterParts
    set noise [sum_devices [read_raw [file join $dir $rawFile]]]

    # Match fingers only where the run simulated the extracted integrator
    set matches {}
    foreach device [dict keys [dict get $noise powers]] {
        set words [device_path $device]
        if {[llength $words] == 4 && [lrange $words 0 1] eq $filterPath
                && [dict exists $filterParts [lindex $words 2]]
                && [dict get $filterParts [lindex $words 2]] eq "integrator"
                && [regexp {^x[0-9]+$} [lindex $words 3]]} {
            set matches [load_matches [file join $dir cells.spice]]
            break
        }
    }

    set label ""
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        set label ", $::env(SIGNOFF_CORNER)"
    }
    print_split [split_groups $noise $matches] $noise $label
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set dir [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh benches/noise_groups.tcl ?RUN_FOLDER? (a signoff post script, SIGNOFF_DIR by default)"
        exit 2
    }
    if {[catch {noisegroups::run_post $dir} message]} {
        puts stderr "noise_groups: $message"
        exit 1
    }
}
