siatra gate-bias buffer: loop gain broken at the output, with C_DEC, the gate lines and the arms
.param vdd=3.3 vdig=1.8
.include ../spice/siatra_top.spice
.include ../spice/lmatch.spice

* SUPPLIES AND REFERENCES
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}
vref vref_s 0 1.2
rref vref_s vref 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it; the control
* block steps it over 0.7 to 1.3 uA
iib 0 ibias 1u

* CODE AND CONTROL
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
vtxen txen_s 0 {vdig}
rtxen txen_s txen 1k
ccomp comp 0 5f
rirep irep 0 1g
rvtrim vtrim 0 1g

* RF PORTS
xlm ant 0 lmatch
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

xdut ant tx rx vbat vdig 0 txen vref ibias irep vtrim code0 code1 code2 code3 trim_en comp siatra_top

* LOOP BREAK
* The divider's head resistance (VOUT end of R1) is opened in .control and
* replaced by an equal resistor behind a 1 GH inductor: same operating point,
* the loop broken where VOUT enters the feedback divider, and every load stays
* on VOUT. The probe is injected through 1 F.
lbreak xdut.vg brk 1g
rhead brk xdut.xbuf.xr1.rb 1k
cinj brk inj 1
vinj inj 0 dc 0 ac 1

* GAP STATE
* Both predriver outputs held high: all four lines low, as in the non-overlap
* gap. Idle (1 Tohm) until a case switches them on.
vgap_tx gap_tx 0 {vdig}
vgap_rx gap_rx 0 {vdig}
rgap_tx gap_tx xdut.xdrv.tx_onb 1t
rgap_rx gap_rx xdut.xdrv.rx_onb 1t

.control
op
let vd = v(vdig)
set vdig_s = "$&vd"
let rh = @r.xdut.xbuf.xr1.rhead[resistance]
alter rhead resistance = $&rh
alter r.xdut.xbuf.xr1.rhead resistance = 1e12

* Every case prints its own pm_deg, so each is judged.
foreach ibias 0.7u 1.0u 1.3u
  alter iib dc = $ibias
  foreach gap 0 1
    if $gap = 1
      alter rgap_tx resistance = 1
      alter rgap_rx resistance = 1
    else
      alter rgap_tx resistance = 1e12
      alter rgap_rx resistance = 1e12
    end
    foreach code 0 15
      if $code = 0
        alter vcode0 dc = 0
        alter vcode1 dc = 0
        alter vcode2 dc = 0
        alter vcode3 dc = 0
      else
        alter vcode0 dc = $vdig_s
        alter vcode1 dc = $vdig_s
        alter vcode2 dc = $vdig_s
        alter vcode3 dc = $vdig_s
      end
      op
      echo "case: ibias $ibias, code $code, lines released $gap"
      print v(xdut.vg) v(xdut.txs) v(xdut.rxs) v(xdut.txsh) v(xdut.rxsh)
      ac dec 40 10 100meg
      let lg = -v(xdut.vg)/v(brk)
      let lg_db = db(lg)
      let lg_ph = 180/pi*cph(lg)
      meas ac ugf_hz when lg_db=0 fall=1
      meas ac ph_ugf find lg_ph when lg_db=0 fall=1
      meas ac dc_gain_db find lg_db at=10
      let pm = 180 + ph_ugf
      let ugf_mhz = ugf_hz/1e6
      echo "pm_deg = $&pm"
      echo "ugf_mhz = $&ugf_mhz"
      print dc_gain_db
    end
  end
end
.endc
.end
