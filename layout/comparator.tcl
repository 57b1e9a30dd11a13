set here [file dirname [file normalize [info script]]]
source [file join $here arms.tcl]
file mkdir [file join $here .. build cells comparator]
cd [file join $here .. build cells comparator]
foreach old [glob -nocomplain *.mag *.gds *.ext] {file delete $old}
arms::begin comparator

# DRAWING PRIMITIVES
# beyond the channel: side, far end, contact end, gate strap bottom and top
namespace eval cmp {variable tracks {} edges {p {0.47 0.31 0.5 0.205 0.435} n {0.29 0.13 0.44 0.16 0.39}}}
# A rect in a device's own frame (channel centred, gate up) put at (cx, cy), turned N, S, E or W
proc cmp::xf {o cx cy x0 y0 x1 y1} {
    lassign [dict get {N {1 0 0 1} S {1 0 0 -1} E {0 1 -1 0} W {0 -1 1 0}} $o] a b c d
    set u [lsort -real [list [expr {$cx + $a * $x0 + $b * $y0}] [expr {$cx + $a * $x1 + $b * $y1}]]]
    set v [lsort -real [list [expr {$cy + $c * $x0 + $d * $y0}] [expr {$cy + $c * $x1 + $d * $y1}]]]
    list [lindex $u 0] [lindex $v 0] [lindex $u 1] [lindex $v 1]
}

# Metal1 from a terminal to its net's nearest track in map ({net {y ...} ...}; none, no tie), via1 on it
proc cmp::tie {rect net map {x {}}} {
    if {![dict exists $map $net]} return
    lassign $rect x0 y0 x1 y1
    if {$x eq ""} {set x [expr {($x0 + $x1) / 2.0}]}
    set ds [lmap t [dict get $map $net] {list $t [expr {abs(2 * $t - $y0 - $y1)}]}]
    set y [lindex [lsort -real -index 1 $ds] 0 0]
    arms::rect metal1 [expr {$x - 0.13}] [expr {min($y - 0.16, $y1 - 0.1)}] \
        [expr {$x + 0.13}] [expr {max($y + 0.16, $y0 + 0.1)}]
    arms::vias via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    cmp::reach $net $y $x
}
proc cmp::reach {net y x} {dict lappend cmp::tracks [list $net [arms::g $y]] $x}

# Tap stripe, p in the substrate or n in an n-well, each layer grown by a along it and b across
proc cmp::tap {k net map x0 y0 x1 y1 {x {}}} {
    foreach {layer a b} [list mv${k}sc 0 0 li 0.08 0 mv${k}sd 0.12 0 mcon 0 0 metal1 0.06 0.03] {
        lassign [expr {$x1 - $x0 > $y1 - $y0 ? [list $a $b] : [list $b $a]}] gx gy
        set r [list [expr {$x0 - $gx}] [expr {$y0 - $gy}] [expr {$x1 + $gx}] [expr {$y1 + $gy}]]
        arms::rect $layer {*}$r
    }
    cmp::tie $r $net $map $x
}

# DEVICE ROW
# Entries from x: {name p|n w l left right gate} (the nets of the two diffusion strips), a gap in
# um or {ptap|ntap net height}. Channels start at y0 (N, S) or are centred at y0 + l/2 (E, W);
# contacts cover cov % of W. A gate on one of its own strips is strapped to it.
proc cmp::row {entries x y0 o gmap smap {cov 100}} {
    foreach entry $entries {
        lassign $entry name kind w l s d g
        set width [expr {[string is double $entry] ? $entry : 0.17}]
        if {$name in {ptap ntap}} {
            cmp::tap [string index $name 0] $kind $smap $x $y0 [expr {$x + 0.17}] [expr {$y0 + $w}]
        } elseif {![string is double $entry]} {
            lassign [dict get $cmp::edges $kind] side far near g0 g1
            lassign [list [expr {$l / 2.0}] [expr {$w / 2.0}] [expr {$w * $cov / 200.0}]] hl hw hc
            lassign [list [expr {$hw + $g0}] [expr {$hw + $g1}]] t0 t1
            lassign [cmp::xf $o 0 0 [expr {-$hl - $side}] [expr {-$hw - $far}] [expr {$hl + $side}] \
                [expr {$hw + $near}]] bx0 by0 bx1
            set cy [expr {$y0 + ($o in {N S} ? $hw : $hl)}]
            arms::at $x [expr {$cy + $by0}] $x [expr {$cy + $by0}]
            magic::gencell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 $name w $w l $l nf 1 guard 0 \
                topc 1 botc 0 full_metal [expr {$cov == 100}] diffcov $cov viasrc $cov viadrn $cov
            switch $o {S {upsidedown} E {clockwise 90} W {clockwise 270}}
            set f [list $o [expr {$x - $bx0}] $cy]
            set width [expr {$bx1 - $bx0}]
            cmp::tie [cmp::xf {*}$f [expr {-$hl - 0.26}] -$hc [expr {-$hl - 0.03}] $hc] $s $smap
            cmp::tie [cmp::xf {*}$f [expr {$hl + 0.03}] -$hc [expr {$hl + 0.26}] $hc] $d $smap
            cmp::tie [cmp::xf {*}$f [expr {0.02 - $hl}] $t0 [expr {$hl - 0.02}] $t1] $g $gmap
            if {$g in [list $s $d]} {
                set e [expr {$g eq $s ? -1 : 1}]
                foreach {a b} [list 0.03 [expr {$hc - 0.3}] -0.3 $t0] {
                    arms::rect metal1 {*}[cmp::xf {*}$f [expr {$e * ($hl + $a)}] $b \
                        [expr {$e * ($hl + 0.26)}] $t1]
                }
            }
        }
        set x [expr {$x + $width}]
    }
}

# OUTPUT, SECOND-STAGE SOURCES AND BIAS SWITCHES
# second-stage sources in an n-well of their own at VBAT, the nfets, the VDIG logic in its n-well
cmp::row {{ntap VBAT 4} 0.6 {M6a p 4 4 VBAT X PB} 0.26 {M6b p 4 4 VBAT X PB} 0.26 {M6c p 4 4 VBAT X PB} 0.26
    {M6d p 4 4 VBAT X PB} 0.6 {ntap VBAT 4} 2.6 {ptap VSS 2} 0.6 {M12 n 1 0.5 VSS OUT X} 0.8
    {M13 n 1 0.5 VSS OUT ENB} 0.8 {M9 n 1 0.5 VSS ENB EN} 0.8 {MB2 n 2 0.5 PB PD1 EN} 0.8
    {MB1 n 2 2 PD1 VSS NBIAS} 0.6 {ptap VSS 2} 2.6 {ntap VDIG 2} 0.6 {M11 p 2 0.5 OUT NP X} 0.8
    {M10 p 2 0.5 NP VDIG ENB} 0.8 {M8 p 2 0.5 VDIG ENB EN} 0.6 {ntap VDIG 2}} 3.0 7.0 N \
    {PB 12.0 EN 12.6 X 13.2 ENB 13.8 NBIAS 14.4} \
    {VSS 1.0 VDIG 1.6 PB 2.2 VBAT 2.8 X 3.4 NP 4.0 OUT 4.6 PD1 5.2 ENB 5.8}
foreach r {{2.4 6.4 25.68 11.7} {41.32 6.4 49.98 9.9}} {arms::rect nwell {*}$r}

# MIRROR LOAD AND SECOND STAGE
# L runs up, drains on top, a dummy at each end: M3 outside, M4 inside with M5 and M7 between
# them on one short O1 track. M3's gates and drains meet on the gate track across the row.
cmp::row {{ptap VSS 20.87} 0.8 {MDN1 n 5 20 VSS VSS VSS} 0.83 {M3a n 5 20 VSS D1 D1} 0.83
    {M4a n 5 20 VSS O1 D1} 6.88 {M4b n 5 20 VSS O1 D1} 0.83 {M3b n 5 20 VSS D1 D1} 0.83
    {MDN2 n 5 20 VSS VSS VSS} 0.8 {ptap VSS 20.87}} 15.09 16.6 W {D1 26.6} {VSS {16.455 37.385} O1 35.5} 20
cmp::row {{M5 n 1 0.5 VSS O1 ENB}} 36.03 35.0 N {ENB 36.8} {VSS 33.8 O1 35.5}
cmp::row {{M7 n 2 2 VSS X O1}} 37.91 34.5 E {O1 35.5} {VSS 37.385 X 34.355}
cmp::tap p VSS {VSS 37.385} 15.09 37.3 60.65 37.47

# VTRIM CLAMP AND SERIES RESISTOR
# sources (even strips) and guard ring on VSS, drains (odd strips) and gate straps on INN
set clamp [arms::device MCLT 8 5 65.0 24.0]
arms::gate_straps $clamp
dict with clamp {}
set vss [lmap i {0 2 4 6 8} {arms::strip_x $clamp $i}]
set inn [list {*}[lmap i {1 3 5 7} {arms::strip_x $clamp $i}] [expr {$x1 - 0.01}]]
arms::rect metal1 [expr {$x0 + 0.2}] [expr {$y0 - 0.145}] [expr {$x1 - 0.2}] [expr {$y0 + 0.145}]
arms::vias mcon [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
foreach {net ys xs} [list VSS {22.2 23.1} $vss INN {25.8 24.9} $inn VSS $y0 $cx] {
    foreach x $xs {foreach y $ys {cmp::tie [list $x $y $x $y] $net [list $net $y]}}
}
lassign [arms::resistor RPROTT 10.9 3 70.0 27.865] inn_head gate_head
cmp::reach INN [arms::head_contact $inn_head bottom] [lindex $inn_head 0]
cmp::reach INNG [arms::head_contact $gate_head top] [lindex $gate_head 0]

# INPUT PAIR
# A B B A over B A A B, a dummy at each end of each row. The right half has its drains on the
# left, so each row's inner drains meet in the middle. The lower row is upside down: each input
# has one gate track next to its row and one further out, each spanning the four devices.
# name, W, L
set pair {M1a 25 10  M2a 25 10  M2b 25 10  M1b 25 10
          M2c 25 10  M1c 25 10  M1d 25 10  M2d 25 10}
foreach {k row y0 o gmap smap} {0 1 67.4 N {INP 93.4 INNG 94.0} {D1 78.1 O1 79.3 TAIL 80.5 VBAT 81.7}
        12 2 41.2 S {INP 39.8 INNG 40.4} {VBAT 51.9 TAIL 53.1 D1 54.3 O1 55.5}} {
    set entries [list [list MDP${row}a p 25 10 VBAT VBAT VBAT] 0.26]
    foreach {name w l} [lrange $pair $k [expr {$k + 11}]] i {0 1 2 3} {
        lassign [expr {[string index $name 1] eq "1" ? {D1 INP} : {O1 INNG}}] drain gate
        lappend entries [list $name p $w $l {*}[expr {$i < 2 ? "TAIL $drain" : "$drain TAIL"}] $gate] 0.26
    }
    cmp::row [linsert $entries end [list MDP${row}b p 25 10 VBAT VBAT VBAT]] 4.4 $y0 $o $gmap $smap 20
    foreach {net y} $gmap {foreach x {21.07 54.67} {cmp::reach $net $y $x}}
}
foreach y {38.9 66.7 94.6} {cmp::tap n VBAT {VBAT {38.985 66.785 94.685}} 4.6 $y 71.0 [expr {$y + 0.17}] 37.87}

# TAIL AND BIAS
# the bias diode MB3 between the tail units
cmp::row [concat {*}[lmap name {MT1 MT2 MT3 MT4 MB3 MT5 MT6 MT7 MT8} {
    list [list $name p 4 4 VBAT [expr {$name eq "MB3" ? "PB" : "TAIL"}] PB] 0.26
}]] 14.6 95.4 N {PB 100.4} {VBAT 95.9 TAIL 96.9}
arms::rect nwell 3.9 38.3 71.8 100.6

# SPINES AND TRACKS
# metal3 spines {net x end} join all their net's tracks, an end running on to that edge's port;
# O1 runs up the middle of the pair, D1 beside it, clear of each other
set ports {VBAT {metal3 1.0 99.9 1.6 100.9} INP {metal3 2.0 99.9 2.6 100.9} VSS {metal3 74.14 0 74.74 1}}
foreach {net x end} {PB 0.3 - VBAT 1.3 top INP 2.3 top TAIL 15.47 - TAIL 60.27 - O1 37.87 - D1 33.6 -
        X 40.9 - ENB 35.23 - INNG 73.44 - VSS 74.44 bottom} {
    set ys [lsort -real [lmap key [dict keys $cmp::tracks "$net *"] {lindex $key 1}]]
    foreach y $ys {
        cmp::reach $net $y $x
        arms::vias via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    arms::rect metal3 [expr {$x - 0.3}] [expr {$end eq "bottom" ? 0 : [lindex $ys 0] - 0.3}] \
        [expr {$x + 0.3}] [expr {$end eq "top" ? 100.9 : [lindex $ys end] + 0.3}]
}
foreach {net y} {EN 12.6 NBIAS 14.4 OUT 4.6 VDIG 1.6 INN 25.8} {
    cmp::reach $net $y 74.44
    lappend ports $net [list metal2 73.74 [expr {$y - 0.15}] 74.74 [expr {$y + 0.15}]]
}
dict for {key xs} $cmp::tracks {
    arms::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[lindex $key 1] - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {[lindex $key 1] + 0.15}]
}

arms::finish comparator $ports
gds write comparator.gds
quit -noprompt
