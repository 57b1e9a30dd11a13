v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=P}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=G}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VBAT}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=150 nf=30 ad=24.75 as=26.2 pd=159.9 ps=170.48 nrd=0.0009333 nrs=0.0009333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {ad, as, pd, ps of the drawn fingers; nrd, nrs the model default 0.14/W} 240 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=P}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=G1}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=BD1}
T {150 um: under 32 ohm hot} 240 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RG1 W=0.35 L=54.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l5 sig_type=std_logic lab=G}
C {lab_pin.sym} 100 30 0 0 {name=l6 sig_type=std_logic lab=G1}
C {lab_pin.sym} 80 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {R_G 50k: gate rides its device} 140 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=RB1 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 120 0 0 {name=l8 sig_type=std_logic lab=BD1}
C {lab_pin.sym} 300 180 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {R_B 200k: body floats at RF} 340 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RDS1 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=P}
C {lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {drain-source DC path} 440 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 150 0 0 {name=RDN1 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 120 0 0 {name=l14 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 500 180 0 0 {name=l15 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 480 150 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {deep n-well to VBAT, floated; its junctions come from the layout} 540 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=150 nf=30 ad=24.75 as=26.2 pd=159.9 ps=170.48 nrd=0.0009333 nrs=0.0009333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 680 0 0 0 {name=l22 sig_type=std_logic lab=G2}
C {lab_pin.sym} 720 30 0 1 {name=l23 sig_type=std_logic lab=N2}
C {lab_pin.sym} 720 0 0 1 {name=l24 sig_type=std_logic lab=BD2}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RG2 W=0.35 L=54.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l25 sig_type=std_logic lab=G}
C {lab_pin.sym} 600 30 0 0 {name=l26 sig_type=std_logic lab=G2}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 150 0 0 {name=RB2 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 120 0 0 {name=l28 sig_type=std_logic lab=BD2}
C {lab_pin.sym} 800 180 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 150 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RDS2 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l31 sig_type=std_logic lab=N1}
C {lab_pin.sym} 900 30 0 0 {name=l32 sig_type=std_logic lab=N2}
C {lab_pin.sym} 880 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 150 0 0 {name=RDN2 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 120 0 0 {name=l34 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1000 180 0 0 {name=l35 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 980 150 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=150 nf=30 ad=24.75 as=26.2 pd=159.9 ps=170.48 nrd=0.0009333 nrs=0.0009333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=BD3}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RG3 W=0.35 L=54.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l45 sig_type=std_logic lab=G}
C {lab_pin.sym} 1100 30 0 0 {name=l46 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1080 0 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 150 0 0 {name=RB3 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 120 0 0 {name=l48 sig_type=std_logic lab=BD3}
C {lab_pin.sym} 1300 180 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 150 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RDS3 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l51 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1400 30 0 0 {name=l52 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1380 0 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 150 0 0 {name=RDN3 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 120 0 0 {name=l54 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1500 180 0 0 {name=l55 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1480 150 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M4 L=0.15 W=150 nf=30 ad=24.75 as=26.2 pd=159.9 ps=170.48 nrd=0.0009333 nrs=0.0009333 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l61 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1680 0 0 0 {name=l62 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1720 30 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l64 sig_type=std_logic lab=BD4}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RG4 W=0.35 L=54.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l65 sig_type=std_logic lab=G}
C {lab_pin.sym} 1600 30 0 0 {name=l66 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1580 0 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 150 0 0 {name=RB4 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 120 0 0 {name=l68 sig_type=std_logic lab=BD4}
C {lab_pin.sym} 1800 180 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 150 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=RDS4 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l71 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1900 30 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 0 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 150 0 0 {name=RDN4 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 120 0 0 {name=l74 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 2000 180 0 0 {name=l75 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1980 150 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=CF1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 0 {name=l81 sig_type=std_logic lab=P}
C {lab_pin.sym} 300 -220 0 0 {name=l82 sig_type=std_logic lab=N1}
T {103 fF: equal share at 2 GHz} 340 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -250 0 0 {name=CF2 model=cap_mim_m3_1 W=4.06 L=4.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 0 {name=l83 sig_type=std_logic lab=P}
C {lab_pin.sym} 800 -220 0 0 {name=l84 sig_type=std_logic lab=N2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -250 0 0 {name=CF3 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 0 {name=l85 sig_type=std_logic lab=P}
C {lab_pin.sym} 1300 -220 0 0 {name=l86 sig_type=std_logic lab=N3}
