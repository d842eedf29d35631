# SPICE netlist reading and writing

# Read a whole file or stop with its name
proc mismatch::readFile {path {what file}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Join + continuation lines of a list of raw lines
proc mismatch::joinContinuations {lines} {
    set cards {}
    foreach line $lines {
        if {[string match +* [string trimleft $line]] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Split a card into words, keeping braces and quotes whole and joining name = value
proc mismatch::tokenize {text} {
    set words {}
    set word ""
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$char eq "'" && $depth == 0} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "\{" && !$quoted} {
            incr depth
        } elseif {$char eq "\}" && !$quoted} {
            incr depth -1
            if {$depth < 0} {
                error "unbalanced braces"
            }
        }
        if {[string is space $char] && $depth == 0 && !$quoted} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
        } else {
            append word $char
        }
    }
    if {$depth != 0 || $quoted} {
        error "unbalanced braces or quotes"
    }
    if {$word ne ""} {
        lappend words $word
    }

    # Join name = value written with spaces
    set joined {}
    foreach word $words {
        if {[llength $joined] && ([string index $word 0] eq "=" || [string index [lindex $joined end] end] eq "=")} {
            lset joined end "[lindex $joined end]$word"
        } else {
            lappend joined $word
        }
    }
    foreach word $joined {
        if {[string match =* $word] || [string match *= $word] || [string match *==* $word]} {
            error "parameter without a value near '$word'"
        }
    }
    return $joined
}

# Drop an inline comment outside braces and quotes
proc mismatch::stripComment {line} {
    set depth 0
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        switch -- $char {
            ' {if {$depth == 0} {set quoted [expr {!$quoted}]}}
            "\{" {if {!$quoted} {incr depth}}
            "\}" {if {!$quoted} {incr depth -1}}
            ";" {
                if {$depth == 0 && !$quoted} {
                    return [string range $line 0 $i-1]
                }
            }
            "$" {
                if {$depth == 0 && !$quoted && ($i == 0 || [string is space [string index $line $i-1]])} {
                    return [string range $line 0 $i-1]
                }
            }
        }
    }
    return $line
}

# Read a netlist into cards, following .include of project files
proc mismatch::readCards {path {seen {}}} {
    set path [file normalize $path]
    if {$path in $seen} {
        error "$path includes itself"
    }
    lappend seen $path
    set text [readFile $path netlist]
    set cards {}
    set number 0
    set inControl 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.control\M} $trimmed]} {
            set inControl 1
            continue
        }
        if {$inControl} {
            if {[regexp -nocase {^\.endc\M} $trimmed]} {
                set inControl 0
            }
            continue
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        set trimmed [string trim [stripComment $trimmed]]
        if {$trimmed eq ""} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            set last [lindex $cards end]
            dict append last text " [string range $trimmed 1 end]"
            lset cards end $last
            continue
        }
        if {[regexp -nocase {^\.end\M} $trimmed]} {
            break
        }
        lappend cards [dict create file $path line $number text $trimmed]
    }
    if {$inControl} {
        error "$path: .control without .endc"
    }

    # Expand project includes in place
    set expanded {}
    foreach card $cards {
        set words [cardWords $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword in {.include .inc}} {
            if {[llength $words] != 2} {
                error "[where $card]: cannot parse '[dict get $card text]'"
            }
            set target [string trim [lindex $words 1] {"'}]
            if {[file pathtype $target] ne "absolute"} {
                set target [file join [file dirname $path] $target]
            }
            if {![file isfile $target]} {
                error "[where $card]: included file $target does not exist"
            }
            lappend expanded {*}[readCards $target $seen]
        } else {
            lappend expanded $card
        }
    }
    return $expanded
}

# Name a card's place for messages
proc mismatch::where {card} {
    return "[dict get $card file]:[dict get $card line]"
}

# Split a card, naming its place when it cannot be split
proc mismatch::cardWords {card} {
    if {[catch {tokenize [dict get $card text]} words]} {
        error "[where $card]: cannot parse '[dict get $card text]' ($words)"
    }
    return $words
}

# Parse cards into subcircuits and top-level cards
proc mismatch::parseNetlist {cards} {
    variable elementLetters
    variable dotCards
    variable devices
    set subckts {}
    set top {}
    set current ""
    set body {}
    foreach card $cards {
        set words [cardWords $card]
        set first [string tolower [lindex $words 0]]
        set bad "[where $card]: cannot parse '[dict get $card text]'"
        if {[string index $first 0] eq "."} {
            if {$first ni $dotCards} {
                error "$bad (unknown control card $first)"
            }
            switch -- $first {
                .subckt {
                    if {$current ne ""} {
                        error "$bad (subcircuit $current is not closed)"
                    }
                    if {[llength $words] < 2} {
                        error "$bad (subcircuit without a name)"
                    }
                    set current [string tolower [lindex $words 1]]
                    if {[dict exists $subckts $current]} {
                        error "$bad (subcircuit $current defined twice)"
                    }
                    set ports {}
                    set parameters {}
                    foreach word [lrange $words 2 end] {
                        if {[string match -nocase params:* $word]} continue
                        if {[string first = $word] >= 0} {
                            lappend parameters $word
                        } elseif {[llength $parameters]} {
                            error "$bad (port $word after parameters)"
                        } else {
                            lappend ports [string tolower $word]
                        }
                    }
                    set header [dict create card $card ports $ports parameters $parameters]
                    set body {}
                    continue
                }
                .ends {
                    if {$current eq ""} {
                        error "$bad (.ends without .subckt)"
                    }
                    dict set subckts $current [dict merge $header [dict create cards $body]]
                    set current ""
                    continue
                }
            }
            set entry [dict create card $card kind control]
        } elseif {[string index $first 0] in $elementLetters} {
            if {[llength $words] < 3} {
                error "$bad (too few nodes)"
            }
            set entry [dict create card $card kind element name $first]
            if {[string index $first 0] eq "x"} {
                set nodes {}
                set parameters {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        lappend parameters $word
                    } elseif {[llength $parameters]} {
                        error "$bad (node $word after parameters)"
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] < 2} {
                    error "$bad (an instance needs nodes and a subcircuit name)"
                }
                set model [string tolower [lindex $nodes end]]
                set nodes [lrange $nodes 0 end-1]
                if {[dict exists $devices $model] && [llength $nodes] != 4} {
                    error "$bad ($model takes 4 nodes, not [llength $nodes])"
                }
                dict set entry kind instance
                dict set entry model $model
                dict set entry nodes $nodes
                dict set entry parameters $parameters
            }
        } else {
            error "$bad (unknown element type)"
        }
        if {$current eq ""} {
            lappend top $entry
        } else {
            lappend body $entry
        }
    }
    if {$current ne ""} {
        error "[dict get $header card file]: subcircuit $current has no .ends"
    }

    # Check instance port counts against own subcircuits
    set netlist [dict create subckts $subckts top $top]
    foreach entry [allEntries $netlist] {
        if {[dict get $entry kind] ne "instance"} continue
        set model [dict get $entry model]
        if {[dict exists $subckts $model]} {
            set want [llength [dict get $subckts $model ports]]
            set have [llength [dict get $entry nodes]]
            if {$want != $have} {
                error "[where [dict get $entry card]]: [dict get $entry name] has $have nodes, subcircuit $model has $want ports"
            }
        }
    }
    return $netlist
}

# List every entry of the netlist, top level and subcircuits
proc mismatch::allEntries {netlist} {
    set entries [dict get $netlist top]
    dict for {name subckt} [dict get $netlist subckts] {
        lappend entries {*}[dict get $subckt cards]
    }
    return $entries
}

# Read the run's header: model lines, options, temperature and parameters
proc mismatch::readHeader {path} {
    set text [readFile $path header]
    set lines {}
    set number 0
    set temperature 27.0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $trimmed]
        switch -nocase -- [lindex $words 0] {
            .lib - .include - .inc {
                set target [string trim [lindex $words 1] {"'}]
                if {![file isfile $target] || ![file readable $target]} {
                    error "$path:$number: model file $target does not exist or cannot be read"
                }
            }
            .temp {
                set temperature [lindex $words 1]
                if {![string is double -strict $temperature]} {
                    error "$path:$number: cannot parse '$trimmed'"
                }
            }
        }
        lappend lines $trimmed
    }
    return [dict create path $path lines $lines temperature $temperature]
}

# Turn the header's corner sections into nominal or mismatch ones
proc mismatch::headerText {header mode {seed 1}} {
    set text {}
    set seeded 0
    foreach line [dict get $header lines] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)$} $line -> file section]} {
            set section [regsub -nocase {_mismatch$} $section ""]
            if {$mode eq "mismatch" && [regexp -nocase {corner(MOSlv|MOShv|RES|CAP|HBT)\.lib$} $file]} {
                append section _mismatch
            }
            set line ".lib $file $section"
        } elseif {[regexp -nocase {^\.options?\s} $line] && [regexp -nocase {\mseed\s*=\s*\S+} $line]} {
            regsub -nocase {\mseed\s*=\s*\S+} $line "seed=$seed" line
            set seeded 1
        }
        lappend text $line
    }
    if {!$seeded} {
        lappend text ".option seed=$seed"
    }
    return [join $text \n]
}

# Write the kit's standard header for one corner
proc mismatch::writeHeader {path kit process vdd temperature {parameters {}}} {
    set sections [dict create MOSlv mos_$process RES res_typ CAP cap_typ]
    set lines {}
    dict for {file section} $sections {
        lappend lines ".lib [file join $kit corner$file.lib] $section"
    }
    lappend lines ".option seed=1 reltol=1e-4 method=gear rshunt=1e12" ".temp $temperature" ".param vdd=$vdd"
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Write a netlist back out, rewriting kit devices through a procedure
proc mismatch::netlistText {netlist {rewrite ""}} {
    set lines {}
    dict for {name subckt} [dict get $netlist subckts] {
        lappend lines [dict get $subckt card text]
        foreach entry [dict get $subckt cards] {
            lappend lines [entryText $entry $rewrite $name]
        }
        lappend lines ".ends $name"
    }
    foreach entry [dict get $netlist top] {
        lappend lines [entryText $entry $rewrite ""]
    }
    return [join $lines \n]
}

# Write one entry, through the rewrite for kit devices
proc mismatch::entryText {entry rewrite scope} {
    variable devices
    if {[dict get $entry kind] eq "instance" && [dict exists $devices [dict get $entry model]] && $rewrite ne ""} {
        return [{*}$rewrite $entry $scope]
    }
    return [dict get $entry card text]
}

# Give an entry's element name, empty for a control card
proc mismatch::entryName {entry} {
    if {[dict exists $entry name]} {
        return [dict get $entry name]
    }
    return ""
}

# Find a kit device entry by instance path
proc mismatch::deviceAt {netlist path} {
    set names [split [string tolower $path] .]
    set entries [dict get $netlist top]
    foreach name $names {
        set found ""
        foreach entry $entries {
            if {[entryName $entry] eq $name} {
                set found $entry
            }
        }
        if {$found eq ""} {
            error "instance path $path does not resolve at $name"
        }
        if {$name ne [lindex $names end]} {
            set entries [dict get $netlist subckts [dict get $found model] cards]
        }
    }
    return $found
}

# Write a deck file
proc mismatch::writeDeck {path title parts} {
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel [join $parts \n]
    puts $channel ".end"
    close $channel
    return $path
}
