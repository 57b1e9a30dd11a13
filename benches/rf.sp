siatra rf: insertion loss, isolation and return loss at 2 GHz, TX mode, after the 25 C trim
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
ibias 0 ibias 1u

* CONTROL PINS (through a standard cell's output resistance)
vtxen txen_s 0 {vdig}
rtxen txen_s txen 1k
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
ccomp comp 0 5f

* TESTER PINS
iirep 0 irep dc 0
vvtrim vtrim_s 0 0
rvtrim vtrim_s vtrim 1k

* 50 OHM PORTS
vant ant_s 0 dc 0 ac 1
rant ant_s ant 50
rtx tx 0 50
rrx rx 0 50
xlm ant 0 lmatch
irx_test 0 rx dc 0
itx_test 0 tx dc 0

xdut ant tx rx vbat vdig 0 txen vref ibias irep vtrim code0 code1 code2 code3 trim_en comp siatra_top

.control
.include trim_search.inc

* SHUNT ON-RESISTANCE, RX SIDE
op
let vrx = v(rx)
set vrx0 = "$&vrx"
alter irx_test dc = 100u
op
let r_par = (v(rx) - $vrx0) / 100u
let rsh = 1 / (1 / r_par - 1 / 50)
echo "rx_shunt_ron_ohm = $&rsh"
alter irx_test dc = 0

* DRAWN PATH RESISTANCE, TX MODE
* 1 mA into tx: what the tx path drops beyond its four devices is the
* drawing's strap and via resistance.
alter itx_test dc = 1m
op
let i_arm = 1m - v(tx) / 50
let v_dev = 0
foreach k 1 2 3 4
  let v_dev = v_dev + v(xdut.xcore.xtx_series_xm{$k}_s) - v(xdut.xcore.xtx_series_xm{$k}_d)
end
let r_wire = (v(tx) - v(ant) - v_dev) / i_arm
echo "r_wire_tx_ohm = $&r_wire"
alter itx_test dc = 0

* 2 GHZ, TX MODE
ac lin 1 2e9 2e9
let s21 = 2 * v(tx)
let s31 = 2 * v(rx)
let s11 = 2 * v(ant) - 1
let il = -db(s21)
let iso = -db(s31)
let rl = -db(s11)
echo "il_db = $&il"
echo "iso_db = $&iso"
echo "rl_db = $&rl"
set il_tx = "$&il"

* 2 GHZ, RX MODE
alter vtxen dc = 0
* DRAWN PATH RESISTANCE, RX MODE
* 1 mA into rx: what the rx path drops beyond its four devices is the
* drawing's strap and via resistance.
alter irx_test dc = 1m
op
let i_arm = 1m - v(rx) / 50
let v_dev = 0
foreach k 1 2 3 4
  let v_dev = v_dev + v(xdut.xcore.xrx_series_xm{$k}_s) - v(xdut.xcore.xrx_series_xm{$k}_d)
end
let r_wire = (v(rx) - v(ant) - v_dev) / i_arm
echo "r_wire_rx_ohm = $&r_wire"
alter irx_test dc = 0

ac lin 1 2e9 2e9
let il_rx = -db(2 * v(rx))
let il_match = abs(il_rx - $il_tx)
echo "il_rx_db = $&il_rx"
echo "il_match_db = $&il_match"
.endc
.end
