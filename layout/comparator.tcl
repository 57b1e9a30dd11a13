set here [file dirname [file normalize [info script]]]
source [file join $here arms.tcl]
set out [file join $here .. build cells comparator]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds *.ext] {file delete $old}

namespace eval cmp {
    variable tracks {}
    # beyond the channel: side, far end, contact end, gate strap bottom and top
    variable edges {p {0.47 0.31 0.5 0.205 0.435} n {0.29 0.13 0.44 0.16 0.39}}
}

# DRAWING PRIMITIVES
# A rect in a device's own frame (channel centred, gate contact up) put at (cx, cy)
# in orientation N, S (upside down), E or W (gate contact right or left)
proc cmp::xf {o cx cy x0 y0 x1 y1} {
    switch $o {
        N {lassign [list $x0 $y0 $x1 $y1] a b c d}
        S {lassign [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]] a b c d}
        E {lassign [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]] a b c d}
        W {lassign [list [expr {-$y1}] $x0 [expr {-$y0}] $x1] a b c d}
    }
    return [list [expr {$cx + $a}] [expr {$cy + $b}] [expr {$cx + $c}] [expr {$cy + $d}]]
}

# One nf 1 device from the kit's generator, channel centred at (cx, cy), its
# diffusion contacts over cov % of W; returns its metal1 terminals and the straps
# that tie the gate to either side
proc cmp::device {name model w l cx cy o cov} {
    variable edges
    lassign [dict get $edges [string index $model 0]] side far near g0 g1
    set hl [expr {$l / 2.0}]
    set hw [expr {$w / 2.0}]
    arms::at 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc 1 botc 0 full_metal [expr {$cov == 100}] diffcov $cov viasrc $cov viadrn $cov
    select cell $name
    switch $o {S {upsidedown} E {clockwise 90} W {clockwise 270}}
    select clear
    lassign [cmp::xf $o $cx $cy [expr {-$hl - $side}] [expr {-$hw - $far}] \
        [expr {$hl + $side}] [expr {$hw + $near}]] x0 y0
    lassign [arms::instance_box $name] bx0 by0
    select cell $name
    move e [expr {round(($x0 - $bx0) / 0.005)}]i
    move n [expr {round(($y0 - $by0) / 0.005)}]i
    select clear
    set f [list $o $cx $cy]
    set hc [expr {$hw * $cov / 100.0}]
    return [dict create \
        s [cmp::xf {*}$f [expr {-$hl - 0.26}] -$hc [expr {-$hl - 0.03}] $hc] \
        d [cmp::xf {*}$f [expr {$hl + 0.03}] -$hc [expr {$hl + 0.26}] $hc] \
        g [cmp::xf {*}$f [expr {0.02 - $hl}] [expr {$hw + $g0}] [expr {$hl - 0.02}] [expr {$hw + $g1}]] \
        gs [list [cmp::xf {*}$f [expr {-$hl - 0.26}] [expr {$hc - 0.3}] [expr {-$hl - 0.03}] [expr {$hw + $g1}]] \
                 [cmp::xf {*}$f [expr {-$hl - 0.26}] [expr {$hw + $g0}] [expr {0.3 - $hl}] [expr {$hw + $g1}]]] \
        gd [list [cmp::xf {*}$f [expr {$hl + 0.03}] [expr {$hc - 0.3}] [expr {$hl + 0.26}] [expr {$hw + $g1}]] \
                 [cmp::xf {*}$f [expr {$hl - 0.3}] [expr {$hw + $g0}] [expr {$hl + 0.26}] [expr {$hw + $g1}]]]]
}

# Tap stripe (p in the substrate, n in an n-well) with li, mcon and metal1; returns the metal1
proc cmp::tap {kind x0 y0 x1 y1} {
    lassign [dict get {p {mvpsc mvpsd} n {mvnsc mvnsd}} $kind] contact diff
    set dx [expr {$x1 - $x0 > $y1 - $y0}]
    set dy [expr {1 - $dx}]
    arms::rect $contact $x0 $y0 $x1 $y1
    foreach {layer grow} [list li 0.08 $diff 0.12] {
        arms::rect $layer [expr {$x0 - $dx * $grow}] [expr {$y0 - $dy * $grow}] \
            [expr {$x1 + $dx * $grow}] [expr {$y1 + $dy * $grow}]
    }
    arms::rect mcon $x0 $y0 $x1 $y1
    set m1 [list [expr {$x0 - 0.03 - $dx * 0.03}] [expr {$y0 - 0.03 - $dy * 0.03}] \
        [expr {$x1 + 0.03 + $dx * 0.03}] [expr {$y1 + 0.03 + $dy * 0.03}]]
    arms::rect metal1 {*}$m1
    return $m1
}

# Metal1 from a terminal to its net's metal2 track at y, via1 on the track;
# the metal1 passes the via by 0.085 um along the stub
proc cmp::tie {rect net y {x {}}} {
    lassign $rect x0 y0 x1 y1
    if {$x eq ""} {
        set x [expr {($x0 + $x1) / 2.0}]
    }
    set lo [expr {min($y - 0.16, $y1 - 0.1)}]
    set hi [expr {max($y + 0.16, $y0 + 0.1)}]
    arms::rect metal1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
    arms::vias via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    cmp::reach $net $y $x
}

proc cmp::reach {net y x} {
    variable tracks
    dict lappend tracks [list $net [arms::g $y]] $x
}

# The track of net in map {net y ...} nearest to a terminal
proc cmp::nearest {map net rect} {
    set yc [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
    set best {}
    foreach {n y} $map {
        if {$n eq $net && ($best eq "" || abs($y - $yc) < abs($best - $yc))} {
            set best $y
        }
    }
    if {$best eq ""} {
        error "no $net track for a terminal at $rect"
    }
    return $best
}

# DEVICE ROW
# Entries left to right from x: {name model w l left right gate} (the nets on the
# two diffusion strips), {gap um} or {ptap|ntap net height}. Channels start at y0
# (N, S) or are centred at y0 + l/2 (E, W). A gate on one of its own strips is
# strapped to it; gates tie to gmap's tracks, strips to smap's ({net y ...}).
# Returns each entry's x span.
proc cmp::row {entries x y0 o gmap smap {cov 100}} {
    variable edges
    set spans {}
    foreach entry $entries {
        lassign $entry name model w l s d g
        if {$name eq "gap"} {
            set x [expr {$x + $model}]
            continue
        }
        if {$name in {ptap ntap}} {
            set rect [cmp::tap [string index $name 0] $x $y0 [expr {$x + 0.17}] [expr {$y0 + $w}]]
            cmp::tie $rect $model [cmp::nearest $smap $model $rect]
            lappend spans $name [list $x [expr {$x + 0.17}]]
            set x [expr {$x + 0.17}]
            continue
        }
        lassign [dict get $edges [string index $model 0]] side far near
        if {$o in {E W}} {
            set width [expr {$w + $far + $near}]
            set cx [expr {$x + $w / 2.0 + ($o eq "E" ? $far : $near)}]
            set cy [expr {$y0 + $l / 2.0}]
        } else {
            set width [expr {$l + 2 * $side}]
            set cx [expr {$x + $width / 2.0}]
            set cy [expr {$y0 + $w / 2.0}]
        }
        set t [cmp::device $name $model $w $l $cx $cy $o $cov]
        foreach term {s d} net [list $s $d] {
            if {$net in $smap || $net ne $g} {
                cmp::tie [dict get $t $term] $net [cmp::nearest $smap $net [dict get $t $term]]
            }
        }
        if {$g eq $s || $g eq $d} {
            foreach rect [dict get $t [expr {$g eq $s ? "gs" : "gd"}]] {
                arms::rect metal1 {*}$rect
            }
        }
        if {$g in $gmap} {
            cmp::tie [dict get $t g] $g [cmp::nearest $gmap $g [dict get $t g]]
        }
        lappend spans $name [list $x [expr {$x + $width}]]
        set x [expr {$x + $width}]
    }
    return $spans
}

arms::begin comparator

# OUTPUT, SECOND-STAGE SOURCES AND BIAS SWITCHES
# second-stage sources in an n-well of their own at VBAT, the nfets, then the VDIG
# logic in its n-well; X and ENB come down from the load row on spines
set p4 {pfet_g5v0d10v5 4 4}
set n1 {nfet_g5v0d10v5 1 0.5}
set low [cmp::row [list \
    {ntap VBAT 4} {gap 0.6} \
    [list M6a {*}$p4 VBAT X PB] {gap 0.26} [list M6b {*}$p4 VBAT X PB] {gap 0.26} \
    [list M6c {*}$p4 VBAT X PB] {gap 0.26} [list M6d {*}$p4 VBAT X PB] {gap 0.6} \
    {ntap VBAT 4} {gap 2.6} {ptap VSS 2} {gap 0.6} \
    [list M12 {*}$n1 VSS OUT X] {gap 0.8} [list M13 {*}$n1 VSS OUT ENB] {gap 0.8} \
    [list M9 {*}$n1 VSS ENB EN] {gap 0.8} {MB2 nfet_g5v0d10v5 2 0.5 PB PD1 EN} {gap 0.8} \
    {MB1 nfet_g5v0d10v5 2 2 PD1 VSS NBIAS} {gap 0.6} {ptap VSS 2} {gap 2.6} \
    {ntap VDIG 2} {gap 0.6} {M11 pfet_g5v0d10v5 2 0.5 OUT NP X} {gap 0.8} \
    {M10 pfet_g5v0d10v5 2 0.5 NP VDIG ENB} {gap 0.8} \
    {M8 pfet_g5v0d10v5 2 0.5 VDIG ENB EN} {gap 0.6} {ntap VDIG 2} \
] 3.0 7.0 N {PB 12.0 EN 12.6 X 13.2 ENB 13.8 NBIAS 14.4} \
    {VSS 1.0 VDIG 1.6 PB 2.2 VBAT 2.8 X 3.4 NP 4.0 OUT 4.6 PD1 5.2 ENB 5.8}]
arms::rect nwell 2.4 6.4 25.68 11.7
arms::rect nwell [expr {[lindex [dict get $low M11] 0] - 1.37}] 6.4 \
    [expr {[lindex [dict get $low M8] 1] + 1.37}] 9.9

# MIRROR LOAD AND SECOND STAGE
# The load turned so that L runs up, drains on top, a dummy at each end: M3 outside,
# M4 inside with M5 and M7 between them on one short O1 track under the drains.
# M3's gates and drains meet on the gate track across the row.
set n5 {nfet_g5v0d10v5 5 20}
set load {{VSS 16.455 VSS 37.385 O1 35.5} {D1 26.6}}
foreach {entries x} [list \
    [list {ptap VSS 20.87} {gap 0.8} [list MDN1 {*}$n5 VSS VSS VSS] {gap 0.83} \
        [list M3a {*}$n5 VSS D1 D1] {gap 0.83} [list M4a {*}$n5 VSS O1 D1]] 15.09 \
    [list [list M4b {*}$n5 VSS O1 D1] {gap 0.83} [list M3b {*}$n5 VSS D1 D1] {gap 0.83} \
        [list MDN2 {*}$n5 VSS VSS VSS] {gap 0.8} {ptap VSS 20.87}] 41.31] {
    cmp::row $entries $x 16.6 W [lindex $load 1] [lindex $load 0] 20
}
cmp::row [list [list M5 {*}$n1 VSS O1 ENB]] 36.03 35.0 N {ENB 36.8} {VSS 33.8 O1 35.5}
cmp::row {{M7 nfet_g5v0d10v5 2 2 VSS X O1}} 37.91 34.5 E {O1 35.5} {VSS 37.385 X 34.355}
cmp::tie [cmp::tap p 15.09 37.3 60.65 37.47] VSS 37.385 37.87

# VTRIM CLAMP AND SERIES RESISTOR
set clamp [arms::device MCLT 8 5 65.0 24.0]
arms::gate_straps $clamp
for {set i 0} {$i <= 8} {incr i} {
    set x [arms::strip_x $clamp $i]
    foreach dy {1.8 0.9} {
        set strip [list [expr {$x - 0.1}] 21.5 [expr {$x + 0.1}] 26.5]
        if {$i % 2} {
            cmp::tie $strip INN [expr {24.0 + $dy}]
        } else {
            cmp::tie $strip VSS [expr {24.0 - $dy}]
        }
    }
}
lassign [list [dict get $clamp x0] [dict get $clamp x1] [dict get $clamp y0]] x0 x1 y0
foreach y {25.8 24.9} {
    cmp::tie [list [expr {$x1 - 0.14}] 21.0 [expr {$x1 + 0.12}] 27.0] INN $y
}
arms::rect metal1 [expr {$x0 + 0.2}] [expr {$y0 - 0.145}] [expr {$x1 - 0.2}] [expr {$y0 + 0.145}]
arms::vias mcon [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
cmp::tie [list $x0 [expr {$y0 - 0.145}] $x1 [expr {$y0 + 0.145}]] VSS $y0
lassign [arms::resistor RPROTT 10.9 3 70.0 27.865] inn_head gate_head
cmp::reach INN [arms::head_contact $inn_head bottom] [lindex $inn_head 0]
set inng_y [arms::head_contact $gate_head top]
cmp::reach INNG $inng_y [lindex $gate_head 0]

# INPUT PAIR
# A B B A over B A A B, a dummy at each end of each row. The right half is drawn
# with its drains on the left, so that each row's inner pair of drains meet in the
# middle. The lower row is upside down: each input has one gate track next to its
# row and one further out, each spanning the four devices.
# name, W, L
set pair {
    M1a 25 10  M2a 25 10  M2b 25 10  M1b 25 10
    M2c 25 10  M1c 25 10  M1d 25 10  M2d 25 10
}
foreach {k row y0 o gmap smap} {
    0 1 67.4 N {INP 93.4 INNG 94.0} {D1 78.1 O1 79.3 TAIL 80.5 VBAT 81.7}
    12 2 41.2 S {INP 39.8 INNG 40.4} {VBAT 51.9 TAIL 53.1 D1 54.3 O1 55.5}
} {
    set entries [list [list MDP${row}a pfet_g5v0d10v5 25 10 VBAT VBAT VBAT] {gap 0.26}]
    foreach {name w l} [lrange $pair $k [expr {$k + 11}]] i {0 1 2 3} {
        lassign [expr {[string index $name 1] eq "1" ? {D1 INP} : {O1 INNG}}] drain gate
        set strips [expr {$i < 2 ? [list TAIL $drain] : [list $drain TAIL]}]
        lappend entries [list $name pfet_g5v0d10v5 $w $l {*}$strips $gate] {gap 0.26}
    }
    lappend entries [list MDP${row}b pfet_g5v0d10v5 25 10 VBAT VBAT VBAT]
    cmp::row $entries 4.4 $y0 $o $gmap $smap 20
    foreach {net y} $gmap {
        cmp::reach $net $y 21.07
        cmp::reach $net $y 54.67
    }
}
foreach y {38.9 66.7 94.6} {
    cmp::tie [cmp::tap n 4.6 $y 71.0 [expr {$y + 0.17}]] VBAT [expr {$y + 0.085}] 37.87
}

# TAIL AND BIAS
# the bias diode between the tail units
set entries {}
foreach {name drain} {MT1 TAIL MT2 TAIL MT3 TAIL MT4 TAIL MB3 PB MT5 TAIL MT6 TAIL MT7 TAIL MT8 TAIL} {
    lappend entries [list $name {*}$p4 VBAT $drain PB] {gap 0.26}
}
cmp::row [lrange $entries 0 end-1] 14.6 95.4 N {PB 100.4} {VBAT 95.9 TAIL 96.9}
arms::rect nwell 3.9 38.3 71.8 100.6

# SPINES AND TRACKS
# metal3 spines {tracks x from to}: each joins its tracks between from and to;
# O1 runs up the middle of the pair, D1 beside it, clear of each other
set top 100.9
set right 74.74
set spines [list \
    PB 0.3 0 100.4 VBAT 1.3 0 top INP 2.3 0 top TAIL 15.47 50 97 TAIL 60.27 50 97 \
    O1 37.87 35 80 D1 33.6 20 78.1 X 40.9 0 34.5 ENB 35.23 0 37 \
    INNG 73.44 $inng_y 94.0 VSS 74.44 bottom 40]
set edge {EN 12.6 NBIAS 14.4 OUT 4.6 VDIG 1.6 INN 25.8}
foreach {net y} $edge {
    cmp::reach $net $y [expr {$right - 0.3}]
}
set ports {}
foreach {nets x from to} $spines {
    set ys {}
    dict for {key xs} $cmp::tracks {
        lassign $key net y
        if {$net in $nets && $y >= [expr {$from eq "bottom" ? 0 : $from}] && $y <= [expr {$to eq "top" ? $top : $to}]} {
            cmp::reach $net $y $x
            arms::vias via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            lappend ys $y
        }
    }
    set y0 [expr {$from eq "bottom" ? 0 : [tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {$to eq "top" ? $top : [tcl::mathfunc::max {*}$ys] + 0.3}]
    arms::rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    if {$to eq "top"} {
        lappend ports $nets [list metal3 [expr {$x - 0.3}] [expr {$top - 1}] [expr {$x + 0.3}] $top]
    } elseif {$from eq "bottom"} {
        lappend ports $nets [list metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1]
    }
}
dict for {key xs} $cmp::tracks {
    lassign $key net y
    arms::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.15}]
}
foreach {net y} $edge {
    lappend ports $net [list metal2 [expr {$right - 1}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]]
}

arms::finish comparator $ports
gds write comparator.gds
quit -noprompt
