# Noise-based mismatch analysis

package require Tcl 8.6

namespace eval mismatch {
    variable boltzmann 1.380649e-23
    # Every pseudo-noise resistor is held at 27 C, whatever the run's temperature
    variable noiseKelvin 300.15
    variable frequency 1e3
    variable maxProcesses 2
    variable devices {sg13_lv_nmos nmos sg13_lv_pmos pmos}
    # Sign of the internal gate's move for a positive threshold draw (the kit's delvto raises |Vt| of both types)
    variable gateShift {nmos -1 pmos 1}
    variable checkTolerance 0.10
    variable checkCount 3
    variable elementLetters {a b c d e f g h i j k l m n o p q r s t u v w x y z}
    variable dotCards {.subckt .ends .include .inc .lib .endl .param .option .options .model .global .end
        .temp .ic .nodeset .func .csparam .title .if .else .elseif .endif}
}

# Locate the kit's ngspice models
proc mismatch::locateKit {{folder ""}} {
    if {$folder ne ""} {
        return [file normalize $folder]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's model files cannot be found"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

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

# Read the lv devices' one-sigma mismatch parameters
proc mismatch::readParameters {path} {
    set text [readFile $path "mismatch model file"]
    set parameters {}
    foreach {- type name value} [regexp -all -inline -line -nocase \
            {^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)} $text] {
        if {![string is double -strict $value]} {
            error "$path: sg13g2_lv_${type}_${name}_mm is not a number ($value)"
        }
        dict set parameters [string tolower $type] [string tolower $name] $value
    }
    foreach type {nmos pmos} {
        foreach name {delvto factuo dw dl} {
            if {![dict exists $parameters $type $name]} {
                error "$path holds no sg13g2_lv_${type}_${name}_mm"
            }
        }
    }
    return $parameters
}

# Read one kit device subcircuit and its parameter defaults
proc mismatch::readKitDevice {path model} {
    set text [readFile $path "device model file"]
    set body {}
    foreach line [split $text \n] {
        if {![llength $body] && ![regexp -nocase "^\\.subckt\\s+$model\\s" $line]} continue
        lappend body $line
        if {[regexp -nocase {^\.ends} $line]} break
    }
    if {![llength $body] || ![regexp -nocase {^\.ends} [lindex $body end]]} {
        error "$path holds no whole subcircuit $model"
    }
    set header [joinContinuations $body]
    set body [join $body \n]
    set defaults {}
    foreach token [lrange [tokenize [lindex $header 0]] 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $token -> name value]} {
            error "$path: cannot read parameter $token of $model"
        }
        dict set defaults [string tolower $name] $value
    }
    foreach name {w l m} {
        if {![dict exists $defaults $name]} {
            error "$path: subcircuit $model has no parameter $name"
        }
    }
    return [dict create text $body defaults $defaults folder [file dirname [file normalize $path]]]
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

# Rewrite a kit device as an instance of its wrapper
proc mismatch::wrapDevice {suffix entry scope} {
    variable devices
    set type [dict get $devices [dict get $entry model]]
    set parameters {}
    foreach word [dict get $entry parameters] {
        regexp {^([^=]+)=(.*)$} $word -> name value
        if {[string tolower $name] eq "m"} {
            set name mult
        }
        lappend parameters $name=$value
    }
    return [join [list [dict get $entry name] {*}[dict get $entry nodes] mismatch_$type$suffix {*}$parameters]]
}

# Check that each kit device names only the kit's parameters
proc mismatch::checkDeviceParameters {netlist kitDevices} {
    variable devices
    foreach entry [allEntries $netlist] {
        if {[dict get $entry kind] ne "instance" || ![dict exists $devices [dict get $entry model]]} continue
        set defaults [dict get $kitDevices [dict get $devices [dict get $entry model]] defaults]
        foreach word [dict get $entry parameters] {
            regexp {^([^=]+)=(.*)$} $word -> name value
            if {![dict exists $defaults [string tolower $name]]} {
                error "[where [dict get $entry card]]: [dict get $entry model] has no parameter $name"
            }
        }
    }
}

# Give the one-sigma voltage of a 1 Ohm resistor in 1 Hz
proc mismatch::unitNoise {} {
    variable boltzmann
    variable noiseKelvin
    return [expr {sqrt(4.0 * $boltzmann * $noiseKelvin)}]
}

# Write the wrapper that adds both pseudo-noise sources to one kit device
proc mismatch::wrapperText {type kitDevice parameters temperature {suffix ""} {kitModel ""}} {
    variable gateShift
    if {$kitModel eq ""} {
        set kitModel sg13_lv_$type
    }
    set defaults [dict get $kitDevice defaults]
    set declared {}
    set passed {}
    dict for {name value} $defaults {
        set own [expr {$name eq "m" ? "mult" : $name}]
        lappend declared $own=$value
        lappend passed $name={$own}
    }
    set unit [unitNoise]
    set delvto [dict get $parameters $type delvto]
    set factuo [dict get $parameters $type factuo]
    set dw [dict get $parameters $type dw]
    set dl [dict get $parameters $type dl]
    set shift [dict get $gateShift $type]
    # A longer drawn L lowers the current, so dl enters the current factor with a minus sign
    set text [list \
        ".subckt mismatch_$type$suffix d g s b [join $declared]" \
        ".param mm_area = {mult*w*l*1e12}" \
        ".param mm_sigma_vt = {$delvto/sqrt(mm_area)}" \
        ".param mm_sigma_beta = {sqrt($factuo*$factuo/mm_area + ($dw/w)*($dw/w) + ($dl/l)*($dl/l))}" \
        "rmm_vt mm_nvt0 0 1 dtemp=[expr {27.0 - $temperature}]" \
        "vmm_vt mm_nvt mm_nvt0 0" \
        "emm_vt g mm_gi mm_nvt 0 {[expr {-$shift}]*mm_sigma_vt/$unit}" \
        "rmm_beta mm_nbeta0 0 1 dtemp=[expr {27.0 - $temperature}]" \
        "vmm_beta mm_nbeta mm_nbeta0 0" \
        "vmm_sense d mm_di 0" \
        "bmm_beta d s i=i(vmm_sense)*{mm_sigma_beta/$unit}*v(mm_nbeta)" \
        "xdevice mm_di mm_gi s b $kitModel [join $passed]" \
        ".ends mismatch_$type$suffix"]
    return [join $text \n]
}

# Write a private copy of the kit device whose delvto and factuo step by one sigma on request
proc mismatch::shiftedDeviceText {type kitDevice parameters index} {
    set text [dict get $kitDevice text]
    set folder [dict get $kitDevice folder]
    set delvto [dict get $parameters $type delvto]
    set factuo [dict get $parameters $type factuo]
    regsub -nocase "^\\.subckt\\s+sg13_lv_$type" $text ".subckt mismatch_kit_$index" text
    regsub -nocase {\.ends[^\n]*$} $text ".ends mismatch_kit_$index" text
    regsub -all -line -nocase {^(\s*\.include\s+)(\S+)} $text "\\1$folder/\\2" text
    set vtCount [regsub -all -nocase {delvto\s*=\s*0\M} $text \
        "delvto={mm_step_vt_$index*$delvto/sqrt(m*l*w*1e12)}" text]
    set betaCount [regsub -all -nocase {factuo\s*=\s*1\M} $text \
        "factuo={1+mm_step_beta_$index*$factuo/sqrt(m*l*w*1e12)}" text]
    if {$vtCount == 0 || $betaCount == 0} {
        error "the kit's sg13_lv_$type subcircuit sets no delvto=0 or factuo=1 to shift"
    }
    return $text
}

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

# Write a deck file
proc mismatch::writeDeck {path title parts} {
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel [join $parts \n]
    puts $channel ".end"
    close $channel
    return $path
}

# Build the augmented netlist text with its wrappers
proc mismatch::augmentedText {setup} {
    set wrappers {}
    foreach type {nmos pmos} {
        lappend wrappers [wrapperText $type [dict get $setup kitDevices $type] [dict get $setup parameters] \
            [dict get $setup header temperature]]
    }
    return [join [list {*}$wrappers [netlistText [dict get $setup netlist] {mismatch::wrapDevice ""}]] \n]
}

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

# Run fixed-seed Monte Carlo samples, two ngspice processes at a time
proc mismatch::runMonteCarlo {setup samples} {
    variable maxProcesses
    variable pending
    variable running
    variable results
    set dir [dict get $setup dir]
    set netlist [netlistText [dict get $setup netlist]]
    set output "v([dict get $setup positive])-v([dict get $setup negative])"
    set control [list .control "set numdgt=12" op "let mm_offset = $output" "print mm_offset" .endc]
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

# Run the analysis: estimate, ranking, sign check and an optional Monte Carlo
proc mismatch::analyse {options} {
    set setup [prepare $options]

    # Estimate from the pseudo-noise run
    set start [cpuSeconds]
    set noise [estimate $setup]
    set ranking [rankSources [dict get $noise sources]]
    set estimateCpu [expr {[cpuSeconds] - $start}]
    printRanking $ranking

    # Check the signs of the top devices
    set start [cpuSeconds]
    checkSigns $setup $ranking [dict get $options check]
    set checkCpu [expr {[cpuSeconds] - $start}]

    set result [dict create ranking $ranking estimate_mv [dict get $ranking sigma_mv] \
        estimate_cpu_s $estimateCpu signcheck_cpu_s $checkCpu total [dict get $noise total]]
    if {[dict get $options samples] > 0} {
        set start [cpuSeconds]
        set carlo [runMonteCarlo $setup [dict get $options samples]]
        dict set result montecarlo_mv [dict get $carlo sigma_mv]
        dict set result montecarlo_cpu_s [expr {[cpuSeconds] - $start}]
        dict set result agreement_pct [expr {100.0 * abs([dict get $result estimate_mv] / [dict get $carlo sigma_mv] - 1.0)}]
    }
    return $result
}

# Write the top level of the filter bench: fixture, input held at vcm and the filter
proc mismatch::writeFilterTop {path root} {
    set lines [list \
        ".include [file join $root benches fixture.spice]" \
        "vmm_drive mm_drive 0 dc {vcm} ac 1" \
        "rmm_inp mm_drive inp 1k" \
        "rmm_inn mm_drive inn 1k" \
        "xdut inp inn outp outn vcm t0 t1 t2 t3 t4 vdd 0 biquad"]
    set channel [open $path w]
    puts $channel "* Filter with its input held at vcm"
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Print the figures of a run
proc mismatch::printFigures {result} {
    foreach name {estimate_mv montecarlo_mv agreement_pct estimate_cpu_s montecarlo_cpu_s signcheck_cpu_s} {
        if {[dict exists $result $name]} {
            puts [format "%s = %.6g" $name [dict get $result $name]]
        }
    }
}

# Read command-line options into a dictionary
proc mismatch::readOptions {arguments defaults} {
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {![string match -* $name] || ![llength $arguments]} {
            error "cannot read option $name"
        }
        set arguments [lassign $arguments value]
        set key [string range $name 1 end]
        if {![dict exists $defaults $key]} {
            error "unknown option $name"
        }
        if {$key in {netlist top}} {
            dict lappend options ${key}s $value
        } else {
            dict set options $key $value
        }
    }
    return $options
}

# Run one command of the tool
proc mismatch::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set arguments [lassign $arguments command]
    set defaults [dict create kit "" header "" netlist "" top "" netlists {} tops {} output outp,outn \
        input vmm_drive dir "" check 3 samples 0]
    switch -- $command {
        bench {
            foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
                if {![info exists ::env($name)]} {
                    error "$name is not set, so this is not a signoff run"
                }
            }
            set options [readOptions $arguments [dict merge $defaults {samples 100}]]
            set dir [file normalize $::env(SIGNOFF_DIR)]
            dict set options dir $dir
            dict set options header $::env(SIGNOFF_HEADER)
            dict set options netlists [list $::env(SIGNOFF_NETLIST) [file join $root spice biquad.spice]]
            dict set options tops [list [writeFilterTop [file join $dir filter_top.spice] $root]]
        }
        rank {
            set options [readOptions $arguments [dict merge $defaults [list dir [file join $root build mismatch rank]]]]
            set dir [file normalize [dict get $options dir]]
            file mkdir $dir
            dict set options dir $dir
            set kit [locateKit [dict get $options kit]]
            dict set options header [writeHeader [file join $dir header.spice] $kit tt 1.2 27 {vcm 0.70}]
            # The integrator is the one extracted from its layout
            set netlists [list [file join $root build extracted integrator.spice]]
            foreach cell {bias trim_bank} {
                lappend netlists [file join $root build netlist $cell.spice]
            }
            dict set options netlists [list {*}$netlists [file join $root spice biquad.spice]]
            dict set options tops [list [writeFilterTop [file join $dir filter_top.spice] $root]]
        }
        estimate {
            set options [readOptions $arguments $defaults]
            foreach name {header dir} {
                if {[dict get $options $name] eq ""} {
                    error "estimate needs -$name"
                }
            }
            if {![llength [dict get $options netlists]] && ![llength [dict get $options tops]]} {
                error "estimate needs -netlist or -top"
            }
        }
        default {
            error "usage: mismatch.tcl bench | rank ?-dir DIR? | estimate -header FILE -netlist FILE ?-top FILE? -dir DIR ?-output P,N? ?-input SOURCE? ?-check N? ?-samples N? ?-kit DIR?"
        }
    }
    dict set options output [split [dict get $options output] ,]
    if {[llength [dict get $options output]] != 2} {
        error "the output must be two nodes, as outp,outn"
    }
    foreach name {check samples} {
        if {![string is integer -strict [dict get $options $name]] || [dict get $options $name] < 0} {
            error "-$name must be a count"
        }
    }
    set result [analyse $options]
    printFigures $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
