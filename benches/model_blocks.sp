siatra model: block runs for the model of errors (trim, arm resistance against code, port admittance)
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
* Each port's source is switched on in turn; the meters between the port nodes and
* the pins give the pins' currents, so the three runs of a mode give the Y matrix of
* the macro alone, while the first run (ANT driven) is the rf bench's loss.
vant ant_s 0 dc 0 ac 1
rant ant_s ant 50
vtxp tx_s 0 dc 0 ac 0
rtx tx_s tx 50
vrxp rx_s 0 dc 0 ac 0
rrx rx_s rx 50
xlm ant 0 lmatch
vi_ant ant ant_pin 0
vi_tx tx tx_pin 0
vi_rx rx rx_pin 0

* DC TEST CURRENTS
itx_test 0 tx dc 0
irx_test 0 rx dc 0

xdut ant_pin tx_pin rx_pin vbat vdig 0 txen vref ibias irep vtrim code0 code1 code2 code3 trim_en comp siatra_top

.control
set num_threads=1
.include trim_search.inc
set code_trim = $code

* REPLICA AGAINST CODE, 25 C
* The tester's settings of the search, at every code.
option temp=25
alter rvtrim r = 1k
alter vvtrim dc = vtrim_test
alter iirep dc = irep_test
alter vtrimen dc = $vhigh
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $vhigh * ($trial - 2 * floor($trial / 2))
  let bit1 = $vhigh * (floor($trial / 2) - 2 * floor($trial / 4))
  let bit2 = $vhigh * (floor($trial / 4) - 2 * floor($trial / 8))
  let bit3 = $vhigh * floor($trial / 8)
  alter vcode0 dc = bit0
  alter vcode1 dc = bit1
  alter vcode2 dc = bit2
  alter vcode3 dc = bit3
  op
  let r_rep = v(xdut.vrep) / irep_test
  let vg_on = v(xdut.vg)
  echo "rep_code = $trial"
  echo "rep_ron_ohm = $&r_rep"
  echo "rep_vg_v = $&vg_on"
end
alter iirep dc = 0
alter vvtrim dc = 0
alter rvtrim r = 10meg
alter vtrimen dc = 0
option temp=$tcorner

* ARMS AGAINST CODE, CORNER TEMPERATURE
* +-100 uA into each of TX and RX: the half difference is the small-signal drop,
* free of the even-order term that a one-sided 1 mA test adds (about 0.6%). In TX
* mode the current into TX crosses the on series arm to ANT (L_match's resistance
* and the ANT port to ground), and the current into RX the on RX shunt arm; RX
* mode is the mirror. The 50 ohm ports' share is taken out.
foreach txen 1 0
  let vt = $vhigh * $txen
  alter vtxen dc = vt
  foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit0 = $vhigh * ($trial - 2 * floor($trial / 2))
    let bit1 = $vhigh * (floor($trial / 2) - 2 * floor($trial / 4))
    let bit2 = $vhigh * (floor($trial / 4) - 2 * floor($trial / 8))
    let bit3 = $vhigh * floor($trial / 8)
    alter vcode0 dc = bit0
    alter vcode1 dc = bit1
    alter vcode2 dc = bit2
    alter vcode3 dc = bit3
    alter itx_test dc = 100u
    alter irx_test dc = 100u
    op
    let v0 = v(tx)
    set vtx_up = "$&v0"
    let v0 = v(rx)
    set vrx_up = "$&v0"
    let v0 = v(ant)
    set vant_up = "$&v0"
    alter itx_test dc = -100u
    alter irx_test dc = -100u
    op
    let dtx = ($vtx_up - v(tx)) / 2
    let drx = ($vrx_up - v(rx)) / 2
    let dant = ($vant_up - v(ant)) / 2
    let vg_on = v(xdut.vg)
    echo "arm_txen = $txen"
    echo "arm_code = $trial"
    echo "arm_vg_v = $&vg_on"
    if $txen = 1
      let r_series = (dtx - dant) / (100u - dtx / 50)
      let r_shunt = 1 / (100u / drx - 1 / 50)
    else
      let r_series = (drx - dant) / (100u - drx / 50)
      let r_shunt = 1 / (100u / dtx - 1 / 50)
    end
    echo "arm_series_ohm = $&r_series"
    echo "arm_shunt_ohm = $&r_shunt"
  end
end
alter itx_test dc = 0
alter irx_test dc = 0

* PORTS AT THE TRIMMED CODE
let bit0 = $vhigh * ($code_trim - 2 * floor($code_trim / 2))
let bit1 = $vhigh * (floor($code_trim / 2) - 2 * floor($code_trim / 4))
let bit2 = $vhigh * (floor($code_trim / 4) - 2 * floor($code_trim / 8))
let bit3 = $vhigh * floor($code_trim / 8)
alter vcode0 dc = bit0
alter vcode1 dc = bit1
alter vcode2 dc = bit2
alter vcode3 dc = bit3
foreach txen 1 0
  let vt = $vhigh * $txen
  alter vtxen dc = vt
  alter @vant[acmag] = 1
  alter @vtxp[acmag] = 0
  alter @vrxp[acmag] = 0
  ac lin 6 0.5e9 3e9
  wrdata ports_txen{$txen}_ant.txt v(ant) v(tx) v(rx) i(vi_ant) i(vi_tx) i(vi_rx)
  if $txen = 1
    let il = -db(2 * v(tx)[3])
    let iso = -db(2 * v(rx)[3])
    let rl = -db(2 * v(ant)[3] - 1)
    echo "il_tran_db = $&il"
    echo "iso_tran_db = $&iso"
    echo "rl_ant_tran_db = $&rl"
  end
  alter @vant[acmag] = 0
  alter @vtxp[acmag] = 1
  ac lin 6 0.5e9 3e9
  wrdata ports_txen{$txen}_tx.txt v(ant) v(tx) v(rx) i(vi_ant) i(vi_tx) i(vi_rx)
  alter @vtxp[acmag] = 0
  alter @vrxp[acmag] = 1
  ac lin 6 0.5e9 3e9
  wrdata ports_txen{$txen}_rx.txt v(ant) v(tx) v(rx) i(vi_ant) i(vi_tx) i(vi_rx)
end
echo "code_trim = $code_trim"
.endc
.end
