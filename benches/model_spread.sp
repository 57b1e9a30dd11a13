siatra model spreads: replica, comparator offset and VG_ON at the typical landing code, 25 C
.param vdd=3.3 vdig=1.8
* Code 8 is where the search lands at tt; code 9 gives each sample's replica slope.
.param spread_code=8
.csparam spread_code={spread_code}
.include tester.inc
.include ../spice/siatra_top.spice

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
vtrimen trimen_s 0 {vdig}
rtrimen trimen_s trim_en 1k
ccomp comp 0 5f

* TESTER PINS
iirep 0 irep dc {irep_test}
vvtrim vtrim_s 0 {vtrim_test}
rvtrim vtrim_s vtrim 1k

* 50 OHM PORTS
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

xdut ant tx rx vbat vdig 0 txen vref ibias irep vtrim code0 code1 code2 code3 trim_en comp siatra_top

.control
set num_threads=1
option temp=25
op
let vh = v(vdig)
set vhigh = "$&vh"

* REPLICA AND VG_ON AT TWO CODES
foreach step 1 0
  let trial = spread_code + $step
  set trial = "$&trial"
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
  if $step = 1
    echo "rep_ron_next_ohm = $&r_rep"
    echo "vg_next_v = $&vg_on"
  else
    let vrep = v(xdut.vrep)
    set vrep = "$&vrep"
    let vg_err = 100 * (vg_on / (2 * 1.2 * (30 + spread_code) / 60) - 1)
    echo "rep_ron_ohm = $&r_rep"
    echo "vg_v = $&vg_on"
    echo "vg_err_pct = $&vg_err"
  end
end

* COMPARATOR OFFSET
* COMP reads 1 while V_REP > VTRIM + offset: VTRIM is bisected to the trip point
* over V_REP +- 250 mV (the 10% window is 25 mV; a drawing slip can give far more),
* kept at or above 0 V, to 8 uV. A trip outside that range prints no figure.
let half = $vhigh / 2
set half = "$&half"
let edge = $vrep - 0.25
if edge lt 0
  let edge = 0
end
set low = "$&edge"
let edge = $vrep + 0.25
set high = "$&edge"
set ones = 0
set zeros = 0
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vvtrim dc = $middle
  op
  if v(comp) gt $half
    set low = $middle
    let count = $ones + 1
    set ones = "$&count"
  else
    set high = $middle
    let count = $zeros + 1
    set zeros = "$&count"
  end
end
if $ones gt 0 and $zeros gt 0
  let offset = 1000 * ($vrep - ($low + $high) / 2)
  echo "cmp_offset_mv = $&offset"
else
  echo "comparator did not trip within 250 mV of V_REP"
end
.endc
.end
