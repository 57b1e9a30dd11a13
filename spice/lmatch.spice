* lmatch: off-core shunt matching inductor at ANT, lumped, Q = 20 at 2 GHz
* The series resistance sets the Q at 2 GHz, where every loss figure is taken.
* lval resonates the 543 fF that the core presents at ANT in TX mode (tt, code 8) at 2 GHz.

.subckt lmatch ANT VSS lval=11.65n
l1 ANT mid {lval}
r1 mid VSS {2*3.14159265*2e9*lval/20}
.ends lmatch
