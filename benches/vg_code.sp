siatra gate bias: VG_ON against code through dac4 and gbias_buf
.param vdd=3.3 vdig=1.8
.include ../spice/siatra_top.spice
.include ../spice/lmatch.spice

* SUPPLIES AND REFERENCES
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}
vref vref_s 0 1.2
rref vref_s vref 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it
iib 0 ibias 1u

* CODE AND CONTROL
* DC values for the code sweep; the PWL steps code 7 to 8 for the settling run
vcode0 code0_s 0 dc 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
vcode1 code1_s 0 dc 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
vcode2 code2_s 0 dc 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
vcode3 code3_s 0 dc 0 pwl(0 0 1u 0 1.001u {vdig})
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

.control
op
let vd = v(vdig)
set vdig_s = "$&vd"
set code = 0
set worst = 0
foreach d3 0 $vdig_s
  alter vcode3 dc = $d3
  foreach d2 0 $vdig_s
    alter vcode2 dc = $d2
    foreach d1 0 $vdig_s
      alter vcode1 dc = $d1
      foreach d0 0 $vdig_s
        alter vcode0 dc = $d0
        op
        let vg = v(xdut.vg)
        echo "vg_code{$code}_v = $&vg"
        if $code gt 0
          let err = abs(vg - $vprev - 0.04)*1000
          if err gt $worst
            set worst = "$&err"
          end
        end
        set vprev = "$&vg"
        if $code = 15
          let iref = i(vref)*(-1e6)
          echo "iref_ua = $&iref"
        end
        let next = $code + 1
        set code = "$&next"
      end
    end
  end
end
echo "step_err_mv = $worst"

* LOW VDIG AGAINST THE TOP CODE
* VDIG at 1.62 V with VG_ON at 1.8 V: the line drivers' PMOS see 0.18 V and
* must hold the off lines (RXS, TXSH in TX mode) at VSS.
alter vdig dc = 1.62
alter vtxen dc = 1.62
alter vcode0 dc = 1.62
alter vcode1 dc = 1.62
alter vcode2 dc = 1.62
alter vcode3 dc = 1.62
op
let vg_low_vdig = v(xdut.vg)
let off_line_mv = 1000*max(v(xdut.rxs), v(xdut.txsh))
let on_line_mv = 1000*(v(xdut.vg) - min(v(xdut.txs), v(xdut.rxsh)))
echo "vg_low_vdig_v = $&vg_low_vdig"
echo "off_line_mv = $&off_line_mv"
echo "on_line_drop_mv = $&on_line_mv"
alter vdig dc = $vdig_s
alter vtxen dc = $vdig_s

* TAP SETTLING, code 7 to 8 at 1 us (every switch of the tree turns)
* Gear integration: the trapezoidal rule rings and stalls the timestep here.
alter vcode0 dc = $vdig_s
alter vcode1 dc = $vdig_s
alter vcode2 dc = $vdig_s
alter vcode3 dc = 0
option method=gear
tran 1n 3u
meas tran vtap_end find v(xdut.vtap) at=3u
meas tran vg_end find v(xdut.vg) at=3u
* last moment outside 1 mV (tap) and 2 mV (VG_ON) of the final value
let tap_out = abs(v(xdut.vtap) - vtap_end) gt 1m
let vg_out = abs(v(xdut.vg) - vg_end) gt 2m
let tap_settle_ns = (vecmax(tap_out*time) - 1u)*1e9
let vg_settle_us = (vecmax(vg_out*time) - 1u)*1e6
echo "tap_settle_ns = $&tap_settle_ns"
echo "vg_settle_us = $&vg_settle_us"
.endc
.end
