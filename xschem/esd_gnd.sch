v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Diode areas carry their perimeter as 0.0267 um2 a um (the card's cjsw/cj): the card's sidewall term
stalls ngspice's transient once a diode is forward-biased by 0.1 V (docs/failures.md).
The perimeter's saturation current, 13 to 35% of each diode's, is left out.} 200 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=ANT}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VBAT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/diode.sym} 200 0 0 0 {name=D1 model="diode_pw2nd_05v5 rs_int=0" area=6.26 perim=0 spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -30 0 0 {name=l2 sig_type=std_logic lab=E1}
T {6 um2 n+ (graded); perimeter C as area} 240 -45 0 0 0.2 0.2 {}
C {devices/diode.sym} 200 200 2 0 {name=DPW1 model="jpw2dn pj=22" area=30}
C {lab_pin.sym} 200 230 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 170 0 0 {name=l4 sig_type=std_logic lab=DN1}
T {p-well, n+ plus 1.5 um (estimate)} 240 155 0 0 0.2 0.2 {}
C {devices/diode.sym} 350 200 2 0 {name=DSUB1 model="jps2dn pj=38" area=89}
C {lab_pin.sym} 350 230 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 170 0 0 {name=l6 sig_type=std_logic lab=DN1}
T {deep n-well, p-well plus 2 um (estimate)} 390 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=RDN1 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -30 0 0 {name=l7 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 450 30 0 0 {name=l8 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 430 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -150 0 0 {name=RL1 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -180 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -120 0 0 {name=l11 sig_type=std_logic lab=E1}
C {lab_pin.sym} 280 -150 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {ladder: holds each diode at 0 V DC} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 0 0 0 {name=D2 model="diode_pw2nd_05v5 rs_int=0" area=10.34 perim=0 spiceprefix=X}
C {lab_pin.sym} 600 30 0 0 {name=l13 sig_type=std_logic lab=E1}
C {lab_pin.sym} 600 -30 0 0 {name=l14 sig_type=std_logic lab=E2}
C {devices/diode.sym} 600 200 2 0 {name=DPW2 model="jpw2dn pj=25" area=38}
C {lab_pin.sym} 600 230 0 0 {name=l15 sig_type=std_logic lab=E1}
C {lab_pin.sym} 600 170 0 0 {name=l16 sig_type=std_logic lab=DN2}
C {devices/diode.sym} 750 200 2 0 {name=DSUB2 model="jps2dn pj=41" area=103}
C {lab_pin.sym} 750 230 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 170 0 0 {name=l18 sig_type=std_logic lab=DN2}
C {sky130_fd_pr/res_high_po.sym} 850 0 0 0 {name=RDN2 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 -30 0 0 {name=l19 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 850 30 0 0 {name=l20 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 830 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -150 0 0 {name=RL2 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -180 0 0 {name=l22 sig_type=std_logic lab=E1}
C {lab_pin.sym} 700 -120 0 0 {name=l23 sig_type=std_logic lab=E2}
C {lab_pin.sym} 680 -150 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 1000 0 0 0 {name=D3 model="diode_pw2nd_05v5 rs_int=0" area=20.48 perim=0 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l25 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1000 -30 0 0 {name=l26 sig_type=std_logic lab=E3}
C {devices/diode.sym} 1000 200 2 0 {name=DPW3 model="jpw2dn pj=30" area=56}
C {lab_pin.sym} 1000 230 0 0 {name=l27 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1000 170 0 0 {name=l28 sig_type=std_logic lab=DN3}
C {devices/diode.sym} 1150 200 2 0 {name=DSUB3 model="jps2dn pj=46" area=132}
C {lab_pin.sym} 1150 230 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 170 0 0 {name=l30 sig_type=std_logic lab=DN3}
C {sky130_fd_pr/res_high_po.sym} 1250 0 0 0 {name=RDN3 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l31 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1250 30 0 0 {name=l32 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1230 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -150 0 0 {name=RL3 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -180 0 0 {name=l34 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1100 -120 0 0 {name=l35 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1080 -150 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 1400 0 0 0 {name=D4 model="diode_pw2nd_05v5 rs_int=0" area=45.71 perim=0 spiceprefix=X}
C {lab_pin.sym} 1400 30 0 0 {name=l37 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1400 -30 0 0 {name=l38 sig_type=std_logic lab=ANT}
C {devices/diode.sym} 1400 200 2 0 {name=DPW4 model="jpw2dn pj=39" area=94}
C {lab_pin.sym} 1400 230 0 0 {name=l39 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1400 170 0 0 {name=l40 sig_type=std_logic lab=DN4}
C {devices/diode.sym} 1550 200 2 0 {name=DSUB4 model="jps2dn pj=55" area=188}
C {lab_pin.sym} 1550 230 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1550 170 0 0 {name=l42 sig_type=std_logic lab=DN4}
C {sky130_fd_pr/res_high_po.sym} 1650 0 0 0 {name=RDN4 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -30 0 0 {name=l43 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1650 30 0 0 {name=l44 sig_type=std_logic lab=VBAT}
C {lab_pin.sym} 1630 0 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -150 0 0 {name=RL4 W=0.35 L=217.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -180 0 0 {name=l46 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1500 -120 0 0 {name=l47 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 1480 -150 0 0 {name=l48 sig_type=std_logic lab=VSS}
