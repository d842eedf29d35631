# Transconductor layout

source [file join [file dirname [file normalize [info script]]] rows.tcl]

namespace eval layout::transconductor {
    namespace import ::layout::rows::*

    # Device sizes, one finger each
    variable pair_w 5.0       ;# 8 fingers a side, cross-quad of 2-finger segments
    variable pair_l 0.2       ;# raises Vgs, which gives the cascode its headroom
    variable cascode_w 12.0   ;# low density keeps Vdsat near 140 mV at ff
    variable cascode_l 0.5
    variable cascode_fingers 12 ;# a side, two segments of six
    variable tail_w 4.0       ;# unit finger shared by every NMOS on vbn
    variable tail_l 4.0
    variable tail_fingers 20  ;# per tail, split over two halves of the row
    variable load_w 9.0       ;# unit finger shared by every PMOS on vbp
    variable load_l 4.0
    variable load_fingers 15
    variable control_w 14.7   ;# two fingers make 0.38 of the cmfb diode
    variable control_l 2.0
    variable diode_w 3.78     ;# at the cascode's current density
    variable diode_l 0.25     ;# Vth step over the cascode's 0.5 um sets the pair's Vds
    variable rs_w 0.97        ;# R_s sets G, so its length moves the corner
    variable rs_l 0.5
    variable rs_segments 20   ;# short segments for their contact slope
    variable rs_pitch 2.1     ;# keeps the EXTBlock of neighbours 0.31 um apart
    variable rq_w 0.8
    variable rq_l 31.0        ;# lifts MD's source about 50 mV above sm

    # Floorplan
    # The rows stack from the vss rail up, and the tail row or the load row
    # with MQ sets the width.
    variable gap 0.6          ;# diffusion break between generator instances
    variable column_clear 1.68 ;# from the tail row's end to the sp and sn columns
}

# Widen a resistor head's Metal2 pad to the minimum area
proc layout::transconductor::pad {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.25}] [expr {$x + 0.185}] [expr {$y + 0.25}]
}

proc layout::draw_transconductor {{cell transconductor} {segment_width ""}} {
    transconductor::draw $cell $segment_width
}

proc layout::transconductor::draw {cell segment_width} {
    foreach name {pair_w pair_l cascode_w cascode_l cascode_fingers tail_w tail_l
            tail_fingers load_w load_l load_fingers control_w control_l diode_w diode_l
            rs_w rs_l rs_segments rs_pitch rq_w rq_l gap column_clear} {
        variable $name
    }

    # Take the floorplan from the sheet's R_s width, so that both variants match
    set segment_w $rs_w
    if {$segment_width ne ""} {
        set segment_w $segment_width
    }

    # Stack the rows from the vss rail up
    set tap_middle [expr {3.0 + $tail_w + 1.35}]
    set y_rs [expr {$tap_middle + 1.45}]
    set y_rq [expr {$y_rs + 1.0 + ($rs_w + $rq_w) / 2.0}]
    set y_low [expr {$y_rq + 1.325 + $pair_w / 2.0}]
    set y_high [expr {$y_low + $pair_w + 1.04}]
    set y_cas [expr {$y_high + $pair_w / 2.0 + 1.585 + $cascode_w / 2.0}]
    set tap_upper [expr {$y_cas + $cascode_w / 2.0 + 1.25}]
    set y_well [expr {$tap_upper + 0.85}]
    set y_top_diffusion [expr {$y_well + 0.9 + max($control_w, $load_w)}]
    set top [expr {$y_top_diffusion + 3.0}]

    # Size the cell around the tail row, the cascode diode and the load row
    set tail_unit [half 1 $tail_l]
    set load_unit [half 1 $load_l]
    set segment_fingers [expr {$cascode_fingers / 2}]
    set tail_end [expr {3.0 * $tail_unit + 2.0 * [half $tail_fingers $tail_l] + 2.0 * $gap}]
    set load_end [expr {[half 4 $control_l] + 2.0 * [half $load_fingers $load_l] + 4.0 * $load_unit + 3.0 * $gap}]
    set cascode_end [expr {4.0 * [half $segment_fingers $cascode_l] + 2.0 * [half 1 $cascode_l] + 2.5 * $gap}]
    set x_sn [expr {$tail_end + $column_clear}]
    set x_vcas [expr {max($x_sn + 3.2 + [half 1 $diode_l], $load_end + 0.53)}]
    set edge [expr {$x_vcas + 2.4}]

    puts "transconductor: drawing $cell"
    start_cell $cell $edge $top

    # Draw the middle taps and the n-well
    tap p [expr {0.5 - $edge}] [expr {$edge - 0.5}] $tap_middle
    tap p [expr {0.5 - $edge}] [expr {$edge - 0.5}] $tap_upper
    rect nwell -$edge $y_well $edge $top

    # Set one channel column for each net that leaves a row
    # The dn and dp columns and the dummies' tie clear the cascode row.
    set x_tie [expr {$cascode_end + 1.45}]
    set x_sp [expr {-$x_sn}]
    set x_inn [expr {$x_sn - 1.0}]
    set x_dn [expr {-$x_tie - 0.75}]
    set x_dp [expr {$x_tie + 0.75}]
    set x_outn [expr {0.6 - $edge}]
    set x_outp [expr {$edge - 0.6}]

    # Place the tail row
    # Each half holds ten fingers of each tail in AABB order, and the right
    # half mirrors the left with sp and sn swapped, so both centroids sit on
    # the centre line. A dummy fills the middle.
    puts "transconductor: tails"
    set y_tail [expr {3.0 + $tail_w / 2.0}]
    set y_vbn [expr {3.0 + $tail_w + 0.22}]
    set tail_cover [coverage $tail_w]
    set tail_half [half $tail_fingers $tail_l]
    set x_tail [expr {$tail_unit + $gap + $tail_half}]
    set x_dummy [expr {$x_tail + $tail_half + $gap + $tail_unit}]
    set y_sp [expr {$y_tail - 0.6}]
    set y_sn [expr {$y_tail + 0.6}]
    foreach side {-1 1} suffix {l r} {
        set x [expr {$side * $x_tail}]
        mos mt_$suffix sg13_lv_nmos $x $y_tail $tail_w $tail_l $tail_fingers top "" \
            conn_gates 1 viasrc 0 viadrn $tail_cover viagate 100
        for {set k 0} {$k <= $tail_fingers} {incr k} {
            set xs [stripe $x $tail_fingers $tail_l $k]
            if {$k % 2} {
                rect metal1 [expr {$xs - 0.13}] 2.0 [expr {$xs + 0.13}] [expr {$y_tail - $tail_w / 2.0 + 0.3}]
            } elseif {($k % 4 == 0) == ($side < 0)} {
                via2 $xs $y_sp
            } else {
                via2 $xs $y_sn
            }
            if {$k < $tail_fingers && $k % 4 == 1} {
                via2 [expr {$xs + ($tail_l + 0.38) / 2.0}] $y_vbn
            }
        }
        set x [expr {$side * $x_dummy}]
        mos dt_$suffix sg13_lv_nmos $x $y_tail $tail_w $tail_l 1 top "" \
            viasrc 0 viadrn 0 viagate 0
        blanket $x $y_tail $tail_l $tail_w 2.0 [expr {$tap_middle + 0.2}]
    }
    mos dt_c sg13_lv_nmos 0.0 $y_tail $tail_w $tail_l 1 top "" \
        viasrc 0 viadrn 0 viagate 0
    blanket 0.0 $y_tail $tail_l $tail_w 2.0 [expr {$tap_middle + 0.2}]
    set tail_left [stripe -$x_tail $tail_fingers $tail_l 0]
    set tail_right [stripe $x_tail $tail_fingers $tail_l $tail_fingers]
    track $y_sp [expr {$x_sp - 0.2}] [expr {$tail_right + 0.15}]
    track $y_sn [expr {$tail_left - 0.15}] [expr {$x_sn + 0.2}]
    track $y_vbn -$edge $edge
    pin $edge vbn left $y_vbn [expr {$y_vbn + 1.0}]
    rect metal3 [expr {$edge - 1.0}] $y_vbn $edge [expr {$y_vbn + 1.0}]

    # Place R_s as a row of short segments across the centre line
    # Each segment keeps its own contacts, since the contacts set the
    # temperature slope of R_s. Links on Metal1 and Metal2 join the heads in
    # series, and the Metal2 also brings each head pad up to the minimum area.
    puts "transconductor: degeneration"
    set x_head [expr {$rs_l / 2.0 + 0.24}]
    for {set i 0} {$i < $rs_segments} {incr i} {
        set x [expr {($i - ($rs_segments - 1) / 2.0) * $rs_pitch}]
        place rs_[expr {$i + 1}] rppd $x $y_rs 90 w $segment_w l $rs_l bar 0 guard 0
        if {$i > 0} {
            rect metal1 [expr {$x - $rs_pitch + $x_head}] [expr {$y_rs - 0.23}] \
                [expr {$x - $x_head}] [expr {$y_rs + 0.23}]
            rect metal2 [expr {$x - $rs_pitch + $x_head - 0.18}] [expr {$y_rs - 0.18}] \
                [expr {$x - $x_head + 0.18}] [expr {$y_rs + 0.18}]
        }
    }
    set x_rs_end [expr {($rs_segments - 1) / 2.0 * $rs_pitch + $x_head}]
    foreach x [list -$x_rs_end $x_rs_end] {
        pad $x $y_rs
        via2 $x $y_rs
    }
    track $y_rs [expr {$x_sp - 0.2}] [expr {0.15 - $x_rs_end}]
    track $y_rs [expr {$x_rs_end - 0.15}] [expr {$x_sn + 0.2}]

    # Bring the midpoint sm up on Metal3 from the centre link
    via2 0.0 $y_rs

    # Place RQ in its own row, from sm on the left to dq on the right
    place rq rppd 0.0 $y_rq 90 w $rq_w l $rq_l bar 0 guard 0
    set x_rq_end [expr {$rq_l / 2.0 + 0.24}]
    foreach x [list -$x_rq_end $x_rq_end] {
        pad $x $y_rq
        via2 $x $y_rq
    }
    rect metal3 -0.15 [expr {$y_rs - 0.15}] 0.15 [expr {$y_rq + 0.15}]
    track $y_rq [expr {-0.15 - $x_rq_end}] 0.15

    # Place the cascode diode beside RQ's far end
    # It sits just above the middle tap strip and spans RQ's row, where its
    # left stripe takes dq and its right stripe leaves on Metal2 for the vcas
    # column. The right stripe is tied to the gate on Metal1, clear of the
    # left stripe, since MD is short.
    set x_md [expr {$x_vcas - 2.0}]
    set y_md [expr {$tap_middle + 1.35 + $diode_w / 2.0}]
    mos md sg13_lv_nmos $x_md $y_md $diode_w $diode_l 1 top "" \
        viasrc 90 viadrn 90 viagate 0
    set y_md_gate [expr {$y_md + $diode_w / 2.0 + 0.22}]
    set x_md_source [stripe $x_md 1 $diode_l 0]
    set x_md_drain [stripe $x_md 1 $diode_l 1]
    rect metal1 [expr {$x_md_drain - 0.13}] [expr {$y_md + $diode_w / 2.0 - 0.2}] \
        [expr {$x_md_drain + 0.13}] [expr {$y_md_gate + 0.08}]
    rect metal1 $x_md [expr {$y_md_gate - 0.08}] [expr {$x_md_drain + 0.13}] [expr {$y_md_gate + 0.08}]
    via2 $x_md_source $y_rq
    track $y_rq [expr {$x_rq_end - 0.15}] [expr {$x_md_source + 0.15}]
    rect metal2 [expr {$x_md_drain - 0.1}] [expr {$y_rq - 0.2}] [expr {$x_vcas + 0.2}] [expr {$y_rq + 0.2}]

    # Place the input cross-quad
    # Lower row ABBA and upper row BAAB, with A = M1 (inp) and B = M2 (inn).
    # A segments take their gate bar on the side that faces the middle track,
    # which serves both rows.
    puts "transconductor: input cross-quad"
    set y_inp [expr {($y_low + $y_high) / 2.0}]
    set y_inn_low [expr {$y_low - $pair_w / 2.0 - 0.22}]
    set y_inn_high [expr {$y_high + $pair_w / 2.0 + 0.22}]
    set pair_cover [coverage $pair_w]
    set x_outer [expr {[half 4 $pair_l] + $gap + [half 2 $pair_l]}]
    set x_dummy [expr {$x_outer + [half 2 $pair_l] + $gap + [half 1 $pair_l]}]
    set pair_tracks {dn -1.05 sp -0.35 sn 0.35 dp 1.05}
    set pair_nets {a {dn sp} b {dp sn}}
    foreach row {low high} y [list $y_low $y_high] centre {b a} outer {a b} {
        foreach segment [list $outer $centre $outer] x [list -$x_outer 0.0 $x_outer] \
                nf {2 4 2} suffix {l c r} {
            if {($segment eq "a") == ($row eq "low")} {
                set gates top
            } else {
                set gates bottom
            }
            mos m${segment}_${row}_$suffix sg13_lv_nmos $x $y $pair_w $pair_l $nf $gates "" \
                conn_gates 1 viasrc $pair_cover viadrn $pair_cover viagate 100
            lassign [dict get $pair_nets $segment] drain source
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? $source : $drain}]
                via2 [stripe $x $nf $pair_l $k] [expr {$y + [dict get $pair_tracks $net]}]
            }
            set y_bar [expr {$gates eq "top" ? $y + $pair_w / 2.0 + 0.22 : $y - $pair_w / 2.0 - 0.22}]
            for {set k 0} {$k < $nf} {incr k} {
                via2 [expr {[stripe $x $nf $pair_l $k] + ($pair_l + 0.38) / 2.0}] $y_bar
            }
        }
        set x_left [expr {[stripe -$x_outer 2 $pair_l 0] - 0.15}]
        set x_right [expr {[stripe $x_outer 2 $pair_l 2] + 0.15}]
        track [expr {$y - 1.05}] [expr {$x_dn - 0.2}] $x_right
        track [expr {$y - 0.35}] [expr {$x_sp - 0.2}] $x_right
        track [expr {$y + 0.35}] $x_left [expr {$x_sn + 0.2}]
        track [expr {$y + 1.05}] $x_left [expr {$x_dp + 0.2}]
        foreach side {-1 1} suffix {l r} {
            set x [expr {$side * $x_dummy}]
            mos dp_${row}_$suffix sg13_lv_nmos $x $y $pair_w $pair_l 1 top "" \
                viasrc 0 viadrn 0 viagate 0
            blanket $x $y $pair_l $pair_w
            rect metal1 [expr {$side * ($x_dummy + [half 1 $pair_l])}] [expr {$y - 0.2}] \
                [expr {$side * ($x_tie + 0.25)}] [expr {$y + 0.2}]
        }
    }
    track $y_inp -$edge [expr {$x_outer + 1.0}] 0.9
    track $y_inn_low -2.0 [expr {$x_inn + 0.2}]
    track $y_inn_high [expr {-$x_outer - 1.0}] $edge
    pin $edge inp left [expr {$y_inp - 0.5}] [expr {$y_inp + 0.5}]
    pin $edge inn right [expr {$y_inn_high - 0.5}] [expr {$y_inn_high + 0.5}]

    # Place the cascodes
    # Segments run A B A B from the left with A = MK1 (outn) and B = MK2
    # (outp), so the row is its own mirror image with the nets swapped and
    # both outputs see the same stripes. The drains are the odd stripes, so
    # each segment ends in source stripes, and a gate bar on either side keeps
    # vcas as close to outn as to outp.
    puts "transconductor: cascodes"
    set y_vcas [expr {$y_cas + $cascode_w / 2.0 + 0.22}]
    set y_vcas_low [expr {$y_cas - $cascode_w / 2.0 - 0.22}]
    set cascode_cover [coverage $cascode_w]
    set cascode_half [half $segment_fingers $cascode_l]
    set x_inner [expr {$gap / 2.0 + $cascode_half}]
    set x_outer [expr {$x_inner + 2.0 * $cascode_half + $gap}]
    set x_dummy [expr {$x_outer + $cascode_half + $gap + [half 1 $cascode_l]}]
    set cascode_tracks {outn -2.1 dn -0.7 dp 0.7 outp 2.1}
    set cascode_nets {a {outn dn} b {outp dp}}
    foreach segment {a b a b} x [list -$x_outer -$x_inner $x_inner $x_outer] suffix {1 2 3 4} {
        mos mk_$suffix sg13_lv_nmos $x $y_cas $cascode_w $cascode_l $segment_fingers both "" \
            conn_gates 1 viasrc $cascode_cover viadrn $cascode_cover viagate 100
        lassign [dict get $cascode_nets $segment] drain source
        for {set k 0} {$k <= $segment_fingers} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            via2 [stripe $x $segment_fingers $cascode_l $k] [expr {$y_cas + [dict get $cascode_tracks $net]}]
        }
        for {set k 0} {$k < $segment_fingers} {incr k} {
            set xf [expr {[stripe $x $segment_fingers $cascode_l $k] + ($cascode_l + 0.38) / 2.0}]
            via2 $xf $y_vcas
            via2 $xf $y_vcas_low
        }
    }
    set x_last [expr {[stripe $x_outer $segment_fingers $cascode_l $segment_fingers] + 0.15}]
    set x_drain [expr {[stripe $x_inner $segment_fingers $cascode_l [expr {$segment_fingers - 1}]] + 0.15}]
    track [expr {$y_cas - 2.1}] [expr {$x_outn - 0.2}] $x_drain
    track [expr {$y_cas - 0.7}] [expr {$x_dn - 0.2}] $x_last
    track [expr {$y_cas + 0.7}] -$x_last [expr {$x_dp + 0.2}]
    track [expr {$y_cas + 2.1}] [expr {-$x_drain}] [expr {$x_outp + 0.2}]
    track $y_vcas -$x_last $x_last
    track $y_vcas_low -$x_last $x_last

    # Run vcas out on Metal2 over the tap strip
    # The wire spans both halves and keeps off Metal3, so that outn and outp
    # see as little of it as each other.
    set y_bias $tap_upper
    foreach side {-1 1} {
        set x [expr {$side * ($x_last - 0.15)}]
        rect metal3 [expr {$x - 0.15}] $y_vcas [expr {$x + 0.15}] [expr {$y_bias + 0.15}]
        via2 $x $y_bias
    }
    rect metal2 [expr {-0.2 - $x_vcas}] [expr {$y_bias - 0.2}] [expr {$x_vcas + 0.2}] [expr {$y_bias + 0.2}]
    foreach side {-1 1} suffix {l r} {
        set x [expr {$side * $x_dummy}]
        mos dk_$suffix sg13_lv_nmos $x $y_cas $cascode_w $cascode_l 1 top "" \
            viasrc 0 viadrn 0 viagate 0
        blanket $x $y_cas $cascode_l $cascode_w
        rect metal1 [expr {$side * ($x_dummy + [half 1 $cascode_l])}] [expr {$y_cas - 0.2}] \
            [expr {$side * ($x_tie + 0.25)}] [expr {$y_cas + 0.2}]
    }

    # Set the output pins where both columns come out the same length
    set y_out [expr {$y_cas - 0.9}]
    pin $edge outn left [expr {$y_out - 0.5}] [expr {$y_out + 0.5}]
    pin $edge outp right [expr {$y_out - 0.5}] [expr {$y_out + 0.5}]

    # Tie the inner dummies to the upper tap strip
    foreach side {-1 1} {
        rect metal1 [expr {$side * ($x_tie - 0.25)}] [expr {$y_low - 0.2}] \
            [expr {$side * ($x_tie + 0.25)}] [expr {$tap_upper + 0.2}]
    }

    # Place the loads
    # MF_L holds seven outn and eight outp fingers, MF_R is its mirror with
    # the nets swapped. MC sits between them with vdd on its outer stripes,
    # so MC1 and MC2 each drain into one inner stripe.
    puts "transconductor: loads"
    set y_load [expr {$y_top_diffusion - $load_w / 2.0}]
    set y_control [expr {$y_top_diffusion - $control_w / 2.0}]
    set y_vbp [expr {$y_top_diffusion - $load_w - 0.22}]
    set y_cmc [expr {$y_top_diffusion - $control_w - 0.22}]
    set y_load_outn [expr {$y_load - 0.6}]
    set y_load_outp [expr {$y_load + 0.6}]
    set load_cover [coverage $load_w]
    set control_cover [coverage $control_w]
    set control_half [half 4 $control_l]
    set load_half [half $load_fingers $load_l]
    set x_load [expr {$control_half + $gap + $load_half}]
    set x_dummy [expr {$x_load + $load_half + $gap + $load_unit}]
    set load_pitch [expr {$load_l + 0.38}]
    foreach side {-1 1} suffix {l r} orient {"" h} {
        set x [expr {$side * $x_load}]
        mos mf_$suffix sg13_lv_pmos $x $y_load $load_w $load_l $load_fingers bottom $orient \
            conn_gates 1 viasrc 0 viadrn $load_cover viagate 100
        for {set k 0} {$k <= $load_fingers} {incr k} {
            set xs [expr {$x - $side * ($k - $load_fingers / 2.0) * $load_pitch}]
            if {$k % 2} {
                rect metal1 [expr {$xs - 0.13}] [expr {$y_top_diffusion - 0.3}] [expr {$xs + 0.13}] [expr {$top - 2.0}]
            } elseif {($k % 4 == 0) == ($side < 0)} {
                via2 $xs $y_load_outn
            } else {
                via2 $xs $y_load_outp
            }
            if {$k < $load_fingers && $k % 4 == 1} {
                via2 [expr {$xs - $side * $load_pitch / 2.0}] $y_vbp
            }
        }
        set x [expr {$side * $x_dummy}]
        mos df_$suffix sg13_lv_pmos $x $y_load $load_w $load_l 1 bottom "" \
            viasrc 0 viadrn 0 viagate 0
        blanket $x $y_load $load_l $load_w "" [expr {$top - 2.0}]
    }
    mos mc sg13_lv_pmos 0.0 $y_control $control_w $control_l 4 bottom "" \
        conn_gates 1 viasrc $control_cover viadrn 0 viagate 100
    for {set k 0} {$k <= 4} {incr k} {
        set xs [stripe 0.0 4 $control_l $k]
        switch $k {
            1 {via2 $xs $y_load_outn}
            3 {via2 $xs $y_load_outp}
            default {
                rect metal1 [expr {$xs - 0.13}] [expr {$y_top_diffusion - 0.3}] [expr {$xs + 0.13}] [expr {$top - 2.0}]
            }
        }
        if {$k < 4} {
            via2 [expr {$xs + ($control_l + 0.38) / 2.0}] $y_cmc
        }
    }
    set load_left [expr {-$x_load - $load_half}]
    track $y_load_outn [expr {$x_outn - 0.2}] [expr {-$load_left}]
    track $y_load_outp $load_left [expr {$x_outp + 0.2}]
    track $y_vbp -$edge $edge
    track $y_cmc -$edge $edge
    pin $edge vbp left [expr {$y_vbp - 0.15}] [expr {$y_vbp + 0.85}]
    rect metal3 [expr {$edge - 1.0}] [expr {$y_vbp - 0.15}] $edge [expr {$y_vbp + 0.85}]
    pin $edge cmc left [expr {$y_cmc - 0.85}] [expr {$y_cmc + 0.15}]
    rect metal3 [expr {$edge - 1.0}] [expr {$y_cmc - 0.85}] $edge [expr {$y_cmc + 0.15}]

    # Place the cascode bias source beyond the right dummy
    # MQ is flipped so that its drain stripe faces the vcas column.
    set x_mq [expr {$x_dummy + 2.0 * $load_unit + $gap}]
    mos mq sg13_lv_pmos $x_mq $y_load $load_w $load_l 1 bottom h \
        viasrc 0 viadrn $load_cover viagate 100
    set x_mq_drain [expr {$x_mq + $load_pitch / 2.0}]
    set x_mq_source [expr {$x_mq - $load_pitch / 2.0}]
    rect metal1 [expr {$x_mq_source - 0.13}] [expr {$y_top_diffusion - 0.3}] \
        [expr {$x_mq_source + 0.13}] [expr {$top - 2.0}]
    via2 $x_mq $y_vbp
    set y_mq [expr {$y_top_diffusion - $load_w + 0.7}]
    via2 $x_mq_drain $y_mq
    track $y_mq [expr {$x_mq_drain - 0.15}] [expr {$x_vcas + 0.2}]

    # Join each net's tracks in its channel column
    puts "transconductor: channels"
    set columns [list \
        $x_sp [list $y_sp $y_rs [expr {$y_low - 0.35}] [expr {$y_high - 0.35}]] \
        $x_sn [list $y_sn $y_rs [expr {$y_low + 0.35}] [expr {$y_high + 0.35}]] \
        $x_dn [list [expr {$y_low - 1.05}] [expr {$y_high - 1.05}] [expr {$y_cas - 0.7}]] \
        $x_dp [list [expr {$y_low + 1.05}] [expr {$y_high + 1.05}] [expr {$y_cas + 0.7}]] \
        $x_outn [list [expr {$y_cas - 2.1}] $y_out $y_load_outn] \
        $x_outp [list [expr {$y_cas + 2.1}] $y_out $y_load_outp] \
        $x_vcas [list $y_rq $y_bias $y_mq] \
        $x_inn [list $y_inn_low $y_inn_high]]
    foreach {x ys} $columns {
        set ys [lsort -real $ys]
        rect metal2 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
        foreach y $ys {
            if {$x != $x_vcas || $y == $y_mq} {
                via2 $x $y
            }
        }
    }

    select clear
    puts "transconductor: done"
}
