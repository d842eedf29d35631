# Extracted devices matched to the schematic

namespace eval mismatch {
    # Terminals that a layout may swap: drain and source, the two ends of a resistor
    variable swappedTerminals {
        sg13_lv_nmos {0 2} sg13_lv_pmos {0 2} sg13_hv_nmos {0 2} sg13_hv_pmos {0 2}
        rppd {0 1} rhigh {0 1} rsil {0 1}
    }
}

# Read one netlist file and find a subcircuit in it
proc mismatch::readCell {path cell what} {
    if {[catch {parseNetlist [readCards $path]} netlist]} {
        error "cannot read the $what netlist: $netlist"
    }
    if {![dict exists $netlist subckts $cell]} {
        error "the $what netlist $path holds no subcircuit $cell"
    }
    return $netlist
}

# Give the name that an element card starts with, as written
proc mismatch::writtenName {entry} {
    regexp {^\S+} [dict get $entry card text] word
    return $word
}

# Flatten a schematic cell to its devices, with nets named at the cell's level
# An inner net of a subinstance takes the instance path and the net name joined by
# underscores (xgma_sp), which is how the extracted netlist names it.
proc mismatch::flattenCell {netlist cell {path {}} {netMap {}}} {
    set subckts [dict get $netlist subckts]
    set devices {}
    foreach entry [dict get $subckts $cell cards] {
        if {[dict get $entry kind] ne "instance"} continue
        set nets {}
        foreach node [dict get $entry nodes] {
            set node [string tolower $node]
            if {[dict exists $netMap $node]} {
                lappend nets [dict get $netMap $node]
            } elseif {[llength $path]} {
                lappend nets [string tolower [join [list {*}$path $node] _]]
            } else {
                lappend nets $node
            }
        }
        set model [dict get $entry model]

        # Descend into a subinstance
        if {[dict exists $subckts $model]} {
            set inner {}
            foreach port [dict get $subckts $model ports] net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[flattenCell $netlist $model [list {*}$path [writtenName $entry]] $inner]
            continue
        }
        set sheetName [regsub {^[xX]} [writtenName $entry] ""]
        lappend devices [dict create path [join $path .] name $sheetName model $model nets $nets \
            card [dict get $entry card]]
    }
    return $devices
}

# Give the terminal orders that a device may be drawn in
proc mismatch::terminalOrders {model nets} {
    variable swappedTerminals
    set orders [list $nets]
    if {[dict exists $swappedTerminals $model] && [llength $nets] > [lindex [dict get $swappedTerminals $model] 1]} {
        lassign [dict get $swappedTerminals $model] first second
        set swapped [lreplace $nets $first $first [lindex $nets $second]]
        set swapped [lreplace $swapped $second $second [lindex $nets $first]]
        if {$swapped ne $nets} {
            lappend orders $swapped
        }
    }
    return $orders
}

# Give one key for a device's model and nets, whichever way it is drawn
proc mismatch::terminalKey {model nets} {
    return [list $model [lindex [lsort [terminalOrders $model $nets]] 0]]
}

# Name a group of schematic devices with the same model and nets
proc mismatch::groupName {members} {
    set paths [lsort -unique [lmap member $members {lindex $member 0}]]
    if {[llength $paths] == 1} {
        set names [join [lsort -dictionary [lmap member $members {lindex $member 1}]] +]
        return [string trim "[lindex $paths 0] $names"]
    }
    set names {}
    foreach member [lsort -dictionary -index 0 [lsort -dictionary -index 1 $members]] {
        lappend names [string trim [join $member " "]]
    }
    return [join $names +]
}

# List the schematic devices that an extracted device can be, with the unnamed nets each implies
proc mismatch::candidates {device schematic known bindings taken} {
    set found {}
    set model [dict get $device model]
    if {![dict exists $schematic $model]} {
        return {}
    }
    foreach {key nets} [dict get $schematic $model] {
        foreach order [terminalOrders $model [dict get $device nets]] {
            set local {}
            set fits 1
            foreach net $order target $nets {
                if {[dict exists $known $net]} {
                    set fits [expr {$net eq $target}]
                } elseif {[dict exists $bindings $net]} {
                    set fits [expr {[dict get $bindings $net] eq $target}]
                } elseif {[dict exists $local $net]} {
                    set fits [expr {[dict get $local $net] eq $target}]
                } else {
                    # An unnamed net can only be a schematic net that the extraction does not name
                    set fits [expr {![dict exists $known $target] && ![dict exists $taken $target]
                        && $target ni [dict values $local]}]
                    dict set local $net $target
                }
                if {!$fits} break
            }
            if {$fits} {
                lappend found [list $key $local]
            }
        }
    }
    return $found
}

# Match every device of an extracted cell to the schematic device it is a part of
proc mismatch::matchDevices {schematicPath extractedPath cell} {
    set cell [string tolower $cell]
    set schematicNetlist [readCell $schematicPath $cell schematic]
    set extractedNetlist [readCell $extractedPath $cell extracted]

    # Group the schematic devices by model and nets
    set groups {}
    set known {}
    foreach device [flattenCell $schematicNetlist $cell] {
        set key [terminalKey [dict get $device model] [dict get $device nets]]
        dict lappend groups $key [list [dict get $device path] [dict get $device name] [dict get $device nets]]
        foreach net [dict get $device nets] {
            dict set known $net 1
        }
    }
    if {![dict size $groups]} {
        error "the schematic netlist $schematicPath holds no device in $cell"
    }
    set schematic {}
    dict for {key members} $groups {
        dict lappend schematic [lindex $key 0] $key [lindex $members 0 2]
    }

    # Read the extracted devices
    set extracted {}
    set used {}
    foreach entry [dict get $extractedNetlist subckts $cell cards] {
        if {[dict get $entry kind] ne "instance"} continue
        set name [writtenName $entry]
        if {[dict exists $extractedNetlist subckts [dict get $entry model]]} {
            error "[where [dict get $entry card]]: $name is an instance of subcircuit [dict get $entry model],\
                so $cell in $extractedPath is not a flat extracted netlist"
        }
        set nets [lmap node [dict get $entry nodes] {string tolower $node}]
        dict set extracted $name [dict create model [dict get $entry model] nets $nets card [dict get $entry card]]
        foreach net $nets {
            if {[dict exists $known $net]} {
                dict set used $net 1
            }
        }
    }
    if {![dict size $extracted]} {
        error "the extracted netlist $extractedPath holds no device in $cell"
    }

    # Take dummies and devices whose nets are all named
    set result {}
    set pending {}
    set failures {}
    dict for {name device} $extracted {
        set model [dict get $device model]
        set nets [dict get $device nets]
        if {[llength [lsort -unique $nets]] == 1} {
            dict set result $name [dict create device dummy model $model nets $nets members {}]
            continue
        }
        if {[llength [lmap net $nets {if {[dict exists $used $net]} continue; set net}]]} {
            lappend pending $name
            continue
        }
        set key [terminalKey $model $nets]
        if {[dict exists $groups $key]} {
            dict set result $name [matchEntry $key [dict get $groups $key]]
        } else {
            lappend failures "[describeDevice $name $device] matches no schematic device"
        }
    }

    # Name the unnamed nets from the devices that fit one schematic device only
    set bindings {}
    set taken {}
    set progress 1
    while {$progress && [llength $pending]} {
        set progress 0
        set waiting {}
        foreach name $pending {
            set device [dict get $extracted $name]
            set found [candidates $device $schematic $used $bindings $taken]
            set keys [lsort -unique [lmap candidate $found {lindex $candidate 0}]]
            if {![llength $keys]} {
                lappend failures "[describeDevice $name $device] matches no schematic device"
                continue
            }
            if {[llength $keys] > 1} {
                lappend waiting $name
                continue
            }
            set key [lindex $keys 0]
            dict set result $name [matchEntry $key [dict get $groups $key]]
            set progress 1

            # Bind a net only where every way of drawing the device agrees
            dict for {net target} [lindex $found 0 1] {
                set agreed 1
                foreach candidate [lrange $found 1 end] {
                    set local [lindex $candidate 1]
                    if {![dict exists $local $net] || [dict get $local $net] ne $target} {
                        set agreed 0
                    }
                }
                if {$agreed} {
                    dict set bindings $net $target
                    dict set taken $target $net
                }
            }
        }
        set pending $waiting
    }
    foreach name $pending {
        set device [dict get $extracted $name]
        set names [lmap candidate [candidates $device $schematic $used $bindings $taken] {
            groupName [dict get $groups [lindex $candidate 0]]
        }]
        lappend failures "[describeDevice $name $device] matches [join [lsort -unique $names] { and }],\
            which cannot be told apart"
    }
    if {[llength $failures]} {
        set count [llength $failures]
        error "$extractedPath against $schematicPath, cell $cell: [join [lrange $failures 0 9] {; }][expr {$count > 10 ? " (and [expr {$count - 10}] more)" : ""}]"
    }
    return $result
}

# Describe an extracted device for a message
proc mismatch::describeDevice {name device} {
    return "$name ([dict get $device model] on [join [dict get $device nets] { }], [where [dict get $device card]])"
}

# Give the result entry of a device that matches one group
proc mismatch::matchEntry {key members} {
    set pairs [lmap member $members {lrange $member 0 1}]
    return [dict create device [groupName $pairs] model [lindex $key 0] nets [lindex $members 0 2] members $pairs]
}
