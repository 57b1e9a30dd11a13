set here [file dirname [file normalize [info script]]]
set out [file join $here .. build cells gbias_buf]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds *.ext] {file delete $old}
source [file join $here arms.tcl]

# CHANNEL
# One metal3 line a net above the transistor row; every terminal comes to its line
# on metal2 from below (transistors) or on metal4 from above (resistors, capacitor).
namespace eval buf {variable reach {}; variable nets {VSS VBAT IBIAS pb tail VIN fbm n0 n1 nz vz vzm vcl vclm VOUT FB OFF VDIG}}

# The net's line; a terminal at x makes the line reach x
proc buf::track {net {x {}}} {
    set k [lsearch -exact $buf::nets $net]
    if {$k < 0} {error "no track for $net"}
    if {$x ne ""} {dict lappend buf::reach $net $x}
    return [expr {26.6 + 1.2 * $k}]
}

# A rectangle of half-sizes hx, hy about (x, y)
proc buf::box {layer x y hx hy} {
    arms::rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# A contact with its metals 0.085 um past the cut all round
proc buf::via {type x y} {
    lassign [dict get {via1 {metal1 metal2 0.13 0.16} via2 {metal2 metal3 0.15 0.185}} $type] m0 m1 half pad
    foreach layer [list $m0 $m1] {buf::box $layer $x $y $pad $pad}
    arms::vias $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal2 up from a via1 at (x, y) to the net's line, via2 on the line
proc buf::up {x y net} {
    set ty [buf::track $net $x]
    buf::via via1 $x $y
    arms::rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $ty
    buf::via via2 $x $ty
}

# Metal4 down from y to the net's line, via3 on the line
proc buf::down {x y net} {
    set ty [buf::track $net $x]
    arms::rect metal4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] $y
    buf::box via3 $x $ty 0.16 0.16
}

# MOS DEVICE
# The kit's device in its own guard ring at (x, 0); returns the ring's right edge. Gates
# strapped along the top and run past the last strip, strips source and drain in turn.
proc buf::mos {name model w l nf x d g s b} {
    set p [expr {$l + 0.29}]
    set pfet [string match p* $model]
    set y0 [expr {$pfet ? 1.01 : 0.965}]
    set gy [expr {$y0 + $w + ($pfet ? 0.32 : 0.275)}]
    set rt [expr {$w + ($pfet ? 2.105 : 2.015)}]
    arms::at $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 full_metal 1 topc 1 botc 1
    set gx [expr {$x + 1.22 + $nf * $p}]
    arms::rect metal1 [expr {$x + 0.835}] [expr {$gy - 0.115}] [expr {$gx + 0.16}] [expr {$gy + 0.115}]
    buf::up $gx $gy $g
    for {set i 0} {$i <= $nf} {incr i} {
        buf::up [expr {$x + 0.67 + $i * $p}] [expr {$y0 + $w - 0.2}] [expr {$i % 2 ? $d : $s}]
    }
    arms::rect li [expr {$x - 0.085}] [expr {$rt - 0.42}] [expr {$x + 0.335}] $rt
    arms::rect metal1 [expr {$x - 0.05}] [expr {$rt - 0.45}] [expr {$x + 0.45}] [expr {$rt + 0.35}]
    buf::box mcon [expr {$x + 0.125}] [expr {$rt - 0.215}] 0.085 0.085
    buf::up [expr {$x + 0.12}] [expr {$rt + 0.15}] $b
    return [expr {$x + 1.425 + $nf * $p}]
}

arms::begin gbias_buf

# TRANSISTOR ROW
# name model w(finger) l nf drain gate source body; Dl and Dr are the pair's dummies
set x 0.5
foreach {name model w l nf d g s b} {
    Mb0    nfet_g5v0d10v5 2  2   1  IBIAS IBIAS VSS  VSS
    Mb1a   nfet_g5v0d10v5 2  2   1  pb    IBIAS VSS  VSS
    Mb1b   nfet_g5v0d10v5 2  2   1  pb    IBIAS VSS  VSS
    Mb2    pfet_g5v0d10v5 4  2   1  pb    pb    VBAT VBAT
    Mtail1 pfet_g5v0d10v5 4  2   1  tail  pb    VBAT VBAT
    Mtail2 pfet_g5v0d10v5 4  2   1  tail  pb    VBAT VBAT
    Dl     pfet_g5v0d10v5 20 1   1  tail  tail  tail tail
    Minp1  pfet_g5v0d10v5 20 1   1  n1    VIN   tail tail
    Minn1  pfet_g5v0d10v5 20 1   1  n0    fbm   tail tail
    Minn2  pfet_g5v0d10v5 20 1   1  n0    fbm   tail tail
    Minp2  pfet_g5v0d10v5 20 1   1  n1    VIN   tail tail
    Dr     pfet_g5v0d10v5 20 1   1  tail  tail  tail tail
    Ml0    nfet_g5v0d10v5 2  2   1  n0    n0    VSS  VSS
    Ml1    nfet_g5v0d10v5 2  2   1  n1    n0    VSS  VSS
    Mzp    pfet_g5v0d10v5 4  2   1  vz    pb    VBAT VBAT
    Mzb2   nfet_05v0_nvt  4  1   1  vz    vz    vzm  VSS
    Mzb1   nfet_g5v0d10v5 2  2   1  vzm   vzm   VSS  VSS
    Mz     nfet_05v0_nvt  4  1   1  n1    vz    nz   VSS
    Mcp    pfet_g5v0d10v5 2  4   1  vcl   pb    VBAT VBAT
    Mc2    nfet_05v0_nvt  8  1   1  vcl   vcl   vclm VSS
    Mc1    nfet_g5v0d10v5 8  2   1  vclm  vclm  VSS  VSS
    Mcl    nfet_05v0_nvt  8  1   1  VBAT  vcl   n1   VSS
    Msen   nfet_g5v0d10v5 2  1   1  OFF   VDIG  VSS  VSS
    Msp    pfet_g5v0d10v5 4  2   1  OFF   pb    VBAT VBAT
    Mdis   nfet_g5v0d10v5 4  0.5 1  VOUT  OFF   VSS  VSS
    Mout   nfet_g5v0d10v5 4  2   12 VOUT  n1    VSS  VSS
    Msrc   pfet_g5v0d10v5 4  2   24 VOUT  pb    VBAT VBAT
} {
    set x [expr {[buf::mos $name $model $w $l $nf $x $d $g $s $b] + 3.0}]
}

# FEEDBACK PAIR
# R1 and R2 as eight 50 um units each, interleaved A B A B with a dummy on VSS at
# each end. The units of one resistor join head to head, R1's on metal1 and R2's on
# metal2, alternately at the top and the bottom; the ends all come off bottom heads.
set ry [expr {[buf::track VDIG] + 5.0}]
set hy(top) [expr {$ry + 54.395}]
set hy(bot) [expr {$ry + 0.895}]
for {set i 0} {$i < 18} {incr i} {
    arms::at [expr {0.5 + 2.4 * $i}] $ry [expr {0.5 + 2.4 * $i}] $ry
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 r$i l 50 nx 1 guard 1
    set hx($i) [expr {1.41 + 2.4 * $i}]
}
proc buf::link {layer x0 x1 y0 y1} {
    buf::box $layer $x0 [expr {($y0 + $y1) / 2.0}] 0.13 [expr {abs($y1 - $y0) / 2.0 + 0.15}]
    buf::box $layer $x1 [expr {($y0 + $y1) / 2.0}] 0.13 [expr {abs($y1 - $y0) / 2.0 + 0.15}]
    arms::rect $layer [expr {$x0 - 0.13}] [expr {$y1 - 0.15}] [expr {$x1 + 0.13}] [expr {$y1 + 0.15}]
}
for {set a 1} {$a < 15} {incr a 2} {
    set end [expr {$a % 4 == 1 ? "top" : "bot"}]
    lassign [expr {$end eq "top" ? {0.65 1.5} : {-1.2 -2.1}}] m1 m2
    buf::link metal1 $hx($a) $hx([expr {$a + 2}]) $hy($end) [expr {$hy($end) + $m1}]
    buf::via via1 $hx([expr {$a + 1}]) $hy($end)
    buf::via via1 $hx([expr {$a + 3}]) $hy($end)
    buf::link metal2 $hx([expr {$a + 1}]) $hx([expr {$a + 3}]) $hy($end) [expr {$hy($end) + $m2}]
}
foreach {unit net} {0 VSS 1 FB 2 fbm 15 fbm 16 VSS 17 VSS} {
    set ux $hx($unit)
    set yb [expr {$hy(bot) - 0.3}]
    buf::via via1 $ux $hy(bot)
    arms::rect metal2 [expr {$ux - 0.13}] [expr {$yb - 2.8}] [expr {$ux + 0.13}] $hy(bot)
    buf::via via2 $ux [expr {$yb - 2.6}]
    buf::box metal3 $ux [expr {$yb - 3.0}] 0.185 0.6
    buf::box via3 $ux [expr {$yb - 3.4}] 0.16 0.16
    buf::down $ux [expr {$yb - 3.2}] $net
}
foreach unit {0 17} {
    arms::rect metal1 [expr {$hx($unit) - 0.29}] [expr {$ry + 0.595}] [expr {$hx($unit) + 0.29}] [expr {$ry + 54.695}]
}

# MILLER CAPACITOR
# Four 30 um units; each top plate (nz) and bottom-plate strip (VOUT) runs down to its line
set cy [expr {[buf::track VDIG] + 2.0}]
for {set i 0} {$i < 4} {incr i} {
    set ux [expr {45.7 + 34.0 * $i}]
    arms::at $ux $cy $ux $cy
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc$i w 30 l 30
    buf::down [expr {$ux + 15.2}] [expr {$cy + 1.0}] nz
    buf::down [expr {$ux + 31.6}] [expr {$cy + 1.0}] VOUT
}

# LINES AND PINS
# Each line runs only as far as its terminals; a port's line runs on to its pin at the left edge
set ports {VIN VOUT FB IBIAS VDIG OFF VBAT VSS}
foreach net $buf::nets {
    set xs [dict get $buf::reach $net]
    set x0 [expr {$net in $ports ? 0 : [tcl::mathfunc::min {*}$xs] - 0.3}]
    set ty [buf::track $net]
    arms::rect metal3 $x0 [expr {$ty - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.25}]
    if {$net in $ports} {arms::pin $net metal3 0 [expr {$ty - 0.25}] 2.0 [expr {$ty + 0.25}]}
}
select top cell
writeall force
gds write gbias_buf.gds
quit -noprompt
