v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 -560 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 -540 0 0 {name=p6 lab=FB}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -500 0 0 {name=p7 lab=VDIG}
C {opin.sym} -400 -490 0 0 {name=p8 lab=OFF}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=VBAT}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VSS}
T {BIAS} 100 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=Mb0 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS diode 2/2, the comparator mirrors it} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=Mb1a L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2 uA to the PMOS reference} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=Mb1b L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 0 {name=Mb2 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=VBAT}
T {PMOS reference 4/2, 2 uA a unit} 1200 -60 0 0 0.2 0.2 {}
T {INPUT STAGE} 100 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=Mtail1 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 330 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 300 0 1 {name=l20 sig_type=std_logic lab=VBAT}
T {4 uA tail: first stage slews Cc at 0.55 V/us} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 300 0 0 {name=Mtail2 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l21 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 500 300 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 330 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 300 0 1 {name=l24 sig_type=std_logic lab=VBAT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 300 0 0 {name=Minn1 L=1 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l26 sig_type=std_logic lab=fbm}
C {lab_pin.sym} 860 330 0 1 {name=l27 sig_type=std_logic lab=n0}
C {lab_pin.sym} 860 300 0 1 {name=l28 sig_type=std_logic lab=tail}
T {pair 2 x 20/1 a side, interleaved, n-wells at the source} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 300 0 0 {name=Minp1 L=1 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 270 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 300 0 0 {name=l30 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 330 0 1 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1180 300 0 1 {name=l32 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 300 0 0 {name=Minp2 L=1 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 300 0 0 {name=l34 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1500 330 0 1 {name=l35 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1500 300 0 1 {name=l36 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=Minn2 L=1 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=fbm}
C {lab_pin.sym} 1820 330 0 1 {name=l39 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1820 300 0 1 {name=l40 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 300 0 0 {name=Ml0 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2140 270 0 1 {name=l41 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2100 300 0 0 {name=l42 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2140 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {mirror load 2/2 at 1 uA/um, Mout's density} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 300 0 0 {name=Ml1 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2460 270 0 1 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2420 300 0 0 {name=l46 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2460 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {OUTPUT STAGE} 100 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=Mout L=2 W=48 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l49 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {48/2 at 48 uA, Ml1's density: no systematic offset} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 600 0 0 {name=Msrc L=2 W=96 nf=24 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l53 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 500 600 0 0 {name=l54 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 630 0 1 {name=l55 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 540 600 0 1 {name=l56 sig_type=std_logic lab=VBAT}
T {48 uA, 1.7 x what C_DEC and Cc take at the first stage's slew: n1 stays in range} 560 540 0 0 0.2 0.2 {}
T {COMPENSATION} 100 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=Cc1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=Cc2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l109 sig_type=std_logic lab=nz}
C {lab_pin.sym} 2000 930 0 1 {name=l110 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 900 0 0 {name=Cc3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 870 0 1 {name=l111 sig_type=std_logic lab=nz}
C {lab_pin.sym} 2300 930 0 1 {name=l112 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 900 0 0 {name=Cc4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 870 0 1 {name=l113 sig_type=std_logic lab=nz}
C {lab_pin.sym} 2600 930 0 1 {name=l114 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 200 870 0 1 {name=l57 sig_type=std_logic lab=nz}
C {lab_pin.sym} 200 930 0 1 {name=l58 sig_type=std_logic lab=VOUT}
T {Cc 7.2 pF as four 30 x 30 um units, the largest the kit draws as one} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 520 900 0 0 {name=Mz L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l59 sig_type=std_logic lab=n1}
C {lab_pin.sym} 500 900 0 0 {name=l60 sig_type=std_logic lab=vz}
C {lab_pin.sym} 540 930 0 1 {name=l61 sig_type=std_logic lab=nz}
C {lab_pin.sym} 540 900 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {Rz: native device in triode, 15 to 29 kohm but 7.5 to 9.5 / gm of Mout over corners and IBIAS 0.7 to 1.3 uA} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 900 0 0 {name=Mzp L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l63 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 820 900 0 0 {name=l64 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 930 0 1 {name=l65 sig_type=std_logic lab=vz}
C {lab_pin.sym} 860 900 0 1 {name=l66 sig_type=std_logic lab=VBAT}
T {2 uA} 880 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1160 900 0 0 {name=Mzb2 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 1180 870 0 1 {name=l67 sig_type=std_logic lab=vz}
C {lab_pin.sym} 1140 900 0 0 {name=l68 sig_type=std_logic lab=vz}
C {lab_pin.sym} 1180 930 0 1 {name=l69 sig_type=std_logic lab=vzm}
C {lab_pin.sym} 1180 900 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {sets Mz's overdrive, same body bias} 1200 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 900 0 0 {name=Mzb1 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 1 {name=l71 sig_type=std_logic lab=vzm}
C {lab_pin.sym} 1460 900 0 0 {name=l72 sig_type=std_logic lab=vzm}
C {lab_pin.sym} 1500 930 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 900 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {Mout's density: vzm sits at n1} 1520 840 0 0 0.2 0.2 {}
T {OUTPUT STAGE CLAMP} 100 1070 0 0 0.4 0.4 {}
T {Holds n1 0.2 to 0.4 V under its operating point while the loop is out of range, as at power-up, so the output stage never recovers from cut-off} 100 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1200 0 0 {name=Mcp L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l75 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 180 1200 0 0 {name=l76 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 1230 0 1 {name=l77 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 220 1200 0 1 {name=l78 sig_type=std_logic lab=VBAT}
T {0.5 uA} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 520 1200 0 0 {name=Mc2 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l79 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 500 1200 0 0 {name=l80 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 540 1230 0 1 {name=l81 sig_type=std_logic lab=vclm}
C {lab_pin.sym} 540 1200 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1200 0 0 {name=Mc1 L=2 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l83 sig_type=std_logic lab=vclm}
C {lab_pin.sym} 820 1200 0 0 {name=l84 sig_type=std_logic lab=vclm}
C {lab_pin.sym} 860 1230 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1200 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {1/16 of Mout's density} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1160 1200 0 0 {name=Mcl L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 1 {name=l87 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1140 1200 0 0 {name=l88 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 1180 1230 0 1 {name=l89 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1180 1200 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {follower, under 5 nA in operation} 1200 1140 0 0 0.2 0.2 {}
T {FEEDBACK} 100 1370 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=R1 W=0.69 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1470 0 1 {name=l91 sig_type=std_logic lab=fbm}
C {lab_pin.sym} 200 1530 0 1 {name=l92 sig_type=std_logic lab=FB}
C {lab_pin.sym} 180 1500 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {gain 2, matched pair of 190k; FB is the top of the divider, tied to VG_ON at the top level} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1500 0 0 {name=R2 W=0.69 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1470 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1530 0 1 {name=l95 sig_type=std_logic lab=fbm}
C {lab_pin.sym} 500 1500 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {VDIG SENSE} 100 1670 0 0 0.4 0.4 {}
T {OFF is high while VDIG is below about 1 V: VG_ON is pulled to VSS and the gate drivers hold every line low, so the switch is all-off until the digital supply is up} 100 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1800 0 0 {name=Msen L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l97 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 180 1800 0 0 {name=l98 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 220 1830 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1800 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {sinks well over 2 uA from VDIG 1.62 V} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1800 0 0 {name=Msp L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l101 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 500 1800 0 0 {name=l102 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 1830 0 1 {name=l103 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 540 1800 0 1 {name=l104 sig_type=std_logic lab=VBAT}
T {2 uA pull-up, the reference unit} 560 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1800 0 0 {name=Mdis L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l105 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 1800 0 0 {name=l106 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 860 1830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {takes Msrc 48 uA at under 50 mV} 880 1740 0 0 0.2 0.2 {}
