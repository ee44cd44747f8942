# ----------------------------------------------------------------------------
# stage1.tcl : input pair, tail, loads and cascodes
# ----------------------------------------------------------------------------
# The pair and the loads are one generator row each, 16 fingers and a
# dummy at each end. Finger pairs share a drain stripe and follow
# A B B A A B B A, so both halves have their centroid on the axis.

set stage1(pattern) {A B B A A B B A}

# row heights, diffusion centres
set stage1(y_tail)    0.0
set stage1(y_pair)    7.5
set stage1(y_cascode) 14.5
set stage1(y_load)    21.5
set stage1(x_cascode) 4.5

# m2 tracks across the rows
set stage1(track_o1p)  9.0
set stage1(track_o1n)  8.0
set stage1(track_tail) 6.5
set stage1(track_ttail) 1.0
set stage1(track_a3)   22.5
set stage1(track_a4)   20.5
set stage1(track_csrc) 15.5
set stage1(track_cdrn) 13.5

# m3 columns beside the centre rows, mirrored for the n side
set stage1(x_tail) 12.5
set stage1(x_a)    12.5
set stage1(x_o1)   13.5

# tap strip between tail and pair
set stage1(y_midtap) 3.775

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc make_stage1_devices {} {
    global stage1
    make_device tail  nfet_01v8     5 2   8  0.0 $stage1(y_tail)    topc 1 botc 0
    make_device pair  nfet_01v8_lvt 5 1   18 0.0 $stage1(y_pair)    topc 1 botc 1
    make_device load  pfet_01v8_lvt 5 1   18 0.0 $stage1(y_load)    topc 0 botc 1
    make_device casp  pfet_01v8_lvt 5 0.5 4  [expr {-$stage1(x_cascode)}] $stage1(y_cascode) topc 1 botc 0
    make_device casn  pfet_01v8_lvt 5 0.5 4  $stage1(x_cascode) $stage1(y_cascode) topc 1 botc 0
}

proc place_stage1 {} {
    foreach name {tail pair load casp casn} {
        place_device $name
    }
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Each end dummy has gate, drain and source on one net, so the match drops
# it as a shorted device.
proc dummy_gates {name} {
    global dev
    set nf $dev($name,nf)
    foreach {finger k} [list 1 0 $nf $nf] {
        lassign $dev($name,bottom,$finger) x1 y1 x2 y2
        set x $dev($name,s$k)
        rect m1 [expr {min($x, $x1) - 0.115}] [expr {$y1 - 0.03}] \
                [expr {max($x, $x2) + 0.115}] [expr {$y2 + 0.03}]
        rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.03}] [expr {$x + 0.115}] $dev($name,ylo)
    }
}

proc wire_stage1 {} {
    global dev stage1 rails

    set pattern $stage1(pattern)
    set nf $dev(pair,nf)
    set left  [expr {-$stage1(x_o1)}]
    set right $stage1(x_o1)

    # tail: sources down to the vss strip, drains on their own track
    for {set k 0} {$k <= $dev(tail,nf)} {incr k} {
        if {$k % 2 == 0} {
            stripe_extend tail $k $rails(y_vss)
        } else {
            stripe_via tail $k $stage1(track_ttail)
        }
    }
    hwire m2 $stage1(track_ttail) [expr {-$stage1(x_tail)}] $stage1(x_tail)
    pad_bar tail top 1 $dev(tail,nf)

    # tap strip between tail and pair, tied to the bottom strip at both ends
    set reach [expr {$stage1(x_tail) - 1.5}]
    tap_strip p [expr {-$reach}] $reach $stage1(y_midtap)
    foreach x [list [expr {-$reach}] $reach] {
        vwire m1 $x $rails(y_vss) $stage1(y_midtap) 0.34
    }

    # pair sources and dummy ends on the tail track
    for {set k 1} {$k < $nf} {incr k 2} {
        stripe_via pair $k $stage1(track_tail)
    }
    stripe_via pair 0   $stage1(track_tail)
    stripe_via pair $nf $stage1(track_tail)
    hwire m2 $stage1(track_tail) [expr {-$stage1(x_tail)}] $stage1(x_tail)
    foreach x [list [expr {-$stage1(x_tail)}] $stage1(x_tail)] {
        via2 $x $stage1(track_tail)
        via2 $x $stage1(track_ttail)
        vwire m3 $x $stage1(track_ttail) $stage1(track_tail)
    }

    # pair drains and gates, A to o1p and inp, B to o1n and inn
    set index 0
    foreach half $pattern {
        incr index
        set k [expr {2 * $index}]
        if {$half eq "A"} {
            stripe_via pair $k $stage1(track_o1p)
            set y_gate_a [pad_via pair top $k]
            pad_via pair top [expr {$k + 1}]
        } else {
            stripe_via pair $k $stage1(track_o1n)
            set y_gate_b [pad_via pair bottom $k]
            pad_via pair bottom [expr {$k + 1}]
        }
    }
    set stage1(y_inp) $y_gate_a
    set stage1(y_inn) $y_gate_b
    hwire m2 $y_gate_a [lindex [pad_spot pair top 2] 0] [lindex [pad_spot pair top [expr {$nf - 1}]] 0]
    hwire m2 $y_gate_b [lindex [pad_spot pair bottom 4] 0] [lindex [pad_spot pair bottom [expr {$nf - 3}]] 0]
    hwire m2 $stage1(track_o1p) $left  $dev(pair,s$nf)
    hwire m2 $stage1(track_o1n) $dev(pair,s0) $right

    # pair dummies, gates to their outer stripes on the tail
    dummy_gates pair

    # loads: sources and dummy ends up to the vdd strip
    for {set k 1} {$k < $nf} {incr k 2} {
        stripe_extend load $k $rails(y_vdd)
    }
    stripe_extend load 0   $rails(y_vdd)
    stripe_extend load $nf $rails(y_vdd)

    # load drains, A to a3 and B to a4
    set index 0
    foreach half $pattern {
        incr index
        set k [expr {2 * $index}]
        if {$half eq "A"} {
            stripe_via load $k $stage1(track_a3)
        } else {
            stripe_via load $k $stage1(track_a4)
        }
    }
    hwire m2 $stage1(track_a3) [expr {-$stage1(x_a)}] $dev(load,s$nf)
    hwire m2 $stage1(track_a4) $dev(load,s0) $stage1(x_a)

    # load gates on cmi, dummy gates to their outer stripes
    pad_bar load bottom 2 [expr {$nf - 1}]
    dummy_gates load

    # cascodes: sources from a3 and a4, drains to o1p and o1n
    foreach {name sign} {casp -1 casn 1} {
        set nfc $dev($name,nf)
        for {set k 0} {$k <= $nfc} {incr k} {
            if {$k % 2 == 0} {
                stripe_via $name $k $stage1(track_csrc)
            } else {
                stripe_via $name $k $stage1(track_cdrn)
            }
        }
        set inner [expr {$sign < 0 ? $dev($name,s$nfc) : $dev($name,s0)}]
        hwire m2 $stage1(track_csrc) $inner [expr {$sign * $stage1(x_a)}]
        hwire m2 $stage1(track_cdrn) $inner [expr {$sign * $stage1(x_o1)}]
    }

    # cascode gates, one pcasc bar over both
    lassign $dev(casp,top,1) x1 y1
    lassign $dev(casn,top,$dev(casn,nf)) - - x2 y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    set stage1(y_pcasc) [expr {($y1 + $y2) / 2.0}]

    # a3, a4 and o1 columns
    foreach sign {-1 1} {
        set x [expr {$sign * $stage1(x_a)}]
        set track [expr {$sign < 0 ? $stage1(track_a3) : $stage1(track_a4)}]
        via2 $x $track
        via2 $x $stage1(track_csrc)
        vwire m3 $x $stage1(track_csrc) $track
        set x [expr {$sign * $stage1(x_o1)}]
        set track [expr {$sign < 0 ? $stage1(track_o1p) : $stage1(track_o1n)}]
        via2 $x $track
        via2 $x $stage1(track_cdrn)
    }
}
