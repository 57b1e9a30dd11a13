v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VBAT}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDIG}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {BIAS AND POWER-DOWN} -400 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 150 0 0 {name=MB1 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l1 sig_type=std_logic lab=PD1}
C {lab_pin.sym} -320 150 0 0 {name=l2 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -280 180 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 150 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {W 2 L 2: 1:1 copy of the IBIAS diode, 1 uA} -260 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 0 0 0 {name=MB2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} -320 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} -280 30 0 1 {name=l7 sig_type=std_logic lab=PD1}
C {lab_pin.sym} -280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {power-down switch, in the drain} -260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -130 0 0 {name=MB3 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -160 0 1 {name=l9 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} -320 -130 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} -280 -100 0 1 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} -280 -130 0 1 {name=l12 sig_type=std_logic lab=VBAT}
T {unit W 4 L 4, 1 uA} -260 -185 0 0 0.2 0.2 {}
T {INPUT STAGE} 100 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -270 0 0 {name=MT L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -300 0 1 {name=l13 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 180 -270 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 -240 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -270 0 1 {name=l16 sig_type=std_logic lab=VBAT}
T {tail 4 units, 4 uA} 240 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -130 0 0 {name=M1 L=10 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd="'0.14/100'" nrs="'0.14/100'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -160 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 -130 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 -100 0 1 {name=l19 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 -130 0 1 {name=l20 sig_type=std_logic lab=VBAT}
T {pair W 100 L 10: 3 sigma offset 2.1 mV} 140 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -130 0 0 {name=M2 L=10 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd="'0.14/100'" nrs="'0.14/100'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -160 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 -130 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 -100 0 1 {name=l23 sig_type=std_logic lab=O1}
C {lab_pin.sym} 320 -130 0 1 {name=l24 sig_type=std_logic lab=VBAT}
T {n-well at VBAT: body effect keeps the pair saturated over the load} 340 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 50 0 0 {name=M3 L=20 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd="'0.14/10'" nrs="'0.14/10'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} 80 50 0 0 {name=l26 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 80 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 50 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {load L 20: low gm against the pair's} 140 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 50 0 0 {name=M4 L=20 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd="'0.14/10'" nrs="'0.14/10'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l29 sig_type=std_logic lab=O1}
C {lab_pin.sym} 280 50 0 0 {name=l30 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 80 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 50 0 0 {name=M5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 20 0 1 {name=l33 sig_type=std_logic lab=O1}
C {lab_pin.sym} 480 50 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 520 80 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 50 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {holds O1 low when off} 540 -5 0 0 0.2 0.2 {}
T {SECOND STAGE} 700 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -130 0 0 {name=M6 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -160 0 1 {name=l37 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 780 -130 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 -100 0 1 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -130 0 1 {name=l40 sig_type=std_logic lab=VBAT}
T {4 units, 4 uA} 840 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 50 0 0 {name=M7 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 50 0 0 {name=l42 sig_type=std_logic lab=O1}
C {lab_pin.sym} 820 80 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 50 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {W/L twice the load's: same Vgs, small gate on O1} 840 -5 0 0 0.2 0.2 {}
T {OUTPUT AT VDIG} 1200 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -130 0 0 {name=M8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -160 0 1 {name=l45 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 1180 -130 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 -100 0 1 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 -130 0 1 {name=l48 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 50 0 0 {name=M9 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 20 0 1 {name=l49 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1180 50 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 80 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 50 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {enable inverter} 1240 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -250 0 0 {name=M10 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l53 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 1480 -250 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 -220 0 1 {name=l55 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1520 -250 0 1 {name=l56 sig_type=std_logic lab=VDIG}
T {gated inverter: OUT = 0 while EN is low} 1540 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -130 0 0 {name=M11 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -160 0 1 {name=l57 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1480 -130 0 0 {name=l58 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 -100 0 1 {name=l59 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1520 -130 0 1 {name=l60 sig_type=std_logic lab=VDIG}
T {gate at VBAT swing, off above VDIG} 1540 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 50 0 0 {name=M12 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 20 0 1 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 50 0 0 {name=l62 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 80 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 50 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 50 0 0 {name=M13 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 20 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1680 50 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1720 80 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 50 0 1 {name=l68 sig_type=std_logic lab=VSS}
