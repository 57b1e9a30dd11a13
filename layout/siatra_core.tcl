# siatra_core: the switch arms, the antenna ESD strings and the replica, drawn
#
# The arms stand in one row with their drains up: the TX side mirrors the RX side
# about the replica in the middle. The ANT bus (metal4 and metal5) runs over the row
# and joins both series arms' A ends; the ESD strings sit above it. Each side's
# series B end and flipped shunt P end meet on a TX or RX bus under the row, and the
# gate lines and supplies run in a channel below. Run by make layout; one GDS a run.

set here [file dirname [file normalize [info script]]]
set out [file join $here .. build layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds *.ext] {file delete $old}
source [file join $here arms.tcl]
source [file join $here esd.tcl]

namespace eval core {}

# PLACEMENT
# Puts a cell's bounding box at (x, y) in orientation 0, h (mirrored left to right),
# v (upside down) or 180 (both), and returns its ports in the core's coordinates.
proc core::put {cell ports name x y orient} {
    lassign [dict get $ports bbox] - - width height
    arms::at $x $y $x $y
    getcell $cell $orient
    identify $name
    select clear
    set result {}
    dict for {port rect} $ports {
        if {$port eq "bbox"} continue
        lassign $rect layer x0 y0 x1 y1
        if {$orient in {h 180}} {
            lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
        }
        if {$orient in {v 180}} {
            lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
        }
        dict set result $port [list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    dict set result bbox [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    return $result
}

proc core::x0 {rect} {return [lindex $rect 1]}
proc core::y0 {rect} {return [lindex $rect 2]}
proc core::x1 {rect} {return [lindex $rect 3]}
proc core::y1 {rect} {return [lindex $rect 4]}

# Metal3 from a port's edge to a metal4 line, with via3 in the overlap
proc core::drop {rect y0 y1} {
    set x0 [core::x0 $rect]
    set x1 [core::x1 $rect]
    arms::rect metal3 $x0 [expr {min($y0, [core::y0 $rect])}] $x1 [expr {max($y1, [core::y1 $rect])}]
    arms::vias via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# metal4 and metal5 together, via4 in the upper half; via3 from below lands in the
# lower half (core::low), since stacked via3 and via4 areas leave notches in metal4
proc core::rf_bus {llx lly urx ury} {
    arms::rect metal4 $llx $lly $urx $ury
    arms::rect metal5 $llx $lly $urx $ury
    set mid [expr {($lly + $ury) / 2.0}]
    return [arms::vias via4 [expr {$llx + 0.2}] [expr {$mid + 0.2}] [expr {$urx - 0.2}] [expr {$ury - 0.2}]]
}

proc core::low {span} {
    lassign $span y0 y1
    return [list $y0 [expr {($y0 + $y1) / 2.0}]]
}

proc core::record {net from to layers length width} {
    foreach layer $layers {
        rf_record $net $from $to $layer $length $width
    }
}

# CELLS
set series [draw_arm_series]
set shunt [draw_arm_shunt]
set replica [draw_replica_arm]
set gnd [draw_esd_gnd]
set rail [draw_esd_vbat]

cellname create siatra_core
load siatra_core
snap internal
drc off

# ROW
set gap 6.0
set height [lindex [dict get $series bbox] 3]
set w_series [lindex [dict get $series bbox] 2]
set w_shunt [lindex [dict get $shunt bbox] 2]
set w_replica [lindex [dict get $replica bbox] 2]
set half [expr {$w_replica / 2.0}]

set rx_series_x [expr {$half + $gap}]
set rx_shunt_x [expr {$rx_series_x + $w_series + $gap}]
set tx_series_x [expr {-$rx_series_x - $w_series}]
set tx_shunt_x [expr {-$rx_shunt_x - $w_shunt}]

set p(rep) [core::put replica_arm $replica xreplica [expr {-$half}] 0 0]
set p(rxs) [core::put arm_series $series xrx_series $rx_series_x 0 0]
set p(txs) [core::put arm_series $series xtx_series $tx_series_x 0 h]
set p(rxh) [core::put arm_shunt $shunt xrx_shunt $rx_shunt_x 0 v]
set p(txh) [core::put arm_shunt $shunt xtx_shunt $tx_shunt_x 0 180]

# SUPPLY VERTICALS, both outer edges: VBAT outside, VSS inside
set edge [expr {$rx_shunt_x + $w_shunt + 5.0}]
set vss_x [list $edge [expr {$edge + 6.0}]]
set vbat_x [list [expr {$edge + 8.0}] [expr {$edge + 14.0}]]
set right [expr {$edge + 14.0}]
set left [expr {-$right}]

# CHANNEL LINES under the row (metal4): name -> {y0 y1}
set bus_y {-14 -4}
set lines {VG {-19 -16} TXS {-24 -21} RXS {-29 -26} TXSH {-34 -31} RXSH {-39 -36} VBAT {-46 -41} VSS {-53 -48}}
set bottom -53
dict for {net span} $lines {
    arms::rect metal4 $left [lindex $span 0] $right [lindex $span 1]
}

# Each rail drops to its line; the shunts' VSS rail sits at the arms' VSS offset
proc core::to_line {rect net} {
    global lines
    lassign [dict get $lines $net] y0 y1
    core::drop [list metal3 [core::x0 $rect] $y0 [core::x1 $rect] 2] $y0 $y1
}
foreach {key gate} {txs TXS rxs RXS txh TXSH rxh RXSH rep VG} {
    core::to_line [dict get $p($key) G] $gate
    core::to_line [dict get $p($key) VBAT] VBAT
}
core::to_line [dict get $p(txs) VSS] VSS
core::to_line [dict get $p(rxs) VSS] VSS
core::to_line [dict get $p(rep) VSS] VSS
foreach key {txh rxh} {
    lassign [dict get $p($key) bbox] bx0 - bx1 -
    lassign [dict get $p($key) G] - gx0 - gx1 -
    if {$gx0 < $bx0 + 10} {
        set vss [list metal3 [expr {$bx0 + 5.2}] 0 [expr {$bx0 + 7.2}] 2]
    } else {
        set vss [list metal3 [expr {$bx1 - 7.2}] 0 [expr {$bx1 - 5.2}] 2]
    }
    core::to_line $vss VSS
}

# TX AND RX BUSES: series B and shunt P on metal4 and metal5 under the row; each
# port pin on metal5 straight down through the channel to the bottom edge
foreach {side ser shu} {TX txs txh RX rxs rxh} {
    set b [dict get $p($ser) B]
    set pp [dict get $p($shu) P]
    set x0 [expr {min([core::x0 $b], [core::x0 $pp])}]
    set x1 [expr {max([core::x1 $b], [core::x1 $pp])}]
    lassign $bus_y y0 y1
    core::drop [list metal3 [core::x0 $b] $y0 [core::x1 $b] 2] {*}[core::low $bus_y]
    core::drop [list metal3 [core::x0 $pp] $y0 [core::x1 $pp] 2] {*}[core::low $bus_y]
    core::rf_bus $x0 $y0 $x1 $y1
    arms::rect metal5 [core::x0 $b] $bottom [core::x1 $b] $y1
    arms::pin $side metal5 [core::x0 $b] $bottom [core::x1 $b] [expr {$bottom + 2}]

    # path: B's metal3 down to the bus, then the pin's metal5 down to the edge
    set width [expr {[core::x1 $b] - [core::x0 $b]}]
    set inst [expr {$side eq "TX" ? "xtx_series" : "xrx_series"}]
    core::record $side $inst.B $inst.B.bus {metal3} [expr {0 - $y0}] $width
    rf_vias $side $inst.B $inst.B.bus via3 [arms::count via3 [expr {$width - 0.2}] [expr {($y1 - $y0) / 2 - 0.2}]]
    core::record $side $inst.B.bus $side {metal5} [expr {$y0 - $bottom}] $width
    rf_vias $side $inst.B.bus $side via4 [arms::count via4 [expr {$width - 0.4}] [expr {($y1 - $y0) / 2 - 0.4}]]
}

# SHUNT VSS ENDS: the flipped shunts' sources at the top, out to the VSS verticals
foreach key {txh rxh} sign {-1 1} {
    set v [dict get $p($key) VSS]
    set outer [expr {$sign > 0 ? [lindex $vss_x 1] : -[lindex $vss_x 1]}]
    arms::rect metal3 [core::x0 $v] [core::y0 $v] [core::x1 $v] [expr {$height + 6}]
    arms::rect metal3 [expr {min($outer, [core::x0 $v])}] [expr {$height + 1}] [expr {max($outer, [core::x1 $v])}] [expr {$height + 6}]
}

# ANT BUS over the row, joining both series A ends
set ant_y [list [expr {$height + 4}] [expr {$height + 24}]]
set a_tx [dict get $p(txs) A]
set a_rx [dict get $p(rxs) A]
foreach a [list $a_tx $a_rx] {
    core::drop [list metal3 [core::x0 $a] [core::y0 $a] [core::x1 $a] [lindex $ant_y 1]] {*}[core::low $ant_y]
}
core::rf_bus [core::x0 $a_tx] [lindex $ant_y 0] [core::x1 $a_rx] [lindex $ant_y 1]

# ESD STRINGS above the bus, their ANT edges facing a middle channel
set channel 34.0
set esd_y [expr {[lindex $ant_y 1] + 8}]
set w_gnd [lindex [dict get $gnd bbox] 2]
set p(gnd) [core::put esd_gnd $gnd xesd_gnd [expr {-$channel - $w_gnd}] $esd_y 0]
set p(rail) [core::put esd_vbat $rail xesd_vbat $channel $esd_y h]
# each string's ANT edge steps into the channel and down to the bus, clear of its VSS edge
foreach key {gnd rail} sign {-1 1} {
    set a [dict get $p($key) ANT]
    lassign [lsort -real [list [expr {$sign * ($channel - 4.5)}] [expr {$sign * ($channel - 0.5)}]]] x0 x1
    arms::rect metal3 [expr {min($x0, [core::x0 $a])}] [core::y0 $a] [expr {max($x1, [core::x1 $a])}] [core::y1 $a]
    core::drop [list metal3 $x0 [lindex $ant_y 0] $x1 [core::y1 $a]] {*}[core::low $ant_y]
}
set top [expr {max([lindex [dict get $p(gnd) bbox] 3], [lindex [dict get $p(rail) bbox] 3]) + 2}]

# ANT pin: metal4 and metal5 from the bus up the middle channel to the top edge
set ant_w 30.0
core::rf_bus [expr {-$ant_w / 2}] [lindex $ant_y 0] [expr {$ant_w / 2}] $top
arms::pin ANT metal5 [expr {-$ant_w / 2}] [expr {$top - 2}] [expr {$ant_w / 2}] $top

# ANT path: pin down the middle, along the bus to each arm's A range, then
# through via3 and A's metal3 into the arm
foreach inst {xtx_series xrx_series} a [list $a_tx $a_rx] {
    set along [expr {abs(([core::x0 $a] + [core::x1 $a]) / 2.0)}]
    set width [expr {[core::x1 $a] - [core::x0 $a]}]
    set bus_w [expr {[lindex $ant_y 1] - [lindex $ant_y 0]}]
    core::record ANT ANT $inst.A.bus {metal4 metal5} [expr {$top - [lindex $ant_y 1]}] $ant_w
    core::record ANT ANT $inst.A.bus {metal4 metal5} $along $bus_w
    rf_vias ANT $inst.A.bus $inst.A via3 [arms::count via3 [expr {$width - 0.2}] [expr {$bus_w / 2 - 0.2}]]
    core::record ANT $inst.A.bus $inst.A {metal3} [expr {$bus_w / 4 + [lindex $ant_y 0] - [core::y0 $a]}] $width
}

# ESD SUPPLIES: VSS edges out to the VSS verticals, VBAT out to the VBAT verticals
foreach key {gnd rail} sign {-1 1} {
    set v [dict get $p($key) VSS]
    set outer [expr {$sign * [lindex $vss_x 1]}]
    arms::rect metal3 [expr {min($outer, [core::x0 $v])}] [core::y0 $v] [expr {max($outer, [core::x1 $v])}] [core::y1 $v]
    set b [dict get $p($key) VBAT]
    set outer [expr {$sign * [lindex $vbat_x 1]}]
    arms::rect metal3 [expr {min($outer, [core::x0 $b])}] [core::y0 $b] [expr {max($outer, [core::x1 $b])}] [core::y1 $b]
}
set vss_top [expr {max([core::y1 [dict get $p(gnd) VSS]], [core::y1 [dict get $p(rail) VSS]])}]
set vbat_top [expr {max([core::y1 [dict get $p(gnd) VBAT]], [core::y1 [dict get $p(rail) VBAT]])}]
foreach sign {-1 1} {
    lassign [lsort -real [list [expr {$sign * [lindex $vss_x 0]}] [expr {$sign * [lindex $vss_x 1]}]]] x0 x1
    core::drop [list metal3 $x0 [lindex [dict get $lines VSS] 0] $x1 $vss_top] {*}[dict get $lines VSS]
    lassign [lsort -real [list [expr {$sign * [lindex $vbat_x 0]}] [expr {$sign * [lindex $vbat_x 1]}]]] x0 x1
    core::drop [list metal3 $x0 [lindex [dict get $lines VBAT] 0] $x1 $vbat_top] {*}[dict get $lines VBAT]
}

# REPLICA: IREP and V_REP up the middle channel to the top edge
set irep [dict get $p(rep) IREP]
arms::rect metal3 [core::x0 $irep] [core::y0 $irep] [core::x1 $irep] $top
arms::pin IREP metal3 [core::x0 $irep] [expr {$top - 2}] [core::x1 $irep] $top
set vrep [dict get $p(rep) VREP]
set vx [expr {[core::x1 $vrep] + 1.5}]
arms::rect metal3 [core::x0 $vrep] [core::y0 $vrep] [expr {$vx + 2}] [core::y1 $vrep]
arms::rect metal3 $vx [core::y0 $vrep] [expr {$vx + 2}] $top
arms::pin VREP metal3 $vx [expr {$top - 2}] [expr {$vx + 2}] $top

# PINS: gate lines and VG at the left edge, supplies at the bottom corners and at the ESD strings
dict for {net span} $lines {
    lassign $span y0 y1
    arms::pin $net metal4 $left $y0 [expr {$left + 3}] $y1
}
arms::pin VSS metal3 {*}[lrange [dict get $p(gnd) VSS] 1 end]
arms::pin VBAT metal3 {*}[lrange [dict get $p(gnd) VBAT] 1 end]

# SAVE
select top cell
writeall force
rf_table_write straps.tsv
gds write siatra_core.gds
quit -noprompt
