v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=ANT}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VBAT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/diode.sym} 200 0 0 0 {name=D1 model="diode_pd2nw_05v5 rs_int=0" area=382.5 perim=1745 spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l1 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 200 -30 0 0 {name=l2 sig_type=std_logic lab=F1}
T {50 stripes 0.45 x 17 (10 x 5): 1745 um edge, so 0.065 ohm and 1.0 V at 0.67 A;
takes about half the swing, held off by VBAT/4} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -150 0 0 {name=RL1 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -180 0 0 {name=l3 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 300 -120 0 0 {name=l4 sig_type=std_logic lab=F1}
C {lab_pin.sym} 280 -150 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {ladder: splits VBAT evenly} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 0 0 0 {name=D2 model="diode_pd2nw_05v5 rs_int=0" area=382.5 perim=1745 spiceprefix=X}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=F1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=F2}
T {50 stripes} 640 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -150 0 0 {name=RL2 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -180 0 0 {name=l8 sig_type=std_logic lab=F1}
C {lab_pin.sym} 700 -120 0 0 {name=l9 sig_type=std_logic lab=F2}
C {lab_pin.sym} 680 -150 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 1000 0 0 0 {name=D3 model="diode_pd2nw_05v5 rs_int=0" area=382.5 perim=1745 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l11 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1000 -30 0 0 {name=l12 sig_type=std_logic lab=F3}
T {50 stripes} 1040 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -150 0 0 {name=RL3 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -180 0 0 {name=l13 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1100 -120 0 0 {name=l14 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1080 -150 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 1400 0 0 0 {name=D4 model="diode_pd2nw_05v5 rs_int=0" area=382.5 perim=1745 spiceprefix=X}
C {lab_pin.sym} 1400 30 0 0 {name=l16 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 sig_type=std_logic lab=VBAT}
T {50 stripes} 1440 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -150 0 0 {name=RL4 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -180 0 0 {name=l18 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1500 -120 0 0 {name=l19 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1480 -150 0 0 {name=l20 sig_type=std_logic lab=VSS}
