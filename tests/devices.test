# Device matcher and ranking by schematic device tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tool [file join $root mismatch mismatch.tcl]
source $tool

set scratch [file join $root build test devices]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

# Device, nets and members of each match, by instance
proc match_table {matches} {
    set table {}
    foreach name [lsort -dictionary [dict keys $matches]] {
        set match [dict get $matches $name]
        lappend table $name [dict get $match device] [dict get $match model] [dict get $match nets]
    }
    return $table
}

# Synthetic sources of the stage bench, each finger with its own sigma in volts
set stageSources {
    {xdut.xcore.xs1.x0 threshold 3e-4} {xdut.xcore.xs1.x0 current 1e-4}
    {xdut.xcore.xs1.x2 threshold 4e-4} {xdut.xcore.xs1.x2 current 2e-4}
    {xdut.xcore.xs1.x1 threshold 1e-4} {xdut.xcore.xs1.x3 threshold 2e-4}
    {xdut.xcore.xs1.x4 threshold 6e-4} {xdut.xcore.xs1.x5 threshold 1e-4} {xdut.xcore.xs1.x5 current 1e-4}
    {xdut.xcore.xs1.x10 threshold 1e-4} {xdut.xcore.xs1.x12 threshold 1e-4}
    {xdut.xcore.xs1.x16 threshold 0.0} {xdut.xcore.xs1.x16 current 0.0}
    {xdut.xcore.xmr threshold 5e-4}
}

# Ranking of the stage bench, names taken from one extracted netlist
proc stage_ranking {extracted sources} {
    set matches [dict create stage [mismatch::matchDevices [case devices_schematic.spice] [case $extracted] stage]]
    set netlist [mismatch::parseNetlist [concat [mismatch::readCards [case $extracted]] \
        [mismatch::readCards [case devices_bench.spice]]]]
    set setup [dict create netlist $netlist matches $matches]
    set names [mismatch::deviceNames $setup [lsort -unique [lmap source $sources {lindex $source 0}]]]
    return [mismatch::rankSources $sources $names]
}

proc ranking_rows {ranking} {
    lmap row [dict get $ranking rows] {
        list [dict get $row name] [dict get $row fingers] [format %.4f [dict get $row sigma_mv]] \
            [format %.2f [dict get $row share_pct]] [format %.4f [dict get $row threshold_mv]] \
            [format %.4f [dict get $row current_mv]] [dict get $row path]
    }
}

# Matching on a small stage

test devices-interleaved {interleaved fingers, swapped drains and a chain match their schematic devices} -body {
    set matches [mismatch::matchDevices [case devices_schematic.spice] [case devices_extracted.spice] stage]
    match_table $matches
} -result {X0 M1 sg13_lv_nmos {outn inp sp vss} X1 M2 sg13_lv_nmos {outp inn sn vss} X2 M1 sg13_lv_nmos {outn inp sp vss} X3 M2 sg13_lv_nmos {outp inn sn vss} X4 T1 sg13_lv_nmos {sp tail vss vss} X5 T2 sg13_lv_nmos {sn tail vss vss} X6 {xrs R3} rppd {xrs_n2 xrs_n3 vss} X7 {xrs R4} rppd {xrs_n3 sn vss} X8 {xrs R1} rppd {sp xrs_n1 vss} X9 {xrs R2} rppd {xrs_n1 xrs_n2 vss} X10 {xla MP} sg13_lv_pmos {outn xla_vbias vdd vdd} X11 {xlb MB} sg13_lv_pmos {xlb_vbias xlb_vbias vdd vdd} X12 {xla MP} sg13_lv_pmos {outn xla_vbias vdd vdd} X13 {xlb MP} sg13_lv_pmos {outp xlb_vbias vdd vdd} X14 {xla MB} sg13_lv_pmos {xla_vbias xla_vbias vdd vdd} X15 {xlb MP} sg13_lv_pmos {outp xlb_vbias vdd vdd} X16 dummy sg13_lv_nmos {vss vss vss vss} X17 {xda C1+xdb C1} cap_cmim {vdd vss} X18 {xda C1+xdb C1} cap_cmim {vdd vss} X19 C1+C2 cap_cmim {outp vss} X20 C1+C2 cap_cmim {outp vss} X21 dummy cap_cmim {vss vss}}

test devices-order {the same fingers written in the opposite order match alike} -body {
    set forward [mismatch::matchDevices [case devices_schematic.spice] [case devices_extracted.spice] stage]
    set reversed [mismatch::matchDevices [case devices_schematic.spice] [case devices_extracted_reversed.spice] stage]
    list [expr {[lindex [dict keys $reversed] 0] eq "X21"}] [expr {[match_table $forward] eq [match_table $reversed]}]
} -result {1 1}

test devices-members {identical schematic devices are named together with their instances} -body {
    set matches [mismatch::matchDevices [case devices_schematic.spice] [case devices_extracted.spice] stage]
    list [dict get $matches X17 members] [dict get $matches X19 members] [dict get $matches X16 members]
} -result {{{xda C1} {xdb C1}} {{{} C1} {{} C2}} {}}

test devices-chain {a chain whose inner nets extraction leaves unnamed is matched from its named ends} -body {
    set matches [mismatch::matchDevices [case devices_schematic.spice] [case devices_extracted.spice] stage]
    lmap name {X8 X9 X6 X7} {dict get $matches $name device}
} -result {{xrs R1} {xrs R2} {xrs R3} {xrs R4}}

# Ranking by schematic device

test devices-ranking {fingers of a device are summed into one row, in either order of sources and netlist} -body {
    set result {}
    foreach extracted {devices_extracted.spice devices_extracted_reversed.spice} {
        foreach sources [list $::stageSources [lreverse $::stageSources]] {
            set ranking [stage_ranking $extracted $sources]
            lappend result [list [ranking_rows $ranking] [format %.4f [dict get $ranking sigma_mv]] \
                [format %.1f [dict get $ranking threshold_pct]] [format %.1f [dict get $ranking current_pct]]]
        }
    }
    list [llength [lsort -unique $result]] [lindex $result 0]
} -result {1 {{{{xs1 T1} 1 0.6000 36.00 0.6000 0.0000 xdut.xcore.xs1.x4} {{xs1 M1} 2 0.5477 30.00 0.5000 0.2236 xdut.xcore.xs1.x2} {MR 4 0.5000 25.00 0.5000 0.0000 xdut.xcore.xmr} {{xs1 M2} 2 0.2236 5.00 0.2236 0.0000 xdut.xcore.xs1.x3} {{xs1 T2} 1 0.1414 2.00 0.1000 0.1000 xdut.xcore.xs1.x5} {{xs1.xla MP} 2 0.1414 2.00 0.1414 0.0000 xdut.xcore.xs1.x10} {{xs1 dummy} 1 0.0000 0.00 0.0000 0.0000 xdut.xcore.xs1.x16}} 1.0000 94.0 6.0}}

test devices-table {the printed table keeps a name with spaces ahead of five numbers} -body {
    set ranking [stage_ranking devices_extracted.spice $::stageSources]
    set path [file join $::scratch table.txt]
    set channel [open $path w]
    mismatch::printRanking $ranking 3 $channel
    close $channel
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set words [lmap line $lines {regexp -inline -all {\S+} $line}]
    list [llength $lines] [lindex $words 0] [lindex $words 2] [lindex $lines end]
} -result {5 {device fingers sigma_mV share_% threshold_mV current_mV} {xs1 M1 2 0.5477 30.00 0.5000 0.2236} {threshold share 94.0%, current-factor share 6.0%, output sigma 1.0000 mV}}

test devices-names-without-match {a device of a drawn cell that the matcher did not list fails} -body {
    set netlist [mismatch::parseNetlist [concat [mismatch::readCards [case devices_extracted.spice]] \
        [mismatch::readCards [case devices_bench.spice]]]]
    set setup [dict create netlist $netlist matches [dict create stage {X0 {device M1 model sg13_lv_nmos nets {} members {{{} M1}}}}]]
    list [catch {mismatch::deviceNames $setup {xdut.xcore.xs1.x0 xdut.xcore.xs1.x2}} message] $message
} -result {1 {device xdut.xcore.xs1.x2 of the drawn cell stage has no match in its schematic}}

test devices-option {-drawn names a cell and its schematic netlist, and a bare cell fails} -body {
    set defaults [dict create netlists {} tops {} drawn {}]
    list [dict get [mismatch::readOptions {-drawn stage=a.spice -drawn pair=b.spice} $defaults] drawn] \
        [catch {mismatch::readOptions {-drawn stage} $defaults} message] $message
} -result {{stage a.spice pair b.spice} 1 {-drawn takes CELL=SCHEMATIC, not stage}}

# Failures

test devices-unmatched {a finger on a net that its schematic device does not have fails, naming it} -body {
    list [catch {mismatch::matchDevices [case devices_schematic.spice] [case devices_unmatched.spice] stage} message] \
        [string match "*X3 (sg13_lv_nmos on outp inp sn vss, *devices_unmatched.spice:6) matches no schematic device*" $message]
} -result {1 1}

test devices-ambiguous {segments that fit two schematic devices alike fail rather than guess} -body {
    list [catch {mismatch::matchDevices [case devices_twin_schematic.spice] [case devices_twin_extracted.spice] twin} message] \
        [regexp -all {matches xra R1 and xrb R1, which cannot be told apart} $message] \
        [regexp -all {matches xra R2 and xrb R2, which cannot be told apart} $message]
} -result {1 2 2}

test devices-missing {a missing extracted netlist fails, naming it} -body {
    set missing [file join $::scratch devices_missing.spice]
    list [catch {mismatch::matchDevices [case devices_schematic.spice] $missing stage} message] \
        [string match "*cannot read netlist $missing" $message]
} -result {1 1}

test devices-garbled {a garbled extracted card fails, naming its line} -body {
    list [catch {mismatch::matchDevices [case devices_schematic.spice] [case devices_garbled.spice] stage} message] \
        [string match "*devices_garbled.spice:6: cannot parse*unbalanced braces*" $message]
} -result {1 1}

test devices-no-cell {a schematic netlist without the cell fails} -body {
    list [catch {mismatch::matchDevices [case devices_pair_schematic.spice] [case devices_extracted.spice] stage} message] \
        [string match "*devices_pair_schematic.spice holds no subcircuit stage" $message]
} -result {1 1}

test devices-not-flat {an extracted cell that still holds subcircuit instances fails} -body {
    list [catch {mismatch::matchDevices [case devices_schematic.spice] [case devices_schematic.spice] stage} message] \
        [string match "*xrs is an instance of subcircuit chain, so stage in *devices_schematic.spice is not a flat extracted netlist" $message]
} -result {1 1}

# Pair run through ngspice

test devices-pair-run {a drawn pair's ranking sums each device's fingers and checks the sign on one finger} -body {
    set kit [mismatch::locateKit]
    set dir [file join $::scratch pair]
    set header [mismatch::writeHeader [file join $::scratch header.spice] $kit tt 1.2 27]
    set options [dict create kit "" header $header netlists [list [case devices_pair_extracted.spice]] \
        tops [list [file join $::cases pair_bench.spice]] output {outp outn} input vmm_drive dir $dir \
        check 1 samples 0 drawn [list pair [case devices_pair_schematic.spice]]]
    set setup [mismatch::prepare $options]
    set noise [mismatch::estimate $setup]
    set names [mismatch::deviceNames $setup [lmap source [dict get $noise sources] {lindex $source 0}]]
    set ranking [mismatch::rankSources [dict get $noise sources] $names]
    set check [mismatch::checkSigns $setup $ranking 1]

    # Sum the fingers' own sources apart from the tool
    set sums {M1 0.0 M2 0.0}
    foreach source [dict get $noise sources] {
        lassign $source path kind sigma
        set device [dict get {xdut.x0 M1 xdut.x2 M1 xdut.x1 M2 xdut.x3 M2} $path]
        dict set sums $device [expr {[dict get $sums $device] + $sigma ** 2}]
    }
    set rows [dict get $ranking rows]
    set result {}
    foreach row $rows {
        lappend result [dict get $row name] [dict get $row fingers] \
            [expr {abs([dict get $row variance] / [dict get $sums [dict get $row name]] - 1.0) < 1e-9}]
    }
    puts "pair: [format %.4f [dict get $ranking sigma_mv]] mV, rows [lmap row $rows {format {%s %.4f} [dict get $row name] [dict get $row sigma_mv]}]"
    list [lsort -stride 3 $result] [llength [dict get $noise sources]] \
        [regexp -all -line {one of the 2 instances of M[12]$} [join $check \n]]
} -result {{M1 2 1 M2 2 1} 8 2}

cleanupTests
