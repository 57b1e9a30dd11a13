v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=ANT}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VBAT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
T {Each diode carries its drawn area and perimeter, as extracted. The n+/p-well card stalls a transient
once its sidewall is forward-biased by 0.1 V, so simulations take the perimeter as a fixed
capacitor and a sidewall-current diode beside a perim = 0 device (docs/esd.md).} 200 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 200 0 0 0 {name=D1 model="diode_pw2nd_05v5 rs_int=0" area=30.6 perim=139.6 spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -30 0 0 {name=l2 sig_type=std_logic lab=E1}
T {4 stripes 0.45 x 17: 140 um edge, 1.4 A at 10 mA/um; in the substrate, its anode is VSS} 240 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -150 0 0 {name=RL1 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -180 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -120 0 0 {name=l4 sig_type=std_logic lab=E1}
C {lab_pin.sym} 280 -150 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {ladder: holds each diode at 0 V DC} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 0 0 0 {name=D2 model="diode_pw2nd_05v5 rs_int=0" area=38.25 perim=174.5 spiceprefix=X}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=E1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=E2}
T {5 stripes: graded for the well load of E1} 640 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -150 0 0 {name=RL2 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -180 0 0 {name=l8 sig_type=std_logic lab=E1}
C {lab_pin.sym} 700 -120 0 0 {name=l9 sig_type=std_logic lab=E2}
C {lab_pin.sym} 680 -150 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 850 0 0 0 {name=RDN2 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 -30 0 0 {name=l11 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 850 30 0 0 {name=l12 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 830 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {own deep n-well at VBAT, floating at RF} 890 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1000 0 0 0 {name=D3 model="diode_pw2nd_05v5 rs_int=0" area=53.55 perim=244.3 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l14 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=E3}
T {7 stripes: graded for the well loads of E1 and E2} 1040 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -150 0 0 {name=RL3 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -180 0 0 {name=l16 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1100 -120 0 0 {name=l17 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1080 -150 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1250 0 0 0 {name=RDN3 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l19 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1250 30 0 0 {name=l20 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1230 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 1400 0 0 0 {name=D4 model="diode_pw2nd_05v5 rs_int=0" area=91.8 perim=418.8 spiceprefix=X}
C {lab_pin.sym} 1400 30 0 0 {name=l22 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 sig_type=std_logic lab=ANT}
T {12 stripes: graded for the well loads of E1 to E3} 1440 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -150 0 0 {name=RL4 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -180 0 0 {name=l24 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1500 -120 0 0 {name=l25 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 1480 -150 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1650 0 0 0 {name=RDN4 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -30 0 0 {name=l27 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1650 30 0 0 {name=l28 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1630 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
