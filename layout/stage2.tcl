# ----------------------------------------------------------------------------
# stage2.tcl : PMOS common source and cascoded sink, one side
# ----------------------------------------------------------------------------
# Drawn once for each side, mirrored about the axis by the sign of x. The
# p side (o1p, outp) is on the west.

source [file join [file dirname [info script]] geometry.tcl]

# M5 as in spice/stage2.sp, which is read back and must agree; the
# drawing follows its total w, l and fingers
set stage2(m5_w)      72
set stage2(m5_l)      1
set stage2(m5_nf)     8
set stage2(schematic) [file join [file dirname [file dirname [file normalize [info script]]]] spice stage2.sp]

set stage2(x)         47.0
set stage2(y_sink)    2.5
set stage2(y_cascode) 12.6
set stage2(y_vss)     -3.3
set stage2(y_ptap)    9.2

# m2 tracks over the sink and its cascode
set stage2(track_a7)   4.0
set stage2(track_a7c)  11.8
set stage2(track_outc) 13.4

# columns, outward from the centre line of the side
set stage2(x_vss)  -9.85
set stage2(x_vdd)  5.0
set stage2(x_out)  10.4
set stage2(x_o1)   11.2

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# M5 hangs from the vdd rail, so a wider finger grows it downward towards
# the o1 lane and the sink cascode.

proc check_m5_schematic {} {
    global stage2
    set handle [open $stage2(schematic) r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^xm5\s.*\sw=(\S+)\s+l=(\S+)\s+nf=(\S+)} $text -> w l nf]} {
        error "no xm5 with w, l and nf in $stage2(schematic)"
    }
    if {$w != $stage2(m5_w) || $l != $stage2(m5_l) || $nf != $stage2(m5_nf)} {
        error "M5 is w=$stage2(m5_w) l=$stage2(m5_l) nf=$stage2(m5_nf) in stage2.tcl\
               but w=$w l=$l nf=$nf in spice/stage2.sp"
    }
}

proc make_stage2_devices {side sign} {
    global stage2 stage1 dev
    check_m5_schematic
    set x [expr {$sign * $stage2(x)}]

    set finger_w [expr {double($stage2(m5_w)) / $stage2(m5_nf)}]
    set y_m5 [expr {$stage1(y_vdd) - 0.7 - $finger_w / 2.0}]
    set stage2(m5_bottom) [expr {$y_m5 - $finger_w / 2.0}]
    if {$stage2(m5_bottom) < $stage2(y_cascode) + 5.5} {
        error "M5 fingers of $finger_w um reach the sink cascode"
    }

    make_device sink$side   [mos_cell nfet_01v8     10        2              8 topc 1 botc 0] $x $stage2(y_sink)
    make_device sinkc$side  [mos_cell nfet_01v8     5         0.5            8 topc 1 botc 0] $x $stage2(y_cascode)
    make_device source$side [mos_cell pfet_01v8_lvt $finger_w $stage2(m5_l) $stage2(m5_nf) topc 0 botc 1] $x $y_m5

    # M5 must stay inside the out column of its side
    set half [expr {($dev(source$side,s$stage2(m5_nf)) - $dev(source$side,s0)) / 2.0 + 0.4}]
    if {$half > $stage2(x_out) - 0.6} {
        error "M5 of $stage2(m5_nf) fingers at l = $stage2(m5_l) is [format %.1f [expr {2 * $half}]] um wide\
               and reaches the out column at [format %.1f $stage2(x_out)] um from its centre"
    }
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

proc wire_stage2 {side sign} {
    global dev stage1 stage2
    set x [expr {$sign * $stage2(x)}]
    set x_out [expr {$sign * ($stage2(x) + $stage2(x_out))}]

    # sink: sources down to its vss strip, drains to a7
    set name sink$side
    set nf $dev($name,nf)
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            stripe_extend $name $k $stage2(y_vss)
        } else {
            stripe_via $name $k $stage2(track_a7)
        }
    }
    hwire m2 $stage2(track_a7) $dev($name,s1) $dev($name,s[expr {$nf - 1}])
    pad_bar $name top 1 $nf
    set x_strap [expr {$sign * ($stage2(x) + $stage2(x_vss))}]
    set strip_x1 [expr {min($x - 9.5, $x_strap)}]
    set strip_x2 [expr {max($x + 9.5, $x_strap)}]
    tap_strip p $strip_x1 $strip_x2 $stage2(y_vss)

    # sink cascode: a7 on even stripes, out on odd
    set name sinkc$side
    set nf $dev($name,nf)
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            stripe_via $name $k $stage2(track_a7c)
        } else {
            stripe_via $name $k $stage2(track_outc)
        }
    }
    hwire m2 $stage2(track_a7c) $dev($name,s0) $dev($name,s$nf)
    set x_far [expr {$sign < 0 ? $dev($name,s[expr {$nf - 1}]) : $dev($name,s1)}]
    hwire m2 $stage2(track_outc) $x_far $x_out
    pad_bar $name top 1 $nf

    # a7 on the centre line
    via2 $x $stage2(track_a7)
    via2 $x $stage2(track_a7c)
    vwire m3 $x $stage2(track_a7) $stage2(track_a7c)

    # tap strip under the cascode for latch-up, strapped to the lower one
    tap_strip p $strip_x1 $strip_x2 $stage2(y_ptap)
    vwire m1 $x_strap $stage2(y_vss) $stage2(y_ptap) 0.34

    # common source: sources up to the vdd rail, drains to the out track
    set name source$side
    set nf $dev($name,nf)
    set y_out $dev($name,y)
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            stripe_extend $name $k $stage1(y_vdd)
        } else {
            stripe_via $name $k $y_out
        }
    }
    set inner [expr {$sign < 0 ? $dev($name,s[expr {$nf - 1}]) : $dev($name,s1)}]
    hwire m2 $y_out $inner $x_out
    pad_bar $name bottom 1 $nf
    set stage2(y_out_$side) $y_out

    # out down the column outside the side
    via2 $x_out $y_out
    via2 $x_out $stage2(track_outc)
    set stage2(x_out_$side) $x_out
}
