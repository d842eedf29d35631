# Integrator layout

set layout_dir [file dirname [file normalize [info script]]]
foreach block {transconductor cmfb trim_bank} {
    source [file join $layout_dir $block.tcl]
}

namespace eval layout::integrator {
    # Trunks beside the transconductor column
    variable trunk_width 0.6
    variable trunk_pitch 1.6
    variable trunk_clear 2.0   ;# from the column's edge to the output trunk
    variable supply_width 3.0
    variable stub_reach 2.0    ;# a port stub's length past the outermost trunk

    # Gap between the bank's pin edge and the first transconductor
    variable bank_gap 10.0

    # R_s segment width of the input transconductor, 3% more G
    variable input_segment_width 1.0

    # Port order of the schematic's .subckt line
    variable ports {ina_p ina_n inb_p inb_n outp outn vcm vbn vbp cmc_out cmc_in
        t0 t1 t2 t3 t4 vdd vss}
}

# Paint one rectangle, corners in any order
proc layout::integrator::rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

# Stack vias at a point from one metal level up to another
proc layout::integrator::stack {x y from to {half 0.3}} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - $half + 0.1}] [expr {$y - $half + 0.1}] \
            [expr {$x + $half - 0.1}] [expr {$y + $half - 0.1}]
    }
}

# Bounding box of a placed instance
proc layout::integrator::bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Place an instance centred on x with the bottom of its bounding box at y
proc layout::integrator::place {cell name orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent 0 0
    identify $name
    lassign [bounds $name] x1 y1 x2 y2
    select cell $name
    delete
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - $y1}]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3f $dx] [format %.3f $dy]
    identify $name
    select clear
    return [bounds $name]
}

# Centre of a child's pin
proc layout::integrator::pin_at {instance label} {
    findlabel $instance/$label
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Label a port of the top cell on a new rectangle
proc layout::integrator::port_rect {name layer x1 y1 x2 y2} {
    variable ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make [expr {[lsearch -exact $ports $name] + 1}]
    select clear
}

# Join a Metal3 pin square at a block's edge to a vertical trunk
proc layout::integrator::tap {instance label x} {
    lassign [pin_at $instance $label] pin_x y
    rect metal3 $pin_x [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    stack $x $y 3 4
    return $y
}

# Draw a vertical Metal4 trunk over a span of heights
proc layout::integrator::trunk {x heights {width ""}} {
    variable trunk_width
    if {$width eq ""} {
        set width $trunk_width
    }
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$heights] - 0.3}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$heights] + 0.3}]
}

# Run a Metal3 stub from a block's pin out to the cell's edge and label it
proc layout::integrator::port_stub {instance label name x} {
    lassign [pin_at $instance $label] pin_x y
    port_rect $name metal3 $pin_x [expr {$y - 0.3}] $x [expr {$y + 0.3}]
}

# Extend a rail of a block to a supply trunk and drop a via stack there
proc layout::integrator::rail_to {instance label x} {
    variable supply_width
    findlabel $instance/$label
    lassign [box values] x1 y1 x2 y2
    if {$x < $x1} {
        set edge $x1
    } else {
        set edge $x2
    }
    set y [expr {($y1 + $y2) / 2.0}]
    set half [expr {min(1.0, ($y2 - $y1) / 2.0)}]
    rect metal2 $edge [expr {$y - $half}] $x [expr {$y + $half}]
    stack $x $y 2 4 $half
    return $y
}

# Bring a bank output up from its TopMetal1 pin and along Metal4 to a trunk
proc layout::integrator::bank_output {label trunk_x y} {
    findlabel xtrim/$label
    lassign [box values] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set top [expr {max($y1, $y2)}]

    # Lift TopMetal1 out of the bank, then step down to Metal4
    rect metal6 [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    stack $x $y 4 5 0.8
    rect metal4 $x [expr {$y - 0.5}] $trunk_x [expr {$y + 0.5}]
}

proc layout::draw_integrator {} {
    integrator::draw
}

proc layout::integrator::draw {} {
    foreach name {trunk_width trunk_pitch trunk_clear supply_width stub_reach bank_gap
            input_segment_width} {
        variable $name
    }

    # Draw the blocks, the input transconductor with wider R_s segments
    layout::draw_transconductor
    layout::draw_transconductor transconductor_in $input_segment_width
    layout::draw_cmfb
    layout::draw_trim_bank

    puts "integrator: placing blocks"
    load integrator -force
    units microns
    snap internal
    box values -1000 -1000 1000 1000
    select area
    delete

    # Bank at the bottom, its outputs facing up
    set bank [place trim_bank xtrim 90 0 0]
    set bank_top [lindex $bank 3]

    # Transconductors and cmfb above it, rails abutting
    # xgmb is flipped so its vdd rail meets xgma's, and the cmfb is mirrored
    # so that its outp pin faces the transconductors' outp side.
    set gma [place transconductor_in xgma 0 0 [expr {$bank_top + $bank_gap}]]
    set gmb [place transconductor xgmb v 0 [lindex $gma 3]]
    set cmfb [place cmfb xcmfb h 0 [lindex $gmb 3]]
    set column_right [lindex $gma 2]
    set column_left [lindex $gma 0]

    # Trunk positions
    set x_outn [expr {$column_left - $trunk_clear}]
    set x_cmc_in [expr {$x_outn - $trunk_pitch}]
    set x_vbn [expr {$x_outn - 2 * $trunk_pitch}]
    set x_vbp [expr {$x_outn - 3 * $trunk_pitch}]
    set x_vss [expr {$x_vbp - $trunk_pitch - $supply_width / 2.0}]
    set x_outp [expr {$column_right + $trunk_clear}]
    set x_vdd [expr {$x_outp + $trunk_pitch + $supply_width / 2.0}]
    set left_edge [expr {$x_vss - $supply_width / 2.0 - $stub_reach}]
    set right_edge [expr {$x_vdd + $supply_width / 2.0 + $stub_reach}]

    puts "integrator: wiring"

    # Outputs, mirror images about the column's centre
    set y_join [expr {$bank_top + $bank_gap / 2.0}]
    set heights [list $y_join]
    foreach instance {xgma xgmb xcmfb} {
        lappend heights [tap $instance outn $x_outn]
    }
    trunk $x_outn $heights
    bank_output outn $x_outn $y_join
    set heights [list $y_join]
    foreach instance {xgma xgmb xcmfb} {
        lappend heights [tap $instance outp $x_outp]
    }
    trunk $x_outp $heights
    bank_output outp $x_outp $y_join
    port_rect outn metal4 [expr {$x_outn - 0.3}] [expr {$y_join - 0.3}] [expr {$x_outn + 0.3}] [expr {$y_join + 0.3}]
    port_rect outp metal4 [expr {$x_outp - 0.3}] [expr {$y_join - 0.3}] [expr {$x_outp + 0.3}] [expr {$y_join + 0.3}]

    # Controlled-load and bias buses of the transconductors
    foreach {net x} [list cmc_in $x_cmc_in vbp $x_vbp] {
        set label [expr {$net eq "cmc_in" ? "cmc" : $net}]
        set heights {}
        foreach instance {xgma xgmb} {
            lappend heights [tap $instance $label $x]
        }
        trunk $x $heights
        set y [lindex $heights 0]
        port_rect $net metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # vbn reaches the cmfb's pin on the far side over Metal5
    set heights {}
    foreach instance {xgma xgmb} {
        lappend heights [tap $instance vbn $x_vbn]
    }
    lassign [pin_at xcmfb vbn] pin_x y
    set x_jump [expr {[lindex $cmfb 2] + $trunk_clear}]
    rect metal3 $pin_x [expr {$y - 0.3}] $x_jump [expr {$y + 0.3}]
    stack $x_jump $y 3 5
    rect metal5 $x_jump [expr {$y - 0.3}] $x_vbn [expr {$y + 0.3}]
    stack $x_vbn $y 4 5
    lappend heights $y
    trunk $x_vbn $heights
    set y [lindex $heights 0]
    port_rect vbn metal4 [expr {$x_vbn - 0.3}] [expr {$y - 0.3}] [expr {$x_vbn + 0.3}] [expr {$y + 0.3}]

    # Inputs, cmfb output and reference out to the cell's edges
    port_stub xgma inp ina_p $left_edge
    port_stub xgma inn ina_n $right_edge
    port_stub xgmb inp inb_p $left_edge
    port_stub xgmb inn inb_n $right_edge
    port_stub xcmfb cmc cmc_out $left_edge
    port_stub xcmfb vcm vcm $right_edge

    # Trim bits below the bank
    foreach bit {t0 t1 t2 t3 t4} {
        findlabel xtrim/$bit
        lassign [box values] x1 y1 x2 y2
        port_rect $bit metal3 $x1 [expr {min($y1, $y2) - $stub_reach}] $x2 [expr {max($y1, $y2)}]
    }

    # Supplies: vss trunk on the left, vdd trunk on the right
    set low [expr {[lindex $bank 1] + 1.0}]
    set high [lindex $cmfb 3]
    set vss_heights [list $low $high]
    set vdd_heights [list $low $high]
    foreach instance {xgma xgmb xcmfb} {
        lappend vss_heights [rail_to $instance vss $x_vss]
        lappend vdd_heights [rail_to $instance vdd $x_vdd]
    }
    foreach {net x} [list vss $x_vss vdd $x_vdd] {
        findlabel xtrim/$net
        lassign [box values] x1 y1 x2 y2
        foreach y [list [expr {$y1 + 2.0}] [expr {$y2 - 2.0}]] {
            set edge [expr {$x < $x1 ? $x1 + 1.0 : $x2 - 1.0}]
            rect metal2 $edge [expr {$y - 1.0}] $x [expr {$y + 1.0}]
            stack $x $y 2 4 0.95
        }
    }
    trunk $x_vss $vss_heights $supply_width
    trunk $x_vdd $vdd_heights $supply_width
    port_rect vss metal4 [expr {$x_vss - 1.0}] $high [expr {$x_vss + 1.0}] [expr {$high - 2.0}]
    port_rect vdd metal4 [expr {$x_vdd - 1.0}] $high [expr {$x_vdd + 1.0}] [expr {$high - 2.0}]

    select top cell
    puts "integrator: bounding box [box values]"
}

# Batch run: write the layout's GDS
if {[info exists ::env(INTEGRATOR_GDS)]} {
    layout::draw_integrator
    load integrator
    select top cell
    gds write $::env(INTEGRATOR_GDS)
    puts "integrator: wrote $::env(INTEGRATOR_GDS)"
    quit -noprompt
}
