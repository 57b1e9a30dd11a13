set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build cells dac4]
cd [file join $here .. build cells dac4]
foreach old [glob -nocomplain *.mag *.gds *.ext] {file delete $old}
source [file join $here arms.tcl]

namespace eval dac {
    variable lines {D0 D0_b D1 D1_b D2 D2_b D3 D3_b}
    # centred piles {layer dx dy}: via1 onto a metal1 join (v1), via2 onto a metal3 riser (v2)
    variable v1 {metal2 0.2 0.2 metal1 0.13 0.2 via1 0.13 0.13}
    variable v2 {metal2 0.2 0.2 metal3 0.2 0.2 via2 0.15 0.15}
    # via1 near a strip head's outer end (the generator's head carries mcon and metal1)
    variable head {metal1 0.145 0.35 metal2 0.13 0.35 via1 0.13 0.3}
    # drawn length of each strip in um: dummy, Ru1 to Ru60 twenty a line, dummy
    variable unit_l {13
        13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13
        13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13
        13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13 13
        13}
}

# DRAWING PRIMITIVES
# A rectangle whose corners are expressions in the caller's variables
proc dac::r {layer args} {arms::rect $layer {*}[lmap a $args {uplevel 1 [list expr $a]}]}
proc dac::pile {x y rects} {foreach {l dx dy} $rects {dac::r $l {$x - $dx} {$y - $dy} {$x + $dx} {$y + $dy}}}
proc dac::pin {x y} {list metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]}
# strips and tree columns share a 1.2 um pitch, so every tap drops straight
proc dac::sx {k} {expr {1.0 + $k * 1.2}}
# tree column c sits under tap t(30+c), its left source/drain on the strip's axis
proc dac::cx {c} {expr {[dac::sx [expr {$c + 31}]] + 0.22}}
proc dac::spine {net} {expr {[dac::cx 0] - 16.8 + 0.8 * [lsearch $dac::lines $net]}}
proc dac::riser {x ya yb} {dac::r metal3 {$x - 0.2} {min($ya, $yb)} {$x + 0.2} {max($ya, $yb)}}
proc dac::strap {x ya yb} {dac::pile $x $ya $dac::v2; dac::riser $x $ya $yb}
# Metal1 rail at y over a tap strip inset from its ends: p (substrate) or n (n-well)
proc dac::rail {kind y x0 x1 in0 in1} {
    dac::r metal1 $x0 {$y - 0.35} $x1 {$y + 0.35}
    foreach {layer e} [list ${kind}sc 0 li 0.08 ${kind}sd 0.12 mcon 0] {
        dac::r $layer {$x0 + $in0 - $e} {$y - 0.085} {$x1 - $in1 + $e} {$y + 0.085}
    }
}
# An nfet with its diffusion's top at edge (gate contact below), a pfet with its bottom
# there (contact above), its gate contact joined to the gate line at yline. The kit's box is
# 0.73 um wide from 0.44 um below the nfet's diffusion, 1.09 um from the pfet's n-well 0.31 um below.
proc dac::mos {name type w x edge yline} {
    set n [expr {$type eq "n"}]
    arms::at {*}[lrepeat 2 [expr {$x - ($n ? 0.365 : 0.545)}] [expr {$edge - ($n ? $w + 0.44 : 0.31)}]]
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l 0.15 nf 1 guard 0 \
        topc [expr {!$n}] botc $n full_metal 1
    set pad [expr {$n ? $edge - $w - 0.275 : $edge + $w + 0.32}]
    dac::r metal1 {$x - 0.13} {min($pad, $yline - 0.18)} {$x + 0.13} {max($pad, $yline + 0.18)}
    dac::pile $x $yline {via1 0.13 0.13}
}

# ONE ROW OF THE TREE, on the row below or the bottom edge; returns its y values
# Bottom up: VSS rail, nfet gate lines (n), nfets, the gap with a metal2 level (L) per net
# class, pfets, pfet gate lines (p), VDIG rail. Devices {name x kind pgate ngate left right}
# are tg (W 4 / 2) or inv (W 1 / 0.5); points {run x pile}, run as in pD1, nD1 or Ls0_2.
proc dac::row {below xl xr nlines levels devices points} {
    set y0 [expr {$below eq "" ? 0 : [dict get $below top]}]
    set ynt [expr {$y0 + 4.04 + 0.6 * ($nlines - 1)}]
    set ypb [expr {$ynt + 0.55 + 0.7 * [llength [lsort -unique [dict values $levels]]]}]
    set vdig [expr {$ypb + 5.485 + 0.6 * ($nlines - 1)}]
    set y [dict create vdig $vdig top [expr {$vdig + 1.0}]]
    foreach {net level} $levels {lappend y L$net [expr {$ynt + 0.55 + 0.7 * $level}]}
    # RAILS, WELL AND SUPPLY VERTICALS: VSS on metal1 at the left, VDIG on metal2 beside it
    dac::rail p [expr {$y0 + 0.55}] $xl $xr 0.5 0.5
    dac::rail n $vdig [expr {$xl + 0.8}] $xr 2.1 1.0
    dac::r nwell {$xl + 2.4} {$ypb - 0.41} {$xr - 0.5} {$vdig + 0.6}
    dac::r metal1 {$xl - 0.2} {$y0 + 0.2} {$xl + 0.5} {$vdig + 1.7}
    dac::pile [expr {$xl + 1.2}] $vdig {via1 0.25 0.25}
    if {$below ne ""} {dac::r metal2 {$xl + 0.85} [dict get $below vdig] {$xl + 1.55} $vdig}
    # CODE LINES: the spine up from the row below, or for D0 to D3 from the bottom edge
    for {set i 0} {$i < $nlines} {incr i} {
        set net [lindex $dac::lines $i]
        lappend y p$net [expr {$ypb + 4.685 + 0.6 * $i}] n$net [expr {$ynt - 2.64 - 0.6 * $i}]
        lappend points p$net [dac::spine $net] $dac::v2 n$net [dac::spine $net] $dac::v2
        set yb [expr {[string match *_b $net] ? [dict get $y n$net] : 0}]
        if {[dict exists $below p$net]} {set yb [dict get $below p$net]}
        dac::riser [dac::spine $net] $yb [dict get $y p$net]
    }
    # DEVICES
    foreach dev $devices {
        lassign $dev name x kind pgate ngate left right
        dac::mos Mp$name p [expr {$kind eq "tg" ? 4 : 1}] $x $ypb [dict get $y p$pgate]
        dac::mos Mn$name n [expr {$kind eq "tg" ? 2 : 0.5}] $x $ynt [dict get $y n$ngate]
        foreach key [list p$pgate n$pgate p$ngate n$ngate] {lappend points $key $x {}}
        lassign [list [expr {$x - 0.22}] [expr {$x + 0.22}]] xL xR
        dac::r metal1 {$xR - 0.13} {$ynt - 0.3} {$xR + 0.13} {$ypb + 0.3}
        lappend points L$right $xR $dac::v1
        if {$kind eq "tg"} {
            dac::r metal1 {$xL - 0.13} {$ynt - 0.3} {$xL + 0.13} {$ypb + 0.3}
            lappend points L$left $xL $dac::v1
            continue
        }
        # inverter: output up to its pfet gate line, sources jogged left to verticals to the rails
        lappend points L$right $xR $dac::v2 p$right $xR $dac::v2 n$right $xR {}
        dac::riser $xR [dict get $y p$right] [dict get $y L$right]
        foreach {b t} [list $ypb $vdig [expr {$y0 + 0.5}] $ynt] {dac::r metal1 {$x - 0.95} $b {$x - 0.69} $t}
        foreach b [list $ypb [expr {$ynt - 0.26}]] {dac::r metal1 {$x - 0.95} $b {$x - 0.09} {$b + 0.26}}
    }
    # METAL2 RUNS: gap tracks; gate lines from the spine, p and n alike to the net's last gate
    foreach {key px pile} $points {dict lappend runs $key [list $px $pile]}
    dict for {key pts} $runs {
        set yl [dict get $y [regsub {_\d+$} $key {}]]
        set h [expr {[string match L* $key] ? 0.2 : 0.15}]
        set xs [lsort -real [lmap p $pts {lindex $p 0}]]
        dac::r metal2 {[lindex $xs 0] - 0.2} {$yl - $h} {[lindex $xs end] + 0.2} {$yl + $h}
        foreach p $pts {dac::pile [lindex $p 0] $yl [lindex $p 1]}
    }
    return $y
}

arms::begin dac4
set xrow [expr {[dac::cx 15] + 1.6}]
set xvss [expr {[dac::spine D0] - 2.6}]
set xtap [expr {[dac::cx 7] + 0.22}]
# THE TREE: level 0 in row 0 under taps 30 to 45, each pair's node dropping to its level-1
# gate in row 1 below, with levels 2 and 3 and the inverters. {slot level index}: each node's
# run spans only its own slots, and the two last gates sit side by side so VTAP stays short.
set tree {0 1 0  1 2 0  2 1 1  4 1 2  5 2 1  6 1 3  7 3 0  8 3 1
          9 1 4  10 2 2  11 1 5  13 1 6  14 2 3  15 1 7}
for {set c 0} {$c < 16} {incr c} {lappend tree $c 0 $c}
foreach {slot level k} $tree {
    set in [expr {$level ? "s[expr {$level - 1}]_$k" : "t_[expr {30 + $k}]"}]
    set out [expr {$level == 3 ? "VTAP" : "s${level}_[expr {$k / 2}]"}]
    set gates [expr {$k % 2 ? "D${level}_b D$level" : "D$level D${level}_b"}]
    lappend dev([expr {$level > 0}]) [list ${level}_$k [dac::cx $slot] tg {*}$gates $in $out]
    if {$level < 2} {lappend pts(0) L$in [expr {[dac::cx $slot] - 0.22}] $dac::v2}
    if {$level == 1} {lappend drops [expr {[dac::cx $slot] - 0.22}]}
}
foreach i {0 1 2 3} {lappend dev(1) [list b$i [expr {[dac::cx 0] - 2.4 * (4 - $i)}] inv D$i D$i - D${i}_b]}
set row1 [dac::row {} $xvss $xrow 8 {VTAP 0 s2 1 s1 2 s0 3 D0_b 3 D1_b 3 D2_b 3 D3_b 3} $dev(1) {}]
set row0 [dac::row $row1 $xvss $xrow 2 {s0 0 t 1} $dev(0) $pts(0)]
dac::strap $xtap [dict get $row1 LVTAP] 0
foreach xd $drops {dac::strap $xd [dict get $row1 Ls0] [dict get $row0 Ls0]}

# STRING: 62 straight strips, Ru1..Ru60 between dummies, each unit's top jumped down its
# right-hand gap to the next unit's foot. Every gap holds the same metal1 line: Ru60's ends
# open, the last dummy's runs to VSS. Taps 30 to 45 strap down to row 0 on metal3.
set yr [dict get $row0 top]
dac::rail p [expr {$yr + 0.35}] 0 [expr {[dac::sx 61] + 1.2}] 0.5 0.5
set yh [expr {$yr + 1.7}]
for {set k 0} {$k < 62} {incr k} {
    set x [dac::sx $k]
    set top [expr {$yh + [lindex $dac::unit_l $k] + 4.32}]
    arms::at [expr {$x - 0.175}] $yh [expr {$x - 0.175}] $yh
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R$k l [lindex $dac::unit_l $k] guard 0
    foreach yv [list [expr {$yh + 0.4}] [expr {$top - 0.4}]] {dac::pile $x $yv $dac::head}
    dac::r metal1 {$x - 0.145} {$top - 1.96} {$x + 0.73} {$top - 1.56}
    dac::r metal1 {$x + 0.47} {$k == 61 ? $yr + 0.5 : $yh + 1.56} {$x + 0.73} {$top - 1.56}
    if {$k < 60} {dac::r metal1 {$x + 0.47} {$yh + 1.56} {[dac::sx [expr {$k + 1}]] + 0.145} {$yh + 1.96}}
    if {$k > 30 && $k < 47} {dac::strap $x [expr {$yh + 0.4}] [dict get $row0 Lt]}
}
# ends: Ru1's foot and both dummies on VSS, Ru60's head to VREF
foreach k {0 1 61} {dac::r metal1 {[dac::sx $k] - 0.145} {$yr + 0.5} {[dac::sx $k] + 0.145} {$yh + 0.1}}
dac::strap [dac::sx 60] [expr {$top - 0.4}] [expr {$top + 1.0}]

# PORTS
set ports [list VREF [dac::pin [dac::sx 60] [expr {$top + 0.7}]] VTAP [dac::pin $xtap 0.3] \
    VDIG [list metal2 [expr {$xvss + 0.85}] [dict get $row1 vdig] [expr {$xvss + 1.55}] [dict get $row0 vdig]] \
    VSS [list metal1 [expr {$xvss - 0.2}] 0.2 [expr {$xvss + 0.5}] $yr]]
foreach i {0 1 2 3} {lappend ports D$i [dac::pin [dac::spine D$i] 0.3]}
arms::finish dac4 $ports
gds write dac4.gds
quit -noprompt
