siatra battery current: VBAT draw late in a transient, TX mode then RX mode, comparator off
.param vdd=3.3 vdig=1.8
.include tester.inc
.include ../spice/siatra_top.spice
.include ../spice/lmatch.spice

* SUPPLIES AND REFERENCES
* The trim's operating points take the DC values; the transient ramps every
* supply and reference up from 0 V over 2 us.
vbat vbat 0 dc {vdd} pwl(0 0 2u {vdd})
vdig vdig 0 dc {vdig} pwl(0 0 2u {vdig})
vref vref_s 0 dc 1.2 pwl(0 0 2u 1.2)
rref vref_s vref 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it
iib 0 ibias dc 1u pwl(0 0 2u 1u)

* CODE AND CONTROL, 1 kohm sources with 1 ns edges
* TX mode, RX mode from 9 us; VG_ON is within 2 mV of its code about 5 us after
* the supplies start (bench vg_settle)
vcode0 code0_s 0 0
vcode1 code1_s 0 0
vcode2 code2_s 0 0
vcode3 code3_s 0 0
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k
vtxen txen_s 0 pwl(0 {vdig} 9u {vdig} 9.001u 0)
rtxen txen_s txen 1k
vtrimen trimen_s 0 0
rtrimen trimen_s trim_en 1k
ccomp comp 0 5f

* TESTER PINS, released after the trim
iirep 0 irep dc 0
vvtrim vtrim_s 0 0
rvtrim vtrim_s vtrim 1k

* RF PORTS
xlm ant 0 lmatch
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

xdut ant tx rx vbat vdig 0 txen vref ibias irep vtrim code0 code1 code2 code3 trim_en comp siatra_top

.control
.include trim_search.inc

save i(vbat) v(xdut.vg)
tran 10n 16u 0 10n
meas tran ibat_tx avg i(vbat) from=8u to=9u
meas tran ibat_rx avg i(vbat) from=15u to=16u
meas tran vg_tx find v(xdut.vg) at=9u
meas tran vg_rx find v(xdut.vg) at=16u
let ibat_tx_ua = abs(ibat_tx)*1e6
let ibat_rx_ua = abs(ibat_rx)*1e6
echo "ibat_ua = $&ibat_tx_ua"
echo "ibat_ua = $&ibat_rx_ua"
.endc
.end
