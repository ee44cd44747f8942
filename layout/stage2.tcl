# ----------------------------------------------------------------------------
# stage2.tcl : PMOS common source and cascoded sink, one side
# ----------------------------------------------------------------------------
# Drawn once for each side, mirrored about the axis by the sign of x. The
# p side (o1p, outp) is on the left.

set stage2(x)          26.0
set stage2(y_sink)     0.5
set stage2(y_cascode)  10.5
set stage2(y_source)   21.5

# m2 tracks
set stage2(track_a7)      2.0
set stage2(track_a7c)     9.5
set stage2(track_outc)    11.5
set stage2(track_out)     20.0

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc make_stage2_devices {side sign} {
    global stage2
    set x [expr {$sign * $stage2(x)}]
    make_device sink$side    nfet_01v8     10 2   8 $x $stage2(y_sink)    topc 1 botc 0
    make_device sinkc$side   nfet_01v8     5  0.5 8 $x $stage2(y_cascode) topc 1 botc 0
    make_device source$side  pfet_01v8_lvt 9  0.7 4 $x $stage2(y_source)  topc 0 botc 1
}

proc place_stage2 {side sign} {
    foreach name [list sink$side sinkc$side source$side] {
        place_device $name
    }
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

proc wire_stage2 {side sign} {
    global dev stage2 rails
    set x [expr {$sign * $stage2(x)}]

    # sink: sources down to the vss strip, drains to a7
    set name sink$side
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        if {$k % 2 == 0} {
            stripe_extend $name $k $rails(y_vss)
        } else {
            stripe_via $name $k $stage2(track_a7)
        }
    }
    hwire m2 $stage2(track_a7) $dev($name,s1) $dev($name,s[expr {$dev($name,nf) - 1}])
    pad_bar $name top 1 $dev($name,nf)

    # sink cascode: a7 on even stripes, out on odd
    set name sinkc$side
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        if {$k % 2 == 0} {
            stripe_via $name $k $stage2(track_a7c)
        } else {
            stripe_via $name $k $stage2(track_outc)
        }
    }
    hwire m2 $stage2(track_a7c)  $dev($name,s0) $dev($name,s$dev($name,nf))
    hwire m2 $stage2(track_outc) $dev($name,s1) $dev($name,s[expr {$dev($name,nf) - 1}])
    pad_bar $name top 1 $dev($name,nf)

    # common source: sources up to the vdd strip, drains to out
    set name source$side
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        if {$k % 2 == 0} {
            stripe_extend $name $k $rails(y_vdd)
        } else {
            stripe_via $name $k $stage2(track_out)
        }
    }
    set stage2(x_out_$side) [expr {$x + $sign * 4.0}]
    set inner [expr {$sign < 0 ? $dev($name,s[expr {$dev($name,nf) - 1}]) : $dev($name,s1)}]
    hwire m2 $stage2(track_out) $inner $stage2(x_out_$side)
    pad_bar $name bottom 1 $dev($name,nf)

    # a7 and out columns on the centre line of the side
    via2 $x $stage2(track_a7)
    via2 $x $stage2(track_a7c)
    vwire m3 $x $stage2(track_a7) $stage2(track_a7c)
    via2 $x $stage2(track_outc)
    via2 $x $stage2(track_out)
    vwire m3 $x $stage2(track_outc) $stage2(track_out)
}
