v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VBAT}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VDIG}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VSS}
T {BIAS AND POWER-DOWN} 100 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MB1 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {W 2 L 2: 1:1 copy of the IBIAS diode, 1 uA} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MB2 L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {power-down switch, in the drain} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=MB3 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VBAT}
T {unit W 4 L 4, 1 uA} 880 -60 0 0 0.2 0.2 {}
T {VTRIM INPUT PROTECTION} 100 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MCLT L=0.15 W=40 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 180 300 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {clamp as on V_REP: off at 250 mV, holds a tester fault under the gate rating} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=RPROTT W=0.35 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 270 0 1 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 330 0 1 {name=l18 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 500 300 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {series into the pair, as V_REP's} 560 240 0 0 0.2 0.2 {}
T {INPUT STAGE} 100 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=MT1 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l20 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 180 600 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 630 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 600 0 1 {name=l23 sig_type=std_logic lab=VBAT}
T {tail 8 units, 8 uA: 4 uA a side decides at 5 mV of overdrive in about 0.6 us at ss, 105 C} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 600 0 0 {name=MT2 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l24 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 500 600 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 630 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 600 0 1 {name=l27 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 600 0 0 {name=MT3 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l28 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 820 600 0 0 {name=l29 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 630 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 860 600 0 1 {name=l31 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 600 0 0 {name=MT4 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 570 0 1 {name=l32 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1140 600 0 0 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 630 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1180 600 0 1 {name=l35 sig_type=std_logic lab=VBAT}
T {pair 4 x W 25 L 10 a side, common centroid: sigma 0.63 mV over 30 seeds (3 sigma 1.9 mV); n-wells at VBAT, body effect keeps the pair saturated over the load} 100 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=M1a L=10 W=25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l36 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 900 0 0 {name=l37 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 930 0 1 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 900 0 1 {name=l39 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 900 0 0 {name=M2a L=10 W=25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l40 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 900 0 0 {name=l41 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 540 930 0 1 {name=l42 sig_type=std_logic lab=O1}
C {lab_pin.sym} 540 900 0 1 {name=l43 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 900 0 0 {name=M2b L=10 W=25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l44 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 900 0 0 {name=l45 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 860 930 0 1 {name=l46 sig_type=std_logic lab=O1}
C {lab_pin.sym} 860 900 0 1 {name=l47 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 900 0 0 {name=M1b L=10 W=25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 870 0 1 {name=l48 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1140 900 0 0 {name=l49 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1180 930 0 1 {name=l50 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1180 900 0 1 {name=l51 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 900 0 0 {name=M2c L=10 W=25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 1 {name=l52 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1460 900 0 0 {name=l53 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 1500 930 0 1 {name=l54 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1500 900 0 1 {name=l55 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 900 0 0 {name=M1c L=10 W=25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l56 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1780 900 0 0 {name=l57 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1820 930 0 1 {name=l58 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1820 900 0 1 {name=l59 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 900 0 0 {name=M1d L=10 W=25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2140 870 0 1 {name=l60 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2100 900 0 0 {name=l61 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2140 930 0 1 {name=l62 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2140 900 0 1 {name=l63 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 900 0 0 {name=M2d L=10 W=25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2460 870 0 1 {name=l64 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2420 900 0 0 {name=l65 sig_type=std_logic lab=inn_gate}
C {lab_pin.sym} 2460 930 0 1 {name=l66 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2460 900 0 1 {name=l67 sig_type=std_logic lab=VBAT}
T {load 2 x W 5 L 20 a side: low gm against the pair's} 100 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=M3a L=20 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l68 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 1200 0 0 {name=l69 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 1230 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1200 0 0 {name=M4a L=20 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l72 sig_type=std_logic lab=O1}
C {lab_pin.sym} 500 1200 0 0 {name=l73 sig_type=std_logic lab=D1}
C {lab_pin.sym} 540 1230 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1200 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1200 0 0 {name=M4b L=20 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l76 sig_type=std_logic lab=O1}
C {lab_pin.sym} 820 1200 0 0 {name=l77 sig_type=std_logic lab=D1}
C {lab_pin.sym} 860 1230 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1200 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1200 0 0 {name=M3b L=20 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 1 {name=l80 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1140 1200 0 0 {name=l81 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1180 1230 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1200 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1200 0 0 {name=M5 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l84 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1460 1200 0 0 {name=l85 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1500 1230 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 1200 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {holds O1 low when off} 1520 1140 0 0 0.2 0.2 {}
T {SECOND STAGE} 100 1370 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1500 0 0 {name=M6a L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l88 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 180 1500 0 0 {name=l89 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 1530 0 1 {name=l90 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 1500 0 1 {name=l91 sig_type=std_logic lab=VBAT}
T {4 units, 4 uA} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1500 0 0 {name=M6b L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l92 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 500 1500 0 0 {name=l93 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 1530 0 1 {name=l94 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 1500 0 1 {name=l95 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1500 0 0 {name=M6c L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l96 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 820 1500 0 0 {name=l97 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 1530 0 1 {name=l98 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 1500 0 1 {name=l99 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1500 0 0 {name=M6d L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1470 0 1 {name=l100 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1140 1500 0 0 {name=l101 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 1530 0 1 {name=l102 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 1500 0 1 {name=l103 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1500 0 0 {name=M7 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 1 {name=l104 sig_type=std_logic lab=X}
C {lab_pin.sym} 1460 1500 0 0 {name=l105 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1500 1530 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 1500 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {W/L twice the load's: same Vgs, small gate on O1} 1520 1440 0 0 0.2 0.2 {}
T {OUTPUT AT VDIG} 100 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1800 0 0 {name=M8 L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l108 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 180 1800 0 0 {name=l109 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 1830 0 1 {name=l110 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 1800 0 1 {name=l111 sig_type=std_logic lab=VDIG}
T {enable inverter} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1800 0 0 {name=M9 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l112 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 500 1800 0 0 {name=l113 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 1830 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1800 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1800 0 0 {name=M10 L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l116 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 820 1800 0 0 {name=l117 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 1830 0 1 {name=l118 sig_type=std_logic lab=NP}
C {lab_pin.sym} 860 1800 0 1 {name=l119 sig_type=std_logic lab=VDIG}
T {gated inverter: OUT = 0 while EN is low} 880 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1800 0 0 {name=M11 L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1770 0 1 {name=l120 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1140 1800 0 0 {name=l121 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 1830 0 1 {name=l122 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 1800 0 1 {name=l123 sig_type=std_logic lab=VDIG}
T {gate at VBAT swing, off above VDIG} 1200 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1800 0 0 {name=M12 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l124 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1460 1800 0 0 {name=l125 sig_type=std_logic lab=X}
C {lab_pin.sym} 1500 1830 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 1800 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1800 0 0 {name=M13 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l128 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 1800 0 0 {name=l129 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 1830 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1800 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 600 0 0 {name=MT5 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l132 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 2980 600 0 0 {name=l133 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3020 630 0 1 {name=l134 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3020 600 0 1 {name=l135 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 600 0 0 {name=MT6 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=l136 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 3280 600 0 0 {name=l137 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3320 630 0 1 {name=l138 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3320 600 0 1 {name=l139 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 600 0 0 {name=MT7 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l140 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 3580 600 0 0 {name=l141 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3620 630 0 1 {name=l142 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3620 600 0 1 {name=l143 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 600 0 0 {name=MT8 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3920 570 0 1 {name=l144 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 3880 600 0 0 {name=l145 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3920 630 0 1 {name=l146 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3920 600 0 1 {name=l147 sig_type=std_logic lab=VBAT}
