set here [file dirname [file normalize [info script]]]
set out [file join $here .. build cells gate_drv]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds *.ext] {file delete $old}
source [file join $here arms.tcl]
arms::begin gate_drv

# PRIMITIVES
namespace eval gd {variable defs {} reach {}}
# A rectangle whose corners are expressions in the caller's variables
proc gd::r {layer args} {arms::rect $layer {*}[lmap a $args {uplevel 1 [list expr $a]}]}
# Rectangles {layer llx lly urx ury ...} offset by (x, y)
proc gd::rel {x y shapes} {
    foreach {layer a b c d} $shapes {gd::r $layer {$x + $a} {$y + $b} {$x + $c} {$y + $d}}
}
# A generated device with its own origin at (x, y); one cell for each size
proc gd::dev {name type x y orient args} {
    variable defs
    if {![dict exists $defs "$type $args"]} {
        arms::at 0 0 0 0
        set extra [expr {[string match *fet* $type] ? {guard 0 full_metal 1} : {}}]
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$args {*}$extra
        dict set defs "$type $args" [instance list celldef $name]
        delete
    }
    arms::at $x $y $x $y
    getcell [dict get $defs "$type $args"] $orient child 0 0
    identify $name
}
# Tap strip at y, p (substrate) or n (n-well), as the kit's subconn_draw lays it
proc gd::tap {kind x0 x1 y} {
    foreach {layer grow} [list ${kind}sc 0 ${kind}sd 0.12 li 0.08 mcon 0] {
        gd::r $layer {$x0 - $grow} {$y - 0.085} {$x1 + $grow} {$y + 0.085}
    }
}
# Channel row centre of a net; a metal2 riser at x from y0 up to it, via2 on the row
proc gd::ty {net} {expr {$::ych + 0.8 * [dict get $::rows $net] + 0.2}}
proc gd::riser {net x y0} {
    set y [gd::ty $net]
    gd::r metal2 {$x - 0.14} {min($y0, $y - 0.2)} {$x + 0.14} {max($y0, $y + 0.2)}
    gd::r via2 {$x - 0.14} {$y - 0.14} {$x + 0.14} {$y + 0.14}
    dict lappend ::gd::reach $net $x
}

# FLOOR PLAN (um): capacitors on top, channel, logic, driver lines at the
# bottom, the resistors in the lower corners with their heads at the channel
set cyd 45.4                    ;# capacitors' centre
set width 54.72
set x0 [expr {$width / 2.0}]
set yp 5.3                      ;# output pfets
set yn [expr {$yp + 7.0}]       ;# output nfets
set yh [expr {$yn + 0.9}]       ;# OFF pull-downs
set dh 2.2                      ;# pull-down beside its nfet
lassign [list [expr {$yn + 2.3}] [expr {$yn + 3.5}]] vss0 vss1 ;# VSS rail
set ynt [expr {$vss1 + 2.3}]    ;# logic nfets' diffusion top
set ypb [expr {$ynt + 1.3}]     ;# logic pfets' diffusion bottom
lassign [list [expr {$ypb + 4.6}] [expr {$ypb + 5.6}]] vdig0 vdig1 ;# VDIG rail
set ych [expr {$vdig1 + 0.5}]   ;# channel rows (metal3), bottom up
set rows {tx_rcb 0 txen_i 0 rx_rcb 0 txen_b 1 tx_dly 2 rx_dly 3 tx_on 4 rx_on 4
          tx_rc 5 rx_rc 5 tx_onb 6 rx_onb 6 TXEN 7}
set yg [expr {$yp + 4.75}]      ;# driver gate lines

# LOGIC: one column a gate, nfet under pfet, gates joined between them
# {name gate out wn wp pfet-left pfet-right}; a bridge joins a NOR's series pfets
set i 0
foreach {name gate net wn wp pl pr} {
    TXC tx_on tx_onb 2 4 VDIG out     TXB tx_rcb tx_dly 1 2 VDIG out      TXA tx_rc tx_rcb 1 2 VDIG out
    NTXA txen_b tx_on 1 4 VDIG bridge NTXB rx_dly tx_on 1 4 bridge out    I0 TXEN txen_b 1 2 VDIG out
    I1 txen_b txen_i 1 2 VDIG out     NRXA txen_i rx_on 1 4 VDIG bridge   NRXB tx_dly rx_on 1 4 bridge out
    RXA rx_rc rx_rcb 1 2 VDIG out     RXB rx_rcb rx_dly 1 2 VDIG out      RXC rx_on rx_onb 2 4 VDIG out
} {
    set x [expr {$x0 + ([incr i] - 6.5) * 1.2}]
    gd::dev Mn$name nfet_01v8 $x [expr {$ynt + 0.155 - $wn / 2.0}] 0 w $wn l 0.15 nf 1 topc 1 botc 0
    gd::dev Mp$name pfet_01v8 $x [expr {$ypb - 0.18 + $wp / 2.0}] v w $wp l 0.15 nf 1 topc 1 botc 0
    gd::r metal1 {$x - 0.4} {$ynt + 0.16} {$x + 0.145} {$ypb - 0.205}
    gd::r via1 {$x - 0.38} {($ynt + $ypb) / 2 - 0.13} {$x - 0.12} {($ynt + $ypb) / 2 + 0.13}
    gd::riser $gate [expr {$x - 0.25}] [expr {($ynt + $ypb) / 2 - 0.18}]
    gd::r metal1 {$x - 0.335} {$vss1 - 0.1} {$x - 0.105} {$ynt - $wn + 0.05}
    gd::r via1 {$x + 0.09} {$ynt - $wn + 0.08} {$x + 0.35} {$ynt - 0.08}
    gd::riser $net [expr {$x + 0.22}] [expr {$ynt - $wn + 0.08}]
    if {$pr eq "out"} {gd::r via1 {$x + 0.09} {$ypb + 0.08} {$x + 0.35} {$ypb + $wp - 0.08}}
    if {$pr eq "bridge"} {gd::r metal1 {$x + 0.105} {$ypb + $wp - 0.1} {$x + 1.095} {$ypb + $wp + 0.2}}
    if {$pl eq "VDIG"} {gd::r metal1 {$x - 0.335} {$ypb + $wp - 0.05} {$x - 0.105} {$vdig0 + 0.1}}
}
gd::r metal1 {$x0 - 7.5} $vdig0 {$x0 + 7.5} $vdig1
gd::r nwell {$x0 - 7.5} {$ypb - 0.5} {$x0 + 7.5} {$vdig1 + 0.3}
gd::tap n [expr {$x0 - 7.0}] [expr {$x0 + 7.0}] [expr {$vdig0 + 0.5}]

# DRIVER LINES: four alike, the first two on tx_onb, the last two on rx_onb; pfet
# W 24 in four fingers on the VG well, nfet W 5 in two, the OFF pull-down beside the nfet
lassign [list [expr {$x0 - 8.1}] [expr {$x0 + 8.1}]] c1 c4
foreach line {TXS RXSH TXSH RXS} c [lmap k {0 1 2 3} {expr {$c1 + $k * 5.4}}] {
    set ch [expr {$c + $dh}]
    gd::dev MP$line pfet_01v8 $c $yp 0 w 6 l 0.25 nf 4 topc 1 botc 1
    gd::dev MN$line nfet_01v8 $c $yn 0 w 2.5 l 0.15 nf 2 topc 1 botc 1
    gd::dev MOFF$line nfet_g5v0d10v5 $ch $yh 0 w 1 l 0.5 nf 1 topc 1 botc 0
    # gate straps onto the gate line, the pull-down's gate onto the OFF line
    gd::rel $c $yp {metal1 -1.7 3.205 0.955 3.435  metal1 -1.7 -3.435 0.415 -3.205}
    gd::rel $c $yn {metal1 -1.7 1.41 0.385 1.64  metal1 -1.7 -1.64 -0.095 -1.41}
    gd::r metal1 {$c - 1.7} {$yp - 3.435} {$c - 1.4} {$yn + 1.64}
    gd::rel $c $yg {via1 -1.68 -0.58 -1.42 -0.32  metal2 -1.69 -0.63 -1.41 0.25  via2 -1.69 -0.14 -1.41 0.14}
    gd::rel $ch $yh {metal1 -0.23 0.505 0.23 1.1  via1 -0.08 0.7 0.18 0.96
                     metal2 -0.1 0.6 0.18 1.6  via2 -0.1 1.2 0.18 1.48}
    # fingers: drains to the line bar, sources to the VG rail (pfet) or via1 onto VSS; line out on metal3
    foreach {x y h nf p ys} [list $c $yp 2.9 4 0.54 1.6 $c $yn 1.15 2 0.48 [expr {$vss1 - 0.15}] \
                                 $ch [expr {$yh - 0.155}] 0.4 1 0.79 [expr {$vss1 - 0.15}]] {
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$x + ($i - $nf / 2.0) * $p}]
            set yt [expr {$i % 2 ? $yp + 3.6 : $ys}]
            gd::r via1 {$sx - 0.13} {$y - $h} {$sx + 0.13} {$y + $h}
            gd::r metal2 {$sx - 0.13} {min($yt, $y - $h - 0.05)} {$sx + 0.13} {max($yt, $y + $h + 0.05)}
            if {$ys > $y && !($i % 2)} {gd::r via1 {$sx - 0.13} {$vss0 + 0.45} {$sx + 0.13} {$vss1 - 0.2}}
        }
    }
    gd::r metal2 {$c - 0.67} {$yp + 3.6} {$ch + 0.525} {$yp + 4.1}
    gd::r metal3 {$c - 0.3} 0 {$c + 0.3} {$yp + 4.1}
    gd::r via2 {$c - 0.14} {$yp + 3.71} {$c + 0.14} {$yp + 3.99}
    set pin($line) [list metal3 [expr {$c - 0.3}] 0 [expr {$c + 0.3}] 1.0]
}
gd::r metal3 {$c1 + $dh - 0.3} {$yh + 1.1} $width {$yh + 1.6}
gd::r nwell {$c1 - 2.0} 0.3 {$c4 + 2.0} {$yp + 3.5}
gd::tap n [expr {$c1 - 1.5}] [expr {$c4 + 1.5}] 0.75
gd::r metal1 {$c1 - 1.6} 0.5 {$c4 + 1.6} 1.45
gd::r via1 {$c1 - 1.5} 1.05 {$c4 + 1.5} 1.31
gd::r metal2 {$c1 - 2.0} 0.85 {$c4 + 2.0} 1.7
gd::r metal1 {$c1 - 2.0} {$vss0} {$c4 + 3.0} {$vss1}
gd::tap p [expr {$c1 - 1.5}] [expr {$c4 + 2.5}] [expr {$vss0 + 0.25}]
# gate lines: each pair's predriver output drops beside the logic
foreach net {tx_onb rx_onb} xd [list [expr {$c1 - 2.5}] [expr {$c4 + 3.5}]] \
        xe [list [expr {$c1 + 3.85}] [expr {$c4 - 7.0}]] {
    gd::riser $net $xd [expr {$yg - 0.2}]
    gd::r via2 {$xd - 0.14} {$yg - 0.14} {$xd + 0.14} {$yg + 0.14}
    gd::r metal3 {min($xd, $xe) - 0.3} {$yg - 0.25} {max($xd, $xe) + 0.3} {$yg + 0.25}
}

# DELAY ELEMENTS: resistor heads down to the channel, top plates on metal4
foreach n {tx rx} xr {2.25 52.47} flip {upsidedown {sideways upsidedown}} xc {13.43 41.29} orient {0 h} {
    foreach head [arms::resistor Rd$n 100 4 $xr [expr {$ych - 11.0}] $flip] net [list ${n}_on ${n}_rc] {
        gd::riser $net [lindex $head 0] [arms::head_contact $head top]
    }
    gd::dev Cd$n cap_mim_m3_1 $xc $cyd $orient w 25 l 25
    gd::r metal4 {$xc - 1.0} {[gd::ty ${n}_rc] - 0.2} {$xc + 1.0} {$cyd - 11.8}
    gd::rel $xc [gd::ty ${n}_rc] {via3 -0.9 -0.16 0.9 0.16}
    dict lappend ::gd::reach ${n}_rc [expr {$xc - 1.0}] [expr {$xc + 1.0}]
}
# bottom plates: their via3 strips meet in the middle, a metal4 strap down to VSS
gd::r metal4 {$x0 - 1.0} {$vss1 - 0.65} {$x0 + 1.0} {$cyd + 12.64}
gd::rel $x0 [expr {$vss1 - 0.35}] {metal3 -1.0 -0.3 1.0 0.3  metal2 -1.0 -0.3 1.0 0.3
    via1 -0.9 -0.25 -0.1 0.25  via2 0.1 -0.25 0.9 0.25  via3 -0.9 -0.25 -0.1 0.25}

# CHANNEL ROWS; TXEN runs out to the left edge
dict lappend ::gd::reach TXEN 0.3
dict for {net xs} $::gd::reach {
    set y [gd::ty $net]
    gd::r metal3 {[tcl::mathfunc::min {*}$xs] - 0.3} {$y - 0.2} {[tcl::mathfunc::max {*}$xs] + 0.3} {$y + 0.2}
}

# PORTS, in the schematic's order
arms::pin TXEN metal3 0 [expr {[gd::ty TXEN] - 0.2}] 1.0 [expr {[gd::ty TXEN] + 0.2}]
arms::pin VG metal2 [expr {$c1 - 2.0}] 0.85 [expr {$c1 - 1.0}] 1.7
foreach line {TXS RXS TXSH RXSH} {arms::pin $line {*}$pin($line)}
arms::pin OFF metal3 [expr {$width - 1.0}] [expr {$yh + 1.1}] $width [expr {$yh + 1.6}]
arms::pin VDIG metal1 [expr {$x0 - 7.5}] $vdig0 [expr {$x0 - 6.5}] $vdig1
arms::pin VSS metal1 [expr {$c1 - 2.0}] $vss0 [expr {$c1 - 1.0}] $vss1
arms::finish gate_drv {}
gds write gate_drv.gds
quit -noprompt
