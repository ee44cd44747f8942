# ----------------------------------------------------------------------------
# cmfb.tcl : common-mode feedback cell, Magic batch script
# ----------------------------------------------------------------------------

# Sourced into the top script's session. Every helper lives in this
# namespace, so it can't collide with the top script's own procs.

namespace eval cmfb {

# ----------------------------------------------------------------------------
# Geometry helpers, all in um
# ----------------------------------------------------------------------------

proc at {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
                [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
                [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# via1 pads are wider than high so that they fit under a device's stripes
proc via1 {x y} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# one generator device, its centre placed on (x, y)
proc place {instance device x y orientation args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [at $x] [at $y]
    identify $instance
}

# upright p-tap with its contacts on m1
proc tap_column {x y1 y2} {
    rect psubdiff [expr {$x - 0.205}] [expr {$y1 - 0.125}] [expr {$x + 0.205}] [expr {$y2 + 0.125}]
    rect psc      [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect locali   [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect viali    [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1       [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y2 + 0.06}]
}

# resistor of segments in series: links alternate top and bottom, and both
# ends are on the lower pads of the outer segments
proc chain {x y nx pad_low pad_high} {
    set west [expr {$x - 0.415 * ($nx - 1)}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set a [expr {$west + 0.83 * $k}]
        set b [expr {$a + 0.83}]
        if {$k % 2 == 0} {
            set ly [expr {$y + ($pad_low + $pad_high) / 2.0}]
        } else {
            set ly [expr {$y - ($pad_low + $pad_high) / 2.0}]
        }
        rect m1 [expr {$a - 0.125}] [expr {$ly - 0.3}] [expr {$b + 0.125}] [expr {$ly + 0.3}]
    }
    return [list $west [expr {$west + 0.83 * ($nx - 1)}]]
}

proc stripes {pitch nf} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc draw {} {
    set savesnap [snap]
    snap internal
    if {![cellname list exists cmfb]} {
        cellname create cmfb
    }
    load cmfb
    select top cell
    box values 0 0 0 0

    # rows: tails, error pair, pmos mirror input
    set tail_y 4.5
    set pair_y 11.5
    set pmos_y 19.2

    # columns: averaging resistor, devices, risers, rdeg, averaging resistor
    set ra1_x  5.4
    set mid_x  22.0
    set rdeg_x 45.3
    set ra2_x  54.06
    set ra_y   15.7
    set rdeg_y 11.0
    set east   [expr {$ra2_x + 4.56 + 0.8}]

    set riser_x {}
    set x [expr {$mid_x + 11.95}]
    foreach net {nbias s9 s10 vocm cmo d10 pcasc} {
        dict set riser_x $net $x
        set x [expr {$x + 1.2}]
    }
    set reach {}

    set vss_y 1.2

    # ------------------------------------------------------------------
    # Split tails
    # ------------------------------------------------------------------

    set tracks [dict create vss [expr {$tail_y - 1.65}] s9 [expr {$tail_y - 0.55}] \
                    s10 [expr {$tail_y + 0.55}]]
    set gate_y [expr {$tail_y + 2.775}]
    foreach {instance offset drain} {xm13 -3.25 s9 xm14 3.25 s10} {
        set cx [expr {$mid_x + $offset}]
        place $instance nfet_01v8 $cx $tail_y 0 w 5 l 2 nf 2 viagb 100
        foreach stripe {-2.29 2.29} {
            via1 [expr {$cx + $stripe}] [dict get $tracks vss]
        }
        via1 $cx [dict get $tracks $drain]
        hwire m2 [dict get $tracks $drain] [expr {$cx - 0.16}] [dict get $riser_x $drain] 0.4
        dict lappend reach $drain [dict get $tracks $drain]

        # gate pads on the upper side, joined
        rect m1 [expr {$cx - 2.125}] [expr {$tail_y + 2.66}] [expr {$cx + 2.125}] [expr {$tail_y + 2.89}]
        via1 $cx $gate_y

        foreach tap {-1.5 1.5} {
            via1 [expr {$cx + $tap}] [expr {$tail_y - 3.285}]
        }
    }
    set vss_west [expr {$mid_x - 3.25 - 2.29 - 1.0}]
    hwire m2 [dict get $tracks vss] $vss_west [expr {$mid_x + 3.25 + 2.45}] 0.4
    vwire m2 $vss_west $vss_y [expr {[dict get $tracks vss] + 0.2}] 0.4
    hwire m2 $gate_y [expr {$mid_x - 3.25}] [dict get $riser_x nbias] 0.3
    dict lappend reach nbias $gate_y

    # ------------------------------------------------------------------
    # Error pair, ABBAABBA
    # ------------------------------------------------------------------
    # Fingers are single devices without rings. The cm fingers have their
    # gate contact below and the vocm fingers above, so one m1 bar on each
    # side joins a device's gates. Stripes: source west, drain east.

    set tracks [dict create s9 [expr {$pair_y - 1.65}] s10 [expr {$pair_y - 0.55}] \
                    cmo [expr {$pair_y + 0.55}] d10 [expr {$pair_y + 1.65}]]
    set cm_y   [expr {$pair_y - 2.775}]
    set vocm_y [expr {$pair_y + 2.775}]
    set k 0
    foreach finger {a b b a a b b a} {
        set cx [expr {$mid_x + ($k - 3.5) * 2.0}]
        if {$finger eq "a"} {
            place xm9_$k nfet_01v8_lvt $cx [expr {$pair_y - 0.155}] 0 \
                w 5 l 1 nf 1 guard 0 topc 0 botc 1
            via1 [expr {$cx - 0.645}] [dict get $tracks s9]
            via1 [expr {$cx + 0.645}] [dict get $tracks cmo]
            via1 $cx $cm_y
        } else {
            place xm10_$k nfet_01v8_lvt $cx [expr {$pair_y + 0.155}] 0 \
                w 5 l 1 nf 1 guard 0 topc 1 botc 0
            via1 [expr {$cx - 0.645}] [dict get $tracks s10]
            via1 [expr {$cx + 0.645}] [dict get $tracks d10]
            via1 $cx $vocm_y
        }
        incr k
    }
    set first [expr {$mid_x - 7.0}]
    set last  [expr {$mid_x + 7.0}]
    rect m1 [expr {$first - 0.48}] [expr {$cm_y - 0.115}] [expr {$last + 0.48}] [expr {$cm_y + 0.115}]
    rect m1 [expr {$first + 2.0 - 0.48}] [expr {$vocm_y - 0.115}] \
            [expr {$last - 2.0 + 0.48}] [expr {$vocm_y + 0.115}]
    foreach net {s9 s10 cmo d10} {
        hwire m2 [dict get $tracks $net] [expr {$first - 0.8}] [dict get $riser_x $net] 0.4
        dict lappend reach $net [dict get $tracks $net]
    }
    hwire m2 $vocm_y [expr {$first + 2.0}] [dict get $riser_x vocm] 0.3
    dict lappend reach vocm $vocm_y

    # end taps
    foreach tx [list [expr {$mid_x - 8.9}] [expr {$mid_x + 8.9}]] {
        tap_column $tx [expr {$pair_y - 2.4}] [expr {$pair_y + 2.4}]
        via1 $tx [expr {$pair_y - 2.2}]
        via2 $tx [expr {$pair_y - 2.2}]
        vwire m3 $tx $vss_y [expr {$pair_y - 2.2}] 0.4
    }

    # ------------------------------------------------------------------
    # Mirror input and cascodes
    # ------------------------------------------------------------------

    set tracks [dict create cmo [expr {$pmos_y - 1.65}] d10 [expr {$pmos_y - 0.55}] \
                    a [expr {$pmos_y + 0.55}] vdd [expr {$pmos_y + 1.65}]]
    set pad_y  [expr {$pmos_y - 2.82}]
    set ring_y [expr {$pmos_y + 3.33}]
    set x11  [expr {$mid_x - 7.33}]
    set x11c [expr {$mid_x - 2.05}]
    set x12c [expr {$mid_x + 2.05}]
    set x12  [expr {$mid_x + 7.33}]

    foreach {instance cx gate} [list xm11 $x11 cmo xm12 $x12 d10] {
        place $instance pfet_01v8_lvt $cx $pmos_y 0 w 5 l 1 nf 4 viagt 100
        set k 0
        foreach stripe [stripes 1.29 4] {
            via1 [expr {$cx + $stripe}] [dict get $tracks [expr {$k % 2 == 0 ? "vdd" : "a"}]]
            incr k
        }
        rect m1 [expr {$cx - 2.415}] [expr {$pmos_y - 2.935}] [expr {$cx + 2.415}] [expr {$pmos_y - 2.705}]
        via1 $cx $pad_y
        via2 $cx $pad_y
        vwire m3 $cx $pad_y [dict get $tracks $gate] 0.4
        via2 $cx [dict get $tracks $gate]
        foreach tap {-2.0 2.0} {
            via1 [expr {$cx + $tap}] $ring_y
        }
    }
    foreach {instance cx drain} [list xm11c $x11c cmo xm12c $x12c d10] {
        place $instance pfet_01v8_lvt $cx $pmos_y 0 w 5 l 0.5 nf 2 viagt 100
        via1 [expr {$cx - 0.79}] [dict get $tracks a]
        via1 [expr {$cx + 0.79}] [dict get $tracks a]
        via1 $cx [dict get $tracks $drain]
        rect m1 [expr {$cx - 0.625}] [expr {$pmos_y - 2.935}] [expr {$cx + 0.625}] [expr {$pmos_y - 2.705}]
        via1 $cx $pad_y
        via1 $cx $ring_y
    }

    # a11 and a12 share one height, split in the middle
    hwire m2 [dict get $tracks a] [expr {$x11 - 1.45}] [expr {$x11c + 0.95}] 0.4
    hwire m2 [dict get $tracks a] [expr {$x12c - 0.95}] [expr {$x12 + 1.45}] 0.4
    hwire m2 [dict get $tracks cmo] [expr {$x11 - 0.2}] [dict get $riser_x cmo] 0.4
    hwire m2 [dict get $tracks d10] [expr {$x12c - 0.2}] [dict get $riser_x d10] 0.4
    dict lappend reach cmo [dict get $tracks cmo]
    dict lappend reach d10 [dict get $tracks d10]

    # cascode gates, down to the pcasc line
    set pcasc_y [expr {$pmos_y - 4.0}]
    hwire m2 $pad_y $x11c $x12c 0.26
    via2 $mid_x $pad_y
    vwire m3 $mid_x $pcasc_y $pad_y 0.4
    via2 $mid_x $pcasc_y
    hwire m2 $pcasc_y $mid_x [dict get $riser_x pcasc] 0.3
    dict lappend reach pcasc $pcasc_y

    # supply: sources, rings and the well
    set vdd_west [expr {$x11 - 3.235 - 0.5}]
    hwire m2 [dict get $tracks vdd] $vdd_west [expr {$x12 + 2.75}] 0.4
    vwire m2 $vdd_west [dict get $tracks vdd] $ring_y 0.4
    hwire m2 $ring_y $vdd_west [expr {$x12 + 3.0}] 0.4
    rect nwell [expr {$x11 - 3.415}] [expr {$pmos_y - 3.595}] [expr {$x12 + 3.415}] [expr {$pmos_y + 3.595}]
    foreach vx [list [expr {$x11 - 1.0}] $x11c $mid_x $x12c [expr {$x12 + 1.0}]] {
        via2 $vx $ring_y
    }
    port_label vdd m3 $vdd_west [expr {$ring_y - 0.2}] [expr {$x12 + 3.0}] [expr {$ring_y + 0.8}] 1

    # ------------------------------------------------------------------
    # Degeneration, six segments of 10 um
    # ------------------------------------------------------------------

    place xrdeg res_high_po_0p35 $rdeg_x $rdeg_y 0 l 10 nx 6 viagb 100
    lassign [chain $rdeg_x $rdeg_y 6 4.945 7.05] rdeg_west rdeg_east
    via1 $rdeg_west 4.5
    via1 $rdeg_east 5.7
    hwire m2 4.5 [dict get $riser_x s9] [expr {$rdeg_west + 0.16}] 0.3
    hwire m2 5.7 [dict get $riser_x s10] [expr {$rdeg_east + 0.16}] 0.3
    dict lappend reach s9 4.5
    dict lappend reach s10 5.7
    foreach tap {-1.5 1.5} {
        via1 [expr {$rdeg_x + $tap}] [expr {$rdeg_y - 7.645}]
        vwire m2 [expr {$rdeg_x + $tap}] $vss_y [expr {$rdeg_y - 7.645}] 0.32
    }

    # ------------------------------------------------------------------
    # Averaging resistors, ten segments of 12 um, and their bypass
    # ------------------------------------------------------------------
    # Each capacitor lies over its resistor. Its bottom plate (cm) drops on
    # m3 to the cm line and its top plate on m4 and m3 to the output line.

    set line_y $cm_y
    place xra1 res_high_po_0p35 $ra1_x $ra_y 0 l 12 nx 10 viagb 100
    lassign [chain $ra1_x $ra_y 10 5.945 8.05] west1 east1
    place xra2 res_high_po_0p35 $ra2_x $ra_y 0 l 12 nx 10 viagb 100
    lassign [chain $ra2_x $ra_y 10 5.945 8.05] west2 east2
    foreach end [list $west1 $east1 $west2 $east2] {
        via1 $end $line_y
    }
    foreach ra [list $ra1_x $ra2_x] {
        foreach tap {-3.0 3.0} {
            via1 [expr {$ra + $tap}] [expr {$ra_y - 8.645}]
            vwire m2 [expr {$ra + $tap}] $vss_y [expr {$ra_y - 8.645}] 0.32
        }
    }

    hwire m2 $line_y $east1 $west2 0.3
    hwire m2 $line_y 0.0 $west1 0.3
    hwire m2 $line_y $east2 $east 0.3

    place xca1 cap_mim_m3_1 $ra1_x $ra_y 0 w 5 l 5
    rect m3 [expr {$ra1_x + 3.0}] [expr {$ra_y - 0.3}] [expr {$ra1_x + 4.95}] [expr {$ra_y + 0.3}]
    vwire m3 [expr {$ra1_x + 4.7}] $line_y [expr {$ra_y + 0.3}] 0.5
    via2 [expr {$ra1_x + 4.7}] $line_y
    rect m4 [expr {$ra1_x - 5.15}] [expr {$ra_y - 0.3}] [expr {$ra1_x - 2.9}] [expr {$ra_y + 0.3}]
    via3 [expr {$ra1_x - 4.9}] $ra_y
    vwire m3 [expr {$ra1_x - 4.9}] $line_y $ra_y 0.5
    via2 [expr {$ra1_x - 4.9}] $line_y

    place xca2 cap_mim_m3_1 $ra2_x $ra_y h w 5 l 5
    rect m3 [expr {$ra2_x - 4.95}] [expr {$ra_y - 0.3}] [expr {$ra2_x - 3.0}] [expr {$ra_y + 0.3}]
    vwire m3 [expr {$ra2_x - 4.7}] $line_y [expr {$ra_y + 0.3}] 0.5
    via2 [expr {$ra2_x - 4.7}] $line_y
    rect m4 [expr {$ra2_x + 2.9}] [expr {$ra_y - 0.3}] [expr {$ra2_x + 5.15}] [expr {$ra_y + 0.3}]
    via3 [expr {$ra2_x + 4.9}] $ra_y
    vwire m3 [expr {$ra2_x + 4.9}] $line_y $ra_y 0.5
    via2 [expr {$ra2_x + 4.9}] $line_y

    # ------------------------------------------------------------------
    # Risers, vss and ports
    # ------------------------------------------------------------------

    foreach net {nbias s9 s10 vocm cmo d10 pcasc} {
        set rx [dict get $riser_x $net]
        set ys [dict get $reach $net]
        foreach y $ys {
            via2 $rx $y
        }
        set low [expr {$net in {nbias vocm cmo pcasc} ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.2}]
        vwire m3 $rx $low [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.5
    }

    hwire m2 $vss_y 0.5 [expr {$ra2_x + 3.2}] 0.4
    set rail_east [expr {$mid_x + 9.5}]
    for {set vx 1.0} {$vx < $rail_east} {set vx [expr {$vx + 3.0}]} {
        via2 $vx $vss_y
    }

    port_label vss   m3 0.5 0.0 $rail_east 1.4 2
    port_label outp  m2 0.0 [expr {$line_y - 0.15}] 0.5 [expr {$line_y + 0.15}] 3
    port_label outn  m2 [expr {$east - 0.5}] [expr {$line_y - 0.15}] $east [expr {$line_y + 0.15}] 4
    set index 5
    foreach net {vocm cmo nbias pcasc} {
        set rx [dict get $riser_x $net]
        port_label $net m3 [expr {$rx - 0.25}] 0.0 [expr {$rx + 0.25}] 0.5 $index
        incr index
    }

    snap $savesnap
    save cmfb
}

}

# Ports: outp on m2 at the west edge and outn at the east edge, both at the
# height of the cm line; vss, vocm, cmo, nbias and pcasc on m3 at the south
# edge, vdd on m3 along the north side of the pfets.
proc draw_cmfb {} {
    cmfb::draw
}
