# Model records

namespace eval records {
    variable corners {tt slow fast}
    variable iverilog {iverilog -g2012}
    variable vvp vvp
    variable hd3Code 12
    variable compareLevel 200
    variable compareLimitDb 2.0
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Input files

# Name a path from the project's root when it lies inside it
proc records::show {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Read a whole file or stop with its name
proc records::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Check a field as a finite number
proc records::check_number {value place} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$place: '$value' is not a finite number"
    }
    return $value
}

# Read a CSV of numbers with a fixed header into a list of rows
proc records::read_csv {path columns} {
    set lines [split [string trimright [read_file $path "record"] \n] \n]
    if {[string trim [lindex $lines 0]] ne [join $columns ,]} {
        error "$path:1: the header is not [join $columns ,]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, not [llength $columns]"
        }
        lappend rows [lmap field $fields {check_number [string trim $field] $path:$number}]
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# Read the comment lines that head a parameter file
proc records::read_params_header {path} {
    set header {}
    foreach line [split [read_file $path "parameter file"] \n] {
        set line [string trim $line]
        if {[string index $line 0] ne "#"} break
        set line [string trim [string range $line 1 end]]
        if {$line ne ""} {
            lappend header $line
        }
    }
    if {![llength $header]} {
        error "$path has no header lines naming its corner and netlist"
    }
    return $header
}

# Read a top-level string of report.json
proc records::report_field {text name} {
    if {[regexp "\n \"$name\": \"(\[^\"\]*)\"" $text -> value]} {
        return $value
    }
    return ""
}

# Name the signoff run and the netlist of its figures
proc records::describe_run {folder} {
    set path [file join $folder report.json]
    set text [read_file $path "signoff report"]
    foreach name {name version verdict} {
        if {[report_field $text $name] eq ""} {
            error "$path names no $name"
        }
    }
    set parts [list "signoff run of [report_field $text name] in [show $folder]"]
    foreach name {commit date} {
        if {[report_field $text $name] ne ""} {
            lappend parts "$name [report_field $text $name]"
        }
    }
    if {[report_field $text date] eq ""} {
        lappend parts "report written [clock format [file mtime $path] -format {%Y-%m-%d %H:%M}]"
    }
    lappend parts "signoff [report_field $text version], verdict [report_field $text verdict]"
    return [join $parts ", "]
}

# Read the slow HD3 and the netlist of the signoff run's figures
proc records::read_signoff_linearity {folder} {
    set path [file join $folder spec values.csv]
    set lines [split [string trimright [read_file $path "signoff values"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: the header is not row,where,value,unit,netlist"
    }
    set hd3 ""
    set counts {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        set row [lindex $fields 0]
        if {$row eq "linearity" && [lindex $fields 1] eq "slow"} {
            if {[llength $fields] != 5 || [lindex $fields 3] ne "dBc"} {
                error "$path:$number: cannot read the linearity row '$line'"
            }
            set hd3 [check_number [lindex $fields 2] $path:$number]
        } elseif {$row eq "integrator_extracted"} {
            lappend counts [check_number [lindex $fields end-2] $path:$number]
        }
    }
    if {$hd3 eq ""} {
        error "$path holds no linearity row at slow"
    }
    if {![llength $counts]} {
        error "$path holds no integrator_extracted row, so the netlist of its figures is unknown"
    }
    set netlist [expr {[tcl::mathfunc::min {*}$counts] >= 1 ? "the filter with its integrators extracted" \
        : "the filter with schematic integrators"}]

    # Name V1's bank where the run extracted it too
    if {[file isfile [file join $folder cells trim_bank flat.spice]]} {
        set netlist [string map {"integrators extracted" "integrators and V1's bank extracted"} $netlist]
    }
    return [dict create hd3 $hd3 netlist $netlist]
}

# Icarus runs

# Compile one bench with the model
proc records::compile_bench {root images name} {
    variable iverilog
    set image [file join $images $name.vvp]
    set sources [list [file join $root model biquad.sv] [file join $root model $name.sv]]
    puts "records: compiling $name"
    flush stdout
    if {[catch {exec {*}$iverilog -I [file join $root model] -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {![file isfile $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

# Run one bench image; a failure line or a non-zero exit fails
proc records::run_bench {image arguments log outputs} {
    variable vvp
    foreach path $outputs {
        file delete $path
    }

    # Echo the bench's lines as they come, because a response run takes minutes
    set pipe [open |[list {*}$vvp $image {*}$arguments 2>@1]]
    set channel [open $log w]
    set failed 0
    while {[gets $pipe line] >= 0} {
        puts $channel $line
        puts "  $line"
        flush stdout
        if {[regexp {^(FAILED|FATAL|ERROR)} $line]} {
            set failed 1
        }
    }
    close $channel
    if {[catch {close $pipe}]} {
        set failed 1
    }
    if {$failed} {
        error "[file tail $image] failed with $arguments (see $log)"
    }
    foreach path $outputs {
        if {![file isfile $path]} {
            error "[file tail $image] wrote no $path (see $log)"
        }
    }
}

# Document

# Format a table from a header and rows
proc records::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Collect one figure per key for every corner, failing when a corner lacks a key
proc records::merge_corners {figures what} {
    variable corners
    set keys [lsort -real -unique [concat {*}[lmap corner $corners {dict keys [dict get $figures $corner]}]]]
    set rows {}
    foreach key $keys {
        set row [list $key]
        foreach corner $corners {
            if {![dict exists $figures $corner $key]} {
                error "the $corner records hold no $what $key"
            }
            lappend row [dict get $figures $corner $key]
        }
        lappend rows $row
    }
    return $rows
}

# Write the records document
proc records::write_document {path headers hd3 f3db signoff run} {
    variable corners
    variable compareLevel
    variable compareLimitDb
    variable hd3Code

    # Compare the model's HD3 with the signoff row
    if {![dict exists $hd3 slow $compareLevel]} {
        error "the slow HD3 records hold no level of $compareLevel mVpp"
    }
    set model [dict get $hd3 slow $compareLevel]
    set transistor [dict get $signoff hd3]
    set difference [expr {$model - $transistor}]
    set lines [list "# Model records" ""]
    lappend lines "This page is generated by model/records.tcl. Every figure in it is from the real-number model\
        (model/biquad.sv) with the parameters characterised at that corner, read from these files:" ""
    set rows {}
    foreach corner $corners {
        set header [lmap line [dict get $headers $corner lines] {
            expr {[regexp {^netlist (\S+)$} $line -> netlist] ? "netlist [show $netlist]" : $line}
        }]
        lappend rows [list $corner [show [dict get $headers $corner path]] [join $header ", "]]
    }
    lappend lines [table {Corner {Parameter file} Header} $rows] ""

    lappend lines "## Linearity" ""
    lappend lines "The model's HD3 for $compareLevel mVpp differential at 1 MHz, trim code $hd3Code, with the slow\
        parameters stands beside the linearity row of the $run. That row is taken at slow (1.08 V, -20 C) on\
        [dict get $signoff netlist]." ""
    lappend lines [table {Source {HD3 (dBc)}} [list \
        [list "model, slow parameters" [format %.2f $model]] \
        [list "signoff linearity row, slow" [format %.2f $transistor]]]] ""
    if {abs($difference) > $compareLimitDb} {
        lappend lines [format "The model's HD3 is %.2f dB %s the signoff figure, more than %g dB apart, so you\
            should not take the model's distortion for the filter's." [expr {abs($difference)}] \
            [expr {$difference < 0 ? "below" : "above"}] $compareLimitDb] ""
    } else {
        lappend lines [format "The model's HD3 is within %g dB of the signoff figure (%+.2f dB)." \
            $compareLimitDb $difference] ""
    }

    # Tabulate HD3 and the -3 dB corner per corner
    lappend lines "## HD3 against input level" ""
    lappend lines "HD3 at 1 MHz and trim code $hd3Code, from model/hd3_tb.sv, in dBc." ""
    set rows [lmap row [merge_corners $hd3 "input level"] {
        list [format %g [lindex $row 0]] {*}[lmap value [lrange $row 1 end] {format %.2f $value}]
    }]
    lappend lines [table [list {Level (mVpp)} {*}$corners] $rows] ""
    lappend lines "## The -3 dB corner against trim code" ""
    lappend lines "The -3 dB corner of the differential response, from model/response_tb.sv, in MHz." ""
    set rows [lmap row [merge_corners $f3db "trim code"] {
        list [format %d [lindex $row 0]] {*}[lmap value [lrange $row 1 end] {format %.3f [expr {$value / 1e6}]}]
    }]
    lappend lines [table [list Code {*}$corners] $rows]

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "records: wrote $path"
}

# Command line

# Read the options into a dictionary
proc records::read_options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        error "usage: tclsh model/records.tcl ?-params DIR? ?-records DIR? ?-signoff DIR? ?-doc FILE? ?-iverilog COMMAND? ?-vvp COMMAND?"
    }
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {![string match -* $name] || ![dict exists $defaults $key]} {
            error "unknown option $name"
        }
        dict set options $key $value
    }
    return $options
}

proc records::main {arguments} {
    variable corners
    variable iverilog
    variable vvp
    variable hd3Code
    variable root
    set options [read_options $arguments [dict create \
        params [file join $root build model] records [file join $root build model records] \
        signoff [file join $root build signoff biquad] doc [file join $root doc model_records.md] \
        iverilog $iverilog vvp $vvp]]
    set iverilog [dict get $options iverilog]
    set vvp [dict get $options vvp]
    set records [file normalize [dict get $options records]]

    # Check every input before the runs
    set headers {}
    foreach corner $corners {
        set path [file join [file normalize [dict get $options params]] params_$corner.txt]
        if {![file isfile $path]} {
            error "[show $path] does not exist, and the model bench writes it when it characterises $corner"
        }
        set header [read_params_header $path]
        if {![regexp -line {^corner (\w+)} [join $header \n] -> named] || $named ne $corner} {
            error "[show $path] has no header line 'corner $corner'"
        }
        dict set headers $corner [dict create path $path lines $header]
    }
    set signoff [file normalize [dict get $options signoff]]
    set linearity [read_signoff_linearity $signoff]
    set run [describe_run $signoff]

    # Compile both benches
    file mkdir $records
    set hd3Image [compile_bench $root $records hd3_tb]
    set responseImage [compile_bench $root $records response_tb]

    # Run them at each corner
    set hd3 {}
    set f3db {}
    foreach corner $corners {
        set params [dict get $headers $corner path]
        file copy -force $params [file join $records params_$corner.txt]
        set hd3Csv [file join $records hd3_$corner.csv]
        set responseCsv [file join $records response_$corner.csv]
        set cornersCsv [file join $records corners_$corner.csv]

        puts "records: HD3 against level at $corner"
        flush stdout
        run_bench $hd3Image [list +params=$params +code=$hd3Code +out=$hd3Csv] \
            [file join $records hd3_$corner.log] [list $hd3Csv]
        puts "records: response at every code at $corner"
        flush stdout
        run_bench $responseImage [list +params=$params +out=$responseCsv +corners=$cornersCsv] \
            [file join $records response_$corner.log] [list $responseCsv $cornersCsv]

        # Check the records
        dict set hd3 $corner {}
        foreach row [read_csv $hd3Csv {level_mvpp hd3_dbc}] {
            dict set hd3 $corner [format %g [lindex $row 0]] [lindex $row 1]
        }
        read_csv $responseCsv {code frequency_hz gain_db}
        dict set f3db $corner {}
        foreach row [read_csv $cornersCsv {code f3db_hz}] {
            lassign $row code hz
            if {$code != round($code) || $code < 0 || $code > 31} {
                error "$cornersCsv: '$code' is no trim code"
            }
            if {$hz <= 0} {
                error "$cornersCsv: the corner at code $code is not a positive frequency"
            }
            dict set f3db $corner [expr {int($code)}] $hz
        }
    }

    write_document [file normalize [dict get $options doc]] $headers $hd3 $f3db $linearity $run
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $argv} message]} {
        puts stderr "records: $message"
        exit 1
    }
}
