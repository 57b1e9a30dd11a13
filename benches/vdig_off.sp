siatra with VDIG absent: every gate line low while VBAT, VREF and IBIAS are up
.param vdd=3.3 vdig=1.8
.include ../spice/siatra_top.spice
.include ../spice/lmatch.spice

* SUPPLIES AND REFERENCES
* VBAT, VREF and IBIAS ramp up from 0 V over 2 us; VDIG stays at 0 V until 14 us
* and then ramps to its corner's value, after which the lines must follow TXEN.
vbat vbat 0 pwl(0 0 2u {vdd})
vdig vdig 0 pwl(0 0 14u 0 15u {vdig})
vref vref_s 0 pwl(0 0 2u 1.2)
rref vref_s vref 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sources it
iib 0 ibias pwl(0 0 2u 1u)

* CODE AND CONTROL
* The digital block is unpowered with VDIG, so its outputs sit at 0 V; the code
* is 15 (the highest VG_ON) once VDIG is up, and TXEN selects TX mode.
vcode0 code0_s 0 pwl(0 0 14u 0 15u {vdig})
vcode1 code1_s 0 pwl(0 0 14u 0 15u {vdig})
vcode2 code2_s 0 pwl(0 0 14u 0 15u {vdig})
vcode3 code3_s 0 pwl(0 0 14u 0 15u {vdig})
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k
vtxen txen_s 0 pwl(0 0 14u 0 15u {vdig})
rtxen txen_s txen 1k
vtrimen trimen_s 0 0
rtrimen trimen_s trim_en 1k
ccomp comp 0 5f

* TESTER PINS, open in operation
rirep irep 0 1g
rvtrim vtrim 0 1g

* RF PORTS
xlm ant 0 lmatch
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

xdut ant tx rx vbat vdig 0 txen vref ibias irep vtrim code0 code1 code2 code3 trim_en comp siatra_top

.control
save i(vbat) v(xdut.vg) v(xdut.txs) v(xdut.rxs) v(xdut.txsh) v(xdut.rxsh)
tran 10n 30u 0 10n

* VDIG ABSENT, from the start of the ramp to 14 us
meas tran txs_max max v(xdut.txs) from=0 to=14u
meas tran rxs_max max v(xdut.rxs) from=0 to=14u
meas tran txsh_max max v(xdut.txsh) from=0 to=14u
meas tran rxsh_max max v(xdut.rxsh) from=0 to=14u
meas tran vg_off_max max v(xdut.vg) from=0 to=14u
meas tran ibat_off avg i(vbat) from=12u to=14u
echo "line_max_v = $&txs_max"
echo "line_max_v = $&rxs_max"
echo "line_max_v = $&txsh_max"
echo "line_max_v = $&rxsh_max"
let vg_off_max_v = vg_off_max
let ibat_off_ua = abs(ibat_off)*1e6
print vg_off_max_v ibat_off_ua

* VDIG UP: the buffer and the TX-mode lines come back
meas tran vg_on_v find v(xdut.vg) at=30u
meas tran txs_on_v find v(xdut.txs) at=30u
meas tran rxs_on_v find v(xdut.rxs) at=30u
print vg_on_v txs_on_v rxs_on_v
.endc
.end
