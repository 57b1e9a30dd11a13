namespace eval esd {
    variable stripe_w 0.45
    variable stripe_l 17.0
    variable stripe_pitch 2.11
    variable row_pitch 18.66   ;# the generator's row pitch at l 17
    variable strap_count 6
}

# DRAWING PRIMITIVES
# The arms' (layout/arms.tcl, sourced first): arms::g, at, rect, vias, instance_box, begin

# Metal2 and metal3 sheet joined by a via2 array between x0 and x1 (default: all of it)
proc esd::sheet {llx lly urx ury {x0 {}} {x1 {}}} {
    arms::rect metal2 $llx $lly $urx $ury
    arms::rect metal3 $llx $lly $urx $ury
    if {$x0 eq ""} {
        lassign [list $llx $urx] x0 x1
    }
    arms::vias via2 [expr {$x0 + 0.1}] [expr {$lly + 0.1}] [expr {$x1 - 0.1}] [expr {$ury - 0.1}]
}

# Places a generated instance with its bounding box's lower-left corner at (x, y)
proc esd::place {name x y} {
    lassign [arms::instance_box $name] llx lly
    select cell $name
    move e [expr {round(($x - $llx) / 0.005)}]i
    move n [expr {round(($y - $lly) / 0.005)}]i
    select clear
    return [arms::instance_box $name]
}

# DIODE BLOCK
# nx by ny stripes 0.45 x 17 um from the kit's generator, each in its own tap ring.
# The stripe's metal1 is the inner terminal (n+ of pw2nd, p+ of pd2nw); the rings
# (p-well tap, n-well tap) get metal1 bars between the stripes. Metal2 straps cross
# the block, alternately on the stripes (to the right spine) and on the bars (to the
# left spine), so both terminals leave the block along its whole length. Straps and
# spines are metal2 and metal3 together: they carry the whole HBM current.
proc esd::diode {name kind nx ny x y} {
    variable stripe_w
    variable stripe_l
    arms::at 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__diode_${kind}_05v5 $name w $stripe_w l $stripe_l nx $nx ny $ny
    lassign [esd::place $name $x $y] llx lly urx ury
    return [dict create name $name nx $nx ny $ny x0 $llx y0 $lly x1 $urx y1 $ury \
        cx [expr {($llx + $urx) / 2.0}] cy [expr {($lly + $ury) / 2.0}]]
}

proc esd::stripe_x {block i} {
    variable stripe_pitch
    set nx [dict get $block nx]
    return [expr {[dict get $block cx] + ($i - ($nx - 1) / 2.0) * $stripe_pitch}]
}

proc esd::row_y {block j} {
    variable row_pitch
    set ny [dict get $block ny]
    return [expr {[dict get $block cy] + ($j - ($ny - 1) / 2.0) * $row_pitch}]
}

# Straps between spine_left {x0 x1} and spine_right {x0 x1}; returns the cut counts
proc esd::comb {block spine_left spine_right} {
    variable stripe_l
    variable strap_count
    set nx [dict get $block nx]
    set half [expr {$stripe_l / 2.0}]
    set counts [dict create inner.via1 0 ring.via1 0]
    set first [esd::stripe_x $block 0]
    set last [esd::stripe_x $block [expr {$nx - 1}]]
    set bars {}
    lappend bars [list [expr {$first - 0.93}] [expr {$first - 0.53}]]
    for {set i 0} {$i < $nx - 1} {incr i} {
        lappend bars [list [expr {[esd::stripe_x $block $i] + 0.535}] \
            [expr {[esd::stripe_x $block [expr {$i + 1}]] - 0.535}]]
    }
    lappend bars [list [expr {$last + 0.53}] [expr {$last + 0.93}]]

    for {set row 0} {$row < [dict get $block ny]} {incr row} {
        set cy [esd::row_y $block $row]

        # RING BARS
        foreach bar $bars {
            lassign $bar bx0 bx1
            arms::rect metal1 $bx0 [expr {$cy - $half}] $bx1 [expr {$cy + $half}]
        }
        for {set i 0} {$i < $nx} {incr i} {
            set x [esd::stripe_x $block $i]
            foreach side {-0.65 0.65} {
                arms::vias mcon [expr {$x + $side - 0.085}] [expr {$cy - $half + 0.1}] \
                    [expr {$x + $side + 0.085}] [expr {$cy + $half - 0.1}]
            }
        }

        # STRAPS
        set pitch [expr {$stripe_l / $strap_count}]
        for {set j 0} {$j < $strap_count} {incr j} {
            set ys [expr {$cy - $half + ($j + 0.5) * $pitch}]
            set y0 [expr {$ys - 1.0}]
            set y1 [expr {$ys + 1.0}]
            if {$j % 2 == 0} {
                esd::sheet [expr {$first - 0.35}] $y0 [lindex $spine_right 1] $y1 \
                    [expr {$first - 0.35}] [expr {[lindex $spine_right 0] - 0.3}]
                for {set i 0} {$i < $nx} {incr i} {
                    set x [esd::stripe_x $block $i]
                    dict incr counts inner.via1 [arms::vias via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] \
                        [expr {$x + 0.13}] [expr {$y1 - 0.1}]]
                }
            } else {
                esd::sheet [lindex $spine_left 0] $y0 [expr {$last + 0.93}] $y1 \
                    [expr {[lindex $spine_left 1] + 0.3}] [expr {$last + 0.93}]
                foreach bar $bars {
                    lassign $bar bx0 bx1
                    dict incr counts ring.via1 [arms::vias via1 [expr {$bx0 + 0.07}] [expr {$y0 + 0.1}] \
                        [expr {$bx1 - 0.07}] [expr {$y1 - 0.1}]]
                }
            }
        }
    }
    return $counts
}

# Deep n-well around a block's p-well, with its n-well ring and tap ring
proc esd::dnwell {block} {
    set margin 1.4
    set box [list [expr {[dict get $block x0] - $margin}] [expr {[dict get $block y0] - $margin}] \
                  [expr {[dict get $block x1] + $margin}] [expr {[dict get $block y1] + $margin}]]
    arms::at {*}$box
    sky130::deep_nwell_draw
    return $box
}

# Metal1 onto the li tap ring along a horizontal edge at y, around x
proc esd::ring_contact {x y} {
    arms::rect metal1 [expr {$x - 0.6}] [expr {$y - 0.145}] [expr {$x + 0.6}] [expr {$y + 0.145}]
    arms::vias mcon [expr {$x - 0.5}] [expr {$y - 0.085}] [expr {$x + 0.5}] [expr {$y + 0.085}]
}

# Substrate tap onto metal1 at (x, y), 2 um wide
proc esd::substrate_tap {x y} {
    arms::at [expr {$x - 1.0}] [expr {$y - 0.085}] [expr {$x + 1.0}] [expr {$y + 0.085}]
    sky130::subconn_draw
    arms::rect li [expr {$x - 1.0}] [expr {$y - 0.085}] [expr {$x + 1.0}] [expr {$y + 0.085}]
    arms::rect metal1 [expr {$x - 1.06}] [expr {$y - 0.145}] [expr {$x + 1.06}] [expr {$y + 0.145}]
    arms::vias mcon [expr {$x - 0.95}] [expr {$y - 0.085}] [expr {$x + 0.95}] [expr {$y + 0.085}]
}

# POLY RESISTOR
# res_high_po W 0.35 as a snake of nx vertical segments of length l, lower-left
# corner of the generated cell at (x, y). Returns the two heads as {x ylow yhigh}:
# both on top for even nx, first at the bottom and last on top for odd nx.
proc esd::resistor {name l nx x y} {
    arms::at 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx snake 1
    if {$nx % 2 == 0} {
        select cell $name
        upsidedown
        select clear
    }
    lassign [esd::place $name $x $y] llx lly urx ury
    set span [expr {($nx - 1) * 0.83}]
    set cx [expr {($llx + $urx) / 2.0}]
    set upper [list [expr {$ury - 2.99}] [expr {$ury - 0.83}]]
    set lower [list [expr {$lly + 0.83}] [expr {$lly + 2.99}]]
    if {$nx % 2 == 0} {
        set heads [list [list [expr {$cx - $span / 2.0}] {*}$upper] [list [expr {$cx + $span / 2.0}] {*}$upper]]
    } else {
        set heads [list [list [expr {$cx - $span / 2.0}] {*}$lower] [list [expr {$cx + $span / 2.0}] {*}$upper]]
    }
    return [dict create heads $heads x0 $llx y0 $lly x1 $urx y1 $ury]
}

# Metal2 track, 0.5 um wide, from a head's via at (x, y) to x_end
proc esd::track {x y x_end} {
    arms::rect metal2 [expr {min($x, $x_end) - 0.13}] [expr {$y - 0.25}] \
        [expr {max($x, $x_end) + 0.13}] [expr {$y + 0.25}]
}

# CELL FRAME


# Labels the ports, moves the drawing to the origin, saves the cell and returns
# port -> {layer llx lly urx ury} and bbox
proc esd::finish {cell ports} {
    select top cell
    lassign [box values] llx lly
    select clear
    set dx [expr {-$llx * 0.005}]
    set dy [expr {-$lly * 0.005}]
    select top cell
    move e [expr {-$llx}]i
    move n [expr {-$lly}]i
    select clear
    set result {}
    foreach {name rect} $ports {
        lassign $rect layer rx0 ry0 rx1 ry1
        set moved [list [expr {$rx0 + $dx}] [expr {$ry0 + $dy}] [expr {$rx1 + $dx}] [expr {$ry1 + $dy}]]
        arms::at {*}$moved
        label $name c $layer
        port make
        dict set result $name [list $layer {*}[lmap v $moved {arms::g $v}]]
    }
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    dict set result bbox [list 0 0 [arms::g [expr {$urx * 0.005}]] [arms::g [expr {$ury * 0.005}]]]
    writeall force
    return $result
}

# STRING
# Four diode blocks in a row between five spines, left to right, each block's ring
# terminal on its left spine and its stripes on its right spine; ladder resistors
# under the blocks, each across its block's two spines. spec:
#   kind (pw2nd|pd2nw) stripes {nx ...} rows ny dnwell {0|1 ...} order {diode number ...}
proc esd::string {spec} {
    variable stripe_l
    set kind [dict get $spec kind]
    set stripes [dict get $spec stripes]
    set dnwells [dict get $spec dnwell]
    set order [dict get $spec order]
    set rows [dict get $spec rows]
    set spine_w 3.0
    set gap 1.0

    # ROWS
    set rail_vss {0 3}
    set ladder_y 4.5
    set ladder_l 18.37
    set ladder_nx 12
    set row_y [expr {$ladder_y + $ladder_l + 7.0}]

    # BLOCKS AND SPINES
    # A block in deep n-well keeps 2.8 um to its spines (the well's margin and ring),
    # and two deep n-wells keep 6.3 um between them.
    set x 0
    set spine_x {}
    set blocks {}
    set boxes {}
    for {set k 0} {$k < 4} {incr k} {
        set dn [lindex $dnwells $k]
        set pad [expr {$dn ? 2.8 : $gap}]
        lappend spine_x [list $x [expr {$x + $spine_w}]]
        set block [esd::diode D[lindex $order $k] $kind [lindex $stripes $k] $rows [expr {$x + $spine_w + $pad}] $row_y]
        lappend blocks $block
        lappend boxes [expr {$dn ? [esd::dnwell $block] : {}}]
        set x [expr {[dict get $block x1] + $pad}]
        if {$k < 3 && $dn && [lindex $dnwells [expr {$k + 1}]]} {
            set x [expr {max($x, [dict get $block x1] + 9.1 - $spine_w - 2.8)}]
        }
    }
    lappend spine_x [list $x [expr {$x + $spine_w}]]
    set height [expr {[dict get [lindex $blocks 0] y1] - [dict get [lindex $blocks 0] y0]}]
    set top [expr {$row_y + $height + 2.8}]

    # COMBS
    set counts {}
    for {set k 0} {$k < 4} {incr k} {
        lappend counts [esd::comb [lindex $blocks $k] [lindex $spine_x $k] [lindex $spine_x [expr {$k + 1}]]]
    }

    # LADDER
    set tracks {}
    for {set k 0} {$k < 4} {incr k} {
        set block [lindex $blocks $k]
        set width [expr {($ladder_nx - 1) * 0.83 + 2.01}]
        set rx [expr {[dict get $block cx] - $width / 2.0}]
        set r [esd::resistor RL[lindex $order $k] $ladder_l $ladder_nx $rx $ladder_y]
        lassign [dict get $r heads] left right
        set yl [arms::head_contact $left top]
        set yr [arms::head_contact $right top]
        esd::track [lindex $left 0] $yl [lindex [lindex $spine_x $k] 1]
        esd::track [lindex $right 0] $yr [lindex [lindex $spine_x [expr {$k + 1}]] 0]
        lappend tracks $yl $yr
    }

    # SPINES
    set bottom [expr {[tcl::mathfunc::min {*}$tracks] - 0.6}]
    for {set k 0} {$k < 5} {incr k} {
        lassign [lindex $spine_x $k] sx0 sx1
        esd::sheet $sx0 $bottom $sx1 [expr {$top - 1.0}]
    }

    return [dict create blocks $blocks boxes $boxes spines $spine_x counts $counts \
        rail_vss $rail_vss top $top bottom $bottom right [lindex [lindex $spine_x 4] 1]]
}

# CELLS

proc draw_esd_gnd {} {
    arms::begin esd_gnd
    # spines, left to right: VSS E1 E2 E3 ANT
    set s [esd::string [dict create kind pw2nd stripes {4 5 7 12} rows 1 dnwell {0 1 1 1} order {1 2 3 4}]]
    set spines [dict get $s spines]
    set right [dict get $s right]
    set top [dict get $s top]
    set bottom [dict get $s bottom]

    # VSS: left spine down onto the bottom rail, with substrate taps
    esd::sheet 0 0 $right 3
    lassign [lindex $spines 0] sx0 sx1
    esd::sheet $sx0 0 $sx1 $bottom
    foreach tx [list 6 [expr {$right / 2.0}] [expr {$right - 6}]] {
        esd::substrate_tap $tx 3.8
        arms::rect metal1 [expr {$tx - 0.3}] 2.5 [expr {$tx + 0.3}] 3.9
        arms::vias via1 [expr {$tx - 0.2}] 2.6 [expr {$tx + 0.2}] 2.9
    }

    # DEEP N-WELL RESISTORS TO VBAT
    set rdn_l 20.05
    set rdn_nx 11
    set rail_y [expr {$top + $rdn_l + 7.0}]
    esd::sheet 0 $rail_y $right [expr {$rail_y + 3.0}]
    foreach k {1 2 3} {
        lassign [lindex [dict get $s boxes] $k] dx0 dy0 dx1 dy1
        set width [expr {($rdn_nx - 1) * 0.83 + 2.01}]
        set r [esd::resistor RDN[expr {$k + 1}] $rdn_l $rdn_nx [expr {($dx0 + $dx1) / 2.0 - $width / 2.0}] [expr {$dy1 + 2.5}]]
        lassign [dict get $r heads] low high
        # low head onto the tap ring's top edge
        set hx [lindex $low 0]
        arms::rect metal1 [expr {$hx - 0.145}] [expr {$dy1 - 0.1}] [expr {$hx + 0.145}] [expr {[lindex $low 2] - 0.3}]
        arms::vias mcon [expr {$hx - 0.085}] [expr {[lindex $low 1] + 0.35}] [expr {$hx + 0.085}] [expr {[lindex $low 2] - 0.35}]
        esd::ring_contact $hx [expr {$dy1 + 0.03}]
        # high head up to the VBAT rail
        set yv [arms::head_contact $high top]
        set hx [lindex $high 0]
        arms::rect metal2 [expr {$hx - 0.25}] $yv [expr {$hx + 0.25}] [expr {$rail_y + 1.0}]
    }

    set ports [list \
        ANT [list metal3 [expr {$right - 3.0}] [expr {$bottom + 1.0}] $right [expr {$top - 1.0}]] \
        VSS [list metal3 0 0 $right 3] \
        VBAT [list metal3 0 $rail_y $right [expr {$rail_y + 3.0}]]]
    return [esd::finish esd_gnd $ports]
}

proc draw_esd_vbat {} {
    arms::begin esd_vbat
    # spines, left to right: VBAT F3 F2 F1 ANT
    set s [esd::string [dict create kind pd2nw stripes {10 10 10 10} rows 5 dnwell {0 0 0 0} order {4 3 2 1}]]
    set spines [dict get $s spines]
    set right [dict get $s right]
    set top [dict get $s top]
    set bottom [dict get $s bottom]

    # VSS: bottom rail with substrate taps
    esd::sheet 0 0 $right 3
    foreach tx [list 6 [expr {$right / 2.0}] [expr {$right - 6}]] {
        esd::substrate_tap $tx 3.8
        arms::rect metal1 [expr {$tx - 0.3}] 2.5 [expr {$tx + 0.3}] 3.9
        arms::vias via1 [expr {$tx - 0.2}] 2.6 [expr {$tx + 0.2}] 2.9
    }

    lassign [lindex $spines 0] vx0 vx1
    set ports [list \
        ANT [list metal3 [expr {$right - 3.0}] [expr {$bottom + 1.0}] $right [expr {$top - 1.0}]] \
        VSS [list metal3 0 0 $right 3] \
        VBAT [list metal3 $vx0 [expr {$bottom + 1.0}] $vx1 [expr {$top - 1.0}]]]
    return [esd::finish esd_vbat $ports]
}
