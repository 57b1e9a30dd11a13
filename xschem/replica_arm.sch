v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=IREP}
C {opin.sym} -400 -360 0 0 {name=p2 lab=VREP}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=G}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=VBAT}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=24 nf=5 ad=4.656 as=4.656 pd=30.74 ps=30.74 nrd=0.005833 nrs=0.005833 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {ad, as, pd, ps of the drawn fingers; nrd, nrs the model default 0.14/W} 240 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=G1}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=N1}
T {1/20 of the arm: 5 fingers, body at source} 240 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RG1 W=0.35 L=54.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l5 sig_type=std_logic lab=G}
C {lab_pin.sym} 100 30 0 0 {name=l6 sig_type=std_logic lab=G1}
C {lab_pin.sym} 80 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {R_G 50k, as in the arm} 140 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 150 0 0 {name=RDN1 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 120 0 0 {name=l8 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 500 180 0 0 {name=l9 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 480 150 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {deep n-well to VBAT, floated; its junctions come from the layout} 540 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=24 nf=5 ad=4.656 as=4.656 pd=30.74 ps=30.74 nrd=0.005833 nrs=0.005833 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 680 0 0 0 {name=l16 sig_type=std_logic lab=G2}
C {lab_pin.sym} 720 30 0 1 {name=l17 sig_type=std_logic lab=N2}
C {lab_pin.sym} 720 0 0 1 {name=l18 sig_type=std_logic lab=N2}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RG2 W=0.35 L=54.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l19 sig_type=std_logic lab=G}
C {lab_pin.sym} 600 30 0 0 {name=l20 sig_type=std_logic lab=G2}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 150 0 0 {name=RDN2 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 120 0 0 {name=l22 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1000 180 0 0 {name=l23 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 980 150 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=24 nf=5 ad=4.656 as=4.656 pd=30.74 ps=30.74 nrd=0.005833 nrs=0.005833 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1220 30 0 1 {name=l31 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1220 0 0 1 {name=l32 sig_type=std_logic lab=N3}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RG3 W=0.35 L=54.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l33 sig_type=std_logic lab=G}
C {lab_pin.sym} 1100 30 0 0 {name=l34 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1080 0 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 150 0 0 {name=RDN3 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 120 0 0 {name=l36 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1500 180 0 0 {name=l37 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1480 150 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M4 L=0.15 W=24 nf=5 ad=4.656 as=4.656 pd=30.74 ps=30.74 nrd=0.005833 nrs=0.005833 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l43 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1680 0 0 0 {name=l44 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1720 30 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RG4 W=0.35 L=54.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l47 sig_type=std_logic lab=G}
C {lab_pin.sym} 1600 30 0 0 {name=l48 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1580 0 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 150 0 0 {name=RDN4 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 120 0 0 {name=l50 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 2000 180 0 0 {name=l51 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1980 150 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MCL L=0.15 W=40 nf=8 ad=6.6 as=8.05 pd=42.64 ps=53.22 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l57 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 180 500 0 0 {name=l58 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 220 530 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {clamp: 0.1 uA at 250 mV hot, IREP under 1.98 V unpowered} 240 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=RPROT W=0.35 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 470 0 0 {name=l61 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 500 530 0 0 {name=l62 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 480 500 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {series into comparator gate} 540 455 0 0 0.2 0.2 {}
