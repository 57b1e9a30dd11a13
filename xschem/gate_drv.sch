v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=TXEN}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VG}
C {opin.sym} -400 -520 0 0 {name=p3 lab=TXS}
C {opin.sym} -400 -480 0 0 {name=p4 lab=RXS}
C {opin.sym} -400 -440 0 0 {name=p5 lab=TXSH}
C {opin.sym} -400 -400 0 0 {name=p6 lab=RXSH}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=OFF}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VDIG}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mi0n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=TXEN}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input buffer} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=Mi0p L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=TXEN}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=Mi1n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=txen_i}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=Mi1p L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=txen_i}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=Mntxna L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 sig_type=std_logic lab=tx_on}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} 1500 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {non-overlap NOR pair} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mntxnb L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=tx_on}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=rx_dly}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=Mntxpa L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 2100 0 0 0 {name=l26 sig_type=std_logic lab=txen_b}
C {lab_pin.sym} 2140 30 0 1 {name=l27 sig_type=std_logic lab=ntx_m}
C {lab_pin.sym} 2140 0 0 1 {name=l28 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/pfet_01v8.sym} 2440 0 0 0 {name=Mntxpb L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l29 sig_type=std_logic lab=ntx_m}
C {lab_pin.sym} 2420 0 0 0 {name=l30 sig_type=std_logic lab=rx_dly}
C {lab_pin.sym} 2460 30 0 1 {name=l31 sig_type=std_logic lab=tx_on}
C {lab_pin.sym} 2460 0 0 1 {name=l32 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=Mnrxna L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l33 sig_type=std_logic lab=rx_on}
C {lab_pin.sym} 180 240 0 0 {name=l34 sig_type=std_logic lab=txen_i}
C {lab_pin.sym} 220 270 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=Mnrxnb L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l37 sig_type=std_logic lab=rx_on}
C {lab_pin.sym} 500 240 0 0 {name=l38 sig_type=std_logic lab=tx_dly}
C {lab_pin.sym} 540 270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=Mnrxpa L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l41 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 820 240 0 0 {name=l42 sig_type=std_logic lab=txen_i}
C {lab_pin.sym} 860 270 0 1 {name=l43 sig_type=std_logic lab=nrx_m}
C {lab_pin.sym} 860 240 0 1 {name=l44 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/pfet_01v8.sym} 1160 240 0 0 {name=Mnrxpb L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 210 0 1 {name=l45 sig_type=std_logic lab=nrx_m}
C {lab_pin.sym} 1140 240 0 0 {name=l46 sig_type=std_logic lab=tx_dly}
C {lab_pin.sym} 1180 270 0 1 {name=l47 sig_type=std_logic lab=rx_on}
C {lab_pin.sym} 1180 240 0 1 {name=l48 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/res_high_po.sym} 1480 240 0 0 {name=Rdtx W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 210 0 1 {name=l49 sig_type=std_logic lab=tx_on}
C {lab_pin.sym} 1480 270 0 1 {name=l50 sig_type=std_logic lab=tx_rc}
C {lab_pin.sym} 1460 240 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {100k with 1.25 pF: 90 ns, 2.5 x R_G C_G} 1520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 240 0 0 {name=Cdtx model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 1 {name=l52 sig_type=std_logic lab=tx_rc}
C {lab_pin.sym} 1800 270 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 240 0 0 {name=Mtxan L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 210 0 1 {name=l54 sig_type=std_logic lab=tx_rcb}
C {lab_pin.sym} 2100 240 0 0 {name=l55 sig_type=std_logic lab=tx_rc}
C {lab_pin.sym} 2140 270 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 240 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {squares the RC ramp} 2160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 240 0 0 {name=Mtxap L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 210 0 1 {name=l58 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 2420 240 0 0 {name=l59 sig_type=std_logic lab=tx_rc}
C {lab_pin.sym} 2460 270 0 1 {name=l60 sig_type=std_logic lab=tx_rcb}
C {lab_pin.sym} 2460 240 0 1 {name=l61 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=Mtxbn L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l62 sig_type=std_logic lab=tx_dly}
C {lab_pin.sym} 180 480 0 0 {name=l63 sig_type=std_logic lab=tx_rcb}
C {lab_pin.sym} 220 510 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 480 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=Mtxbp L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l66 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 500 480 0 0 {name=l67 sig_type=std_logic lab=tx_rcb}
C {lab_pin.sym} 540 510 0 1 {name=l68 sig_type=std_logic lab=tx_dly}
C {lab_pin.sym} 540 480 0 1 {name=l69 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=Mtxcn L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l70 sig_type=std_logic lab=tx_onb}
C {lab_pin.sym} 820 480 0 0 {name=l71 sig_type=std_logic lab=tx_on}
C {lab_pin.sym} 860 510 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 480 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {predriver on VDIG} 880 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 480 0 0 {name=Mtxcp L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 450 0 1 {name=l74 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 1140 480 0 0 {name=l75 sig_type=std_logic lab=tx_on}
C {lab_pin.sym} 1180 510 0 1 {name=l76 sig_type=std_logic lab=tx_onb}
C {lab_pin.sym} 1180 480 0 1 {name=l77 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/res_high_po.sym} 1480 480 0 0 {name=Rdrx W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 450 0 1 {name=l78 sig_type=std_logic lab=rx_on}
C {lab_pin.sym} 1480 510 0 1 {name=l79 sig_type=std_logic lab=rx_rc}
C {lab_pin.sym} 1460 480 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 480 0 0 {name=Cdrx model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 450 0 1 {name=l81 sig_type=std_logic lab=rx_rc}
C {lab_pin.sym} 1800 510 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 480 0 0 {name=Mrxan L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 450 0 1 {name=l83 sig_type=std_logic lab=rx_rcb}
C {lab_pin.sym} 2100 480 0 0 {name=l84 sig_type=std_logic lab=rx_rc}
C {lab_pin.sym} 2140 510 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 480 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 480 0 0 {name=Mrxap L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 450 0 1 {name=l87 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 2420 480 0 0 {name=l88 sig_type=std_logic lab=rx_rc}
C {lab_pin.sym} 2460 510 0 1 {name=l89 sig_type=std_logic lab=rx_rcb}
C {lab_pin.sym} 2460 480 0 1 {name=l90 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=Mrxbn L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l91 sig_type=std_logic lab=rx_dly}
C {lab_pin.sym} 180 720 0 0 {name=l92 sig_type=std_logic lab=rx_rcb}
C {lab_pin.sym} 220 750 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=Mrxbp L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l95 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 500 720 0 0 {name=l96 sig_type=std_logic lab=rx_rcb}
C {lab_pin.sym} 540 750 0 1 {name=l97 sig_type=std_logic lab=rx_dly}
C {lab_pin.sym} 540 720 0 1 {name=l98 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=Mrxcn L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l99 sig_type=std_logic lab=rx_onb}
C {lab_pin.sym} 820 720 0 0 {name=l100 sig_type=std_logic lab=rx_on}
C {lab_pin.sym} 860 750 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 720 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 720 0 0 {name=Mrxcp L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 690 0 1 {name=l103 sig_type=std_logic lab=VDIG}
C {lab_pin.sym} 1140 720 0 0 {name=l104 sig_type=std_logic lab=rx_on}
C {lab_pin.sym} 1180 750 0 1 {name=l105 sig_type=std_logic lab=rx_onb}
C {lab_pin.sym} 1180 720 0 1 {name=l106 sig_type=std_logic lab=VDIG}
C {sky130_fd_pr/nfet_01v8.sym} 1480 720 0 0 {name=Mtxsn L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 690 0 1 {name=l107 sig_type=std_logic lab=TXS}
C {lab_pin.sym} 1460 720 0 0 {name=l108 sig_type=std_logic lab=tx_onb}
C {lab_pin.sym} 1500 750 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 720 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {on VG: 24/0.25 p, 0.4 to 1.1k, line low-impedance at RF; L 0.25 keeps it shut with VDIG below VG_ON (L 0.15 leaks 5 uA, ff, 105 C)} 1520 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=Mtxsp L=0.25 W=24 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l111 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1780 720 0 0 {name=l112 sig_type=std_logic lab=tx_onb}
C {lab_pin.sym} 1820 750 0 1 {name=l113 sig_type=std_logic lab=TXS}
C {lab_pin.sym} 1820 720 0 1 {name=l114 sig_type=std_logic lab=VG}
C {sky130_fd_pr/nfet_01v8.sym} 2120 720 0 0 {name=Mrxshn L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 690 0 1 {name=l115 sig_type=std_logic lab=RXSH}
C {lab_pin.sym} 2100 720 0 0 {name=l116 sig_type=std_logic lab=tx_onb}
C {lab_pin.sym} 2140 750 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 720 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 720 0 0 {name=Mrxshp L=0.25 W=24 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 690 0 1 {name=l119 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2420 720 0 0 {name=l120 sig_type=std_logic lab=tx_onb}
C {lab_pin.sym} 2460 750 0 1 {name=l121 sig_type=std_logic lab=RXSH}
C {lab_pin.sym} 2460 720 0 1 {name=l122 sig_type=std_logic lab=VG}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=Mrxsn L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l123 sig_type=std_logic lab=RXS}
C {lab_pin.sym} 180 960 0 0 {name=l124 sig_type=std_logic lab=rx_onb}
C {lab_pin.sym} 220 990 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 960 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=Mrxsp L=0.25 W=24 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l127 sig_type=std_logic lab=VG}
C {lab_pin.sym} 500 960 0 0 {name=l128 sig_type=std_logic lab=rx_onb}
C {lab_pin.sym} 540 990 0 1 {name=l129 sig_type=std_logic lab=RXS}
C {lab_pin.sym} 540 960 0 1 {name=l130 sig_type=std_logic lab=VG}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=Mtxshn L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l131 sig_type=std_logic lab=TXSH}
C {lab_pin.sym} 820 960 0 0 {name=l132 sig_type=std_logic lab=rx_onb}
C {lab_pin.sym} 860 990 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 960 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 960 0 0 {name=Mtxshp L=0.25 W=24 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 930 0 1 {name=l135 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1140 960 0 0 {name=l136 sig_type=std_logic lab=rx_onb}
C {lab_pin.sym} 1180 990 0 1 {name=l137 sig_type=std_logic lab=TXSH}
C {lab_pin.sym} 1180 960 0 1 {name=l138 sig_type=std_logic lab=VG}
T {VDIG ABSENT HOLD} 100 1130 0 0 0.4 0.4 {}
T {OFF comes from the gate-bias buffer on VBAT: high while VDIG is absent, when the predrivers cannot hold the lines} 100 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1260 0 0 {name=Mofftxs L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l139 sig_type=std_logic lab=TXS}
C {lab_pin.sym} 180 1260 0 0 {name=l140 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 220 1290 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1260 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {thick gate for the VBAT-level OFF; holds leakage only, VG_ON is pulled down with it} 240 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1260 0 0 {name=Moffrxs L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l143 sig_type=std_logic lab=RXS}
C {lab_pin.sym} 500 1260 0 0 {name=l144 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 540 1290 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1260 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1260 0 0 {name=Mofftxsh L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1230 0 1 {name=l147 sig_type=std_logic lab=TXSH}
C {lab_pin.sym} 820 1260 0 0 {name=l148 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 860 1290 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1260 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1260 0 0 {name=Moffrxsh L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14/W'" nrs="'0.14/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1230 0 1 {name=l151 sig_type=std_logic lab=RXSH}
C {lab_pin.sym} 1140 1260 0 0 {name=l152 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1180 1290 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1260 0 1 {name=l154 sig_type=std_logic lab=VSS}
