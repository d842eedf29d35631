# Stand-in simulator for the trim session tests
#
# Modes: quiet exits at once, error answers every command with an ngspice
# error, garble writes an unreadable AC table and answers like ngspice.
set mode [lindex $argv 0]
if {$mode eq "quiet"} {
    exit 0
}
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    set words [split [string trim $line]]
    switch -- [lindex $words 0] {
        echo {
            puts [join [lrange $words 1 end]]
        }
        wrdata {
            if {$mode eq "garble"} {
                set channel [open [lindex $words 1] w]
                puts $channel " frequency       trim_gain       trim_phase"
                puts $channel " 1.00000000e+05 -2.63617500e-04 -4.46390968e-01"
                puts $channel " 1.58489319e+05 ### -7.07460364e-01"
                close $channel
            }
        }
        quit {
            exit 0
        }
        default {
            if {$mode eq "error"} {
                puts "Error: unknown command [lindex $words 0]"
            }
        }
    }
}
