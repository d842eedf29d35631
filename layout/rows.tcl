# Device row helpers

# Shared by the transconductor and cmfb layouts, which draw their devices in
# rows centred on x = 0 between a vss rail and a vdd rail.
namespace eval layout::rows {
    namespace export rect via2 track place mos stripe half coverage blanket tap pin rail start_cell
}

# Paint one rectangle
proc layout::rows::rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Drop a Via2 at a point
proc layout::rows::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a horizontal Metal3 track
proc layout::rows::track {y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect metal3 [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Place a kit device with its cell origin at a point
# A generated cell is made once for each parameter set and reused, also
# when another block of the same session made it first.
proc layout::rows::place {name device x y orient args} {
    set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$args]]
    set cell ${device}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $cell] eq "0"} {
        set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3f $x] [format %.3f $y]
    }
    identify $name
    select clear
}

# Place a MOS row segment by the centre of its diffusion
# The generator centres the whole device with its gate contacts, so a
# device with a contact on one side only sits 0.095 um off its diffusion.
proc layout::rows::mos {name device x y w l nf gates orient args} {
    switch $gates {
        top    {set shift 0.095;  set contacts {topc 1 botc 0}}
        bottom {set shift -0.095; set contacts {topc 0 botc 1}}
        both   {set shift 0.0;    set contacts {topc 1 botc 1}}
    }
    place $name $device $x [expr {$y + $shift}] $orient w $w l $l nf $nf \
        guard 0 {*}$contacts {*}$args
}

# Return the x of stripe k of a segment centred at x
proc layout::rows::stripe {x nf l k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

# Return the half width of a segment's diffusion
proc layout::rows::half {nf l} {
    expr {$nf * ($l + 0.38) / 2.0 + 0.15}
}

# Return the Via1 coverage that keeps a stripe's Metal2 clear of the gate bar
proc layout::rows::coverage {w} {
    expr {int(100.0 * (1.0 - 0.2 / ($w - 0.15)))}
}

# Blanket a dummy with Metal1 so that its gate, source and drain share one net
proc layout::rows::blanket {x y l w {below ""} {above ""}} {
    set h [half 1 $l]
    set y1 [expr {$y - $w / 2.0 - 0.4}]
    set y2 [expr {$y + $w / 2.0 + 0.4}]
    if {$below ne ""} {set y1 $below}
    if {$above ne ""} {set y2 $above}
    rect metal1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Draw a tap strip under Metal1, along x at y, or along y at x for a column
proc layout::rows::tap {kind from to at {direction row}} {
    if {$kind eq "p"} {
        set contact psc; set implant psd
    } else {
        set contact nsc; set implant nsd
    }
    foreach {layer along across} [list $implant 0.07 0.22 $contact 0.0 0.15 metal1 0.05 0.2] {
        set a1 [expr {$from - $along}]
        set a2 [expr {$to + $along}]
        set c1 [expr {$at - $across}]
        set c2 [expr {$at + $across}]
        if {$direction eq "column"} {
            rect $layer $c1 $a1 $c2 $a2
        } else {
            rect $layer $a1 $c1 $a2 $c2
        }
    }
}

# Label a Metal3 pin square at one edge of a cell of half width edge
proc layout::rows::pin {edge name side y1 y2} {
    if {$side eq "left"} {
        set x1 [expr {-$edge}]; set x2 [expr {1.0 - $edge}]
    } else {
        set x1 [expr {$edge - 1.0}]; set x2 $edge
    }
    rect metal3 $x1 $y1 $x2 $y2
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c metal3
    select area label
    port make
    select clear
}

# Label a supply rail on Metal2 across a cell of half width edge
proc layout::rows::rail {edge name y1 y2} {
    rect metal1 -$edge $y1 $edge $y2
    rect metal2 -$edge $y1 $edge $y2
    rect via1 [expr {0.3 - $edge}] [expr {$y1 + 0.4}] [expr {$edge - 0.3}] [expr {$y2 - 0.4}]
    box values -$edge $y1 $edge $y2
    label $name c metal2
    select area label
    port make
    select clear
}

# Open a cell cleared of an earlier call's drawing, with its rails and edge taps
proc layout::rows::start_cell {cell edge top} {
    load $cell -force
    units microns
    snap internal
    box values -1000 -1000 1000 1000
    select area
    delete
    select clear

    rail $edge vss 0.0 2.0
    rail $edge vdd [expr {$top - 2.0}] $top
    tap p [expr {0.5 - $edge}] [expr {$edge - 0.5}] 1.0
    tap n [expr {0.5 - $edge}] [expr {$edge - 0.5}] [expr {$top - 1.0}]
}
