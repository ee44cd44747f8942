# ----------------------------------------------------------------------------
# ota.tcl : drawn ota core, Magic batch script
# ----------------------------------------------------------------------------
# Runs from build/layout and writes ota.gds there. Devices come from the
# kit's generators with their guard rings off. Taps, wells and every wire
# are painted below as explicit rectangles, m2 running across and m3 up.

set layout_dir [file dirname [file normalize [info script]]]

scalegrid 1 2
units internal
snap internal
drc off

# ----------------------------------------------------------------------------
# Geometry helpers, all in um
# ----------------------------------------------------------------------------

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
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

# m1 to m2, and m2 to m3
proc via1 {x y} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# horizontal tap strip with its contacts on m1
proc tap_strip {kind xa xb y} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    if {$kind eq "p"} {
        set diff psubdiff
        set contact psc
    } else {
        set diff nsubdiff
        set contact nsc
    }
    rect $diff    [expr {$x1 - 0.12}] [expr {$y - 0.21}] [expr {$x2 + 0.12}] [expr {$y + 0.21}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect viali    $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali   [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect m1       [expr {$x1 - 0.06}] [expr {$y - 0.175}] [expr {$x2 + 0.06}] [expr {$y + 0.175}]
}

proc port_label {name layer x y {index 0}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A device is made by the kit's generator and placed so that its diffusion
# is centred on (x, y). Its stripes and gate pads are read back from the
# saved cell, so the wiring follows the generator's own geometry.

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

proc make_device {name type w l nf x y args} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                  w $w l $l nf $nf guard 0 {*}$args]
    load $cell
    set contacts [read_contacts $cell]

    set stripes {}
    set pads {}
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        if {$y2 - $y1 > 1.0} {
            lappend stripes $contact
        } else {
            lappend pads $contact
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    if {[llength $stripes] != $nf + 1} {
        error "$name: [llength $stripes] diffusion stripes for nf = $nf"
    }

    lassign [lindex $stripes 0] x1 y1 x2 y2
    set dx [expr {$x - ([lindex [lindex $stripes 0] 0] + [lindex [lindex $stripes end] 2]) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    set dev($name,cell) $cell
    set dev($name,dx) $dx
    set dev($name,dy) $dy
    set dev($name,nf) $nf
    set dev($name,ylo) [expr {$y1 + $dy}]
    set dev($name,yhi) [expr {$y2 + $dy}]
    for {set k 0} {$k <= $nf} {incr k} {
        lassign [lindex $stripes $k] x1 y1 x2 y2
        set dev($name,s$k) [expr {($x1 + $x2) / 2.0 + $dx}]
    }
    foreach pad $pads {
        lassign $pad x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0 + $dx}]
        set finger [expr {int(floor(($xc - $dev($name,s0)) / ($dev($name,s1) - $dev($name,s0)))) + 1}]
        set side [expr {$y1 + $dy > $y ? "top" : "bottom"}]
        set dev($name,$side,$finger) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                                           [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $cell
}

proc place_device {name} {
    global dev
    box values 0 0 0 0
    getcell $dev($name,cell) child 0 0 parent [um $dev($name,dx)] [um $dev($name,dy)]
}

# via from stripe k to an m2 track at height y
proc stripe_via {name k y} {
    global dev
    via1 $dev($name,s$k) $y
}

# m1 stub from the end of stripe k to height y
proc stripe_extend {name k y} {
    global dev
    set x $dev($name,s$k)
    if {$y > $dev($name,yhi)} {
        rect m1 [expr {$x - 0.115}] [expr {$dev($name,yhi)}] [expr {$x + 0.115}] $y
    } else {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$dev($name,ylo)}]
    }
}

# m1 bar over the gate pads of fingers first..last on one side
proc pad_bar {name side first last} {
    global dev
    lassign $dev($name,$side,$first) x1 y1
    lassign $dev($name,$side,$last) - - x2 y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

# centre of the via spot on a gate pad, moved outward so that m1 covers it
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

proc cell_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

source [file join $layout_dir stage1.tcl]
source [file join $layout_dir stage2.tcl]

source [file join $layout_dir trim_bank.tcl]
source [file join $layout_dir cmfb.tcl]

# ----------------------------------------------------------------------------
# Rails and bias buses
# ----------------------------------------------------------------------------

set rails(y_vdd)   27.2
set rails(y_vss)   -5.0
set rails(x_vdd)   30.0
set rails(x_vss)   36.5
set rails(y_ntap)  17.95
set rails(x_ntap)  7.5
set rails(y_ptap)  7.2
set rails(x_ptap)  22.5
set rails(y_nbias) -6.5
set rails(y_ncasc) -7.5
set rails(y_pcasc) -8.5
set rails(x_bus)   34.5

proc draw_rails {} {
    global rails
    tap_strip n [expr {-$rails(x_vdd)}] $rails(x_vdd) $rails(y_vdd)
    tap_strip p [expr {-$rails(x_vss)}] $rails(x_vss) $rails(y_vss)

    # extra taps for latch-up distance, cascodes and sink cascodes
    tap_strip n [expr {-$rails(x_ntap)}] $rails(x_ntap) $rails(y_ntap)
    set x_tie [expr {$rails(x_vss) - 0.3}]
    foreach sign {-1 1} {
        tap_strip p [expr {$sign * $rails(x_ptap)}] [expr {$sign * $x_tie}] $rails(y_ptap)
        vwire m1 [expr {$sign * $x_tie}] $rails(y_vss) $rails(y_ptap) 0.34
    }

    # one n-well for every PMOS of the core
    rect nwell -30.8 16.0 30.8 27.8
    rect nwell -12.8 11.3 12.8 16.0
}

# ----------------------------------------------------------------------------
# Core wiring between the stages
# ----------------------------------------------------------------------------

# via from a gate pad down an m3 column to a bus
proc drop_to_bus {name side finger y_bus} {
    lassign [pad_spot $name $side $finger] x y
    via12 $x $y
    via2 $x $y_bus
    vwire m3 $x $y $y_bus
}

proc wire_core {} {
    global dev rails stage1 stage2

    hwire m2 $rails(y_nbias) [expr {-$rails(x_bus)}] $rails(x_bus)
    hwire m2 $rails(y_ncasc) [expr {-$rails(x_bus)}] $rails(x_bus)
    hwire m2 $rails(y_pcasc) -2.0 2.0

    # nbias to the tail and both sinks, ncasc to the sink cascodes
    drop_to_bus tail  top 4 $rails(y_nbias)
    drop_to_bus sinkp top 1 $rails(y_nbias)
    drop_to_bus sinkn top $dev(sinkn,nf) $rails(y_nbias)
    drop_to_bus sinkcp top 1 $rails(y_ncasc)
    drop_to_bus sinkcn top $dev(sinkcn,nf) $rails(y_ncasc)

    # pcasc from the cascode bar on the axis
    via12 0.0 $stage1(y_pcasc)
    via2 0.0 $rails(y_pcasc)
    vwire m3 0.0 $stage1(y_pcasc) $rails(y_pcasc)

    # o1 up the columns beside the centre rows to the stage-2 gates
    foreach {side sign finger} [list p -1 $dev(sourcep,nf) n 1 1] {
        set x [expr {$sign * $stage1(x_o1)}]
        set y_pair [expr {$sign < 0 ? $stage1(track_o1p) : $stage1(track_o1n)}]
        lassign [pad_spot source$side bottom $finger] x_gate y_gate
        via1 $x_gate $y_gate
        via2 $x $y_gate
        hwire m2 $y_gate $x $x_gate
        vwire m3 $x $y_pair $y_gate
        set stage1(y_o1) $y_gate
    }
}

# ----------------------------------------------------------------------------
# Trim banks
# ----------------------------------------------------------------------------
# The banks sit outside the stage-2 halves with their west edge, where o1
# and out are, turned to the core. Their gate pins drop to the trim buses
# under the whole macro.

set bank(x)     42.5
set bank(y)     -9.5
set bank(x_o1)  38.0
set bank(x_out) 39.0
set bank(x_vdd) 40.0
set bank(x_vss) 36.0
set bank(bus_x) 68.0

set buses {t0 -11.3 t0b -12.1 t1 -12.9 t1b -13.7 t2 -14.5 t2b -15.3 vss -16.3 vdd -17.3}

proc place_banks {} {
    global bank
    place_block bankp trim_bank [expr {-$bank(x)}] $bank(y) 1
    place_block bankn trim_bank $bank(x) $bank(y) 0
}

proc wire_banks {} {
    global bank buses rails stage1 stage2

    # buses under the macro
    foreach {net y} $buses {
        set width [expr {$net eq "vdd" || $net eq "vss" ? 0.6 : 0.32}]
        hwire m2 $y [expr {-$bank(bus_x)}] $bank(bus_x) $width
    }

    foreach {name side sign} {bankp p -1 bankn n 1} {

        # o1 from the stage-2 gate route, out from the drain track
        lassign [pin_center $name o1] x_pin y_pin
        set x [expr {$sign * $bank(x_o1)}]
        hwire m2 $stage1(y_o1) [expr {$sign * $stage1(x_o1)}] $x
        via2 $x $stage1(y_o1)
        via2 $x $y_pin
        vwire m3 $x $stage1(y_o1) $y_pin
        hwire m2 $y_pin $x $x_pin

        lassign [pin_center $name out] x_pin y_pin
        set x [expr {$sign * $bank(x_out)}]
        hwire m2 $stage2(track_out) $stage2(x_out_$side) $x
        via2 $x $stage2(track_out)
        via2 $x $y_pin
        vwire m3 $x $stage2(track_out) $y_pin
        hwire m2 $y_pin $x $x_pin

        # gate pins, m2 stub down to an m3 drop
        foreach net {t0 t0b t1 t1b t2 t2b} {
            lassign [pin $name $net] layer x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y_stub [expr {$y1 - 0.7}]
            set y_bus [dict get $buses $net]
            vwire m2 $x $y_stub $y1
            via2 $x $y_stub
            via2 $x $y_bus
            vwire m3 $x $y_stub $y_bus
        }

        # supplies, an m3 drop in the widest gap between the gate drops
        set drops {}
        foreach net {t0 t0b t1 t1b t2 t2b} {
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
            set y_bus [dict get $buses $net]
            vwire m3 $best_x $y_bus $y1 0.8
            via2 $best_x $y_bus
        }

        # core supplies to the buses
        set x [expr {$sign * $bank(x_vss)}]
        via12 $x $rails(y_vss)
        via2 $x [dict get $buses vss]
        vwire m3 $x $rails(y_vss) [dict get $buses vss]

        set x [expr {$sign * $bank(x_vdd)}]
        set x_strip [expr {$sign * ($rails(x_vdd) - 0.3)}]
        via1 $x_strip $rails(y_vdd)
        hwire m2 $rails(y_vdd) $x_strip $x
        via2 $x $rails(y_vdd)
        via2 $x [dict get $buses vdd]
        vwire m3 $x $rails(y_vdd) [dict get $buses vdd]
    }
}

# ----------------------------------------------------------------------------
# CMFB cell
# ----------------------------------------------------------------------------
# The cell sits on the axis under the buses, its vdd strip facing the vdd
# bus. outp and outn come down the bank columns to its side pins. Its south
# pins are taken round its east side to the bias buses, and its vss round
# the west side.

set cmfb(top)      -18.7
set cmfb(y_nbias)  -45.0
set cmfb(y_pcasc)  -46.0
set cmfb(y_vss)    -47.5
set cmfb(y_stub)   -44.3
set cmfb(x_nbias)  31.0
set cmfb(x_pcasc)  32.2
set cmfb(x_vss)    -32.5

proc place_cmfb {width height} {
    global cmfb
    place_block cmfb cmfb [expr {-$width / 2.0}] [expr {$cmfb(top) - $height}] 0
}

proc wire_cmfb {} {
    global cmfb bank buses rails stage2

    # vdd straight up to its bus, away from the strip's ends
    lassign [pin cmfb vdd] layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    vwire m3 $x $y2 [dict get $buses vdd] 0.8
    via2 $x [dict get $buses vdd]

    # outputs down the bank columns
    foreach {net sign} {outp -1 outn 1} {
        lassign [pin_center cmfb $net] x_pin y_pin
        set x [expr {$sign * $bank(x_out)}]
        vwire m3 $x $stage2(track_out) $y_pin
        via2 $x $y_pin
        hwire m2 $y_pin $x $x_pin
    }

    # nbias and pcasc round the east side to their buses
    foreach {net y_bus} [list nbias $rails(y_nbias) pcasc $rails(y_pcasc)] {
        lassign [pin_center cmfb $net] x_pin y_pin
        lassign [pin cmfb $net] - - y_edge
        set y_run $cmfb(y_$net)
        set x_column $cmfb(x_$net)
        vwire m3 $x_pin $y_edge $y_run
        via2 $x_pin $y_run
        hwire m2 $y_run $x_pin $x_column
        via2 $x_column $y_run
        vwire m3 $x_column $y_run $y_bus
        via2 $x_column $y_bus
    }
    hwire m2 $rails(y_pcasc) 0.0 $cmfb(x_pcasc)

    # vss round the west side
    lassign [pin cmfb vss] layer x1 y1 x2 y2
    set x [expr {$x1 + 2.0}]
    vwire m3 $x $y1 $cmfb(y_vss) 0.8
    via2 $x $cmfb(y_vss)
    hwire m2 $cmfb(y_vss) $x $cmfb(x_vss) 0.6
    via2 $cmfb(x_vss) $cmfb(y_vss)
    vwire m3 $cmfb(x_vss) $cmfb(y_vss) [dict get $buses vss]
    via2 $cmfb(x_vss) [dict get $buses vss]

    # vocm and cmo, short m3 stubs for their labels
    foreach net {vocm cmo} {
        lassign [pin cmfb $net] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        vwire m3 $x $y1 $cmfb(y_stub)
        set cmfb(label_$net) [list $x [expr {$cmfb(y_stub) + 0.2}]]
    }
}

proc label_ports {} {
    global dev rails stage1 stage2
    port_label vdd   m1 0.0 $rails(y_vdd)   1
    port_label vss   m1 0.0 $rails(y_vss)   2
    port_label inp   m2 0.0 $stage1(y_inp)  3
    port_label inn   m2 0.0 $stage1(y_inn)  4
    port_label outp  m2 $stage2(x_out_p) $stage2(track_out) 5
    port_label outn  m2 $stage2(x_out_n) $stage2(track_out) 6
    lassign $dev(load,bottom,9) - y1 - y2
    global cmfb
    port_label vocm  m3 {*}$cmfb(label_vocm) 7
    port_label cmo   m3 {*}$cmfb(label_cmo)  8
    port_label cmi   m1 0.0 [expr {($y1 + $y2) / 2.0}] 9
    port_label nbias m2 0.0 $rails(y_nbias) 10
    port_label ncasc m2 0.0 $rails(y_ncasc) 11
    port_label pcasc m2 1.5 $rails(y_pcasc) 12
    global buses
    set index 13
    foreach net {t0 t0b t1 t1b t2 t2b} {
        port_label $net m2 0.0 [dict get $buses $net] $index
        incr index
    }
    port_label o1p   m2 [expr {1.0 - $stage1(x_o1)}] $stage1(track_o1p)
    port_label o1n   m2 [expr {$stage1(x_o1) - 1.0}] $stage1(track_o1n)
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

proc draw_ota {} {
    global dev

    make_stage1_devices
    make_stage2_devices p -1
    make_stage2_devices n  1
    draw_trim_bank
    draw_cmfb
    set size [cell_size cmfb]

    load ota
    place_stage1
    place_stage2 p -1
    place_stage2 n  1
    place_banks
    place_cmfb {*}$size

    draw_rails
    wire_stage1
    wire_stage2 p -1
    wire_stage2 n  1
    wire_core
    wire_banks
    wire_cmfb

    label_ports
    save ota
}

if {[catch {draw_ota} message]} {
    puts stderr "ota.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}

select top cell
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
