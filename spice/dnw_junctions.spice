* Deep n-well junctions: p-well to deep n-well (jpw2dn), substrate to deep n-well (jps2dn)
* The kit's sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn cards, with the
* kit's corner parameters, less their series resistance. The kit writes rs as
* 900e-12 while areas are given in um2, so ngspice makes it 1e-11 ohm or less; that
* node stalls every transient (timestep too small) and slows the rest about 50 times.
* The junctions carry no current in operation, so the series resistance is dropped.

.model jpw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110

.model jps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ eg=1.17 xti=1.0 tref=30 gap1=0.000473 gap2=1110

* Sidewall current of an n+/p-well diode (pw2nd_05v5) written with perim = 0: area = perimeter in um.
* ngspice scales the card's sidewall current with temperature as if n were 1, so eg and xti are the card's times n.
.model jpw2nd_sw d level=3 tlevc=1 js=6e-16 n=1.2928 eg=1.3574 xti=2.5856 tref=30 cj=0
+ gap1=0.000473 gap2=1110
