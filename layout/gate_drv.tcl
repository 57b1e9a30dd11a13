set here [file dirname [file normalize [info script]]]
set out [file join $here .. build cells gate_drv]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds *.ext] {file delete $old}
source [file join $here arms.tcl]

namespace eval gd {
    variable defs {}
    variable reach {}
    # channel rows (metal3) over the logic, bottom up
    variable rows {tx_rcb 0 txen_i 0 rx_rcb 0 txen_b 1 tx_dly 2 rx_dly 3 tx_on 4 rx_on 4
                   tx_rc 5 rx_rc 5 tx_onb 6 rx_onb 6 TXEN 7}
}

# PRIMITIVES
# A rectangle whose corners are expressions in the caller's variables
proc gd::r {layer args} {arms::rect $layer {*}[lmap a $args {uplevel 1 [list expr $a]}]}
proc gd::v {type args} {arms::vias $type {*}[lmap a $args {uplevel 1 [list expr $a]}]}

# A generated device with its own origin at (x, y); one cell for each size
proc gd::dev {name type x y orient args} {
    variable defs
    if {![dict exists $defs "$type $args"]} {
        arms::at 0 0 0 0
        set extra [expr {[string match *fet* $type] ? {guard 0 full_metal 1} : {}}]
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$args {*}$extra
        dict set defs "$type $args" [instance list celldef $name]
        select cell $name
        delete
    }
    arms::at $x $y $x $y
    getcell [dict get $defs "$type $args"] {*}[expr {$orient eq "0" ? "" : $orient}] child 0 0
    identify $name
    select clear
}

# Tap strip at y: p (substrate) or n (n-well), mcon along it
proc gd::tap {kind x0 x1 y} {
    arms::at $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        gd::r nsd {$x0 - 0.12} {$y - 0.085} {$x1 + 0.12} {$y + 0.085}
        gd::r li {$x0 - 0.08} {$y - 0.085} {$x1 + 0.08} {$y + 0.085}
    }
    arms::vias mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# Channel row centre of a net; a metal2 riser at x from y0 up to it, via2 on the row
proc gd::ty {net} {expr {$::ych + 0.8 * [dict get $::gd::rows $net] + 0.2}}
proc gd::riser {net x y0} {
    set y [gd::ty $net]
    gd::r metal2 {$x - 0.14} {min($y0, $y - 0.2)} {$x + 0.14} {max($y0, $y + 0.2)}
    gd::v via2 {$x - 0.14} {$y - 0.14} {$x + 0.14} {$y + 0.14}
    dict lappend ::gd::reach $net $x
}

arms::begin gate_drv

# FLOOR PLAN (um): capacitors on top, channel, logic, driver lines at the
# bottom, the resistors in the lower corners with their heads at the channel
set cyd 45.4                    ;# capacitors' centre
set xc [list 13.43 41.29]       ;# capacitors, mirrored about the middle
set xr [list 2.25 52.47]        ;# resistors, mirrored at the outer edges
set width 54.72
set x0 [expr {$width / 2.0}]
set yp 5.3                      ;# output pfets
set yn [expr {$yp + 7.0}]       ;# output nfets
set yh [expr {$yn + 0.9}]       ;# OFF pull-downs
set dh 2.2                      ;# pull-down beside its nfet
set vss0 [expr {$yn + 2.3}]            ;# VSS rail
set vss1 [expr {$yn + 3.5}]
set ynt [expr {$vss1 + 2.3}]  ;# logic nfets' diffusion top
set ypb [expr {$ynt + 1.3}]             ;# logic pfets' diffusion bottom
set vdig0 [expr {$ypb + 4.6}]          ;# VDIG rail
set vdig1 [expr {$ypb + 5.6}]
set ych [expr {$vdig1 + 0.5}]           ;# channel rows
set yg [expr {$yp + 4.75}]      ;# driver gate lines

# LOGIC: one column a gate, nfet under pfet, gates joined between them
# {name gate out wn wp pfet-left pfet-right}; a bridge joins a NOR's series pfets
set cols {
    TXC tx_on tx_onb 2 4 VDIG out     TXB tx_rcb tx_dly 1 2 VDIG out
    TXA tx_rc tx_rcb 1 2 VDIG out     NTXA txen_b tx_on 1 4 VDIG bridge
    NTXB rx_dly tx_on 1 4 bridge out  I0 TXEN txen_b 1 2 VDIG out
    I1 txen_b txen_i 1 2 VDIG out     NRXA txen_i rx_on 1 4 VDIG bridge
    NRXB tx_dly rx_on 1 4 bridge out  RXA rx_rc rx_rcb 1 2 VDIG out
    RXB rx_rcb rx_dly 1 2 VDIG out    RXC rx_on rx_onb 2 4 VDIG out
}
set i 0
foreach {name gate net wn wp pl pr} $cols {
    set x [expr {$x0 + ($i - 5.5) * 1.2}]
    incr i
    gd::dev Mn$name nfet_01v8 $x [expr {$ynt + 0.155 - $wn / 2.0}] 0 w $wn l 0.15 nf 1 topc 1 botc 0
    gd::dev Mp$name pfet_01v8 $x [expr {$ypb - 0.18 + $wp / 2.0}] v w $wp l 0.15 nf 1 topc 1 botc 0
    gd::r metal1 {$x - 0.4} {$ynt + 0.16} {$x + 0.145} {$ypb - 0.205}
    set yv [expr {($ynt + $ypb) / 2.0}]
    gd::v via1 {$x - 0.38} {$yv - 0.13} {$x - 0.12} {$yv + 0.13}
    gd::riser $gate [expr {$x - 0.25}] [expr {$yv - 0.18}]
    gd::r metal1 {$x - 0.335} {$vss1 - 0.1} {$x - 0.105} {$ynt - $wn + 0.05}
    gd::v via1 {$x + 0.09} {$ynt - $wn + 0.08} {$x + 0.35} {$ynt - 0.08}
    gd::riser $net [expr {$x + 0.22}] [expr {$ynt - $wn + 0.08}]
    if {$pr eq "out"} {
        gd::v via1 {$x + 0.09} {$ypb + 0.08} {$x + 0.35} {$ypb + $wp - 0.08}
    } else {
        gd::r metal1 {$x + 0.105} {$ypb + $wp - 0.1} {$x + 1.095} {$ypb + $wp + 0.2}
    }
    if {$pl eq "VDIG"} {
        gd::r metal1 {$x - 0.335} {$ypb + $wp - 0.05} {$x - 0.105} {$vdig0 + 0.1}
    }
}
set xl [expr {$x0 - 7.5}]
set xh [expr {$x0 + 7.5}]
gd::r metal1 $xl {$vdig0} $xh {$vdig1}
gd::r nwell $xl {$ypb - 0.5} $xh {$vdig1 + 0.3}
gd::tap n [expr {$xl + 0.5}] [expr {$xh - 0.5}] [expr {$vdig0 + 0.5}]

# DRIVER LINES: four alike, {line gate}; pfet W 24 in four fingers on the VG
# well, nfet W 5 in two, the OFF pull-down beside the nfet
set lines {TXS tx_onb RXSH tx_onb TXSH rx_onb RXS rx_onb}
set k 0
foreach {line gate} $lines {
    set c [expr {$x0 + ($k - 1.5) * 5.4}]
    set ch [expr {$c + $dh}]
    incr k
    gd::dev MP$line pfet_01v8 $c $yp 0 w 6 l 0.25 nf 4 topc 1 botc 1
    gd::dev MN$line nfet_01v8 $c $yn 0 w 2.5 l 0.15 nf 2 topc 1 botc 1
    gd::dev MOFF$line nfet_g5v0d10v5 $ch $yh 0 w 1 l 0.5 nf 1 topc 1 botc 0

    # gate straps round both devices, via stack onto the gate line
    gd::r metal1 {$c - 1.7} {$yp + 3.205} {$c + 0.955} {$yp + 3.435}
    gd::r metal1 {$c - 1.7} {$yp - 3.435} {$c + 0.415} {$yp - 3.205}
    gd::r metal1 {$c - 1.7} {$yn + 1.41} {$c + 0.385} {$yn + 1.64}
    gd::r metal1 {$c - 1.7} {$yn - 1.64} {$c - 0.095} {$yn - 1.41}
    gd::r metal1 {$c - 1.7} {$yp - 3.435} {$c - 1.4} {$yn + 1.64}
    gd::v via1 {$c - 1.68} {$yg - 0.58} {$c - 1.42} {$yg - 0.32}
    gd::r metal2 {$c - 1.69} {$yg - 0.63} {$c - 1.41} {$yg + 0.25}
    gd::v via2 {$c - 1.69} {$yg - 0.14} {$c - 1.41} {$yg + 0.14}

    # pfet fingers: sources down to the VG rail, drains up to the line bar
    foreach s {-1.08 -0.54 0 0.54 1.08} d {0 1 0 1 0} {
        set sx [expr {$c + $s}]
        gd::v via1 {$sx - 0.13} {$yp - 2.9} {$sx + 0.13} {$yp + 2.9}
        if {$d} {
            gd::r metal2 {$sx - 0.13} {$yp - 2.95} {$sx + 0.13} {$yp + 3.7}
        } else {
            gd::r metal2 {$sx - 0.13} 1.6 {$sx + 0.13} {$yp + 2.95}
        }
    }
    gd::r metal2 {$c - 0.67} {$yp + 3.6} {$ch + 0.525} {$yp + 4.1}

    # nfet and pull-down: sources up to the VSS rail, drains down to the line bar
    foreach {sx w d} [list [expr {$c - 0.48}] 1.15 0 $c 1.15 1 [expr {$c + 0.48}] 1.15 0 \
                          [expr {$ch - 0.395}] 0.4 0 [expr {$ch + 0.395}] 0.4 1] {
        set sy [expr {$sx > $c + 1 ? $yh - 0.155 : $yn}]
        gd::v via1 {$sx - 0.13} {$sy - $w} {$sx + 0.13} {$sy + $w}
        if {$d} {
            gd::r metal2 {$sx - 0.13} {$yp + 3.6} {$sx + 0.13} {$sy + $w + 0.05}
        } else {
            gd::r metal2 {$sx - 0.13} {$sy - $w - 0.05} {$sx + 0.13} {$vss1 - 0.15}
            gd::v via1 {$sx - 0.13} {$vss0 + 0.45} {$sx + 0.13} {$vss1 - 0.2}
        }
    }
    gd::r metal1 {$ch - 0.23} {$yh + 0.505} {$ch + 0.23} {$yh + 1.1}
    gd::v via1 {$ch - 0.08} {$yh + 0.7} {$ch + 0.18} {$yh + 0.96}
    gd::r metal2 {$ch - 0.1} {$yh + 0.6} {$ch + 0.18} {$yh + 1.6}
    gd::v via2 {$ch - 0.1} {$yh + 1.2} {$ch + 0.18} {$yh + 1.48}

    # line out to the bottom edge
    gd::r metal3 {$c - 0.3} 0 {$c + 0.3} {$yp + 4.1}
    gd::v via2 {$c - 0.14} {$yp + 3.71} {$c + 0.14} {$yp + 3.99}
    set pin($line) [list metal3 [expr {$c - 0.3}] 0 [expr {$c + 0.3}] 1.0]
    dict set ends $line $c
}
set c1 [dict get $ends TXS]
set c4 [dict get $ends RXS]
gd::r metal3 {$c1 + $dh - 0.3} {$yh + 1.1} $width {$yh + 1.6}
gd::r nwell {$c1 - 2.0} 0.3 {$c4 + 2.0} {$yp + 3.5}
gd::tap n [expr {$c1 - 1.5}] [expr {$c4 + 1.5}] 0.75
gd::r metal1 {$c1 - 1.6} 0.5 {$c4 + 1.6} 1.45
gd::v via1 {$c1 - 1.5} 1.05 {$c4 + 1.5} 1.31
gd::r metal2 {$c1 - 2.0} 0.85 {$c4 + 2.0} 1.7
gd::r metal1 {$c1 - 2.0} {$vss0} {$c4 + 3.0} {$vss1}
gd::tap p [expr {$c1 - 1.5}] [expr {$c4 + 2.5}] [expr {$vss0 + 0.25}]

# gate lines: each pair's predriver output drops beside the logic
foreach net {tx_onb rx_onb} xd [list [expr {$c1 - 2.5}] [expr {$c4 + 3.5}]] \
        xe [list [expr {$c1 + 3.85}] [expr {$c4 - 7.0}]] {
    gd::riser $net $xd [expr {$yg - 0.2}]
    gd::v via2 {$xd - 0.14} {$yg - 0.14} {$xd + 0.14} {$yg + 0.14}
    gd::r metal3 {min($xd, $xe) - 0.3} {$yg - 0.25} {max($xd, $xe) + 0.3} {$yg + 0.25}
}

# DELAY ELEMENTS: resistor heads down to the channel, top plates on metal4
foreach x $xr flip {upsidedown {sideways upsidedown}} on {tx_on rx_on} rc {tx_rc rx_rc} name {Rdtx Rdrx} {
    foreach head [arms::resistor $name 100 4 $x [expr {$ych - 11.0}] $flip] net [list $on $rc] {
        set y [arms::head_contact $head top]
        gd::riser $net [lindex $head 0] $y
    }
}
foreach x $xc orient {0 h} rc {tx_rc rx_rc} name {Cdtx Cdrx} {
    gd::dev $name cap_mim_m3_1 $x $cyd $orient w 25 l 25
    set y [gd::ty $rc]
    gd::r metal4 {$x - 1.0} {$y - 0.2} {$x + 1.0} {$cyd - 11.8}
    gd::v via3 {$x - 0.9} {$y - 0.16} {$x + 0.9} {$y + 0.16}
    dict lappend ::gd::reach $rc [expr {$x - 1.0}] [expr {$x + 1.0}]
}
# bottom plates: their via3 strips meet in the middle, a metal4 strap down to VSS
set yv [expr {$vss1 - 0.35}]
gd::r metal4 {$x0 - 1.0} {$yv - 0.3} {$x0 + 1.0} {$cyd + 12.64}
gd::r metal3 {$x0 - 1.0} {$yv - 0.3} {$x0 + 1.0} {$yv + 0.3}
gd::r metal2 {$x0 - 1.0} {$yv - 0.3} {$x0 + 1.0} {$yv + 0.3}
gd::v via1 {$x0 - 0.9} {$yv - 0.25} {$x0 - 0.1} {$yv + 0.25}
gd::v via2 {$x0 + 0.1} {$yv - 0.25} {$x0 + 0.9} {$yv + 0.25}
gd::v via3 {$x0 - 0.9} {$yv - 0.25} {$x0 - 0.1} {$yv + 0.25}

# CHANNEL ROWS; TXEN runs out to the left edge
dict lappend ::gd::reach TXEN 0.3
dict for {net xs} $::gd::reach {
    set y [gd::ty $net]
    gd::r metal3 {[tcl::mathfunc::min {*}$xs] - 0.3} {$y - 0.2} {[tcl::mathfunc::max {*}$xs] + 0.3} {$y + 0.2}
}

# PORTS, in the schematic's order
set y7 [gd::ty TXEN]
arms::pin TXEN metal3 0 [expr {$y7 - 0.2}] 1.0 [expr {$y7 + 0.2}]
arms::pin VG metal2 [expr {$c1 - 2.0}] 0.85 [expr {$c1 - 1.0}] 1.7
foreach line {TXS RXS TXSH RXSH} {arms::pin $line {*}$pin($line)}
arms::pin OFF metal3 [expr {$width - 1.0}] [expr {$yh + 1.1}] $width [expr {$yh + 1.6}]
arms::pin VDIG metal1 $xl $vdig0 [expr {$xl + 1.0}] $vdig1
arms::pin VSS metal1 [expr {$c1 - 2.0}] $vss0 [expr {$c1 - 1.0}] $vss1

select top cell
if {[lrange [box values] 0 1] ne {0 0}} {error "gate_drv: lower-left corner not at the origin"}
writeall force
gds write gate_drv.gds
quit -noprompt
