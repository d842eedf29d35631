# Trim bank layout

namespace eval layout {}
namespace eval layout::trim_bank {
    # Capacitor sides, which the whole floorplan follows
    # Keep both on the 0.01 um grid, so that every derived edge lands on the
    # 5 nm grid.
    variable unit_side 6.97      ;# unit of the binary bits, about 74 fF
    variable fixed_side 34.6     ;# C_f, about 1.80 pF a side

    # Clearances around the capacitors
    variable plate_margin 0.6    ;# bottom plate past the MIM, as the generator draws it
    variable unit_gap_x 1.8      ;# between unit MIMs, leaves 0.6 um between bottom plates
    variable unit_gap_y 2.3      ;# also holds the tab below each unit
    variable left_margin 5.53    ;# from the left edge to the fixed bottom plates
    variable ring_gap 3.85       ;# from the fixed bottom plates to the dummy ring
    variable bottom_gap 1.33     ;# from the vss rail to the dummy ring
    variable top_gap 1.37        ;# from the dummy ring to the vdd rail
    variable collector_gap 0.67  ;# from the dummy ring to the first collector

    # Columns right of the collectors, from the first collector
    variable switch_offset 10.2
    variable spine_offset 12.7
    variable nmos_offset 14.7
    variable pmos_offset 18.3
    variable tie_offset 20.3
    variable edge_offset 21.8

    # Rails
    variable rail_height 2.5
}

# Derive the unit pitch, the array origin and every column from the capacitor sides
# Column and row 0 of the array are the dummy ring.
proc layout::trim_bank::floorplan {} {
    foreach name {unit_side fixed_side plate_margin unit_gap_x unit_gap_y left_margin
            ring_gap bottom_gap top_gap collector_gap switch_offset spine_offset
            nmos_offset pmos_offset tie_offset edge_offset rail_height} {
        variable $name
    }
    foreach name {unit_half plate_half pitch_x pitch_y array_x array_y fixed_x fixed_half
            collector_x switch_x spine_x nmos_x pmos_x tie_x right_edge top_rail_y} {
        variable $name
    }

    # Unit array
    set unit_half [expr {$unit_side / 2.0}]
    set plate_half [expr {$unit_half + $plate_margin}]
    set pitch_x [expr {$unit_side + $unit_gap_x}]
    set pitch_y [expr {$unit_side + $unit_gap_y}]

    # Fixed capacitors left of the array, then the array
    set fixed_half [expr {$fixed_side / 2.0 + $plate_margin}]
    set fixed_x [expr {$left_margin + $fixed_half}]
    set array_x [expr {$fixed_x + $fixed_half + $ring_gap + $plate_half}]
    set array_y [expr {$rail_height + $bottom_gap + $plate_half}]

    # Collectors, switches, substrate spine, inverters and n-well tie right of the array
    set collector_x [expr {$array_x + 9 * $pitch_x + $plate_half + $collector_gap}]
    set switch_x [expr {$collector_x + $switch_offset}]
    set spine_x [expr {$collector_x + $spine_offset}]
    set nmos_x [expr {$collector_x + $nmos_offset}]
    set pmos_x [expr {$collector_x + $pmos_offset}]
    set tie_x [expr {$collector_x + $tie_offset}]
    set right_edge [expr {$collector_x + $edge_offset}]
    set top_rail_y [expr {$array_y + 9 * $pitch_y + $plate_half + $top_gap}]
}

# Paint one rectangle, coordinates in um snapped to the 5 nm grid
proc layout::trim_bank::rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }
    box {*}$coords
    paint $layer
}

# Place a generated cell with its origin at (x, y)
proc layout::trim_bank::place {cell name x y {orientation 0}} {
    box 0 0 0 0
    set instance [getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    identify $name
    return $instance
}

# Paint a pin shape and make its label a port
proc layout::trim_bank::pin {name layer x1 y1 x2 y2 index {paint_layer ""}} {
    if {$paint_layer eq ""} {
        set paint_layer $layer
    }
    rect $paint_layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Stack vias from Metal1 (or higher) up to Metal4 on a 0.2 um cut with 0.4 um pads
proc layout::trim_bank::stack {x y from to} {
    set vias {via1 via2 via3 via4}
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc layout::trim_bank::column_x {column} {
    variable pitch_x
    variable array_x
    return [expr {$array_x + $column * $pitch_x}]
}

proc layout::trim_bank::row_y {row} {
    variable pitch_y
    variable array_y
    return [expr {$array_y + $row * $pitch_y}]
}

# Switch slot s holds bit s/2, p side on even slots
proc layout::trim_bank::slot_y {slot} {
    variable pitch_y
    variable array_y
    return [expr {$array_y + ($slot - 0.5) * $pitch_y}]
}

# Height of a bottom-plate track in its row
# A row holds one bit, so its two tracks couple only p to n of that bit, in
# proportion to the bit's units. The bottom row's four tracks keep 1.8 um apart.
proc layout::trim_bank::track_y {net row} {
    set side [expr {$net % 2}]
    if {$row == 1} {
        set offset [expr {$net < 2 ? 0.9 + 1.8 * $side : -2.7 + 1.8 * $side}]
    } else {
        set offset [expr {-1.35 + 2.7 * $side}]
    }
    return [expr {[row_y $row] + $offset}]
}

# Collectors in pairs of one bit, 2.2 um from bit to bit
proc layout::trim_bank::collector {net} {
    variable collector_x
    return [expr {$collector_x + 2.2 * ($net / 2) + 1.0 * ($net % 2)}]
}

# Assign every unit of the array to a bit or to the dummies
# Columns alternate p n n p p n n p so that both sides share one centroid.
# Each row holds a single bit, so no bottom-plate track runs beside another
# bit's: rows 2 to 8 take bits 4 4 3 2 3 4 4 about the centre row, and the
# bottom row, next to the small bits' switches, takes bit 1 in the inner
# columns, bit 0 in the right outer column and the odd unit left over by 31
# as a dummy in the left, next to the ring.
proc layout::trim_bank::unit_map {} {
    set row_bits {4 4 3 2 3 4 4}
    set map [dict create]
    for {set column 0} {$column < 10} {incr column} {
        for {set row 0} {$row < 10} {incr row} {
            dict set map $column,$row dummy
        }
    }
    foreach {side columns} {p {1 4 5 8} n {2 3 6 7}} {
        for {set row 2} {$row <= 8} {incr row} {
            foreach column $columns {
                dict set map $column,$row [list $side [lindex $row_bits [expr {$row - 2}]]]
            }
        }
        lassign $columns outer_left inner_1 inner_2 outer_right
        dict set map $inner_1,1 [list $side 1]
        dict set map $inner_2,1 [list $side 1]
        dict set map $outer_right,1 [list $side 0]
    }
    return $map
}

proc layout::trim_bank::net_index {side bit} {
    return [expr {2 * $bit + ($side eq "n" ? 1 : 0)}]
}

# Rows that hold units of a bottom-plate net
proc layout::trim_bank::net_rows {net} {
    set rows {}
    dict for {slot role} [unit_map] {
        if {$role ne "dummy" && [net_index {*}$role] == $net} {
            lappend rows [lindex [split $slot ,] 1]
        }
    }
    return [lsort -integer -unique $rows]
}

# Paint one ring over the dummy units' plates, reaching half a plate out from each centre
proc layout::trim_bank::dummy_ring {layer half} {
    set left [expr {[column_x 0] - $half}]
    set right [expr {[column_x 9] + $half}]
    set bottom [expr {[row_y 0] - $half}]
    set top [expr {[row_y 9] + $half}]
    rect $layer $left $bottom $right [expr {[row_y 0] + $half}]
    rect $layer $left [expr {[row_y 9] - $half}] $right $top
    rect $layer $left $bottom [expr {[column_x 0] + $half}] $top
    rect $layer [expr {[column_x 9] - $half}] $bottom $right $top

    # Take in the spare p and n slots in row 1 of columns 1 and 2
    rect $layer $left [expr {[row_y 1] - $half}] [expr {[column_x 2] + $half}] [expr {[row_y 1] + $half}]
    rect $layer [expr {[column_x 1] - $half}] [row_y 0] [expr {[column_x 2] + $half}] [row_y 1]
}

# Draw the unit array, its ring of dummies and the fixed capacitors
proc layout::trim_bank::draw_capacitors {} {
    variable unit_side
    variable unit_half
    variable plate_half
    variable fixed_side
    variable fixed_x
    variable fixed_half

    puts "trim_bank: placing 100 unit capacitors"
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim unit_template w $unit_side l $unit_side doports 0
    set unit_cell [instance list celldef unit_template]
    select cell unit_template
    delete
    set map [unit_map]
    set tracks [dict create]

    # Place the units and hang each real unit's bottom plate on its track
    for {set column 0} {$column < 10} {incr column} {
        for {set row 0} {$row < 10} {incr row} {
            set x [column_x $column]
            set y [row_y $row]
            place $unit_cell unit_${column}_$row $x $y
            set role [dict get $map $column,$row]
            if {$role eq "dummy"} {
                continue
            }
            set net [net_index {*}$role]
            set track_y [track_y $net $row]

            # Tab keeps Via4 0.83 um off the MIM edge
            set tab_y [expr {$y - $unit_half}]
            rect m5 [expr {$x - 0.3}] [expr {$tab_y - 1.13}] [expr {$x + 0.3}] [expr {$tab_y - 0.53}]
            rect via4 [expr {$x - 0.1}] [expr {$tab_y - 1.03}] [expr {$x + 0.1}] [expr {$tab_y - 0.83}]
            rect m4 [expr {$x - 0.15}] [expr {$tab_y - 1.08}] [expr {$x + 0.15}] [expr {$track_y + 0.15}]
            rect via3 [expr {$x - 0.1}] [expr {$track_y - 0.1}] [expr {$x + 0.1}] [expr {$track_y + 0.1}]

            # Remember the leftmost unit of each track
            set key $net,$row
            if {![dict exists $tracks $key] || [dict get $tracks $key] > $x} {
                dict set tracks $key $x
            }
        }
    }

    # Run each track to its collector
    dict for {key start} $tracks {
        lassign [split $key ,] net row
        set track_y [track_y $net $row]
        rect m3 [expr {$start - 0.15}] [expr {$track_y - 0.15}] [expr {[collector $net] + 0.15}] [expr {$track_y + 0.15}]
        rect via3 [expr {[collector $net] - 0.1}] [expr {$track_y - 0.1}] [expr {[collector $net] + 0.1}] [expr {$track_y + 0.1}]
    }

    # Strap the top plates of each real column
    foreach column {1 2 3 4 5 6 7 8} {
        set first [expr {$column <= 2 ? 2 : 1}]
        set last 8
        set x [column_x $column]
        rect m6 [expr {$x - 0.82}] [row_y $first] [expr {$x + 0.82}] [row_y $last]
    }

    # Join the dummy bottom plates on Metal5 and the top plates on TopMetal1
    dummy_ring m5 $plate_half
    dummy_ring m6 [expr {$unit_half - 0.2}]

    # Tie both ring plates down to the vss rail through narrow tabs
    # Narrow tabs keep the ring's bottom row under the 10 um wide-metal width.
    foreach column {0 3 6 9} {
        set x [column_x $column]
        rect m5 [expr {$x - 1.0}] 0.4 [expr {$x + 1.0}] [expr {[row_y 0] - $unit_half - 0.43}]
        rect m6 [expr {$x - 1.0}] 1.5 [expr {$x + 1.0}] [row_y 0]
        rect via5 [expr {$x - 0.31}] 2.0 [expr {$x + 0.31}] 2.62
        foreach offset {-0.5 0.5} {
            set cut_x [expr {$x + $offset}]
            rect via2 [expr {$cut_x - 0.3}] 0.6 [expr {$cut_x + 0.3}] 1.2
            rect via3 [expr {$cut_x - 0.3}] 0.6 [expr {$cut_x + 0.3}] 1.2
            rect via4 [expr {$cut_x - 0.3}] 0.6 [expr {$cut_x + 0.3}] 1.2
        }
    }

    # Place the fixed capacitors as mirror images about the array centre
    puts "trim_bank: placing the fixed capacitors"
    set middle [expr {([row_y 0] + [row_y 9]) / 2.0}]
    set fixed_p_y [expr {$middle + 0.5 + $fixed_half}]
    set fixed_n_y [expr {$middle - 0.5 - $fixed_half}]
    # Raise the generator's 30 um limit on a side to MIM.g of the layout rules,
    # 5625 um2 a device, or it quietly draws a 30 um square.
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim fixed_template w $fixed_side l $fixed_side \
        wmax 75.0 lmax 75.0 doports 0
    set fixed_cell [instance list celldef fixed_template]
    select cell fixed_template
    delete
    place $fixed_cell CFp $fixed_x $fixed_p_y
    place $fixed_cell CFn $fixed_x $fixed_n_y

    # Bridge the fixed bottom plates to the ring a third of a side off their centres
    set fixed_right [expr {$fixed_x + $fixed_half}]
    set ring_left [expr {[column_x 0] - $plate_half}]
    set third [expr {$fixed_side / 3.0}]
    foreach y [list [expr {$fixed_p_y + $third}] [expr {$fixed_n_y - $third}]] {
        rect m5 [expr {$fixed_right - 0.5}] [expr {$y - 1.0}] [expr {$ring_left + 0.5}] [expr {$y + 1.0}]
    }

    # Gather each side's top plates on TopMetal2 and drop onto its fixed plate
    # The gathering row must cross the fixed MIM with room for the TopVia2
    # cuts, which a much smaller C_f would no longer give.
    set sixth [expr {$fixed_side / 6.0}]
    foreach {side row columns y_fixed} [list p 7 {1 4 5 8} $fixed_p_y n 2 {2 3 6 7} $fixed_n_y] {
        set y [row_y $row]
        if {abs($y - $y_fixed) > $fixed_side / 2.0 - 1.5} {
            error "trim_bank: row $row misses the fixed $side plate, move the gathering row"
        }
        rect m7 [expr {$fixed_x - 2.0 * $sixth - 2.0}] [expr {$y - 1.2}] [expr {[column_x 8] + 1.2}] [expr {$y + 1.2}]
        foreach column $columns {
            set x [column_x $column]
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        }
        foreach step {-2 -1 0 1 2} {
            set x [expr {$fixed_x + $step * $sixth}]
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        }
    }
    return [list $fixed_p_y $fixed_n_y]
}

# Draw the bottom-plate collectors and the ten switches
proc layout::trim_bank::draw_switches {} {
    variable switch_x
    variable spine_x
    variable rail_height

    puts "trim_bank: placing the bit switches"
    set sizes {0 {0.5 1} 1 {1.0 1} 2 {2.0 1} 3 {2.0 2} 4 {2.0 4}}
    dict for {bit size} $sizes {
        lassign $size width fingers
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_nmos switch_template_$bit w $width l 0.13 nf $fingers \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0 doports 0
        set cell [instance list celldef switch_template_$bit]
        select cell switch_template_$bit
        delete

        # Finger positions of the generated device, source and drain alternate
        set centre -0.095
        set stripe_low [expr {$centre - $width / 2.0 + 0.07}]
        set stripe_high [expr {$centre + $width / 2.0 - 0.07}]
        set gate_low [expr {$centre + $width / 2.0 + 0.14}]
        set gate_high [expr {$gate_low + 0.16}]
        set drains {}
        set sources {}
        for {set j 0} {$j <= $fingers} {incr j} {
            set x [expr {(-$fingers / 2.0 + $j) * 0.51}]
            if {$j % 2 == 0} {lappend drains $x} else {lappend sources $x}
        }
        set gate_edge [expr {($fingers / 2.0 - 0.5) * 0.51 + 0.13}]

        # Mirror the n switch so that both gates face each other
        foreach side {p n} sign {1 -1} orientation {0 v} {
            set net [net_index $side $bit]
            set slot $net
            set y [slot_y $slot]
            place $cell MS${bit}$side $switch_x $y $orientation

            # Join the drains on Metal3 and reach the collector
            set bar_y [expr {$y + $sign * $centre}]
            set pad_low [expr {$y + $sign * ($sign > 0 ? $stripe_low : $stripe_high)}]
            set pad_high [expr {$y + $sign * ($sign > 0 ? $stripe_high : $stripe_low)}]
            foreach x $drains {
                set x [expr {$switch_x + $x}]

                # Widen the drain pad, which is under the Metal2 area rule on the 0.5 um switch
                rect m2 [expr {$x - 0.2}] $pad_low [expr {$x + 0.2}] $pad_high
                rect via2 [expr {$x - 0.1}] [expr {$bar_y - 0.1}] [expr {$x + 0.1}] [expr {$bar_y + 0.1}]
            }
            set collector_x [collector $net]
            set bar_left [expr {min($collector_x, $switch_x + [lindex $drains 0])}]
            rect m3 [expr {$bar_left - 0.15}] [expr {$bar_y - 0.15}] \
                [expr {$switch_x + [lindex $drains end] + 0.15}] [expr {$bar_y + 0.15}]
            rect via3 [expr {$collector_x - 0.1}] [expr {$bar_y - 0.1}] [expr {$collector_x + 0.1}] [expr {$bar_y + 0.1}]

            # Run the collector over every track of its net
            set low $bar_y
            set high $bar_y
            foreach row [net_rows $net] {
                set track_y [track_y $net $row]
                if {$track_y < $low} {set low $track_y}
                if {$track_y > $high} {set high $track_y}
            }
            rect m4 [expr {$collector_x - 0.15}] [expr {$low - 0.15}] [expr {$collector_x + 0.15}] [expr {$high + 0.15}]

            # Tie the sources to a vss bar outside the gate side
            if {$side eq "p"} {
                set vss_y [expr {$bit == 0 ? $rail_height - 0.5 : [row_y [expr {2 * $bit - 1}]]}]
                set stripe_end [expr {$y + $stripe_low}]
            } else {
                set vss_y [row_y [expr {2 * $bit + 1}]]
                set stripe_end [expr {$y - $stripe_low}]
            }
            foreach x $sources {
                set x [expr {$switch_x + $x}]
                rect m1 [expr {$x - 0.13}] [expr {min($vss_y, $stripe_end)}] [expr {$x + 0.13}] [expr {max($vss_y, $stripe_end)}]
            }
            if {$bit > 0 || $side eq "n"} {
                set first [expr {$switch_x + [lindex $sources 0] - 0.13}]
                rect m1 $first [expr {$vss_y - 0.2}] $spine_x [expr {$vss_y + 0.2}]
            }

            # Join the gate contacts
            if {$side eq "p"} {
                rect m1 [expr {$switch_x - $gate_edge}] [expr {$y + $gate_low}] [expr {$switch_x + $gate_edge}] [expr {$y + $gate_high}]
            } else {
                rect m1 [expr {$switch_x - $gate_edge}] [expr {$y - $gate_high}] [expr {$switch_x + $gate_edge}] [expr {$y - $gate_low}]
            }
        }

        # Run the shared gate between the two switches of the bit
        set low [expr {[slot_y [expr {2 * $bit}]] + $gate_low}]
        set high [expr {[slot_y [expr {2 * $bit + 1}]] - $gate_low}]
        rect m1 [expr {$switch_x - 0.13}] $low [expr {$switch_x + 0.13}] $high
        stack $switch_x [row_y [expr {2 * $bit}]] 1 3
    }
}

# Draw the two inverters of each bit between the substrate spine and the n-well tie
proc layout::trim_bank::draw_inverters {} {
    variable switch_x
    variable spine_x
    variable nmos_x
    variable pmos_x
    variable tie_x
    variable right_edge

    puts "trim_bank: placing the bit inverters"
    foreach {name generator width} {nmos sg13g2::sg13_lv_nmos 0.3 pmos sg13g2::sg13_lv_pmos 0.6} {
        box 0 0 0 0
        magic::gencell $generator ${name}_template w $width l 0.13 nf 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
        set cells($name) [instance list celldef ${name}_template]
        select cell ${name}_template
        delete
    }

    # Output and input via columns between the two devices
    set output_x [expr {$nmos_x + 1.0}]
    set middle_x [expr {$nmos_x + 1.8}]
    set input_x [expr {$nmos_x + 2.6}]

    for {set bit 0} {$bit < 5} {incr bit} {
        foreach stage {buffer input} slot [list [expr {2 * $bit}] [expr {2 * $bit + 1}]] {
            set y [slot_y $slot]
            set prefix [expr {$stage eq "input" ? "MI" : "MB"}]

            # Flip the nmos so that its source faces the substrate spine
            # The pmos sits 0.15 um lower so that both gate contacts line up.
            place $cells(nmos) ${prefix}N$bit $nmos_x $y h
            place $cells(pmos) ${prefix}P$bit $pmos_x [expr {$y - 0.15}]

            # Join the drains and the gates
            rect m1 [expr {$nmos_x + 0.125}] [expr {$y - 0.175}] [expr {$pmos_x - 0.125}] [expr {$y - 0.015}]
            rect m1 [expr {$nmos_x - 0.13}] [expr {$y + 0.195}] [expr {$pmos_x + 0.13}] [expr {$y + 0.355}]

            # Tie the sources to the spines
            rect m1 $spine_x [expr {$y - 0.175}] [expr {$nmos_x - 0.125}] [expr {$y - 0.015}]
            rect m1 [expr {$pmos_x + 0.125}] [expr {$y - 0.175}] $tie_x [expr {$y - 0.015}]

            if {$stage eq "buffer"} {
                # Take the switch gate up to the even row and over to the switches
                set row_centre [row_y [expr {2 * $bit}]]
                rect m1 [expr {$output_x - 0.2}] [expr {$y - 0.415}] [expr {$output_x + 0.2}] [expr {$y - 0.015}]
                stack $output_x [expr {$y - 0.215}] 1 3
                rect m3 [expr {$output_x - 0.15}] [expr {$y - 0.215}] [expr {$output_x + 0.15}] [expr {$row_centre + 0.15}]
                rect m3 [expr {$switch_x - 0.15}] [expr {$row_centre - 0.15}] [expr {$output_x + 0.15}] [expr {$row_centre + 0.15}]

                # Land the inverted bit on the buffer gate
                rect m1 [expr {$middle_x - 0.2}] [expr {$y + 0.195}] [expr {$middle_x + 0.2}] [expr {$y + 0.595}]
                stack $middle_x [expr {$y + 0.395}] 1 3
            } else {
                # Drop the inverted bit to the buffer below
                set below [slot_y [expr {2 * $bit}]]
                rect m1 [expr {$middle_x - 0.2}] [expr {$y - 0.415}] [expr {$middle_x + 0.2}] [expr {$y - 0.015}]
                stack $middle_x [expr {$y - 0.215}] 1 3
                rect m3 [expr {$middle_x - 0.15}] [expr {$below + 0.395}] [expr {$middle_x + 0.15}] [expr {$y - 0.215}]

                # Bring the trim bit in from the right edge
                rect m1 [expr {$input_x - 0.2}] [expr {$y + 0.195}] [expr {$input_x + 0.2}] [expr {$y + 0.595}]
                stack $input_x [expr {$y + 0.395}] 1 3
                pin t$bit m3 [expr {$input_x - 0.15}] [expr {$y + 0.245}] $right_edge [expr {$y + 0.545}] [expr {3 + $bit}]
            }
        }
    }
}

# Draw the substrate spine, the n-well with its tie, and the rails
proc layout::trim_bank::draw_supplies {} {
    variable spine_x
    variable pmos_x
    variable tie_x
    variable right_edge
    variable rail_height
    variable top_rail_y

    puts "trim_bank: drawing the supplies"

    # Substrate spine from the vss rail to the top vss bar
    set spine_top [expr {[row_y 9] + 0.2}]
    rect psd [expr {$spine_x - 0.37}] 0.33 [expr {$spine_x + 0.37}] [expr {$spine_top + 0.07}]
    rect psc [expr {$spine_x - 0.3}] 0.4 [expr {$spine_x + 0.3}] $spine_top
    rect m1 [expr {$spine_x - 0.3}] 0.4 [expr {$spine_x + 0.3}] $spine_top

    # N-well over the pmos column with its tie strip up to the vdd rail
    set well_low [expr {[slot_y 0] - 1.2}]
    set well_high [expr {[slot_y 9] + 1.2}]
    rect nwell [expr {$pmos_x - 0.8}] $well_low [expr {$tie_x + 0.8}] $well_high
    set tie_low [expr {$rail_height + 0.5}]
    rect nsd [expr {$tie_x - 0.37}] [expr {$tie_low - 0.07}] [expr {$tie_x + 0.37}] [expr {$well_high - 0.43}]
    rect nsc [expr {$tie_x - 0.3}] $tie_low [expr {$tie_x + 0.3}] [expr {$well_high - 0.5}]
    rect m1 [expr {$tie_x - 0.3}] $tie_low [expr {$tie_x + 0.3}] [expr {$top_rail_y + 0.5}]

    # Rails on Metal1 and Metal2 along the bottom and top edges
    # The cuts stop short of the outer edge, which carries the labels on bare Metal1.
    set top_edge [expr {$top_rail_y + $rail_height}]
    foreach layer {m1 m2} {
        rect $layer 0 0 $right_edge $rail_height
        rect $layer 0 $top_rail_y $right_edge $top_edge
    }
    rect via1 0.2 0.4 [expr {$right_edge - 0.2}] [expr {$rail_height - 0.2}]
    rect via1 0.2 [expr {$top_rail_y + 0.2}] [expr {$right_edge - 0.2}] [expr {$top_edge - 0.4}]
    pin vss m1 0 0 $right_edge 0.3 9
    pin vdd m1 0 [expr {$top_edge - 0.3}] $right_edge $top_edge 8
}

proc layout::draw_trim_bank {} {
    load trim_bank

    # Clear a copy read back from disk so that nothing stale survives
    select top cell
    select area
    delete
    puts "trim_bank: drawing in cell trim_bank"

    trim_bank::floorplan
    lassign [trim_bank::draw_capacitors] fixed_p_y fixed_n_y
    trim_bank::draw_switches
    trim_bank::draw_inverters
    trim_bank::draw_supplies

    # Pin the outputs on TopMetal1 straps at the left edge, mirror images
    set strap_end [expr {$trim_bank::fixed_x - $trim_bank::fixed_half + 1.8}]
    trim_bank::pin outp m6 0 [expr {$fixed_p_y - 1.5}] $strap_end [expr {$fixed_p_y + 1.5}] 1
    trim_bank::pin outn m6 0 [expr {$fixed_n_y - 1.5}] $strap_end [expr {$fixed_n_y + 1.5}] 2

    select top cell
    puts "trim_bank: bounding box [box values]"
}

# Batch run: write the bank alone, as V1 carries it
if {[info exists ::env(TRIM_BANK_GDS)]} {
    layout::draw_trim_bank
    load trim_bank
    select top cell
    gds write $::env(TRIM_BANK_GDS)
    puts "trim_bank: wrote $::env(TRIM_BANK_GDS)"
    quit -noprompt
}
