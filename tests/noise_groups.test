# Noise split tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches noise_groups.tcl]

set scratch [file join $root build test noise_groups]
file delete -force $scratch
file mkdir $scratch

# Typed case and its matches

# The typed case holds 200 pV^2: fixed load 25, tails 36 + 64, R_s 25,
# trim bank 1 + 4, bias 9 + 1, rinp 25, next stage 9 + 1. The totals of
# X7, X12 and X3 read high, as ngspice 45 writes them for OSDI devices.
set splitCase [file join $cases noise_groups_split.txt]
set typedMatches {
    X7 {device {xgma MF1+xgmb MF1} model sg13_lv_pmos members {{xgma MF1} {xgmb MF1}}}
    X12 {device {xgmb MT2} model sg13_lv_nmos members {{xgmb MT2}}}
    X3 {device {xgma RS7} model rppd members {{xgma RS7}}}
    X9 {device dummy model sg13_lv_nmos members {}}
}

proc lower_keys {matches} {
    set result {}
    dict for {name match} $matches {
        dict set result [string tolower $name] $match
    }
    return $result
}

proc typed_split {{matches ""}} {
    if {$matches eq ""} {
        set matches $::typedMatches
    }
    set noise [noisegroups::sum_devices [noisegroups::read_raw $::splitCase]]
    return [noisegroups::split_groups $noise [lower_keys $matches]]
}

proc shares {powers} {
    set total [::tcl::mathop::+ {*}[dict values $powers]]
    set result {}
    dict for {group power} $powers {
        lappend result $group [format %.6f [expr {100.0 * $power / $total}]]
    }
    return $result
}

# Add a device with one part to a vector list
proc with_device {vectors name value} {
    lappend vectors onoise_total_$name $value onoise_total_${name}_idid $value
    lset vectors 1 [expr {sqrt([lindex $vectors 1] ** 2 + $value ** 2)}]
    return $vectors
}

# Run the splitter on a vector list
proc split_vectors {vectors {matches ""}} {
    if {$matches eq ""} {
        set matches $::typedMatches
    }
    return [noisegroups::split_groups [noisegroups::sum_devices $vectors] [lower_keys $matches]]
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Reading

test read-typed {the typed case reads as 34 vectors, part names with spaces whole} -body {
    set vectors [noisegroups::read_raw $splitCase]
    list [expr {[llength $vectors] / 2}] [lrange $vectors 0 1] \
        [lindex $vectors [expr {2 * 13}]]
} -result {34 {onoise_total 1.414213562373095e-05} {onoise_total_n.xdut.xcore.xint1.x3.nr1_body thermal noise}}

test read-missing {a missing file fails and names it} -body {
    noisegroups::read_raw [file join $scratch absent.raw]
} -returnCodes error -match glob -result {no integrated noise file */absent.raw*}

test read-garbled-value {a value that is not a number fails with its line} -body {
    noisegroups::read_raw [file join $cases noise_groups_garbled.txt]
} -returnCodes error -match glob -result {*noise_groups_garbled.txt line 14: value of onoise_total_rinp*}

test read-cut-short {a file cut inside its values fails} -body {
    set lines [split [read_text $splitCase] \n]
    noisegroups::read_raw [write_text cut.raw [join [lrange $lines 0 end-10] \n]]
} -returnCodes error -match glob -result {*cut.raw line *not a number}

test read-two-points {a file of two points fails} -body {
    noisegroups::read_raw [write_text points.raw [string map {{No. Points: 1} {No. Points: 2}} [read_text $splitCase]]]
} -returnCodes error -match glob -result {*points.raw: header line 'No. Points' must read 1}

test read-complex {a complex file fails} -body {
    noisegroups::read_raw [write_text complex.raw [string map {{Flags: real} {Flags: complex}} [read_text $splitCase]]]
} -returnCodes error -match glob -result {*complex.raw: header line 'Flags' must read real}

test read-misnumbered {a variable out of order fails with its line} -body {
    noisegroups::read_raw [write_text numbered.raw [string map [list "\t5\t" "\t6\t"] [read_text $splitCase]]]
} -returnCodes error -match glob -result {*numbered.raw line 14: *is not variable 5}

# Device powers

test sum-parts {a device's power is the sum of its parts' squares, repeated names included} -body {
    set noise [noisegroups::sum_devices [noisegroups::read_raw $splitCase]]
    set powers [dict get $noise powers]
    list [format %.6g [dict get $noise total]] \
        [format %.6g [dict get $powers n.xdut.xcore.xint1.x7.nsg13_lv_pmos]] \
        [format %.6g [dict get $powers n.xdut.xcore.xint1.x3.nr1]] \
        [format %.6g [dict get $powers rinp]] \
        [format %.6g [dict get $noise flicker]] [dict size $powers]
} -result {2e-10 2.5e-11 2.5e-11 2.5e-11 9e-12 13}

test sum-no-total {a run without onoise_total fails} -body {
    noisegroups::sum_devices {inoise_total 1e-6 onoise_total_rinp 1e-6}
} -returnCodes error -result {no onoise_total among the vectors: run .noise with a summary count}

test sum-no-devices {a run without a summary count fails} -body {
    noisegroups::sum_devices {onoise_total 1e-6 inoise_total 1e-6}
} -returnCodes error -result {no per-device vector onoise_total_*: run .noise with a summary count}

test sum-parts-above-total {parts above their device's total fail} -body {
    noisegroups::sum_devices {onoise_total 5e-6 onoise_total_rinp 4e-6 onoise_total_rinp_thermal 5e-6}
} -returnCodes error -match glob -result {the parts of rinp add up to 2.5e-11 V^2, more than its total 1.6e-11 V^2*}

# Device paths

test path-kinds {kit elements and element letters are dropped} -body {
    lmap name {n.xdut.xcore.xbias.xmn1.nsg13_lv_nmos r.xdut.xcore.xcq1p.r1 r.xdut.xcore.xint1.rfloat3 rinp
        n.xnext.x40.nr1} {join [noisegroups::device_path $name] .}
} -result {xdut.xcore.xbias.xmn1 xdut.xcore.xcq1p xdut.xcore.xint1.rfloat3 rinp xnext.x40}

# Split by group

test split-known {the typed case splits into its known shares} -body {
    shares [typed_split]
} -result {loads_fixed 12.500000 loads_controlled 0.000000 tails 50.000000 rs 12.500000 input_pairs 0.000000 cascodes 0.000000 cmfb 0.000000 trim_bank 2.500000 bias 5.000000 source_resistors 12.500000 next_stage 5.000000}

test split-power-not-rms {two devices of one group add as power} -body {
    set powers [typed_split]
    list [format %.6g [dict get $powers tails]] [format %.6g [dict get $powers next_stage]]
} -result {1e-10 1e-11}

test split-schematic-names {devices of the schematic integrator group by their sheet names} -body {
    set vectors [noisegroups::read_raw $splitCase]
    foreach {name group} {xgmb.xmc2 loads_controlled xgma.xmk1 cascodes xgmb.xm2 input_pairs
            xcmfb.xmtb cmfb xtrim.xc4p[15] trim_bank xgma.xrq cascodes} {
        set vectors [with_device $vectors n.xdut.xcore.xint1.$name.nsg13_lv_nmos 1e-6]
    }
    set powers [split_vectors $vectors]
    lmap group {loads_controlled cascodes input_pairs cmfb trim_bank} {format %.6g [dict get $powers $group]}
} -result {1e-12 2e-12 1e-12 1e-12 6e-12}

test split-unknown-device {a device outside every group fails} -body {
    split_vectors [with_device [noisegroups::read_raw $splitCase] n.xdut.xcore.xspare.nsg13_lv_nmos 1e-6]
} -returnCodes error -result {device xdut.xcore.xspare is in no group}

test split-unknown-sheet-device {a sheet device missing from the table fails} -body {
    split_vectors [with_device [noisegroups::read_raw $splitCase] n.xdut.xcore.xint2.xgmb.xmz1.nsg13_lv_nmos 1e-6]
} -returnCodes error -result {the group table holds no device mz1 of cell transconductor}

test split-unknown-bias-device {a bias device missing from the table fails} -body {
    split_vectors [with_device [noisegroups::read_raw $splitCase] n.xdut.xcore.xbias.xmn9.nsg13_lv_nmos 1e-6]
} -returnCodes error -result {the group table holds no device mn9 of cell bias}

test split-drawn-bank {fingers of the drawn second bank join the trim bank group} -body {
    set vectors [noisegroups::read_raw $splitCase]
    set vectors [with_device $vectors n.xdut.xcore.xtrim1.x12.nsg13_lv_nmos 1e-6]
    set vectors [with_device $vectors n.xdut.xcore.xtrim1.x30.nsg13_lv_nmos 2e-6]
    format %.6g [dict get [split_vectors $vectors] trim_bank]
} -result 1e-11

test split-drawn-bias {a numbered finger of a drawn bias joins the bias group} -body {
    set vectors [with_device [noisegroups::read_raw $splitCase] n.xdut.xcore.xbias.x7.nsg13_lv_nmos 1e-6]
    format %.6g [dict get [split_vectors $vectors] bias]
} -result 1.1e-11

test cell-finger-two-groups {a numbered finger of a cell that spans several groups fails} -body {
    noisegroups::cell_group transconductor 12
} -returnCodes error -result {extracted device X12 of cell transconductor has no schematic name, and the cell spans the groups cascodes, input_pairs, loads_controlled, loads_fixed, rs, tails}

test split-unmatched-finger {a finger that the matcher did not return fails} -body {
    split_vectors [with_device [noisegroups::read_raw $splitCase] n.xdut.xcore.xint1.x44.nsg13_lv_nmos 1e-6]
} -returnCodes error -result {extracted device X44 is not among the matched devices of the integrator}

test split-finger-two-groups {a finger matched to devices of two groups fails} -body {
    typed_split [dict replace $typedMatches X12 {device {xgma MT1+xgma MF1} model sg13_lv_nmos
        members {{xgma MT1} {xgma MF1}}}]
} -returnCodes error -result {extracted device X12 matches xgma MT1+xgma MF1, which spans the groups loads_fixed, tails}

test split-noisy-dummy {a dummy that makes noise fails} -body {
    typed_split [dict replace $typedMatches X12 {device dummy model sg13_lv_nmos members {}}]
} -returnCodes error -match glob -result {dummy n.xdut.xcore.xint2.x12.nsg13_lv_nmos makes 18% of the output noise power*}

test split-short {groups that do not add up to onoise_total fail} -body {
    set noise [noisegroups::sum_devices [noisegroups::read_raw [file join $cases noise_groups_short.txt]]]
    noisegroups::split_groups $noise [lower_keys $typedMatches]
} -returnCodes error -result {the device groups add up to 90.909091% of the output noise power onoise_total}

# Order of the table

test rank-both-orders {groups are ranked by power whichever way they come} -body {
    list [noisegroups::rank_groups {tails 1.0 rs 2.0 bias 0.5}] \
        [noisegroups::rank_groups {tails 2.0 rs 1.0 bias 0.5}] \
        [noisegroups::rank_groups {bias 0.5 rs 1.0 tails 2.0}]
} -result {{rs tails bias} {tails rs bias} {tails rs bias}}

# Post script

proc fake_matcher {schematic netlist cell} {
    lappend ::matcherCalls [list [file tail $schematic] [file tail $netlist] $cell]
    return $::typedMatches
}

test post-output {the post script prints every share and the table biggest first} -setup {
    set folder [file join $scratch post]
    file mkdir $folder
    file copy -force $splitCase [file join $folder noise_devices.raw]
    set saved $noisegroups::matcher
    set noisegroups::matcher fake_matcher
    set ::matcherCalls {}
} -body {
    noisegroups::run_post $folder
    set ::matcherCalls
} -cleanup {
    set noisegroups::matcher $saved
} -match regexp -output {^noise_share_loads_fixed_pct = 12\.500
noise_share_loads_controlled_pct = 0\.000
noise_share_tails_pct = 50\.000
noise_share_rs_pct = 12\.500
noise_share_input_pairs_pct = 0\.000
noise_share_cascodes_pct = 0\.000
noise_share_cmfb_pct = 0\.000
noise_share_trim_bank_pct = 2\.500
noise_share_bias_pct = 5\.000
noise_share_source_resistors_pct = 12\.500
noise_share_next_stage_pct = 5\.000
Output noise from 1 kHz to 10 MHz by device group.*
  group +share % +uVrms
  tails +50\.000 +10\.000
(  (loads_fixed|rs|source_resistors) +12\.500 +5\.000
){3}  bias +5\.000 +3\.162
  next_stage +5\.000 +3\.162
  trim_bank +2\.500 +2\.236
(  \S+ +0\.000 +0\.000
){4}  total +100\.000 +14\.142
  flicker parts of all devices, 4\.500 % of the power
$} -result {{integrator.spice cells.spice integrator}}

test post-missing-file {the command line fails on a run without its noise file} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    list [catch {exec tclsh [file join $root benches noise_groups.tcl] $folder 2>@1} message] $message
} -match glob -result {1 {noise_groups: no integrated noise file */empty/noise_devices.raw*}}

# Sheets

# Every device of the leaf netlists must have a group
test sheets-covered {the group table covers every device of the leaf sheets} -body {
    set missing {}
    foreach {file cell} {transconductor transconductor transconductor_in transconductor cmfb cmfb
            trim_bank trim_bank bias bias} {
        set path [file join $root build netlist $file.spice]
        foreach line [split [read_text $path] \n] {
            if {![regexp {^[xX](\S+)\s} $line -> name]} continue
            if {[catch {noisegroups::sheet_group $cell $name}]} {
                lappend missing $file/$name
            }
        }
    }
    set missing
} -result {}

cleanupTests
