siatra gate-bias buffer: loop gain at the FB wire, with C_DEC, the gate lines and the arms
.param vdd=3.3 vdig=1.8
.include ../spice/lmatch.spice

* SUPPLIES AND REFERENCES
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}
vgnd vss 0 0
vref vref_s 0 1.2
rref vref_s vref 1k
* IBIAS: 1 uA net into each buffer's pin, as the chip's bias block sources it;
* the control block steps it over 0.7 to 1.3 uA
iib 0 ibias 1u
iib_idle 0 ibias_idle 1u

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

* LOADED LOOP: siatra_top's wiring, lines charged in TX mode
* The FB wire from VG_ON to the buffer's divider is opened by a series source
* (voltage injection where the divider's input far exceeds VG_ON's impedance), so
* the operating point and every load on VG_ON are those of the macro.
xdac vref code0 code1 code2 code3 vtap vdig vss dac4
xbuf vtap vg fb ibias vdig off vbat vss gbias_buf
xcdec1 vg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec2 vg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec3 vg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec4 vg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdrv txen vg txs rxs txsh rxsh off vdig vss gate_drv
xcmp vrep vtrim trim_en ibias comp vbat vdig vss comparator
xcore ant tx rx txs rxs txsh rxsh vg irep vrep vbat vss siatra_core
.include ../build/layout/core_junctions.spice
cw_txs txs vss 20f
cw_rxs rxs vss 20f
cw_txsh txsh vss 20f
cw_rxsh rxsh vss 20f
cw_vg vg vss 30f
cw_vrep vrep vss 10f
vinj fb vg dc 0 ac 1

* IDLE LOOP: C_DEC alone
* In the non-overlap gap every line is low and VG_ON sees C_DEC and the drivers'
* output junctions, under 0.1 pF against 39 pF; the lightest load is C_DEC alone.
xdac_idle vref code0 code1 code2 code3 vtap_idle vdig vss dac4
xbuf_idle vtap_idle vg_idle fb_idle ibias_idle vdig off_idle vbat vss gbias_buf
xcdec1_idle vg_idle vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec2_idle vg_idle vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec3_idle vg_idle vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec4_idle vg_idle vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cw_vg_idle vg_idle vss 30f
vinj_idle fb_idle vg_idle dc 0 ac 1

.control
op
let vd = v(vdig)
set vdig_s = "$&vd"

* Every case prints its own pm_deg, so each is judged.
foreach ibias 0.7u 1.0u 1.3u
  alter iib dc = $ibias
  alter iib_idle dc = $ibias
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
    print v(vg) v(vg_idle) v(txs) v(rxs) v(txsh) v(rxsh)
    ac dec 40 10 100meg
    foreach idle 0 1
      if $idle = 0
        let lg = -v(vg)/v(fb)
      else
        let lg = -v(vg_idle)/v(fb_idle)
      end
      let lg_db = db(lg)
      let lg_ph = 180/pi*cph(lg)
      meas ac ugf_hz when lg_db=0 fall=1
      meas ac ph_ugf find lg_ph when lg_db=0 fall=1
      meas ac dc_gain_db find lg_db at=10
      let pm = 180 + ph_ugf
      let ugf_mhz = ugf_hz/1e6
      echo "case: ibias $ibias, code $code, lines idle $idle"
      echo "pm_deg = $&pm"
      echo "ugf_mhz = $&ugf_mhz"
      print dc_gain_db
      unlet ugf_hz ph_ugf dc_gain_db
    end
  end
end
.endc
.end
