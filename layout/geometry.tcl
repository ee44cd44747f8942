# ----------------------------------------------------------------------------
# geometry.tcl : shared geometry primitives for the ota scripts
# ----------------------------------------------------------------------------
# Coordinates are in um on Magic's internal grid (scalegrid 1 2, 200 units
# to the um). Wires are drawn as paths with square ends: each end reaches
# half the width past its end point, so a wire ending on a via centre
# covers it.

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# ----------------------------------------------------------------------------
# Vias, each with its own landing pads
# ----------------------------------------------------------------------------

# a flat via1 keeps its pads 0.26 high, to fit between a gate pad and
# the stripes of a short device
proc via1 {x y {shape square}} {
    set half_y [expr {$shape eq "flat" ? 0.13 : 0.16}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - $half_y}] [expr {$x + 0.16}] [expr {$y + $half_y}]
    }
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2   $x $y 0.2
    square m3   $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3   $x $y 0.25
    square m4   $x $y 0.25
    square via3 $x $y 0.16
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# ----------------------------------------------------------------------------
# Substrate and well taps, contacted up to m1
# ----------------------------------------------------------------------------
# kind p is a psubdiff tap on vss, kind n an nsubdiff tap on vdd (which must
# lie in an n-well).

proc tap_layers {kind} {
    if {$kind eq "p"} {
        return {psubdiff psc}
    }
    return {nsubdiff nsc}
}

proc tap_strip {kind x1 x2 y} {
    lassign [tap_layers $kind] diff contact
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    rect $diff    [expr {$xa - 0.12}] [expr {$y - 0.21}]  [expr {$xb + 0.12}] [expr {$y + 0.21}]
    rect $contact $xa                 [expr {$y - 0.085}] $xb                 [expr {$y + 0.085}]
    rect viali    $xa                 [expr {$y - 0.085}] $xb                 [expr {$y + 0.085}]
    rect locali   [expr {$xa - 0.08}] [expr {$y - 0.085}] [expr {$xb + 0.08}] [expr {$y + 0.085}]
    rect m1       [expr {$xa - 0.06}] [expr {$y - 0.175}] [expr {$xb + 0.06}] [expr {$y + 0.175}]
}

proc tap_column {kind x y1 y2} {
    lassign [tap_layers $kind] diff contact
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    rect $diff    [expr {$x - 0.21}]  [expr {$ya - 0.12}] [expr {$x + 0.21}]  [expr {$yb + 0.12}]
    rect $contact [expr {$x - 0.085}] $ya                 [expr {$x + 0.085}] $yb
    rect viali    [expr {$x - 0.085}] $ya                 [expr {$x + 0.085}] $yb
    rect locali   [expr {$x - 0.085}] [expr {$ya - 0.08}] [expr {$x + 0.085}] [expr {$yb + 0.08}]
    rect m1       [expr {$x - 0.175}] [expr {$ya - 0.06}] [expr {$x + 0.175}] [expr {$yb + 0.06}]
}

# closed ring through the centres (x1, y1) and (x2, y2) of its sides
proc tap_ring {kind x1 y1 x2 y2} {
    lassign [tap_layers $kind] diff
    foreach y [list $y1 $y2] {
        tap_strip $kind [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] $y
        rect $diff [expr {$x1 - 0.21}] [expr {$y - 0.21}] [expr {$x2 + 0.21}] [expr {$y + 0.21}]
        rect m1    [expr {$x1 - 0.175}] [expr {$y - 0.175}] [expr {$x2 + 0.175}] [expr {$y + 0.175}]
    }
    foreach x [list $x1 $x2] {
        tap_column $kind $x [expr {$y1 + 0.4}] [expr {$y2 - 0.4}]
        rect $diff [expr {$x - 0.21}] [expr {$y1 - 0.21}] [expr {$x + 0.21}] [expr {$y2 + 0.21}]
        rect m1    [expr {$x - 0.175}] [expr {$y1 - 0.175}] [expr {$x + 0.175}] [expr {$y2 + 0.175}]
    }
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# A label with an index is made a port of the cell.

proc label_rect {name layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

proc port_label {name layer x y {index 0}} {
    label_rect $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] \
                            [expr {$x + 0.1}] [expr {$y + 0.1}] $index
}
