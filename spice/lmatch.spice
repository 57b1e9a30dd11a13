* lmatch: off-core shunt matching inductor at ANT, lumped, Q = 20 at 2 GHz
* The series resistance sets the Q at 2 GHz, where every loss figure is taken.
* lval resonates what the drawn core presents at ANT in TX mode at 2 GHz: tuned
* once, at tt, on the extracted core for the least insertion loss (4.7 nH: 0.99 dB,
* 26.5 dB return loss); every corner uses the same value.

.subckt lmatch ANT VSS lval=4.7n
l1 ANT mid {lval}
r1 mid VSS {2*3.14159265*2e9*lval/20}
.ends lmatch
