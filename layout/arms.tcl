# RF STRAP RECORD
# Each strap on the RF path is kept as {cell net from to layer length width} in um,
# each via array as {cell net from to viatype count}.
set ::rf_straps {}
set ::rf_vias {}

proc rf_record {net from to layer length width} {
    lappend ::rf_straps [list [cellname list self] $net $from $to $layer \
        [format %.3f $length] [format %.3f $width]]
}

proc rf_strap {net from to layer llx lly urx ury axis} {
    arms::rect $layer $llx $lly $urx $ury
    if {$axis eq "x"} {
        rf_record $net $from $to $layer [expr {$urx - $llx}] [expr {$ury - $lly}]
    } else {
        rf_record $net $from $to $layer [expr {$ury - $lly}] [expr {$urx - $llx}]
    }
}

proc rf_vias {net from to viatype count} {
    lappend ::rf_vias [list [cellname list self] $net $from $to $viatype $count]
}

proc rf_table_write {path} {
    set out [open $path w]
    puts $out "kind\tcell\tnet\tfrom\tto\tlayer\tlength_um\twidth_um\tcount"
    foreach row $::rf_straps {
        lassign $row cell net from to layer length width
        puts $out "strap\t$cell\t$net\t$from\t$to\t$layer\t$length\t$width\t1"
    }
    foreach row $::rf_vias {
        lassign $row cell net from to viatype count
        puts $out "via\t$cell\t$net\t$from\t$to\t$viatype\t0\t0\t$count"
    }
    close $out
}

namespace eval arms {
    # cut size, spacing and border of Magic's GDS squares rule per contact layer
    variable cuts {mcon {0.17 0.19 0.0} via1 {0.15 0.17 0.055} \
                   via2 {0.20 0.20 0.04} via3 {0.20 0.20 0.06} via4 {0.80 0.80 0.19}}
    variable finger_pitch 0.48
}

# DRAWING PRIMITIVES

proc arms::g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc arms::at {llx lly urx ury} {
    box values [arms::g $llx]um [arms::g $lly]um [arms::g $urx]um [arms::g $ury]um
}

proc arms::rect {layer llx lly urx ury} {
    arms::at $llx $lly $urx $ury
    paint $layer
}

# Cuts in a contact area as Magic's GDS output squares it
proc arms::count {type width height} {
    variable cuts
    lassign [dict get $cuts $type] size space border
    set count 1
    foreach extent [list $width $height] {
        set n [expr {int(floor(($extent - 2 * $border + $space) / ($size + $space) + 1e-6))}]
        set count [expr {$count * max($n, 1)}]
    }
    return $count
}

# One contact area; returns the number of cuts
proc arms::vias {type llx lly urx ury} {
    arms::rect $type $llx $lly $urx $ury
    return [arms::count $type [expr {$urx - $llx}] [expr {$ury - $lly}]]
}

proc arms::pin {name layer llx lly urx ury} {
    arms::at $llx $lly $urx $ury
    label $name c $layer
    port make
}

proc arms::instance_box {name} {
    select cell $name
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * 0.005}]
    }
    select clear
    return $result
}

# MOS DEVICE
# The kit's nfet with nf fingers: drain strips (odd) are via'd up in the upper half,
# source strips (even) in the lower half, so both buses span the whole device width.

proc arms::device {name nf w cx cy} {
    variable finger_pitch
    set width [expr {1.14 + $nf * $finger_pitch}]
    set height [expr {$w + 1.57}]
    set x0 [expr {$cx - $width / 2.0}]
    set y0 [expr {$cy - $height / 2.0}]
    arms::at $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf $nf \
        guard 1 full_metal 1 topc 1 botc 1
    return [dict create name $name nf $nf w $w cx $cx cy $cy \
        x0 $x0 x1 [expr {$x0 + $width}] y0 $y0 y1 [expr {$y0 + $height}]]
}

proc arms::strip_x {device i} {
    variable finger_pitch
    set nf [dict get $device nf]
    return [expr {[dict get $device cx] + ($i - $nf / 2.0) * $finger_pitch}]
}

# metal2 keeps the wide-metal spacing from the gate and body feeds
proc arms::bus_x {device layer} {
    set inset [expr {$layer eq "metal2" ? 0.42 : 0.34}]
    return [list [expr {[dict get $device x0] + $inset}] [expr {[dict get $device x1] - $inset}]]
}

# Gate straps over the alternating poly contacts, joined on the right;
# the top strap runs left to the gate feed
proc arms::gate_straps {device} {
    set x0 [dict get $device x0]
    set x1 [dict get $device x1]
    set cy [dict get $device cy]
    set half [expr {[dict get $device w] / 2.0}]
    arms::rect metal1 [expr {$x0 - 0.18}] [expr {$cy + $half + 0.16}] \
        [expr {$x1 + 0.12}] [expr {$cy + $half + 0.39}]
    arms::rect metal1 [expr {$x0 + 0.66}] [expr {$cy - $half - 0.39}] \
        [expr {$x1 + 0.12}] [expr {$cy - $half - 0.16}]
    arms::rect metal1 [expr {$x1 - 0.14}] [expr {$cy - $half - 0.39}] \
        [expr {$x1 + 0.12}] [expr {$cy + $half + 0.39}]
}

# Via1 stripes on the fingers, via2 stripes between them; returns the cut counts
proc arms::finger_vias {device} {
    set nf [dict get $device nf]
    set cy [dict get $device cy]
    set half [expr {[dict get $device w] / 2.0}]
    set counts [dict create d.via1 0 s.via1 0 d.via2 0 s.via2 0 d.strips 0 s.strips 0]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [arms::strip_x $device $i]
        if {$i % 2} {
            arms::rect metal1 [expr {$x - 0.13}] [expr {$cy + 0.14}] [expr {$x + 0.13}] [expr {$cy + $half}]
            dict incr counts d.via1 [arms::vias via1 [expr {$x - 0.13}] [expr {$cy + 0.19}] \
                [expr {$x + 0.13}] [expr {$cy + $half - 0.05}]]
            dict incr counts s.via2 [arms::vias via2 [expr {$x - 0.15}] [expr {$cy - $half + 0.05}] \
                [expr {$x + 0.15}] [expr {$cy - 0.27}]]
            dict incr counts d.strips
        } else {
            arms::rect metal1 [expr {$x - 0.13}] [expr {$cy - $half}] [expr {$x + 0.13}] [expr {$cy - 0.14}]
            dict incr counts s.via1 [arms::vias via1 [expr {$x - 0.13}] [expr {$cy - $half + 0.05}] \
                [expr {$x + 0.13}] [expr {$cy - 0.19}]]
            dict incr counts d.via2 [arms::vias via2 [expr {$x - 0.15}] [expr {$cy + 0.27}] \
                [expr {$x + 0.15}] [expr {$cy + $half - 0.05}]]
            dict incr counts s.strips
        }
    }
    return $counts
}

# Deep n-well with its n-well ring and tap, 0.3 um clear of the device's p-well
proc arms::dnwell {device} {
    set margin 1.595
    set llx [expr {[dict get $device x0] - $margin}]
    set lly [expr {[dict get $device y0] - $margin}]
    set urx [expr {[dict get $device x1] + $margin}]
    set ury [expr {[dict get $device y1] + $margin}]
    arms::at $llx $lly $urx $ury
    sky130::deep_nwell_draw
    return [list $llx $lly $urx $ury]
}

# POLY RESISTOR
# res_high_po W 0.35 as a snake of nx > 1 vertical segments, centred on (cx, cy).
# Magic extracts nx * l less 3.9 um at nx 3, less 0.13 um for each further
# segment (seen here at nx 3, 4 and 9); l on a 0.01 um grid, since lengths off
# it extracted up to 0.7 um long.
proc arms::snake_l {total nx} {
    return [format %.2f [expr {($total + 4.29 - 0.13 * $nx) / $nx}]]
}

# Returns the two heads as {x ylow yhigh}: the first on segment 0, the second on
# the last segment (opposite end for odd nx)
proc arms::resistor {name total nx cx cy {flips {}}} {
    set l [arms::snake_l $total $nx]
    set span [expr {($nx - 1) * 0.83}]
    arms::at [expr {$cx - $span / 2.0 - 0.74}] [expr {$cy - $l / 2.0 - 0.565}] \
        [expr {$cx - $span / 2.0 - 0.74}] [expr {$cy - $l / 2.0 - 0.565}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx snake 1
    set first [list [expr {-$span / 2.0}] [expr {-$l / 2.0}] [expr {-$l / 2.0 + 2.16}]]
    if {$nx % 2} {
        set last [list [expr {$span / 2.0}] [expr {$l / 2.0 - 2.16}] [expr {$l / 2.0}]]
    } else {
        set last [list [expr {$span / 2.0}] [expr {-$l / 2.0}] [expr {-$l / 2.0 + 2.16}]]
    }
    select cell $name
    foreach flip $flips {
        $flip
    }
    select clear
    set result {}
    foreach head [list $first $last] {
        lassign $head x ylow yhigh
        if {"sideways" in $flips} {
            set x [expr {-$x}]
        }
        if {"upsidedown" in $flips} {
            lassign [list [expr {-$yhigh}] [expr {-$ylow}]] ylow yhigh
        }
        lappend result [list [expr {$cx + $x}] [expr {$cy + $ylow}] [expr {$cy + $yhigh}]]
    }
    return $result
}

# Contacts on a resistor head: via1 at its outer end, mcon inward;
# returns the y centre of the via1 for the metal2 track
proc arms::head_contact {head end} {
    lassign $head x ylow yhigh
    if {[expr {$yhigh - $ylow}] < 2.0} {
        error "resistor head too short"
    }
    if {$end eq "top"} {
        set via [list [expr {$yhigh - 0.75}] [expr {$yhigh - 0.05}]]
        set mcon [list [expr {$ylow + 0.15}] [expr {$yhigh - 1.05}]]
    } else {
        set via [list [expr {$ylow + 0.05}] [expr {$ylow + 0.75}]]
        set mcon [list [expr {$ylow + 1.05}] [expr {$yhigh - 0.15}]]
    }
    arms::rect metal1 [expr {$x - 0.145}] [expr {min([lindex $via 0], [lindex $mcon 0]) - 0.06}] \
        [expr {$x + 0.145}] [expr {max([lindex $via 1], [lindex $mcon 1]) + 0.06}]
    arms::rect metal2 [expr {$x - 0.13}] [expr {[lindex $via 0] - 0.05}] \
        [expr {$x + 0.13}] [expr {[lindex $via 1] + 0.05}]
    arms::vias mcon [expr {$x - 0.085}] [lindex $mcon 0] [expr {$x + 0.085}] [lindex $mcon 1]
    arms::vias via1 [expr {$x - 0.13}] [lindex $via 0] [expr {$x + 0.13}] [lindex $via 1]
    return [expr {([lindex $via 0] + [lindex $via 1]) / 2.0}]
}

# Metal2 track from a head's via1 to x, 0.4 um wide
proc arms::track {head y x} {
    set hx [lindex $head 0]
    arms::rect metal2 [expr {min($hx, $x) - 0.13}] [expr {$y - 0.2}] \
        [expr {max($hx, $x) + 0.13}] [expr {$y + 0.2}]
}

# Metal2 track down onto a metal3 rail through a via2
proc arms::rail_drop {y rail} {
    lassign $rail llx urx
    arms::rect metal2 [expr {$llx + 0.2}] [expr {$y - 0.2}] [expr {$urx - 0.2}] [expr {$y + 0.2}]
    arms::vias via2 [expr {$llx + 0.3}] [expr {$y - 0.15}] [expr {$urx - 0.3}] [expr {$y + 0.15}]
}

# Via1 from a track at ytrack onto a vertical metal1 wire at x, down or up to yend
proc arms::drop {x ytrack yend} {
    arms::vias via1 [expr {$x - 0.13}] [expr {$ytrack - 0.2}] [expr {$x + 0.13}] [expr {$ytrack + 0.2}]
    arms::rect metal2 [expr {$x - 0.13}] [expr {$ytrack - 0.25}] [expr {$x + 0.13}] [expr {$ytrack + 0.25}]
    arms::rect metal1 [expr {$x - 0.13}] [expr {min($ytrack, $yend) - 0.26}] \
        [expr {$x + 0.13}] [expr {max($ytrack, $yend) + 0.26}]
}

# Substrate tap under a metal3 rail
proc arms::substrate_tap {rail y} {
    lassign $rail llx urx
    arms::at [expr {$llx + 0.2}] [expr {$y - 0.9}] [expr {$llx + 0.37}] [expr {$y + 0.9}]
    sky130::subconn_draw
    arms::rect li [expr {$llx + 0.2}] [expr {$y - 0.98}] [expr {$llx + 0.87}] [expr {$y + 0.98}]
    arms::rect metal1 [expr {$llx + 0.56}] [expr {$y - 0.96}] [expr {$llx + 1.32}] [expr {$y + 0.96}]
    arms::vias mcon [expr {$llx + 0.62}] [expr {$y - 0.9}] [expr {$llx + 0.79}] [expr {$y + 0.9}]
    arms::vias via1 [expr {$llx + 1.03}] [expr {$y - 0.9}] [expr {$llx + 1.29}] [expr {$y + 0.9}]
    arms::rect metal2 [expr {$llx + 0.98}] [expr {$y - 0.96}] [expr {$urx - 0.1}] [expr {$y + 0.96}]
    arms::vias via2 [expr {$llx + 1.45}] [expr {$y - 0.9}] [expr {$urx - 0.15}] [expr {$y + 0.9}]
}

# THE STACK
# Four devices in a column, drain up; node k is the metal2+metal3 sheet between
# device k's source bus and device k+1's drain bus. Every device sits in its own
# deep n-well at the same pitch, so every inter-device strap is alike.
#   spec: nf w pitch left_width top bottom nodes caps (name {w l} ...)
proc arms::stack {spec} {
    set nf [dict get $spec nf]
    set w [dict get $spec w]
    set pitch [dict get $spec pitch]
    set top [dict get $spec top]
    set bottom [dict get $spec bottom]
    set height [expr {4 * $pitch}]

    # RAILS
    set rails [dict create G {0 2} VBAT {2.6 4.6} VSS {5.2 7.2}]
    foreach {net rail} $rails {
        arms::rect metal3 [lindex $rail 0] 0 [lindex $rail 1] $height
    }

    # DEVICES AND WELLS
    set width [expr {1.14 + $nf * 0.48}]
    set dnw_left [expr {7.9 + [dict get $spec left_width] + 1.3}]
    set cx [expr {$dnw_left + 1.595 + $width / 2.0}]
    set devices {}
    for {set k 1} {$k <= 4} {incr k} {
        set cy [expr {$height - $pitch / 2.0 - ($k - 1) * $pitch}]
        set device [arms::device M$k $nf $w $cx $cy]
        dict set device dnw [arms::dnwell $device]
        arms::gate_straps $device
        dict set device vias [arms::finger_vias $device]
        lappend devices $device
    }
    set dnw_right [lindex [dict get [lindex $devices 0] dnw] 2]
    lassign [arms::bus_x [lindex $devices 0] metal2] bx0 bx1
    lassign [arms::bus_x [lindex $devices 0] metal3] mx0 mx1
    set half [expr {$w / 2.0}]
    set guard [expr {($w + 1.57) / 2.0}]

    # RF STRAPS
    # Nodes from the top port down; each half sheet is one terminal's strap
    set nodes [concat [list $top] [dict get $spec nodes] [list $bottom]]
    set gaps {}
    for {set k 0} {$k <= 4} {incr k} {
        set node [lindex $nodes $k]
        if {$k == 0} {
            set yhigh $height
        } else {
            set yhigh [expr {[dict get [lindex $devices [expr {$k - 1}]] cy] - 0.14}]
        }
        if {$k == 4} {
            set ylow 0
        } else {
            set ylow [expr {[dict get [lindex $devices $k] cy] + 0.14}]
        }
        set ymid [expr {($ylow + $yhigh) / 2.0}]
        # wide metal2 and metal3 keep 0.28 and 0.4 um from the other bus of the same device
        set m3low [expr {$k == 4 ? $ylow : $ylow + 0.07}]
        set m3high [expr {$k == 0 ? $yhigh : $yhigh - 0.07}]
        if {$k == 0} {
            rf_strap $node $node M1.d metal2 $bx0 $ylow $bx1 $yhigh y
            rf_strap $node $node M1.d metal3 $mx0 $m3low $mx1 $m3high y
        } elseif {$k == 4} {
            rf_strap $node M4.s $node metal2 $bx0 $ylow $bx1 $yhigh y
            rf_strap $node M4.s $node metal3 $mx0 $m3low $mx1 $m3high y
        } else {
            set lower M[expr {$k + 1}].d
            rf_strap $node M$k.s $node metal2 $bx0 $ymid $bx1 $yhigh y
            rf_strap $node M$k.s $node metal3 $mx0 $ymid $mx1 $m3high y
            rf_strap $node $node $lower metal2 $bx0 $ylow $bx1 $ymid y
            rf_strap $node $node $lower metal3 $mx0 $m3low $mx1 $ymid y
        }
        dict set gaps $k [list $node $ylow $yhigh $ymid]
    }

    # Fingers, contacts and bus vias of each terminal
    for {set k 1} {$k <= 4} {incr k} {
        set device [lindex $devices [expr {$k - 1}]]
        set counts [dict get $device vias]
        set drain [lindex $nodes [expr {$k - 1}]]
        set source [lindex $nodes $k]
        foreach {side node} [list d $drain s $source] {
            set strips [dict get $counts $side.strips]
            if {$side eq "d"} {
                set from $node
                set to M$k.d
            } else {
                set from M$k.s
                set to $node
            }
            # a finger fed along its half length conducts as a third of it
            rf_record $node $from $to metal1 [expr {$half / 3.0}] [expr {$strips * 0.23}]
            rf_vias $node $from $to mcon [expr {$strips * [arms::count mcon 0.17 [expr {$w - 0.12}]]}]
            rf_vias $node $from $to via1 [dict get $counts $side.via1]
            rf_vias $node $from $to via2 [dict get $counts $side.via2]
        }
    }

    # Via2 arrays over the sheets, outside the devices and clear of the capacitors
    for {set k 0} {$k <= 4} {incr k} {
        lassign [dict get $gaps $k] node ylow yhigh ymid
        set vlow [expr {$k == 4 ? $ylow + 0.3 : $ylow - 0.14 + $guard + 0.3}]
        set vhigh [expr {$k == 0 ? $yhigh - 0.3 : $yhigh + 0.14 - $guard - 0.3}]
        dict set gaps $k [list $node $ylow $yhigh $ymid $vlow $vhigh]
    }

    # FEED-FORWARD CAPACITORS
    # In the sheet of the node they serve, bottom plate (metal3) on the node,
    # top plate (metal4) on the top port through the rail on the right
    set rail_a [list [expr {$dnw_right + 0.6}] [expr {$dnw_right + 2.6}]]
    set caps [dict get $spec caps]
    set k 1
    set capped {}
    set lowest $height
    foreach {name size} $caps {
        lassign $size cw cl
        lassign [dict get $gaps $k] node ylow yhigh ymid vlow vhigh
        set right [expr {$bx1 - 0.5}]
        arms::at [expr {$right - $cw - 1.86}] [expr {$ymid - $cl / 2.0 - 0.2}] \
            [expr {$right - $cw - 1.86}] [expr {$ymid - $cl / 2.0 - 0.2}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cw l $cl
        select cell $name
        sideways
        select clear
        lassign [arms::instance_box $name] cx0 cy0 cx1 cy1
        arms::rect metal4 [expr {$cx1 - 1.6}] [expr {$ymid - 0.6}] [lindex $rail_a 1] [expr {$ymid + 0.6}]
        set lowest [expr {$ymid - 0.6}]
        arms::via2_sheet $bx0 $vlow [expr {$cx0 - 0.5}] $vhigh
        arms::via2_sheet [expr {$cx1 + 0.5}] $vlow $bx1 $vhigh
        lappend capped $k
        incr k
    }
    for {set k 0} {$k <= 4} {incr k} {
        if {$k in $capped} {
            continue
        }
        lassign [dict get $gaps $k] node ylow yhigh ymid vlow vhigh
        arms::via2_sheet $bx0 $vlow $bx1 $vhigh
    }
    if {[dict size $caps]} {
        arms::rect metal2 $bx1 [expr {$height - 3.0}] [lindex $rail_a 1] $height
        arms::rect metal3 $bx1 [expr {$height - 3.0}] [lindex $rail_a 1] $height
        arms::rect metal4 [lindex $rail_a 0] $lowest [lindex $rail_a 1] $height
        arms::vias via3 [expr {[lindex $rail_a 0] + 0.1}] [expr {$height - 2.9}] \
            [expr {[lindex $rail_a 1] - 0.1}] [expr {$height - 0.1}]
    }

    return [dict create devices $devices gaps $gaps rails $rails rail_a $rail_a \
        height $height bus [list $bx0 $bx1] dnw_right $dnw_right]
}

# Via2 over a node's sheet between the devices
proc arms::via2_sheet {llx lly urx ury} {
    if {$urx - $llx < 0.8 || $ury - $lly < 0.8} {
        return
    }
    arms::vias via2 [expr {$llx + 0.1}] [expr {$lly + 0.1}] [expr {$urx - 0.1}] [expr {$ury - 0.1}]
}

# BIAS NETWORK
# Left of each device, snakes of vertical segments: R_DN from the VBAT rail to the
# deep n-well tap, R_B from the VSS rail to the p-well tap, R_G from the G rail to
# the gate straps. R_DS sits right of the device, from the node above to the node below.
# Columns 0.3 um apart from x = 7.9: R_DN and R_B (8.65 um wide), R_G (3.67 um)
proc arms::bias {stack spec} {
    set rails [dict get $stack rails]
    lassign [dict get $stack bus] bx0 bx1
    set k 0
    foreach device [dict get $stack devices] {
        incr k
        set cy [dict get $device cy]
        set x0 [dict get $device x0]
        set half [expr {[dict get $device w] / 2.0}]
        set dnw_left [lindex [dict get $device dnw] 0]

        # deep n-well
        lassign [arms::resistor RDN$k 217.7 9 12.225 $cy] rail_head well_head
        set y [arms::head_contact $rail_head bottom]
        arms::track $rail_head $y [expr {[lindex [dict get $rails VBAT] 1] - 0.4}]
        arms::rail_drop $y [dict get $rails VBAT]
        set y [arms::head_contact $well_head top]
        set x [expr {$dnw_left - 0.03}]
        arms::track $well_head $y $x
        arms::drop $x $y [expr {$cy + 0.6}]
        arms::vias mcon [expr {$x - 0.085}] [expr {$cy + 0.6}] [expr {$x + 0.085}] [expr {$cy + 3.5}]
        arms::at [expr {$x - 0.13}] [expr {$cy + 4.0}] [expr {$x + 0.13}] [expr {$cy + 4.5}]
        label DN$k c metal1

        # body
        if {[dict get $spec body] eq "resistor"} {
            lassign [arms::resistor RB$k 217.7 9 21.175 [expr {$cy + 1.5}] upsidedown] \
                rail_head body_head
            set y [arms::head_contact $rail_head top]
            arms::track $rail_head $y [expr {[lindex [dict get $rails VSS] 1] - 0.4}]
            arms::rail_drop $y [dict get $rails VSS]
            set y [arms::head_contact $body_head bottom]
            arms::track $body_head $y $x0
            arms::drop $x0 $y [expr {$cy - 1.0}]
            arms::vias mcon [expr {$x0 - 0.085}] [expr {$cy - $half - 0.3}] \
                [expr {$x0 + 0.085}] [expr {$cy - 1.0}]
        } else {
            arms::body_to_source $device
        }

        # gate
        set gate_x [expr {[dict get $spec body] eq "resistor" ? 27.635 : 18.685}]
        lassign [arms::resistor RG$k 54.4 3 $gate_x [expr {$cy + 1.0}]] rail_head gate_head
        set y [arms::head_contact $rail_head bottom]
        arms::track $rail_head $y [expr {[lindex [dict get $rails G] 1] - 0.4}]
        arms::rail_drop $y [dict get $rails G]
        set y [arms::head_contact $gate_head top]
        set x [expr {$x0 - 0.05}]
        arms::track $gate_head $y $x
        arms::drop $x $y [expr {$cy + $half + 0.275}]

        # drain-source
        if {[dict get $spec rds]} {
            set x [expr {[lindex [dict get $stack rail_a] 1] + 0.5 + 4.325}]
            lassign [arms::resistor RDS$k 217.7 9 $x $cy sideways] lower_head upper_head
            set y [arms::head_contact $upper_head top]
            arms::track $upper_head $y $bx1
            set y [arms::head_contact $lower_head bottom]
            arms::track $lower_head $y $bx1
        }

        arms::substrate_tap [dict get $rails VSS] $cy
    }
}

# P-well tap on the source bus: mcon on the guard ring's lower side, via1 beside it
proc arms::body_to_source {device} {
    set x0 [dict get $device x0]
    set x1 [dict get $device x1]
    set y0 [dict get $device y0]
    set mid [expr {($x0 + $x1) / 2.0}]
    arms::rect metal1 [expr {$x0 + 0.2}] [expr {$y0 - 0.145}] [expr {$x1 - 0.2}] [expr {$y0 + 0.145}]
    arms::vias mcon [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$mid - 0.2}] [expr {$y0 + 0.085}]
    arms::vias via1 [expr {$mid + 0.2}] [expr {$y0 - 0.13}] [expr {$x1 - 0.45}] [expr {$y0 + 0.13}]
}

# CELL FRAME

proc arms::begin {cell} {
    snap internal
    drc off
    if {[cellname list exists $cell] ne "0"} {
        cellname create arms_scratch
        load arms_scratch
        cellname delete $cell
    }
    cellname create $cell
    load $cell
    set ::rf_straps [lsearch -all -inline -not -index 0 $::rf_straps $cell]
    set ::rf_vias [lsearch -all -inline -not -index 0 $::rf_vias $cell]
}

# Labels the ports, saves the cell and returns port -> {layer llx lly urx ury} and bbox
proc arms::finish {cell ports} {
    set result {}
    foreach {name rect} $ports {
        lassign $rect layer llx lly urx ury
        arms::pin $name $layer $llx $lly $urx $ury
        dict set result $name [list $layer [arms::g $llx] [arms::g $lly] [arms::g $urx] [arms::g $ury]]
    }
    select top cell
    lassign [box values] llx lly urx ury
    select clear
    if {$llx != 0 || $lly != 0} {
        error "$cell: lower-left corner at ($llx, $lly), not at the origin"
    }
    dict set result bbox [list 0 0 [arms::g [expr {$urx * 0.005}]] [arms::g [expr {$ury * 0.005}]]]
    writeall force
    return $result
}

# CELLS

proc draw_arm_series {} {
    # feed-forward capacitors {w l}: each node's gap holds l up to 18 um, w up to 45 um
    set cf1 {10.14 10.14}
    set cf2 {5.83 5.83}
    set cf3 {3.34 3.34}

    arms::begin arm_series
    set stack [arms::stack [dict create nf 100 w 4.8 pitch 30 left_width 21.6 \
        top A bottom B nodes {N1 N2 N3} caps [list CF1 $cf1 CF2 $cf2 CF3 $cf3]]]
    arms::bias $stack {body resistor rds 1}
    lassign [dict get $stack bus] bx0 bx1
    set height [dict get $stack height]
    set rails [dict get $stack rails]
    set ports [list \
        A [list metal3 $bx0 [expr {$height - 2}] $bx1 $height] \
        B [list metal3 $bx0 0 $bx1 2]]
    foreach net {G VBAT VSS} {
        lassign [dict get $rails $net] llx urx
        lappend ports $net [list metal3 $llx 0 $urx $height]
    }
    return [arms::finish arm_series $ports]
}

proc draw_arm_shunt {} {
    # feed-forward capacitors {w l}: each node's gap holds l up to 18 um, w up to 12 um
    set cf1 {7.07 7.07}
    set cf2 {4.06 4.06}
    set cf3 {2.31 2.31}

    arms::begin arm_shunt
    set stack [arms::stack [dict create nf 30 w 5 pitch 30 left_width 21.6 \
        top P bottom VSS nodes {N1 N2 N3} caps [list CF1 $cf1 CF2 $cf2 CF3 $cf3]]]
    arms::bias $stack {body resistor rds 1}
    lassign [dict get $stack bus] bx0 bx1
    set height [dict get $stack height]
    set rails [dict get $stack rails]

    # source end joins the VSS rail along the bottom edge
    arms::rect metal3 [lindex [dict get $rails VSS] 0] 0 $bx1 2
    set ports [list \
        P [list metal3 $bx0 [expr {$height - 2}] $bx1 $height] \
        VSS [list metal3 $bx0 0 $bx1 2]]
    foreach net {G VBAT} {
        lassign [dict get $rails $net] llx urx
        lappend ports $net [list metal3 $llx 0 $urx $height]
    }
    return [arms::finish arm_shunt $ports]
}

# Replica: the arm's fingers, strap style and pitch at 5 fingers a device.
# V_REP is sensed on the top device's drain bus beside the device, so the IREP
# strap from the port carries the forced current outside the sensed path.
proc draw_replica_arm {} {
    arms::begin replica_arm
    set stack [arms::stack [dict create nf 5 w 4.8 pitch 30 left_width 12.7 \
        top IREP bottom VSS nodes {N1 N2 N3} caps {}]]
    arms::bias $stack {body source rds 0}
    lassign [dict get $stack bus] bx0 bx1
    set height [dict get $stack height]
    set rails [dict get $stack rails]
    set right [dict get $stack dnw_right]
    set top [lindex [dict get $stack devices] 0]
    set cy [dict get $top cy]

    # VSS: rail, source end and clamp joined along the bottom and up the right
    set vss [list [expr {$right + 0.5}] [expr {$right + 2.5}]]
    set clamp_y [expr {$height - 6.0}]
    arms::rect metal3 [lindex [dict get $rails VSS] 0] 0 [lindex $vss 1] 2
    arms::rect metal3 [lindex $vss 0] 0 [lindex $vss 1] [expr {$clamp_y - 3.5}]

    # SENSE RESISTOR
    set l [arms::snake_l 10.9 3]
    set x [expr {[lindex $vss 1] + 0.6 + 1.835}]
    set y [expr {$cy + 1.6 - $l / 2.0}]
    lassign [arms::resistor RPROT 10.9 3 $x $y] out_head sense_head
    set y [arms::head_contact $out_head bottom]
    set width [expr {$right + 9.5}]
    arms::track $out_head $y [expr {$width - 1.0}]
    arms::rect metal2 [expr {$width - 2.1}] [expr {$y - 0.25}] [expr {$width - 0.1}] [expr {$y + 0.25}]
    arms::vias via2 [expr {$width - 2.0}] [expr {$y - 0.15}] [expr {$width - 0.2}] [expr {$y + 0.15}]
    set vrep [list metal3 [expr {$width - 2.2}] [expr {$y - 1.2}] $width [expr {$y + 1.2}]]
    arms::rect {*}$vrep
    set y [arms::head_contact $sense_head top]
    arms::rect metal2 [expr {$bx1 - 0.2}] [expr {$y - 0.2}] [expr {[lindex $sense_head 0] + 0.13}] [expr {$y + 0.2}]

    # CLAMP
    # drain and gate on the IREP strap, source on the VSS line
    set mx [expr {[lindex $vss 1] + 0.865 + 2.49}]
    set clamp [arms::device MCL 8 5 $mx $clamp_y]
    arms::gate_straps $clamp
    arms::finger_vias $clamp
    lassign [arms::bus_x $clamp metal2] cx0 cx1
    lassign [arms::bus_x $clamp metal3] dx0 dx1
    arms::rect metal2 $cx0 [expr {$clamp_y + 0.14}] $cx1 $height
    arms::rect metal2 [expr {$bx1 - 0.1}] [expr {$height - 2.5}] $cx1 $height
    arms::rect metal3 $dx0 [expr {$clamp_y + 0.21}] $dx1 [expr {$clamp_y + 2.6}]
    set x1 [dict get $clamp x1]
    arms::vias via1 [expr {$x1 - 0.14}] [expr {$clamp_y + 1.5}] [expr {$x1 + 0.12}] [expr {$clamp_y + 2.5}]
    arms::rect metal2 [expr {$cx1 - 0.1}] [expr {$clamp_y + 1.45}] [expr {$x1 + 0.12}] [expr {$clamp_y + 2.55}]
    arms::rect metal2 $cx0 [expr {$clamp_y - 4.485}] $cx1 [expr {$clamp_y - 0.14}]
    arms::rect metal3 $dx0 [expr {$clamp_y - 4.485}] $dx1 [expr {$clamp_y - 0.21}]
    arms::rect metal3 [lindex $vss 0] [expr {$clamp_y - 4.485}] [expr {$dx0 + 0.1}] [expr {$clamp_y - 3.5}]

    set ports [list \
        IREP [list metal3 [expr {$bx0 - 0.08}] [expr {$height - 2}] [expr {$bx1 + 0.08}] $height] \
        VREP $vrep \
        VSS [list metal3 [lindex [dict get $rails VSS] 0] 0 [lindex $vss 1] 2]]
    foreach net {G VBAT} {
        lassign [dict get $rails $net] llx urx
        lappend ports $net [list metal3 $llx 0 $urx $height]
    }
    return [arms::finish replica_arm $ports]
}
