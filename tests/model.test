# Real-number model tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set params [file join $cases model_params.txt]
set model [file join $root model biquad.sv]

set scratch [file join $root build test model]
file delete -force $scratch
file mkdir $scratch

# Compile a bench against one model source
proc compile_bench {name bench source} {
    set binary [file join $::scratch $name.vvp]
    puts "compiling $name against $source"
    exec iverilog -g2012 -I [file join $::root model] -o $binary $bench $source 2>@1
    return $binary
}

# Run a compiled bench and return its exit status and output
proc run_bench {binary args} {
    puts "running [file tail $binary] $args"
    set status [catch {exec vvp -n $binary {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $reason 2]
    }
    puts $output
    return [list $code $output]
}

# Write a copy of the test parameters with one line changed or dropped
proc edited_parameters {name pattern replacement} {
    set source [open $::params]
    set lines [split [read -nonewline $source] \n]
    close $source
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "$::params holds no line matching $pattern"
    }
    if {$replacement eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index $replacement]
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [list $path [expr {$index + 1}]]
}

# Write a copy of the model with one text replaced, as a deliberate test bug
proc mutated_model {name old new} {
    set channel [open $::model]
    set text [read $channel]
    close $channel
    set count [expr {([string length $text] - [string length [string map [list $old ""] $text]]) / [string length $old]}]
    if {$count != 1} {
        error "model/biquad.sv holds '$old' $count times, not once"
    }
    set dir [file join $::scratch $name]
    file mkdir $dir
    set path [file join $dir biquad.sv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    return $path
}

set bench [file join $root tests model_tb.sv]

test tools "iverilog, vvp and patch are installed" -body {
    set missing {}
    foreach tool {iverilog vvp patch} {
        if {[auto_execok $tool] eq ""} {
            lappend missing $tool
        }
    }
    if {[llength $missing] > 0} {
        error "not installed: $missing"
    }
    return ok
} -result ok

test bench-pass "the model passes its own bench" -body {
    set binary [compile_bench model_tb $bench $model]
    lassign [run_bench $binary +params=$params] code output
    list $code [regexp -line {^MODEL TB PASS$} $output] [regexp {MODEL TB FAIL} $output]
} -result {0 1 0}

test unknown-bit "a trim bit at x or z gives NaN outputs and one error a change" -body {
    set binary [compile_bench model_tb $bench $model]
    lassign [run_bench $binary +params=$params +unknown] code output
    list $code \
        [regexp -all -line {^check trim bit t2 at [xz]: every output is NaN: pass$} $output] \
        [regexp -all -line {^ERROR: .*trim code 01x00 has an unknown bit, outputs are NaN while the filter runs$} $output] \
        [regexp -all -line {^ERROR: .*trim code 01z00 has an unknown bit, outputs are NaN while the filter runs$} $output] \
        [regexp -line {^MODEL TB PASS$} $output]
} -result {0 2 2 2 1}

test power "pd holds the outputs at vss through a code change and for wake_s after each fall, and NaN at x or z" -body {
    set binary [compile_bench model_tb $bench $model]
    lassign [run_bench $binary +params=$params +power] code output
    list $code \
        [regexp -line {^check outputs at vss through pd and a code change from 12 to 31: pass$} $output] \
        [regexp -all -line {^check hold after pd falls from [1zx]: .* against wake_s 3e-06 s, limit 1e-09 s: pass$} $output] \
        [regexp -all -line {^check start after pd falls from [1zx]: .*: pass$} $output] \
        [regexp -line {^check pd at x: every output is NaN: pass$} $output] \
        [regexp -line {^check pd at z: every output is NaN: pass$} $output] \
        [regexp -line {^check -3 dB corner after pd at code 31: .*: pass$} $output] \
        [regexp -all -line {^ERROR: .*pd is x, outputs are NaN$} $output] \
        [regexp -all -line {^ERROR: .*pd is z, outputs are NaN$} $output] \
        [regexp -line {^MODEL TB PASS$} $output]
} -result {0 1 3 3 1 1 1 4 2 1}

# Each deliberate bug below must fail the power-down bench
foreach {name old new reason} {
    hold-missing
    {release_s = $realtime / 1s + wake_s;} {release_s = $realtime / 1s;}
    {the hold after pd fell from 1 is off wake_s}
    hold-half
    {release_s = $realtime / 1s + wake_s;} {release_s = $realtime / 1s + 0.5 * wake_s;}
    {the hold after pd fell from 1 is off wake_s}
    hold-double
    {release_s = $realtime / 1s + wake_s;} {release_s = $realtime / 1s + 2.0 * wake_s;}
    {the hold after pd fell from 1 is off wake_s}
    code-bypasses-pd
    "      read_code();\n      drive_outputs();\n    end\n\nendmodule"
    "      read_code();\n      outp = vcm + 0.5 * v2;\n      outn = vcm - 0.5 * v2;\n      out_diff = v2;\n      out_cm = vcm;\n    end\n\nendmodule"
    {output 0 is 0.7 just after the code changes during pd, not held at 0}
    unknown-held
    {if ($isunknown(pd) || (code_unknown && !held())) begin} {if (code_unknown && !held()) begin}
    {output 0 is 0 just after pd goes to x, not NaN}
    unknown-fall-ignored
    {pd === 1'b0 && pd_seen !== 1'b0} {pd === 1'b0 && pd_seen === 1'b1}
    {the hold after pd fell from z is off wake_s}
    state-kept
    "    if (held()) begin\n      v1 = 0.0;\n      v2 = 0.0;\n    end\n" ""
    {the models did not start from zero after pd fell from 1}
} {
    test power-fault-$name "the power-down bench fails a model with the bug $name" -body {
        set patched [mutated_model $name $old $new]
        set binary [compile_bench model_$name $bench $patched]
        lassign [run_bench $binary +params=$params +power] code output
        list [expr {$code != 0}] [expr {[string first "MODEL TB FAIL: $reason" $output] >= 0}] \
            [regexp {MODEL TB PASS} $output]
    } -result {1 1 0}
}

test missing-name "a parameter file without gm3 stops the model" -body {
    lassign [edited_parameters missing.txt {^gm3 } ""] path
    set binary [compile_bench model_tb $bench $model]
    lassign [run_bench $binary +params=$path] code output
    list [expr {$code != 0}] [string match "*FATAL: *missing.txt: gm3 is missing*" $output]
} -result {1 1}

test missing-wake "a parameter file without wake_s stops the model" -body {
    lassign [edited_parameters missing_wake.txt {^wake_s } ""] path
    set binary [compile_bench model_tb $bench $model]
    lassign [run_bench $binary +params=$path] code output
    list [expr {$code != 0}] [string match "*FATAL: *missing_wake.txt: wake_s is missing*" $output]
} -result {1 1}

test negative-wake "a negative wake_s stops the model at its line" -body {
    lassign [edited_parameters negative_wake.txt {^wake_s } "wake_s -3.0e-6"] path line
    set binary [compile_bench model_tb $bench $model]
    lassign [run_bench $binary +params=$path] code output
    list [expr {$code != 0}] [string match "*FATAL: *negative_wake.txt line $line: wake_s must not be negative*" $output]
} -result {1 1}

test garbled-number "a garbled number stops the model at its line" -body {
    lassign [edited_parameters garbled.txt {^cpar1 } "cpar1 0.42e-1x2"] path line
    set binary [compile_bench model_tb $bench $model]
    lassign [run_bench $binary +params=$path] code output
    list [expr {$code != 0}] \
        [string match "*FATAL: *garbled.txt line $line: cpar1 has '0.42e-1x2', not a finite number*" $output]
} -result {1 1}

test corner-bench "the corner bench prints its two figures" -body {
    set binary [compile_bench corner_tb [file join $root model corner_tb.sv] $model]
    lassign [run_bench $binary +params=$params +code=12] code output
    set gain [regexp -line {^dc_gain_db = (\S+)$} $output -> db]
    set corner [regexp -line {^f3db_hz = (\S+)$} $output -> hz]
    list $code $gain $corner [string is double -strict $db] [expr {$hz > 9e6 && $hz < 11e6}]
} -result {0 1 1 1 1}

test corner-bench-no-code "the corner bench without a code exits non-zero" -body {
    set binary [file join $scratch corner_tb.vvp]
    lassign [run_bench $binary +params=$params] code output
    list [expr {$code != 0}] [string match "*no +code=N given*" $output]
} -result {1 1}

test fault-g2-sign "the bench fails a model with the G2 sign swapped" -body {
    set tree [file join $scratch fault]
    file mkdir [file join $tree model]
    file copy -force $model [file join $tree model biquad.sv]
    exec patch -p1 -d $tree -i [file join $root tests faults model_g2_sign.patch] 2>@1
    set patched [file join $tree model biquad.sv]
    set binary [compile_bench model_g2_sign $bench $patched]
    lassign [run_bench $binary +params=$params] code output
    list [expr {$code != 0}] [regexp -line {^MODEL TB FAIL: } $output] [regexp {MODEL TB PASS} $output]
} -result {1 1 0}

cleanupTests
