# ----------------------------------------------------------------------------
# stage1.tcl : input pair, tail, loads, cascodes and source resistors
# ----------------------------------------------------------------------------
# The rows are mirror images about the axis with the p and n sides swapped,
# so every device of one side has its twin at the mirrored place. The CMFB
# mirror (M11, M12, their cascodes) and split tails (M13, M14) are units of
# the load, cascode and tail rows, under the same end dummies.

source [file join [file dirname [info script]] geometry.tcl]

# pair and tail: slots of two fingers about a drain stripe
set stage1(pair_pattern)    {A B B A B A A B}
set stage1(tail_pattern)    {B A C A A C A B}

# loads and cascodes: units of two fingers, each on its own diffusion
set stage1(load_pattern)    {C A D B B D A C C B D A A D B C}
set stage1(cascode_pattern) {C A B D D A B C}
set stage1(load_pitch)      3.4
set stage1(cascode_pitch)   6.8

# nets of each kind: source, drain, gate
set stage1(pair_nets)    {A {tail o1p inp} B {tail o1n inn}}
set stage1(tail_nets)    {A {vss tail nbias} B {vss s9 nbias} C {vss s10 nbias}}
set stage1(load_nets)    {A {s3 a3 cmi} B {s4 a4 cmi} C {s11 a11 cmo} D {s12 a12 d10}}
set stage1(cascode_nets) {A {a3 o1p pcasc} B {a4 o1n pcasc} C {a11 cmo pcasc} D {a12 d10 pcasc}}

# rows, diffusion centres
set stage1(y_tail)    0.0
set stage1(y_pair)    8.2
set stage1(y_cascode) 18.6
set stage1(y_load)    26.4

# tap ring round the nmos rows, centre lines
set stage1(ring_x)      29.8
set stage1(ring_bottom) -8.8
set stage1(ring_top)    13.5

# n-well with its tap strips; the upper strip is the core's vdd rail
set stage1(well_x)      33.3
set stage1(well_bottom) 14.6
set stage1(well_top)    32.2
set stage1(y_ntap)      15.2
set stage1(y_vdd)       31.6

# source resistors, turned across, centre of the array
set stage1(y_rs)        39.6

# o1 columns beside the pair, and the crossovers' half widths
set stage1(x_o1)        12.3
set stage1(x_jump)      12.4
set stage1(x_rs)        {s3 14.0 s11 14.8 vdd 15.6 vss 16.6}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Each m2 track has a height on the west half and one on the east half. A
# p-side net and its n-side twin swap heights at the axis, where one of
# them crosses the other on m3.

proc track {row net west {east ""}} {
    global tracks
    if {$east eq ""} {
        set east $west
    }
    set tracks($row,$net) [list $west $east]
    lappend tracks($row) $net
}

# tail row and the gap above it
track tail vss   0.0
track tail tail1 3.3
track tail s9    3.9
track tail s10   4.5
track tail tail2 5.1

# over the pair, and its gate lanes
track pair o1p 7.8 8.6
track pair o1n 8.6 7.8
set stage1(y_gate) [expr {$stage1(y_pair) + 2.82}]
track gate inp  $stage1(y_gate) [expr {$stage1(y_gate) + 0.7}]
track gate inn  [expr {$stage1(y_gate) + 0.7}] $stage1(y_gate)
track gate vocm [expr {$stage1(y_gate) + 1.4}]

# over the cascodes, the gap above them, over the loads, the load gates
track cascode cmo 17.4
track cascode o1p 18.2 19.0
track cascode o1n 19.0 18.2
track cascode d10 19.8
track drain a11 21.7
track drain a3  22.3 22.9
track drain a4  22.9 22.3
track drain a12 23.5
track load s11 25.2
track load s3  26.0 26.8
track load s4  26.8 26.0
track load s12 27.6
set stage1(y_load_gate) [expr {$stage1(y_load) + 2.865}]
track loadgate cmi $stage1(y_load_gate)
track loadgate cmo [expr {$stage1(y_load_gate) + 0.7}]
track loadgate d10 [expr {$stage1(y_load_gate) + 1.4}]

# crossing pairs, p-side net first, and the half width of each crossing
set stage1(crossings) {
    pair     o1p o1n 0.7
    gate     inp inn 1.0
    cascode  o1p o1n 0.7
    drain    a3  a4  0.7
    load     s3  s4  0.7
}

proc track_y {row net x} {
    global tracks
    lassign $tracks($row,$net) west east
    return [expr {$x < 0 ? $west : $east}]
}

# a via onto a track, which then reaches it
proc track_via {row net x} {
    global reach
    set y [track_y $row $net $x]
    via1 $x $y
    lappend reach($row,$net) $x
    return $y
}

# x that a track must reach without a via there
proc track_reach {row net x} {
    global reach
    lappend reach($row,$net) $x
}

proc crossing_of {row net} {
    global stage1
    foreach {r p n c} $stage1(crossings) {
        if {$r eq $row && ($net eq $p || $net eq $n)} {
            return [list [expr {$net eq $p ? "p" : "n"}] $c]
        }
    }
    return {}
}

proc draw_tracks {row} {
    global tracks reach
    foreach net $tracks($row) {
        if {![info exists reach($row,$net)]} {
            continue
        }
        lassign $tracks($row,$net) west east
        set xs $reach($row,$net)
        set crossing [crossing_of $row $net]
        if {$crossing eq ""} {
            hwire m2 $west [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            continue
        }

        # p net: m2 to -c, m3 across at its west height and up to its
        # east height at +c; n net: m2 with a jog on the axis
        lassign $crossing role c
        set west_xs [lmap x $xs {expr {$x < 0 ? $x : [continue]}}]
        set east_xs [lmap x $xs {expr {$x > 0 ? $x : [continue]}}]
        set middle [expr {$role eq "p" ? $c : 0.0}]
        hwire m2 $west [tcl::mathfunc::min {*}$west_xs] [expr {-$middle}]
        hwire m2 $east $middle [tcl::mathfunc::max {*}$east_xs]
        if {$role eq "p"} {
            via2 [expr {-$c}] $west
            hwire m3 $west [expr {-$c}] $c
            vwire m3 $c $west $east 0.4
            via2 $c $east
        } else {
            vwire m2 0.0 $west $east
        }
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc make_stage1_devices {} {
    global stage1

    # pair and tail, one generator row each with a dummy finger at each end
    make_device pair [mos_cell nfet_01v8_lvt 5 1 18 topc 1 botc 0] 0.0 $stage1(y_pair)
    make_device tail [mos_cell nfet_01v8     5 2 18 topc 0 botc 1] 0.0 $stage1(y_tail)

    # loads, gates on top, and a dummy unit at each end
    set cell [mos_cell pfet_01v8_lvt 5 1 2 topc 1 botc 0]
    set count [llength $stage1(load_pattern)]
    for {set i -1} {$i <= $count} {incr i} {
        set x [expr {($i - ($count - 1) / 2.0) * $stage1(load_pitch)}]
        make_device load$i $cell $x $stage1(y_load)
    }

    # cascodes, gates below; the end dummies sit one load pitch out
    set cell [mos_cell pfet_01v8_lvt 5 0.5 2 topc 0 botc 1]
    set count [llength $stage1(cascode_pattern)]
    for {set j -1} {$j <= $count} {incr j} {
        set x [expr {($j - ($count - 1) / 2.0) * $stage1(cascode_pitch)}]
        if {$j < 0} {
            set x [expr {$x + $stage1(cascode_pitch) - $stage1(load_pitch)}]
        } elseif {$j == $count} {
            set x [expr {$x - $stage1(cascode_pitch) + $stage1(load_pitch)}]
        }
        make_device cascode$j $cell $x $stage1(y_cascode)
    }

    # source resistors: dummy, R11, R3, R4, R12, dummy from south to north
    make_array rs res_high_po_1p41 20 6 0.0 $stage1(y_rs) 90
}

# ----------------------------------------------------------------------------
# Pair and tail
# ----------------------------------------------------------------------------

proc wire_pair {} {
    global dev stage1
    set nf $dev(pair,nf)

    # sources and the outer dummy stripes down to the upper tail track
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            stripe_extend pair $k [track_y tail tail2 0.0]
            track_via tail tail2 $dev(pair,s$k)
        }
    }

    # drains over the row, gates on their lanes: the west half's p fingers
    # and the east half's n fingers take the lower lane at the pads
    set index 0
    foreach kind $stage1(pair_pattern) {
        incr index
        set k [expr {2 * $index}]
        lassign [dict get $stage1(pair_nets) $kind] - drain gate
        track_via pair $drain $dev(pair,s$k)
        foreach finger [list $k [expr {$k + 1}]] {
            lassign [pad_spot pair top $finger] x y_pad
            set y [track_y gate $gate $x]
            if {abs($y - $y_pad) < 0.01} {
                via1 $x $y
            } else {
                pad_stub pair top $finger $y
            }
            track_reach gate $gate $x
        }
    }

    # dummy fingers: gate pad joined to the outer stripe
    foreach {finger k} [list 1 0 $nf $nf] {
        lassign $dev(pair,top,$finger) x1 y1 x2 y2
        set x $dev(pair,s$k)
        rect m1 [expr {min($x, $x1) - 0.115}] [expr {$y1 - 0.03}] \
                [expr {max($x, $x2) + 0.115}] [expr {$y2 + 0.03}]
        rect m1 [expr {$x - 0.115}] $dev(pair,yhi) [expr {$x + 0.115}] $y2
    }

    # o1 columns beside the pair
    foreach {net sign} {o1p -1 o1n 1} {
        set x [expr {$sign * $stage1(x_o1)}]
        track_reach pair $net $x
        track_reach cascode $net $x
        via2 $x [track_y pair $net $x]
        via2 $x [track_y cascode $net $x]
        vwire m3 $x [track_y pair $net $x] [track_y cascode $net $x]
    }
}

proc wire_tail {} {
    global dev stage1
    set nf $dev(tail,nf)

    # sources and outer stripes on the vss track over the row
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            track_via tail vss $dev(tail,s$k)
        }
    }

    # drains up to their tracks over the gap
    set index 0
    foreach kind $stage1(tail_pattern) {
        incr index
        set k [expr {2 * $index}]
        lassign [dict get $stage1(tail_nets) $kind] - drain
        set net [expr {$drain eq "tail" ? "tail1" : $drain}]
        stripe_extend tail $k [track_y tail $net 0.0]
        track_via tail $net $dev(tail,s$k)
    }

    # nbias bar over the active gates, out on m2 at both ends
    pad_bar tail bottom 2 [expr {$nf - 1}]
    foreach finger [list 2 [expr {$nf - 1}]] {
        set stage1(y_nbias) [pad_via tail bottom $finger]
    }
    set stage1(x_nbias) [lindex [pad_spot tail bottom [expr {$nf - 1}]] 0]

    # dummy gates to their outer stripes
    foreach {finger k} [list 1 0 $nf $nf] {
        lassign $dev(tail,bottom,$finger) x1 y1 x2 y2
        set x $dev(tail,s$k)
        rect m1 [expr {min($x, $x1) - 0.115}] [expr {$y1 - 0.03}] \
                [expr {max($x, $x2) + 0.115}] [expr {$y2 + 0.03}]
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $dev(tail,ylo)
    }

    # tail tracks joined beside the pair, vss track out to the ring
    foreach sign {-1 1} {
        set x [expr {$sign * $stage1(x_jump)}]
        foreach net {tail1 tail2} {
            track_reach tail $net $x
            via2 $x [track_y tail $net $x]
        }
        vwire m3 $x [track_y tail tail1 $x] [track_y tail tail2 $x]
        set x [expr {$sign * $stage1(ring_x)}]
        track_via tail vss $x
    }
}

# ----------------------------------------------------------------------------
# Cascodes and loads
# ----------------------------------------------------------------------------

proc wire_cascodes {} {
    global dev stage1
    set count [llength $stage1(cascode_pattern)]

    # sources up to the drain gap, drains over the row
    set j 0
    foreach kind $stage1(cascode_pattern) {
        lassign [dict get $stage1(cascode_nets) $kind] source drain
        set name cascode$j
        foreach k {0 2} {
            stripe_extend $name $k [track_y drain $source $dev($name,s$k)]
            track_via drain $source $dev($name,s$k)
        }
        track_via cascode $drain $dev($name,s1)
        incr j
    }

    # pcasc bar under every active gate, out on m2 at both ends
    lassign $dev(cascode0,bottom,1) x1 y1
    lassign $dev(cascode[expr {$count - 1}],bottom,2) - - x2 y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    pad_via cascode0 bottom 1
    set stage1(y_pcasc) [pad_via cascode[expr {$count - 1}] bottom 2]
    set stage1(x_pcasc) [lindex [pad_spot cascode[expr {$count - 1}] bottom 2] 0]

    # end dummies on the lower tap strip
    foreach j [list -1 $count] {
        dummy_plate cascode$j bottom $stage1(y_ntap)
    }
}

proc wire_loads {} {
    global dev stage1
    set count [llength $stage1(load_pattern)]

    # sources over the row, drains down to the drain gap, gates on top
    set i 0
    foreach kind $stage1(load_pattern) {
        lassign [dict get $stage1(load_nets) $kind] source drain gate
        set name load$i
        foreach k {0 2} {
            track_via load $source $dev($name,s$k)
        }
        stripe_extend $name 1 [track_y drain $drain $dev($name,s1)]
        track_via drain $drain $dev($name,s1)

        pad_bar $name top 1 2
        set x $dev($name,s1)
        set y [track_y loadgate $gate $x]
        lassign [pad_spot $name top 1] - y_pad
        vwire m1 $x $y_pad $y 0.23
        via1 $x $y
        track_reach loadgate $gate $x
        incr i
    }

    # end dummies on the vdd rail
    foreach i [list -1 $count] {
        dummy_plate load$i top $stage1(y_vdd)
    }
}

# ----------------------------------------------------------------------------
# Source resistors
# ----------------------------------------------------------------------------
# Rows 1 to 4 are R11, R3, R4 and R12. Each resistor has its source end on
# its own side of the axis (R11 and R3 west, R4 and R12 east), so the
# array is a mirror image of itself with the sides swapped. The dummies'
# ends are tied to the array's tap ring.

proc wire_source_resistors {} {
    global res stage1

    lassign [array_ring rs] ring_x ring_y1
    set stage1(rs_ring_y) $ring_y1

    foreach k {0 5} {
        foreach end {low high} sign {-1 1} {
            lassign [head_center rs $k $end] x y
            hwire m1 $y $x [expr {$sign * $ring_x}] 0.3
        }
    }

    # source ends out to their columns, down to their tracks over the loads
    foreach {k end net sign} {1 low s11 -1 2 low s3 -1 3 high s4 1 4 high s12 1} {
        set column [expr {$sign * [dict get $stage1(x_rs) [string map {4 3 12 11} $net]]}]
        head_to_track rs $k $end load $net $column
    }

    # vdd ends joined by m1 on each side, then down to the vdd rail
    foreach {ka kb end sign} {3 4 low -1 1 2 high 1} {
        lassign [head_center rs $ka $end] x ya
        lassign [head_center rs $kb $end] - yb
        vwire m1 $x $ya $yb 0.5
        set y [expr {($ya + $yb) / 2.0}]
        set column [expr {$sign * [dict get $stage1(x_rs) vdd]}]
        via1 $x $y
        hwire m2 $y $x $column
        via2 $column $y
        vwire m3 $column $y $stage1(y_vdd)
        via12 $column $stage1(y_vdd)
    }

    # tap ring down to the pair's ring on both sides
    foreach sign {-1 1} {
        set column [expr {$sign * [dict get $stage1(x_rs) vss]}]
        hwire m1 $ring_y1 [expr {$sign * $ring_x}] $column 0.35
        via12 $column $ring_y1
        vwire m3 $column $ring_y1 $stage1(ring_top) 0.6
        via12 $column $stage1(ring_top)
    }
}

# ----------------------------------------------------------------------------
# Wells, taps and ring
# ----------------------------------------------------------------------------

proc draw_stage1_wells {} {
    global stage1
    set x [expr {$stage1(ring_x)}]
    tap_ring p [expr {-$x}] $stage1(ring_bottom) $x $stage1(ring_top)

    set w $stage1(well_x)
    rect nwell [expr {-$w}] $stage1(well_bottom) $w $stage1(well_top)
    tap_strip n [expr {0.5 - $w}] [expr {$w - 0.5}] $stage1(y_ntap)

    # lower strip tied to the vdd rail outside the rows
    foreach sign {-1 1} {
        set x [expr {$sign * ($w - 0.6)}]
        vwire m1 $x $stage1(y_ntap) $stage1(y_vdd) 0.34
    }
}

proc wire_stage1 {} {
    wire_pair
    wire_tail
    wire_cascodes
    wire_loads
    wire_source_resistors
    draw_stage1_wells
}
