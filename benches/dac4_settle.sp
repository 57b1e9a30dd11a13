dac4 tap settling: VTAP after a code step from 0 to 15, loaded by gbias_buf's input pair
.param vdd=3.3 vdig=1.8

* SUPPLIES AND REFERENCE
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}
vref vref_s 0 1.2
rref vref_s vref 1k

* CODE 0 TO 15 AT 100 NS: 1 ns edges from 1 kohm sources
vd0 d0_s 0 pulse(0 {vdig} 100n 1n 1n 10u 20u)
vd1 d1_s 0 pulse(0 {vdig} 100n 1n 1n 10u 20u)
vd2 d2_s 0 pulse(0 {vdig} 100n 1n 1n 10u 20u)
vd3 d3_s 0 pulse(0 {vdig} 100n 1n 1n 10u 20u)
rd0 d0_s d0 1k
rd1 d1_s d1 1k
rd2 d2_s d2 1k
rd3 d3_s d3 1k

* LOAD: gbias_buf's input devices Minp1 and Minp2, pfet_g5v0d10v5 W 20 L 1,
* at their operating point with VTAP settled: source and body on the pair's tail,
* held there so the load keeps its whole gate-source capacitance
xl1 0 vtap tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl2 0 vtap tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vtail tail 0 2

* TAIL REPLICA: the input side balanced at code 15's tap, 2 uA of the 4 uA tail
irep vbat rtail 2u
xr1 0 rgate rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr2 0 rgate rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vrgate rgate 0 0.9

xdut vref d0 d1 d2 d3 vtap vdig 0 dac4

.control
* TAIL FROM THE REPLICA
op
let tail_v = v(rtail)
alter vtail dc = tail_v
echo "pair_tail_v = $&tail_v"
save v(vtap) i(vref)
tran 0.5n 2u 0 1n

* SETTLING: last time VTAP is more than 1 mV from its value at 2 us
let last = length(time) - 1
let vfinal = v(vtap)[last]
let out = abs(v(vtap) - vfinal) gt 1m
let settle_ns = (vecmax(out * time) - 100n) * 1e9
let iref_ua = -i(vref)[last] * 1e6
echo "tap_settle_ns = $&settle_ns"
echo "vtap_final_v = $&vfinal"
echo "iref_ua = $&iref_ua"
.endc
.end
