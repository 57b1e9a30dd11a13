siatra mode change: 2 GHz loss on the selected path while TXEN switches both ways
.param vdd=3.3 vdig=1.8
.include tester.inc
.include ../spice/siatra_top.spice
.include ../spice/lmatch.spice

* SUPPLIES AND REFERENCES
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}
vref vref_s 0 1.2
rref vref_s vref 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it
iib 0 ibias 1u

* CODE AND CONTROL, 1 kohm sources with 1 ns edges
vcode0 code0_s 0 0
vcode1 code1_s 0 0
vcode2 code2_s 0 0
vcode3 code3_s 0 0
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k
vtrimen trimen_s 0 0
rtrimen trimen_s trim_en 1k
* RX mode at power-up, TX from 0.1 us, RX again from 1.3 us
vtxen txen_s 0 pwl(0 0 0.1u 0 0.101u {vdig} 1.3u {vdig} 1.301u 0)
rtxen txen_s txen 1k
ccomp comp 0 5f

* TESTER PINS, released after the trim
iirep 0 irep dc 0
vvtrim vtrim_s 0 0
rvtrim vtrim_s vtrim 1k

* RF PORTS
* The tone is small, so the loss is the linear one at 2 GHz.
vsrc src 0 sin(0 0.2 2g)
rsrc src ant 50
xlm ant 0 lmatch
rtx tx 0 50
rrx rx 0 50

xdut ant tx rx vbat vdig 0 txen vref ibias irep vtrim code0 code1 code2 code3 trim_en comp siatra_top

.control
.include trim_search.inc

save v(src) v(tx) v(rx) v(txen) v(xdut.txs) v(xdut.rxs) v(xdut.vg)
tran 25p 2.5u 0 25p
set wr_singlescale
set wr_vecnames
wrdata mode_change.dat v(src) v(tx) v(rx) v(txen) v(xdut.txs) v(xdut.rxs) v(xdut.vg)
.endc
.end
