# ----------------------------------------------------------------------------
# trim_bank.tcl : Miller capacitor bank with Rz and switches
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] geometry.tcl]

namespace eval trim_bank {
    variable c0_units   4
    variable c0_unit_um 9.9
    variable unit_um    9.9
    variable columns    4
}

namespace eval trim_bank {

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# one generator device, its centre placed on (x, y)
proc place {instance device x y orientation args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $instance
}

# ----------------------------------------------------------------------------
# Switch geometry, read from the generator's cells
# ----------------------------------------------------------------------------
# Stripe pitch is 0.48 um at l = 0.15 and 0.64 um at l = 0.35. The guard
# ring's contact line sits ring_half from the centre. Short nfet fingers get
# their poly contacts on alternate ends, so a poly bar joins the lower ends.

proc stripes {pitch nf} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

proc fingers {xs} {
    set list {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        lappend list [expr {($a + $b) / 2.0}]
    }
    return $list
}

proc ring_half {kind nf} {
    return [dict get {n1 0.79 n2 1.05 n4 1.53 p1 0.89 p2 1.21 p4 1.85} $kind$nf]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc draw {} {
    variable c0_units
    variable c0_unit_um
    variable unit_um
    variable columns

    set savesnap [snap]
    snap internal
    if {![cellname list exists trim_bank]} {
        cellname create trim_bank
    }
    load trim_bank
    select top cell
    box values 0 0 0 0

    # ------------------------------------------------------------------
    # Switch row
    # ------------------------------------------------------------------
    # Nfets west, pfets east, each in its own guard ring. Stripes run
    # north; the m2 tracks below cross them from west to east.

    set row_y   5.0
    set ring_gap 0.6
    set tracks  {o1 3.35 b0 4.45 b1 5.55 b2 6.65}
    set track_width 0.5

    set devices {
        xn0 n nfet_01v8_lvt 1 0.15 t0  b0
        xn1 n nfet_01v8_lvt 2 0.15 t1  b1
        xn2 n nfet_01v8_lvt 4 0.15 t2  b2
        xp0 p pfet_01v8_lvt 1 0.35 t0b b0
        xp1 p pfet_01v8_lvt 2 0.35 t1b b1
        xp2 p pfet_01v8_lvt 4 0.35 t2b b2
    }

    # Rz, upright, z at its lower end
    set rz_x 2.0
    set rz_y 7.0
    place xrz res_high_po_1p41 $rz_x $rz_y 0 l 6 viagb 100

    set x [expr {$rz_x + 1.355 + 0.8}]
    set previous n
    set gate_x {}
    set via_x {}
    foreach {instance kind device nf length gate net} $devices {
        set half [ring_half $kind $nf]
        if {$kind ne $previous} {
            set x [expr {$x + 1.3}]
            set well_x1 [expr {$x - 0.18}]
        }
        set previous $kind
        set center [expr {$x + $half + 0.085}]
        set x [expr {$center + $half + 0.085 + $ring_gap}]

        place $instance $device $center $row_y 0 \
            w 5 l $length nf $nf viagb 100
        set pitch [expr {$kind eq "n" ? 0.48 : 0.64}]
        set xs [stripes $pitch $nf]

        # source on the outer stripes and every second one, drain between
        set k 0
        foreach stripe $xs {
            set side [expr {$k % 2 == 0 ? "o1" : $net}]
            via1 [expr {$center + $stripe}] [dict get $tracks $side]
            lappend via_x $side [expr {$center + $stripe}]
            incr k
        }

        # gate: lower poly contacts joined, one via down to the port
        if {$kind eq "n"} {
            set pad_y [expr {$row_y - 2.775}]
            if {$nf > 1} {
                set first [expr {$center + [lindex $xs 0] + 0.24}]
                set last  [expr {$center + [lindex $xs end] - 0.24}]
                set lower [expr {$last - ($nf == 4 ? 0.48 : 0.96)}]
                rect poly [expr {$first - 0.165}] [expr {$row_y - 2.94}] \
                          [expr {$last + 0.075}] [expr {$row_y - 2.61}]
                rect m1 [expr {$first - 0.145}] [expr {$row_y - 2.89}] \
                        [expr {max($first, $lower) + 0.145}] [expr {$row_y - 2.66}]
                set gx [expr {$first + ($nf == 4 ? 0.48 : 0.0)}]
            } else {
                set gx $center
            }
        } else {
            set pad_y [expr {$row_y - 2.82}]
            set left  [expr {$center + [lindex $xs 0] + 0.32 - 0.155}]
            set right [expr {$center + [lindex $xs end] - 0.32 + 0.155}]
            rect m1 $left [expr {$row_y - 2.935}] $right [expr {$row_y - 2.705}]
            set gx $center
        }
        via1 $gx $pad_y flat
        vwire m2 $gx 0.16 [expr {$pad_y - 0.16}] 0.32

        # upper poly contacts joined too, to give their m1 its area
        if {$kind eq "n"} {
            set upper [lrange [fingers $xs] [expr {$nf > 1 ? 1 : 0}] end]
            set upper [lmap f $upper {expr {$center + $f}}]
            if {$nf == 4} { set upper [list [lindex $upper 0] [lindex $upper 2]] }
            set top_y1 [expr {$row_y + 2.66}]
            set top_y2 [expr {$row_y + 2.89}]
        } else {
            set upper [lmap f [fingers $xs] {expr {$center + $f}}]
            set top_y1 [expr {$row_y + 2.705}]
            set top_y2 [expr {$row_y + 2.935}]
        }
        set upper_west [expr {min([lindex $upper 0] - 0.145, [lindex $upper end] - 0.2)}]
        set upper_east [expr {max([lindex $upper end] + 0.145, [lindex $upper 0] + 0.2)}]
        rect m1 $upper_west $top_y1 $upper_east $top_y2
        lappend gate_x $gate $gx
        dict set centers $instance $center

        # ring tap to its rail, beside the gate
        set tap_x [expr {$center - $half + 0.25}]
        set tap_y [expr {$row_y - ($kind eq "n" ? 3.285 : 3.33)}]
        via1 $tap_x $tap_y
        vwire m2 $tap_x 0.56 [expr {$tap_y - 0.16}] 0.32
        via2 $tap_x 0.4
        if {$kind eq "p"} {
            set well_x2 [expr {$center + $half + 0.265}]
        } else {
            set n_east [expr {$center + $half + 0.085}]
        }
    }
    set row_east [expr {$well_x2 + 0.3}]

    # one n-well over every pfet ring
    rect nwell $well_x1 [expr {$row_y - 3.595}] $well_x2 [expr {$row_y + 3.595}]

    # Rz ring tap
    set rz_tap [expr {$rz_x - 0.8}]
    via1 $rz_tap [expr {$rz_y - 5.645}]
    vwire m2 $rz_tap 0.56 [expr {$rz_y - 5.805}] 0.32
    via2 $rz_tap 0.4

    # ------------------------------------------------------------------
    # Rails and ports at the south edge
    # ------------------------------------------------------------------

    label_rect vss m3 [expr {$rz_x - 1.4}] 0.0 [expr {$n_east}] 0.8 2
    label_rect vdd m3 $well_x1 0.0 $well_x2 0.8 1
    set index 5
    foreach gate {t0 t0b t1 t1b t2 t2b} {
        set gx [dict get $gate_x $gate]
        label_rect $gate m2 [expr {$gx - 0.16}] 0.0 [expr {$gx + 0.16}] 0.32 $index
        incr index
    }

    # ------------------------------------------------------------------
    # Collector: one m3 riser a net, east of the switches
    # ------------------------------------------------------------------

    set riser_x {}
    set xr [expr {$row_east + 1.0}]
    foreach net {o1 b0 b1 b2} {
        dict set riser_x $net $xr
        set xr [expr {$xr + 1.0}]
    }
    set sheet_x [expr {$xr + 0.5}]

    # m2 tracks from the stripes to the risers; o1 also to the west edge
    foreach net {o1 b0 b1 b2} {
        set y [dict get $tracks $net]
        set first 1e9
        foreach {side sx} $via_x {
            if {$side eq $net && $sx < $first} { set first $sx }
        }
        set first [expr {$net eq "o1" ? 0.16 : $first}]
        hwire m2 $y [expr {$first + 0.09}] [expr {[dict get $riser_x $net] - 0.05}] $track_width
        via2 [dict get $riser_x $net] $y
    }

    # ------------------------------------------------------------------
    # Shunts of the off units, one above each pfet
    # ------------------------------------------------------------------
    # Each unit's plate (b_k) returns to z through two nfets in series,
    # drawn as the two fingers of one generator cell with the node between
    # them on its middle stripe. The generator puts the two gate contacts
    # on opposite ends, so the gates stay apart. The west finger is the
    # shunt, its gate the pfet's gate (t_kb), taken up on m2 from the
    # pfet's upper poly bar. The east finger is gated by en, which runs on
    # m1 along the upper gate contacts and down beside Rz to its pin. The
    # west stripe runs on its own m2 track to the riser of its plate, the
    # east stripe rises to an m3 strip of z fed from the sheet's strip
    # under the row. The westernmost
    # unit takes the highest track, so no track crosses a stripe. The rings
    # tie to vss by an m1 strip from the top of xn2's ring. Offsets are
    # those of the generator's cell (w 1, nf 2): stripes at 0 and +-0.48,
    # gate pads at (-0.24, -0.775) and (0.24, 0.775), ring bar 1.285 down.

    set shunt_y [expr {$row_y + 5.6}]
    set z_y     [expr {$shunt_y + 1.6}]
    set en_y    [expr {$shunt_y + 0.775}]
    set en_x    [expr {$rz_x + 1.755}]
    set shunt_track {b0 2 b1 1 b2 0}
    set n2 [dict get $centers xn2]
    set z_x [expr {$n2 + [ring_half n 4] + 0.085 + $ring_gap + 0.65}]
    foreach {instance pfet net} {xs0 xp0 b0 xs1 xp1 b1 xs2 xp2 b2} {
        set cx [dict get $centers $pfet]
        set sx [expr {$cx + 0.24}]
        place $instance nfet_01v8 $sx $shunt_y 0 \
            w 1 l 0.15 nf 2 viagb 100 topc 1 botc 1

        # shunt gate, from the pfet's upper poly bar
        via1 $cx [expr {$row_y + 2.82}] flat
        via1 $cx [expr {$shunt_y - 0.775}] flat
        vwire m2 $cx [expr {$row_y + 2.82}] [expr {$shunt_y - 0.775}]

        # east stripe to z
        set east [expr {$sx + 0.48}]
        via1 $east $shunt_y
        vwire m2 $east $shunt_y $z_y
        via2 $east $z_y

        # west stripe to the plate's riser
        set dx [expr {$sx - 0.48}]
        set ty [expr {$z_y + 0.9 + 0.7 * [dict get $shunt_track $net]}]
        via1 $dx $shunt_y
        vwire m2 $dx $shunt_y $ty
        hwire m2 $ty $dx [expr {[dict get $riser_x $net] - 0.05}]
        via2 [dict get $riser_x $net] $ty
        set en_east [expr {$sx + 0.24}]
    }

    # z: up from the strip under the row (1.9 to 2.6, drawn below), then
    # east along the shunts
    vwire m3 $z_x 2.25 $z_y 0.5
    hwire m3 $z_y $z_x $east 0.5

    # en along the upper gate pads, down between Rz and xn0 to the pin
    hwire m1 $en_y $en_x $en_east 0.23
    vwire m1 $en_x $en_y 0.9 0.23
    via1 $en_x 0.9
    vwire m2 $en_x 0.16 0.9

    # rings to vss, through an mcon on the top bar of xn2's ring
    set ring_top [expr {$row_y + 3.285}]
    set ring_bar [expr {$shunt_y - 1.285}]
    square viali $n2 $ring_top 0.085
    rect m1 [expr {$n2 - 0.145}] [expr {$ring_top - 0.175}] \
            [expr {$n2 + 0.145}] [expr {$ring_top + 0.175}]
    vwire m1 $n2 $ring_top $ring_bar 0.29
    hwire m1 $ring_bar $n2 $sx 0.23

    # ------------------------------------------------------------------
    # Capacitor array
    # ------------------------------------------------------------------
    # Units are turned so that the bottom-plate contact strip faces
    # south. C0 may have its own unit size, so each row is as tall as
    # its largest unit. Their m3 plates sit in one m3 sheet (z). Each top plate
    # rises on m4 to a track of its net in the channel above its row,
    # and the tracks run west to the risers. Nets are placed in the
    # order of their tracks, so a riser never crosses a lower track.

    set units {}
    for {set k 0} {$k < $c0_units} {incr k} { lappend units o1 $c0_unit_um }
    foreach net {b0 b1 b1 b2 b2 b2 b2} { lappend units $net $unit_um }

    set sheet_y 1.9
    set z_y1    1.9
    set z_y2    2.6

    set count [expr {[llength $units] / 2}]
    set rows  [expr {($count + $columns - 1) / $columns}]
    set row_low [expr {$sheet_y + 0.5}]
    set sheet_east $sheet_x
    set rises {}
    set k 0
    for {set row 0} {$row < $rows} {incr row} {
        set row_units [lrange $units [expr {2 * $row * $columns}] [expr {2 * ($row + 1) * $columns - 1}]]
        set order {}
        set plate_y 0.0
        foreach {net u} $row_units {
            if {[lsearch $order $net] < 0} { lappend order $net }
            set plate_y [expr {max($plate_y, $u / 2.0 + 0.93)}]
        }
        set y [expr {$row_low + $plate_y}]
        set track_y0 [expr {$y + $plate_y - 0.395 + 0.9}]
        set x [expr {$sheet_x + 0.5}]
        foreach {net u} $row_units {
            set cx [expr {$x + $u / 2.0 + 0.2}]
            place xc$k cap_mim_m3_1 $cx $y 90 w $u l $u
            set ty [expr {$track_y0 + 1.2 * [lsearch $order $net]}]
            vwire m4 $cx [expr {$y + $u / 2.0 + 0.535}] [expr {$ty - 0.2}] 1.0
            dict set east_end $net $cx
            set x [expr {$x + $u + 1.6}]
            incr k
        }
        set sheet_east [expr {max($sheet_east, $x - 0.7)}]
        foreach net $order {
            set ty [expr {$track_y0 + 1.2 * [lsearch $order $net]}]
            set rx [dict get $riser_x $net]
            hwire m4 $ty [expr {$rx + 0.05}] [expr {[dict get $east_end $net] + 0.2}] 0.6
            via3 $rx $ty
            dict lappend rises $net $ty
        }
        set sheet_top [expr {$y + $plate_y}]
        set row_low [expr {$track_y0 + 1.2 * [llength $order] + 0.1}]
    }
    rect m3 $sheet_x $sheet_y $sheet_east [expr {$sheet_top + 0.5}]

    # risers from the m2 tracks up to the highest track of each net
    foreach net {o1 b0 b1 b2} {
        set top [tcl::mathfunc::max {*}[dict get $rises $net]]
        vwire m3 [dict get $riser_x $net] [expr {[dict get $tracks $net] + 0.05}] $top 0.5
    }

    # ------------------------------------------------------------------
    # Rz to the sheet (z) and to the west edge (out)
    # ------------------------------------------------------------------

    via1 $rz_x 2.3
    via2 $rz_x 2.3
    rect m3 [expr {$rz_x - 0.3}] $z_y1 $sheet_x $z_y2
    via1 $rz_x [expr {$rz_y + 4.0}]
    hwire m2 [expr {$rz_y + 4.0}] 0.25 [expr {$rz_x - 0.09}] 0.5

    label_rect o1  m2 0.0 [expr {[dict get $tracks o1] - 0.25}] 0.5 \
        [expr {[dict get $tracks o1] + 0.25}] 3
    label_rect out m2 0.0 [expr {$rz_y + 3.75}] 0.5 [expr {$rz_y + 4.25}] 4
    label_rect en  m2 [expr {$en_x - 0.16}] 0.0 [expr {$en_x + 0.16}] 0.32 11

    snap $savesnap
    save trim_bank
}

}

# Ports: o1 and out on m2 at the west edge, t0 to t2b and en on m2 and vdd,
# vss on m3 at the south edge. The cell's origin is its south-west corner.
proc draw_trim_bank {} {
    trim_bank::draw
}
