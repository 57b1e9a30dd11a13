v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 -560 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=VBAT}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=Mb0 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS diode 2/2, the comparator mirrors it} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=Mb1 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2 uA to the PMOS reference} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=Mb2 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VBAT}
T {PMOS reference 4/2} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 0 {name=Mtail L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=3 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=VBAT}
T {6 uA tail, 0.37 V Vds at ss_cold code 15} 1200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 0 0 0 {name=Minn L=1 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1500 30 0 1 {name=l19 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=tail}
T {20/1 near weak inversion: low Vsg for headroom} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=Minp L=1 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=tail}
T {n-well at the source} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 0 0 0 {name=Ml0 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2100 0 0 0 {name=l26 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2140 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {mirror load 4/2} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 0 0 0 {name=Ml1 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2420 0 0 0 {name=l30 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2460 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 240 0 0 {name=Mout L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l33 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 180 240 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 270 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {6 x load at 6 x current: no systematic offset} 240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 240 0 0 {name=Msrc L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=9 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l37 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 500 240 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 270 0 1 {name=l39 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 540 240 0 1 {name=l40 sig_type=std_logic lab=VBAT}
T {18 uA: 7 pC back in 0.4 us} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 240 0 0 {name=Rz W=1.41 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 210 0 1 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 840 270 0 1 {name=l42 sig_type=std_logic lab=nz}
C {lab_pin.sym} 820 240 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {Rz 28k: zero on the C_DEC pole} 880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 240 0 0 {name=Cc model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 210 0 1 {name=l44 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1160 270 0 1 {name=l45 sig_type=std_logic lab=VOUT}
T {Cc 7.2 pF: loop UGF 0.6 MHz} 1200 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 240 0 0 {name=R1 W=0.69 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 210 0 1 {name=l46 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1480 270 0 1 {name=l47 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1460 240 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {gain 2, matched pair of 190k} 1520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 240 0 0 {name=R2 W=0.69 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 210 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 270 0 1 {name=l50 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1780 240 0 0 {name=l51 sig_type=std_logic lab=VSS}
