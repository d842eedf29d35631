# Sign check of the pseudo-noise sources

# Copy the subcircuits along an instance path so that one device alone takes a new model
proc mismatch::isolatePath {netlist path model suffix deviceSuffix} {
    set names [split [string tolower $path] .]
    set subckts [dict get $netlist subckts]
    set entries [dict get $netlist top]
    set scope ""
    set rebuilt {}
    set chain {}
    foreach name $names {
        set index [lsearch -exact [lmap entry $entries {entryName $entry}] $name]
        if {$index < 0} {
            error "instance path $path does not resolve at $name"
        }
        lappend chain [list $scope $index]
        set entry [lindex $entries $index]
        if {$name eq [lindex $names end]} break
        set scope [dict get $entry model]
        if {![dict exists $subckts $scope]} {
            error "instance path $path passes through $name, which is no subcircuit of the netlist"
        }
        set entries [dict get $subckts $scope cards]
    }

    # Rename from the device upwards
    set newModel $model
    foreach link [lreverse $chain] {
        lassign $link scope index
        if {$scope eq ""} {
            set entries [dict get $netlist top]
        } else {
            set entries [dict get $subckts $scope cards]
        }
        set entry [lindex $entries $index]
        if {$newModel eq $model} {
            dict set entry card text [wrapDevice $deviceSuffix $entry $scope]
        } else {
            set words [cardWords [dict get $entry card]]
            set position [expr {[llength [dict get $entry nodes]] + 1}]
            dict set entry card text [join [lreplace $words $position $position $newModel]]
        }
        dict set entry model $newModel
        lset entries $index $entry
        if {$scope eq ""} {
            dict set netlist top $entries
        } else {
            set copy [dict get $subckts $scope]
            set newModel ${scope}__$suffix
            dict set copy cards $entries
            set words [cardWords [dict get $copy card]]
            dict set copy card text [join [lreplace $words 1 1 $newModel]]
            dict set netlist subckts $newModel $copy
            dict set subckts $newModel $copy
        }
    }
    return $netlist
}

# Compare each top device's pseudo-sources with one-sigma shifts of its own kit parameters
proc mismatch::checkSigns {setup ranking {count ""}} {
    variable checkCount
    variable checkTolerance
    variable devices
    if {$count eq ""} {
        set count $checkCount
    }
    set dir [dict get $setup dir]
    set netlist [dict get $setup netlist]
    set parameters [dict get $setup parameters]
    set rows [lrange [dict get $ranking rows] 0 $count-1]
    if {![llength $rows]} {
        return {}
    }
    set output "v([dict get $setup positive])-v([dict get $setup negative])"

    # Give each checked device a private kit copy
    set extra {}
    set types {}
    set steps {}
    set index 0
    foreach row $rows {
        incr index
        set path [dict get $row path]
        set type [dict get $devices [dict get [deviceAt $netlist $path] model]]
        lappend types $type
        lappend extra [shiftedDeviceText $type [dict get $setup kitDevices $type] $parameters $index]
        lappend extra [wrapperText $type [dict get $setup kitDevices $type] $parameters \
            [dict get $setup header temperature] _$index mismatch_kit_$index]
        lappend steps ".param mm_step_vt_$index=0 mm_step_beta_$index=0"
        set netlist [isolatePath $netlist $path mismatch_${type}_$index check$index _$index]
    }

    # Measure probes first, then the kit shifts, each from the nominal point
    set unit [unitNoise]
    set control [list .control "set numdgt=12" op "let mm_nominal = $output" "print mm_nominal"]
    set index 0
    foreach row $rows {
        incr index
        set path [dict get $row path]
        set type [lindex $types $index-1]
        foreach kind {vt beta} {
            lappend control "alter v.$path.vmm_$kind dc=$unit" op \
                "let mm_probe_${kind}_$index = $output" "print mm_probe_${kind}_$index" \
                "alter v.$path.vmm_$kind dc=0"
        }
        foreach name {w l mult} {
            lappend control "print @n.$path.xdevice.nsg13_lv_${type}\[$name\]"
        }
    }
    set index 0
    foreach row $rows {
        incr index
        foreach kind {vt beta} {
            lappend control "alterparam mm_step_${kind}_$index=1" reset op \
                "let mm_kit_${kind}_$index = $output" "print mm_kit_${kind}_$index" \
                "alterparam mm_step_${kind}_$index=0"
        }
    }
    lappend control .endc
    set top [netlistText $netlist {mismatch::wrapDevice ""}]
    set wrappers {}
    foreach type {nmos pmos} {
        lappend wrappers [wrapperText $type [dict get $setup kitDevices $type] $parameters \
            [dict get $setup header temperature]]
    }
    # Tighter tolerances, because a one-sigma step moves the output by millivolts
    set deck [writeDeck [file join $dir signs.sp] "Sign check of the pseudo-noise sources" \
        [list [headerText [dict get $setup header] nominal] ".option reltol=1e-6 vntol=1e-9" \
            {*}$steps {*}$extra {*}$wrappers $top {*}$control]]
    set text [runSpice $deck]

    # Compare each source with its kit shift
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(mm_\w+|@n\.\S+)\s*=\s*(\S+)$} $text] {
        dict set values $name $value
    }
    set results {}
    set failures {}
    set index 0
    foreach row $rows {
        incr index
        set path [dict get $row path]
        set type [lindex $types $index-1]
        set size {}
        foreach name {w l mult} {
            set key "@n.$path.xdevice.nsg13_lv_${type}\[$name\]"
            if {![dict exists $values $key]} {
                error "the sign check did not report $name of $path (see [file rootname $deck].log)"
            }
            dict set size $name [dict get $values $key]
        }
        set area [expr {[dict get $size mult] * [dict get $size w] * [dict get $size l] * 1e12}]
        set factuo [expr {[dict get $parameters $type factuo] / sqrt($area)}]
        set beta [expr {sqrt([dict get $parameters $type factuo] ** 2 / $area \
            + ([dict get $parameters $type dw] / [dict get $size w]) ** 2 \
            + ([dict get $parameters $type dl] / [dict get $size l]) ** 2)}]
        foreach kind {vt beta} parameter {delvto factuo} label {threshold current-factor} \
                scale [list 1.0 [expr {$factuo / $beta}]] {
            foreach name [list mm_probe_${kind}_$index mm_kit_${kind}_$index mm_nominal] {
                if {![dict exists $values $name]} {
                    error "the sign check did not report $name (see [file rootname $deck].log)"
                }
            }
            set expected [expr {([dict get $values mm_probe_${kind}_$index] - [dict get $values mm_nominal]) * $scale}]
            set measured [expr {[dict get $values mm_kit_${kind}_$index] - [dict get $values mm_nominal]}]
            set line [format "%s %s: pseudo-source %+.5f mV, kit %s shift %+.5f mV" \
                $path $label [expr {1e3 * $expected}] $parameter [expr {1e3 * $measured}]]
            if {[dict get $row name] ne $path} {
                if {[dict get $row instances] > 1} {
                    append line ", one of the [dict get $row instances] instances of [dict get $row name]"
                } else {
                    append line ", [dict get $row name]"
                }
            }
            lappend results $line
            if {$expected == 0.0 || $measured == 0.0} {
                lappend failures "$line, no effect to compare"
            } elseif {($expected > 0) != ($measured > 0)} {
                lappend failures "$line, opposite sign"
            } elseif {abs($measured / $expected - 1.0) > $checkTolerance} {
                lappend failures [format "%s, size differs by %.1f%%" $line [expr {100.0 * abs($measured / $expected - 1.0)}]]
            }
        }
    }
    foreach line $results {
        puts "sign check $line"
    }
    if {[llength $failures]} {
        error "sign check failed: [join $failures {; }]"
    }
    return $results
}
