siatra comparator decision delay: input step to OUT at VDIG/2, 5 mV of overdrive, both ways
.param vdd=3.3 vdig=1.8

* SUPPLIES
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}

* NBIAS: 1 uA into the gate-bias buffer's IBIAS diode, which the comparator mirrors
ibias vbat nbias dc 1u
xmib nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0

* INPUTS
* VTRIM at 250 mV behind 1 kohm; V_REP behind the replica's 200 ohm, 1 ns edges:
* 50 mV below to 5 mV above at 1 us (OUT rises), to 50 mV above at 11 us,
* to 5 mV below at 21 us (OUT falls)
vinn inn_s 0 0.25
rinn inn_s inn 1k
vinp inp_s 0 pwl(0 0.2 1u 0.2 1.001u 0.255 11u 0.255 11.001u 0.3 21u 0.3 21.001u 0.245)
rinp inp_s inp 200
ven en_s 0 {vdig}
ren en_s en 1k

* LOAD: the trim logic's COMP input and its wire, 10 fF
cout out 0 10f

xdut inp inn en nbias out vbat vdig 0 comparator

.control
save out vdig
tran 2n 31u 0 5n
let half = v(vdig)[0] / 2
set half = "$&half"
let t_up = -1
let t_down = -1
meas tran t_up trig at=1u targ v(out) val=$half rise=1 td=1u
meas tran t_down trig at=21u targ v(out) val=$half fall=1 td=21u
* A decision that never came prints no figure
foreach edge t_up t_down
  if $edge gt 0
    let t_ns = 1e9 * $edge
    echo "t_decide_ns = $&t_ns"
  else
    echo "no decision within 10 us: $edge"
  end
end
.endc
.end
