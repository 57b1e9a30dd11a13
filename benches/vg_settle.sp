siatra gate bias settling: VG_ON's peak after power-up and after the largest code step
.param vdd=3.3 vdig=1.8
.include tester.inc
.include ../spice/siatra_top.spice
.include ../spice/lmatch.spice

* SUPPLIES AND REFERENCES
* The trim's operating points take the DC values; each transient ramps every
* supply and reference up from 0 V over 2 us.
vbat vbat 0 dc {vdd} pwl(0 0 2u {vdd})
vdig vdig 0 dc {vdig} pwl(0 0 2u {vdig})
vref vref_s 0 dc 1.2 pwl(0 0 2u 1.2)
rref vref_s vref 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it
iib 0 ibias dc 1u pwl(0 0 2u 1u)

* CODE AND CONTROL, 1 kohm sources
vcode0 code0_s 0 0
vcode1 code1_s 0 0
vcode2 code2_s 0 0
vcode3 code3_s 0 0
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k
vtxen txen_s 0 dc {vdig} pwl(0 0 2u {vdig})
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
set land = $code
save v(xdut.vg)

* POWER-UP, CODE 15 AND THE LANDING CODE
* Each run reads the peak over 30 us, and the last time VG_ON is outside 2 mV
* of its value at the end.
foreach case 15 $land
  let bit0 = $vhigh * ($case - 2 * floor($case / 2))
  let bit1 = $vhigh * (floor($case / 2) - 2 * floor($case / 4))
  let bit2 = $vhigh * (floor($case / 4) - 2 * floor($case / 8))
  let bit3 = $vhigh * floor($case / 8)
  alter vcode0 dc = bit0
  alter vcode1 dc = bit1
  alter vcode2 dc = bit2
  alter vcode3 dc = bit3
  tran 10n 30u 0 10n
  meas tran vg_peak max v(xdut.vg)
  meas tran vg_end find v(xdut.vg) at=30u
  let vg_out = abs(v(xdut.vg) - vg_end) gt 2m
  let settle_us = vecmax(vg_out*time)*1e6
  echo "case: power-up at code $case"
  echo "vg_peak_v = $&vg_peak"
  echo "vg_final_v = $&vg_end"
  echo "vg_settle_us = $&settle_us"
end

* LARGEST STEPS, CODE 0 TO 15 AND TO THE LANDING CODE AT 15 US
* Bit edges of 1 ns, the logic's outputs at VDIG; VG_ON is read for 25 us after.
foreach case 15 $land
  let bit0 = $vhigh * ($case - 2 * floor($case / 2))
  let bit1 = $vhigh * (floor($case / 2) - 2 * floor($case / 4))
  let bit2 = $vhigh * (floor($case / 4) - 2 * floor($case / 8))
  let bit3 = $vhigh * floor($case / 8)
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter @vcode0[pwl] = [ 0 0 15u 0 15.001u $&bit0 ]
  alter @vcode1[pwl] = [ 0 0 15u 0 15.001u $&bit1 ]
  alter @vcode2[pwl] = [ 0 0 15u 0 15.001u $&bit2 ]
  alter @vcode3[pwl] = [ 0 0 15u 0 15.001u $&bit3 ]
  tran 10n 40u 0 10n
  meas tran vg_before find v(xdut.vg) at=15u
  meas tran vg_peak max v(xdut.vg) from=15u to=40u
  meas tran vg_end find v(xdut.vg) at=40u
  let vg_out = abs(v(xdut.vg) - vg_end) gt 2m
  let settle_us = (vecmax(vg_out*time) - 15u)*1e6
  echo "case: step from code 0 to $case"
  echo "vg_step_start_v = $&vg_before"
  echo "vg_peak_v = $&vg_peak"
  echo "vg_final_v = $&vg_end"
  echo "vg_settle_us = $&settle_us"
end
.endc
.end
