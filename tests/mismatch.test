# Noise-based mismatch analysis tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tool [file join $root mismatch mismatch.tcl]
source $tool

set scratch [file join $root build test mismatch]
file delete -force $scratch
file mkdir $scratch

set kit [mismatch::locateKit]
set header [mismatch::writeHeader [file join $scratch header.spice] $kit tt 1.2 27]

# Kit values read here, apart from the tool
proc kit_parameter {name} {
    set channel [open [file join $::kit sg13g2_moslv_mismatch.lib]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param\\s+${name}\\s*=\\s*(\\S+)" $text -> value]} {
        error "the kit's mismatch library holds no $name"
    }
    return $value
}

# Operating point of kit devices from a plain run
proc device_point {dir netlists top devices} {
    file mkdir $dir
    mismatch::prepareSpice $dir $::kit
    set lines [list "* Operating point" ".include $::header"]
    foreach path [list {*}$netlists $top] {
        lappend lines ".include $path"
    }
    lappend lines .control "set numdgt=12" op
    foreach device $devices {
        foreach name {gm ids gds} {
            lappend lines "print @n.$device.nsg13_lv_nmos\[$name\]"
        }
    }
    lappend lines .endc .end
    set deck [file join $dir point.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set text [exec ngspice -b $deck 2>@1]
    set point {}
    foreach device $devices {
        foreach name {gm ids gds} {
            if {![regexp -line "^@n\\.$device\\.nsg13_lv_nmos\\\[$name\\\]\\s*=\\s*(\\S+)" $text -> value]} {
                error "no $name for $device in $deck"
            }
            dict set point $device $name $value
        }
    }
    return $point
}

# One-sigma threshold and current factor of an NMOS from the kit's values
proc nmos_sigmas {w l} {
    set area [expr {$w * $l * 1e12}]
    set vt [expr {[kit_parameter sg13g2_lv_nmos_delvto_mm] / sqrt($area)}]
    set beta [expr {sqrt([kit_parameter sg13g2_lv_nmos_factuo_mm] ** 2 / $area
        + ([kit_parameter sg13g2_lv_nmos_dw_mm] / $w) ** 2 + ([kit_parameter sg13g2_lv_nmos_dl_mm] / $l) ** 2)}]
    return [list $vt $beta]
}

# Run the tool in its own process
proc run_tool {script arguments} {
    set status [catch {exec tclsh $script {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc analyse {name netlists top output {check 3}} {
    set dir [file join $::scratch $name]
    set options [dict create kit "" header $::header netlists $netlists tops [list $top] \
        output $output input vmm_drive dir $dir check $check samples 0]
    set setup [mismatch::prepare $options]
    set noise [mismatch::estimate $setup]
    set ranking [mismatch::rankSources [dict get $noise sources]]
    mismatch::checkSigns $setup $ranking $check
    return [dict merge $noise [dict create ranking $ranking]]
}

proc within {value reference tolerance} {
    return [expr {abs($value / $reference - 1.0) <= $tolerance}]
}

# Pair against the analytic offset

test mismatch-pair-analytic {pair offset sigma matches the analytic sigma within 2%} -body {
    set pair [file join $cases pair.spice]
    set bench [file join $cases pair_bench.spice]
    set result [analyse pair [list $pair] $bench {outp outn}]
    set point [device_point [file join $::scratch pair_point] [list $pair] $bench {xdut.xm1 xdut.xm2}]
    lassign [nmos_sigmas 0.3e-6 0.13e-6] sigmaVt sigmaBeta
    set variance 0.0
    set parts {threshold 0.0 current 0.0}
    foreach device {xdut.xm1 xdut.xm2} {
        set output [expr {1e3 / (1.0 + [dict get $point $device gds] * 1e3)}]
        set threshold [expr {([dict get $point $device gm] * $sigmaVt * $output) ** 2}]
        set current [expr {([dict get $point $device ids] * $sigmaBeta * $output) ** 2}]
        dict set parts threshold [expr {[dict get $parts threshold] + $threshold}]
        dict set parts current [expr {[dict get $parts current] + $current}]
        set variance [expr {$variance + $threshold + $current}]
    }
    set analytic [expr {1e3 * sqrt($variance)}]
    set estimate [dict get $result ranking sigma_mv]
    set share [expr {[dict get $parts current] / $variance}]
    puts "pair: tool [format %.4f $estimate] mV, analytic [format %.4f $analytic] mV, current-factor share [format %.2f $share]"
    list [within $estimate $analytic 0.02] [expr {$share > 0.3 && $share < 0.7}]
} -result {1 1}

# Lone device carrying both sources

test mismatch-device-sum {lone device's output variance is the sum of its two sources within 1%} -body {
    set device [file join $cases device.spice]
    set result [analyse device {} $device {drain ref}]
    set point [device_point [file join $::scratch device_point] {} $device xm1]
    lassign [nmos_sigmas 0.3e-6 0.13e-6] sigmaVt sigmaBeta
    set output [expr {500.0 / (1.0 + [dict get $point xm1 gds] * 500.0)}]
    set threshold [expr {[dict get $point xm1 gm] * $sigmaVt * $output}]
    set current [expr {[dict get $point xm1 ids] * $sigmaBeta * $output}]
    set total [dict get $result total]
    set row [lindex [dict get $result ranking rows] 0]
    puts "device: ngspice total [format %.5f [expr {1e3 * $total}]] mV, sources [format %.5f [expr {1e3 * $threshold}]] and [format %.5f [expr {1e3 * $current}]] mV"
    list [within [expr {$total ** 2}] [expr {$threshold ** 2 + $current ** 2}] 0.01] \
        [within [dict get $row threshold_mv] [expr {1e3 * $threshold}] 0.01] \
        [within [dict get $row current_mv] [expr {1e3 * $current}] 0.01] \
        [expr {$current / $threshold > 0.5 && $current / $threshold < 2.0}]
} -result {1 1 1 1}

# Planted sign fault

test mismatch-sign-fault {a flipped NMOS threshold source is caught by the sign check} -body {
    set copy [file join $::scratch faulty mismatch.tcl]
    file mkdir [file dirname $copy]
    exec patch --quiet -o $copy $::tool [file join $::root tests faults mismatch_nmos_threshold_sign.patch]
    lassign [run_tool $copy [list estimate -header $::header -netlist [file join $cases pair.spice] \
        -top [file join $cases pair_bench.spice] -dir [file join $::scratch faulty run]]] status output
    puts [lindex [split $output \n] end]
    list $status [regexp {sign check failed: xdut\.xm\d threshold.*opposite sign} $output]
} -result {1 1}

test mismatch-sign-clean {the same run without the fault passes its sign check} -body {
    lassign [run_tool $::tool [list estimate -header $::header -netlist [file join $cases pair.spice] \
        -top [file join $cases pair_bench.spice] -dir [file join $::scratch clean]]] status output
    list $status [regexp -all {sign check xdut\.xm\d} $output]
} -result {0 4}

# Missing and garbled inputs

test mismatch-missing-kit {a missing mismatch model file stops the tool} -body {
    set missing [file join $::scratch nokit]
    lassign [run_tool $::tool [list estimate -kit $missing -header $::header \
        -netlist [file join $cases pair.spice] -top [file join $cases pair_bench.spice] \
        -dir [file join $::scratch missing]]] status output
    list $status [string match "*cannot read mismatch model file $missing/sg13g2_moslv_mismatch.lib*" $output]
} -result {1 1}

test mismatch-missing-header-model {a header naming a missing model file stops the tool} -body {
    set path [file join $::scratch nokit_header.spice]
    set channel [open $path w]
    puts $channel ".option seed=1\n.lib [file join $::scratch nokit cornerMOSlv.lib] mos_tt\n.temp 27"
    close $channel
    lassign [run_tool $::tool [list estimate -header $path -netlist [file join $cases pair.spice] \
        -top [file join $cases pair_bench.spice] -dir [file join $::scratch missing_header]]] status output
    list $status [string match "*nokit_header.spice:2: model file*nokit/cornerMOSlv.lib does not exist*" $output]
} -result {1 1}

test mismatch-garbled-kit {a mismatch library without the lv parameters stops the tool} -body {
    set dir [file join $::scratch garbled_kit]
    file mkdir $dir
    set channel [open [file join $dir sg13g2_moslv_mismatch.lib] w]
    puts $channel ".param sg13g2_lv_nmos_delvto_mm = 0.0039"
    close $channel
    list [catch {mismatch::readParameters [file join $dir sg13g2_moslv_mismatch.lib]} message] \
        [string match "*holds no sg13g2_lv_nmos_factuo_mm*" $message]
} -result {1 1}

foreach {name file line reason} {
    three-nodes pair_three_nodes.spice 4 {sg13_lv_nmos takes 4 nodes, not 3}
    unknown-element pair_unknown_element.spice 4 {unknown element type}
    dangling-value pair_dangling_value.spice 4 {parameter without a value}
} {
    test mismatch-garbled-$name "a netlist line with $reason stops the tool" -body {
        lassign [run_tool $::tool [list estimate -header $::header -netlist [file join $cases $file] \
            -top [file join $cases pair_bench.spice] -dir [file join $::scratch garbled]]] status output
        list $status [string match "*$file:$line: cannot parse*$reason*" $output]
    } -result {1 1}
}

# Ranking and helpers with known answers

test mismatch-ranking-split {ranking orders devices and splits threshold from current factor} -body {
    set sources {
        {x.m2 threshold 1e-3}
        {x.m1 threshold 3e-3}
        {x.m3 current 2e-3}
        {x.m1 current 4e-3}
    }
    set result {}
    foreach order [list $sources [lreverse $sources]] {
        set ranking [mismatch::rankSources $order]
        set rows [lmap row [dict get $ranking rows] {
            list [dict get $row path] [format %.3f [dict get $row sigma_mv]] [format %.2f [dict get $row share_pct]] \
                [format %.3f [dict get $row threshold_mv]] [format %.3f [dict get $row current_mv]]
        }]
        lappend result $rows [format %.4f [dict get $ranking sigma_mv]] \
            [format %.2f [dict get $ranking threshold_pct]] [format %.2f [dict get $ranking current_pct]]
    }
    set result
} -result {{{x.m1 5.000 83.33 3.000 4.000} {x.m3 2.000 13.33 0.000 2.000} {x.m2 1.000 3.33 1.000 0.000}} 5.4772 33.33 66.67 {{x.m1 5.000 83.33 3.000 4.000} {x.m3 2.000 13.33 0.000 2.000} {x.m2 1.000 3.33 1.000 0.000}} 5.4772 33.33 66.67}

test mismatch-ranking-garbled {an unknown kind of source fails} -body {
    list [catch {mismatch::rankSources {{x.m1 gate 1e-3}}} message] $message
} -result {1 {unknown kind of source gate for x.m1}}

test mismatch-sigma {sample sigma has a known answer and needs two samples} -body {
    list [format %.6f [mismatch::sampleSigma {1 2 3 4}]] [catch {mismatch::sampleSigma {1}}]
} -result {1.290994 1}

test mismatch-header-sections {Monte Carlo header loads the mismatch sections with its own seed} -body {
    set path [file join $::scratch sections.spice]
    set channel [open $path w]
    puts $channel "* slow\n.lib $::kit/cornerMOSlv.lib mos_ss\n.lib $::kit/cornerRES.lib res_wcs\n.lib $::kit/cornerDIO.lib dio_ss\n.option seed=1 reltol=1e-4\n.temp -20"
    close $channel
    set parsed [mismatch::readHeader $path]
    set text [mismatch::headerText $parsed mismatch 12]
    set nominal [mismatch::headerText [dict create lines [split [string map [list mos_ss mos_ss_mismatch] [join [dict get $parsed lines] \n]] \n]] nominal 1]
    list [regexp -all {mos_ss_mismatch|res_wcs_mismatch} $text] [regexp {dio_ss_mismatch} $text] \
        [regexp {seed=12 reltol=1e-4} $text] [dict get $parsed temperature] [regexp {_mismatch} $nominal]
} -result {2 0 1 -20 0}

# Short Monte Carlo against the estimate

test mismatch-pair-montecarlo {pair estimate agrees with 100 fixed-seed samples within 20%} -body {
    lassign [run_tool $::tool [list estimate -header $::header -netlist [file join $cases pair.spice] \
        -top [file join $cases pair_bench.spice] -dir [file join $::scratch carlo] -samples 100]] status output
    if {![regexp -line {^agreement_pct = (\S+)} $output -> agreement]} {
        return $output
    }
    puts "pair: agreement $agreement %"
    list $status [expr {$agreement < 20}] [regexp {sample 100 of 100} $output]
} -result {0 1 1}

cleanupTests
