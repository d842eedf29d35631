# Fake block run for the characterisation tests

# Write the tables into run/ beside this script, where they are committed
set folder [file join [file dirname [file normalize [info script]]] run]
file mkdir $folder

# Figures of the fake blocks
set gainA 90e-6
set gainB 85e-6
set thirdA -2e-4
set thirdB -1.5e-4
set fifthA -1e-3
set fifthB 5e-4
set limitA 30e-6
set limitB 28e-6
set window 0.2
set gnode 3e-6
set gcubic 2e-6
set outputConductance 2.5e-6
set inputA 30e-15
set inputB 28e-15
set integratorFixed 0.8e-12
set integratorUnit 15e-15
set bankFixed 0.45e-12
set bankUnit 20e-15
set capacitorQ 0.4e-12
# Common-mode current on both sides of every pair, which i_d must cancel
set common 7e-7

set pi [expr {acos(-1)}]

# Write one table; each row is the scale then its values
proc write_table {name header rows} {
    set channel [open [file join $::folder $name.txt] w]
    puts $channel [join [lmap word $header {format %-20s $word}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format "% .12e " $value}] ""]
    }
    close $channel
}

# Currents of one held pair for a delivered differential current
proc pair {real imag} {
    return [list [expr {$real + $::common}] $imag [expr {-$real + $::common}] [expr {-$imag}]]
}

# Transconductor's large-signal curve, a quintic inside the window, then a
# straight line clamped at the tail limit
proc curve {v gain third fifth limit} {
    set x [expr {abs($v)}]
    set sign [expr {$v < 0 ? -1 : 1}]
    if {$x <= $::window} {
        return [expr {$sign * ($gain * $x + $third * $x ** 3 + $fifth * $x ** 5)}]
    }
    set w $::window
    set edge [expr {$gain * $w + $third * $w ** 3 + $fifth * $w ** 5}]
    set slope [expr {$gain + 3 * $third * $w ** 2 + 5 * $fifth * $w ** 4}]
    return [expr {$sign * min($limit, $edge + $slope * ($x - $w))}]
}

proc grid {span} {
    set points {}
    set count [expr {int(round(200 * $span))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {-$span + $i * 0.01}]
    }
    return $points
}

# Drives on ina and inb, with the output held
foreach {name gain input} [list ina $gainA $inputA inb $gainB $inputB] {
    set rows {}
    foreach hz {1e6 1e7} {
        set omega [expr {2 * $pi * $hz}]
        # Give G a small lag, which the real part ignores
        set output [pair $gain [expr {-1e-10 * $omega * $gain}]]
        set in [pair -1e-9 [expr {-$omega * $input}]]
        lappend rows [list $hz {*}$output {*}$in]
    }
    write_table ac_$name [list frequency i(vout_p) i(vout_p) i(vout_n) i(vout_n) \
        i(v${name}_p) i(v${name}_p) i(v${name}_n) i(v${name}_n)] $rows
}

# Large-signal sweeps
foreach {name gain third fifth limit} [list ina $gainA $thirdA $fifthA $limitA inb $gainB $thirdB $fifthB $limitB] {
    set rows {}
    foreach v [grid 0.8] {
        set current [curve $v $gain $third $fifth $limit]
        lappend rows [list $v [expr {$current + $common}] [expr {-$current + $common}]]
    }
    write_table dc_$name {v-sweep i(vout_p) i(vout_n)} $rows
}

# Node current, drawn from the held outputs
set rows {}
foreach v [grid 0.3] {
    set current [expr {-($gnode * $v + $gcubic * $v ** 3)}]
    lappend rows [list $v [expr {$current + $common}] [expr {-$current + $common}]]
}
write_table dc_out {v-sweep i(vout_p) i(vout_n)} $rows

# Admittances at each code
foreach code {0 1 16 31} {
    set rows {}
    foreach hz {1e6 1e7} {
        set omega [expr {2 * $pi * $hz}]
        set output [pair [expr {-$outputConductance}] [expr {-$omega * ($integratorFixed + $code * $integratorUnit)}]]
        set bank [pair 0.0 [expr {-$omega * ($bankFixed + $code * $bankUnit)}]]
        set capacitor [pair 0.0 [expr {-$omega * $capacitorQ}]]
        lappend rows [list $hz {*}$output {*}$bank {*}$capacitor]
    }
    write_table ac_code$code {frequency i(vout_p) i(vout_p) i(vout_n) i(vout_n) i(vbank_p) i(vbank_p)
        i(vbank_n) i(vbank_n) i(vcq_p) i(vcq_p) i(vcq_n) i(vcq_n)} $rows
}

puts "wrote the fake run in $folder"
