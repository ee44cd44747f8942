# ----------------------------------------------------------------------------
# ota.tcl : drawn ota core, Magic batch script
# ----------------------------------------------------------------------------
# Runs from build/layout and writes ota.gds there. Devices come from the
# kit's generators with their guard rings off, except the small power-down
# devices. Taps, wells and every wire are painted below as explicit
# rectangles, m2 running across and m3 up.

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir geometry.tcl]

scalegrid 1 2
units internal
snap internal
drc off

# ----------------------------------------------------------------------------
# Generator cells
# ----------------------------------------------------------------------------
# Contacts are read back from the saved cell, so the wiring follows the
# generator's own geometry. A cell is made once for each set of parameters
# and may be placed many times.

proc read_contacts {cell} {
    save $cell
    set handle [open $cell.mag r]
    set text [read $handle]
    close $handle

    set scale 2.0
    set inside 0
    set contacts {}
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2.0 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            set inside [expr {$layer eq "viali"}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend contacts [list [expr {$x1 * $scale / 200.0}] [expr {$y1 * $scale / 200.0}] \
                                   [expr {$x2 * $scale / 200.0}] [expr {$y2 * $scale / 200.0}]]
        }
    }
    return $contacts
}

proc generate {device args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return $made($key)
}

# MOS cell: stripes and gate pads relative to the centre of its diffusion
proc mos_cell {type w l nf args} {
    global geom
    set cell [generate $type w $w l $l nf $nf guard 0 {*}$args]
    if {[info exists geom($cell,nf)]} {
        return $cell
    }
    load $cell
    set stripes {}
    set pads {}
    foreach contact [read_contacts $cell] {
        lassign $contact x1 y1 x2 y2
        if {$y2 - $y1 > 1.0} {
            lappend stripes $contact
        } else {
            lappend pads $contact
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    if {[llength $stripes] != $nf + 1} {
        error "$cell: [llength $stripes] diffusion stripes for nf = $nf"
    }

    lassign [lindex $stripes 0] x1 y1 x2 y2
    set xc [expr {($x1 + [lindex [lindex $stripes end] 2]) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set geom($cell,nf)  $nf
    set geom($cell,xc)  $xc
    set geom($cell,yc)  $yc
    set geom($cell,ylo) [expr {$y1 - $yc}]
    set geom($cell,yhi) [expr {$y2 - $yc}]
    for {set k 0} {$k <= $nf} {incr k} {
        lassign [lindex $stripes $k] x1 - x2
        set geom($cell,s$k) [expr {($x1 + $x2) / 2.0 - $xc}]
    }
    set pitch [expr {$nf > 0 ? $geom($cell,s1) - $geom($cell,s0) : 1.0}]
    foreach pad $pads {
        lassign $pad x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0 - $xc}]
        set finger [expr {int(floor(($x - $geom($cell,s0)) / $pitch)) + 1}]
        set side [expr {$y1 > $yc ? "top" : "bottom"}]
        set geom($cell,$side,$finger) [list [expr {$x1 - $xc}] [expr {$y1 - $yc}] \
                                            [expr {$x2 - $xc}] [expr {$y2 - $yc}]]
    }
    return $cell
}

# ----------------------------------------------------------------------------
# Placed devices
# ----------------------------------------------------------------------------
# A device is a MOS cell with its diffusion centred on (x, y). Its stripe
# centres, stripe ends and gate pads are kept in dev() in core coordinates.

proc make_device {name cell x y} {
    global dev geom
    set dev($name,cell) $cell
    set dev($name,x)    $x
    set dev($name,y)    $y
    set dev($name,nf)   $geom($cell,nf)
    set dev($name,ylo)  [expr {$y + $geom($cell,ylo)}]
    set dev($name,yhi)  [expr {$y + $geom($cell,yhi)}]
    for {set k 0} {$k <= $geom($cell,nf)} {incr k} {
        set dev($name,s$k) [expr {$x + $geom($cell,s$k)}]
    }
    foreach side {top bottom} {
        for {set f 1} {$f <= $geom($cell,nf)} {incr f} {
            if {[info exists geom($cell,$side,$f)]} {
                lassign $geom($cell,$side,$f) x1 y1 x2 y2
                set dev($name,$side,$f) [list [expr {$x + $x1}] [expr {$y + $y1}] \
                                              [expr {$x + $x2}] [expr {$y + $y2}]]
            }
        }
    }
    lappend dev(names) $name
}

proc place_devices {} {
    global dev geom
    foreach name $dev(names) {
        set cell $dev($name,cell)
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um [expr {$dev($name,x) - $geom($cell,xc)}]] \
                                       [um [expr {$dev($name,y) - $geom($cell,yc)}]]
    }
}

# via from stripe k to an m2 track at height y
proc stripe_via {name k y} {
    global dev
    via1 $dev($name,s$k) $y
}

# m1 from the end of stripe k to height y
proc stripe_extend {name k y} {
    global dev
    set x $dev($name,s$k)
    if {$y > $dev($name,yhi)} {
        rect m1 [expr {$x - 0.115}] $dev($name,yhi) [expr {$x + 0.115}] $y
    } else {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $dev($name,ylo)
    }
}

# m1 bar over the gate pads of fingers first..last on one side
proc pad_bar {name side first last} {
    global dev
    lassign $dev($name,$side,$first) x1 y1
    lassign $dev($name,$side,$last) - - x2 y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

# centre of a via spot on a gate pad, moved outward so that m1 covers it
proc pad_spot {name side finger} {
    global dev
    lassign $dev($name,$side,$finger) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$side eq "top"} {
        set y [expr {$y1 - 0.03 + 0.16}]
    } else {
        set y [expr {$y2 + 0.03 - 0.16}]
    }
    return [list $x $y]
}

proc pad_via {name side finger} {
    lassign [pad_spot $name $side $finger] x y
    via1 $x $y
    return $y
}

# m1 from a gate pad out to a via at height y
proc pad_stub {name side finger y} {
    lassign [pad_spot $name $side $finger] x y_pad
    vwire m1 $x $y_pad $y 0.23
    via1 $x $y
}

# m1 plate over a dummy's stripes and gate pads on one side, out to height
# y, so that gate, source and drain sit on the net found at y
proc dummy_plate {name side y} {
    global dev
    set nf $dev($name,nf)
    set x1 [expr {$dev($name,s0) - 0.115}]
    set x2 [expr {$dev($name,s$nf) + 0.115}]
    if {$side eq "top"} {
        rect m1 $x1 [expr {$dev($name,yhi) - 0.3}] $x2 $y
    } else {
        rect m1 $x1 $y $x2 [expr {$dev($name,ylo) + 0.3}]
    }
}

# ----------------------------------------------------------------------------
# Resistor arrays
# ----------------------------------------------------------------------------
# An array is one generator cell of nx segments, placed with its centre on
# (x, y), upright (0) or turned a quarter clockwise (90). Each segment's two
# end contacts are kept as res(name,k,low) and res(name,k,high) boxes,
# numbered west to east (upright) or south to north (turned), with low the
# south end (upright) or the west end (turned).

proc make_array {name device l nx x y orientation} {
    global res
    set cell [generate $device l $l nx $nx guard 0]
    load $cell
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 400.0}]
    set cy [expr {($by1 + $by2) / 400.0}]

    set heads {}
    foreach contact [read_contacts $cell] {
        lassign $contact x1 y1 x2 y2
        set x1 [expr {$x1 - $cx}]
        set x2 [expr {$x2 - $cx}]
        set y1 [expr {$y1 - $cy}]
        set y2 [expr {$y2 - $cy}]
        if {$orientation == 90} {
            lassign [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] x1 y1 x2 y2
        }
        lappend heads [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    if {[llength $heads] != 2 * $nx} {
        error "$name: [llength $heads] end contacts for nx = $nx"
    }

    # sort by segment, then by end
    set across [expr {$orientation == 90 ? 1 : 0}]
    set along  [expr {$orientation == 90 ? 0 : 1}]
    set heads [lsort -real -index $across $heads]
    for {set k 0} {$k < $nx} {incr k} {
        set pair [lsort -real -index $along [lrange $heads [expr {2 * $k}] [expr {2 * $k + 1}]]]
        set res($name,$k,low)  [lindex $pair 0]
        set res($name,$k,high) [lindex $pair 1]
    }
    set res($name,cell) $cell
    set res($name,origin) [list [expr {$x - ($orientation == 90 ? $cy : $cx)}] \
                                [expr {$y + ($orientation == 90 ? $cx : -$cy)}]]
    set res($name,orientation) $orientation
    set res($name,box) [expr {$orientation == 90 ? \
        [list [expr {$x - ($by2 - $by1) / 400.0}] [expr {$y - ($bx2 - $bx1) / 400.0}] \
              [expr {$x + ($by2 - $by1) / 400.0}] [expr {$y + ($bx2 - $bx1) / 400.0}]] : \
        [list [expr {$x - ($bx2 - $bx1) / 400.0}] [expr {$y - ($by2 - $by1) / 400.0}] \
              [expr {$x + ($bx2 - $bx1) / 400.0}] [expr {$y + ($by2 - $by1) / 400.0}]]}]
    lappend res(names) $name
}

proc place_arrays {} {
    global res
    foreach name $res(names) {
        lassign $res($name,origin) x y
        box values 0 0 0 0
        if {$res($name,orientation) == 90} {
            getcell $res($name,cell) 90 child 0 0 parent [um $x] [um $y]
        } else {
            getcell $res($name,cell) child 0 0 parent [um $x] [um $y]
        }
    }
}

# closed p+ tap ring 0.9 um round an array placed on the axis; returns
# the x of its east side and the y of its south side
proc array_ring {name} {
    global res
    lassign $res($name,box) x1 y1 x2 y2
    set ring_x [expr {$x2 + 0.9}]
    set ring_y1 [expr {$y1 - 0.9}]
    tap_ring p [expr {-$ring_x}] $ring_y1 $ring_x [expr {$y2 + 0.9}]
    return [list $ring_x $ring_y1]
}

# an array's end contact out on m2 to a column, then on m3 to its net's
# track of a device row
proc head_to_track {name k end row net column} {
    lassign [head_center $name $k $end] x y
    via1 $x $y
    hwire m2 $y $x $column
    via2 $column $y
    set y_track [track_y $row $net $column]
    vwire m3 $column $y $y_track
    via2 $column $y_track
    track_reach $row $net $column
}

proc head_center {name k end} {
    global res
    lassign $res($name,$k,$end) x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ----------------------------------------------------------------------------
# Sub-cells
# ----------------------------------------------------------------------------
# A sub-cell's pins are read from the labels of its saved .mag, and a
# placed copy maps them to the top cell. A copy with flip set is mirrored
# about its own west edge.

proc read_pins {cell} {
    set handle [open $cell.mag r]
    set text [read $handle]
    close $handle

    set scale 2.0
    set pins [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2.0 * $numerator / $denominator}]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name] ||
                  [regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict lappend pins $name [list $layer [expr {$x1 * $scale / 200.0}] [expr {$y1 * $scale / 200.0}] \
                                                 [expr {$x2 * $scale / 200.0}] [expr {$y2 * $scale / 200.0}]]
        }
    }
    return $pins
}

proc place_block {name cell x y flip} {
    global block
    box values 0 0 0 0
    if {$flip} {
        getcell $cell child 0 0 parent [um $x] [um $y] h
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    set block($name,x) $x
    set block($name,y) $y
    set block($name,flip) $flip
    set block($name,pins) [read_pins $cell]
}

# pin of a placed copy as {layer x1 y1 x2 y2}, first label of that name
proc pin {name net} {
    global block
    if {![dict exists $block($name,pins) $net]} {
        error "$name has no pin $net"
    }
    lassign [lindex [dict get $block($name,pins) $net] 0] layer x1 y1 x2 y2
    set y1 [expr {$block($name,y) + $y1}]
    set y2 [expr {$block($name,y) + $y2}]
    if {$block($name,flip)} {
        return [list $layer [expr {$block($name,x) - $x2}] $y1 [expr {$block($name,x) - $x1}] $y2]
    }
    return [list $layer [expr {$block($name,x) + $x1}] $y1 [expr {$block($name,x) + $x2}] $y2]
}

proc pin_center {name net} {
    lassign [pin $name $net] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

source [file join $layout_dir stage1.tcl]
source [file join $layout_dir stage2.tcl]
source [file join $layout_dir cmfb.tcl]
source [file join $layout_dir trim_bank.tcl]

# ----------------------------------------------------------------------------
# Rails and buses
# ----------------------------------------------------------------------------
# Bias, trim and enable buses run under the whole macro, supplies lowest.

set rails(x_vdd) 52.4
set rails(x_well) 53.0

set buses {
    pcasc -29.6  ncasc -30.4  nbias -31.2
    t0    -32.0  t0b   -32.8  t1    -33.6  t1b -34.4  t2 -35.2  t2b -36.0
    en    -36.8  enb   -37.6
    vss   -38.6  vdd   -39.6
}

proc bus_y {net} {
    global buses
    return [dict get $buses $net]
}

proc draw_rails {} {
    global rails stage1 stage2 bank buses

    # vdd rail across the core, one n-well for every pmos
    tap_strip n [expr {-$rails(x_vdd)}] $rails(x_vdd) $stage1(y_vdd)
    set y_well [expr {$stage2(m5_bottom) - 0.6}]
    rect nwell [expr {-$rails(x_well)}] $y_well $rails(x_well) $stage1(well_top)

    foreach {net y} $buses {
        set width [expr {$net in {vdd vss} ? 0.6 : 0.32}]
        hwire m2 $y [expr {-$bank(bus_x)}] $bank(bus_x) $width
    }
}

# ----------------------------------------------------------------------------
# Bias, o1 and output routes
# ----------------------------------------------------------------------------

set core(x_nbias) 33.8
set core(x_pcasc) 35.4

# gate pad up to m3, then down a column to a bus
proc drop_to_bus {name side finger net} {
    lassign [pad_spot $name $side $finger] x y
    via12 $x $y
    via2 $x [bus_y $net]
    vwire m3 $x $y [bus_y $net]
}

proc wire_core {} {
    global core dev stage1 stage2 cmfb

    foreach sign {-1 1} side {p n} {

        # nbias from the tail bar, pcasc from the cascode bar
        foreach {net x_pad y_pad} [list nbias $stage1(x_nbias) $stage1(y_nbias) \
                                        pcasc $stage1(x_pcasc) $stage1(y_pcasc)] {
            set x [expr {$sign * $core(x_$net)}]
            hwire m2 $y_pad [expr {$sign * $x_pad}] $x
            via2 $x $y_pad
            via2 $x [bus_y $net]
            vwire m3 $x $y_pad [bus_y $net]
        }

        # sinks and sink cascodes, from their outer fingers
        set outer [expr {$sign < 0 ? 1 : $dev(sink$side,nf)}]
        drop_to_bus sink$side top $outer nbias
        set outer [expr {$sign < 0 ? 1 : $dev(sinkc$side,nf)}]
        drop_to_bus sinkc$side top $outer ncasc

        # o1 from the cascode lane to the M5 gates and the bank column
        set net o1$side
        set nf $dev(source$side,nf)
        set inner [expr {$sign < 0 ? $nf : 1}]
        lassign [pad_spot source$side bottom $inner] x_gate y_gate
        set y_lane [track_y cascode $net $x_gate]
        via1 $x_gate $y_gate
        vwire m2 $x_gate $y_lane $y_gate
        set x [expr {$sign * ($stage2(x) + $stage2(x_o1))}]
        track_reach cascode $net $x
        via2 $x $y_lane
        set core(y_lane_$side) $y_lane

        # out down its column to the averaging network
        set x_out $stage2(x_out_$side)
        vwire m3 $x_out $stage2(y_out_$side) $cmfb(y_out)
        via2 $x_out $cmfb(y_out)
        set k [expr {$sign < 0 ? 1 : 20}]
        hwire m2 $cmfb(y_out) $x_out $cmfb(x_end_$k)
    }
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

proc wire_supplies {} {
    global stage1 stage2 cmfb rails

    foreach sign {-1 1} {

        # vdd rail down each side
        set x [expr {$sign * ($stage2(x) + $stage2(x_vdd))}]
        via12 $x $stage1(y_vdd)
        via2 $x [bus_y vdd]
        vwire m3 $x $stage1(y_vdd) [bus_y vdd] 0.8

        # vss from the pair's ring and each sink's strip
        foreach {x y} [list [expr {$sign * $stage1(ring_x)}] $stage1(ring_bottom) \
                            [expr {$sign * ($stage2(x) + $stage2(x_vss))}] $stage2(y_vss)] {
            via12 $x $y
            via2 $x [bus_y vss]
            vwire m3 $x $y [bus_y vss] 0.6
        }
    }

    # averaging array's ring, on the axis
    set y $cmfb(average_ring_y)
    via12 0.0 $y
    via2 0.0 [bus_y vss]
    vwire m3 0.0 $y [bus_y vss] 0.6
}

# ----------------------------------------------------------------------------
# Trim banks
# ----------------------------------------------------------------------------
# The banks sit outside the stage-2 halves with their west edge, where o1
# and out are, turned to the core. Their gate pins drop to the trim buses.

set bank(x)     [expr {$stage2(x) + 12.4}]
set bank(y)     1.5
set bank(bus_x) [expr {$bank(x) + 25.0}]

proc place_banks {} {
    global bank
    place_block bankp trim_bank [expr {-$bank(x)}] $bank(y) 1
    place_block bankn trim_bank $bank(x) $bank(y) 0
}

proc wire_banks {} {
    global bank core stage2

    foreach {name side sign} {bankp p -1 bankn n 1} {

        # o1 down its column, out across from the out column
        lassign [pin_center $name o1] x_pin y_pin
        set x [expr {$sign * ($stage2(x) + $stage2(x_o1))}]
        via2 $x $y_pin
        vwire m3 $x $core(y_lane_$side) $y_pin
        hwire m2 $y_pin $x $x_pin

        lassign [pin_center $name out] x_pin y_pin
        set x $stage2(x_out_$side)
        via2 $x $y_pin
        hwire m2 $y_pin $x $x_pin

        # gate pins, m2 stub down to an m3 drop
        foreach net {t0 t0b t1 t1b t2 t2b en} {
            lassign [pin $name $net] layer x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y_stub [expr {$y1 - 0.7}]
            vwire m2 $x $y_stub $y1
            via2 $x $y_stub
            via2 $x [bus_y $net]
            vwire m3 $x $y_stub [bus_y $net]
        }

        # supplies, an m3 drop in the widest gap between the gate drops
        set drops {}
        foreach net {t0 t0b t1 t1b t2 t2b en} {
            lappend drops [lindex [pin_center $name $net] 0]
        }
        foreach net {vdd vss} {
            lassign [pin $name $net] layer x1 y1 x2 y2
            set best_x $x1
            set best_gap 0.0
            for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.5} {set x [expr {$x + 0.05}]} {
                set gap [tcl::mathfunc::min {*}[lmap drop $drops {expr {abs($x - $drop)}}]]
                if {$gap > $best_gap} {
                    set best_x $x
                    set best_gap $gap
                }
            }
            if {$best_gap < 1.0} {
                error "$name: no room for the $net drop between the gate drops"
            }
            vwire m3 $best_x [bus_y $net] $y1 0.8
            via2 $best_x [bus_y $net]
        }
    }
}

# ----------------------------------------------------------------------------
# Power-down devices
# ----------------------------------------------------------------------------
# Each is a generator cell in its own guard ring, placed by the ring's
# centre. Offsets from that centre are the generator's: stripes at +-0.22
# with their middle 0.18 up (pfet 0.42/0.15) or 0.155 up (nfet 1/0.15), gate
# pad 0.35 or 0.62 down, ring bars at +-0.865 or +-1.13. The o1 pull-ups sit
# in the well pocket between M5 and the core's columns, level with M5's
# gate bar; the cmi pull-up shares the east pocket and the nbias pull-down
# stands between the west nbias column and the pair ring's vss column.

set powerdown(x_o1)    40.2
set powerdown(y_o1)    21.4
set powerdown(x_cmi)   37.6
set powerdown(x_nbias) -31.8
set powerdown(y_nbias) -20.0

proc switch_cell {device w args} {
    return [generate $device w $w l 0.15 nf 1 topc 0 botc 1 {*}$args]
}

proc make_powerdown_devices {} {
    switch_cell pfet_01v8 0.42 viagb 0 viagt 100
    switch_cell nfet_01v8 1 viagb 100
}

proc place_switch {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Pull-up on o1 of one side: drain joined on m1 to the inner end of M5's
# gate bar, source and ring up to the vdd rail, gate down a column to en.
proc draw_o1_pullup {side sign} {
    global powerdown dev stage1
    set x [expr {$sign * $powerdown(x_o1)}]
    set y $powerdown(y_o1)
    place_switch [switch_cell pfet_01v8 0.42 viagb 0 viagt 100] $x $y

    # drain to the gate bar
    set name source$side
    set inner [expr {$sign < 0 ? $dev($name,nf) : 1}]
    lassign $dev($name,bottom,$inner) x1 y1 x2 y2
    set x_bar [expr {$sign < 0 ? $x2 + 0.06 : $x1 - 0.06}]
    rect m1 $x_bar [expr {$y1 - 0.03}] [expr {$x + $sign * 0.22}] [expr {$y2 + 0.03}]

    # source to the rail
    vwire m1 [expr {$x - $sign * 0.22}] [expr {$y + 0.18}] $stage1(y_vdd) 0.23

    # gate
    gate_to_bus $x [expr {$y - 0.35}] [expr {$y - 1.35}] en
}

# Pull-up on cmi, in the east pocket: drain up to the cmi track, which is
# drawn out to it, gate on m2 from the o1n pull-up's gate.
proc draw_cmi_pullup {} {
    global powerdown stage1
    set x $powerdown(x_cmi)
    set y $powerdown(y_o1)
    place_switch [switch_cell pfet_01v8 0.42 viagb 0 viagt 100] $x $y

    set x_drain [expr {$x - 0.27}]
    set y_cmi [track_y loadgate cmi $x_drain]
    via1 $x_drain [expr {$y + 0.18}]
    vwire m2 $x_drain [expr {$y + 0.18}] $y_cmi
    track_reach loadgate cmi $x_drain

    vwire m1 [expr {$x + 0.22}] [expr {$y + 0.18}] $stage1(y_vdd) 0.23

    via1 $x [expr {$y - 0.35}] flat
    hwire m2 [expr {$y - 0.35}] $x $powerdown(x_o1)

    # one well under both pull-ups, whose own wells reach below the core's
    rect nwell [expr {$x - 1.055}] [expr {$y - 1.13}] [expr {$powerdown(x_o1) + 1.055}] [expr {$y + 1.13}]
}

# Pull-down on nbias, west of the core: drain to the nbias column, source
# and ring to the vss column of the pair ring, gate down to enb.
proc draw_nbias_pulldown {} {
    global powerdown core stage1
    set x $powerdown(x_nbias)
    set y $powerdown(y_nbias)
    place_switch [switch_cell nfet_01v8 1 viagb 100] $x $y

    set middle [expr {$y + 0.155}]
    set x_nbias [expr {-$core(x_nbias)}]
    set x_vss [expr {-$stage1(ring_x)}]
    via1 [expr {$x - 0.27}] $middle
    hwire m2 $middle $x_nbias [expr {$x - 0.27}]
    via2 $x_nbias $middle

    set y_ring [expr {$y - 1.13}]
    foreach {x_from y_from} [list [expr {$x + 0.27}] $middle [expr {$x + 0.54}] $y_ring] {
        via1 $x_from $y_from
        hwire m2 $y_from $x_from $x_vss
        via2 $x_vss $y_from
    }

    gate_to_bus $x [expr {$y - 0.62}] [expr {$y - 1.7}] enb
}

# gate contact on m1 down to y_via on m2, then on m3 to a bus
proc gate_to_bus {x y_gate y_via net} {
    via1 $x $y_gate flat
    vwire m2 $x $y_gate $y_via
    via2 $x $y_via
    vwire m3 $x $y_via [bus_y $net]
    via2 $x [bus_y $net]
}

proc wire_powerdown {} {
    draw_o1_pullup p -1
    draw_o1_pullup n  1
    draw_cmi_pullup
    draw_nbias_pulldown
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc label_ports {} {
    global stage1 stage2 cmfb
    set y_gate $stage1(y_gate)

    port_label vdd   m1 0.0 $stage1(y_vdd)             1
    port_label vss   m1 0.0 $stage1(ring_bottom)       2
    port_label inp   m2 -5.0 [track_y gate inp -5.0]   3
    port_label inn   m2 5.0 [track_y gate inn 5.0]     4
    port_label outp  m2 [expr {$stage2(x_out_p) + 1.0}] $stage2(y_out_p) 5
    port_label outn  m2 [expr {$stage2(x_out_n) - 1.0}] $stage2(y_out_n) 6
    port_label vocm  m2 0.0 [track_y gate vocm 0.0]    7
    port_label cmo   m3 [expr {-$cmfb(x_cmo)}] 12.0    8
    port_label cmi   m2 0.0 [track_y loadgate cmi 0.0] 9
    set index 10
    foreach net {nbias ncasc pcasc t0 t0b t1 t1b t2 t2b en enb} {
        port_label $net m2 0.0 [bus_y $net] $index
        incr index
    }

    # inner nets kept by name for probes
    port_label o1p m2 -6.0 [track_y cascode o1p -6.0]
    port_label o1n m2 6.0 [track_y cascode o1n 6.0]
    port_label cm  m2 0.0 $cmfb(y_cm)
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

proc draw_ota {} {
    make_stage1_devices
    make_cmfb_devices
    make_stage2_devices p -1
    make_stage2_devices n  1
    make_powerdown_devices
    draw_trim_bank

    load ota
    place_devices
    place_arrays
    place_cmfb
    place_banks

    wire_stage1
    wire_cmfb
    wire_stage2 p -1
    wire_stage2 n  1
    wire_core
    wire_supplies
    wire_banks
    wire_powerdown
    foreach row {tail pair gate cascode drain load loadgate} {
        draw_tracks $row
    }
    draw_rails

    label_ports
    save ota
}

if {[catch {draw_ota} message]} {
    puts stderr "ota.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ota.tcl: core %.1f x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
drc on
drc catchup
drc check
set errors [drc list count total]
puts "ota.tcl: Magic DRC errors $errors"
foreach {rule boxes} [drc listall why] {
    puts "ota.tcl: [llength $boxes] x $rule"
    foreach area [lrange $boxes 0 2] {
        puts "    [lmap value $area {expr {$value / 200.0}}]"
    }
}
writeall force
gds write ota.gds
quit -noprompt
