# Common-mode feedback amplifier layout

source [file join [file dirname [file normalize [info script]]] rows.tcl]

namespace eval layout::cmfb {
    namespace import ::layout::rows::*

    # Device sizes, one finger each
    variable pair_w 6.0       ;# each pair ABBA in one 4-finger diffusion
    variable pair_l 0.5
    variable tail_w 4.0       ;# unit finger shared by every NMOS on vbn
    variable tail_l 4.0
    variable tail_fingers 10
    variable diode_w 19.2     ;# a controlled load is 0.38 of the diode
    variable diode_l 2.0      ;# same L as the controlled loads
    variable diode_fingers 4

    # Floorplan
    # The tail row sets the width, and the rows stack from the vss rail up.
    variable gap 0.6          ;# diffusion break between generator instances
    variable column_clear 0.67 ;# from the tail row's end to the first channel column
}

proc layout::draw_cmfb {} {
    cmfb::draw
}

proc layout::cmfb::draw {} {
    foreach name {pair_w pair_l tail_w tail_l tail_fingers diode_w diode_l
            diode_fingers gap column_clear} {
        variable $name
    }

    # Stack the rows and size the cell around the tail row
    set tap_middle [expr {3.0 + $tail_w + 1.35}]
    set y_pair [expr {$tap_middle + 1.275 + $pair_w / 2.0}]
    set y_gate_high [expr {$y_pair + $pair_w / 2.0 + 0.22}]
    set y_gate_low [expr {$y_pair - $pair_w / 2.0 - 0.22}]
    set y_well [expr {$y_gate_high + 1.4}]
    set y_bottom [expr {$y_gate_high + 2.3}]
    set top [expr {$y_bottom + $diode_w + 3.0}]
    set fingers [expr {2 * $tail_fingers}]
    set tail_half [half $fingers $tail_l]
    set x_dummy [expr {$tail_half + $gap + [half 1 $tail_l]}]
    set row_end [expr {$x_dummy + [half 1 $tail_l]}]
    set edge [expr {$row_end + $column_clear + 1.6}]

    puts "cmfb: drawing"
    start_cell cmfb $edge $top

    # Draw the middle taps and the n-well
    tap p [expr {0.5 - $edge}] [expr {$edge - 0.5}] $tap_middle
    rect nwell -$edge $y_well $edge $top

    # Set one channel column for each net that leaves a row
    set x_ta [expr {-$row_end - $column_clear}]
    set x_da [expr {$x_ta - 1.0}]
    set x_tb [expr {-$x_ta}]
    set x_cmc [expr {-$x_da}]

    # Place the tail row
    # MTA and MTB share one diffusion in AABB order that ends in ta, so both
    # centroids sit on the centre line.
    puts "cmfb: tails"
    set y_tail [expr {3.0 + $tail_w / 2.0}]
    set y_vbn [expr {3.0 + $tail_w + 0.22}]
    set y_ta [expr {$y_tail - 0.6}]
    set y_tb [expr {$y_tail + 0.6}]
    mos mt sg13_lv_nmos 0.0 $y_tail $tail_w $tail_l $fingers top "" \
        conn_gates 1 viasrc 0 viadrn [coverage $tail_w] viagate 100
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [stripe 0.0 $fingers $tail_l $k]
        switch [expr {$k % 4}] {
            0 {via2 $xs $y_ta}
            2 {via2 $xs $y_tb}
            default {
                rect metal1 [expr {$xs - 0.13}] 2.0 [expr {$xs + 0.13}] [expr {$y_tail - $tail_w / 2.0 + 0.3}]
            }
        }
        if {$k % 4 == 1} {
            via2 [expr {$xs + ($tail_l + 0.38) / 2.0}] $y_vbn
        }
    }
    foreach side {-1 1} suffix {l r} {
        set x [expr {$side * $x_dummy}]
        mos dt_$suffix sg13_lv_nmos $x $y_tail $tail_w $tail_l 1 top "" \
            viasrc 0 viadrn 0 viagate 0
        blanket $x $y_tail $tail_l $tail_w 2.0 [expr {$tap_middle + 0.2}]
    }
    set x_end [expr {$tail_half - 0.15}]
    track $y_ta [expr {$x_ta - 0.2}] [expr {$x_end + 0.15}]
    track $y_tb [expr {0.15 - $x_end}] [expr {$x_tb + 0.2}]
    track $y_vbn -$edge $edge
    pin $edge vbn left $y_vbn [expr {$y_vbn + 1.0}]
    rect metal3 [expr {$edge - 1.0}] $y_vbn $edge [expr {$y_vbn + 1.0}]

    # Place the differential pairs
    # Each pair is one diffusion da, t, cmc, t, da, with the outer fingers on
    # the sensed output and the inner two on vcm. MA (outp) sits left of MB
    # (outn), so the two sides mirror each other.
    puts "cmfb: pairs"
    set pair_tracks {da -1.05 ta -0.35 tb 0.35 cmc 1.05}
    set pair_pitch [expr {$pair_l + 0.38}]
    set x_pair [expr {[half 4 $pair_l] + $gap / 2.0}]
    foreach side {-1 1} suffix {a b} tail {ta tb} {
        set x [expr {$side * $x_pair}]
        mos m$suffix sg13_lv_nmos $x $y_pair $pair_w $pair_l 4 both "" \
            conn_gates 0 viasrc [coverage $pair_w] viadrn [coverage $pair_w] viagate 100
        foreach k {0 1 2 3 4} net [list da $tail cmc $tail da] {
            via2 [stripe $x 4 $pair_l $k] [expr {$y_pair + [dict get $pair_tracks $net]}]
        }

        # Widen every gate pad on Metal2 to meet the minimum area
        for {set k 0} {$k < 4} {incr k} {
            set xf [expr {[stripe $x 4 $pair_l $k] + $pair_pitch / 2.0}]
            rect metal2 [expr {$xf - 0.14}] [expr {$y_gate_high - 0.145}] [expr {$xf + 0.14}] [expr {$y_gate_high + 0.45}]
            rect metal2 [expr {$xf - 0.14}] [expr {$y_gate_low - 0.45}] [expr {$xf + 0.14}] [expr {$y_gate_low + 0.145}]
            if {$k == 0 || $k == 3} {
                via2 $xf $y_gate_high
            } else {
                via2 $xf $y_gate_low
            }
        }
        set x [expr {$side * ($x_pair + [half 4 $pair_l] + $gap + [half 1 $pair_l])}]
        mos dp_$suffix sg13_lv_nmos $x $y_pair $pair_w $pair_l 1 top "" \
            viasrc 0 viadrn 0 viagate 0
        blanket $x $y_pair $pair_l $pair_w [expr {$tap_middle - 0.2}]
    }
    set x_inner [expr {$x_pair - 1.5 * $pair_pitch - 0.2}]
    set x_outer [expr {$x_pair + [half 4 $pair_l]}]
    track [expr {$y_pair - 1.05}] [expr {$x_da - 0.2}] $x_outer
    track [expr {$y_pair - 0.35}] [expr {$x_ta - 0.2}] [expr {0.15 - $x_pair + $pair_pitch}]
    track [expr {$y_pair + 0.35}] [expr {$x_pair - $pair_pitch - 0.15}] [expr {$x_tb + 0.2}]
    track [expr {$y_pair + 1.05}] [expr {-0.15 - $x_pair}] [expr {$x_cmc + 0.2}]
    track $y_gate_high -$edge [expr {-$x_inner}]
    track $y_gate_high $x_inner $edge
    track $y_gate_low -$edge $edge
    pin $edge outp left [expr {$y_gate_high - 0.15}] [expr {$y_gate_high + 0.85}]
    pin $edge outn right [expr {$y_gate_high - 0.15}] [expr {$y_gate_high + 0.85}]
    pin $edge vcm left [expr {$y_gate_low - 0.85}] [expr {$y_gate_low + 0.15}]
    rect metal3 [expr {$edge - 1.0}] [expr {$y_gate_low - 0.85}] $edge [expr {$y_gate_low + 0.15}]

    # Place the diode loads side by side
    # Each drain stripe is joined to the gate bar on Metal1 below the diffusion.
    puts "cmfb: diode loads"
    set y_diode [expr {$y_bottom + $diode_w / 2.0}]
    set y_bar [expr {$y_bottom - 0.22}]
    set diode_half [half $diode_fingers $diode_l]
    set diode_pitch [expr {$diode_l + 0.38}]
    set x_diode [expr {$diode_half + $gap / 2.0}]
    foreach side {-1 1} name {mpd mpc} {
        set x [expr {$side * $x_diode}]
        mos $name sg13_lv_pmos $x $y_diode $diode_w $diode_l $diode_fingers bottom "" \
            conn_gates 1 viasrc 0 viadrn 0 viagate 100
        for {set k 0} {$k <= $diode_fingers} {incr k} {
            set xs [stripe $x $diode_fingers $diode_l $k]
            if {$k % 2} {
                rect metal1 [expr {$xs - 0.13}] [expr {$y_bottom + $diode_w - 0.3}] [expr {$xs + 0.13}] [expr {$top - 2.0}]
            } else {
                rect metal1 [expr {$xs - 0.13}] [expr {$y_bar - 0.1}] [expr {$xs + 0.13}] [expr {$y_bottom + 0.3}]
            }
            if {$k < $diode_fingers} {
                via2 [expr {$xs + $diode_pitch / 2.0}] $y_bar
            }
        }
        set x [expr {$side * ($x_diode + $diode_half + $gap + [half 1 $diode_l])}]
        mos dd_$name sg13_lv_pmos $x $y_diode $diode_w $diode_l 1 bottom "" \
            viasrc 0 viadrn 0 viagate 0
        blanket $x $y_diode $diode_l $diode_w "" [expr {$top - 2.0}]

        # Tie the n-well beside the dummy up to the upper tap strip
        # The upper strip alone is more than 20 um from the diodes' lower ends (LU.a).
        set x [expr {$side * ($x_diode + $diode_half + $gap + 2.0 * [half 1 $diode_l] + 1.0)}]
        tap n $y_bottom [expr {$top - 1.0}] $x column
    }
    set x_bar [expr {$x_diode - $diode_half + 0.15}]
    track $y_bar [expr {$x_da - 0.2}] [expr {-$x_bar}]
    track $y_bar $x_bar $edge
    pin $edge cmc right [expr {$y_bar - 0.15}] [expr {$y_bar + 0.85}]

    # Join each net's tracks in its channel column
    puts "cmfb: channels"
    set columns [list \
        $x_ta [list $y_ta [expr {$y_pair - 0.35}]] \
        $x_tb [list $y_tb [expr {$y_pair + 0.35}]] \
        $x_da [list [expr {$y_pair - 1.05}] $y_bar] \
        $x_cmc [list [expr {$y_pair + 1.05}] $y_bar]]
    foreach {x ys} $columns {
        set ys [lsort -real $ys]
        rect metal2 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
        foreach y $ys {
            via2 $x $y
        }
    }

    select clear
    puts "cmfb: done"
}
