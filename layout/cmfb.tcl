# ----------------------------------------------------------------------------
# cmfb.tcl : error pair, degeneration and averaging network
# ----------------------------------------------------------------------------
# The mirror and split tails are drawn in the stage-1 rows (stage1.tcl).
# Here are the error pair, in two halves beside the input pair inside its
# ring, rdeg under the tail row, and the averaging array below the ring
# with a bypass capacitor on each side of it.

source [file join [file dirname [info script]] geometry.tcl]

# error pair units from the axis outward, mirrored on the east side;
# E is M9 (cm in), F is M10 (vocm in)
set cmfb(pattern)   {E F F E}
set cmfb(nets)      {E {s9 cmo cm} F {s10 d10 vocm}}
set cmfb(x_first)   14.0
set cmfb(pitch)     3.4

# rdeg, turned across under the tail row, and its columns
set cmfb(y_rdeg)    -6.0
set cmfb(x_rdeg)    21.5

# averaging array, its capacitors and the lines above it
set cmfb(y_average) -19.6
set cmfb(x_mim)     15.4
set cmfb(y_mim)     -15.6
set cmfb(y_out)     -10.0
set cmfb(y_cm)      -9.4
set cmfb(x_cm)      22.5

# columns between the core and stage 2
set cmfb(x_cmo)     33.8
set cmfb(x_d10)     34.6

# m2 tracks over the error units, at the heights of the o1 lanes
set cmfb(y_cmo)     7.8
set cmfb(y_d10)     8.6

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc make_cmfb_devices {} {
    global cmfb stage1

    set cell [mos_cell nfet_01v8_lvt 5 1 2 topc 1 botc 0]
    foreach sign {-1 1} side {w e} {
        set count [llength $cmfb(pattern)]
        for {set j 0} {$j <= $count} {incr j} {
            set x [expr {$sign * ($cmfb(x_first) + $j * $cmfb(pitch))}]
            make_device error$side$j $cell $x $stage1(y_pair)
        }
    }

    make_array rdeg    res_high_po_0p35 10 3  0.0 $cmfb(y_rdeg)    90
    make_array average res_high_po_0p35 12 22 0.0 $cmfb(y_average) 0
    set cmfb(mim) [generate cap_mim_m3_1 w 5 l 5]
}

proc place_cmfb {} {
    global cmfb

    # bottom-plate strip of each capacitor turned to the array
    foreach sign {-1 1} {
        box values 0 0 0 0
        set x [um [expr {$sign * $cmfb(x_mim)}]]
        set y [um $cmfb(y_mim)]
        if {$sign < 0} {
            getcell $cmfb(mim) child 0 0 parent $x $y
        } else {
            getcell $cmfb(mim) child 0 0 parent $x $y h
        }
    }
}

# ----------------------------------------------------------------------------
# Error pair
# ----------------------------------------------------------------------------

proc wire_error_pair {} {
    global cmfb dev stage1
    set count [llength $cmfb(pattern)]

    foreach sign {-1 1} side {w e} {
        set ends {}
        for {set j 0} {$j < $count} {incr j} {
            set kind [lindex $cmfb(pattern) $j]
            lassign [dict get $cmfb(nets) $kind] source drain gate
            set name error$side$j

            # sources down to the split-tail tracks, drain over the row
            foreach k {0 2} {
                stripe_extend $name $k [track_y tail $source 0.0]
                track_via tail $source $dev($name,s$k)
            }
            via1 $dev($name,s1) $cmfb(y_$drain)
            dict lappend ends $drain $dev($name,s1)

            # gates: cm on the pad line, vocm one lane higher, both from
            # the finger nearer the axis
            pad_bar $name top 1 2
            set finger [expr {$sign < 0 ? 2 : 1}]
            lassign [pad_spot $name top $finger] x y
            if {$gate eq "cm"} {
                via1 $x $y
                dict lappend ends cm $x
                set cmfb(y_gate_cm) $y
            } else {
                pad_stub $name top $finger [track_y gate vocm $x]
                track_reach gate vocm $x
            }
        }

        # drain tracks out to their columns, cm track to its column
        foreach net {cmo d10} {
            set xs [dict get $ends $net]
            hwire m2 $cmfb(y_$net) [tcl::mathfunc::min {*}$xs [expr {$sign * $cmfb(x_$net)}]] \
                                   [tcl::mathfunc::max {*}$xs [expr {$sign * $cmfb(x_$net)}]]
        }
        set xs [list {*}[dict get $ends cm] [expr {$sign * $cmfb(x_cm)}]]
        hwire m2 $cmfb(y_gate_cm) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

        # outer dummy on the ring
        dummy_plate error$side$count top $stage1(ring_top)
    }
}

# ----------------------------------------------------------------------------
# Degeneration
# ----------------------------------------------------------------------------
# Three segments in series from s9 (west end of the southern segment) to
# s10 (east end of the northern one), joined by m1 at alternate ends.

proc wire_rdeg {} {
    global cmfb

    foreach {ka kb end} {0 1 high 1 2 low} {
        lassign [head_center rdeg $ka $end] x ya
        lassign [head_center rdeg $kb $end] - yb
        vwire m1 $x $ya $yb 0.4
    }

    foreach {k end net sign} {0 low s9 -1 2 high s10 1} {
        head_to_track rdeg $k $end tail $net [expr {$sign * $cmfb(x_rdeg)}]
    }
}

# ----------------------------------------------------------------------------
# Averaging network
# ----------------------------------------------------------------------------
# Segments 1 to 20 alternate between the outp chain (odd) and the outn
# chain (even), each running from its output at one end of the array to
# cm at the other, so both chains see the same gradient. Links alternate
# south and north, on two heights so that the chains' links can overlap.

proc chain_positions {} {
    set outp {}
    set outn {}
    for {set k 1} {$k <= 19} {incr k 2} {
        lappend outp $k
        lappend outn [expr {21 - $k}]
    }
    return [list $outp $outn]
}

proc wire_average {} {
    global cmfb res

    lassign [array_ring average] ring_x cmfb(average_ring_y)

    # dummy segments tied to the ring at both ends
    foreach k {0 21} sign {-1 1} {
        foreach end {low high} {
            lassign [head_center average $k $end] x y
            hwire m1 $y $x [expr {$sign * $ring_x}] 0.3
        }
    }

    # series links, the outp chain on the inner height of each end
    set y0 $cmfb(y_average)
    foreach positions [chain_positions] offset {6.4 7.3} {
        foreach a [lrange $positions 0 end-1] b [lrange $positions 1 end] index {0 1 2 3 4 5 6 7 8} {
            set end [expr {$index % 2 == 0 ? "low" : "high"}]
            set y [expr {$end eq "low" ? $y0 - $offset : $y0 + $offset}]
            set xa [lindex [head_center average $a $end] 0]
            set xb [lindex [head_center average $b $end] 0]
            via1 $xa $y
            via1 $xb $y
            hwire m2 $y $xa $xb
        }
    }

    # chain ends north: outputs at the outer segments, cm next to them
    set y_end [expr {$y0 + 6.85}]
    foreach {k net} {1 out 20 out 2 cm 19 cm} {
        set x [lindex [head_center average $k high] 0]
        via1 $x $y_end
        vwire m2 $x $y_end $cmfb(y_$net)
        set cmfb(x_end_$k) $x
    }
    hwire m2 $cmfb(y_cm) [expr {-$cmfb(x_cm)}] $cmfb(x_cm)
    foreach sign {-1 1} {
        set x [expr {$sign * $cmfb(x_cm)}]
        via2 $x $cmfb(y_cm)
        vwire m3 $x $cmfb(y_cm) $cmfb(y_gate_cm)
        via2 $x $cmfb(y_gate_cm)
    }

    # capacitors: top plate (m4) to cm, bottom plate (m3) to the output.
    # Metal3 off the bottom plate keeps 1.34 um from the capacitor.
    foreach sign {-1 1} {
        set cx [expr {$sign * $cmfb(x_mim)}]
        set cy $cmfb(y_mim)

        set outer [expr {$cx + $sign * 4.9}]
        rect m4 [expr {$cx + $sign * 2.9}] [expr {$cy - 0.3}] [expr {$cx + $sign * 5.15}] [expr {$cy + 0.3}]
        via3 $outer $cy
        vwire m3 $outer $cy $cmfb(y_cm) 0.5
        via2 $outer $cmfb(y_cm)

        set inner [expr {$cx - $sign * 4.7}]
        rect m3 [expr {$cx - $sign * 3.0}] [expr {$cy - 0.3}] [expr {$cx - $sign * 4.95}] [expr {$cy + 0.3}]
        vwire m3 $inner $cy $cmfb(y_out) 0.5
        via2 $inner $cmfb(y_out)
    }
}

# ----------------------------------------------------------------------------
# Columns to the mirror
# ----------------------------------------------------------------------------
# cmo and d10 run up both sides of the core, from the error pair's drains
# to the cascode drains and the mirror gates.

proc wire_cmfb_columns {} {
    global cmfb
    foreach sign {-1 1} {
        foreach net {cmo d10} {
            set x [expr {$sign * $cmfb(x_$net)}]
            set y_cascode [track_y cascode $net $x]
            set y_gate [track_y loadgate $net $x]
            track_reach cascode $net $x
            track_reach loadgate $net $x
            foreach y [list $cmfb(y_$net) $y_cascode $y_gate] {
                via2 $x $y
            }
            vwire m3 $x $cmfb(y_$net) $y_gate
        }
    }
}

proc wire_cmfb {} {
    wire_error_pair
    wire_rdeg
    wire_average
    wire_cmfb_columns
}
