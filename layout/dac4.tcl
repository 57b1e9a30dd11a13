set here [file dirname [file normalize [info script]]]
set out [file join $here .. build cells dac4]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds *.ext] {file delete $old}
source [file join $here arms.tcl]

namespace eval dac {
    variable pitch 1.2      ;# strips and tree columns alike, so every tap drops straight
    variable lines {D0 D0_b D1 D1_b D2 D2_b D3 D3_b}
    # drawn length of each strip in um: dummy, Ru1 to Ru60, dummy
    variable unit_l {
        13
        13 13 13 13 13 13 13 13 13 13
        13 13 13 13 13 13 13 13 13 13
        13 13 13 13 13 13 13 13 13 13
        13 13 13 13 13 13 13 13 13 13
        13 13 13 13 13 13 13 13 13 13
        13 13 13 13 13 13 13 13 13 13
        13
    }
}

# DRAWING PRIMITIVES
# A rectangle whose corners are expressions in the caller's variables
proc dac::r {layer args} {arms::rect $layer {*}[lmap a $args {uplevel 1 [list expr $a]}]}
proc dac::box {x y dx dy} {list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]}
proc dac::sx {k} {expr {1.0 + $k * $dac::pitch}}
# tree column c sits under tap t(30+c), its left source/drain on the strip's axis
proc dac::cx {c} {expr {[dac::sx [expr {$c + 31}]] + 0.22}}
proc dac::spine {net} {expr {[dac::cx 0] - 16.8 + 0.8 * [lsearch $dac::lines $net]}}
proc dac::riser {x ya yb} {dac::r metal3 {$x - 0.2} {min($ya, $yb)} {$x + 0.2} {max($ya, $yb)}}

# Via1 onto a metal1 join (v1), via2 onto a metal3 riser (v2), metal2 between
proc dac::stack {x y vias} {
    arms::rect metal2 {*}[dac::box $x $y 0.2 0.2]
    if {"v1" in $vias} {arms::rect metal1 {*}[dac::box $x $y 0.13 0.2]; arms::vias via1 {*}[dac::box $x $y 0.13 0.13]}
    if {"v2" in $vias} {arms::rect metal3 {*}[dac::box $x $y 0.2 0.2]; arms::vias via2 {*}[dac::box $x $y 0.15 0.15]}
}

# Via1 near a strip head's outer end (the generator's head carries mcon and metal1)
proc dac::head {x y} {
    arms::rect metal1 {*}[dac::box $x $y 0.145 0.35]
    arms::rect metal2 {*}[dac::box $x $y 0.13 0.35]
    arms::vias via1 {*}[dac::box $x $y 0.13 0.3]
}

# Tap strip at y: p (substrate) or n (n-well), mcon along it
proc dac::tap {kind x0 x1 y} {
    arms::at $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        dac::r nsd {$x0 - 0.12} {$y - 0.085} {$x1 + 0.12} {$y + 0.085}
        dac::r li {$x0 - 0.08} {$y - 0.085} {$x1 + 0.08} {$y + 0.085}
    }
    arms::vias mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# An nfet with its diffusion's top at edge (gate contact below), a pfet with its
# bottom there (contact above); returns the gate contact's y
proc dac::mos {name type w x edge} {
    arms::at 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l 0.15 nf 1 guard 0 \
        topc [expr {$type eq "p"}] botc [expr {$type eq "n"}] full_metal 1
    lassign [arms::instance_box $name] x0 y0 x1 y1
    # the nfet's box ends 0.13 um above its diffusion, the pfet's n-well 0.31 um below
    set dy [expr {$type eq "n" ? $edge + 0.13 - $y1 : $edge - 0.31 - $y0}]
    select cell $name
    move e [expr {round(($x - ($x0 + $x1) / 2.0) / 0.005)}]i
    move n [expr {round($dy / 0.005)}]i
    select clear
    expr {$type eq "n" ? $edge - $w - 0.275 : $edge + $w + 0.32}
}

# Gate contact up or down to its line
proc dac::stub {x ypad yline} {
    set end [expr {$yline + ($yline > $ypad ? 0.18 : -0.18)}]
    dac::r metal1 {$x - 0.13} {min($ypad, $end)} {$x + 0.13} {max($ypad, $end)}
    arms::vias via1 {*}[dac::box $x $yline 0.13 0.13]
}

# ONE ROW OF THE TREE
# Bottom up: VSS rail, nfet gate lines, nfets, the gap with one metal2 level per
# net class, pfets, pfet gate lines, VDIG rail. Devices: {name x kind pgate ngate left right},
# kind tg (W 4 / 2, left and right joined p to n) or inv (W 1 / 0.5, left to the rails).
# Points: {net x vias} beyond the joins. Returns the row's y values.
proc dac::row {y0 xl xr nlines levels devices points} {
    set nlev [llength [lsort -unique [dict values $levels]]]
    set nline [expr {$y0 + 1.4 + 0.6 * ($nlines - 1)}]
    set ynt [expr {$nline + 2.64}]
    set ypb [expr {$ynt + 0.55 + 0.7 * $nlev}]
    set vdig [expr {$ypb + 4.685 + 0.6 * ($nlines - 1) + 0.8}]
    set y [dict create vdig $vdig top [expr {$vdig + 1.0}]]
    for {set i 0} {$i < $nlines} {incr i} {
        dict set y p[lindex $dac::lines $i] [expr {$ypb + 4.685 + 0.6 * $i}]
        dict set y n[lindex $dac::lines $i] [expr {$nline - 0.6 * $i}]
    }
    foreach {net level} $levels {dict set y L$net [expr {$ynt + 0.55 + 0.7 * $level}]}

    # RAILS AND WELL
    dac::r metal1 $xl {$y0 + 0.2} $xr {$y0 + 0.9}
    dac::tap p [expr {$xl + 0.5}] [expr {$xr - 0.5}] [expr {$y0 + 0.55}]
    dac::r metal1 {$xl + 0.8} {$vdig - 0.35} $xr {$vdig + 0.35}
    dac::r nwell {$xl + 2.4} {$ypb - 0.41} {$xr - 0.5} {$vdig + 0.6}
    dac::tap n [expr {$xl + 2.9}] [expr {$xr - 1.0}] $vdig

    # DEVICES
    set reach [dict create]
    foreach dev $devices {
        lassign $dev name x kind pgate ngate left right
        lassign [expr {$kind eq "tg" ? {4 2} : {1 0.5}}] pw nw
        dac::stub $x [dac::mos Mp$name p $pw $x $ypb] [dict get $y p$pgate]
        dac::stub $x [dac::mos Mn$name n $nw $x $ynt] [dict get $y n$ngate]
        set xL [expr {$x - 0.22}]
        set xR [expr {$x + 0.22}]
        dict lappend reach $pgate $x
        dict lappend reach $ngate $x
        dict lappend reach $right $xR
        dac::r metal1 {$xR - 0.13} {$ynt - 0.3} {$xR + 0.13} {$ypb + 0.3}
        lappend points [list $right $xR v1]
        if {$kind eq "tg"} {
            dac::r metal1 {$xL - 0.13} {$ynt - 0.3} {$xL + 0.13} {$ypb + 0.3}
            lappend points [list $left $xL v1]
        } else {
            # sources jog left to verticals up to VDIG and down to VSS
            set xs [expr {$xL - 0.6}]
            dac::r metal1 {$xs - 0.13} $ypb {$xL + 0.13} {$ypb + 0.26}
            dac::r metal1 {$xs - 0.13} $ypb {$xs + 0.13} $vdig
            dac::r metal1 {$xs - 0.13} {$ynt - 0.26} {$xL + 0.13} $ynt
            dac::r metal1 {$xs - 0.13} {$y0 + 0.5} {$xs + 0.13} $ynt
        }
    }

    # GATE LINES, from the spine to the last gate on each
    foreach net [lrange $dac::lines 0 [expr {$nlines - 1}]] {
        set x0 [dac::spine $net]
        set x1 [tcl::mathfunc::max {*}[dict get $reach $net]]
        foreach side {p n} {
            set yl [dict get $y $side$net]
            dac::r metal2 {$x0 - 0.2} {$yl - 0.15} {$x1 + 0.2} {$yl + 0.15}
            dac::stack $x0 $yl v2
        }
    }

    # GAP TRACKS: each net one metal2 run at its class's level
    set nets [dict create]
    foreach point $points {dict lappend nets [lindex $point 0] [lrange $point 1 2]}
    dict for {net pts} $nets {
        set yl [dict get $y L[regsub {_\d+$} $net {}]]
        set xs [lmap p $pts {lindex $p 0}]
        dac::r metal2 {[tcl::mathfunc::min {*}$xs] - 0.2} {$yl - 0.2} {[tcl::mathfunc::max {*}$xs] + 0.2} {$yl + 0.2}
        foreach p $pts {lassign $p px vias; dac::stack $px $yl $vias}
    }
    return $y
}

arms::begin dac4
set xr [expr {[dac::sx 61] + 1.2}]
set xrow [expr {[dac::cx 15] + 1.6}]
set xvss [expr {[dac::spine D0] - 2.6}]
set xvdig [expr {$xvss + 1.2}]

# ROW 1: LEVELS 1 TO 3 AND THE CODE INVERTERS
# {slot level index}: each node's run spans only its own slots, and the two last
# gates sit side by side so VTAP stays short
set tree {0 1 0  1 2 0  2 1 1  4 1 2  5 2 1  6 1 3  7 3 0  8 3 1
          9 1 4  10 2 2  11 1 5  13 1 6  14 2 3  15 1 7}
set devices {}
set points [list [list VTAP [expr {[dac::cx 7] + 0.22}] v2]]
foreach {slot level k} $tree {
    set gates [expr {$k % 2 ? "D${level}_b D$level" : "D$level D${level}_b"}]
    set out [expr {$level == 3 ? "VTAP" : "s${level}_[expr {$k / 2}]"}]
    lappend devices [list ${level}_$k [dac::cx $slot] tg {*}$gates s[expr {$level - 1}]_$k $out]
    if {$level == 1} {lappend points [list s0_$k [expr {[dac::cx $slot] - 0.22}] v2]}
}
for {set i 0} {$i < 4} {incr i} {
    set x [expr {[dac::cx 0] - 2.4 * (4 - $i)}]
    lappend devices [list b$i $x inv D$i D$i - D${i}_b]
    lappend points [list D${i}_b [expr {$x + 0.22}] v2]
}
set row1 [dac::row 0 $xvss $xrow 8 {VTAP 0 s2 1 s1 2 s0 3 D0_b 3 D1_b 3 D2_b 3 D3_b 3} $devices $points]
dac::riser [expr {[dac::cx 7] + 0.22}] 0 [dict get $row1 LVTAP]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {[dac::cx 0] - 2.4 * (4 - $i) + 0.22}]
    dac::riser $x [dict get $row1 LD0_b] [dict get $row1 pD${i}_b]
    dac::stack $x [dict get $row1 pD${i}_b] v2
}

# ROW 0: LEVEL 0 UNDER TAPS 30 TO 45, each pair's node dropping to its level-1 gate
set drops {0 2 4 6 9 11 13 15}
set devices {}
set points {}
for {set c 0} {$c < 16} {incr c} {
    set gates [expr {$c % 2 ? "D0_b D0" : "D0 D0_b"}]
    lappend devices [list 0_$c [dac::cx $c] tg {*}$gates t_[expr {30 + $c}] s0_[expr {$c / 2}]]
    lappend points [list t_[expr {30 + $c}] [expr {[dac::cx $c] - 0.22}] v2]
    if {$c < 8} {lappend points [list s0_$c [expr {[dac::cx [lindex $drops $c]] - 0.22}] v2]}
}
set row0 [dac::row [dict get $row1 top] $xvss $xrow 2 {s0 0 t 1} $devices $points]
foreach slot $drops {dac::riser [expr {[dac::cx $slot] - 0.22}] [dict get $row0 Ls0] [dict get $row1 Ls0]}

# SPINE: each code line's rows joined; D0 to D3 leave at the bottom edge
foreach net $dac::lines {
    set ys [expr {[string match *_b $net] ? {} : 0}]
    foreach row [list $row1 $row0] {foreach k [dict keys $row ?$net] {lappend ys [dict get $row $k]}}
    dac::riser [dac::spine $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# SUPPLY VERTICALS: VSS on metal1 at the left, VDIG on metal2 beside it
set yr [dict get $row0 top]
dac::r metal1 {$xvss - 0.2} 0.2 {$xvss + 0.5} {$yr + 0.7}
dac::r metal2 {$xvdig - 0.35} [dict get $row1 vdig] {$xvdig + 0.35} [dict get $row0 vdig]
foreach row [list $row1 $row0] {arms::vias via1 {*}[dac::box $xvdig [dict get $row vdig] 0.25 0.25]}

# STRING: 62 straight strips, Ru1..Ru60 between dummies, each unit's top
# jumped down its right-hand gap to the next unit's bottom. Every gap holds the
# same metal1 line: Ru60's ends open, the last dummy's runs to VSS.
dac::r metal1 0 $yr $xr {$yr + 0.7}
dac::tap p 0.5 [expr {$xr - 0.5}] [expr {$yr + 0.35}]
set yh [expr {$yr + 1.7}]
for {set k 0} {$k < 62} {incr k} {
    set x [dac::sx $k]
    set g [expr {$x + 0.6}]
    arms::at [expr {$x - 0.175}] $yh [expr {$x - 0.175}] $yh
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R$k l [lindex $dac::unit_l $k] guard 0
    set top [expr {$yh + [lindex $dac::unit_l $k] + 4.32}]
    dac::head $x [expr {$yh + 0.4}]
    dac::head $x [expr {$top - 0.4}]
    dac::r metal1 {$x - 0.145} {$top - 1.96} {$g + 0.13} {$top - 1.56}
    dac::r metal1 {$g - 0.13} {$k == 61 ? $yr + 0.5 : $yh + 1.56} {$g + 0.13} {$top - 1.56}
    if {$k < 60} {dac::r metal1 {$g - 0.13} {$yh + 1.56} {[dac::sx [expr {$k + 1}]] + 0.145} {$yh + 1.96}}
}
# ends: Ru1's foot and both dummies on VSS, Ru60's head to VREF
foreach k {0 1 61} {dac::r metal1 {[dac::sx $k] - 0.145} {$yr + 0.5} {[dac::sx $k] + 0.145} {$yh + 0.1}}
set ytop [expr {$top + 1.0}]
dac::stack [dac::sx 60] [expr {$top - 0.4}] v2
dac::riser [dac::sx 60] [expr {$top - 0.4}] $ytop

# TAPS 30 TO 45: one metal3 strap each, all alike
for {set k 31} {$k <= 46} {incr k} {
    dac::stack [dac::sx $k] [expr {$yh + 0.4}] v2
    dac::riser [dac::sx $k] [expr {$yh + 0.4}] [dict get $row0 Lt]
}

# PORTS
set ports [list VREF [list metal3 {*}[dac::box [dac::sx 60] [expr {$ytop - 0.3}] 0.2 0.3]] \
    VTAP [list metal3 {*}[dac::box [expr {[dac::cx 7] + 0.22}] 0.3 0.2 0.3]] \
    VDIG [list metal2 [expr {$xvdig - 0.35}] [dict get $row1 vdig] [expr {$xvdig + 0.35}] [dict get $row0 vdig]] \
    VSS [list metal1 [expr {$xvss - 0.2}] 0.2 [expr {$xvss + 0.5}] $yr]]
foreach i {0 1 2 3} {lappend ports D$i [list metal3 {*}[dac::box [dac::spine D$i] 0.3 0.2 0.3]]}
arms::finish dac4 $ports
gds write dac4.gds
quit -noprompt
